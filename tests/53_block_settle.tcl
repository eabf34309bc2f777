# 53_block_settle: the routed block's SPICE launches start from a settled block (issue 24,
# shared case c-block-settle).  make block's spice step (block/spice.tcl) times each
# launch in its own copy of the block, from the DC operating point with the input at its
# pre-launch level, and again after twice the wait; tests/52 holds every reported row to
# its settle check.  Here, through the same deck (wuscl::block::launch_deck and
# launch_times, as block/spice.tcl builds it; bias and SPEF from build/block/):
#   * the case's row (tt, output PAR, EN launching, D0=1, D1..D5=0, SEL=0), EN up and
#     EN down after the wait and after twice it: every delay settled (spec block spice
#     settle_rel), each within xcheck_rel of the case's independent settled delay and the
#     two launches' spread within xcheck_spread of the case's (spec block spice says why);
#   * self-test, the check just past its limit: the launch down chained after the launch
#     up at the case's unsettled spacing (5.86 us, make block's spacing before issue 24)
#     and at twice it must be found unsettled, and its delay must fail the comparison
#     with the case; so must the case's own unsettled delay; the limits of the settle
#     check and of both comparisons just past / just inside on each side.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]
set tdir [wuscl::rundir tests block_settle]
set sp [wuscl::spec block spice]
set m [wuscl::spec xcheck selftest_margin]
set rel [dict get $sp settle_rel]
set xrel [dict get $sp xcheck_rel]
set xspread [dict get $sp xcheck_spread]

# --- the case: its row and its independent delays at each spacing ----------------------------
# the row as the case states it (its README): checked against the text, so a case that
# names another row fails here instead of being compared with this one
set corner tt
set output PAR
set signal EN
set vector {D0 1 D1 0 D2 0 D3 0 D4 0 D5 0 SEL 0}
set table {}
if {[catch {shared_case c-block-settle} case]} {
    check settle_case_found 0 $case
} else {
    set text [slurp [file join $case README.md]]
    check settle_case_row {[string match "*corner tt*" $text] && [string match "*row PAR*" $text] &&
        [string match "*D0=1, D1..D5=0, SEL=0*" $text] && [string match "*EN ramps up*then down*" $text]} \
        "the case's README names another row than tt, PAR, D0=1, D1..D5=0, SEL=0, EN up then down"
    # | spacing us | up ns | down ns |
    foreach {-> us up dn} [regexp -all -inline -line {^\|\s*([0-9.]+) us\s*\|\s*([0-9.]+)\s*\|\s*([0-9.]+)\s*\|\s*$} $text] {
        lappend table [list [expr {$us * 1e-6}] $up $dn]
    }
    check settle_case_table {[llength $table] >= 3} "the case's table: $table"
}
if {[llength $table] < 3} { exit 1 }
set table [lsort -real -index 0 $table]
# the settled reference: the longest spacing; the unsettled one: the shortest
lassign [lindex $table end] ref_spacing ref_up ref_dn
lassign [lindex $table 0] short_spacing short_up short_dn
# the case's own reference settled by the same rule (its last two spacings, 15 -> 30 us)
lassign [lindex $table end-1] - prev_up prev_dn
check settle_case_reference_settled {[wuscl::block::settled $prev_dn $ref_dn] && [wuscl::block::settled $prev_up $ref_up]} \
    "the case's down launch $prev_dn -> $ref_dn ns"

