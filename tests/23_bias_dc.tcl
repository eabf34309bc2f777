# 23_bias_dc: the bias cell's DC test after extraction (issue 7 item 2).  `make sim`
# (bin/simcheck.tcl, tests/sim/bias.tcl) ran, per CI corner, the extracted bias cell
# driving N extracted drive-1 cells (spec bias_dc loads: 1 of each logic cell alone,
# then mixes of every logic cell and input state) over IREF and VREF at the ends and
# the default of `spec op`.  Here:
#   - the results are of the present netlists (the bias cell's and every load's) and spec;
#   - every run simulated, with the loads and points it should have;
#   - at every point of every run: VBN and VBP inside the rails, each load's tail
#     within bias_dc itail_tol of itail, each output's |Y_P - Y_N| within sim
#     swing_tol of the swing with its logic's sign (a row "bias dc" of
#     tests/unmet.tsv makes it UNMET);
#   - the committed report is the one these results give;
#   - the Liberty's figures of the bias cell (tcl/char_bias.tcl, its own deck) agree
#     with this bench's at the built point (N = 1, the same load kind), tightly
#     enough to catch a factor of 2, a sign or another corner's figure;
#   - the gate, just past and just inside each limit, on each side.
# Runs no ngspice itself.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root tests sim simlib.tcl]
source [file join $::wuscl_root tests sim bias.tcl]
set gs [wuscl::spec sim gate_step]
set gr [dict get $gs rel]; set ga [dict get $gs abs]
set tol [dict get [wuscl::spec bias_dc] itail_tol]
set srel [wuscl::spec sim swing_tol rel]

# --- the gate, just past and just inside each limit ----------------------------------------
# A made-up point: one load of the first logic cell in its first input state, biases
# mid-rail, tail and swing exact; then one figure moved to each limit +- a step.
set vdd [dict get [wuscl::spec corner [lindex [wuscl::spec corners ci] 0]] vdd]
set cell0 [lindex [wuscl::logicnames] 0]
set st0 [lindex [wuscl::sim::input_states $cell0] 0]
set loads0 [list [list $cell0 $st0]]
set it [wuscl::spec op itail default]; set sw [wuscl::spec op swing default]
set out0 {}
dict for {y want} [wuscl::sim::logic_eval $cell0 $st0] { dict set out0 $y [expr {$want ? $sw : -$sw}] }
set p0 [dict create swing $sw itail $it vbn [expr {$vdd/2}] vbp [expr {$vdd/2}] ibias [expr {2*$it}] \
    loads [list [dict create itail $it out $out0]]]
check dc_gate_ideal {[wuscl::sim::bias_dc_errors $loads0 $p0 $vdd] eq {}} "the stated values fail"
foreach b {vbn vbp} {
    foreach {where lim sgn} [list gnd 0 1 vdd $vdd -1] {
        foreach {how d ok} [list past [expr {-$ga}] 0 inside $ga 1] {
            set p [dict replace $p0 $b [expr {$lim + $sgn*$d}]]
            set e [wuscl::sim::bias_dc_errors $loads0 $p $vdd]
            check dc_gate_${b}_${where}_$how {($e eq {}) == $ok} "[string toupper $b] [dict get $p $b] V: errors '$e'"
        }
    }
}
set y0 [lindex [dict keys $out0] 0]
foreach {how f ok} [list past_low [expr {-1-$gr}] 0 inside_low [expr {-1+$gr}] 1 past_high [expr {1+$gr}] 0 inside_high [expr {1-$gr}] 1] {
    set p [dict replace $p0 loads [list [dict create itail [expr {$it * (1 + $f*$tol)}] out $out0]]]
    set e [wuscl::sim::bias_dc_errors $loads0 $p $vdd]
    check dc_gate_tail_$how {($e eq {}) == $ok} "tail [expr {$it * (1 + $f*$tol)}] A: errors '$e'"
    set o [dict replace $out0 $y0 [expr {[dict get $out0 $y0] * (1 + $f*$srel)}]]
    set p [dict replace $p0 loads [list [dict create itail $it out $o]]]
    set e [wuscl::sim::bias_dc_errors $loads0 $p $vdd]
    check dc_gate_swing_$how {($e eq {}) == $ok} "swing [dict get $o $y0] V: errors '$e'"
}
# the right size with the wrong sign (an output the other way round) fails
set o [dict replace $out0 $y0 [expr {-[dict get $out0 $y0]}]]
check dc_gate_swing_sign {[wuscl::sim::bias_dc_errors $loads0 [dict replace $p0 loads [list [dict create itail $it out $o]]] $vdd] ne {}} \
    "an output of the right size and the wrong sign passed"

