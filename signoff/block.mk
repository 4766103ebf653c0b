# signoff/block.mk -- the block gate; included from the top Makefile (which defines PY, nokit-check
# and the cell rules build/signoff/<cell>/gates.ok).
#
#   make block        OpenROAD-flow-scripts (FLOW_HOME, platform ihp-sg13g2) builds tests/cases/block
#                     (a tapered chain cml_buf_x1 -> x2 -> x4 -> x4, LEF blocks placed as macros in
#                     two abutting R0 | MY pairs, beside a 4-bit counter of kit flops) into
#                     build/block/main, then signs it off: flow, place (the blocks on the site grid
#                     and VSS row lines, LOCKED; none beside the pair kept alone), route (0
#                     violations, no DRT-0419), power (check_power_grid at the floorplan, before any
#                     kit cell, and the flow's final PSM check), sta_power (OpenSTA report_power of
#                     the CML cells = their Liberty static power), timing (OpenSTA's default delay
#                     calculator with the flow's SPEF: each CML stage's delay and transitions
#                     against ngspice on the routed path, within the spec's limit, every route into
#                     a CML input within the spec's Elmore bound), nobuf (no resizer buffer on the
#                     CML nets / vbias), crossing (no foreign net over a CML cell on Metal1..Metal3),
#                     drc (kit DRC on the merged GDS), lvs (kit LVS against openroad's write_cdl).
#                     signoff/block/run_block.py; about 3 minutes.
#   make test-block   `block`, then tests/test_block.py: the gate passed; planted faults (patches of
#                     tests/faults/ applied to a copy of the source: the LEFs without OBS or PIN
#                     VDD, cml_buf_x2's bias rail jogged, config.mk without the power or abut
#                     hooks) and bad placements fail at the gate that names them (real flow runs
#                     from the synthesized netlist); a Liberty without static power fails at
#                     sta_power; GDS files sharing a cell name fail at flow; the old views, a scaled
#                     Liberty table and a doubled SPEF net fail at timing (about 5 more minutes).
# The masters: CML_MASTERS of tests/cases/block/masters.mk (the example's), then every other cell
# of CELLS, each a stage of its own at the start of the example's chain (run_block.py --cells), so
# that the block uses every cell; run_block.py's default views are build/cells/<c>/<c>.lef/.gds,
# views/<c>_typ.lib, cells/<c>/<c>.cdl, build/pex/<c>/<c>.spice for each.
include tests/cases/block/masters.mk
BLOCK_WORK := build/block/main
BLOCK_CELLS := $(CML_MASTERS) $(filter-out $(CML_MASTERS),$(CELLS))
BLOCK_SRC := $(wildcard tests/cases/block/*) $(wildcard signoff/block/*.py signoff/block/*.tcl) \
             signoff/drc.py signoff/lvs.py $(foreach c,$(BLOCK_CELLS),views/$(c)_typ.lib cells/$(c)/$(c).cdl)

.PHONY: block test-block
block: $(BLOCK_WORK)/block.ok

# remade when the list of cells changes too (build/block/cells.txt is rewritten only then)
$(BLOCK_WORK)/block.ok: $(foreach c,$(BLOCK_CELLS),build/signoff/$(c)/gates.ok build/pex/$(c)/$(c).spice) $(BLOCK_SRC) \
                        build/block/cells.txt | nokit-check
	$(PY) signoff/block/run_block.py --work $(BLOCK_WORK) --cells $(CELLS)
	@touch $@

build/block/cells.txt: FORCE
	@mkdir -p $(@D)
	@echo "$(BLOCK_CELLS)" > $@.new
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

test-block: block
	$(PY) -m unittest discover -s tests -p test_block.py -v
