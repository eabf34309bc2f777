# 42_char_xcheck: the committed Liberty of scl_buf_1, each CI corner, against the
# independent bench of tests/xcheck (no code shared with tcl/char.tcl; ngspice
# measures, bias by DC sweeps).  Reads build/xcheck/scl_buf_1.CORNER.dict made by
# `make xcheck` (one ngspice session per corner) and libs.ref/wuscl/lib/*.lib.
#   bench_*     the bench's own result is sound (extraction, bias, slews, settling)
#   arc_*       (a) one arc entry within spec char xcheck
#   CORNER_*    (b) every Liberty figure type against the bench
#   gate_*      (c) self-tests: limits just past/inside, doubled, swapped, min-for-max;
#               every entry type the Liberty writer emits that the bench says (each input
#               capacitance per edge, direction, function, supply, temperature, op, bias)
#   kind_*      (c) the same on each other cell's arc kinds (toy Liberty of its bench)
#   edge_swap_* every cell and CI corner: its Liberty with cell_rise and cell_fall
#               exchanged (case c-buf-edge-swap), and each timing group's delays or
#               transitions exchanged alone, must fail (or be listed: `edge swap`)
#   pin_cap_edge_* every CI corner: its Liberty with rise_capacitance or fall_capacitance
#               of every input pin x2 or x0.5 (case c-lib-pin-cap-edge) must fail for
#               every logic cell, on that edge's check of each input pin; undamaged passes
source [file join [file dirname [info script]] lib.tcl]
set xdir [file join $::wuscl_root tests xcheck]
source [file join $xdir bench.tcl]
source [file join $xdir gate.tcl]
source [file join $xdir toy.tcl]

set cell scl_buf_1
set corners [wuscl::spec corners ci]
set sims {}

proc readfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# --- the bench result, per corner ------------------------------------------------------
foreach corner $corners {
    set rf [xcheck::resultfile $cell $corner]
    if {![check bench_${corner}_result_exists {[file exists $rf]} "no $rf: run make xcheck"]} continue
    set sim [readfile $rf]
    dict set sims $corner $sim
    set pex [xcheck::pexfile $cell]
    check bench_${corner}_on_extraction {[dict get $sim netlist] eq $pex} \
        "simulated [dict get $sim netlist], not the extraction $pex"
    check bench_${corner}_newer_than_extraction {[file exists $pex] && [file mtime $rf] >= [file mtime $pex]} \
        "$rf is older than $pex: run make xcheck"
    set op [dict get $sim op]
    set bop [wuscl::built_op $cell]
    check bench_${corner}_built_op {[dict get $op itail] == [dict get $bop itail] && [dict get $op swing] == [dict get $bop swing]} \
        "bench ran at $op, the layout was built at $bop"
    # bias: inside the rails, tail at itail and low output at VDD-swing in both states
    set b [wuscl::spec xcheck bias]
    set vdd [dict get $sim vdd]
    set vlo [expr {$vdd - [dict get $op swing]}]
    foreach v {vbn vbp} {
        set x [dict get $sim bias $v]
        check bench_${corner}_${v}_inside_rails {$x > 0 && $x < $vdd} "$v = $x V"
    }
    foreach st {pos neg} {
        set it [dict get $sim static $st itail]
        check bench_${corner}_${st}_itail {abs($it - [dict get $op itail]) <= [dict get $b itail_rel] * [dict get $op itail]} \
            "tail carries $it A, want [dict get $op itail] A"
        set lowv [expr {min([dict get $sim static $st Y P], [dict get $sim static $st Y N])}]
        check bench_${corner}_${st}_low_level {abs($lowv - $vlo) <= [dict get $b vlow_abs]} "low output $lowv V, want $vlo V"
    }
    # applied slews and settling at the end of each window
    set sc [wuscl::spec xcheck selfcheck]
    set slew_ok 1; set settle_ok 1; set why {}
    dict for {k P} [dict get $sim point] {
        foreach ev {pos neg} {
            set sin [expr {abs([dict get $P $ev slew_in])}]
            if {abs($sin - [dict get $P slew]) > [dict get $sc slew_rel] * [dict get $P slew]} {
                set slew_ok 0; lappend why "point $k $ev: input slew $sin"
            }
            set st [expr {$ev eq "pos" ? "pos" : "neg"}]
            foreach s {P N} {
                set end [dict get $P $ev Y v$s]
                set dc [dict get $sim static $st Y $s]
                if {abs($end - $dc) > [dict get $sc settle_abs]} {
                    set settle_ok 0; lappend why "point $k $ev: Y_$s ends at $end V, DC $dc V"
                }
            }
        }
    }
    check bench_${corner}_input_slews $slew_ok [join $why {; }]
    check bench_${corner}_settled $settle_ok [join $why {; }]
}

