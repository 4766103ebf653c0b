# Pitail: CML cells for IHP SG13G2.
#
#   make        the primitive PCells alone (make prims); every cell built and signed off into
#               build/ (template, DRC, LVS, abutment with itself, with the other cells and with
#               kit cells, XOR, LEF in OpenROAD, klayout-pex, benches at every corner, view
#               gates, datasheet, the unmet list); then the
#               block gate: an OpenROAD block holding the cells, routed, power-checked, its
#               merged GDS through kit DRC and LVS (make block)
#   make test   everything `make` does, then the engine's and every gate's own tests, the planted
#               faults (patches of tests/faults/ applied to a copy of the source) and the damaged
#               copies, and the fixed-seed sweep of every PCell (make sweep)
#   make new CELL=<name>
#               a new cell from its folder cells/<name>/: its views written from the build (only
#               the missing ones), signed off, its datasheet rows and the unmet list written, the
#               README's tables; then everything `make` does (the block with the new cell in it)
#
# Other targets: engine, cells, prims, sweep, views (rewrite views/ from the build and the
# extracted netlists), reports (rewrite reports/ from the benches), speed (reports/speed.tsv),
# unmet (print the unmet list: stated figures not met and deliverables of the spec not built),
# clean.
# Variables: CELLS (default: every folder under cells/ with a recipe), PYTHON_EXE, PDK_ROOT, JOBS
# (ngspice runs at once per bench: 2 from 4 cores up, else 1), MAKE_JOBS (targets at once: 4 from
# 8 cores up, 3 from 6, 2 from 2, else 1).

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
MAKEFLAGS += --no-print-directory

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
export PYTHON_EXE PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
JOBS ?= $(shell [ "$$(nproc)" -ge 4 ] && echo 2 || echo 1)
# targets at once (the cells' pipelines side by side; each target's tools run one thread, a bench
# JOBS ngspice runs): 4 from 8 cores up (the four test groups side by side), 3 from 6 cores up,
# 2 from 2 cores, else 1; each target's output is printed together when it ends
MAKE_JOBS ?= $(shell n=$$(nproc); [ "$$n" -ge 8 ] && echo 4 || { [ "$$n" -ge 6 ] && echo 3 || { [ "$$n" -ge 2 ] && echo 2 || echo 1; }; })
MAKEFLAGS += -j$(MAKE_JOBS) --output-sync=target
# every cell of the library: each folder under cells/ with a recipe
ALL_CELLS := $(patsubst cells/%/recipe.toml,%,$(sort $(wildcard cells/*/recipe.toml)))
CELLS ?= $(ALL_CELLS)
CORNERS := typ slow

ENGINE := engine/target/release/pitail
ENGINE_SRC := $(wildcard engine/src/*.rs) engine/Cargo.toml engine/Cargo.lock
PCELL_SRC := $(wildcard pcell/*.py)
KPEX := build/venv-kpex/bin/kpex
PY := $(PYTHON_EXE)

.DEFAULT_GOAL := all
.PHONY: all engine cells signoff views reports reports-datasheet new unmet test test-engine test-py clean nokit-check

all: nokit-check prims $(foreach c,$(CELLS),signoff-$(c)) $(if $(word 2,$(CELLS)),build/signoff/abut_mix.ok) \
     build/reports/datasheet.tsv build/reports/unmet.tsv block
	@echo "make: every cell built and signed off: $(CELLS); block gate passed"
	@$(MAKE) unmet

nokit-check:
	@test -d "$(KIT)/libs.tech/klayout" || { echo "nokit: the kit is not under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

engine: $(ENGINE)
$(ENGINE): $(ENGINE_SRC)
	cd engine && cargo build --release --locked
	@touch $@

$(KPEX):
	bash .ci/install_kpex.sh

cells: $(foreach c,$(CELLS),build/cells/$(c)/$(c).gds)

# the spec's sections a layout is drawn from ([kit], [template], [primitives]: what the engine and
# the PCells read), rewritten only when they change, so that an edit elsewhere in the spec (its
# limits, benches or deliverables) does not draw the cells again
LAYOUT_SPEC := build/spec/layout.json
$(LAYOUT_SPEC): spec/pitail.toml
	@mkdir -p $(@D)
	@$(PY) -c 'import json, sys, tomllib; s = tomllib.load(open("spec/pitail.toml", "rb")); \
	    json.dump({k: s[k] for k in ("kit", "template", "primitives")}, sys.stdout, indent=1, sort_keys=True)' > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; echo "spec: the layout sections changed"; fi

# ---- one cell: build, sign off, extract, bench, check its views ---------------------------
define CELL_RULES
build/cells/$(1)/$(1).gds: $(ENGINE) $(PCELL_SRC) $(LAYOUT_SPEC) cells/$(1)/recipe.toml | nokit-check
	@# its own TMPDIR: the kit's library loader writes fixed-name files into the temp folder
	@rm -rf build/tmp/cell_$(1) && mkdir -p build/tmp/cell_$(1)
	TMPDIR=$(CURDIR)/build/tmp/cell_$(1) klayout -zz -r pcell/build_cell.py -rd cell=$(1) -rd out=build/cells/$(1)

build/signoff/$(1)/gates.ok: build/cells/$(1)/$(1).gds cells/$(1)/$(1).cdl views/$(1).lef
	$(PY) signoff/template.py --gds build/cells/$(1)/$(1).gds --top $(1) --lef build/cells/$(1)/$(1).lef
	$(PY) signoff/drc.py --gds build/cells/$(1)/$(1).gds --top $(1) --out build/signoff/$(1)/drc
	$(PY) signoff/lvs.py --gds build/cells/$(1)/$(1).gds --cdl cells/$(1)/$(1).cdl --top $(1) --out build/signoff/$(1)/lvs
	$(PY) signoff/abut.py --gds build/cells/$(1)/$(1).gds --top $(1) --out build/signoff/$(1)/abut/$(1)_abut.gds \
	    --top2 $(1)_abut --drc-out build/signoff/$(1)/abut/drc
	$(PY) signoff/abut_kit.py --gds build/cells/$(1)/$(1).gds --top $(1) --cdl cells/$(1)/$(1).cdl --out build/signoff/$(1)/abutkit \
	    | tee build/signoff/$(1)/abutkit.txt
	$(PY) signoff/xor_kit.py --gds build/cells/$(1)/$(1).gds --top $(1)
	$(PY) signoff/lef_check.py --lef build/cells/$(1)/$(1).lef --gds build/cells/$(1)/$(1).gds --top $(1) --out build/signoff/$(1)/lefcheck
	@# the committed LEF is the one the build writes, and it loads in OpenROAD too
	diff -u views/$(1).lef build/cells/$(1)/$(1).lef || { echo "FAIL views/lef: views/$(1).lef differs from the build's \
	    (\`make CELLS=$(1) views\` rewrites the views from the build)"; exit 1; }
	@touch $$@

# a view not written yet: said so, with the command that writes it
views/$(1).lef views/$(1).v $(foreach k,$(CORNERS),views/$(1)_$(k).lib):
	@echo "FAIL views: $$@ is missing: \`make new CELL=$(1)\` writes the views of a new cell from its build \
	    (\`make CELLS=$(1) views\` rewrites them all)"; exit 1

build/pex/$(1)/$(1).spice: build/signoff/$(1)/gates.ok | $(KPEX)
	$(PY) signoff/pex.py --gds build/cells/$(1)/$(1).gds --top $(1) --out build/pex/$(1)/run --mode RC --cdl cells/$(1)/$(1).cdl
	cp "$$$$(find build/pex/$(1)/run -name '$(1)_k25d_pex_netlist.spice' | head -n 1)" $$@

build/bench/pex/$(1)/%/results.json: build/pex/$(1)/$(1).spice
	$(PY) bench/run_bench.py --netlist $$< --format spice --cell $(1) --corner $$* --out build/bench/pex/$(1)/$$* --jobs $(JOBS)

build/views/$(1)/checks.ok: $(foreach k,$(CORNERS),build/bench/pex/$(1)/$(k)/results.json) views/$(1)_typ.lib views/$(1)_slow.lib views/$(1).v
	$(MAKE) -f views/views.mk views-check-all CELL=$(1) NETLIST=build/pex/$(1)/$(1).spice JOBS=$(JOBS) OUT=build/views/$(1)
	@# the analog bits at each corner's maximum data rate equal the Verilog model's
	$(foreach k,$(CORNERS),$(MAKE) -f views/views.mk views-bits CELL=$(1) CORNER=$(k) RATE=max BENCH_DIR=build/bench/pex/$(1)/$(k) OUT=build/views/$(1)/bits_$(k);)
	@touch $$@

signoff-$(1): build/signoff/$(1)/gates.ok build/views/$(1)/checks.ok
.PHONY: signoff-$(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

signoff: $(foreach c,$(CELLS),signoff-$(c))

# ---- the cells with each other: every ordered pair abutted, rows mirrored, every other column MY
build/signoff/abut_mix.ok: $(foreach c,$(CELLS),build/signoff/$(c)/gates.ok)
	$(PY) signoff/abut.py --gds $(foreach c,$(CELLS),build/cells/$(c)/$(c).gds) --top $(CELLS) \
	    --out build/signoff/abut_mix/abut_mix.gds --top2 abut_mix --flip --drc-out build/signoff/abut_mix/drc
	@touch $@

# ---- the block gate: an OpenROAD block holding the cells (signoff/block.mk) --------------
include signoff/block.mk

# ---- datasheet and the unmet list ---------------------------------------------------------
BENCH_JSON := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),build/bench/pex/$(c)/$(k)/results.json))
SIGNOFF_STAMPS := $(foreach c,$(CELLS),build/signoff/$(c)/gates.ok build/views/$(c)/checks.ok)
build/reports/datasheet.tsv: $(BENCH_JSON) $(foreach c,$(CELLS),views/$(c).lef cells/$(c)/datasheet.toml)
	@mkdir -p build/reports
	$(PY) bench/datasheet.py --results $(BENCH_JSON) --out $@ --unmet build/reports/unmet_figures.tsv
	$(PY) signoff/reports_check.py --datasheet reports/datasheet.tsv --fresh $@

# the unmet list: the datasheet's figures not met, then every deliverable of spec [deliverables]
# not built (signoff/deliverables.py), after every cell's gates (their stamps count); made every
# time (it reads the tree: the spec, cells/, views/, reports/, tests/), then compared with the
# committed one
build/reports/unmet.tsv: build/reports/datasheet.tsv $(SIGNOFF_STAMPS) $(BLOCK_WORK)/block.ok FORCE
	$(PY) signoff/deliverables.py --figures build/reports/unmet_figures.tsv \
	    --datasheet build/reports/datasheet.tsv --build build --out $@
	$(PY) signoff/reports_check.py --unmet reports/unmet.tsv --fresh-unmet $@

.PHONY: FORCE
FORCE:

# rewrite the committed reports from the benches: the datasheet, the unmet list (after every
# gate, the block's too) and the README's generated tables (reports-datasheet), and the
# comparison with the kit's buffers
reports: reports-datasheet
	$(PY) bench/kit_compare.py --jobs $(JOBS)

reports-datasheet: reports-all-cells $(BENCH_JSON) $(foreach c,$(CELLS),signoff-$(c)) block
	@mkdir -p build/reports
	$(PY) bench/datasheet.py --results $(BENCH_JSON) --out reports/datasheet.tsv --unmet build/reports/reports_unmet_figures.tsv
	$(PY) signoff/deliverables.py --figures build/reports/reports_unmet_figures.tsv \
	    --datasheet reports/datasheet.tsv --build build --out reports/unmet.tsv
	$(PY) signoff/readme_template.py --write

# the reports hold every cell: written from fewer, they would lose the others' rows
.PHONY: reports-all-cells
reports-all-cells:
	@test "$(sort $(CELLS))" = "$(ALL_CELLS)" || { echo "FAIL reports: the reports hold every cell ($(ALL_CELLS)); \
	    CELLS=\"$(CELLS)\" would drop the others' rows: run it without CELLS"; exit 1; }

unmet:
	@echo "---- reports/unmet.tsv: stated figures not met and deliverables not built ----"
	@cat reports/unmet.tsv
	@echo "---- $$(grep -cvE '^[[:space:]]*(#|$$)' reports/unmet.tsv || true) row(s) ----"

# write the committed views of CELLS from the build (then review and commit): the LEF the build
# wrote; then, after the cell's gates and its extraction, the Liberty at every corner (the same
# characterization the views_regen gate compares with: views/views.mk) and the Verilog view; the
# SDC. A file equal to what is there is left alone. VIEWS_NEW=1: only the files that are missing
# (make new).
views: $(foreach c,$(CELLS),views-$(c))
	$(MAKE) -f views/views.mk views-sdc

define VIEW_RULES
.PHONY: views-$(1)
views-$(1): build/cells/$(1)/$(1).gds
	@if [ -z "$(VIEWS_NEW)" ] || [ ! -f views/$(1).lef ]; then cmp -s build/cells/$(1)/$(1).lef views/$(1).lef \
	    || { cp build/cells/$(1)/$(1).lef views/$(1).lef; echo "views: wrote views/$(1).lef (the build's)"; }; fi
	$(MAKE) build/pex/$(1)/$(1).spice
	@set -e; for k in $(CORNERS); do if [ -z "$(VIEWS_NEW)" ] || [ ! -f views/$(1)_$$$$k.lib ]; then \
	    $(MAKE) -f views/views.mk views-lib CELL=$(1) CORNER=$$$$k NETLIST=build/pex/$(1)/$(1).spice JOBS=$(JOBS) \
	      OUT=build/views/$(1); fi; done
	@if [ -z "$(VIEWS_NEW)" ] || [ ! -f views/$(1).v ]; then $(MAKE) -f views/views.mk views-verilog CELL=$(1); fi
endef
$(foreach c,$(CELLS),$(eval $(call VIEW_RULES,$(c))))

# a new cell from its folder: the folder's four files, then its views (the missing ones) from the
# build, its gates, benches and view checks, the datasheet rows, the unmet list and the README's
# tables, the comparison with the kit's buffers when it is one of those, then everything `make`
# does (the abutment of every pair of cells, the block with the new cell as a stage of its own)
new: | nokit-check
	@test -n "$(CELL)" || { echo "make new CELL=<name>: name the new folder cells/<name>/"; exit 2; }
	@miss=""; for f in recipe.toml $(CELL).cdl $(CELL).v datasheet.toml; do \
	    test -f cells/$(CELL)/$$f || miss="$$miss cells/$(CELL)/$$f"; done; \
	  test -z "$$miss" || { echo "FAIL new: no$$miss (README: Adding a cell)"; exit 1; }
	$(MAKE) VIEWS_NEW=1 CELLS=$(CELL) views-$(CELL)
	$(MAKE) reports-datasheet
	$(PY) bench/kit_compare.py --jobs $(JOBS) --if-compared $(CELL)
	$(MAKE) all
	@echo "new: $(CELL) signed off; its views, datasheet rows and the README's tables written: review them," \
	  "state its limits (README: Adding a cell), commit cells/$(CELL)/ views/$(CELL)* reports/ README.md"

# ---- tests --------------------------------------------------------------------------------
test: all test-engine test-py sweep
	@echo "make test: all gates and tests passed"
	@$(MAKE) unmet

test-engine:
	cd engine && cargo test --release --locked

# the unit tests in three parts (the flow's and the long simulations in A and D) and the new-cell
# path (a make of its own in a copy of the tree), side by side when MAKE_JOBS allows
PY_TESTS := $(sort $(basename $(notdir $(wildcard tests/test_*.py))))
PY_TESTS_A := test_block test_signoff_gates test_faults test_kit_compare
PY_TESTS_C := test_new_cell
PY_TESTS_D := test_block_gap test_row_length test_lvs_ports test_eye_independent
PY_TESTS_B := $(filter-out $(PY_TESTS_A) $(PY_TESTS_C) $(PY_TESTS_D),$(PY_TESTS))
.PHONY: test-py-a test-py-b test-py-c test-py-d
test-py: test-py-a test-py-b test-py-c test-py-d
test-py-a: all $(KPEX)
	PYTHONPATH=tests $(PY) -m unittest $(PY_TESTS_A)
test-py-b: all $(KPEX)
	PYTHONPATH=tests $(PY) -m unittest $(PY_TESTS_B)
test-py-d: all $(KPEX)
	PYTHONPATH=tests $(PY) -m unittest $(PY_TESTS_D)
test-py-c: all $(KPEX) $(ENGINE)
	PYTHONPATH=tests $(PY) -m unittest $(PY_TESTS_C)

clean:
	rm -rf build

# ---- speed: the engine per cell and the PCell redrawn in one KLayout (a benchmark, not a test)
.PHONY: speed
speed: $(ENGINE) | nokit-check
	@rm -rf build/tmp/speed && mkdir -p build/tmp/speed
	TMPDIR=$(CURDIR)/build/tmp/speed klayout -zz -r pcell/speed.py -rd out=reports/speed.tsv
	@cat reports/speed.tsv

# ---- the primitive PCells alone (part of all) and the fixed-seed sweep (part of test) -----
#   prims  each primitive built alone at its defaults (kit DRC 0, kit LVS against
#          tests/cases/prims/<prim>.cdl; tap_strip DRC and abutment) and at its parameter limits
#   sweep  a fixed count of seeded parameter sets per primitive and recipe cell: built, kit DRC
#          and LVS against a CDL written from the parameters, or refused naming the limit;
#          table build/sweep/sweep.tsv
.PHONY: prims sweep
prims: build/prims/prims.ok
build/prims/prims.ok: $(ENGINE) $(PCELL_SRC) $(LAYOUT_SPEC) $(wildcard tests/cases/prims/*) signoff/prims.py \
                      signoff/gatelib.py signoff/drc.py signoff/lvs.py tests/sweep.py | nokit-check
	$(PY) signoff/prims.py --out build/prims
	@touch $@

sweep: $(ENGINE) | nokit-check
	$(PY) tests/sweep.py --out build/sweep
