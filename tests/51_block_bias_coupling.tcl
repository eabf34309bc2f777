# 51_block_bias_coupling: the routed block's bias nets against their neighbours (issue 7
# item 4).  Reads the bias grid as built (build/block/route.txt: wire per net) and Magic's
# flat extraction of the routed block with every capacitance (build/block/magic_rc/, from
# block/magic.tcl): each bias net's capacitance to each neighbouring net, the bump the
# neighbours put on it when they switch, and the worst delay change of a cell from the
# bumps on VBN and VBP (the model and the limit: spec bias coupling).  The sensitivities
# in the spec are checked against the operating-range tables ngspice wrote after
# extraction (reports/<cell>_operating_point.md).  reports/bias_distribution.md states these
# figures: it must be what make block writes from this build (bin/block.tcl ->
# wuscl::block::bias_report_text), in the working copy and in git HEAD.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]
set top [wuscl::block::name]
set k [wuscl::spec bias coupling]
set limit [dict get $k limit]
set swing [dict get [wuscl::spec op swing] default]

# --- the grid's wire ---------------------------------------------------------------------------
if {[catch {wuscl::block::result [file join $out route.txt]} r]} {
    check coupling_route_results_exist 0 $r
    set r {}
}
foreach n [wuscl::block::bias] {
    set w [wuscl::block::get $r bias_${n}_wire_um]
    check coupling_${n}_wire {[string is double -strict $w] && $w > 0} "bias_${n}_wire_um $w"
}

# --- capacitance to each neighbour, the charge, the bump -----------------------------------------
set rc [file join $out magic_rc $top.rc.spice]
check coupling_extraction_exists {[file exists $rc]} "missing $rc (run make block)"
# the figures the bias report states (wuscl::block::bias_figures: one computation for both)
set fig [wuscl::block::bias_figures $r [wuscl::block::text $rc]]
foreach n [wuscl::block::bias] {
    set f [dict get $fig $n]
    set nb [expr {[dict get $f pairs] + [dict get $f nodes]}]
    check coupling_${n}_extracted {[dict get $f c_fF] > 0 && $nb > 0} "$n: no capacitance or no neighbour in $rc"
    puts [format "INFO: %s wire %s um, C %.2f fF (without the other bias net), %d signal pairs and %d nodes beside it, charge %.3f fC at swing %.2f V: bump %.2f mV" \
        $n [dict get $f wire_um] [dict get $f c_fF] [dict get $f pairs] [dict get $f nodes] \
        [dict get $f q_fC] $swing [dict get $f bump_mV]]
    puts "INFO: $n largest neighbours (fF): [dict get $f top]"
}

# --- the report: reports/bias_distribution.md is what make block writes from this build -----------
# (bin/block.tcl -> wuscl::block::bias_report_text), in the working copy and in git HEAD;
# it holds no run time, so the whole text must match
set rpt [wuscl::block::bias_report_file]
set regen ""
if {[file exists $rc] && [file exists [file join $out route.txt]]} {
    if {[catch {wuscl::block::bias_report_text $out} regen]} {
        check bias_report_generates 0 $regen
        set regen ""
    }
}
set head [committed $rpt]
check bias_report_committed {$head ne ""} "$rpt is not committed"
if {$regen ne ""} {
    check bias_report_written_is_regenerated {[wuscl::block::text $rpt] eq $regen} "$rpt is not what make block writes from build/block"
    check bias_report_committed_is_regenerated {$head eq $regen} "$rpt in git HEAD is not what make block writes from build/block"
    # every figure of the coupling table is the build's (self-test: one digit moved fails)
    set moved [regsub {(\| VBN \| [^|]+\| )(\d)} $regen {\1X}]
    check bias_report_selftest_digit_moved {$moved ne $regen && $moved ne [wuscl::block::bias_report_text $out]}
    foreach n [wuscl::block::bias] {
        set f [dict get $fig $n]
        set row [format "| %s | %s | %.1f | %d | %d | %.3f | %.1f |" $n [dict get $f wire_um] [dict get $f c_fF] \
            [dict get $f pairs] [dict get $f nodes] [dict get $f q_fC] [dict get $f bump_mV]]
        check bias_report_row_$n {[string first $row $regen] >= 0} "no row '$row' in the report"
    }
}

# --- the gate: worst delay change of a cell ----------------------------------------------------
set dt [wuscl::block::bias_dt $fig 0.0]
set need [wuscl::block::bias_decap_needed $fig]
puts [format "INFO: worst delay change %.1f %% (limit %.1f %%); met with %.0f fF more on each bias net" \
    [expr {100 * $dt}] [expr {100 * $limit}] $need]
check_met coupling_delay_change {[wuscl::block::bias_coupling_ok $dt]} \
    [format "worst delay change %.1f %% > %.1f %% (VBN bump %.2f mV, VBP bump %.2f mV)" [expr {100 * $dt}] \
        [expr {100 * $limit}] [dict get $fig VBN bump_mV] [dict get $fig VBP bump_mV]] \
    "bias coupling" $top tt
