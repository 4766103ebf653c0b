# Views of a Pitail cell: Liberty (typ, slow), Verilog model, SDC, and their gates.
# Run from the repository root:  make -f views/views.mk <target> [VAR=value ...]
#
#   views-lib        characterize NETLIST at CORNER and write views/$(CELL)_$(CORNER).lib (the
#                    characterization is the one views-regen compares with: made once)
#   views-libs       views-lib for every corner in CORNERS
#   views-verilog    views/$(CELL).v from cells/$(CELL)/$(CELL).v and the typ Liberty
#   views-sdc        signoff/sta.sdc from spec [sta]
#   views            all of the above (the files to commit)
#   views-sta        OpenSTA reads LIB: arc count, senses, delays = tables   (gate)
#   views-regen      LIB vs a regeneration from NETLIST at CORNER           (gate)
#   views-resim      one arc of LIB re-simulated at one table point          (gate)
#   views-indep      every entry type of LIB vs independent simulation       (gate)
#   views-bits       Icarus, one instance of VIEW vs BENCH_DIR/bits_RATE.txt and the source at
#                    the stated polarity (gate)
#   views-check      views-sdc-check, views-verilog-check (delays and, in Icarus, the function),
#                    views-sta, views-regen, views-resim,
#                    views-indep for CORNER (LIB defaults to the committed view of CORNER)
#   views-check-all  views-check for every corner in CORNERS
#   views-test       the unit tests tests/test_views*.py
#
# Variables: NETLIST (hand CDL or a klayout-pex netlist, e.g. build/pex/.../cml_buf_x1_k25d_pex_netlist.spice;
# views-lib default: the hand CDL; gate default: the netlist LIB names in its header), CELL, CORNER,
# LIB, JOBS (1 or 2 ngspice runs at a time), OUT (run folders), RATE, BENCH_DIR, VIEW.
# Example, extracted views:  make -f views/views.mk views NETLIST=build/pex/<...>_pex_netlist.spice
#                            make -f views/views.mk views-check-all

PYTHON    ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CELL      ?= cml_buf_x1
CORNER    ?= typ
CORNERS   ?= typ slow
NETLIST   ?=
LIB       ?= views/$(CELL)_$(CORNER).lib
# characterize NETLIST (default the hand CDL); the gates check LIB against NETLIST (default: the
# netlist LIB names in its header's `Netlist:` line, i.e. the one it was made from)
CHAR_NETLIST = $(or $(NETLIST),cells/$(CELL)/$(CELL).cdl)
GATE_NETLIST = $(or $(NETLIST),$(shell sed -n 's/^ \* Netlist: //p' $(LIB) 2>/dev/null),cells/$(CELL)/$(CELL).cdl)
VIEW      ?= views/$(CELL).v
JOBS      ?= 2
OUT       ?= build/views
RATE      ?= 10
BENCH_DIR ?= $(OUT)/bench_$(CELL)_$(CORNER)
SDC       ?= signoff/sta.sdc
GATE_ARGS  = --netlist $(GATE_NETLIST) --cell $(CELL) --corner $(CORNER)
CHAR_ARGS  = --netlist $(CHAR_NETLIST) --cell $(CELL) --corner $(CORNER)

.PHONY: views views-lib views-libs views-verilog views-sdc views-sta views-regen views-resim \
        views-indep views-bits views-check views-check-all views-test views-sdc-check \
        views-verilog-check

views: views-libs views-verilog views-sdc

# one characterization per cell, corner and netlist, in $(OUT)/regen_<cell>_<corner>: views-lib
# copies it into views/, views-regen compares the committed view with it (--reuse: taken when it
# names the same netlist and is newer than it and the characterization's sources)
views-lib:
	$(PYTHON) signoff/views_regen.py --write views/$(CELL)_$(CORNER).lib $(CHAR_ARGS) \
	  --out $(OUT)/regen_$(CELL)_$(CORNER) --jobs $(JOBS) --reuse

views-libs:
	@set -e; for c in $(CORNERS); do $(MAKE) -f views/views.mk views-lib CORNER=$$c CELL=$(CELL) NETLIST=$(NETLIST) JOBS=$(JOBS) OUT=$(OUT); done

views-verilog:
	$(PYTHON) signoff/views_verilog.py --cell $(CELL) --lib views/$(CELL)_typ.lib --out $(VIEW)

views-sdc:
	$(PYTHON) signoff/views_sdc.py --out $(SDC)

views-sdc-check:
	$(PYTHON) signoff/views_sdc.py --check --sdc $(SDC)

views-verilog-check:
	$(PYTHON) signoff/views_verilog.py --cell $(CELL) --lib views/$(CELL)_typ.lib --view $(VIEW) --check

views-sta:
	$(PYTHON) signoff/views_sta.py --lib $(LIB) --cell $(CELL) --sdc $(SDC) --out $(OUT)/sta_$(CELL)_$(CORNER) \
	  $(if $(filter typ,$(CORNER)),--view $(VIEW))

views-regen:
	$(PYTHON) signoff/views_regen.py --lib $(LIB) $(GATE_ARGS) --out $(OUT)/regen_$(CELL)_$(CORNER) --jobs $(JOBS) --reuse

views-resim:
	$(PYTHON) signoff/views_resim.py --lib $(LIB) $(GATE_ARGS) --out $(OUT)/resim_$(CELL)_$(CORNER)

views-indep:
	$(PYTHON) signoff/views_indep.py --lib $(LIB) $(GATE_ARGS) --out $(OUT)/indep_$(CELL)_$(CORNER) --jobs $(JOBS)

views-bits:
	$(PYTHON) signoff/views_bits.py --cell $(CELL) --view $(VIEW) --rate $(RATE) --bits-dir $(BENCH_DIR) \
	  --out $(OUT)/bits_$(CELL)_$(CORNER)_$(RATE)

views-check: views-sdc-check views-verilog-check views-sta views-regen views-resim views-indep

views-check-all:
	@set -e; for c in $(CORNERS); do $(MAKE) -f views/views.mk views-check CORNER=$$c CELL=$(CELL) NETLIST=$(NETLIST) JOBS=$(JOBS) OUT=$(OUT); done

views-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_views*.py'