# The comparison with the case: each launch within xcheck_rel, the spread within xcheck_spread.
proc xcheck_failures {up dn} {
    global ref_up ref_dn xrel xspread
    set bad {}
    foreach {what a b} [list up $up $ref_up down $dn $ref_dn] {
        if {abs($a / $b - 1.0) > $xrel} { lappend bad [format "%s %s ns against the case's %s ns (%+.2f %%)" $what $a $b [expr {100 * ($a / $b - 1.0)}]] }
    }
    set s [expr {$dn / $up - 1.0}]; set sr [expr {$ref_dn / $ref_up - 1.0}]
    if {abs($s - $sr) > $xspread} { lappend bad [format "spread %+.2f %% against the case's %+.2f %%" [expr {100 * $s}] [expr {100 * $sr}]] }
    return $bad
}
# the comparison's own limits, just past / just inside on each side
foreach {side sgn} {over 1 under -1} {
    foreach {where f expect} [list past [expr {1.0 + $m}] 0 inside [expr {1.0 - $m}] 1] {
        set k [expr {1.0 + $sgn * $f * $xrel}]
        set ok [expr {[xcheck_failures [expr {$ref_up * $k}] [expr {$ref_dn * $k}]] eq {}}]
        check settle_xcheck_both_${side}_${where}_[expr {$expect ? {passes} : {fails}}] {$ok == $expect}
        # the spread alone: the up launch as the case's, the down one moved
        set sr [expr {$ref_dn / $ref_up - 1.0}]
        set dn [expr {$ref_up * (1.0 + $sr + $sgn * $f * $xspread)}]
        set ok [expr {[xcheck_failures $ref_up $dn] eq {}}]
        check settle_xcheck_spread_${side}_${where}_[expr {$expect ? {passes} : {fails}}] {$ok == $expect} "down $dn ns"
    }
}
check settle_xcheck_case_unsettled_fails {[xcheck_failures $short_up $short_dn] ne {}} \
    "the case's down launch at [expr {$short_spacing * 1e6}] us, $short_dn ns, passes the comparison"
# the settle check's limit, just past / just inside, both ways
foreach {side sgn} {longer 1 shorter -1} {
    foreach {where f expect} [list past [expr {1.0 + $m}] 0 inside [expr {1.0 - $m}] 1] {
        set b [expr {$ref_dn * (1.0 + $sgn * $f * $rel)}]
        check settle_limit_${side}_${where}_[expr {$expect ? {passes} : {fails}}] {[wuscl::block::settled $ref_dn $b] == $expect} "$ref_dn -> $b ns"
    }
}

# --- the project's deck on the case's row ---------------------------------------------------
set have_build [file exists [file join $out spice_paths.tsv]]
check settle_build_exists {$have_build} "no $out/spice_paths.tsv (run make block)"
if {!$have_build} { exit 1 }
set bias {}
foreach r [wuscl::block::spice_rows [slurp [file join $out spice_paths.tsv]]] {
    if {[dict get $r corner] eq $corner} { set bias [dict create vbn [dict get $r vbn] vbp [dict get $r vbp]] }
}
check settle_bias_found {$bias ne {}} "no $corner row in spice_paths.tsv"
if {$bias eq {}} { exit 1 }
set times [wuscl::block::launch_times $corner]
set wait [dict get $times wait]
set tu [wuscl::spec lib time_unit]
proc copy {start edges} {
    global signal vector output
    list signal $signal vector $vector start $start edges $edges outputs [list $output]
}
# the launches as make block runs them: each from its DC operating point, the wait once
# and twice in one deck per launch; and the self-test's chains (below), one deck each;
# the decks side by side (spec block spice processes)
set decks {}
foreach {dir start} {up 0 down 1} {
    dict set decks $dir [dict create ${dir}w1 [copy $start [list $wait]] ${dir}w2 [copy $start [list [expr {2.0 * $wait}]]]]
}
foreach {k s} [list s1 $short_spacing s2 [expr {2.0 * $short_spacing}]] {
    dict set decks chain_$k [dict create $k [copy 0 [list $wait [expr {$wait + $s}]]]]
}
set t0 [clock milliseconds]
set out_res [wuscl::block::ngspice_many $tdir [dict map {name copies} $decks {
    wuscl::block::launch_deck $corner $bias $copies [dict get $times observe] [dict get $times step]}] [dict get $sp processes]]