# the added capacitance found meets the limit, and 1 % less does not
if {$need > 0} {
    check coupling_decap_meets {[wuscl::block::bias_coupling_ok [wuscl::block::bias_dt $fig $need]]}
    check coupling_decap_less_fails {![wuscl::block::bias_coupling_ok [wuscl::block::bias_dt $fig [expr {0.99 * $need}]]]}
}

# --- just past the gate, on each side (synthetic bumps) -------------------------------------------
# the VBN bump alone, then the VBP bump alone, at the limit: one part in 1e6 under passes,
# one part in 1e6 over fails
set bn [expr {[dict get $k nut_mv] * log(1.0 + $limit)}]
set bp [expr {log(1.0 + $limit) / [dict get $k sp_per_mv]}]
foreach {tag b0 b1} [list vbn $bn 0.0 vbp 0.0 $bp] {
    check coupling_${tag}_inside_passes {[wuscl::block::bias_coupling_ok \
        [wuscl::block::bias_delay_change [expr {$b0 * (1 - 1e-6)}] [expr {$b1 * (1 - 1e-6)}]]]}
    check coupling_${tag}_past_fails {![wuscl::block::bias_coupling_ok \
        [wuscl::block::bias_delay_change [expr {$b0 * (1 + 1e-6)}] [expr {$b1 * (1 + 1e-6)}]]]}
}
# the charge: a pair with equal coupling on both wires puts nothing on the net, a pair
# with one wire beside it C * swing, a node C * swing, the supplies and the other bias
# net nothing (and the other bias net is not in C); units as ext2spice writes them
set t "C1 VBN a_P 1.0f\nC2 a_N VBN 1.0f\nC3 VBN b_P 2.0f\nC4 VBN x/TAIL 500a\nC5 VBN VGND 10f\nC6 VPWR VBN 0.001p\nC7 VBP VBN 7f\nC8 VBP c_P 3f\n"
set c [dict get [wuscl::block::bias_caps $t] VBN]
set f [wuscl::block::bias_charge VBN $c 0.2]
check coupling_charge_selftest {abs([dict get $f q_fC] - 0.2 * (0 + 2.0 + 0.5)) < 1e-12 && abs([dict get $f c_fF] - 15.5) < 1e-12} \
    "charge [dict get $f q_fC] fC, C [dict get $f c_fF] fF (want 0.5, 15.5)"

# --- the spec's sensitivities against ngspice's operating-range tables -------------------------------
# nUt from VBN at 1 and 3 nA (swing 200 mV); the swing per VBP from 190 -> 200 mV at 2 nA;
# per cell and corner.  The spec's nUt may be no larger than the smallest, its sP no
# smaller than the largest (each the steeper side).
set nut {}; set sp {}
foreach cell [wuscl::logicnames] {
    set rep [file join $::wuscl_root reports ${cell}_operating_point.md]
    set rows {}
    foreach line [split [wuscl::block::text $rep] \n] {
        set cols [lmap x [split [string trim $line |] |] {string trim $x}]
        if {[lindex $cols 0] ne "inside"} continue
        dict set rows "[lindex $cols 1] [lindex $cols 2]" $cols
    }
    foreach {corner iv ip} {tt 3 4 ss 7 8} {
        if {![dict exists $rows "1 nA 200"] || ![dict exists $rows "3 nA 200"] || ![dict exists $rows "2 nA 190"]
            || ![dict exists $rows "2 nA 200"]} {
            check coupling_op_table_$cell 0 "no operating-range rows in $rep"
            break
        }
        set v1 [lindex [dict get $rows "1 nA 200"] $iv]; set v3 [lindex [dict get $rows "3 nA 200"] $iv]
        lappend nut [expr {($v3 - $v1) / log(3.0)}]
        set p0 [lindex [dict get $rows "2 nA 190"] $ip]; set p1 [lindex [dict get $rows "2 nA 200"] $ip]
        lappend sp [expr {log(200.0 / 190.0) / ($p1 - $p0)}]
    }
}
if {[llength $nut]} {
    set mn [tcl::mathfunc::min {*}$nut]; set mx [tcl::mathfunc::max {*}$sp]
    puts [format "INFO: ngspice after extraction: nUt %.1f .. %.1f mV, swing per VBP %.3f .. %.3f /mV" \
        $mn [tcl::mathfunc::max {*}$nut] [tcl::mathfunc::min {*}$sp] $mx]
    check coupling_spec_nut {[dict get $k nut_mv] <= $mn + 0.05} "spec nut_mv [dict get $k nut_mv] > measured $mn"
    check coupling_spec_sp {[dict get $k sp_per_mv] >= $mx - 0.0005} "spec sp_per_mv [dict get $k sp_per_mv] < measured $mx"
}
