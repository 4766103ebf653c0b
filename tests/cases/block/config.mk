# ORFS design config of the block gate (make block; signoff/block.mk).
#
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<build/block/...> NUM_CORES=4 finish
#
# A tapered chain of CML buffers, cml_buf_x1 -> x2 -> x4 -> x4 (CLASS CORE, SITE CoreSite, two
# rows tall), beside a 4-bit counter of kit flops, vbias from a top pin. What a user's flow needs
# for our cells, all in this folder:
#   place.tcl       POST_FLOORPLAN_TCL: the CML cells FIXED on the site grid, even rows, R0/MY
#   keep_nets.tcl   PRE_FLOORPLAN_TCL: set_dont_touch on the CML nets and vbias (no resizer buffers)
#   pdn.tcl         PDN_TCL: the platform grid, with the Metal1->TopMetal1 via stacks kept off
#                   the CML cells
#   make_tracks.tcl MAKE_TRACKS: the tech LEF's tracks (the platform's differ; DRT-0419)
#   io.tcl          IO_CONSTRAINTS: the CML ports and vbias on the left edge
#   masters.mk      CML_MASTERS, the masters' names (exported: keep_nets.tcl and pdn.tcl read it)
# The cells' views, one per master in CML_MASTERS order: CML_LEF, CML_GDS, CML_LIB (default: the
# cell builds and the committed Liberty).
BLOCK_CASE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PITAIL_ROOT    := $(abspath $(BLOCK_CASE_DIR)/../../..)

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = pitail_block
export DESIGN_NICKNAME = block

export VERILOG_FILES = $(BLOCK_CASE_DIR)/block.v
export SDC_FILE      = $(BLOCK_CASE_DIR)/block.sdc

include $(BLOCK_CASE_DIR)/masters.mk
export CML_MASTERS
CML_LEF ?= $(foreach c,$(CML_MASTERS),$(PITAIL_ROOT)/build/cells/$(c)/$(c).lef)
CML_GDS ?= $(foreach c,$(CML_MASTERS),$(PITAIL_ROOT)/build/cells/$(c)/$(c).gds)
CML_LIB ?= $(foreach c,$(CML_MASTERS),$(PITAIL_ROOT)/views/$(c)_typ.lib)
export ADDITIONAL_LEFS     = $(CML_LEF)
export ADDITIONAL_GDS      = $(CML_GDS)
export ADDITIONAL_TYP_LIBS = $(CML_LIB)

# Die and core on both track grids: core origin x = 36 x 0.48, y = 5 x 3.78 = 45 x 0.42;
# core 189 sites x 24 rows (90.72 x 90.72 um: the platform's TopMetal2 straps need about that);
# the 17.28 / 18.9 um margins hold the platform's core ring (offset 4.5, 2 x 5 um wide, 2 um apart).
export DIE_AREA  = 0 0 125.28 128.52
export CORE_AREA = 17.28 18.9 108 109.62

export PRE_FLOORPLAN_TCL  = $(BLOCK_CASE_DIR)/keep_nets.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_CASE_DIR)/place.tcl
export PDN_TCL            = $(BLOCK_CASE_DIR)/pdn.tcl
export POST_PDN_TCL       = $(BLOCK_CASE_DIR)/pdn_post.tcl
export MAKE_TRACKS        = $(BLOCK_CASE_DIR)/make_tracks.tcl
export IO_CONSTRAINTS     = $(BLOCK_CASE_DIR)/io.tcl

export PLACE_DENSITY = 0.55
export USE_FILL = 0