# --- the simulated DC test ---------------------------------------------------------------
# the Liberty figures of a bias cell against this bench (N = 1 of the Liberty's load kind,
# at the built point): relative, with an absolute floor (spec bias_dc xcheck)
set xc [dict get [wuscl::spec bias_dc] xcheck]
proc agree {a b} { close_to $a $b [dict get $::xc rel] [dict get $::xc abs_v] }

foreach name [wuscl::cellnames] {
    if {[wuscl::kind $name] ne "bias"} continue
    set f [wuscl::sim::bias_dc_file $name]
    if {![check ${name}_dc_results_exist {[file exists $f]} "no $f (make sim)"]} continue
    set R [wuscl::sim::readfile $f]
    set bnet [wuscl::sim::netlist $name]
    set sha [dict create $name [wuscl::sim::sha1 $bnet]]
    foreach c [wuscl::logicnames] { dict set sha $c [wuscl::sim::sha1 [wuscl::sim::netlist $c]] }
    check ${name}_dc_on_netlists {[dict get $R netlist] eq [file normalize $bnet] && [dict get $R sha1] eq $sha} \
        "simulated other netlists than the present extractions (make sim)"
    check ${name}_dc_fresh_spec {[dict get $R spec] eq [wuscl::sim::bias_dc_spec]} "spec bias_dc / op / sim changed since make sim"
    set op [wuscl::built_op $name]
    foreach corner [wuscl::spec corners ci] {
        set vdd [dict get [wuscl::spec corner $corner] vdd]
        if {![check ${name}_${corner}_dc_simulated {[dict exists $R corners $corner]} "no result at $corner"]} continue
        foreach {tag nl} [wuscl::sim::bias_runs] {
            lassign $nl n only
            set id ${name}_${corner}_dc_$tag
            if {![check ${id}_simulated {[dict exists $R corners $corner $tag]} "no run $tag"]} continue
            set run [dict get $R corners $corner $tag]
            if {![check ${id}_ran {![dict exists $run error]} [expr {[dict exists $run error] ? [dict get $run error] : {}}]]} continue
            set loads [dict get $run loads]
            check ${id}_loads {$loads eq [wuscl::sim::bias_loads $n $only]} "ran other loads than bias_loads $n gives now"
            set want [expr {[llength [wuscl::sim::bias_axis itail]] * [llength [wuscl::sim::bias_axis swing]]}]
            check ${id}_points {[llength [dict get $run points]] == $want} "[llength [dict get $run points]] points, not $want"
            set bad {}
            foreach p [dict get $run points] {
                set e [wuscl::sim::bias_dc_errors $loads $p $vdd]
                if {$e ne {}} { lappend bad "swing [dict get $p swing] itail [dict get $p itail]: [lindex $e 0][expr {[llength $e] > 1 ? " (+[expr {[llength $e]-1}] more)" : ""}]" }
            }
            set cells [lsort -unique [lmap l $loads {lindex $l 0}]]
            check_met ${id}_within_tolerance {$bad eq {}} "[llength $bad] points fail, first: [lindex $bad 0]" \
                "bias dc" [join $cells ,] $corner
        }
        # the Liberty (product path) against the bench at the built point
        set load [dict get [wuscl::spec char bias_cell] load]
        set lib [wuscl::viewfile lib [wuscl::libname $corner]]
        set g [wuscl::liberty::group [dict get [wuscl::liberty::load $lib] body] cell $name]
        if {![check ${name}_${corner}_liberty_group {[llength $g]} "no cell $name in $lib"]} continue
        set lc [lindex $g 3]
        set run [dict get $R corners $corner n1_$load]
        set pt {}
        foreach p [dict get $run points] {
            if {abs([dict get $p itail] - [dict get $op itail]) < 1e-6 * [dict get $op itail] &&
                abs([dict get $p swing] - [dict get $op swing]) < 1e-9} { set pt $p }
        }
        if {![check ${name}_${corner}_bench_at_built_point {$pt ne {}} "the bench has no point at the built op $op"]} continue
        set pl [lindex [dict get $pt loads] 0]
        set bsw [expr {abs([lindex [dict values [dict get $pl out]] 0])}]
        foreach {q lv bv} [list vbn [wuscl::liberty::attr $lc wuscl_vbn] [dict get $pt vbn] \
                                vbp [wuscl::liberty::attr $lc wuscl_vbp] [dict get $pt vbp] \
                                swing [wuscl::liberty::attr $lc wuscl_swing_measured] $bsw] {
            check ${name}_${corner}_liberty_${q}_agrees {[agree $lv $bv]} "Liberty $lv V, bench $bv V"
        }
        foreach {q lv bv} [list ibias [wuscl::liberty::attr $lc wuscl_ibias] [dict get $pt ibias] \
                                load_itail [wuscl::liberty::attr $lc wuscl_itail_measured] [dict get $pl itail]] {
            check ${name}_${corner}_liberty_${q}_agrees {[close_to $lv $bv [dict get $xc rel] 0]} "Liberty $lv A, bench $bv A"
        }
        check ${name}_${corner}_liberty_leakage {[close_to [wuscl::liberty::attr $lc cell_leakage_power] \
            [expr {$vdd * [dict get $pt ibias] / [wuscl::liberty::power_scale [wuscl::liberty::attr [dict get [wuscl::liberty::load $lib] body] leakage_power_unit]]}] [dict get $xc rel] 0]} \
            "cell_leakage_power [wuscl::liberty::attr $lc cell_leakage_power] is not VDD x the bench's current"
    }
    # the committed report is the one these results give
    set rep [wuscl::sim::bias_report_file $name]
    set text [wuscl::sim::bias_report_text $name $R]
    check ${name}_dc_report_regenerates {[file exists $rep] && [slurp $rep] eq $text} "$rep is not what the results give (make sim)"
    check ${name}_dc_report_committed {[committed $rep] eq $text} "$rep differs from HEAD"
}
# the comparison catches a factor of 2 and a sign, and takes a figure within its tolerance
check dc_xcheck_catches_factor2 {![agree 0.4 0.8] && ![close_to 2e-9 4e-9 [dict get $xc rel] 0]}
check dc_xcheck_catches_sign {![agree 0.2 -0.2]}
check dc_xcheck_takes_inside {[agree 0.4 [expr {0.4 * (1 + 0.5*[dict get $xc rel])}]]}
check dc_xcheck_refuses_past {![agree 0.4 [expr {0.4 * (1 + 1.5*[dict get $xc rel]) + [dict get $xc abs_v]}]]}

