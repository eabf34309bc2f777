# 50_block_route: the block as routed by `make block` (build/block/): every net of
# the generated netlist routed, the bias nets reaching every cell, zero violations
# from the detailed router, no cell added by the flow besides taps and fills;
# routed with spec block seed, and a second run gives the identical DEF.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]
set top [wuscl::block::name]

if {[catch {wuscl::block::result [file join $out route.txt]} r]} {
    check route_results_exist 0 $r
    set r {}
}
# the gate: zero violations, recounted from the router's own report
set rpt [file join $out route_drc.rpt]
check route_drc_report_exists {[file exists $rpt]} "missing $rpt (run make block)"
check route_drc_zero {[wuscl::block::route_drc_count $rpt] == 0} "router reported violations in $rpt"
check route_drc_zero_recorded {[wuscl::block::get $r route_drc_violations] == 0}
# just past the gate: the same report with one violation in the router's format counts 1
set fx [file join [wuscl::rundir block tests] route_drc_one.rpt]
wuscl::write_atomic $fx "[wuscl::block::text $rpt]violation type: Short\n\tsrcs: net VBN net VBP\n\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer met2\n"
check route_drc_one_fails {[wuscl::block::route_drc_count $fx] == 1} "a report with one violation must count 1"
check_error route_drc_missing_fails {wuscl::block::route_drc_count [file join $out nowhere.rpt]} "*missing*"

# every multi-pin net of the netlist is routed
set nets {}
foreach {inst conn} [wuscl::block::instances] {
    foreach {pin net} $conn { if {$net ni {VPWR VGND}} { dict set nets $net 1 } }
}
check route_all_nets {[wuscl::block::get $r routed_nets] == [dict size $nets]} \
    "routed [wuscl::block::get $r routed_nets] of [dict size $nets] signal nets"
check route_none_unrouted {[wuscl::block::get $r unrouted_nets] eq "{}"} "unrouted: [wuscl::block::get $r unrouted_nets]"
foreach n {VPWR VGND} {
    check route_pdn_${n}_connected {[wuscl::block::get $r pdn_connected_$n] == 1} "check_power_grid -net $n found pieces"
}
check route_cells {[wuscl::block::get $r cells] == [wuscl::spec block cells]}
check route_rows {[wuscl::block::get $r rows_used] >= [wuscl::spec block rows_min]} \
    "cells in [wuscl::block::get $r rows_used] rows, spec rows_min [wuscl::spec block rows_min]"

# DEF: VBN and VBP are routed nets that reach every scl cell and the block pin
set def [wuscl::block::text [file join $out $top.def]]
check route_def_exists {$def ne ""} "missing build/block/$top.def"
set netsec ""
regexp {\nNETS \d+ ;(.*?)\nEND NETS} $def -> netsec
foreach b [wuscl::block::bias] {
    set ok [regexp "\n    - $b (\[^;\]*);" $netsec -> body]
    check route_${b}_in_def $ok "net $b not in the DEF's NETS"
    if {!$ok} continue
    set n 0
    foreach {inst conn} [wuscl::block::instances] {
        if {[regexp "\\( $inst $b \\)" $body]} { incr n }
    }
    check route_${b}_every_cell {$n == [wuscl::spec block cells]} "$b reaches $n cells"
    check route_${b}_pin {[string match "*( PIN $b )*" $body]}
    check route_${b}_routed {[string match "*ROUTED*" $body]} "$b has no routing"
}

# no repair_design/buffering: the routed netlist holds our cells, taps and fills only
set rv [wuscl::block::text [file join $out $top.routed.v]]
check route_verilog_exists {$rv ne ""} "missing build/block/$top.routed.v"
set extra {}
foreach {- m} [regexp -all -inline -line {^\s*(\w+)\s+\w+\s*\(} $rv] {
    if {$m eq "module"} continue
    if {$m eq [wuscl::block::cell] || $m eq [wuscl::spec kit tap] || $m in [wuscl::spec kit fills]} continue
    lappend extra $m
}
check route_no_added_cells {[llength $extra] == 0} "cells the flow added: [lsort -unique $extra]"

# --- one seed, and the same seed gives the same layout -------------------------------------------
# pnr.tcl records the seed it routed with; bin/block.tcl ran it twice in fresh
# processes (build/block/repeat/): the DEFs must be identical, byte for byte.
check route_seed_is_spec {[wuscl::block::get $r seed] == [wuscl::spec block seed]} \
    "routed with seed [wuscl::block::get $r seed], spec block seed [wuscl::spec block seed]"
set rdir [file join $out repeat]
if {[catch {wuscl::block::result [file join $rdir route.txt]} r2]} {
    check route_repeat_results_exist 0 $r2
    set r2 {}
}
check route_repeat_seed_is_spec {[wuscl::block::get $r2 seed] == [wuscl::spec block seed]}
set def1 [file join $out $top.def]
set def2 [file join $rdir $top.def]
set d [wuscl::block::safe wuscl::block::def_diff $def1 $def2]
check route_repeat_def_identical {$d eq ""} "$d"
# the comparison itself: one coordinate moved by one DEF unit is a difference,
# the same text is not
if {[regexp -indices {\n    - \S+ \S+ \+ PLACED \( (\d+)} $def -> pos]} {
    lassign $pos s e
    set x [string range $def $s $e]
    set f [file join [wuscl::rundir block tests] def_moved.def]
    wuscl::write_atomic $f [string replace $def $s $e [expr {$x + 1}]]
    check route_repeat_moved_differs {[wuscl::block::safe wuscl::block::def_diff $def1 $f] ne ""}
    set f [file join [wuscl::rundir block tests] def_same.def]
    wuscl::write_atomic $f $def
    check route_repeat_same_equal {[wuscl::block::safe wuscl::block::def_diff $def1 $f] eq ""}
} else {
    check route_repeat_selftest 0 "no PLACED component in $def1"
}
