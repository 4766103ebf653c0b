# PRE_PDN_TCL: keep pdngen out of the gaps between CML blocks on a row line; pdn_post.tcl then
# carries the blocks' rails through them.
#
# pdngen (the platform's pdn.tcl, run right after this) cuts every Metal1 followpin at a block,
# 0.44 um short of it. In a gap between two blocks' rails on one row line it so draws a piece of
# followpin whenever the gap is wider than 2 x 0.44 um (from two sites, 0.96 um, on), and that
# piece touches neither the core ring nor any other followpin: only a TopMetal1 strap of its net
# that crosses it can feed it (add_pdn_connect Metal1 TopMetal1). Where none does, pdngen's channel
# repair must fit a TopMetal1 strap of each missing net into the piece (1.64 to 2.2 um wide, down
# to the next followpins of its net); where they do not fit it stops the floorplan (PDN-0178 "Remaining channel ... on Metal1 for
# nets: ...", PDN-0179 "Unable to repair all channels"). Whether they fit depends on where the
# platform's straps fall, not on the gap alone. A piece at least one strap pitch plus one strap
# width long (75.6 + 2.2 um, the platform's TopMetal1 straps of each net) always has a strap of
# each net across it whole, and pdngen feeds it by its own vias: that is a gap of at least
# 75.6 + 2.2 + 2 x 0.44 = 78.68 um (164 sites).
#
# So: every gap narrower than that between two CML blocks' rails on a row line gets a Metal1
# obstruction of the rail's height for pdngen's run: pdngen draws no followpin there, finds no
# channel, and pdn_post.tcl removes the obstructions first thing and draws the rail through the
# gap, from the followpin end on the left of the blocks to the one on their right (a gap of one
# site, 0.48 um, where pdngen draws nothing anyway, is handled the same way). Wider gaps are left
# to pdngen. The hidden gaps: ::pitail_hidden_gaps, {ylo yhi xlo xhi obstruction} (dbu), for
# pdn_post.tcl.
# The CML masters: CML_MASTERS (masters.mk, exported by config.mk).
source [file join [file dirname [file normalize [info script]]] pdn_rails.tcl]

set pitail_rail_layer Metal1
set pitail_strap_pitch 75.6      ;# um: the platform's TopMetal1 straps of one net (its pdn.tcl)
set pitail_strap_width 2.2       ;# um: their width
set pitail_followpin_cutback 0.44 ;# um: how far short of a block pdngen stops a followpin

proc pitail_hide_gaps { masters layer_name limit_um } {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set layer [[ord::get_db_tech] findLayer $layer_name]
  set sw [[[lindex [$block getRows] 0] getSite] getWidth]
  set limit [expr { round($limit_um * $dbu) }]
  lassign [pitail_rails $masters $layer_name 0 pdn_pre.tcl] lines nblocks
  set ::pitail_hidden_gaps {}
  set nleft 0
  dict for {key spans} $lines {
    lassign $key use ylo yhi
    foreach g [pitail_rail_gaps $spans] {
      lassign $g a z left right
      set what "$use rail at y [expr { ($ylo + $yhi) / 2.0 / $dbu }] um: gap x [expr { $a / double($dbu) }]..[expr {
        $z / double($dbu) }] um ([format %g [expr { ($z - $a) / double($dbu) }]] um, [format %g [expr {
        ($z - $a) / double($sw) }]] sites) between $left and $right"
      if { $z - $a >= $limit } {
        incr nleft
        puts "pdn_pre.tcl: $what: left to pdngen (not under [format %g $limit_um] um)"
        continue
      }
      set obs [odb::dbObstruction_create $block $layer $a $ylo $z $yhi]
      lappend ::pitail_hidden_gaps [list $ylo $yhi $a $z $obs]
      puts "pdn_pre.tcl: $what: kept from pdngen, rail drawn through by pdn_post.tcl"
    }
  }
  puts "pdn_pre.tcl: [llength $::pitail_hidden_gaps] gaps between the rails of $nblocks blocks kept from\
    pdngen, $nleft left to it"
}

pitail_hide_gaps $::env(CML_MASTERS) $pitail_rail_layer \
  [expr { $pitail_strap_pitch + $pitail_strap_width + 2 * $pitail_followpin_cutback }]
