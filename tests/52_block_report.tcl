# 52_block_report: the routed block's report, reports/<name>.md (`make block` writes it,
# bin/block.tcl -> wuscl::block::summary_text from build/block/):
#   * its selections, each one named proc: the slowest max-delay path per corner and
#     output (wuscl::block::slowest) and the worst setup slack (wuscl::block::worst_slack,
#     which the setup gate judges too), on unequal inputs in every order, so that min in
#     place of max fails; the shared case c-block-report in both orders must give the
#     tt/PAR_P row "EN_P, 300.0000, 4700.0000", through the proc and through the report;
#   * the committed report (git HEAD) is the one `make block` writes from this build,
#     but for the figures on its "run time" row (they differ from run to run);
#   * OpenSTA's own report_checks on the routed netlist, the corner's SPEF and the SDC
#     gives each row's start point, arrival and slack and each corner's worst setup slack;
#   * SPICE of the routed block (block/spice.tcl: the cells' extracted netlists, the
#     SPEF's capacitance, not through the Liberty) on each row's path: the output goes
#     the way the logic says on both launches, its bias is the operating point, and STA
#     on the same path and edges lies in the window of spec block spice tol; a factor of
#     2 either way, min for max and a swapped sense each fail, and the window's edges
#     just past / just inside on both sides; each delay settled (the same launch after
#     twice its wait within spec block spice settle_rel), just past / inside on both sides.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set top [wuscl::block::name]
set out [file join $::wuscl_root build block]
set tdir [wuscl::rundir tests block_report]
set rpt_file [file join $::wuscl_root reports $top.md]
set m [wuscl::spec xcheck selftest_margin]
set have_build [file exists [file join $out spice_paths.tsv]]
check report_build_exists {$have_build} "no $out/spice_paths.tsv (run make block)"

# A copy of the build's report inputs in DIR, FILES {name text ...} replacing some.
proc build_copy {dir files} {
    global out top
    file delete -force $dir
    file mkdir [file join $dir repeat]
    foreach f [list route.txt magic_drc.txt klayout_drc.txt lvs.txt sta_paths.tsv spice_paths.tsv $top.def \
                   {*}[lmap c [dict keys [wuscl::spec block rc]] {string cat sta_checks_$c.rpt}]] {
        if {[file exists [file join $out $f]]} { file copy [file join $out $f] [file join $dir $f] }
    }
    if {[file exists [file join $out repeat $top.def]]} { file copy [file join $out repeat $top.def] [file join $dir repeat $top.def] }
    dict for {f t} $files { wuscl::write_atomic [file join $dir $f] $t }
    return $dir
}
# the report's slowest-path table: {"corner output" {rc paths from arrival slack} ...}
proc report_rows {text} {
    set r {}
    foreach {-> c rc o n from arr slk} [regexp -all -inline -line \
            {^\| (\w+) \| (\w+) \| (\w+) \| (\d+) \| (\w+) \| ([-0-9.]+) \| ([-0-9.]+) \|$} $text] {
        dict set r "$c $o" [list $rc $n $from $arr $slk]
    }
    return $r
}
proc report_worst {text} {
    set r {}
    foreach {-> c w} [regexp -all -inline -line {^\| (\w+) \| ([-0-9.]+) \| [^|]+ \|$} $text] { dict set r $c $w }
    return $r
}

# --- the slowest path: the shared case, both orders ------------------------------------------
set want {EN_P 300.0000 4700.0000}
if {[catch {shared_case c-block-report} case]} {
    check report_case_found 0 $case
} else {
    foreach f {paths_ab.tsv paths_ba.tsv} {
        set text [slurp [file join $case $f]]
        set sel [wuscl::block::slowest [wuscl::block::path_rows $text]]
        check "report_case_${f}_slowest" {[lrange [wuscl::block::get $sel {tt PAR_P}] 0 2] eq $want} \
            "tt PAR_P: [wuscl::block::get $sel {tt PAR_P}], want $want"
        if {!$have_build} continue
        set d [build_copy [file join $tdir case_$f] [list sta_paths.tsv $text]]
        set rows [report_rows [wuscl::block::summary_text $d]]
        set row [wuscl::block::get $rows {tt PAR_P}]
        check "report_case_${f}_row" {[lrange $row 2 4] eq $want} "the report's tt PAR_P row: $row, want $want"
    }
}