# --- the independent bench: every figure above, simulated again with no code shared -------
# `make xcheck-biasdc` (tests/xcheck/bias_dc.tcl: its own deck and loads, one `op` per
# point after `alter`, values printed; deck pieces from tests/xcheck/bias_loop.tcl, not
# from tests/sim) ran every run of every CI corner again.  Per corner, run and point this
# bench's figures agree with it within spec bias_dc xcheck: VBN, VBP and each output's
# Y_P - Y_N (with its sign) within rel of the independent value or abs_v; the bias cell's
# current and each load's tail within rel (no volt floor for a current).  Both solve the
# same netlists, so they agree far closer than that (~1e-7, the printed digits); the
# tolerance only has to catch a factor of 2, a sign, one point's figures for another's.
# A point is matched by its labels (swing, itail), never by its place in the list.

# What differs past the tolerance between this bench's point A and the independent B.
proc dc_xdisagree {a b} {
    set rel [dict get $::xc rel]
    set errs {}
    foreach q {swing itail} { if {[dict get $a $q] != [dict get $b $q]} { lappend errs "$q [dict get $a $q] vs [dict get $b $q]" } }
    foreach q {vbn vbp} {
        if {![agree [dict get $a $q] [dict get $b $q]]} { lappend errs "[string toupper $q] [dict get $a $q] vs [dict get $b $q] V" }
    }
    if {![close_to [dict get $a ibias] [dict get $b ibias] $rel 0]} { lappend errs "I(bias) [dict get $a ibias] vs [dict get $b ibias] A" }
    set la [dict get $a loads]; set lb [dict get $b loads]
    if {[llength $la] != [llength $lb]} { return [lappend errs "[llength $la] loads vs [llength $lb]"] }
    set k 0
    foreach pa $la pb $lb {
        if {![close_to [dict get $pa itail] [dict get $pb itail] $rel 0]} { lappend errs "load $k tail [dict get $pa itail] vs [dict get $pb itail] A" }
        if {[lsort [dict keys [dict get $pa out]]] ne [lsort [dict keys [dict get $pb out]]]} { lappend errs "load $k outputs differ"; incr k; continue }
        dict for {y d} [dict get $pb out] {
            if {![agree [dict get $pa out $y] $d]} { lappend errs "load $k ${y}_P-${y}_N [dict get $pa out $y] vs $d V" }
        }
        incr k
    }
    return $errs
}
# Over a run's points PA (this bench) and PB (independent): one entry per point that
# differs (or has no partner), so a test can tell "every point caught" from "one".
proc dc_xdisagree_run {pa pb} {
    set r {}
    foreach b $pb {
        set a [lmap p $pa { if {[dict get $p swing] == [dict get $b swing] && [dict get $p itail] == [dict get $b itail]} { set p } else continue }]
        set lbl "swing [dict get $b swing] itail [dict get $b itail]"
        if {[llength $a] != 1} { lappend r "$lbl: [llength $a] points of this bench"; continue }
        set e [dc_xdisagree [lindex $a 0] $b]
        if {$e ne {}} { lappend r "$lbl: [lindex $e 0][expr {[llength $e] > 1 ? " (+[expr {[llength $e]-1}] more)" : ""}]" }
    }
    if {[llength $pa] != [llength $pb]} { lappend r "[llength $pa] points vs [llength $pb]" }
    return $r
}
# Over every run (tag -> points) of a corner: "tag: point" entries.
proc dc_xdisagree_all {ra rb} {
    set r {}
    dict for {tag pb} $rb {
        if {![dict exists $ra $tag]} { lappend r "$tag: not in this bench"; continue }
        foreach e [dc_xdisagree_run [dict get $ra $tag] $pb] { lappend r "$tag $e" }
    }
    return $r
}
# The worst relative difference |a/b - 1| per figure over every run (for the log), the
# points paired by their labels.
proc dc_xworst {ra rb} {
    set w [dict create vbn 0.0 vbp 0.0 ibias 0.0 tail 0.0 out 0.0]
    set up [list apply {{w q a b} { dict set w $q [expr {max([dict get $w $q], abs($a / $b - 1))}] }}]
    set key [list apply {{p} { list [expr {double([dict get $p swing])}] [expr {double([dict get $p itail])}] }}]
    dict for {tag pb} $rb {
        if {![dict exists $ra $tag]} continue
        set byl {}
        foreach a [dict get $ra $tag] { dict set byl [{*}$key $a] $a }
        foreach b $pb {
            if {![dict exists $byl [{*}$key $b]]} continue
            set a [dict get $byl [{*}$key $b]]
            foreach q {vbn vbp ibias} { set w [{*}$up $w $q [dict get $a $q] [dict get $b $q]] }
            foreach la [dict get $a loads] lb [dict get $b loads] {
                set w [{*}$up $w tail [dict get $la itail] [dict get $lb itail]]
                dict for {y d} [dict get $lb out] { set w [{*}$up $w out [dict get $la out $y] $d] }
            }
        }
    }
    return $w
}
# Point P with figure Q (vbn vbp ibias; tail: every load's; out: every output's) put
# through the lambda F; ONE: only the first load's tail or first output.
proc dc_xmap {p q f {one 0}} {
    switch $q {
        vbn - vbp - ibias { dict set p $q [apply $f [dict get $p $q]] }
        tail - out {
            set ls {}
            foreach l [dict get $p loads] {
                if {!$one || $ls eq {}} {
                    if {$q eq "tail"} { dict set l itail [apply $f [dict get $l itail]] } else {
                        set o [dict get $l out]
                        set y [lindex [dict keys $o] 0]
                        dict set l out [expr {$one ? [dict replace $o $y [apply $f [dict get $o $y]]] : [dict map {y d} $o { apply $f $d }]}]
                    }
                }
                lappend ls $l
            }
            dict set p loads $ls
        }
    }
    return $p
}
# The points with the figures of axis Q's (itail's or swing's) min and max swapped,
# the labels kept: a bench that reported one end's figures at the other.
proc dc_xswap_ends {pts q} {
    set lo [wuscl::spec op $q min]; set hi [wuscl::spec op $q max]
    set o [expr {$q eq "itail" ? "swing" : "itail"}]
    lmap p $pts {
        set v [dict get $p $q]
        set w [expr {$v == $lo ? $hi : $v == $hi ? $lo : $v}]
        set m [lmap x $pts { if {[dict get $x $q] == $w && [dict get $x $o] == [dict get $p $o]} { set x } else continue }]
        dict replace [lindex $m 0] $q $v
    }
}

