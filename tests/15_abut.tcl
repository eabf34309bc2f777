# 15_abut: every wuscl cell abuts every single-height kit cell it can meet in a
# block's row (their widths fit between two of the row's taps) (`make abut`,
# build/verify/abut/, tcl/abut.tcl).  The kit's list is read from the kit (and
# checked here against its LEF); each kit cell meets the wuscl cells beside
# them on both sides and across both rails, at every kind of corner, upright
# and mirrored; Magic drc(full) on the GDS Magic writes (a) and the kit's
# KLayout deck on (a) and on the GDS assembled from each cell's own GDS (b)
# find nothing beyond what a kit cell shows by itself between two taps (Magic in
# the style it read back, proved on the untapped-well probe in each chunk's
# session).  A
# copy of each wuscl cell without its edge band fails in KLayout, and the rules
# that fire are named.  The sweep's size does not grow with the number of
# wuscl cells, and the step stays within its budget on two cores (by count of instances).
source [file join [file dirname [info script]] lib.tcl]

set dir [file join $::wuscl_root build verify abut]
set o [wuscl::spec verify abut]

# --- the plan, in Tcl only (no tools): coverage and size -------------------------
set kit [wuscl::abut_kit]
set kits [dict get $kit cells]
set fix [wuscl::abut_kit_fixed]
set widths $kits
dict set widths [dict get $fix tap] [dict get $fix tapw]
dict for {f w} [dict get $fix fills] { dict set widths $f $w }
set names [wuscl::cellnames]
set scells {}
foreach n $names {
    lassign [wuscl::mag_fixed_bbox [wuscl::viewfile mag $n]] x1 y1 x2 y2
    lappend scells $n [expr {$x2 - $x1}]
    dict set widths $n [expr {$x2 - $x1}]
}

# the kit's list against the kit's LEF: every macro one row high is swept
set h [wuscl::spec template height]
set lefs [glob -nocomplain -directory [file join [wuscl::kit] [wuscl::spec kit hd] lef] *.lef]
set lefone {}
foreach f $lefs {
    foreach {- m w hh} [regexp -all -inline {MACRO (\S+)\s.*?SIZE (\S+) BY (\S+) ;} [slurp $f]] {
        if {abs($hh - $h) < 1e-6} { lappend lefone $m }
    }
}
set notswept [lmap m $lefone {if {[dict exists $kits $m]} continue; set m}]
check kit_list_read_from_kit {[dict size $kits] > 0 && [llength $lefone] > 0} "[dict size $kits] from the .mag, [llength $lefone] from the LEF"
check kit_list_holds_every_one_row_lef_macro {$notswept eq {}} "one row high in the LEF but not swept: $notswept"
set leftout [dict get $kit excluded]
check kit_left_out_only_taller_cells {[llength [lmap {c why} $leftout {if {[string match "*high, not one row*" $why]} continue; set c}]] == 0} \
    "left out for another reason: $leftout"
puts "kit list: [dict size $kits] single-height cells; left out as taller: [join [lmap {c why} $leftout {string cat "$c ($why)"}] {, }]"

# coverage gate, on a few kit cells (the full sweep's coverage is read from its results below):
# the spec's columns meet every kind; one column fewer misses some (just past the gate)
set few {}
foreach {k w} $kits { if {[llength $few] < 8} { lappend few $k $w } }
foreach {case cols} [list full [dict get $o columns] one_column_fewer [lrange [dict get $o columns] 0 end-1]] {
    set p [wuscl::abut_plan $few $scells [dict create columns $cols chunks 1]]
    set miss 0
    dict for {top c} [dict get $p chunks] {
        set cov [wuscl::abut_contacts [dict get $c places] [dict get $c tiles] $names $widths]
        foreach {k w} $few {
            foreach kind [wuscl::abut_kinds] { if {![dict exists $cov $k $kind]} { incr miss } }
        }
    }
    if {$case eq "full"} {
        check coverage_gate_spec_columns_meet_every_kind {$miss == 0} "$miss kinds missing"
    } else {
        check coverage_gate_one_column_fewer_misses {$miss > 0} "nothing missing without [lindex [dict get $o columns] end]"
    }
}
check coverage_kinds_every_pair_with_both_cells {[llength [wuscl::abut_kinds]] == 2 * 2 * 8} "[llength [wuscl::abut_kinds]] kinds"

