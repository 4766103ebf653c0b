# bench/bench.mk -- ngspice benches and the datasheet; a fragment the top Makefile includes.
#
#   make bench NETLIST=cells/cml_buf_x1/cml_buf_x1.cdl CELL=cml_buf_x1 CORNER=typ OUT=build/bench/sch/cml_buf_x1/typ
#   make bench-sch CELL=cml_buf_x1              # the hand CDL at every spec corner -> build/bench/sch/<cell>/<corner>
#   make bench-pex CELL=cml_buf_x1 PEX=build/pex/.../cml_buf_x1_k25d_pex_netlist.spice
#                                               # an extracted netlist at every corner -> build/bench/pex/<cell>/<corner>
#   make datasheet UNMET=build/reports/unmet_figures.tsv [BENCH_RESULTS="..."] [AREA="cml_buf_x1=34.5"]
#                                               # UNMET gets the figures not met only: the unmet list
#                                               # (with the deliverables not built) is `make reports`'
#   make test-bench                             # tests/test_bench*.py (the limits test needs no kit)
#
# BENCH_JOBS (1 or 2) PRBS transients at once, each ngspice on one thread.

PYTHON_EXE ?= /opt/eda/bin/python3
BENCH_JOBS ?= 1
BENCH_CORNERS ?= typ slow
BENCH_RESULTS ?= $(wildcard build/bench/pex/*/*/results.json)
DATASHEET ?= reports/datasheet.tsv

.PHONY: bench bench-sch bench-pex datasheet test-bench

bench:
	@test -n "$(NETLIST)" && test -n "$(CELL)" && test -n "$(CORNER)" && test -n "$(OUT)" || \
	  { echo "usage: make bench NETLIST=<cdl or spice> CELL=<cell> CORNER=<corner> OUT=build/<dir>"; exit 1; }
	$(PYTHON_EXE) bench/run_bench.py --netlist $(NETLIST) --cell $(CELL) --corner $(CORNER) \
	  --out $(OUT) --jobs $(BENCH_JOBS)

bench-sch:
	@test -n "$(CELL)" || { echo "usage: make bench-sch CELL=<cell>"; exit 1; }
	@set -e; for c in $(BENCH_CORNERS); do \
	  $(PYTHON_EXE) bench/run_bench.py --netlist cells/$(CELL)/$(CELL).cdl --cell $(CELL) \
	    --corner $$c --out build/bench/sch/$(CELL)/$$c --jobs $(BENCH_JOBS); done

bench-pex:
	@test -n "$(CELL)" && test -n "$(PEX)" || { echo "usage: make bench-pex CELL=<cell> PEX=<extracted netlist>"; exit 1; }
	@set -e; for c in $(BENCH_CORNERS); do \
	  $(PYTHON_EXE) bench/run_bench.py --netlist $(PEX) --format spice --cell $(CELL) \
	    --corner $$c --out build/bench/pex/$(CELL)/$$c --jobs $(BENCH_JOBS); done

datasheet:
	@test -n "$(UNMET)" || { echo "usage: make datasheet UNMET=<file> [BENCH_RESULTS=...] [AREA='cell=um2 ...']"; exit 1; }
	$(PYTHON_EXE) bench/datasheet.py --results $(BENCH_RESULTS) --out $(DATASHEET) \
	  --unmet $(UNMET) $(foreach a,$(AREA),--area $(a))

test-bench:
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_bench*.py'
