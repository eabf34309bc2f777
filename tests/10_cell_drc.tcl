# 10_cell_drc: every cell is DRC-clean between two kit taps and in an abutment
# array (rows of cells with taps at the ends, odd rows mirrored so rows share a
# rail), in Magic's full DRC and in the kit's KLayout deck (`make drc`,
# build/verify/NAME/drc.tsv).  Both decks catch two shapes one grid step closer
# than a spacing rule and pass them at exactly the rule; the kit control cell
# is clean in the same wrappers, so the wrappers themselves are clean.  Magic's
# rows count only with the proof of its style from the same session (issue 27,
# tests/10_drc_style): the untapped-well probe gave exactly the spec's errors in
# the style the spec names (case full_only), and the cell alone, without the
# kit's taps, fails with each tap and latch-up rule of spec verify untapped_rules
# (case alone), which no other check has.
source [file join [file dirname [info script]] lib.tcl]

set control [wuscl::spec verify kit_control]
set rows_n [dict get [wuscl::spec verify array] rows]
set cols_n [dict get [wuscl::spec verify array] cols]
# The wrappers of a cell W um wide: in the array a row's run of cells between two taps
# holds as many as fit in the room a block's row has between its taps (the tap pitch
# less a tap; at least one), so each row has one tap more than it has runs.
set tapw [expr {[dict get [wuscl::abut_kit_fixed] tapw] * [wuscl::spec template grid]}]
proc want_layout {w} {
    global rows_n cols_n tapw
    set per [expr {max(1, int(floor(([wuscl::spec verify abut tap_pitch] - $tapw) / $w + 1e-9)))}]
    set taps [expr {int(ceil($cols_n / double($per))) + 1}]
    return [dict create taps "cells=1 taps=2 mirrored=0" \
        array "cells=[expr {$rows_n * $cols_n}] taps=[expr {$taps * $rows_n}] mirrored=[expr {($rows_n / 2) * ($cols_n + $taps)}]"]
}
check want_layout_narrow_cell {[dict get [want_layout 5.52] array] eq "cells=6 taps=4 mirrored=5"}
check want_layout_wide_cell {[dict get [want_layout 14.72] array] eq "cells=6 taps=8 mirrored=7"}
# a missing row reads as count -1 and layout "missing", so its check fails
proc field {r case deck key} {
    if {![dict exists $r $case $deck]} { return [expr {$key eq "count" ? -1 : "missing"}] }
    return [dict get $r $case $deck $key]
}
check array_is_two_rows_of_three {$rows_n >= 2 && $cols_n >= 3} "spec verify array is $rows_n x $cols_n"