# who meets whom in the full plan: every wuscl cell beside every kit cell (on either
# side) that can share a row's room between two taps with it (widths adding to at most
# tap_pitch - tap), and no placed pair of abutting cells wider than that room (such a
# pair occurs in no block: scl_bias, 14.72 um, beside a kit cell over 12.8 um)
set room [expr {round([wuscl::spec verify abut tap_pitch] / [wuscl::spec template grid]) - [dict get $fix tapw]}]
set plan [wuscl::abut_plan $kits $scells]
set met {}; set toowide {}
set others [concat [dict keys $kits] $names]
dict for {top c} [dict get $plan chunks] {
    set byrow {}
    foreach pl [dict get $c places] { lassign $pl cell x y; dict lappend byrow $y [list $x $cell] }
    dict for {y items} $byrow {
        set items [lsort -integer -index 0 $items]
        foreach a [lrange $items 0 end-1] b [lrange $items 1 end] {
            lassign $a xa ca; lassign $b xb cb
            if {$xa + [dict get $widths $ca] != $xb} continue
            if {($ca in $names || $cb in $names) && $ca in $others && $cb in $others} {
                dict set met $ca $cb 1; dict set met $cb $ca 1
                if {[dict get $widths $ca] + [dict get $widths $cb] > $room} { lappend toowide "$ca|$cb" }
            }
        }
    }
}
# the fitting rule just at and just past a cell's width: the widest wuscl cell is taken
# in a room its width wide, and given up for the next in a room one unit narrower
set wide [lindex [lsort -stride 2 -index 1 -integer -decreasing $scells] 0]
set nexts {apply {{} { upvar #0 wuscl::_rr rr; lassign $rr i list; set n [expr {[llength $list] / 2}]
    set c [lrange $list [expr {2 * ($i % $n)}] [expr {2 * ($i % $n) + 1}]]; set rr [list [expr {$i + 1}] $list]; return $c }}}
set wuscl::_rr [list [expr {[lsearch $scells $wide] / 2}] $scells]
check plan_fit_takes_cell_at_its_width {[lindex [wuscl::abut_next_fitting $nexts [dict get $widths $wide]] 0] eq $wide}
set wuscl::_rr [list [expr {[lsearch $scells $wide] / 2}] $scells]
check plan_fit_skips_cell_one_unit_past {[lindex [wuscl::abut_next_fitting $nexts [expr {[dict get $widths $wide] - 1}]] 0] ne $wide}
check plan_no_pair_wider_than_a_rows_tap_room {$toowide eq {}} "[llength $toowide] pairs: [lrange [lsort -unique $toowide] 0 4]"
foreach n $names {
    set missing {}; set cannot 0
    dict for {k w} $kits {
        if {[dict get $widths $n] + $w > $room} { incr cannot; continue }
        if {![dict exists $met $n $k]} { lappend missing $k }
    }
    check plan_${n}_meets_every_kit_cell_it_can {$missing eq {}} "[llength $missing] kit cells never beside it: [lrange $missing 0 4]"
    puts "INFO: $n: beside every kit cell but $cannot, which are too wide to share a row's room between taps with it"
}

# size: more wuscl cells fill the same slots (round robin), so the sweep does not grow
set one [wuscl::abut_plan $kits [lrange $scells 0 1]]
set more [lrange $scells 0 1]
foreach i {1 2 3} { lappend more ${i}_[lindex $scells 0] [lindex $scells 1] }
set four [wuscl::abut_plan $kits $more]
set dims {{p} { set d {}; dict for {t c} [dict get $p chunks] { lappend d [dict get $c width] [dict get $c height] }; return $d }}
check size_same_with_four_wuscl_cells {[dict get $one sizes instances] == [dict get $four sizes instances] \
    && [apply $dims $one] eq [apply $dims $four]} \
    "1 cell: [dict get $one sizes], 4 cells: [dict get $four sizes]"