foreach name [wuscl::cellnames] {
    if {[wuscl::kind $name] ne "bias"} continue
    set f [wuscl::sim::bias_dc_file $name]
    if {![file exists $f]} continue
    set R [wuscl::sim::readfile $f]
    set nets [concat $name [wuscl::logicnames]]
    foreach corner [wuscl::spec corners ci] {
        set id ${name}_${corner}_xcheck
        set xf [file join $::wuscl_root build xcheck ${name}_dc.$corner.dict]
        if {![check ${id}_exists {[file exists $xf]} "no $xf (make xcheck-biasdc)"]} continue
        set X [slurp $xf]
        # fresh: the same spec and the present netlists (each named with its sha1)
        check ${id}_fresh_spec {[dict get $X spec] eq [dict create bias_dc [wuscl::spec bias_dc] op [wuscl::spec op] \
            corner [wuscl::spec corner $corner] gmin [wuscl::spec char gmin]]} "spec bias_dc / op / corner changed since make xcheck-biasdc"
        set stale {}
        foreach c $nets {
            set n [wuscl::sim::netlist $c]
            if {![dict exists $X netlists $c] || [dict get $X netlists $c file] ne [file normalize $n] ||
                [dict get $X netlists $c sha1] ne [wuscl::sim::sha1 $n]} { lappend stale $c }
        }
        check ${id}_on_netlists {$stale eq {} && [llength [dict keys [dict get $X netlists]]] == [llength $nets]} \
            "simulated other netlists than the present ones: $stale (make xcheck-biasdc)"
        if {![dict exists $R corners $corner] || [dict exists $R corners $corner error]} continue
        # the same runs, each with the same cells in the same input states
        set mine {}; set xs {}
        set tags [dict keys [wuscl::sim::bias_runs]]
        check ${id}_same_runs {[lsort [dict keys [dict get $X runs]]] eq [lsort $tags]} \
            "runs [dict keys [dict get $X runs]], not $tags"
        foreach tag $tags {
            if {![dict exists $X runs $tag] || ![dict exists $R corners $corner $tag points]} continue
            set run [dict get $R corners $corner $tag]
            set xr [dict get $X runs $tag]
            check ${id}_${tag}_same_loads {[dict get $xr loads] eq [lmap l [dict get $run loads] {
                list [lindex $l 0] [concat {*}[lmap {k v} [lindex $l 1] { list $k $v }]] }]} "the benches loaded VBN/VBP with other cells or states"
            dict set mine $tag [dict get $run points]
            dict set xs $tag [dict get $xr points]
            set e [dc_xdisagree_run [dict get $run points] [dict get $xr points]]
            check ${id}_${tag}_agrees {$e eq {}} "[llength $e] points differ, first: [lindex $e 0]"
        }
        if {$xs eq {}} continue
        set w [dc_xworst $mine $xs]
        puts "INFO: $name $corner against the independent bench, worst |a/b - 1|: [join [lmap {q v} $w { format {%s %.2g} $q $v }] {, }]"
        set npts 0
        dict for {tag pts} $xs { incr npts [llength $pts] }
        # the comparison catches, at every point of every run: each figure doubled, each
        # figure's sign flipped (an output: its rails swapped)
        foreach q {vbn vbp ibias tail out} {
            foreach {m f} {doubled {{v} { expr {2 * $v} }} sign_flipped {{v} { expr {-$v} }}} {
                set mut [dict map {tag pts} $mine { lmap p $pts { dc_xmap $p $q $f } }]
                set e [dc_xdisagree_all $mut $xs]
                check ${id}_catches_${q}_$m {[llength $e] == $npts} "caught at [llength $e] of $npts points"
            }
        }
        # ... and min for max: the figures of one axis's ends swapped (labels kept), at
        # every point that sits at either end
        foreach q {itail swing} {
            set ends [list [wuscl::spec op $q min] [wuscl::spec op $q max]]
            set nend 0
            dict for {tag pts} $xs { foreach p $pts { if {[dict get $p $q] in $ends} { incr nend } } }
            set mut [dict map {tag pts} $mine { dc_xswap_ends $pts $q }]
            set e [dc_xdisagree_all $mut $xs]
            check ${id}_catches_${q}_min_max_swapped {$nend > 0 && [llength $e] == $nend} "caught at [llength $e] of $nend points"
        }
        # one figure moved to just past / just inside its tolerance, above and below, on
        # the first point of the largest run (relative) and at a value small enough that
        # abs_v is the floor (a volt figure at a quarter of abs_v / rel)
        set big [lindex [dict keys $xs] end]
        set b0 [lindex [dict get $xs $big] 0]
        set small [expr {[dict get $xc abs_v] / [dict get $xc rel] / 4}]
        set bs $b0
        foreach q {vbn vbp out} { set bs [dc_xmap $bs $q [list {v} "expr {$small}"] 1] }
        foreach {case b qs} [list rel $b0 {vbn vbp ibias tail out} floor $bs {vbn vbp out}] {
            foreach q $qs {
                set v [expr {$q in {vbn vbp ibias} ? [dict get $b $q] : $q eq "tail" ? [dict get [lindex [dict get $b loads] 0] itail] :
                    [lindex [dict values [dict get [lindex [dict get $b loads] 0] out]] 0]}]
                set fl [expr {$q in {ibias tail} ? 0.0 : [dict get $xc abs_v]}]
                set tl [expr {max([dict get $xc rel] * abs($v), $fl)}]
                foreach {side sgn} {above 1 below -1} {
                    foreach {how k ok} [list past [expr {1 + $gr}] 0 inside [expr {1 - $gr}] 1] {
                        set a [dc_xmap $b $q [list {v} "expr {\$v + $sgn * $k * $tl}"] 1]
                        set e [dc_xdisagree $a $b]
                        check ${id}_edge_${case}_${q}_${side}_$how {($e eq {}) == $ok} "moved by [expr {$k * $tl}]: '$e'"
                    }
                }
            }
        }
    }
}

