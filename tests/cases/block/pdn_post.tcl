# POST_PDN_TCL: remove the PDN keep-outs that pdn.tcl put over the CML cells (same openroad
# process: pdn.tcl, pdngen, then this), then fail if any supply via or Metal2..Metal5 shape of
# the grid still lies over a CML cell.
foreach o $::pitail_pdn_keepouts {
  odb::dbObstruction_destroy $o
}
puts "pdn_post.tcl: removed [llength $::pitail_pdn_keepouts] PDN keep-outs"
set ::pitail_bad 0
foreach inst [$::pitail_block getInsts] {
  if { [lsearch -exact $::pitail_cml_masters [[$inst getMaster] getName]] < 0 } {
    continue
  }
  set b [$inst getBBox]
  foreach net [$::pitail_block getNets] {
    foreach sw [$net getSWires] {
      foreach s [$sw getWires] {
        if { [$s xMax] <= [$b xMin] || [$s xMin] >= [$b xMax] ||
             [$s yMax] <= [$b yMin] || [$s yMin] >= [$b yMax] } {
          continue
        }
        if { [$s isVia] } {
          set v [$s getTechVia]
          if { $v == "NULL" } {
            set v [$s getBlockVia]
          }
          set what "via [$v getName]"
          # a via whose top or bottom layer is one of the keep-out layers (Via1 .. TopVia1)
          if { [lsearch -exact $::pitail_pdn_keepout_layers [[$v getBottomLayer] getName]] < 0 &&
               [lsearch -exact $::pitail_pdn_keepout_layers [[$v getTopLayer] getName]] < 0 } {
            continue
          }
        } else {
          set what [[$s getTechLayer] getName]
          if { [lsearch -exact $::pitail_pdn_keepout_layers $what] < 0 } {
            continue
          }
        }
        puts "pdn_post.tcl: [$net getName] $what ([$s xMin] [$s yMin] [$s xMax] [$s yMax]) over [$inst getName]"
        incr ::pitail_bad
      }
    }
  }
}
if { $::pitail_bad } {
  error "pdn_post.tcl: $::pitail_bad grid shapes over CML cells"
}