# --- unequal inputs in every order: min in place of max fails ---------------------------------
proc tsv {rows} {
    set t "corner\tfrom\tto\tpath_delay\tarrival_ns\tslack_ns\n"
    foreach r $rows { append t [join $r \t]\n }
    return $t
}
proc permutations {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set r {}
    for {set i 0} {$i < [llength $l]} {incr i} {
        foreach p [permutations [lreplace $l $i $i]] { lappend r [linsert $p 0 [lindex $l $i]] }
    }
    return $r
}
# three max rows (100, 300, 200) and a min row above them all (not a candidate)
set unequal {{tt A_P O_P max 100.0 900.0} {tt B_P O_P max 300.0 700.0} {tt C_P O_P max 200.0 800.0}
             {tt A_P O_P min 400.0 400.0}}
proc slowest_ok {proc rows} {
    set sel [$proc [wuscl::block::path_rows [tsv $rows]]]
    expr {[wuscl::block::get $sel {tt O_P}] eq {B_P 300.0 700.0 3}}
}
proc worst_ok {proc slacks} { expr {[$proc $slacks] == -3.0} }
# the same procs with their comparison turned round: the checks below must fail on them
proc mutant {tag name from to} {
    set body [info body wuscl::block::$name]
    set n [regsub -all -- $from $body $to body]
    if {$n != 1} { error "mutant $name: '$from' found $n times" }
    namespace eval ::wuscl::block [list proc $tag [info args wuscl::block::$name] $body]
    return ::wuscl::block::$tag
}
# (a proc whose comparison is not where the mutant looks for it fails here, and its
# mutant checks below fail with it)
foreach {var name from to} {mut_slowest slowest {\$arr < \$barr} {$arr > $barr} mut_worst worst_slack {\$s < \$w} {$s > $w}
                             mut_span_lo span {\$v < \$lo} {$v > $lo} mut_span_hi span {\$v > \$hi} {$v < $hi}} {
    set ok [expr {![catch {mutant $var $name $from $to} $var]}]
    check report_$var $ok [set $var]
    if {!$ok} { set $var wuscl::block::$name }
}
set k 0
foreach p [permutations $unequal] {
    incr k
    check report_slowest_order_$k {[slowest_ok wuscl::block::slowest $p]} "[join [lmap r $p {lindex $r 1}] ,]"
    check report_slowest_order_${k}_min_for_max_fails {![slowest_ok $mut_slowest $p]}
}
# a tie goes the same way in both orders
foreach {name rows} {ab {{tt B_P O_P max 5.0 1.0} {tt A_P O_P max 5.0 1.0}} ba {{tt A_P O_P max 5.0 1.0} {tt B_P O_P max 5.0 1.0}}} {
    set sel [wuscl::block::slowest [wuscl::block::path_rows [tsv $rows]]]
    check report_slowest_tie_$name {[lindex [dict get $sel {tt O_P}] 0] eq "A_P"}
}
# the columns by their names, in any order, and CRLF line ends
set shuffled "arrival_ns\tcorner\tslack_ns\tto\tfrom\tpath_delay\r\n"
foreach r $unequal { lassign $r c f t pd a sl; append shuffled "$a\t$c\t$sl\t$t\t$f\t$pd\r\n" }
check report_slowest_columns_by_name {[dict get [wuscl::block::slowest [wuscl::block::path_rows $shuffled]] {tt O_P}] eq {B_P 300.0 700.0 3}}
check_error report_path_list_column_missing {wuscl::block::path_rows "corner\tfrom\tto\tarrival_ns\tslack_ns\n"} "*no column path_delay*"
check_error report_slowest_no_number {wuscl::block::slowest [wuscl::block::path_rows [tsv {{tt A_P O_P max none none}}]]} "*not a number*"
set k 0
foreach p [permutations {5.0 -3.0 1.0}] {
    incr k
    check report_worst_slack_order_$k {[worst_ok wuscl::block::worst_slack $p]} $p
    check report_worst_slack_order_${k}_max_for_min_fails {![worst_ok $mut_worst $p]}
}
check_error report_worst_slack_empty {wuscl::block::worst_slack {}} "*no slack*"
# the report's ranges (SPICE against STA, the edges' spread): least and greatest
set k 0
foreach p [permutations {0.15 0.02 0.07}] {
    incr k
    check report_span_order_$k {[wuscl::block::span $p] eq {0.02 0.15}} $p
    check report_span_order_${k}_least_swapped_fails {[$mut_span_lo $p] ne {0.02 0.15}}
    check report_span_order_${k}_greatest_swapped_fails {[$mut_span_hi $p] ne {0.02 0.15}}
}
# the setup gate judges the worst of the report's slacks, in either order; so does the report
foreach {name slacks fails} {neg_first {-1.000000 1.000000} 1 neg_last {1.000000 -1.000000} 1 both_met {2.000000 1.000000} 0} {
    set t ""
    foreach s $slacks { append t "  $s   slack ([expr {$s < 0 ? {VIOLATED} : {MET}}])\n" }
    set f [file join $tdir setup_$name.rpt]
    wuscl::write_atomic $f $t
    set got [expr {[lsearch -exact [lmap {k s w} [wuscl::block::gate_failures $f] {set k}] setup] >= 0}]
    check "report_setup_gate_${name}_[expr {$fails ? {fails} : {passes}}]" {$got == $fails} [wuscl::block::gate_failures $f]
    if {!$have_build} continue
    set real [slurp [file join $out sta_checks_tt.rpt]]
    set re {(?n)^\s*\S+\s+slack \((?:MET|VIOLATED)\)\s*$}
    set two [regsub $re $real [string trimright $t \n]]
    set d [build_copy [file join $tdir setup_$name] [list sta_checks_tt.rpt $two]]
    set w [wuscl::block::get [report_worst [wuscl::block::summary_text $d]] tt]
    check "report_setup_${name}_worst_reported" {$w == [tcl::mathfunc::min {*}$slacks]} "the report says $w"
}