set used {}
dict for {t c} [dict get $four chunks] { foreach p [dict get $c places] { dict set used [lindex $p 0] 1 } }
check size_every_wuscl_cell_placed {[llength [lmap {n w} $more {if {[dict exists $used $n]} continue; set n}]] == 0}

# --- whose an error is: the kit's own only inside the box of that kit cell's own errors
set chunk [dict create places [list [list sky130_fd_sc_hd__buf_1 100 0 N]] tiles [list [list sky130_fd_sc_hd__buf_1 0 0 1000 544]]]
set w1 [dict create sky130_fd_sc_hd__buf_1 276]
set own [dict create sky130_fd_sc_hd__buf_1 [dict create m1.6 {10 20 30 40}]]
set j [wuscl::abut_judge [list [list m1.6 top 110 20 130 40]] $chunk $w1 sky130_fd_sc_hd__buf_1 $own]
check judge_own_error_inside_box_is_the_kits {[dict get $j count] == 0}
set j [wuscl::abut_judge [list [list m1.6 top 110 20 131 40]] $chunk $w1 sky130_fd_sc_hd__buf_1 $own]
check judge_one_grid_past_the_box_counts {[dict get $j count] == 1}
set j [wuscl::abut_judge [list [list m1.7 top 110 20 130 40]] $chunk $w1 sky130_fd_sc_hd__buf_1 $own]
check judge_other_rule_counts {[dict get $j count] == 1}

# --- the verdict, just past each side ------------------------------------------------
set S {FEOL BEOL OFFGRID-ANGLES}
set ok [list \
    [dict create sweep full chunk c deck magic assembly a count 0 rules {} nkits 0 sections {} \
        magic_style [wuscl::spec verify drc_style] magic_probe [dict get [wuscl::spec verify full_only_probe] errors]] \
    [dict create sweep full chunk c deck klayout assembly a count 0 rules {} nkits 0 sections $S] \
    [dict create sweep full chunk c deck klayout assembly b count 0 rules {} nkits 0 sections $S] \
    [dict create sweep noband chunk n deck klayout assembly a count 2 rules {hvtp.1 (1); hvtp.2 (1)} nkits 1 sections $S] \
    [dict create sweep noband chunk n deck klayout assembly b count 2 rules {hvtp.1 (1); hvtp.2 (1)} nkits 1 sections $S]]
check verdict_clean_passes {[wuscl::abut_problems $ok] eq {}} [wuscl::abut_problems $ok]
check verdict_one_error_fails {[llength [wuscl::abut_problems [lreplace $ok 1 1 [dict replace [lindex $ok 1] count 1 rules {x (1)}]]]] == 1}
check verdict_noband_clean_fails {[llength [wuscl::abut_problems [lreplace $ok 3 3 [dict replace [lindex $ok 3] count 0 rules {}]]]] >= 1}
check verdict_noband_without_hvtp2_fails {[llength [wuscl::abut_problems [lreplace $ok 4 4 [dict replace [lindex $ok 4] rules {hvtp.1 (2)}]]]] == 1}
check verdict_section_missing_fails {[llength [wuscl::abut_problems [lreplace $ok 2 2 [dict replace [lindex $ok 2] sections {FEOL BEOL}]]]] == 1}
check verdict_missing_row_fails {[llength [wuscl::abut_problems [lrange $ok 1 end]]] == 1}
# Magic's proof of its style in the chunk's session (issue 27, tests/10_drc_style)
check verdict_magic_probe_none_fails {[llength [wuscl::abut_problems [lreplace $ok 0 0 [dict replace [lindex $ok 0] magic_probe {}]]]] == 1}
check verdict_magic_style_fast_fails {[llength [wuscl::abut_problems [lreplace $ok 0 0 [dict replace [lindex $ok 0] magic_style drc(fast)]]]] == 1}
check verdict_magic_proof_missing_fails {[llength [wuscl::abut_problems [lreplace $ok 0 0 [dict remove [lindex $ok 0] magic_style magic_probe]]]] == 1}

