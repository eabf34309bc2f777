# tests/xcheck/toy.tcl -- a Liberty written from the bench's own figures, for the
# gate's self-tests (and for developing it before the real Liberty exists).
#
#   xcheck::toy_lib EXP ?-transpose 1?  -> Liberty text agreeing with EXP exactly
# Table entries at the simulated points carry the simulated figures; the other
# entries of the spec grid carry the mean of those (the gate reads only the
# simulated points).  -transpose 1 writes the templates with the load first, to
# exercise the reader's variable order.  Units: ns, pF, V, nW (pJ energy).

namespace eval xcheck {}

proc xcheck::toy_lib {exp args} {
    set o [dict merge {-transpose 0} $args]
    set tr [dict get $o -transpose]
    set slews [wuscl::spec char slews]; set loads [wuscl::spec char loads]
    set i1 {}; foreach s $slews { lappend i1 [format %.6g [expr {$s * 1e9}]] }
    set i2 {}; foreach l $loads { lappend i2 [format %.6g [expr {$l * 1e12}]] }
    set v1 input_net_transition; set v2 total_output_net_capacitance
    set ix1 $i1; set ix2 $i2
    if {$tr} { lassign [list $v2 $v1] v1 v2; lassign [list $i2 $i1] ix1 ix2 }
    set t "/* toy Liberty written by tests/xcheck/toy.tcl from the bench's own figures */\n"
    append t "library (\"xcheck_toy\") \{\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
    append t "  leakage_power_unit : \"1nW\";\n  capacitive_load_unit (1, pf);\n"
    append t "  nom_voltage : [format %.6g [dict get $exp stated vdd]];\n  nom_temperature : [format %.6g [dict get $exp stated temp]];\n"
    append t "  operating_conditions (toy) \{\n    voltage : [format %.6g [dict get $exp stated vdd]];\n    temperature : [format %.6g [dict get $exp stated temp]];\n  \}\n"
    append t "  default_operating_conditions : toy;\n"
    foreach {pin v} [list VPWR [dict get $exp stated vdd] VPB [dict get $exp stated vdd] VGND 0 VNB 0 \
                         VBN [dict get $exp rest wuscl_vbn] VBP [dict get $exp rest wuscl_vbp]] {
        append t "  voltage_map (\"$pin\", [format %.9g $v]);\n"
    }
    dict for {k v} [dict get $exp thresholds] { append t "  $k : [format %.6g $v];\n" }
    foreach {g var} [list lu_table_template $v1 power_lut_template [string map {input_net_transition input_transition_time} $v1]] {
        set w2 [string map {input_net_transition input_transition_time} $v2]
        if {$g eq "lu_table_template"} { set w2 $v2 }
        append t "  $g (toy_$g) \{\n    variable_1 : $var;\n    variable_2 : $w2;\n"
        append t "    index_1 (\"[join $ix1 {, }]\");\n    index_2 (\"[join $ix2 {, }]\");\n  \}\n"
    }
    append t "  cell (\"[dict get $exp cell]\") \{\n"
    foreach {a v} [list wuscl_itail [dict get $exp stated op itail] wuscl_swing [dict get $exp stated op swing] {*}[dict get $exp rest]] {
        append t "    $a : [format %.9g $v];\n"
    }
    set lk [dict get $exp leakage]
    set ps [lmap k [dict keys $lk] {dict get $lk $k power}]
    append t "    cell_leakage_power : [format %.6g [expr {[tcl::mathop::+ {*}$ps] / [llength $ps] / 1e-9}]];\n"
    dict for {k e} $lk {
        append t "    leakage_power () \{\n      when : \"[_toy_when [dict get $e state]]\";\n      value : [format %.9g [expr {[dict get $e power] / 1e-9}]];\n    \}\n"
    }
    dict for {pin pe} [dict get $exp pins] {
        append t "    pin (\"$pin\") \{\n      direction : input;\n"
        foreach a {capacitance rise_capacitance fall_capacitance} {
            append t "      $a : [format %.6g [expr {[dict get $pe $a] * 1e12}]];\n"
        }
        append t "    \}\n"
    }
    set outs {}
    dict for {arc ae} [dict get $exp arcs] { dict lappend outs [lindex $arc 0] $arc }
    dict for {O arcs} $outs {
        append t "    pin (\"$O\") \{\n      direction : output;\n      function : \"[_toy_function $exp $O]\";\n"
        foreach arc $arcs {
            set ae [dict get $exp arcs $arc]
            append t "      timing () \{\n        related_pin : \"[lindex $arc 1]\";\n        timing_sense : [dict get $ae sense];\n"
            if {[dict size [dict get $ae side]]} {
                append t "        when : \"[_toy_when [dict get $ae side]]\";\n        sdf_cond : \"[_toy_sdf_cond [dict get $ae side]]\";\n"
            }
            foreach q {cell_rise cell_fall rise_transition fall_transition} {
                append t [_toy_table $q toy_lu_table_template [dict get $ae point] $q 1e9 $tr]
            }
            append t "      \}\n"
        }
        dict for {pk pe} [dict get $exp power] {
            lassign $pk po x
            if {$po ne $O} continue
            append t "      internal_power () \{\n        related_pin : \"${x}_[string index $O end]\";\n"
            if {[dict size [dict get $pe side]]} { append t "        when : \"[_toy_when [dict get $pe side]]\";\n" }
            foreach q {rise_power fall_power} {
                append t [_toy_table $q toy_power_lut_template [dict get $pe point] $q 1e12 $tr]
            }
            append t "      \}\n"
        }
        append t "    \}\n"
    }
    append t "  \}\n\}\n"
    return $t
}

