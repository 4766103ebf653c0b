# ORFS design config of the block gate (make block; signoff/block.mk).
#
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<build/block/...> NUM_CORES=4 finish
#
# A tapered chain of CML buffers, cml_buf_x1 -> x2 -> x4 -> x4 (LEF blocks, two rows tall),
# beside a 4-bit counter of kit flops, vbias from a top pin. What a user's flow needs for our
# cells, all in this folder:
#   keep_nets.tcl   PRE_FLOORPLAN_TCL: set_dont_touch on the CML nets and vbias (no resizer buffers)
#   macro_place.tcl MACRO_PLACEMENT_TCL: each block on the site grid, on a VSS row line, R0 or MY,
#                   LOCKED (MACRO_PLACE_HALO 0 0: the macro placer's halo would not fit them)
#   tapcell.tcl     TAPCELL_TCL: rows cut at the blocks' edges, no halo
#   pdn_pre.tcl     PRE_PDN_TCL: the gaps between blocks on a row line kept from pdngen (its
#                   followpin piece there would be fed by nothing: PDN-0179); pdn_rails.tcl
#   pdn_post.tcl    POST_PDN_TCL: the platform's followpins carried across the blocks' rails and
#                   those gaps, then check_power_grid on VDD and VSS
#   abut_split.tcl, abut_join.tcl  PRE_GLOBAL_ROUTE_TCL, POST_DETAIL_ROUTE_TCL (abut_nets.tcl):
#                   vbias routed to one block of each run of abutting blocks, the others joined
#                   by abutment (the router stumbles on runs of three otherwise)
#   make_tracks.tcl MAKE_TRACKS: the tech LEF's tracks (the platform's differ; DRT-0419)
#   io.tcl          IO_CONSTRAINTS: the CML ports and vbias on the left edge
#   masters.mk      CML_MASTERS, the masters' names (exported: keep_nets.tcl, pdn_pre.tcl and pdn_post.tcl
#                   read it)
# The cells' views, one per master in CML_MASTERS order: CML_LEF, CML_GDS, CML_LIB (default: the
# cell builds and the committed Liberty).
BLOCK_CASE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
# this repository (the views below are in it); set it when the folder is copied elsewhere
PITAIL_ROOT    ?= $(abspath $(BLOCK_CASE_DIR)/../../..)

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

export PRE_FLOORPLAN_TCL   = $(BLOCK_CASE_DIR)/keep_nets.tcl
export MACRO_PLACEMENT_TCL = $(BLOCK_CASE_DIR)/macro_place.tcl
export MACRO_PLACE_HALO    = 0 0
export TAPCELL_TCL         = $(BLOCK_CASE_DIR)/tapcell.tcl
export PRE_PDN_TCL         = $(BLOCK_CASE_DIR)/pdn_pre.tcl
export POST_PDN_TCL        = $(BLOCK_CASE_DIR)/pdn_post.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(BLOCK_CASE_DIR)/abut_split.tcl
export POST_DETAIL_ROUTE_TCL = $(BLOCK_CASE_DIR)/abut_join.tcl
export MAKE_TRACKS         = $(BLOCK_CASE_DIR)/make_tracks.tcl
export IO_CONSTRAINTS      = $(BLOCK_CASE_DIR)/io.tcl

export PLACE_DENSITY = 0.55
export USE_FILL = 0