# --- the Liberty writer's own gate (tcl/char_bias.tcl): a corner whose VBN or VBP is not
# strictly inside the rails gets no Liberty; at a rail plus or minus a step, on each side ---
set name0 [lindex [lmap c [wuscl::cellnames] { if {[wuscl::kind $c] ne "bias"} continue; set c }] 0]
set corner0 [lindex [wuscl::spec corners ci] 0]
set vdd0 [dict get [wuscl::spec corner $corner0] vdd]
set op0 [dict create itail [wuscl::spec op itail default] swing [wuscl::spec op swing default]]
proc biascell_text {vbn vbp} {
    return "r0_vbn = $vbn\nr0_vbp = $vbp\nr0_ibias = 5e-09\nr0_isup = 3e-09\nr0_load_itail = 2e-09\nr0_load_yp = 0.5\nr0_load_yn = 0.3\nWUSCL done\n"
}
foreach {q at sgn} [list vbn 0 1 vbn $vdd0 -1 vbp 0 1 vbp $vdd0 -1] {
    foreach {how d ok} [list past [expr {-$ga}] 0 at 0 0 inside $ga 1] {
        set v [expr {$at + $sgn*$d}]
        set vals [dict create vbn [expr {$vdd0/2}] vbp [expr {$vdd0/2}]]
        dict set vals $q $v
        set r [wuscl::char_parse_biascell $name0 $corner0 $op0 [biascell_text [dict get $vals vbn] [dict get $vals vbp]] -]
        check char_bias_gate_${q}_[expr {$sgn > 0 ? "gnd" : "vdd"}]_$how {([dict get $r errors] eq {}) == $ok} \
            "[string toupper $q] $v V: errors '[dict get $r errors]'"
    }
}

