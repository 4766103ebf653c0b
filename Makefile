# Pitail: CML cells for IHP SG13G2.
#
#   make        the primitive PCells alone (make prims); every cell built and signed off into
#               build/ (template, DRC, LVS, abutment with itself, with the other cells and with
#               kit cells, XOR, LEF in OpenROAD, klayout-pex, benches at every corner, view
#               gates, datasheet, the unmet list); then the
#               block gate: an OpenROAD block holding the cells, routed, power-checked, its
#               merged GDS through kit DRC and LVS (make block)
#   make test   everything `make` does, then the engine's and every gate's own tests, the planted
#               faults and the damaged copies, and the fixed-seed sweep of every PCell (make sweep)
#
# Other targets: engine, cells, prims, sweep, views (rewrite views/ from the extracted netlists),
# reports (rewrite reports/ from the benches), speed (reports/speed.tsv), unmet (print the unmet
# list: stated figures not met and deliverables of the spec not built), clean.
# Variables: CELLS, PYTHON_EXE, PDK_ROOT, JOBS (ngspice runs at once per bench: 2 from 4 cores up,
# else 1), MAKE_JOBS (targets at once: 3 from 6 cores up, 2 from 2, else 1).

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
# targets at once (the cells' pipelines side by side; each target's tools run one thread): 3 from
# 6 cores up, 2 from 2 cores, else 1; each target's output is printed together when it ends
MAKE_JOBS ?= $(shell n=$$(nproc); [ "$$n" -ge 6 ] && echo 3 || { [ "$$n" -ge 2 ] && echo 2 || echo 1; })
MAKEFLAGS += -j$(MAKE_JOBS) --output-sync=target
CELLS ?= cml_buf_x1 cml_buf_x2 cml_buf_x4
CORNERS := typ slow

ENGINE := engine/target/release/pitail
ENGINE_SRC := $(wildcard engine/src/*.rs) engine/Cargo.toml engine/Cargo.lock
PCELL_SRC := $(wildcard pcell/*.py)
KPEX := build/venv-kpex/bin/kpex
PY := $(PYTHON_EXE)

.DEFAULT_GOAL := all
.PHONY: all engine cells signoff views reports unmet test test-engine test-py clean nokit-check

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

build/signoff/$(1)/gates.ok: build/cells/$(1)/$(1).gds cells/$(1)/$(1).cdl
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
	diff -u views/$(1).lef build/cells/$(1)/$(1).lef || { echo "FAIL views/lef: views/$(1).lef differs from the build's"; exit 1; }
	@touch $$@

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
build/reports/unmet.tsv: build/reports/datasheet.tsv $(SIGNOFF_STAMPS) FORCE
	$(PY) signoff/deliverables.py --figures build/reports/unmet_figures.tsv \
	    --datasheet build/reports/datasheet.tsv --build build --out $@
	$(PY) signoff/reports_check.py --unmet reports/unmet.tsv --fresh-unmet $@

.PHONY: FORCE
FORCE:

reports: $(BENCH_JSON) $(foreach c,$(CELLS),signoff-$(c))
	@mkdir -p build/reports
	$(PY) bench/datasheet.py --results $(BENCH_JSON) --out reports/datasheet.tsv --unmet build/reports/reports_unmet_figures.tsv
	$(PY) signoff/deliverables.py --figures build/reports/reports_unmet_figures.tsv \
	    --datasheet reports/datasheet.tsv --build build --out reports/unmet.tsv
	$(PY) bench/kit_compare.py --jobs $(JOBS)
	$(PY) signoff/readme_template.py --write

unmet:
	@echo "---- reports/unmet.tsv: stated figures not met and deliverables not built ----"
	@cat reports/unmet.tsv
	@echo "---- $$(grep -cvE '^[[:space:]]*(#|$$)' reports/unmet.tsv || true) row(s) ----"

# rewrite the committed views from the extracted netlists (then review and commit)
views: $(foreach c,$(CELLS),build/pex/$(c)/$(c).spice)
	@set -e; for c in $(CELLS); do \
	  cp build/cells/$$c/$$c.lef views/$$c.lef; \
	  $(MAKE) -f views/views.mk views CELL=$$c NETLIST=build/pex/$$c/$$c.spice JOBS=$(JOBS) OUT=build/views/$$c; done

# ---- tests --------------------------------------------------------------------------------
test: all test-engine test-py sweep
	@echo "make test: all gates and tests passed"
	@$(MAKE) unmet

test-engine:
	cd engine && cargo test --release --locked

# the unit tests in two halves of about equal run time, side by side when MAKE_JOBS allows
PY_TESTS := $(sort $(basename $(notdir $(wildcard tests/test_*.py))))
PY_TESTS_A := test_block test_signoff_gates test_faults test_kit_compare
PY_TESTS_B := $(filter-out $(PY_TESTS_A),$(PY_TESTS))
.PHONY: test-py-a test-py-b
test-py: test-py-a test-py-b
test-py-a: all $(KPEX)
	PYTHONPATH=tests $(PY) -m unittest $(PY_TESTS_A)
test-py-b: all $(KPEX)
	PYTHONPATH=tests $(PY) -m unittest $(PY_TESTS_B)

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
prims: $(ENGINE) | nokit-check
	$(PY) signoff/prims.py --out build/prims

sweep: $(ENGINE) | nokit-check
	$(PY) tests/sweep.py --out build/sweep
