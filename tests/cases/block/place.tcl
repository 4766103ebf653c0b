# Places the CML cells on the site grid, FIXED, before anything else is placed.
#
# A CML cell is two kit rows tall (7.56 um) with VSS on both edges and VDD in the middle,
# so its origin must sit on an even row (counted from the core's bottom row, whose bottom rail
# is VSS in the platform's R0/MX row alternation) and on a site boundary; it may be plain (R0)
# or mirrored about its vertical axis (MY). Rows, sites and the core origin come from the
# floorplan, so the grid is the flow's own.
#
# Each entry: instance, row (even), site column from the core's left edge, orientation.
# Two abutting pairs (R0 | MY), masters of different widths side by side: x1 (16 sites) | x2
# (26) on row 2, x4 (42) | x4 on row 6. u_buf0 and u_buf2 sit under the platform's VSS TopMetal1
# strap (x 29.78..31.98), so pdn.tcl's keep-outs are exercised; kit cells and fillers fill the
# rest of the rows and abut the CML cells. PITAIL_PLACE (same format) overrides the list.
set pitail_place {
  {u_buf0  2 24 R0}
  {u_buf1  2 40 MY}
  {u_buf2  6 24 R0}
  {u_buf3  6 66 MY}
}
if { [info exists ::env(PITAIL_PLACE)] && $::env(PITAIL_PLACE) != "" } {
  set pitail_place $::env(PITAIL_PLACE)
}

proc pitail_place_cells { entries } {
  set block [ord::get_db_block]
  set rows [lsort -integer -index 0 [lmap r [$block getRows] {list [lindex [$r getOrigin] 1] $r}]]
  # rows that share a y (cut rows) count as one row
  set ys {}
  foreach r $rows {
    set y [lindex $r 0]
    if { [lsearch -exact $ys $y] < 0 } {
      lappend ys $y
    }
  }
  set row0 [lindex $rows 0 1]
  set site [$row0 getSite]
  set sw [$site getWidth]
  set sh [$site getHeight]
  set x0 [lindex [$row0 getOrigin] 0]
  set y0 [lindex $ys 0]
  if { [$row0 getOrient] != "R0" } {
    error "place.tcl: the bottom row is [$row0 getOrient], expected R0 (VSS at its bottom)"
  }
  foreach e $entries {
    lassign $e name row col orient
    set inst [$block findInst $name]
    if { $inst == "NULL" } {
      error "place.tcl: no instance $name"
    }
    if { $row % 2 != 0 } {
      error "place.tcl: $name on row $row: a two-row CML cell needs an even row (VSS below)"
    }
    if { [lsearch -exact {R0 MY} $orient] < 0 } {
      error "place.tcl: $name orientation $orient: R0 or MY only (VSS edges, VDD in the middle)"
    }
    if { $row + 1 >= [llength $ys] } {
      error "place.tcl: $name on row $row: the core has [llength $ys] rows"
    }
    set master [$inst getMaster]
    if { [$master getHeight] != 2 * $sh || [$master getWidth] % $sw != 0 } {
      error "place.tcl: [$master getName] is [$master getWidth] x [$master getHeight] dbu,\
        not a whole number of $sw-wide sites by two $sh-high rows"
    }
    set y [expr { $y0 + $row * $sh }]
    if { [lindex $ys $row] != $y } {
      error "place.tcl: row $row is at y=[lindex $ys $row], expected $y"
    }
    set x [expr { $x0 + $col * $sw }]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM  ;# FIRM is DEF FIXED
    set b [$inst getBBox]
    puts "place.tcl: $name [$master getName] $orient at row $row site $col:\
      ([$b xMin] [$b yMin]) - ([$b xMax] [$b yMax]) dbu"
  }
}
pitail_place_cells $pitail_place