# --- the run's results ----------------------------------------------------------------
set res [file join $dir results.tsv]
if {![check abut_ran {[file exists $res]} "no $res (make abut)"]} { return }
foreach n $names {
    check ${n}_abut_newer_than_layout {[file mtime $res] >= [file mtime [wuscl::viewfile mag $n]]} "$res is older than the layout of $n (make abut)"
}
check abut_newer_than_gds_view {[file exists [wuscl::gds_view]] && [file mtime $res] >= [file mtime [wuscl::gds_view]]} \
    "$res is older than the GDS view (make gds abut)"
set rows [wuscl::tsv_read $res]
set sizes {}
foreach r [wuscl::tsv_read [file join $dir sizes.tsv]] { dict set sizes [dict get $r sweep] [dict get $r what] [dict get $r value] }
set times {}
foreach r [wuscl::tsv_read [file join $dir time.tsv]] { dict set times [dict get $r part] [dict get $r phase] [dict get $r seconds] }
puts "sweep: [dict get $sizes full kit] kit cells, [dict get $sizes full tiles] tiles, [dict get $sizes full instances] instances,\
      [dict get $sizes full bands] bands in [dict get $sizes full chunks] chunks; [dict get $sizes kit left_out] kit cells left out"
puts "time (s): [join [lmap {p ph} $times {string cat $p " " [join [lmap {k v} $ph {string cat $k "=" $v}] { }]}] {; }]"