proc xcheck::_toy_table {group tmpl points q scale tr} {
    set slews [wuscl::spec char slews]; set loads [wuscl::spec char loads]
    set vals {}
    set sum 0.0; set n 0
    dict for {k p} $points {
        dict set vals [list [dict get $p slew] [dict get $p load]] [dict get $p $q]
        set sum [expr {$sum + [dict get $p $q]}]; incr n
    }
    set mean [expr {$sum / $n}]
    set rows {}
    set A $slews; set B $loads
    if {$tr} { set A $loads; set B $slews }
    foreach a $A {
        set r {}
        foreach b $B {
            set key [expr {$tr ? [list $b $a] : [list $a $b]}]
            set v $mean
            dict for {kk vv} $vals {
                if {abs([lindex $kk 0] - [lindex $key 0]) <= 1e-6*abs([lindex $key 0]) &&
                    abs([lindex $kk 1] - [lindex $key 1]) <= 1e-6*abs([lindex $key 1])} { set v $vv }
            }
            lappend r [format %.9g [expr {$v * $scale}]]
        }
        lappend rows "\"[join $r {, }]\""
    }
    return "        $group ($tmpl) \{\n          values ([join $rows {, }]);\n        \}\n"
}

# An output pin's function: the sum of the input states in which the bench sees it at 1.
proc xcheck::_toy_function {exp O} {
    regexp {^(.+)_([PN])$} $O -> y pol
    set terms {}
    dict for {key le} [dict get $exp logic] {
        if {[dict get $le $y] eq ($pol eq "P" ? 1 : 0)} { lappend terms "([_toy_when [dict get $le state]])" }
    }
    return [join $terms |]
}
# A state as an sdf_cond (Verilog): X at 1 is X_P == 1'b1 && X_N == 1'b0.
proc xcheck::_toy_sdf_cond {st} {
    set t {}
    dict for {x v} $st { lappend t "${x}_P == 1'b$v && ${x}_N == 1'b[expr {!$v}]" }
    return [join $t { && }]
}
# A state as a Liberty condition: X at 1 is X_P&!X_N.
proc xcheck::_toy_when {st} {
    set t {}
    dict for {x v} $st { lappend t [expr {$v ? "${x}_P&!${x}_N" : "!${x}_P&${x}_N"}] }
    return [join $t &]
}