# --- the Liberty against the bench -------------------------------------------------------
set arc [wuscl::spec xcheck arc]
set tt [wuscl::spec char xcheck]
dict for {corner sim} $sims {
    set lf [file join [file dirname [wuscl::viewfile lib x]] [wuscl::libname $corner].lib]
    if {![check ${corner}_liberty_exists {[file exists $lf]} "no $lf: run make char"]} continue
    if {[catch {xcheck::libdata $lf $cell} lib]} { check ${corner}_liberty_reads 0 $lib; continue }
    set exp [xcheck::expected $sim]
    # (a) one arc at one grid point, by name
    set s [lindex [wuscl::spec char slews] [dict get $arc slew]]
    set l [lindex [wuscl::spec char loads] [dict get $arc load]]
    set key [list [dict get $arc pin] [dict get $arc related] ""]
    set want {}
    dict for {k pe} [dict get $exp arcs $key point] {
        if {[dict get $pe slew] == $s && [dict get $pe load] == $l} { set want [dict get $pe [dict get $arc table]] }
    }
    set name arc_${corner}_[dict get $arc related]_to_[dict get $arc pin]_[dict get $arc table]
    if {[check ${name}_simulated {$want ne {}} "spec xcheck arc is not one of spec xcheck points"] &&
        [check ${name}_in_liberty {[dict exists $lib arcs $key [dict get $arc table]]} "Liberty has no such table"]} {
        set got [xcheck::entry [dict get $lib arcs $key [dict get $arc table]] $s $l]
        check $name {[xcheck::within $got $want $tt]} \
            "table [format %.5g $got] s, re-simulated [format %.5g $want] s at slew $s load $l (tolerance $tt)"
    }
    # (b) every figure
    foreach r [xcheck::compare $lib $exp] {
        lassign $r n ok d
        check ${corner}_$n $ok $d
    }
}

# --- (c) self-tests of the gate -----------------------------------------------------------
# On a toy Liberty written from the bench's own figures of the first corner
# (agrees exactly), read back through the same reader, then altered in memory.
set m [wuscl::spec xcheck selftest_margin]
set c0 [lindex $corners 0]
if {![check gate_has_bench_result {[dict exists $sims $c0]} "no bench result for $c0: run make xcheck"]} {
    return
}
set exp [xcheck::expected [dict get $sims $c0]]
set toy [file join [wuscl::rundir xcheck] toy_$c0.lib]
set base {}
foreach tr {0 1} {
    wuscl::write_atomic $toy [xcheck::toy_lib $exp -transpose $tr]
    set lib [xcheck::libdata $toy $cell]
    set bad {}
    foreach r [xcheck::compare $lib $exp] { if {![lindex $r 1]} { lappend bad [lindex $r 0] } }
    check gate_toy_agrees_template_order_$tr {![llength $bad]} "toy Liberty fails: $bad"
    if {!$tr} { set base $lib }
}
# a copy of dict d with one key path set
proc altered {d args} { dict set d {*}$args; return $d }
# names of the checks a Liberty fails
proc fails {lib} {
    set out {}
    foreach r [xcheck::compare $lib $::exp] { if {![lindex $r 1]} { lappend out [lindex $r 0] } }
    return $out
}
# set one table entry (slew, load) of a normalized table
proc tbl_set {tbl s l v} {
    set i [xcheck::_index [dict get $tbl slews] $s]
    set j [xcheck::_index [dict get $tbl loads] $l]
    set rows [dict get $tbl values]
    lset rows $i $j $v
    dict set tbl values $rows
    return $tbl
}
# names of the checks a Liberty fails against a bench result
proc fails_vs {lib exp} {
    set out {}
    foreach r [xcheck::compare $lib $exp] { if {![lindex $r 1]} { lappend out [lindex $r 0] } }
    return $out
}
proc caught {name lib pattern} {
    set f [fails $lib]
    check $name {[llength [lsearch -all -inline $f $pattern]] > 0} "no check matching '$pattern' failed (failed: $f)"
}

