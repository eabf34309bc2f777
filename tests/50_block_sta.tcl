# 50_block_sta: timing of the routed block (`make block`, build/block/): every
# expected path (IN_P -> OUTk_P, IN_N -> OUTk_N) timed at every corner of spec
# block rc, max and min, with finite arrival and slack; the full reports name them.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]

set rows {}
if {[catch {wuscl::block::slurp [file join $out sta_paths.tsv]} tsv]} {
    check sta_paths_exist 0 $tsv
    set tsv ""
}
foreach line [lrange [split [string trim $tsv] \n] 1 end] {
    lassign [split $line \t] c from to pd arr slk
    dict set rows "$c $from $to $pd" [list $arr $slk]
}
foreach corner [dict keys [wuscl::spec block rc]] {
    set rpt [file join $out sta_$corner.rpt]
    set ok [expr {![catch {wuscl::block::slurp $rpt} text]}]
    check sta_${corner}_report_exists $ok "missing $rpt (run make block)"
    if {!$ok} { set text "" }
    check sta_${corner}_report_corner {[string match "*Corner: $corner*" $text]}
    foreach {from to} [wuscl::block::paths] {
        foreach pd {max min} {
            set k "$corner $from $to $pd"
            set have [dict exists $rows $k]
            check "sta_${corner}_${from}_${to}_${pd}_timed" $have "no $pd path $from -> $to at $corner"
            if {!$have} continue
            lassign [dict get $rows $k] arr slk
            check "sta_${corner}_${from}_${to}_${pd}_finite" \
                {[wuscl::block::finite $arr] && [wuscl::block::finite $slk] && $arr > 0} \
                "arrival $arr slack $slk"
        }
        # the full report shows this path's start and end
        check "sta_${corner}_${from}_${to}_in_report" \
            {[regexp "Startpoint: $from \[^\n\]*\nEndpoint: $to " $text]}
    }
}
# the finite gate itself, at both sides
check sta_finite_number {[wuscl::block::finite -123.5]}
foreach {name bad} {inf inf minus_inf -inf nan nan none none upper_inf INF overflow 1e400 empty {}} {
    check sta_finite_rejects_$name {![wuscl::block::finite $bad]}
}
# a slower corner is slower: ss arrivals exceed tt on every path
if {[dict exists [wuscl::spec block rc] ss] && [dict exists [wuscl::spec block rc] tt]} {
    foreach {from to} [wuscl::block::paths] {
        if {[dict exists $rows "tt $from $to max"] && [dict exists $rows "ss $from $to max"]} {
            check "sta_ss_slower_${from}_${to}" \
                {[lindex [dict get $rows "ss $from $to max"] 0] > [lindex [dict get $rows "tt $from $to max"] 0]}
        }
    }
}
