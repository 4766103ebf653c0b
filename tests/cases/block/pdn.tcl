# PDN_TCL: the platform's grid (Metal1 followpins, TopMetal1/TopMetal2 straps and ring), with
# the Metal1->TopMetal1 via stacks kept off the CML cells.
#
# Our cells are CLASS CORE: the followpins lie on their rails (VSS at y = 0 and 7.56, VDD at
# 3.78, the same nets), but pdngen ignores the OBS of core cells, so wherever a TopMetal1 strap
# crosses a followpin over a CML cell it drops a Via1..TopVia1 stack with 2.2 um Metal2..Metal5
# pads onto our signal metal. A routing blockage on Metal2..Metal5 over each CML cell makes
# pdngen leave those stacks out (the followpins stay; they are fed from every other crossing and
# the ring); pdn_post.tcl (POST_PDN_TCL) removes the blockages again right after pdngen, so the
# router still reaches the cells' pins.
source $::env(PLATFORM_DIR)/pdn.tcl

set ::pitail_cml_masters $::env(CML_MASTERS)  ;# masters.mk, exported by config.mk
set ::pitail_pdn_keepout_layers {Metal2 Metal3 Metal4 Metal5}
set ::pitail_pdn_keepouts {}
set ::pitail_block [ord::get_db_block]
set ::pitail_tech [ord::get_db_tech]
foreach inst [$::pitail_block getInsts] {
  if { [lsearch -exact $::pitail_cml_masters [[$inst getMaster] getName]] < 0 } {
    continue
  }
  if { ![$inst isFixed] } {
    error "pdn.tcl: [$inst getName] is not placed FIXED (place.tcl must run first)"
  }
  set b [$inst getBBox]
  foreach l $::pitail_pdn_keepout_layers {
    lappend ::pitail_pdn_keepouts [odb::dbObstruction_create $::pitail_block [$::pitail_tech findLayer $l] \
      [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
  }
}
if { [llength $::pitail_pdn_keepouts] == 0 } {
  error "pdn.tcl: no CML cell ($::pitail_cml_masters) found"
}
puts "pdn.tcl: [llength $::pitail_pdn_keepouts] PDN keep-outs over CML cells ($::pitail_pdn_keepout_layers)"
