# 50_block_route: the block as routed by `make block` (build/block/): every net of
# the generated netlist routed, the bias grid reaching every cell, zero violations
# from the detailed router, every instance of every cell type placed and no cell
# added by the flow besides taps and fills; routed with spec block seed on spec
# block threads, and a second run gives the identical DEF.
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

# every multi-pin signal net of the netlist is routed (the bias nets are the grid's, below)
set nets {}
foreach {inst master conn} [wuscl::block::instances] {
    foreach {pin net} $conn { if {$net ni [concat VPWR VGND [wuscl::block::bias]]} { dict set nets $net 1 } }
}
check route_all_nets {[wuscl::block::get $r routed_nets] == [dict size $nets]} \
    "routed [wuscl::block::get $r routed_nets] of [dict size $nets] signal nets"
check route_none_unrouted {[wuscl::block::get $r unrouted_nets] eq "{}"} "unrouted: [wuscl::block::get $r unrouted_nets]"
foreach n {VPWR VGND} {
    check route_pdn_${n}_connected {[wuscl::block::get $r pdn_connected_$n] == 1} "check_power_grid -net $n found pieces"
}
check route_cells {[wuscl::block::get $r cells] == [wuscl::block::count]} \
    "[wuscl::block::get $r cells] cells placed, the netlist has [wuscl::block::count]"
# every cell of the library is used (the block exercises each), each as often as the
# netlist says; a bias cell makes the block's VBN/VBP (a row "block bias" of
# tests/unmet.tsv while the block still takes them from its ports)
foreach c [wuscl::cellnames] {
    if {[wuscl::kind $c] eq "bias"} {
        check_met route_uses_$c {[wuscl::block::count $c] >= 1} "the netlist has no $c: VBN/VBP come from the block's ports" \
            "block bias" $c ""
        continue
    }
    check route_uses_$c {[wuscl::block::count $c] >= 1} "the netlist has no $c"
}
# the case of issue 14 (shared/cases/c-block-every-cell, as the issue runs it: sh run.sh ROOT):
# every cell of cells/ instantiated in the block's netlist.  Exit 1 names the cells missing,
# each one a failure unless tests/unmet.tsv lists it (row `block bias` for scl_bias); exit 2
# (an input missing) or anything else is a failure.  Returns {cell verdict ...}, verdict
# pass, unmet or fail, and "" for the case as a whole.
proc every_cell_case {case root} {
    set code [catch {exec sh [file join $case run.sh] $root 2>@1} said opts]
    set rc [expr {$code ? [lindex [dict get $opts -errorcode] end] : 0}]
    set said [lindex [split $said \n] 0]
    puts "   c-block-every-cell on $root: exit $rc: $said"
    if {$rc == 0} { return [list "" pass] }
    if {$rc != 1 || ![regexp {FAIL: not in \S+:((?: \S+)+)} $said -> missing]} { return [list "" "fail: exit $rc: $said"] }
    set out {}
    foreach c $missing {
        dict set out $c [expr {[unmet_row "block bias" $c ""] ne {} ? "unmet" : "fail"}]
    }
    return $out
}
if {[catch {shared_case c-block-every-cell} case]} {
    check case_block_every_cell_found 0 $case
} else {
    set verdicts [every_cell_case $case $::wuscl_root]
    check case_block_every_cell_ran {![dict exists $verdicts ""] || [dict get $verdicts ""] eq "pass"} "[expr {[dict exists $verdicts ""] ? [dict get $verdicts ""] : ""}]"
    foreach c [wuscl::cellnames] {
        check_met case_block_every_cell_$c {![dict exists $verdicts $c]} "c-block-every-cell: $c is not in the block's netlist" "block bias" $c ""
    }
    # just past: a copy whose cells/ defines one more cell than the block uses fails on it
    # (it is in no unmet row), and a copy with no block netlist is an error, never a pass
    set cp [file join [wuscl::rundir tests 50_block_route] every_cell]
    file delete -force $cp
    file mkdir [file join $cp cells] [file join $cp block]
    foreach f [glob [file join $::wuscl_root cells *.tcl]] { file copy $f [file join $cp cells] }
    file copy [file join $::wuscl_root cells scl_buf_1.tcl] [file join $cp cells scl_notused_1.tcl]
    set v [every_cell_case $case $cp]
    check case_block_every_cell_selftest_no_netlist_fails {[dict exists $v ""] && [string match fail* [dict get $v ""]]} "$v"
    foreach f [glob [file join $::wuscl_root block *.v]] { file copy $f [file join $cp block] }
    set v [every_cell_case $case $cp]
    check case_block_every_cell_selftest_extra_cell_fails {[dict exists $v scl_notused_1] && [dict get $v scl_notused_1] eq "fail"} "$v"
}
foreach c [wuscl::block::cells] {
    check route_cells_$c {[wuscl::block::get $r cells_$c] == [wuscl::block::count $c]} \
        "[wuscl::block::get $r cells_$c] x $c placed, the netlist has [wuscl::block::count $c]"
}
check route_rows {[wuscl::block::get $r rows_used] >= [wuscl::spec block rows_min]} \
    "cells in [wuscl::block::get $r rows_used] rows, spec rows_min [wuscl::spec block rows_min]"