# --- where the datasheet says the DC test holds (issue 23) --------------------------------
# The bias cell's datasheet states where the DC test holds from the text of its two reports
# (wuscl::ds_bias_dc_verdict), never from what the spec meant to run.  Here: the reader
# judges printed figures as the gate judges exact ones, just past and just inside each limit
# on each side; it agrees with this test's own exact verdict on make sim's results; and the
# corners where it says the test fails are the corners tests/unmet.tsv lists under `bias dc`.
set vdd_mv [expr {1000.0 * $vdd0}]
proc dc_row {n args} {
    set f [dict merge {vbn 400.0 vbp 200.0 tmin -0.10 tmax 0.10 smin -1.00 smax 1.00} $args]
    return [format "| r | %d | 0.20 | 2 | %.1f | %.1f | %+.2f | %+.2f | %+.2f | %+.2f | 2.500 |" $n \
        [dict get $f vbn] [dict get $f vbp] [dict get $f tmin] [dict get $f tmax] [dict get $f smin] [dict get $f smax]]
}
proc dc_report {corner rows} { return "# x\n\n## $corner\n\n| run | N |\n|---|---|\n[join $rows \n]\n" }
proc dc_holds {corner rows} {
    set v [wuscl::ds_bias_dc_verdict [dc_report $corner $rows]]
    lassign [wuscl::ds_bias_dc_corner [dict get $v $corner] [dict get [wuscl::spec corner $corner] vdd]] held fails
    return [expr {$held > 0 && $fails eq {}}]
}
set tl [expr {100.0 * $tol}]; set sl [expr {100.0 * $srel}]
check ds_dc_verdict_ideal {[dc_holds $corner0 [list [dc_row 1]]]} "a row well inside every gate does not hold"
foreach {q lim} [list tmin -$tl tmax $tl smin -$sl smax $sl] {
    set sgn [expr {$lim < 0 ? -1 : 1}]
    foreach {how d ok} {past 0.01 0 at 0 0 inside -0.01 1} {
        set v [expr {$lim + $sgn*$d}]
        check ds_dc_verdict_${q}_$how {[dc_holds $corner0 [list [dc_row 1 $q $v]]] == $ok} "$q printed [format %+.2f $v] %"
    }
}
foreach {q at} [list vbn 0 vbn $vdd_mv vbp 0 vbp $vdd_mv] {
    set sgn [expr {$at == 0 ? 1 : -1}]
    foreach {how d ok} {past -0.1 0 at 0 0 inside 0.1 1} {
        set v [expr {$at + $sgn*$d}]
        check ds_dc_verdict_${q}_[expr {$at == 0 ? "gnd" : "vdd"}]_$how {[dc_holds $corner0 [list [dc_row 1 $q $v]]] == $ok} "$q printed [format %.1f $v] mV"
    }
}
# a larger N that fails: the corner holds up to the smaller N, and is not said to hold
set v [wuscl::ds_bias_dc_verdict [dc_report $corner0 [list [dc_row 1] [dc_row 64 smin -7.00]]]]
lassign [wuscl::ds_bias_dc_corner [dict get $v $corner0] $vdd0] held fails
check ds_dc_verdict_larger_n_fails {$held == 1 && [llength $fails] == 1} "held $held, fails '$fails'"
check ds_dc_verdict_not_simulated {![dc_holds $corner0 [list [dc_row 1] "| n64 | - | not simulated: no convergence |"]]} \
    "a run not simulated counted as holding"