set res {}
dict for {name r} $out_res { set res [dict merge $res $r] }
set copies [dict merge [dict get $decks up] [dict get $decks down]]
set d {}
foreach k [dict keys $copies] { dict set d $k [wuscl::block::launch_delay $res $k 0 $output] }
puts [format "INFO: %s %s launches: up %s / %s ns, down %s / %s ns (wait %.1f / %.1f ns); %d decks in %.1f s" $corner $output \
          [dict get $d upw1 delay] [dict get $d upw2 delay] [dict get $d downw1 delay] [dict get $d downw2 delay] \
          [expr {$wait / $tu}] [expr {2 * $wait / $tu}] [dict size $decks] [expr {([clock milliseconds] - $t0) / 1000.0}]]
foreach dir {up down} {
    set a [dict get $d ${dir}w1 delay]; set b [dict get $d ${dir}w2 delay]
    check settle_row_${dir}_settled {[wuscl::block::settled $a $b]} \
        [format "%s ns -> %s ns with the wait doubled (%.3f %%)" $a $b [expr {100 * [wuscl::block::settle_change $a $b]}]]
    check settle_row_${dir}_sense {[dict get $d ${dir}w1 dir] eq $dir && [dict get $d ${dir}w2 dir] eq $dir} \
        "EN $dir, PAR went [dict get $d ${dir}w1 dir] / [dict get $d ${dir}w2 dir]"
}
set up [dict get $d upw1 delay]; set dn [dict get $d downw1 delay]
set bad [xcheck_failures $up $dn]
check settle_row_against_case {$bad eq {}} [join $bad {; }]
puts [format "INFO: against the case: up %+.2f %%, down %+.2f %%, spread %+.2f %% (case %+.2f %%)" \
          [expr {100 * ($up / $ref_up - 1.0)}] [expr {100 * ($dn / $ref_dn - 1.0)}] \
          [expr {100 * ($dn / $up - 1.0)}] [expr {100 * ($ref_dn / $ref_up - 1.0)}]]
# the report's own tt PAR rows, where make block simulated this row, are these figures
# (to settle_rel: a deck of make block may watch more outputs of its copies)
foreach r [wuscl::block::spice_rows [slurp [file join $out spice_paths.tsv]]] {
    if {[dict get $r corner] ne $corner || ![string match ${output}_? [dict get $r output]]} continue
    if {[dict get $r vector] ne [join [lmap {s v} $vector {string cat $s=$v}] ,]} continue
    set l [dict get $r launch]; set o [expr {$l eq "up" ? "down" : "up"}]
    check settle_report_[dict get $r output]_is_this_row \
        {[wuscl::block::settled [dict get $r sim_ns] [dict get $d ${l}w1 delay]] &&
         [wuscl::block::settled [dict get $r other_sim_ns] [dict get $d ${o}w1 delay]]} \
        "spice_paths.tsv [dict get $r sim_ns] / [dict get $r other_sim_ns] ns, here [dict get $d ${l}w1 delay] / [dict get $d ${o}w1 delay]"
}

# --- self-test: the launch down chained after the launch up at the unsettled spacing ------
set once [dict get [wuscl::block::launch_delay $res s1 1 $output] delay]
set twice [dict get [wuscl::block::launch_delay $res s2 1 $output] delay]
puts [format "INFO: launch down chained %.2f us after the launch up: %s ns; %.2f us after: %s ns (%.2f %%)" \
          [expr {$short_spacing * 1e6}] $once [expr {2e6 * $short_spacing}] $twice \
          [expr {100 * [wuscl::block::settle_change $once $twice]}]]
check settle_chained_unsettled_fails {![wuscl::block::settled $once $twice]} \
    "the launch down [expr {$short_spacing * 1e6}] us after the launch up counts as settled: $once -> $twice ns"
check settle_chained_against_case_fails {[xcheck_failures $up $once] ne {}} \
    "the chained launch down, $once ns, passes the comparison with the case"
# the chain's first launch starts as make block's launch up does: the same delay
set first [dict get [wuscl::block::launch_delay $res s1 0 $output] delay]
check settle_chained_first_is_launch_up {[wuscl::block::settled $up $first]} "$first ns against $up ns"