# --- the committed report is the regenerated one --------------------------------------------
set regen ""
if {$have_build && [catch {wuscl::block::summary_text $out} regen]} {
    check report_regenerates 0 $regen
    set regen ""
}
set committed_text [committed $rpt_file]
check report_committed {$committed_text ne ""} "no $rpt_file in git HEAD"
# the first line where two texts differ
proc first_diff {a b} {
    foreach la [split $a \n] lb [split $b \n] { if {$la ne $lb} { return "'$la' vs '$lb'" } }
    return ""
}
if {$regen ne ""} {
    set a [wuscl::block::report_repeatable $committed_text]
    set b [wuscl::block::report_repeatable $regen]
    check report_committed_is_regenerated {$a eq $b} "committed vs make block: [first_diff $a $b]"
    check report_written_is_regenerated {[slurp $rpt_file] eq $regen} "reports/$top.md is not what make block writes from build/block: [first_diff [slurp $rpt_file] $regen]"
    check report_run_time_labelled {[regexp -line {^\| run time[^|]*\| [^|]+ \|$} $regen]} "no run-time row"
    # self-tests: the run-time figures may move; any other figure may not, nor the label
    set moved [regsub -line {^(\| run time[^|]*\|)[^|]*\|$} $regen {\1 999.9 s wall, 999.9 s CPU |}]
    check report_run_time_may_move {$moved ne $regen && [wuscl::block::report_repeatable $moved] eq $b}
    set relabelled [regsub -line {^\| run time([^|]*\|)[^|]*\|$} $regen {| time\1 999.9 s wall |}]
    check report_unlabelled_figure_fails {$relabelled ne $regen && [wuscl::block::report_repeatable $relabelled] ne $b}
    set digit [regsub {(\| tt \| \w+ \| PAR_P \| \d+ \| \w+ \| \d+\.\d\d\d)(\d)} $regen {\1X}]
    check report_arrival_digit_fails {$digit ne $regen && [wuscl::block::report_repeatable $digit] ne $b}
}

