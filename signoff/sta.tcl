# OpenSTA on one Liberty view of a Pitail cell (run by signoff/views_sta.py; `sta -no_init -exit`).
# Environment: PITAIL_LIB (Liberty), PITAIL_CELL, PITAIL_ARCS (timing groups in the file),
# PITAIL_VERILOG + PITAIL_TOP (a netlist with one instance u0 of the cell), PITAIL_SDC.
# Exits 1 if the cell is not read once or the arc count after read_liberty is not the file's:
# a table that names a missing template only warns and OpenSTA drops that arc (or its model).
proc fail {msg} {
    puts "STA-FAIL $msg"
    exit 1
}
read_liberty $::env(PITAIL_LIB)
set cells [get_lib_cells */$::env(PITAIL_CELL)]
if {[llength $cells] != 1} {
    fail "[llength $cells] lib cells $::env(PITAIL_CELL) after read_liberty, 1 expected"
}
set sets [concat {*}[get_timing_edges -of_objects $cells]]
set narcs 0
foreach s $sets {
    set edges ""
    foreach a [$s timing_arcs] {
        incr narcs
        append edges " [$a from_edge_name]->[$a to_edge_name]"
    }
    puts "ARC [get_name [$s from]] [get_name [$s to]] [$s role]$edges"
}
puts "ARCSETS [llength $sets] ARCS $narcs"
if {[llength $sets] != $::env(PITAIL_ARCS)} {
    fail "[llength $sets] arc sets after read_liberty, the file has $::env(PITAIL_ARCS) timing groups"
}
if {$narcs != 2 * $::env(PITAIL_ARCS)} {
    fail "$narcs timing arcs after read_liberty, [expr {2 * $::env(PITAIL_ARCS)}] expected (rise and fall per group)"
}
read_verilog $::env(PITAIL_VERILOG)
link_design $::env(PITAIL_TOP)
read_sdc $::env(PITAIL_SDC)
foreach s $sets {
    puts "DCALC [get_name [$s from]] [get_name [$s to]]"
    report_dcalc -from u0/[get_name [$s from]] -to u0/[get_name [$s to]] -digits 6
}
report_checks -path_delay min_max -digits 6 -fields {slew cap}
puts "STA-DONE"