# every one-row kit cell is swept, or left out because the kit's deck fails it
# against copies of itself (named with the rules), never silently
set kt {}
foreach r [wuscl::tsv_read [file join $dir kit.tsv]] { dict set kt [dict get $r cell] $r }
set unaccounted {}; set selfout 0
foreach {k w} $kits {
    set st [expr {[dict exists $kt $k] ? [dict get $kt $k status] : "missing"}]
    if {$st eq "swept"} continue
    if {[regexp {^left out: fails the kit's deck against copies of itself .*\(\S+ \(\d+\)} $st]} { incr selfout; continue }
    lappend unaccounted "$k: $st"
}
check abut_every_kit_cell_swept_or_failing_itself {$unaccounted eq {}} [join $unaccounted {; }]
check abut_swept_count {[dict get $sizes full kit] == [dict size $kits] - $selfout} \
    "swept [dict get $sizes full kit], [dict size $kits] in the list, $selfout failing against themselves"
dict for {k r} $kt {
    if {[dict get $r own_errors] ne ""} { puts "kit cell's own errors (alone between two taps, not charged to a wuscl cell): $k: [dict get $r own_errors]" }
    if {[string match "left out: fails*" [dict get $r status]]} { puts "$k: [dict get $r status]" }
}
set incomplete {}
foreach r [wuscl::tsv_read [file join $dir coverage.tsv]] {
    if {[dict get $r missing] != 0} { lappend incomplete "[dict get $r cell] ([dict get $r missing_kinds])" }
}
check abut_every_kit_cell_meets_every_kind {$incomplete eq {}} "[llength $incomplete] kit cells miss kinds: [lrange $incomplete 0 5]"

# every Magic session proved its style: read back as the spec's, the untapped-well
# probe's errors exactly the spec's (issue 27)
set unproved {}; set nmagic 0
foreach r $rows {
    if {[dict get $r deck] ne "magic"} continue
    incr nmagic
    set ms [expr {[dict exists $r magic_style] ? [dict get $r magic_style] : "missing"}]
    set mp [expr {[dict exists $r magic_probe] ? [dict get $r magic_probe] : {}}]
    set wrong [wuscl::drc_probe_problem $ms $mp]
    if {$wrong ne ""} { lappend unproved "[dict get $r sweep] [dict get $r chunk]: $wrong" }
}
check abut_magic_style_proved_in_every_chunk {$nmagic > 0 && $unproved eq {}} "$nmagic Magic rows; [lrange $unproved 0 3]"

# the full sweep: per deck and assembly, nothing beyond the kit's own
foreach {deck asm} {magic a klayout a klayout b} {
    set n 0; set detail {}; set kitsn 0
    foreach r $rows {
        if {[dict get $r sweep] ne "full" || [dict get $r deck] ne $deck || [dict get $r assembly] ne $asm} continue
        incr n [dict get $r count]
        incr kitsn [dict get $r nkits]
        if {[dict get $r count]} { lappend detail "[dict get $r chunk]: [dict get $r rules]" }
        if {[dict get $r kit_own] ne ""} { puts "full $deck $asm [dict get $r chunk]: kit cells' own errors: [dict get $r kit_own]" }
        if {$deck eq "klayout"} {
            check full_[dict get $r chunk]_${asm}_deck_ran_every_section \
                {[llength [lsearch -all -inline -regexp [dict get $r sections] {^(FEOL|BEOL|OFFGRID-ANGLES)$}]] == 3} \
                "sections run: [dict get $r sections]"
        }
    }
    check full_${deck}_${asm}_clean {$n == 0} "$n errors in the tiles of $kitsn kit cells: [join $detail { | }]"
}

# the negative case: the copy without its edge band fails in KLayout, on both assemblies
foreach n $names {
    set st [file join $dir noband ${n}__noband.strip.tsv]
    set took [expr {[file exists $st] ? [lindex [wuscl::tsv_read $st] 0] : {hints 0 shapes 0}}]
    check noband_${n}_copy_lost_its_band {[dict get $took hints] > 0 && [dict get $took shapes] > 0} \
        "the copy lost [dict get $took hints] mask hint(s) and [dict get $took shapes] band shape(s)"
}
foreach asm {a b} {
    set found {}
    foreach r $rows {
        if {[dict get $r sweep] eq "noband" && [dict get $r deck] eq "klayout" && [dict get $r assembly] eq $asm} { set found $r }
    }
    if {![check noband_klayout_${asm}_ran {$found ne {}}]} continue
    puts "noband klayout $asm: [dict get $found count] errors in the tiles of [dict get $found nkits] kit cells: [dict get $found rules]"
    check noband_klayout_${asm}_fails {[dict get $found count] > 0} "the copy without its band passes"
    foreach rule [dict get $o negative_rules] {
        check noband_klayout_${asm}_fires_$rule {[regexp "(^|; )[string map {. \\.} $rule] \\(" [dict get $found rules]]} \
            "rules that fire: [dict get $found rules]"
    }
}
foreach r $rows {
    if {[dict get $r sweep] eq "noband" && [dict get $r deck] eq "magic"} {
        puts "noband magic a: [dict get $r count] errors ([dict get $r rules])"
    }
}

# the step's budget on the two cores it is given, by count: the instances the full sweep
# checks (its work: both decks' time goes with them), at most spec verify abut
# max_instances, and that gate just at and one past its limit.  The CPU and wall time
# are printed beside it: they follow the machine's speed (a shared host ran the same
# sweep at 452 and 679 s of CPU per core), so they bound nothing.
proc abut_size_ok {n} { expr {$n <= [dict get [wuscl::spec verify abut] max_instances]} }
set cpu [expr {[dict exists $times all cpu] ? [dict get $times all cpu] : 0}]
puts "abut: [dict get $times all total] s wall, $cpu s CPU ([expr {$cpu / [dict get $o jobs]}] s per core)"
set ninst [expr {[dict exists $sizes full instances] ? [dict get $sizes full instances] : -1}]
check abut_within_budget {$ninst >= 0 && [abut_size_ok $ninst]} "$ninst instances swept > [dict get $o max_instances]"
check abut_budget_gate_at_limit {[abut_size_ok [dict get $o max_instances]]}
check abut_budget_gate_one_past {![abut_size_ok [expr {[dict get $o max_instances] + 1}]]}
