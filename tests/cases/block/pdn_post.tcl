# POST_PDN_TCL: carry the platform's Metal1 followpins across the CML blocks, then check the grid.
#
# A CML cell's supply pins are its Metal1 rails on the row lines (VSS on both edges, VDD on the
# middle line), as the kit's cells have them: two blocks side by side, or a block and a kit cell,
# join rails by abutment. pdngen (the platform's pdn.tcl, run just before this) treats a block as
# an obstruction: it drops no via stack onto it (good: the block's signal metal lies under its OBS
# on Metal1-Metal3) but it also stops every followpin 0.44 um short of it, so nothing of the grid
# touches a block's rails; a macro grid (define_pdn_grid -macro) cannot reach Metal1 pins under
# the block's own OBS either (PDN-0006 "blocked by obstructions on Metal2, Metal3").
# So, after pdngen: on every row line that a CML block's rail lies on, a Metal1 special wire of the
# rail's width runs from the followpin end on its left, along the rails of the blocks that abut
# there or stand in a gap that pdn_pre.tcl (PRE_PDN_TCL) kept from pdngen, to the followpin end on
# its right, on the supply net of the rails. pdn_pre.tcl's Metal1 obstructions in those gaps go
# first: they were for pdngen's run only. The rails then are followpins like the kit cells' own,
# fed from every strap the row line crosses outside the gaps and from the ring, before any kit
# cell or filler is placed.
# Then the flow's own power check, check_power_grid, on VDD and VSS: it fails the floorplan (PSM-0069,
# PSM-0039 naming the instance) if any placed block's VDD or VSS is not connected to the grid.
# The CML masters: CML_MASTERS (masters.mk, exported by config.mk).
source [file join [file dirname [file normalize [info script]]] pdn_rails.tcl]
set pitail_rail_layer Metal1
set pitail_rail_reach 2.0  ;# um: the farthest a followpin end may lie from a run of blocks (pdngen: 0.44)

proc pitail_join_rails { masters layer_name reach_um } {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set layer [[ord::get_db_tech] findLayer $layer_name]
  set reach [expr { round($reach_um * $dbu) }]
  if { ![info exists ::pitail_hidden_gaps] } {
    error "pdn_post.tcl: pdn_pre.tcl did not run before pdngen (PRE_PDN_TCL): the gaps between\
      blocks are not known"
  }
  # pdn_pre.tcl's obstructions go (they were for pdngen's run only); the gaps they kept from
  # pdngen, by row line
  set hidden [dict create]
  foreach g $::pitail_hidden_gaps {
    lassign $g ylo yhi a z obs
    odb::dbObstruction_destroy $obs
    dict lappend hidden [list $ylo $yhi] [list $a $z]
  }
  # every CML block's supply rails on the layer, in the design's coordinates, by net and line
  lassign [pitail_rails $masters $layer_name 1 pdn_post.tcl] lines nblocks
  if { $nblocks == 0 } {
    error "pdn_post.tcl: no instance of $masters"
  }
  set njoins 0
  dict for {key spans} $lines {
    lassign $key net_name ylo yhi
    set net [$block findNet $net_name]
    # the followpins of that net on that line
    set ends {}
    foreach sw [$net getSWires] {
      foreach s [$sw getWires] {
        if { [$s isVia] || [[$s getTechLayer] getName] != $layer_name || [$s yMin] != $ylo || [$s yMax] != $yhi } {
          continue
        }
        lappend ends [list [$s xMin] [$s xMax]]
      }
    }
    # runs of blocks along the line: abutting, or across a gap that pdn_pre.tcl kept from pdngen
    set gaps {}
    if { [dict exists $hidden [list $ylo $yhi]] } {
      set gaps [dict get $hidden [list $ylo $yhi]]
    }
    set runs {}
    foreach sp [lsort -integer -index 0 $spans] {
      lassign $sp a z
      if { [llength $runs] && ([lindex $runs end 1] >= $a ||
                               [lsearch -exact $gaps [list [lindex $runs end 1] $a]] >= 0) } {
        lset runs end 1 [expr { max([lindex $runs end 1], $z) }]
      } else {
        lappend runs [list $a $z]
      }
    }
    foreach g $gaps {
      lassign $g a z
      set inside 0
      foreach r $runs {
        if { [lindex $r 0] <= $a && [lindex $r 1] >= $z } {
          set inside 1
        }
      }
      if { !$inside } {
        error "pdn_post.tcl: the gap x [expr { $a / double($dbu) }]..[expr { $z / double($dbu) }] um on\
          $net_name that pdn_pre.tcl kept from pdngen lies in no run of blocks"
      }
    }
    set swire [odb::dbSWire_create $net ROUTED]
    foreach run $runs {
      lassign $run a z
      set left ""
      set right ""
      foreach e $ends {
        lassign $e ea ez
        if { $ez <= $a && $a - $ez <= $reach && ($left == "" || $ez > $left) } {
          set left $ez
        }
        if { $ea >= $z && $ea - $z <= $reach && ($right == "" || $ea < $right) } {
          set right $ea
        }
      }
      set where "$net_name at y [expr { ($ylo + $yhi) / 2.0 / $dbu }] um,\
        x [expr { $a / double($dbu) }]..[expr { $z / double($dbu) }] um"
      if { $left == "" && $right == "" } {
        error "pdn_post.tcl: no followpin within $reach_um um of the rail $where"
      }
      odb::dbSBox_create $swire $layer [expr { $left == "" ? $a : $left }] $ylo \
        [expr { $right == "" ? $z : $right }] $yhi FOLLOWPIN
      incr njoins
      puts "pdn_post.tcl: rail $where joined to the followpins\
        ([expr { $left == "" ? "-" : $left / double($dbu) }] .. [expr { $right == "" ? "-" : $right / double($dbu) }])"
    }
  }
  puts "pdn_post.tcl: $njoins rail runs of $nblocks blocks joined to the followpins"
}

pitail_join_rails $::env(CML_MASTERS) $pitail_rail_layer $pitail_rail_reach
foreach net {VDD VSS} {
  check_power_grid -net $net
}
puts "pdn_post.tcl: check_power_grid passed on VDD and VSS"
