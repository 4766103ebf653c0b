# signoff/block.mk -- the block gate; included from the top Makefile (which defines PY, nokit-check
# and the cell build rule build/cells/<cell>/<cell>.gds).
#
#   make block        OpenROAD-flow-scripts (FLOW_HOME, platform ihp-sg13g2) builds tests/cases/block
#                     (four cml_buf_x1 in a chain, R0 and MY, beside a 4-bit counter of kit flops)
#                     into build/block/main, then signs it off: flow, route (0 violations, no
#                     DRT-0419), power (the flow's final PSM check), nobuf (no resizer buffer on
#                     the CML nets / vbias), crossing (no foreign net over a CML cell on
#                     Metal1..Metal3), drc (kit DRC on the merged GDS), lvs (kit LVS against
#                     openroad's write_cdl). signoff/block/run_block.py; about 3 minutes.
#   make test-block   `block`, then tests/test_block.py: the gate passed; a LEF without the VDD pin
#                     fails at power or lvs; a LEF without OBS fails at crossing (real flow runs
#                     from the synthesized netlist; about 3 more minutes).
BLOCK_WORK := build/block/main
BLOCK_CELL := cml_buf_x1
BLOCK_SRC := $(wildcard tests/cases/block/*) $(wildcard signoff/block/*.py signoff/block/*.tcl) \
             signoff/drc.py signoff/lvs.py views/$(BLOCK_CELL)_typ.lib cells/$(BLOCK_CELL)/$(BLOCK_CELL).cdl

.PHONY: block test-block
block: $(BLOCK_WORK)/block.ok

$(BLOCK_WORK)/block.ok: build/signoff/$(BLOCK_CELL)/gates.ok $(BLOCK_SRC) | nokit-check
	$(PY) signoff/block/run_block.py --work $(BLOCK_WORK) \
	    --lef build/cells/$(BLOCK_CELL)/$(BLOCK_CELL).lef --gds build/cells/$(BLOCK_CELL)/$(BLOCK_CELL).gds \
	    --lib views/$(BLOCK_CELL)_typ.lib --cdl cells/$(BLOCK_CELL)/$(BLOCK_CELL).cdl
	@touch $@

test-block: block
	$(PY) -m unittest discover -s tests -p test_block.py -v