check_error ds_dc_verdict_no_corner {wuscl::ds_bias_dc_verdict [dc_report nokit [list [dc_row 1]]]} "*no spec corner*"
check_error ds_dc_verdict_empty {wuscl::ds_bias_dc_verdict "# nothing\n"} "*no corner*"

foreach name [wuscl::cellnames] {
    if {[wuscl::kind $name] ne "bias"} continue
    # make sim's results, judged exactly, against the datasheet's reading of its report
    set f [wuscl::sim::bias_dc_file $name]
    if {[file exists $f]} {
        set R [wuscl::sim::readfile $f]
        set v [wuscl::ds_bias_dc_verdict [slurp [wuscl::sim::bias_report_file $name]]]
        foreach corner [wuscl::spec corners ci] {
            if {![dict exists $R corners $corner] || ![dict exists $v $corner]} continue
            set vdd [dict get [wuscl::spec corner $corner] vdd]
            set exact 1
            dict for {tag run} [dict get $R corners $corner] {
                if {[dict exists $run error]} { set exact 0; continue }
                foreach p [dict get $run points] {
                    if {[wuscl::sim::bias_dc_errors [dict get $run loads] $p $vdd] ne {}} { set exact 0 }
                }
            }
            lassign [wuscl::ds_bias_dc_corner [dict get $v $corner] $vdd] held fails
            set said [expr {$fails eq {} && $held > 0}]
            check ${name}_${corner}_ds_dc_verdict_is_the_tests {$said == $exact} \
                "the datasheet's reading says [expr {$said ? "holds" : "fails"}], the exact gate [expr {$exact ? "holds" : "fails"}]"
        }
    }
    # every corner: the datasheet fails a corner exactly where tests/unmet.tsv lists the DC test
    set v [wuscl::ds_bias_dc_verdict [slurp [wuscl::sim::bias_report_file $name all]]]
    check ${name}_ds_dc_every_corner_reported {[lsort [dict keys $v]] eq [lsort [wuscl::spec corners all]]} \
        "reports/${name}_dc_corners.md has [dict keys $v], spec corners all [wuscl::spec corners all]"
    dict for {corner runs} $v {
        lassign [wuscl::ds_bias_dc_corner $runs [dict get [wuscl::spec corner $corner] vdd]] held fails
        set listed [expr {[unmet_row "bias dc" $name $corner] ne {}}]
        check ${name}_${corner}_ds_dc_verdict_listed {($fails ne {}) == $listed} \
            "the datasheet says [expr {$fails eq {} ? "holds" : "fails ([join $fails {, }])"}], tests/unmet.tsv [expr {$listed ? "lists" : "does not list"}] `bias dc` at $corner"
    }
    # the datasheet's sentences are the verdict's
    set ds [slurp [wuscl::viewfile doc $name]]
    check ${name}_ds_dc_text {[string first [wuscl::ds_bias_dc_text $name] $ds] >= 0} "the datasheet does not state the verdict of its reports"
}
