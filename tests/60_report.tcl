# 60_report: reports/scl_buf_1_vs_hd_buf_1.md (scl_buf_1 against the kit's
# sky130_fd_sc_hd__buf_1 at 0.5 V).  `make xcheck-report` regenerates it in place
# from build/xcheck/ (make xcheck, make xcheck-hd); here:
#   * the working copy is exactly what the generator writes from those results,
#   * every committed figure (git HEAD) lies within spec xcheck report_tol of the
#     regenerated one, and the text around the figures is the same,
#   * self-tests of that comparison just past / just inside each limit.
source [file join [file dirname [info script]] lib.tcl]
set xdir [file join $::wuscl_root tests xcheck]
source [file join $xdir bench.tcl]
source [file join $xdir hd.tcl]
source [file join $xdir report.tcl]

set path [xcheck::report_path]
set tol [wuscl::spec xcheck report_tol]
set m [wuscl::spec xcheck selftest_margin]

set have 1
set scl {}; set hd {}
foreach c [wuscl::spec corners ci] {
    foreach {var f} [list scl [xcheck::resultfile scl_buf_1 $c] hd [file join $::wuscl_root build xcheck hd.$c.dict]] {
        if {![check result_${var}_${c}_exists {[file exists $f]} "no $f: run make xcheck xcheck-hd"]} { set have 0; continue }
        dict set $var $c [slurp $f]
    }
}
check hd_result_is_extraction {!$have || [string match *build/xcheck/hd/*.pex.spice [dict get $hd tt netlist]]} \
    "the hd figures do not come from the GDS extraction"
set work [slurp $path]
check report_exists {$work ne ""} "no $path: run make xcheck-report"
set regen ""
if {$have && [catch {xcheck::report_text $scl $hd} regen]} {
    check report_generates 0 $regen
    set regen ""
}
if {$regen ne "" && $work ne ""} {
    check report_is_fresh {$work eq $regen} "$path differs from what the generator writes from build/xcheck: run make xcheck-report"
}
set head [committed $path]
if {[check report_committed {$head ne ""} "$path is not committed"] && $regen ne ""} {
    set bad [xcheck::report_same $head $regen $tol]
    check report_figures_match_committed {![llength $bad]} [join $bad {; }]
    check report_has_figures {[llength [xcheck::report_figures $regen]] >= 30} "too few figures in the report"
}

# --- self-tests of the comparison ----------------------------------------------------------
# On the regenerated text (or the working copy): move one figure just past /
# just inside each limit and compare with the unaltered text.
set base [expr {$regen ne "" ? $regen : $work}]
if {![check selftest_has_text {$base ne ""} "no report text to test the comparison on"]} { return }
set figs [xcheck::report_figures $base]
check selftest_identical {![llength [xcheck::report_same $base $base $tol]]} "a report differs from itself"
# the first table figure whose row's largest magnitude is far above it binds on
# row_abs; the largest figure of its row binds on rel
set rowmax {}
foreach f $figs {
    lassign $f row v
    if {$row ne "text"} { dict set rowmax $row [expr {max([dict exists $rowmax $row] ? [dict get $rowmax $row] : 0, abs($v))}] }
}
set krel -1; set kabs -1; set k 0
foreach f $figs {
    lassign $f row v
    if {$row ne "text"} {
        set mx [dict get $rowmax $row]
        if {$krel < 0 && abs($v) == $mx && $v != 0} { set krel $k }
        if {$kabs < 0 && $v != 0 && [dict get $tol rel] * abs($v) < 0.5 * [dict get $tol row_abs] * $mx} { set kabs $k }
    }
    incr k
}
check selftest_found_rel_figure {$krel >= 0} "no figure to test the rel limit on"
check selftest_found_abs_figure {$kabs >= 0} "no figure small enough to test the row_abs limit on"
proc variant {k v} { return [xcheck::report_set_figure $::base $k [format %.12g $v]] }
if {$krel >= 0} {
    set v [lindex $figs $krel 1]
    set r [dict get $tol rel]
    check selftest_rel_past   {[llength [xcheck::report_same $base [variant $krel [expr {$v*(1+$r*(1+$m))}]] $tol]] == 1} "figure moved past rel not caught"
    check selftest_rel_inside {[llength [xcheck::report_same $base [variant $krel [expr {$v*(1+$r*(1-$m))}]] $tol]] == 0} "figure moved inside rel refused"
    check selftest_doubled    {[llength [xcheck::report_same $base [variant $krel [expr {2*$v}]] $tol]] == 1} "doubled figure not caught"
}
if {$kabs >= 0} {
    lassign [lindex $figs $kabs] row v
    set a [expr {[dict get $tol row_abs] * [dict get $rowmax $row]}]
    check selftest_abs_past   {[llength [xcheck::report_same $base [variant $kabs [expr {$v + $a*(1+$m)}]] $tol]] == 1} "figure moved past row_abs not caught"
    check selftest_abs_inside {[llength [xcheck::report_same $base [variant $kabs [expr {$v + $a*(1-$m)}]] $tol]] == 0} "figure moved inside row_abs refused"
}
# a prose figure (no row): rel only
set kt -1; set k 0
foreach f $figs { if {$kt < 0 && [lindex $f 0] eq "text" && [lindex $f 1] != 0} { set kt $k }; incr k }
if {[check selftest_found_text_figure {$kt >= 0} "no figure in the prose"]} {
    set v [lindex $figs $kt 1]
    set r [dict get $tol rel]
    check selftest_text_rel_past   {[llength [xcheck::report_same $base [variant $kt [expr {$v*(1+$r*(1+$m))}]] $tol]] == 1} "prose figure moved past rel not caught"
    check selftest_text_rel_inside {[llength [xcheck::report_same $base [variant $kt [expr {$v*(1+$r*(1-$m))}]] $tol]] == 0} "prose figure moved inside rel refused"
}
# changed words and a dropped figure are caught
check selftest_words_changed {[llength [xcheck::report_same $base [string map {faster slower} $base] $tol]] > 0} "changed words not caught"
set lines [split $base \n]
set i [lsearch -glob $lines {| static power*}]
check selftest_row_dropped {[llength [xcheck::report_same $base [join [lreplace $lines $i $i] \n] $tol]] > 0} "a dropped table row not caught"
