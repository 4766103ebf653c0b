# Sign-off gates. Include from the top Makefile (`include signoff/signoff.mk`) or run alone:
#   make -f signoff/signoff.mk drc GDS=... TOP=... OUT=...
# Each gate takes what it checks as variables, so a damaged copy goes through the same command:
#   drc       GDS TOP OUT             kit DRC, all rule tables, --no_density; count <= limits.drc_errors
#   lvs       GDS CDL TOP OUT         kit LVS deep mode, verdict from its log, port names by xref
#   pex       GDS TOP OUT [PEX_MODE]  klayout-pex 2.5D, RC (default) or CC; prints the netlist path
#   abut      GDS TOP OUT [ABUT_WIDTH] [ABUT_FLIP=1]   3x3 abutment array (rows mirrored about the rails), DRC
#   xor       GDS TOP                 XOR against every kit standard cell
#   lefcheck  LEF GDS TOP OUT         OpenROAD reads tech LEF + LEF; pins on labelled GDS shapes and back; OBS
#   abutkit   GDS CDL TOP OUT         the cell between the kit's own cells in kit rows: kit DRC + LVS
#   signoff   all of the above
#   test-signoff   the gates' own unittest files (tests/test_signoff*.py)
# Defaults are the cml_buf_x1 views as the build writes them; OUT is one run folder per gate.

SIGNOFF_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
SIGNOFF_ROOT := $(abspath $(SIGNOFF_DIR)/..)

PYTHON_EXE ?= /opt/eda/bin/python3
CELL ?= cml_buf_x1
GDS ?= $(SIGNOFF_ROOT)/build/cells/$(CELL)/$(CELL).gds
LEF ?= $(SIGNOFF_ROOT)/build/cells/$(CELL)/$(CELL).lef
CDL ?= $(SIGNOFF_ROOT)/cells/$(CELL)/$(CELL).cdl
TOP ?= $(CELL)
OUT ?= $(SIGNOFF_ROOT)/build/signoff/$(TOP)
PEX_MODE ?= RC
KPEX ?= $(SIGNOFF_ROOT)/build/venv-kpex/bin/kpex

ABUT_ARGS := $(if $(ABUT_WIDTH),--width $(ABUT_WIDTH)) $(if $(filter 1,$(ABUT_FLIP)),--flip)

.PHONY: drc lvs pex abut abutkit xor lefcheck signoff kpex test-signoff

drc:
	$(PYTHON_EXE) $(SIGNOFF_DIR)/drc.py --gds $(GDS) --top $(TOP) --out $(OUT)/drc

lvs:
	$(PYTHON_EXE) $(SIGNOFF_DIR)/lvs.py --gds $(GDS) --cdl $(CDL) --top $(TOP) --out $(OUT)/lvs

$(SIGNOFF_ROOT)/build/venv-kpex/bin/kpex:
	bash $(SIGNOFF_ROOT)/.ci/install_kpex.sh

kpex: $(SIGNOFF_ROOT)/build/venv-kpex/bin/kpex

pex: $(if $(filter $(SIGNOFF_ROOT)/build/venv-kpex/bin/kpex,$(KPEX)),kpex)
	$(PYTHON_EXE) $(SIGNOFF_DIR)/pex.py --gds $(GDS) --top $(TOP) --out $(OUT)/pex_$(PEX_MODE) \
	    --mode $(PEX_MODE) --kpex $(KPEX)

abut:
	$(PYTHON_EXE) $(SIGNOFF_DIR)/abut.py --gds $(GDS) --top $(TOP) --out $(OUT)/abut/$(TOP)_abut.gds \
	    --top2 $(TOP)_abut --drc-out $(OUT)/abut/drc $(ABUT_ARGS)

abutkit:
	$(PYTHON_EXE) $(SIGNOFF_DIR)/abut_kit.py --gds $(GDS) --top $(TOP) --cdl $(CDL) --out $(OUT)/abutkit

xor:
	$(PYTHON_EXE) $(SIGNOFF_DIR)/xor_kit.py --gds $(GDS) --top $(TOP)

lefcheck:
	$(PYTHON_EXE) $(SIGNOFF_DIR)/lef_check.py --lef $(LEF) --gds $(GDS) --top $(TOP) --out $(OUT)/lefcheck

# every gate, one after the other (at most 2 cores in use); stops at the first failing gate
signoff: drc lvs pex abut abutkit xor lefcheck

test-signoff: kpex
	cd $(SIGNOFF_ROOT) && $(PYTHON_EXE) -m unittest discover -s tests -p 'test_signoff*.py'