# --- OpenSTA's own report_checks against the report ----------------------------------------
set rows [report_rows $committed_text]
set corners [dict keys [wuscl::spec block rc]]
set outs [wuscl::block::outputs]
foreach c $corners {
    foreach o $outs {
        check report_row_${c}_$o {[dict exists $rows "$c $o"]} "the report has no $c $o row"
    }
}
set spice {}
if {$have_build} {
    if {[catch {wuscl::block::spice_rows [slurp [file join $out spice_paths.tsv]]} spice]} {
        check report_spice_rows 0 $spice
        set spice {}
    }
}
set pathrows [expr {$have_build ? [wuscl::block::path_rows [slurp [file join $out sta_paths.tsv]]] : {}}]
# Two figures of 4 decimals from two printers (report_checks -digits 4; %.4f of the value
# find_timing_paths returns) agree to one unit of the last decimal plus two steps of
# single precision (OpenSTA sums delays in floats, ~1.2e-7 relative, in its own order)
proc same_fig {a b} {
    expr {[wuscl::block::finite $a] && [wuscl::block::finite $b] &&
          abs($a - $b) <= 1e-4 + 2.0 * 1.2e-7 * max(abs($a), abs($b))}
}
# from/to edge options for a differential direction (X_P rising or X_N falling = up)
proc edge_opt {kind pin dir} {
    lassign [wuscl::block::wire_signal $pin] s side
    return "-[expr {($side eq "P") == ($dir eq "up") ? "rise" : "fall"}]_$kind \[get_ports $pin\]"
}
if {$have_build && ![catch {wuscl::block::result [file join $out sta_setup.txt]} setup]} {
    set t "define_corners $corners\n"
    foreach c $corners { append t "read_liberty -corner $c [dict get $setup lib_$c]\n" }
    append t "read_verilog [file join $::wuscl_root block $top.v]\nlink_design $top\nread_sdc [dict get $setup sdc]\n"
    foreach c $corners { append t "read_spef -corner $c [lindex [dict get $setup rc_$c] 1]\n" }
    foreach c $corners {
        append t "puts \"== worst $c\"\nreport_checks -corner $c -path_delay max -digits 6\n"
        foreach o $outs {
            append t "puts \"== $c $o\"\nreport_checks -corner $c -path_delay max -to \[get_ports $o\] -digits 4\n"
        }
    }
    set nl [wuscl::block::verilog_netlist [slurp [file join $::wuscl_root block $top.v]]]
    set i 0
    foreach r $spice {
        set thr [lmap inst [split [dict get $r instances] ,] {
            string cat "-through \[get_pins {" [join [lmap p [wuscl::block::pin_outputs $nl $inst] {string cat $inst/$p}]] "}\]"}]
        foreach {ev l e} [list this [dict get $r launch] [dict get $r end] \
                              other [expr {[dict get $r launch] eq "up" ? "down" : "up"}] [expr {[dict get $r end] eq "up" ? "down" : "up"}]] {
            append t "puts \"== spice $i $ev\"\nreport_checks -corner [dict get $r corner] -path_delay max\
                [edge_opt from [dict get $r from] $l] [join $thr] [edge_opt to [dict get $r output] $e] -digits 4\n"
        }
        incr i
    }
    set sta_script [file join $tdir sta_checks.tcl]
    wuscl::write_atomic $sta_script $t
    catch {exec sta -no_init -exit $sta_script 2>@1} sta_out
    wuscl::write_atomic [file join $tdir sta_checks.log] $sta_out
    # each "== key" section: start point, data arrival, slack
    set sta {}
    foreach sec [lrange [split [string map [list "\n== " \x01] "\n$sta_out"] \x01] 1 end] {
        set key [string trim [lindex [split $sec \n] 0]]
        set sp [expr {[regexp -line {^Startpoint: (\S+)} $sec -> x] ? $x : "none"}]
        set arr [expr {[regexp -line {^\s*([-0-9.]+)\s+data arrival time} $sec -> x] ? $x : "none"}]
        set slk [expr {[regexp -line {^\s*([-0-9.]+)\s+slack \(} $sec -> x] ? $x : "none"}]
        dict set sta $key [list $sp $arr $slk]
    }
    foreach c $corners {
        foreach o $outs {
            lassign [wuscl::block::get $sta "$c $o"] sp arr slk
            lassign [wuscl::block::get $rows "$c $o"] rc n from rarr rslk
            # the same start point, or one whose own path ties with the row's (STA keeps one of equals)
            set tie [lmap p $pathrows {expr {[dict get $p corner] eq $c && [dict get $p to] eq $o && [dict get $p from] eq $sp &&
                [dict get $p path_delay] eq "max" && [same_fig [dict get $p arrival_ns] $rarr] ? 1 : [continue]}}]
            check report_sta_${c}_${o}_from {$sp eq $from || [llength $tie]} "report_checks starts at $sp, the report says $from"
            check report_sta_${c}_${o}_arrival {[same_fig $arr $rarr]} \
                "report_checks arrival $arr, the report $rarr"
            check report_sta_${c}_${o}_slack {[same_fig $slk $rslk]} \
                "report_checks slack $slk, the report $rslk"
        }
        lassign [wuscl::block::get $sta "worst $c"] sp arr slk
        set w [wuscl::block::get [report_worst $committed_text] $c]
        check report_sta_${c}_worst_setup_slack {[wuscl::block::finite $slk] && [string is double -strict $w] && abs($slk - $w) <= 1e-6} \
            "report_checks worst slack $slk, the report $w"
    }
    set i 0
    foreach r $spice {
        foreach {ev col} {this sta_ns other other_sta_ns} {
            lassign [wuscl::block::get $sta "spice $i $ev"] sp arr
            check "report_spice_[dict get $r corner]_[dict get $r output]_${ev}_sta" \
                {[same_fig $arr [dict get $r $col]]} \
                "report_checks on the path at its edges gives $arr, spice_paths.tsv $col [dict get $r $col]"
        }
        incr i
    }
}

# --- SPICE of the routed block against STA --------------------------------------------------
set op [wuscl::built_op [lindex [wuscl::block::cells] 0]]
set xb [wuscl::spec xcheck bias]
set tol [dict get [wuscl::spec block spice] tol]
set late [dict get [wuscl::spec block derate] late]
# the bias as the block sees it: its tails' average within spec xcheck bias itail_rel of
# op itail, its low output within vlow_abs of VDD - swing (the replica's own tolerances)
proc itail_ok {i} {
    global op xb
    expr {abs($i / [dict get $op itail] - 1.0) <= [dict get $xb itail_rel]}
}
proc vlow_ok {v vdd} {
    global op xb
    expr {abs($v - ($vdd - [dict get $op swing])) <= [dict get $xb vlow_abs]}
}
foreach {side sgn} {over 1 under -1} {
    foreach {where f expect} [list past [expr {1.0 + $m}] 0 inside [expr {1.0 - $m}] 1] {
        set i [expr {[dict get $op itail] * (1.0 + $sgn * $f * [dict get $xb itail_rel])}]
        check report_spice_bias_itail_${side}_${where}_[expr {$expect ? {passes} : {fails}}] {[itail_ok $i] == $expect} "$i A"
        set v [expr {0.5 - [dict get $op swing] + $sgn * $f * [dict get $xb vlow_abs]}]
        check report_spice_bias_low_${side}_${where}_[expr {$expect ? {passes} : {fails}}] {[vlow_ok $v 0.5] == $expect} "$v V"
    }
}
# the figure comparison against report_checks, just past and just inside its tolerance
foreach {name a expect} [list inside [expr {2721.6659 + 0.99 * (1e-4 + 2.4e-7 * 2721.6659)}] 1 \
                              past [expr {2721.6659 + 1.01 * (1e-4 + 2.4e-7 * 2721.7)}] 0] {
    check report_sta_figure_${name}_[expr {$expect ? {passes} : {fails}}] {[same_fig $a 2721.6659] == $expect} $a
}
set keys {}
foreach r $spice { lappend keys "[dict get $r corner] [dict get $r output]" }
foreach c $corners {
    foreach o $outs {
        check report_spice_${c}_${o}_simulated {"$c $o" in $keys} "no SPICE row for $c $o"
    }
}
# the reported (derated) arrival is an upper bound of SPICE of the routed path
proc sta_bounds {r} { expr {[dict get $r sim_ns] <= [dict get $r sta_ns]} }
proc holds {r} { expr {[llength [wuscl::block::spice_failures $r]] == 0} }
foreach r $spice {
    set c [dict get $r corner]; set o [dict get $r output]
    set name report_spice_${c}_$o
    set vdd [dict get [wuscl::spec corner $c] vdd]
    check ${name}_row_of_report {[lindex [wuscl::block::get $rows "$c $o"] 2] eq [dict get $r from]} \
        "SPICE timed the path from [dict get $r from], the report's row starts at [lindex [wuscl::block::get $rows "$c $o"] 2]"
    check ${name}_bias_itail {[itail_ok [dict get $r itail]]} \
        "the block's tails carry [dict get $r itail] A on average, op itail [dict get $op itail]"
    check ${name}_bias_low {[vlow_ok [dict get $r vlow] $vdd]} \
        "low output [dict get $r vlow] V, VDD - swing [expr {$vdd - [dict get $op swing]}]"
    check ${name}_holds {[holds $r]} [join [wuscl::block::spice_failures $r] {; }]
    puts [format "INFO: %s %s from %s: SPICE %s ns, STA %s ns (/ %s: %.4f)" $c $o [dict get $r from] \
              [dict get $r sim_ns] [dict get $r sta_ns] $late [wuscl::block::spice_ratio [dict get $r sim_ns] [dict get $r sta_ns]]]
    # what the comparison must catch, on this row's own figures
    set sta [dict get $r sta_ns]
    check ${name}_sta_twice_fails {![holds [dict replace $r sta_ns [expr {2.0 * $sta}]]]}
    check ${name}_sta_half_fails {![holds [dict replace $r sta_ns [expr {0.5 * $sta}]]]}
    set min {}
    foreach p $pathrows {
        if {[dict get $p corner] eq $c && [dict get $p from] eq [dict get $r from] && [dict get $p to] eq $o && [dict get $p path_delay] eq "min"} {
            set min [dict get $p arrival_ns]
        }
    }
    check ${name}_min_for_max_fails {$min ne {} && ![holds [dict replace $r sta_ns $min]]} "min-delay arrival $min"
    set flip [expr {[dict get $r sim_end] eq "up" ? "down" : "up"}]
    check ${name}_sense_swapped_fails {![holds [dict replace $r sim_end $flip]]}
    set oflip [expr {[dict get $r other_sim_end] eq "up" ? "down" : "up"}]
    check ${name}_other_sense_swapped_fails {![holds [dict replace $r other_sim_end $oflip]]}
    # the window's edges, just past and just inside on each side
    set at_sta [expr {$sta / $late}]
    foreach {side q} [list high [expr {1.0 + $tol}] low [expr {1.0 / (1.0 + $tol)}]] {
        foreach {where f expect} [list past [expr {$side eq "high" ? 1.0 + $m : 1.0 - $m}] 0 \
                                       inside [expr {$side eq "high" ? 1.0 - $m : 1.0 + $m}] 1] {
            set sim [expr {$q * $f * $at_sta}]
            check ${name}_window_${side}_${where}_[expr {$expect ? {passes} : {fails}}] \
                {[holds [dict replace $r sim_ns $sim sim_wait2_ns $sim]] == $expect} "SPICE $sim ns against STA $sta ns"
        }
    }
    # each delay from a settled launch: the same launch after twice the wait moves it by
    # less than settle_rel (issue 24); just past / just inside that on each side, each launch
    foreach {ev once twice} {this sim_ns sim_wait2_ns other other_sim_ns other_sim_wait2_ns} {
        set a [dict get $r $once]
        check ${name}_${ev}_settled {[wuscl::block::settled $a [dict get $r $twice]]} \
            "$once $a ns, $twice [dict get $r $twice] ns"
        foreach {side sgn} {longer 1 shorter -1} {
            foreach {where f expect} [list past [expr {1.0 + $m}] 0 inside [expr {1.0 - $m}] 1] {
                set b [expr {$a * (1.0 + $sgn * $f * [dict get [wuscl::spec block spice] settle_rel])}]
                check ${name}_${ev}_settle_${side}_${where}_[expr {$expect ? {passes} : {fails}}] \
                    {[holds [dict replace $r $twice $b]] == $expect} "$once $a ns, $twice $b ns"
            }
        }
    }
    # ... and the settle check's second wait is twice the first: a shorter one fails
    set w [dict get $r wait_ns]
    check ${name}_settle_wait_short_fails {![holds [dict replace $r wait2_ns [format %.4f [expr {(2.0 - $m) * $w}]]]]}
    check ${name}_settle_wait_twice_passes {[holds [dict replace $r wait2_ns [format %.4f [expr {2.0 * $w}]]]]}
    # sign-off: the reported (derated) max arrival bounds SPICE of the routed path from above.
    # Not yet: SPICE is 6-15 % slower (tests/unmet.tsv, row `block sta bound`); just past and
    # just inside the bound on this row's own figures
    check_met ${name}_sta_bounds_spice {[sta_bounds $r]} \
        [format "SPICE %s ns > reported arrival %s ns (%+.1f %%)" [dict get $r sim_ns] $sta [expr {100.0 * ([dict get $r sim_ns] / $sta - 1.0)}]] \
        "block sta bound" [wuscl::block::name] $c
    check ${name}_sta_bound_just_past_fails {![sta_bounds [dict replace $r sim_ns [expr {$sta * (1.0 + $m)}]]]}
    check ${name}_sta_bound_just_inside_passes {[sta_bounds [dict replace $r sim_ns [expr {$sta * (1.0 - $m)}]]]}
    # a swapped rise/fall edge: the report says whether the window catches it
    set caught [expr {![holds [dict replace $r sta_ns [dict get $r other_sta_ns]]]}]
    puts "INFO: $c $o: STA at the other edges ([dict get $r other_sta_ns] ns) [expr {$caught ? {is} : {is not}}] caught by the window"
}
