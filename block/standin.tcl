# block/standin.tcl -- development stand-ins for scl_buf_1's LEF, Liberty and CDL,
# written under build/block/dev/ ONLY while the committed views are missing.
# Shape as the lead announced: 8 sites x 2.72, li1 pins A_P A_N Y_P Y_N on the li1
# grid, VBN/VBP vertical met2 segments on met2 tracks, met1 rails.  The flow marks
# every stand-in it used (build/block/views.txt) and the view test fails on them.
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl
source [file join [file dirname [info script]] block.tcl]

set dev [wuscl::rundir block dev]
set cell [wuscl::block::cell]
set sw [wuscl::spec template site_width]
set h [wuscl::spec template height]
set rw [wuscl::spec template rail_width]
lassign [wuscl::spec template pin_grid] x0 dx y0 dy
set nsites 8
set w [expr {$nsites * $sw}]
proc r {args} { return "        RECT [join [lmap v $args {format %.3f $v}] { }] ;\n" }

if {![file exists [wuscl::viewfile lef $cell]]} {
    set t "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
    append t "MACRO $cell\n  CLASS CORE ;\n  FOREIGN $cell ;\n  ORIGIN 0 0 ;\n"
    append t "  SIZE [format %.3f $w] BY [format %.3f $h] ;\n  SYMMETRY X Y ;\n  SITE unithd ;\n"
    # li1 pins: inputs at the left tracks, outputs at the right ones
    foreach {pin k dir} {A_P 0 INPUT A_N 1 INPUT Y_P 6 OUTPUT Y_N 7 OUTPUT} {
        set x [expr {$x0 + $k * $dx}]; set y [expr {$y0 + 3 * $dy}]
        append t "  PIN $pin\n    DIRECTION $dir ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n"
        append t [r [expr {$x - 0.085}] [expr {$y - 0.255}] [expr {$x + 0.085}] [expr {$y + 0.255}]]
        append t "    END\n  END $pin\n"
    }
    lassign [wuscl::spec bias y] by0 by1
    set bw [wuscl::spec bias width]
    foreach {pin k} {VBN 3 VBP 4} {
        set x [expr {0.23 + $k * 0.46}]
        append t "  PIN $pin\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER met2 ;\n"
        append t [r [expr {$x - $bw/2}] $by0 [expr {$x + $bw/2}] $by1]
        append t "    END\n  END $pin\n"
    }
    append t "  PIN VGND\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n    PORT\n      LAYER met1 ;\n"
    append t [r 0 [expr {-$rw/2}] $w [expr {$rw/2}]] "    END\n  END VGND\n"
    append t "  PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n      LAYER pwell ;\n"
    append t [r 0.005 0.005 [expr {$w - 0.005}] 0.885] "    END\n  END VNB\n"
    append t "  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER nwell ;\n"
    append t [r -0.19 1.305 [expr {$w + 0.19}] [expr {$h + 0.19}]] "    END\n  END VPB\n"
    append t "  PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n    PORT\n      LAYER met1 ;\n"
    append t [r 0 [expr {$h - $rw/2}] $w [expr {$h + $rw/2}]] "    END\n  END VPWR\n"
    append t "END $cell\nEND LIBRARY\n"
    wuscl::write_atomic [file join $dev $cell.lef] $t
    puts "standin: [file join $dev $cell.lef]"
}

if {![file exists [wuscl::viewfile cdl $cell]]} {
    wuscl::write_atomic [file join $dev $cell.cdl] [wuscl::cdl_text $cell]
    puts "standin: [file join $dev $cell.cdl]"
}

# Liberty: a linear-ish NLDM guess (delay ~ swing*C/itail), only to build the STA step.
foreach corner [wuscl::spec corners ci] {
    set real [file join [file dirname [wuscl::viewfile lib x]] [wuscl::libname $corner].lib]
    if {[file exists $real]} continue
    set c [wuscl::spec corner $corner]
    set scale [expr {$corner eq "tt" ? 1.0 : 2.0}]
    set slews [lmap v [wuscl::spec char slews] {expr {$v / [wuscl::spec lib time_unit]}}]
    set loads [lmap v [wuscl::spec char loads] {expr {$v / [wuscl::spec lib cap_unit]}}]
    set tbl {}
    foreach s $slews {
        set row {}
        foreach l $loads { lappend row [format %.3f [expr {$scale * (100 + 0.2 * $s + 1e5 * $l)}]] }
        lappend tbl "\"[join $row ", "]\""
    }
    set tbl [join $tbl ", \\\n          "]
    set tmpl "    timing () \{\n      related_pin : \"%s\" ;\n      timing_sense : positive_unate ;\n"
    set t "library ([wuscl::libname $corner]) \{\n  delay_model : table_lookup ;\n"
    append t "  time_unit : \"1ns\" ;\n  voltage_unit : \"1V\" ;\n  current_unit : \"1nA\" ;\n"
    append t "  capacitive_load_unit (1,pf) ;\n  pulling_resistance_unit : \"1kohm\" ;\n"
    append t "  nom_process : 1 ;\n  nom_temperature : [dict get $c temp] ;\n  nom_voltage : [dict get $c vdd] ;\n"
    append t "  slew_lower_threshold_pct_rise : 20 ;\n  slew_upper_threshold_pct_rise : 80 ;\n"
    append t "  slew_lower_threshold_pct_fall : 20 ;\n  slew_upper_threshold_pct_fall : 80 ;\n"
    append t "  input_threshold_pct_rise : 50 ;\n  input_threshold_pct_fall : 50 ;\n"
    append t "  output_threshold_pct_rise : 50 ;\n  output_threshold_pct_fall : 50 ;\n"
    append t "  lu_table_template (t2) \{\n    variable_1 : input_net_transition ;\n    variable_2 : total_output_net_capacitance ;\n"
    append t "    index_1 (\"[join $slews ", "]\") ;\n    index_2 (\"[join $loads ", "]\") ;\n  \}\n"
    append t "  cell ($cell) \{\n    area : [format %.4f [expr {$w * $h}]] ;\n"
    foreach {p d} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        append t "    pg_pin ($p) \{ pg_type : $d ; voltage_name : $p ; \}\n"
    }
    foreach p {A_P A_N VBN VBP} {
        append t "    pin ($p) \{ direction : input ; capacitance : 0.0005 ; \}\n"
    }
    foreach {y a} {Y_P A_P Y_N A_N} {
        append t "    pin ($y) \{\n      direction : output ;\n      function : \"$a\" ;\n      max_capacitance : 0.02 ;\n"
        append t [format $tmpl $a]
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            append t "      $k (t2) \{\n        values ($tbl) ;\n      \}\n"
        }
        append t "    \}\n    \}\n"
    }
    append t "  \}\n\}\n"
    wuscl::write_atomic [file join $dev [wuscl::libname $corner].lib] $t
    puts "standin: [file join $dev [wuscl::libname $corner].lib]"
}