# DEF: VBN and VBP are the bias grid's special nets (spec bias grid): each connects every
# scl cell and the block pin, and holds one via2 + via3 stack per cell (onto the cell's
# pin), one met4 stripe per row and its bar
set def [wuscl::block::text [file join $out $top.def]]
check route_def_exists {$def ne ""} "missing build/block/$top.def"
set netsec ""
regexp {\nNETS \d+ ;(.*?)\nEND NETS} $def -> netsec
check route_bias_mode_grid {[wuscl::block::get $r bias_mode] eq "grid"} "bias mode [wuscl::block::get $r bias_mode]"
set ncell [wuscl::block::count]
set nrow [wuscl::block::get $r rows_total]
# the grid as the DEF holds it: N stacks for N cells; just past it, on each side, one stack
# fewer (a cell's pin left open) and one more (a stack on no pin) must fail
proc bias_grid_ok {g ncell nrow} {
    expr {[dict get $g pin] && [dict get $g stacks] == $ncell && [dict get $g stripes] == $nrow
          && [dict get $g bars] == 1}
}
foreach b [wuscl::block::bias] {
    set ok [regexp "\n    - $b (\[^;\]*);" $netsec -> body]
    check route_${b}_in_def $ok "net $b not in the DEF's NETS"
    if {!$ok} continue
    set n 0
    foreach {inst master conn} [wuscl::block::instances] {
        if {[regexp "\\( $inst $b \\)" $body]} { incr n }
    }
    check route_${b}_every_cell {$n == $ncell} "$b reaches $n of $ncell cells"
    check route_${b}_pin {[string match "*( PIN $b )*" $body]}
    set g [wuscl::block::bias_grid $def $b]
    check route_${b}_grid {[bias_grid_ok $g $ncell $nrow]} "$b: $g; $ncell cells, $nrow rows"
    foreach {side dv} {fewer -1 more 1} {
        set g2 [dict replace $g stacks [expr {[dict get $g stacks] + $dv}]]
        check route_${b}_grid_stack_${side}_fails {![bias_grid_ok $g2 $ncell $nrow]}
    }
    # pnr.tcl's own count: every cell's stack sits on that cell's pin at its net's stripe,
    # and every stripe reaches the bar
    foreach k {iterms tapped} {
        check route_${b}_$k {[wuscl::block::get $r bias_${b}_$k] == $ncell} \
            "bias_${b}_$k [wuscl::block::get $r bias_${b}_$k], $ncell cells"
    }
    check route_${b}_stripes_on_bar {[wuscl::block::get $r bias_${b}_stripes_on_bar] == $nrow}
}
# the grid's count from a DEF: one via3 line taken out of the DEF counts one stack fewer
set b [lindex [wuscl::block::bias] 0]
set via3 [lindex [dict get [wuscl::spec bias grid] via_stack] 1]
set i [string first " $via3\n" $def [string first "\n    - $b " $def]]
if {$i > 0} {
    set s [string last \n $def $i]
    set cut [string replace $def $s [expr {$i + [string length " $via3"]}] ""]
    check route_grid_count_selftest {[dict get [wuscl::block::bias_grid $cut $b] stacks] == \
        [dict get [wuscl::block::bias_grid $def $b] stacks] - 1}
} else {
    check route_grid_count_selftest 0 "no $via3 of $b in the DEF"
}

# no repair_design/buffering: the routed netlist holds our cells, taps and fills only
set rv [wuscl::block::text [file join $out $top.routed.v]]
check route_verilog_exists {$rv ne ""} "missing build/block/$top.routed.v"
set extra {}
foreach {- m} [regexp -all -inline -line {^\s*(\w+)\s+\w+\s*\(} $rv] {
    if {$m eq "module"} continue
    if {$m in [wuscl::block::cells] || $m eq [wuscl::spec kit tap] || $m in [wuscl::spec kit fills]} continue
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
# the threads: both runs on spec block threads (pnr.tcl stops when openroad runs
# any other count; route.txt records what it ran on)
set want [wuscl::spec block threads]
foreach {tag res} [list first $r repeat $r2] {
    set got [wuscl::block::get $res threads]
    check route_${tag}_threads_are_spec {$got == $want} "openroad ran $got threads, spec block threads $want"
}
# just past the thread gate, on each side: pnr.tcl started with one thread fewer
# and one more than the spec stops before reading anything, naming the spec
foreach {side n} [list fewer [expr {$want - 1}] more [expr {$want + 1}]] {
    if {$n < 1} continue
    set d [wuscl::rundir block tests threads_$side]
    set rc [catch {exec env WUSCL_BLOCK_PNR_DIR=$d OMP_NUM_THREADS=$n openroad -threads $n -no_init -exit \
                       [file join $::wuscl_root block pnr.tcl] </dev/null 2>@1} msg]
    check route_threads_${side}_refused {$rc && [string match "*spec block threads is $want*" $msg] && ![file exists [file join $d route.txt]]} \
        "openroad -threads $n: [lrange [split $msg \n] end-2 end]"
}
if {![catch {wuscl::block::get $r drt_cpu_s} cpu] && ![catch {wuscl::block::get $r drt_wall_s} wall] \
        && [wuscl::block::finite $cpu] && [wuscl::block::finite $wall] && $wall > 0} {
    puts [format "INFO: detailed route %.1f s wall, %.1f s CPU (%.2f threads busy of %d)" $wall $cpu [expr {$cpu / $wall}] $want]
}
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
