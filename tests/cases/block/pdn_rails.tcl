# The CML blocks' supply rails by row line, and the gaps between them: the procs that pdn_pre.tcl
# (PRE_PDN_TCL) and pdn_post.tcl (POST_PDN_TCL) share. Sourced by both; runs nothing itself.

# pitail_rails masters layer_name strict who
#   {lines nblocks}: lines a dict {label ylo yhi} -> list of {xlo xhi instance}, one entry per
#   supply rail (a POWER or GROUND pin shape of a block of one of the masters on the layer), in
#   the design's coordinates (dbu); nblocks the number of such blocks. strict 1 (pdn_post.tcl,
#   after pdngen's global_connect): label is the rail's net, and a block that is not placed, a
#   supply pin on no net, or a block without both a POWER and a GROUND pin on the layer stops the
#   script naming it; strict 0 (pdn_pre.tcl, before the platform's global_connect): label is the
#   pin's use (POWER, GROUND), and such a block is left out (pdn_post.tcl then names it). who: the
#   script's name, for the messages.
proc pitail_rails { masters layer_name strict who } {
  set block [ord::get_db_block]
  set lines [dict create]
  set nblocks 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [lsearch -exact $masters [$master getName]] < 0 } {
      continue
    }
    if { ![$inst isPlaced] } {
      if { $strict } {
        error "$who: [$inst getName] is not placed (macro_place.tcl runs first)"
      }
      continue
    }
    incr nblocks
    set bb [$inst getBBox]
    set orient [$inst getOrient]
    set kinds {}
    foreach mt [$master getMTerms] {
      set kind [$mt getSigType]
      if { [lsearch -exact {POWER GROUND} $kind] < 0 } {
        continue
      }
      set label $kind
      if { $strict } {
        set net [[$inst findITerm [$mt getName]] getNet]
        if { $net == "NULL" } {
          error "$who: [$inst getName]/[$mt getName] is on no net (global_connect)"
        }
        set label [$net getName]
      }
      foreach pin [$mt getMPins] {
        foreach b [$pin getGeometry] {
          if { [$b getTechLayer] == "NULL" || [[$b getTechLayer] getName] != $layer_name } {
            continue
          }
          switch $orient {
            R0 { set a [expr { [$bb xMin] + [$b xMin] }]; set z [expr { [$bb xMin] + [$b xMax] }] }
            MY { set a [expr { [$bb xMax] - [$b xMax] }]; set z [expr { [$bb xMax] - [$b xMin] }] }
            default { error "$who: [$inst getName] is $orient: R0 or MY only" }
          }
          dict lappend lines [list $label [expr { [$bb yMin] + [$b yMin] }] \
            [expr { [$bb yMin] + [$b yMax] }]] [list $a $z [$inst getName]]
          lappend kinds $kind
        }
      }
    }
    foreach kind {POWER GROUND} {
      if { $strict && [lsearch -exact $kinds $kind] < 0 } {
        error "$who: [$inst getName] ([$master getName]) has no $kind pin on $layer_name:\
          nothing for the grid to join"
      }
    }
  }
  return [list $lines $nblocks]
}

# pitail_rail_gaps spans
#   The gaps along one row line between rails that neither abut nor overlap: a list of
#   {xlo xhi left_instance right_instance}, left to right (spans as pitail_rails gives them).
proc pitail_rail_gaps { spans } {
  set gaps {}
  set end ""
  foreach sp [lsort -integer -index 0 $spans] {
    lassign $sp a z name
    if { $end != "" && $a > $end } {
      lappend gaps [list $end $a $who $name]
    }
    if { $end == "" || $z > $end } {
      set end $z
      set who $name
    }
  }
  return $gaps
}
