# 41_char_se50: the conventional single-ended method (delay 50-50 % of VDD on one
# node, slew 20-80 % of VDD; spec char se50) measured on the same extracted
# netlist, in the same session and on the same waveforms as the differential
# tables (make char keeps both in build/char/CELL/results.tcl), gives different
# tables, and by how much.  Printed beside it: the single-ended figures at the
# differential level VDD - swing/2 (what one pin shows at our Liberty thresholds).
# Every cell: its first measurement in which Y follows the input.
source [file join [file dirname [info script]] lib.tcl]
set root $::wuscl_root
set rel [wuscl::spec char tol rel]
set abs [wuscl::spec char tol abs]
proc ns {x} { expr {$x eq "none" ? "  none  " : [format %8.2f [expr {$x*1e9}]]} }
foreach cell [wuscl::logicnames] {
    set rf [file join $root build char $cell results.tcl]
    if {![check ${cell}_results_exist {[file exists $rf]} "$rf missing: run make char"]} continue
    set fh [open $rf]; set res [read $fh]; close $fh
    # pair each single-ended figure with the differential one it stands for:
    # A_P rises -> Y_P rises (dr), Y_N falls (dr); A_P falls -> Y_P falls (df), Y_N rises (df)
    set pairs {dpr dr dpf df dnf dr dnr df tpr tpr tpf tpf tnr tnr tnf tnf}
    set slews [wuscl::spec char slews]; set loads [wuscl::spec char loads]
    dict for {corner r} $res {
        # the first measurement in which Y follows the input (the single-ended sets
        # are measured there); output levels over every input state
        set grid {}
        if {[dict exists $r meas]} {
            dict for {k m} [dict get $r meas] {
                if {[dict exists $m senses Y] && [dict get $m senses Y] > 0} { set grid [dict get $m grid]; break }
            }
        }
        if {$grid eq {}} continue
        set vdd [dict get [wuscl::spec corner $corner] vdd]
        set se [wuscl::spec char se50]
        set lev [expr {[dict get $se delay]*$vdd}]
        set levels {}
        foreach st [wuscl::char_states $cell] {
            set k [wuscl::char_state_key $cell $st]
            lappend levels [dict get $r ${k}_vyp] [dict get $r ${k}_vyn]
        }
        set lo [tcl::mathfunc::min {*}$levels]
        set hi [tcl::mathfunc::max {*}$levels]
        puts "== $cell $corner: outputs swing between [format %.4f $lo] and [format %.4f $hi] V;\
              se50 delay level [format %.3f $lev] V, slew levels\
              [format %.3f [expr {[dict get $se slew_lower]*$vdd}]]-[format %.3f [expr {[dict get $se slew_upper]*$vdd}]] V"
        if {$lev < $lo} {
            puts "   50 % of VDD lies [format %.1f [expr {($lo-$lev)*1e3}]] mV below the lowest output level: no output ever crosses it"
        }
        puts [format "   %-22s %-4s %10s %10s %10s %10s" "slew/load" fig "diff ns" "se50 ns" "semid ns" "semid-diff"]
        set n 0; set differ 0; set none 0
        set mid_n 0; set mid_ok 0; set mid_same_slew 0; set mid_slews 0
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set g [dict get $grid $i,$j]
                foreach {q d} $pairs {
                    set dv [dict get $g diff Y $d]
                    set sv [dict get $g se50 Y $q]
                    set mv [dict get $g semid Y $q]
                    set dm [expr {$mv eq "none" ? "none" : [format %+.1f%% [expr {100.0*($mv-$dv)/$dv}]]}]
                    puts [format "   %-22s %-4s %s %s %s %10s" \
                        "[expr {[lindex $slews $i]*1e9}]ns/[expr {[lindex $loads $j]*1e15}]fF" $q [ns $dv] [ns $sv] [ns $mv] $dm]
                    incr n
                    # the same single-ended path at a level inside the swing measures every figure;
                    # its transitions use the differential run's levels, so they must agree exactly
                    incr mid_n
                    if {$mv ne "none"} { incr mid_ok }
                    if {[string match t* $q]} { incr mid_slews; if {$mv eq $dv} { incr mid_same_slew } }
                    if {$sv eq "none"} { incr none; incr differ; continue }
                    if {abs($sv - $dv) > max($rel*abs($dv), $abs)} { incr differ }
                }
            }
        }
        puts "   $corner: $differ of $n se50 figures differ from the differential ones by more than the char tol ($none have no crossing at all)"
        check ${cell}_se50_differs_$corner {$n > 0 && $differ == $n} "only $differ of $n se50 figures differ beyond tol"
        check ${cell}_semid_measures_$corner {$mid_ok == $mid_n} "the single-ended path found only $mid_ok of $mid_n crossings inside the swing"
        check ${cell}_semid_slews_equal_diff_$corner {$mid_same_slew == $mid_slews} "$mid_same_slew of $mid_slews transitions agree"
        # the reason stated above: the single-ended level lies outside the swing
        check ${cell}_se50_level_outside_swing_$corner {$lev < $lo} "50 % of VDD ($lev V) inside the output swing $lo..$hi V"
    }
}
# the README's figure (tests/readme_figures.tcl, se50_semid; tests/95 holds the README to it):
# how far single-ended at mid-swing lies from the differential delays, at the datasheet's point
# and over the whole table, every logic cell at every corner make char wrote
source [file join [file dirname [info script]] readme_figures.tcl]
if {![catch {fig_semid_offsets} offs]} {
    set pt [wuscl::quoted_point]
    set at {}; set all {}
    foreach o $offs {
        set r [expr {100 * abs([lindex $o 5])}]
        lappend all $r
        if {abs([lindex $o 2] - [dict get $pt slew]) < 1e-15 && abs([lindex $o 3] - [dict get $pt load]) < 1e-20} { lappend at $r }
    }
    puts [format "semid against diff: %.1f-%.1f %% at the datasheet's point (%g ns, %g fF), %.1f-%.1f %% over the whole table" \
        [tcl::mathfunc::min {*}$at] [tcl::mathfunc::max {*}$at] [expr {[dict get $pt slew]*1e9}] [expr {[dict get $pt load]*1e15}] \
        [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
}