# the (a) entry just past / just inside the relative limit, both sides
set key [list [dict get $arc pin] [dict get $arc related] ""]
set q [dict get $arc table]
set s [lindex [wuscl::spec char slews] [dict get $arc slew]]
set l [lindex [wuscl::spec char loads] [dict get $arc load]]
set want [xcheck::entry [dict get $base arcs $key $q] $s $l]
set an [dict get $arc related]_to_[dict get $arc pin]
foreach {tag f expect} [list past_high [expr {1 + [dict get $tt rel]*(1+$m)}] fail \
                             inside_high [expr {1 + [dict get $tt rel]*(1-$m)}] pass \
                             past_low [expr {1 - [dict get $tt rel]*(1+$m)}] fail \
                             inside_low [expr {1 - [dict get $tt rel]*(1-$m)}] pass] {
    set lib [altered $base arcs $key $q [tbl_set [dict get $base arcs $key $q] $s $l [expr {$want * $f}]]]
    set failed [expr {[lsearch [fails $lib] ${q}_${an}_p*] >= 0}]
    check gate_rel_limit_$tag {$failed == ($expect eq "fail")} "entry x $f: [expr {$failed ? "failed" : "passed"}]"
}
# every tolerance at both limits on synthetic values (rel-bound and abs-bound)
foreach type {timing cap energy leakage threshold stated bias rest} {
    set t [xcheck::tol $type]
    set rel [dict get $t rel]; set abs [dict get $t abs]
    if {$rel > 0} {
        # a reference large enough that rel binds
        set ref [expr {$abs > 0 ? 100.0 * $abs / $rel : 1.0}]
        check gate_${type}_rel_past   {![xcheck::within [expr {$ref * (1 + $rel*(1+$m))}] $ref $t]} "rel limit not enforced"
        check gate_${type}_rel_inside {[xcheck::within [expr {$ref * (1 + $rel*(1-$m))}] $ref $t]} "inside rel limit refused"
    }
    if {$abs > 0} {
        # a reference small enough that abs binds
        set ref [expr {$rel > 0 ? 0.01 * $abs / $rel : 0.0}]
        check gate_${type}_abs_past   {![xcheck::within [expr {$ref + $abs*(1+$m)}] $ref $t]} "abs limit not enforced"
        check gate_${type}_abs_inside {[xcheck::within [expr {$ref + $abs*(1-$m)}] $ref $t]} "inside abs limit refused"
    }
}
# doubled figures: one entry of each table type, the capacitance, the leakage, a threshold
foreach tq {cell_rise cell_fall rise_transition fall_transition} {
    set v [xcheck::entry [dict get $base arcs $key $tq] $s $l]
    set lib [altered $base arcs $key $tq [tbl_set [dict get $base arcs $key $tq] $s $l [expr {2*$v}]]]
    caught gate_doubled_$tq $lib ${tq}_${an}_p*
}
set pin [dict get $arc related]
set lib [altered $base pins $pin capacitance [expr {2*[dict get $base pins $pin capacitance]}]]
caught gate_doubled_capacitance $lib cap_$pin
# each input capacitance of each pin doubled and halved (case c-lib-pin-cap-edge:
# a tool takes rise_capacitance / fall_capacitance over capacitance); each just
# past / just inside spec xcheck tol cap, both sides
set ct [xcheck::tol cap]
dict for {p pd} [dict get $base pins] {
    if {[dict get $pd direction] ne "input"} continue
    foreach {a n} {capacitance cap_ rise_capacitance rise_cap_ fall_capacitance fall_cap_} {
        set v [dict get $pd $a]
        foreach {tag f expect} [list doubled 2 fail halved 0.5 fail \
                past_high [expr {1 + [dict get $ct rel]*(1+$m)}] fail inside_high [expr {1 + [dict get $ct rel]*(1-$m)}] pass \
                past_low [expr {1 - [dict get $ct rel]*(1+$m)}] fail inside_low [expr {1 - [dict get $ct rel]*(1-$m)}] pass] {
            set ff [fails [altered $base pins $p $a [expr {$f * $v}]]]
            if {$expect eq "fail"} {
                check gate_${a}_${p}_$tag {$ff eq [list $n$p]} "$a of $p x [format %.6g $f]: failed '$ff', want $n$p alone"
            } else {
                check gate_${a}_${p}_$tag {![llength $ff]} "$a of $p x [format %.6g $f]: failed '$ff'"
            }
        }
    }
    # an edge the Liberty leaves out is timed with capacitance: held to that edge
    foreach {a n} {rise_capacitance rise_cap_ fall_capacitance fall_cap_} {
        set lib [altered $base pins $p $a {}]
        check gate_no_${a}_${p}_passes {![llength [fails $lib]]} "no $a, capacitance right: failed '[fails $lib]'"
        set lib [altered $lib pins $p capacitance [expr {2*[dict get $pd capacitance]}]]
        caught gate_no_${a}_${p}_capacitance_doubled $lib $n$p
    }
}
# the other entries each type the writer emits: direction, function, the supply,
# the temperature, the stated operating point, the bias, the rest figures
set O [dict get $arc pin]
caught gate_input_direction_output [altered $base pins $pin direction output] direction_$pin
caught gate_output_direction_input [altered $base pins $O direction input] direction_$O
set Obar [regsub {_P$} $O _N]
caught gate_function_of_other_rail [altered $base pins $O function [dict get $base pins $Obar function]] function_$O
caught gate_function_unreadable [altered $base pins $O function "[regsub -all {&} [dict get $base pins $O function] { }]"] function_$O
caught gate_function_missing [altered $base pins $O function {}] function_$O
# an output differential just past / just inside spec xcheck logic_level x swing in
# one DC state of the bench (a state where the output is 1): inside it is no
# logic value and the function check fails
set sim0 [dict get $sims $c0]
set ly [regsub {_[PN]$} $O {}]
set lv [expr {[wuscl::spec xcheck logic_level] * [dict get $sim0 op swing]}]
dict for {lkey sd} [dict get $sim0 states] {
    if {[dict get $sd $ly P] > [dict get $sd $ly N]} break
}
foreach {tag f expect} [list above [expr {1 + $m}] pass below [expr {1 - $m}] fail] {
    set s2 [altered $sim0 states $lkey $ly P [expr {[dict get $sim0 states $lkey $ly N] + $f * $lv}]]
    set ff [lsearch -all -inline [fails_vs $base [xcheck::expected $s2]] function_*]
    check gate_logic_level_$tag {[llength $ff] == ($expect eq "fail" ? 2 : 0)} \
        "${ly} differential [format %.4g $f] x logic_level x swing in state $lkey: failed '$ff'"
}
foreach {tag path n} {nom_voltage {nom_voltage} stated_nom_voltage
                       nom_temperature {nom_temperature} stated_nom_temperature
                       oc_voltage {oc_voltage} stated_operating_conditions_voltage
                       oc_temperature {oc_temperature} stated_operating_conditions_temperature
                       voltage_map_VPWR {voltage_map VPWR} stated_voltage_map_VPWR
                       voltage_map_VPB {voltage_map VPB} stated_voltage_map_VPB
                       wuscl_itail {op itail} stated_wuscl_itail
                       wuscl_swing {op swing} stated_wuscl_swing
                       wuscl_vbn {rest wuscl_vbn} rest_wuscl_vbn
                       wuscl_vbp {rest wuscl_vbp} rest_wuscl_vbp
                       wuscl_itail_measured {rest wuscl_itail_measured} rest_wuscl_itail_measured
                       wuscl_swing_measured {rest wuscl_swing_measured} rest_wuscl_swing_measured
                       voltage_map_VBN {voltage_map VBN} bias_voltage_map_VBN
                       voltage_map_VBP {voltage_map VBP} bias_voltage_map_VBP} {
    foreach {ftag f} {doubled 2 halved 0.5} {
        caught gate_${ftag}_$tag [altered $base {*}$path [expr {$f * [dict get $base {*}$path]}]] $n
    }
}
foreach pg {VGND VNB} {
    caught gate_voltage_map_${pg}_off [altered $base voltage_map $pg [dict get $base nom_voltage]] stated_voltage_map_$pg
}
set lib [altered $base leakage cell [expr {2*[dict get $base leakage cell]}]]
caught gate_doubled_leakage $lib leakage_cell
set lib [altered $base thresholds slew_upper_threshold_pct_rise [expr {2*[dict get $base thresholds slew_upper_threshold_pct_rise]}]]
caught gate_doubled_threshold $lib threshold_slew_upper_threshold_pct_rise
# internal power doubled at its largest entry (the figures sit near zero: the
# tail current is only steered, so only the larger entries can show a factor 2)
set O [dict get $arc pin]
set parc {}
dict for {k g} [dict get $base power] { if {[lindex $k 0] eq $O} { set parc $k } }
set big {0 0 0}
dict for {k pe} [dict get $exp power [list $O [regsub {_[PN]$} [dict get $arc related] {}] ""] point] {
    if {abs([dict get $pe rise_power]) > abs([lindex $big 2])} { set big [list [dict get $pe slew] [dict get $pe load] [dict get $pe rise_power]] }
}
lassign $big bs bl bv
set lib [altered $base power $parc rise_power [tbl_set [dict get $base power $parc rise_power] $bs $bl [expr {2*$bv}]]]
caught gate_doubled_internal_power $lib rise_power_[lindex $parc 1]_to_${O}_p*
# swapped rise and fall (delays and transitions together)
set a [dict get $base arcs $key]
set sw $a
dict set sw cell_rise [dict get $a cell_fall]; dict set sw cell_fall [dict get $a cell_rise]
dict set sw rise_transition [dict get $a fall_transition]; dict set sw fall_transition [dict get $a rise_transition]
caught gate_swapped_rise_fall [altered $base arcs $key $sw] *transition_${an}_p*
# swapped delays alone (transitions untouched): the edge check names them, where the
# absolute tolerance cannot (scl_buf_1's edges lie within it)
set sw $a
dict set sw cell_rise [dict get $a cell_fall]; dict set sw cell_fall [dict get $a cell_rise]
caught gate_swapped_delays_only [altered $base arcs $key $sw] cell_rise_vs_cell_fall_${an}_p*
# swapped transitions alone (delays untouched)
set sw $a
dict set sw rise_transition [dict get $a fall_transition]; dict set sw fall_transition [dict get $a rise_transition]
caught gate_swapped_transitions_only [altered $base arcs $key $sw] *transition_${an}_p*
# the edge check's limit (spec char xcheck_edge) just past / just inside, both sides,
# for each pair: the rise entry moved by rel x (1 +- margin) x the mean of the two
# edges; past fails that check alone, inside fails nothing
foreach {qr qf kind} {cell_rise cell_fall delay rise_transition fall_transition transition} {
    set et [xcheck::tol edge_$kind]
    set A [xcheck::entry [dict get $a $qr] $s $l]; set B [xcheck::entry [dict get $a $qf] $s $l]
    set mean [expr {(abs($A) + abs($B)) / 2.0}]
    foreach {tag f expect} [list past_high [expr {[dict get $et rel]*(1+$m)}] fail \
                                 inside_high [expr {[dict get $et rel]*(1-$m)}] pass \
                                 past_low [expr {-[dict get $et rel]*(1+$m)}] fail \
                                 inside_low [expr {-[dict get $et rel]*(1-$m)}] pass] {
        set lib [altered $base arcs $key $qr [tbl_set [dict get $a $qr] $s $l [expr {$A + $f * $mean}]]]
        set ff [fails $lib]
        if {$expect eq "fail"} {
            check gate_edge_${kind}_$tag {$ff eq [lsearch -all -inline $ff ${qr}_vs_${qf}_${an}_p*] && [llength $ff] == 1} \
                "$qr moved by [format %.4g $f] of the mean edge: failed '$ff', want the one ${qr}_vs_${qf} check"
        } else {
            check gate_edge_${kind}_$tag {![llength $ff]} "$qr moved by [format %.4g $f] of the mean edge: failed '$ff'"
        }
    }
    # the abs side, on synthetic values small enough that abs binds
    set x [expr {0.01 * [dict get $et abs] / [dict get $et rel]}]
    check gate_edge_${kind}_abs_past   {![xcheck::edge_within [expr {$x + [dict get $et abs]*(1+$m)}] $x $x $x $et]} "abs limit not enforced"
    check gate_edge_${kind}_abs_inside {[xcheck::edge_within [expr {$x + [dict get $et abs]*(1-$m)}] $x $x $x $et]} "inside abs limit refused"
}
# swapped sense
set other [expr {[dict get $a sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
caught gate_swapped_sense [altered $base arcs $key sense $other] sense_$an
# min for max: the load axis reversed (smallest-load entries where the largest belong)
set tbl [dict get $a cell_rise]
set rows {}
foreach r [dict get $tbl values] { lappend rows [lreverse $r] }
caught gate_load_axis_reversed [altered $base arcs $key cell_rise [altered $tbl values $rows]] cell_rise_${an}_*
# the slew axis reversed, on the table that moves with slew (rise_transition)
set tbl [dict get $a rise_transition]
caught gate_slew_axis_reversed [altered $base arcs $key rise_transition [altered $tbl values [lreverse [dict get $tbl values]]]] rise_transition_${an}_*
# a transposed table (slew and load indices exchanged): the values written
# load-major into the same slew x load shape, as a writer with its loops swapped would
set tbl [dict get $a cell_rise]
set v [dict get $tbl values]
set flat {}
for {set j 0} {$j < [llength [lindex $v 0]]} {incr j} {
    foreach r $v { lappend flat [lindex $r $j] }
}
set n [llength [lindex $v 0]]
set tv {}
for {set k 0} {$k < [llength $flat]} {incr k $n} { lappend tv [lrange $flat $k [expr {$k + $n - 1}]] }
caught gate_transposed_table [altered $base arcs $key cell_rise [altered $tbl values $tv]] cell_rise_${an}_*
# the direction check alone: values within tolerance but moving against the simulation
set vals [list 1 1 1.0 1.0  1 2 0.99 2.0]
check gate_direction_against {![lindex [xcheck::directions $vals $tt] 0]} "a table falling where the simulation rises passed"
check gate_direction_with {[lindex [xcheck::directions [list 1 1 1.0 1.0  1 2 2.0 2.0] $tt] 0]} "a table rising with the simulation failed"

# --- every cell: the bench result sound in each run, the Liberty against it ----------------
# Cells laid out are held to their Liberty in libs.ref (as scl_buf_1 above);
# a cell not laid out yet is characterized from its stand-in (never committed):
# its Liberty in build/char/standin-lib, when `tclsh bin/char.tcl CELL` made one,
# is held to the bench the same way.
set sc [wuscl::spec xcheck selfcheck]
foreach cname [wuscl::logicnames] {
    foreach corner $corners {
        set rf [xcheck::resultfile $cname $corner]
        if {![check bench_${cname}_${corner}_result_exists {[file exists $rf]} "no $rf: run make xcheck"]} continue
        set sim [readfile $rf]
        check bench_${cname}_${corner}_has_runs {[dict exists $sim runs] && [llength [dict get $sim runs]] > 0} "no transient runs in $rf"
        set why {}
        foreach run [dict get $sim runs] {
            dict for {k P} [dict get $run sim point] {
                foreach ev {pos neg} {
                    set sin [expr {abs([dict get $P $ev slew_in])}]
                    if {abs($sin - [dict get $P slew]) > [dict get $sc slew_rel] * [dict get $P slew]} {
                        lappend why "[dict get $run input] at [dict get $run side] point $k $ev: input slew $sin"
                    }
                    foreach y [dict get [wuscl::celldef $cname] outputs] {
                        foreach s {P N} {
                            set end [dict get $P $ev $y v$s]
                            set dc [dict get $run sim static $ev $y $s]
                            if {abs($end - $dc) > [dict get $sc settle_abs]} {
                                lappend why "[dict get $run input] at [dict get $run side] point $k $ev: ${y}_$s ends at $end V, DC $dc V"
                            }
                        }
                    }
                }
            }
        }
        check bench_${cname}_${corner}_runs_sound {![llength $why]} [join [lrange $why 0 3] {; }]
        if {$cname eq $cell} continue
        set laid [dict exists [wuscl::celldef $cname] nrow]
        set ldir [expr {$laid ? [file dirname [wuscl::viewfile lib x]] : [wuscl::rundir char standin-lib]}]
        set lf [file join $ldir [wuscl::libname $corner].lib]
        if {!$laid && (![file exists $lf] || [catch {xcheck::libdata $lf $cname}])} {
            puts "note: $cname has no layout and no stand-in Liberty at $corner ($lf): its tables are not compared"
            continue
        }
        if {![check ${cname}_${corner}_liberty_exists {[file exists $lf]} "no $lf: run make char"]} continue
        if {[catch {xcheck::libdata $lf $cname} lib]} { check ${cname}_${corner}_liberty_reads 0 $lib; continue }
        set entries [xcheck::compare $lib [xcheck::expected $sim]]
        if {[unmet_row liberty_vs_bench $cname $corner] eq {}} {
            foreach r $entries {
                lassign $r n ok d
                check ${cname}_${corner}_$n $ok $d
            }
            continue
        }
        # a cell whose Liberty is listed in tests/unmet.tsv as not yet agreeing with
        # the bench: the entries are printed, the agreement is one gate that must
        # fail while the row stands (and fails as `met, but listed` once it agrees)
        set bad {}
        foreach r $entries {
            lassign $r n ok d
            if {!$ok} { lappend bad $n; puts "INFO: ${cname}_${corner}_$n -- $d" }
        }
        check_met ${cname}_${corner}_liberty_agrees_with_bench {[llength $bad] == 0} \
            "[llength $bad] of [llength $entries] entries past spec xcheck tolerances" liberty_vs_bench $cname $corner
    }
}

# --- (c) self-tests on every arc kind: a toy Liberty of each cell's bench result --------------
# and2: unate arcs that only some side states let through (no when);
# xor2: non-unate arcs, one group per side state with when; mux2: both.
foreach cname [lsearch -all -inline -exact -not [wuscl::logicnames] $cell] {
    set rf [xcheck::resultfile $cname $c0]
    if {![check kind_${cname}_has_bench_result {[file exists $rf]} "no $rf: run make xcheck"]} continue
    set exp [xcheck::expected [readfile $rf]]
    set toy [file join [wuscl::rundir xcheck] toy_${cname}_$c0.lib]
    wuscl::write_atomic $toy [xcheck::toy_lib $exp]
    set base [xcheck::libdata $toy $cname]
    set f [fails $base]
    check kind_${cname}_toy_agrees {![llength $f]} "toy Liberty fails: $f"
    # one group with a when (a side state) and one without side, per kind
    set wk {}
    dict for {k g} [dict get $base arcs] { if {[lindex $k 2] ne "" && $wk eq {}} { set wk $k } }
    lassign $wk O R W
    set g [dict get $base arcs $wk]
    # a factor 2 on one delay of a when group
    set tbl [dict get $g cell_rise]
    set v [lindex [dict get $tbl values] 0 0]
    set lib [altered $base arcs $wk cell_rise [altered $tbl values [lreplace [dict get $tbl values] 0 0 [lreplace [lindex [dict get $tbl values] 0] 0 0 [expr {2*$v}]]]]]
    caught kind_${cname}_doubled_delay_in_when_group $lib cell_rise_*
    # rise and fall swapped in a when group
    set sw $g
    dict set sw cell_rise [dict get $g cell_fall]; dict set sw cell_fall [dict get $g cell_rise]
    dict set sw rise_transition [dict get $g fall_transition]; dict set sw fall_transition [dict get $g rise_transition]
    caught kind_${cname}_swapped_edge_in_when_group [altered $base arcs $wk $sw] *transition_*
    # delays alone, transitions alone
    set sw $g
    dict set sw cell_rise [dict get $g cell_fall]; dict set sw cell_fall [dict get $g cell_rise]
    caught kind_${cname}_swapped_delays_in_when_group [altered $base arcs $wk $sw] cell_rise_*
    set sw $g
    dict set sw rise_transition [dict get $g fall_transition]; dict set sw fall_transition [dict get $g rise_transition]
    caught kind_${cname}_swapped_transitions_in_when_group [altered $base arcs $wk $sw] *transition_*
    # the sdf_cond of a when group: left out, or naming the side state with one
    # input flipped (SDF annotation would match it to another state)
    caught kind_${cname}_sdf_cond_missing [altered $base arcs $wk sdf_cond {}] sdf_cond_*
    set sd {}
    dict for {ek ee} [dict get $exp arcs] {
        if {[lindex $ek 0] eq $O && [lindex $ek 1] eq $R && [xcheck::when_holds $W [dict get $ee side]]} { set sd [dict get $ee side] }
    }
    set x0 [lindex [dict keys $sd] 0]
    caught kind_${cname}_sdf_cond_other_state [altered $base arcs $wk sdf_cond [xcheck::_toy_sdf_cond [dict replace $sd $x0 [expr {![dict get $sd $x0]}]]]] sdf_cond_*
    caught kind_${cname}_sdf_cond_unreadable [altered $base arcs $wk sdf_cond "[dict get $g sdf_cond] &&& x"] sdf_cond_*
    # the sense of a when group swapped
    set other [expr {[dict get $g sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
    caught kind_${cname}_swapped_sense_in_when_group [altered $base arcs $wk sense $other] sense_*
    # min for max: the load axis of a when group reversed
    set rows [lmap r [dict get $tbl values] {lreverse $r}]
    caught kind_${cname}_load_axis_reversed_in_when_group [altered $base arcs $wk cell_rise [altered $tbl values $rows]] cell_rise_*
    # the when of a group moved to another side state of the same arc: for a
    # non-unate arc that state's sense is the other one; for a unate arc the
    # group covers a state where the pin may switch nothing, and the state it
    # named is left without a group
    set others {}
    dict for {k gg} [dict get $base arcs] {
        if {[lindex $k 0] eq $O && [lindex $k 1] eq $R && [lindex $k 2] ne $W} { lappend others $k }
    }
    if {[llength $others]} {
        set ok [lindex $others 0]
        set lib $base
        dict set lib arcs [dict create]
        dict for {k gg} [dict get $base arcs] {
            if {$k eq $wk} { set k [list $O $R [lindex $ok 2]] } elseif {$k eq $ok} { set k $wk }
            dict set lib arcs $k $gg
        }
        set ff [fails $lib]
        check kind_${cname}_swapped_when_caught {[llength $ff] > 0} "groups $R -> $O with when '$W' and '[lindex $ok 2]' swapped passed"
    }
    # a when naming a state in which the input switches nothing (every side
    # state of the cell's inputs that the bench saw no arc in), on a copy of the group
    set sims [dict get [readfile $rf] statedict]
    set x [regsub {_[PN]$} $R {}]
    set seen [lmap k [dict keys [dict get $base arcs]] {expr {[lindex $k 0] eq $O && [lindex $k 1] eq $R ? [lindex $k 2] : [continue]}}]
    set dead {}
    foreach {key st} $sims {
        set side [dict remove $st $x]
        set w [xcheck::_toy_when $side]
        if {$w ni $seen && $w ni $dead} { lappend dead $w }
    }
    if {[llength $dead]} {
        set lib $base
        dict unset lib arcs $wk
        dict set lib arcs [list $O $R [lindex $dead 0]] $g
        caught kind_${cname}_when_on_blocked_state $lib *applies
    }
    # a group left out: the state it covered has none
    set lib $base
    dict unset lib arcs $wk
    caught kind_${cname}_group_missing $lib arc_${R}_to_${O}_at_*
}

# --- edges exchanged in the Liberty of every cell and CI corner -----------------------------
# Case c-buf-edge-swap (issue 19): its script exchanges one cell's cell_rise and
# cell_fall tables in every timing group of the Liberty (nothing else); that Liberty
# against the cell's bench must fail, on a check naming cell_rise/cell_fall.  Then each
# timing group alone, in memory, its delays and (separately) its transitions
# exchanged: each must fail a check of that group naming them.  Every cell and CI
# corner; one whose edges the comparison cannot tell apart is a row of
# tests/unmet.tsv (figure `edge swap`), never a pass.
set sdir [file join $::wuscl_root build tests 42_char_xcheck edge_swap]
file mkdir $sdir
if {[catch {shared_case c-buf-edge-swap} case]} { check edge_swap_case_found 0 $case; set case {} }
# the checks of timing group LA (as xcheck::compare names them) on Q or Q_vs_*
proc group_checks {names q la} {
    lassign $la lo lr lw
    set an "${lr}_to_$lo[expr {$lw eq "" ? "" : "_when_[string map {! n & _} $lw]"}]"
    set out {}
    foreach n $names {
        foreach p [list ${q}_${an}_p* ${q}_${an}_at_* ${q}_vs_*_${an}_p* ${q}_vs_*_${an}_at_*] {
            if {[string match $p $n]} { lappend out $n; break }
        }
    }
    return $out
}
foreach cname [wuscl::logicnames] {
    foreach corner $corners {
        set rf [xcheck::resultfile $cname $corner]
        set laid [expr {[dict exists [wuscl::celldef $cname] nrow]}]
        set ldir [expr {$laid ? [file dirname [wuscl::viewfile lib x]] : [wuscl::rundir char standin-lib]}]
        set lf [file join $ldir [wuscl::libname $corner].lib]
        if {!$laid && (![file exists $lf] || [catch {xcheck::libdata $lf $cname}])} {
            puts "note: $cname has no layout and no stand-in Liberty at $corner ($lf): its edges are not exchanged"
            continue
        }
        set tag edge_swap_${cname}_$corner
        if {![check ${tag}_inputs {[file exists $rf] && [file exists $lf]} "need $rf (make xcheck) and $lf (make char)"]} continue
        if {[catch {xcheck::libdata $lf $cname} lib]} { check ${tag}_liberty_reads 0 $lib; continue }
        set exp [xcheck::expected [readfile $rf]]
        if {![check ${tag}_undamaged_passes {![llength [fails_vs $lib $exp]]} "the undamaged Liberty fails: [lrange [fails_vs $lib $exp] 0 3]"]} continue
        # the case's damaged Liberty, written to build/tests
        if {$case ne {}} {
            set out [file join $sdir $cname.$corner.lib]
            file delete $out
            if {[catch {exec python3 [file join $case make_damaged.py] $lf $out $cname} msg]} {
                check ${tag}_damaged 0 "make_damaged.py: $msg"
            } else {
                set ng 0
                dict for {la g} [dict get $lib arcs] { if {[dict exists $g cell_rise] && [dict exists $g cell_fall]} { incr ng } }
                set dmg [xcheck::libdata $out $cname]
                set moved 1
                dict for {la g} [dict get $lib arcs] {
                    if {![dict exists $dmg arcs $la]} { set moved 0; continue }
                    set h [dict get $dmg arcs $la]
                    if {[dict get $h cell_rise] ne [dict get $g cell_fall] || [dict get $h cell_fall] ne [dict get $g cell_rise] ||
                        [dict get $h rise_transition] ne [dict get $g rise_transition] || [dict get $h fall_transition] ne [dict get $g fall_transition]} { set moved 0 }
                }
                check ${tag}_damaged {[regexp {: (\d+) cell_rise/cell_fall pairs} $msg -> n] && $n == $ng && $ng > 0 && $moved} \
                    "make_damaged.py: '$msg'; the Liberty has $ng groups with both delays; delays exchanged and transitions kept in each: $moved"
                set f [fails_vs $dmg $exp]
                set named [lsearch -all -inline -regexp $f {^cell_(rise|fall)_}]
                check_met ${tag}_caught {[llength $named] > 0} \
                    "$cname's Liberty at $corner with cell_rise and cell_fall exchanged passes the comparison with its bench ([llength $f] failed: [lrange $f 0 3])" \
                    {edge swap} $cname $corner
            }
        }
        # each timing group alone: delays exchanged, then transitions exchanged
        foreach {qr qf what} {cell_rise cell_fall delays rise_transition fall_transition transitions} {
            set missed {}; set n 0
            dict for {la g} [dict get $lib arcs] {
                if {![dict exists $g $qr] || ![dict exists $g $qf]} continue
                incr n
                set sw $g
                dict set sw $qr [dict get $g $qf]; dict set sw $qf [dict get $g $qr]
                set f [fails_vs [altered $lib arcs $la $sw] $exp]
                if {![llength [group_checks $f $qr $la]] && ![llength [group_checks $f $qf $la]]} { lappend missed $la }
            }
            check_met ${tag}_each_group_${what} {$n > 0 && ![llength $missed]} \
                "$what exchanged in a single timing group pass in [llength $missed] of $n groups: [lrange $missed 0 3]" \
                {edge swap} $cname $corner
        }
    }
}

# --- input capacitance per edge wrong in the Liberty of every CI corner -----------------------
# Case c-lib-pin-cap-edge (issue 26): its script multiplies rise_capacitance or
# fall_capacitance of every input pin of every cell by a factor (capacitance and
# everything else kept).  OpenSTA takes those over capacitance, so each copy with
# factor 2 or 0.5 must fail the comparison with the bench (xcheck::compare, the
# gate above) for every logic cell, on that edge's check of each of its input pins;
# the undamaged Liberty passes it.
set cdir [file join $::wuscl_root build tests 42_char_xcheck pin_cap_edge]
file mkdir $cdir
if {[catch {shared_case c-lib-pin-cap-edge} pcase]} { check pin_cap_edge_case_found 0 $pcase; set pcase {} }
foreach corner $corners {
    if {$pcase eq {}} break
    set lf [file join [file dirname [wuscl::viewfile lib x]] [wuscl::libname $corner].lib]
    # the logic cells laid out (in the committed Liberty), each with its bench and its data
    set cells {}
    foreach cname [wuscl::logicnames] {
        if {![dict exists [wuscl::celldef $cname] nrow]} continue
        set rf [xcheck::resultfile $cname $corner]
        set tag pin_cap_edge_${cname}_$corner
        if {![check ${tag}_inputs {[file exists $rf] && [file exists $lf]} "need $rf (make xcheck) and $lf (make char)"]} continue
        if {[catch {xcheck::libdata $lf $cname} lib]} { check ${tag}_liberty_reads 0 $lib; continue }
        set exp [xcheck::expected [readfile $rf]]
        set f [fails_vs $lib $exp]
        check ${tag}_undamaged_passes {![llength $f]} "the undamaged Liberty fails: [lrange $f 0 3]"
        dict set cells $cname [list $lib $exp]
    }
    set tree [xcheck::lib_kids [xcheck::lib_group [xcheck::lib_read $lf] library]]
    foreach attr {rise_capacitance fall_capacitance} {
        set n [string map {rise_capacitance rise_cap_ fall_capacitance fall_cap_} $attr]
        # every input pin of the whole library carrying attr (make_damaged.py's count)
        set want 0
        foreach c [xcheck::lib_groups $tree cell] {
            foreach p [xcheck::lib_groups [xcheck::lib_kids $c] pin] {
                set P [xcheck::lib_kids $p]
                if {[xcheck::lib_attr $P direction {}] eq "input" && [xcheck::lib_attr $P $attr {}] ne {}} { incr want }
            }
        }
        foreach factor {2 0.5} {
            set out [file join $cdir [wuscl::libname $corner].$attr.x$factor.lib]
            file delete $out
            set tag pin_cap_edge_${corner}_${attr}_x$factor
            if {[catch {exec python3 [file join $pcase make_damaged.py] $lf $out $attr $factor} msg]} {
                check ${tag}_damaged 0 "make_damaged.py: $msg"; continue
            }
            check ${tag}_damaged {[regexp {on (\d+) input pins} $msg -> got] && $got == $want && $want > 0} \
                "make_damaged.py: '$msg'; the Liberty has $want input pins with $attr"
            dict for {cname le} $cells {
                lassign $le lib exp
                set dmg [xcheck::libdata $out $cname]
                set f [fails_vs $dmg $exp]
                set pins [dict keys [dict get $exp pins]]
                set missed [lmap p $pins {expr {"$n$p" in $f ? [continue] : $p}}]
                set other [lmap x $f {expr {[string match $n* $x] ? [continue] : $x}}]
                check ${tag}_${cname}_caught {[llength $pins] > 0 && ![llength $missed] && ![llength $other]} \
                    "$attr x $factor: not caught on [llength $missed] of [llength $pins] pins ($missed); other checks failed: [lrange $other 0 3]"
            }
        }
    }
}