foreach name [concat [wuscl::cellnames] [list $control]] {
    if {$name eq $control} {
        set mag [wuscl::kit_control_mag]
    } else {
        set mag [wuscl::viewfile mag $name]
    }
    if {![check ${name}_layout_exists {[file exists $mag]} "no layout $mag"]} continue
    set tsv [file join $::wuscl_root build verify $name drc.tsv]
    if {![check ${name}_drc_ran {[file exists $tsv]} "no $tsv (make drc)"]} continue
    check ${name}_drc_newer_than_layout {[file mtime $tsv] >= [file mtime $mag]} "$tsv is older than $mag (make drc)"
    set r {}
    foreach row [wuscl::tsv_read $tsv] {
        dict set r [dict get $row case] [dict get $row deck] $row
    }
    lassign [wuscl::mag_fixed_bbox $mag] x1 y1 x2 y2
    set want [want_layout [expr {($x2 - $x1) * [wuscl::spec template grid]}]]
    foreach case {taps array} {
        check ${name}_${case}_layout {[field $r $case magic layout] eq [dict get $want $case]} \
            "wrapper holds [field $r $case magic layout], wanted [dict get $want $case]"
        foreach deck {magic klayout} {
            check ${name}_${case}_${deck}_clean {[field $r $case $deck count] == 0} \
                "[field $r $case $deck count] errors: [field $r $case $deck detail]"
        }
    }
    # the proof of Magic's style, and the cell without its taps
    set style [expr {[regexp {^style=(.*)$} [field $r full_only magic layout] -> st] ? $st : "missing"}]
    set got [wuscl::drc_detail_rules [field $r full_only magic detail]]
    check ${name}_magic_style_proved {[wuscl::drc_probe_problem $style $got] eq ""} [wuscl::drc_probe_problem $style $got]
    check ${name}_alone_layout {[field $r alone magic layout] eq "cells=1 taps=0 mirrored=0"} "wrapper holds [field $r alone magic layout]"
    set got [wuscl::drc_detail_rules [field $r alone magic detail]]
    foreach rule [wuscl::spec verify untapped_rules] {
        check ${name}_alone_fails_${rule} {[dict exists $got $rule] && [dict get $got $rule] >= 1} \
            "alone: [field $r alone magic count] errors: [field $r alone magic detail]"
    }
    foreach deck {magic klayout} {
        set base [field $r taps $deck count]
        foreach layer [dict keys [wuscl::spec verify probes]] {
            set at [field $r probe_${layer}_at $deck count]
            set below [field $r probe_${layer}_below $deck count]
            check ${name}_probe_${layer}_at_rule_passes_${deck} {$base >= 0 && $at >= 0 && $at - $base == 0} \
                "[expr {$at - $base}] error(s) at exactly the rule: [field $r probe_${layer}_at $deck detail]"
            check ${name}_probe_${layer}_below_rule_fails_${deck} {$base >= 0 && $below >= 0 && $below - $base >= 1} \
                "nothing found one grid step below the rule"
        }
    }
}

# the verdict the make target applies: just past each side of the probe gate
set S [wuscl::spec verify drc_style]
set W [dict get [wuscl::spec verify full_only_probe] errors]
proc detail {rules} { join [lmap {r n} $rules {string cat "text ($r) ($n)"}] {; } }
set proof [list [list full_only magic 2 style=$S [detail $W]] \
               [list alone magic 3 {} [detail [concat {*}[lmap r [wuscl::spec verify untapped_rules] {list $r 1}]]]]]
set rows [concat $proof {{taps magic 0} {probe_x_at magic 0} {probe_x_below magic 1}}]
check verdict_clean_passes {[wuscl::drc_problems $rows] eq {}} [wuscl::drc_problems $rows]
check verdict_at_with_error_fails {[llength [wuscl::drc_problems [concat $proof {{taps magic 0} {probe_x_at magic 1}}]]] == 1}
check verdict_below_without_error_fails {[llength [wuscl::drc_problems [concat $proof {{taps magic 0} {probe_x_below magic 0}}]]] == 1}
check verdict_taps_error_fails {[llength [wuscl::drc_problems {{taps klayout 1}}]] == 1}
# the proof of Magic's style, just past each side
check verdict_without_probe_fails {[llength [wuscl::drc_problems [lrange $rows 1 end]]] == 1}
check verdict_without_alone_fails {[llength [wuscl::drc_problems [lreplace $rows 1 1]]] == 1}
check verdict_probe_in_fast_fails {[llength [wuscl::drc_problems [lreplace $rows 0 0 {full_only magic 0 style=drc(fast) {}}]]] == 1}
check verdict_probe_none_fails {[llength [wuscl::drc_problems [lreplace $rows 0 0 [list full_only magic 0 style=$S {}]]]] == 1}
set one_less $W; dict incr one_less [lindex $W 0] -1
check verdict_probe_one_less_fails {[llength [wuscl::drc_problems [lreplace $rows 0 0 [list full_only magic 1 style=$S [detail $one_less]]]]] == 1}
set fewer [lrange [wuscl::spec verify untapped_rules] 1 end]
check verdict_alone_missing_a_rule_fails {[llength [wuscl::drc_problems [lreplace $rows 1 1 [list alone magic 2 {} [detail [concat {*}[lmap r $fewer {list $r 1}]]]]]]] == 1}
check verdict_alone_clean_fails {[llength [wuscl::drc_problems [lreplace $rows 1 1 {alone magic 0 {} {}}]]] >= 1}
