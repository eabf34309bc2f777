# datasheet.tcl -- the datasheet of a cell: libs.ref/wuscl/doc/NAME.md and its
# picture NAME.png beside it.  The text is written from the cell's definition,
# the spec, the layout's stated operating point, the LEF and every Liberty file
# that ships (libs.ref/wuscl/lib, read with the reader in verilog.tcl); the
# picture is KLayout's drawing of Magic's GDS of the layout.
#     wuscl::datasheet_text NAME ?LEFTEXT?   markdown text (LEFTEXT: the LEF to quote,
#                                            default the committed one)
#     wuscl::datasheet_png  NAME             the picture, drawn in build/; returns its path
#     wuscl::datasheet_write NAME            write both views

# --- numbers ---------------------------------------------------------------------------

proc wuscl::eng {v unit {digits 4}} {
    if {$v == 0} { return "0 $unit" }
    foreach {p k} {G 1e9 M 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {abs($v) >= $k*0.9999999} { return "[format %.${digits}g [expr {$v/$k}]] $p$unit" }
    }
    return "[format %.${digits}g $v] $unit"
}

# A figure to `datasheet digits` significant digits, never in exponent form
# (a delay of 14331 ns prints as 14331, not 1.433e+04).
proc wuscl::ds_num {v} {
    if {$v == 0} { return 0 }
    set n [spec datasheet digits]
    set decimals [expr {max(0, $n - 1 - int(floor(log10(abs($v)))))}]
    return [format %.${decimals}f $v]
}
# um, as the LEF states them
proc wuscl::ds_um {v} { return [format %.3f $v] }

# --- what the datasheet quotes ------------------------------------------------------------

# The corners whose Liberty ships (a file under libs.ref/wuscl/lib), in the
# spec's order: list of {corner file}.  A Liberty file that is no spec corner's
# is an error: the datasheet must quote every corner that ships.
proc wuscl::ds_corners {} {
    set r {}
    set known {}
    foreach c [spec corners all] {
        set f [viewfile lib [libname $c]]
        lappend known [file tail $f]
        if {[file exists $f]} { lappend r [list $c $f] }
    }
    foreach f [lsort [glob -nocomplain -directory [file dirname [viewfile lib [libname tt]]] *.lib]] {
        if {[file tail $f] ni $known} { error "wuscl: [file tail $f] is the Liberty of no spec corner" }
    }
    if {![llength $r]} { error "wuscl: no Liberty file yet (run the characterization first)" }
    return $r
}

# The macro NAME of a LEF text: dict size {w h}, site, pins (in file order)
# pin -> {direction D use U shapes {{layer x0 y0 x1 y1} ...}}.  A POLYGON is
# quoted by its bounding box.
proc wuscl::lef_macro {text name} {
    set m [dict create size {} site {} pins {}]
    set in 0; set pin {}; set layer {}; set obs 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {[^\s;]+} $line]
        set k [lindex $w 0]
        if {!$in} {
            if {$k eq "MACRO" && [lindex $w 1] eq $name} { set in 1 }
            continue
        }
        if {$k eq "END" && [lindex $w 1] eq $name} { set in 2; break }
        if {$obs} { if {$k eq "END"} { set obs 0 }; continue }
        switch -- $k {
            SIZE { dict set m size [list [lindex $w 1] [lindex $w 3]] }
            SITE { if {$pin eq {}} { dict set m site [lindex $w 1] } }
            OBS  { set obs 1 }
            PIN  { set pin [lindex $w 1]; set layer {}
                   dict set m pins $pin [dict create direction {} use {} shapes {}] }
            DIRECTION - USE {
                if {$pin ne {}} { dict set m pins $pin [string tolower $k] [string tolower [lindex $w 1]] }
            }
            LAYER { set layer [lindex $w 1] }
            RECT - POLYGON {
                if {$pin eq {} || $layer eq {}} continue
                set xy [lmap v [lrange $w 1 end] { if {[string is double -strict $v]} { set v } else continue }]
                if {$k eq "RECT"} { set xy [lrange $xy end-3 end] }
                set xs {}; set ys {}
                foreach {x y} $xy { lappend xs $x; lappend ys $y }
                set sh [dict get $m pins $pin shapes]
                lappend sh [list $layer [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                dict set m pins $pin shapes $sh
            }
            END { if {$pin ne {} && [lindex $w 1] eq $pin} { set pin {}; set layer {} } }
        }
    }
    if {$in != 2} { error "wuscl: the LEF has no complete MACRO $name" }
    if {[llength [dict get $m size]] != 2} { error "wuscl: LEF MACRO $name has no SIZE" }
    return $m
}

# A Liberty file as liberty::load reads it, with the power tables' templates
# (power_lut_template) beside the delay tables' (lu_table_template).
proc wuscl::ds_load {file} {
    set lib [liberty::load $file]
    foreach g [liberty::groups [dict get $lib body] power_lut_template] {
        dict set lib templates [lindex $g 2 0] [lindex $g 3]
    }
    return $lib
}
# The entry of a Liberty table group at the quoted point, in the Liberty's own
# units.  Delay tables index the slew as input_net_transition, power tables as
# input_transition_time: both are the input slew.
proc wuscl::ds_entry {lib tg} {
    set t [liberty::table $lib $tg]
    set pt [quoted_point]
    set pos {}
    foreach k {1 2} {
        if {![dict exists $t var_$k]} continue
        switch -- [dict get $t var_$k] {
            input_net_transition - input_transition_time { set want [dict get $pt slew]; set unit [dict get $lib time] }
            total_output_net_capacitance { set want [dict get $pt load]; set unit [dict get $lib cap] }
            default { error "wuscl: [dict get $lib file]: table variable '[dict get $t var_$k]' is not supported" }
        }
        set hit [lsearch -exact [lmap x [dict get $t index_$k] {expr {abs($x*$unit - $want) <= 1e-6*$want}}] 1]
        if {$hit < 0} { error "wuscl: [dict get $lib file]: [dict get $t type] has no entry at $want" }
        lappend pos $hit
    }
    if {[llength $pos] != 2} { error "wuscl: [dict get $lib file]: [dict get $t type] is no slew x load table" }
    set v [lindex [dict get $t values] {*}$pos]
    if {$v eq {}} { error "wuscl: [dict get $lib file]: [dict get $t type] values are short" }
    return $v
}

# The bias rows: label, the cell attribute of the Liberty it quotes, scale to the label's unit.
proc wuscl::ds_bias_rows {} {
    return {"VBN (mV)" wuscl_vbn 1e3  "VBP (mV)" wuscl_vbp 1e3
            "tail current at rest (nA)" wuscl_itail_measured 1e9  "swing at rest (mV)" wuscl_swing_measured 1e3
            "itail characterized (nA)" wuscl_itail 1e9  "swing characterized (mV)" wuscl_swing 1e3}
}
# The figures of cell NAME in one Liberty, in the order the datasheet prints
# them: list of {label value}, value in the label's unit.  Each label names the
# Liberty entry it quotes (tests/38 reads them back).
proc wuscl::ds_figures {name lib} {
    set cell [lindex [liberty::group [dict get $lib body] cell $name] 3]
    set ns [expr {[dict get $lib time] / 1e-9}]
    set fF [expr {[dict get $lib cap] / 1e-15}]
    set vu [liberty::attr [dict get $lib body] voltage_unit 1V]
    if {![regexp {^\s*1\s*V\s*$} $vu]} { error "wuscl: [dict get $lib file]: voltage_unit '$vu' is not 1V" }
    set aJ [expr {[dict get $lib cap] / 1e-18}]   ;# internal energy: capacitance unit x voltage unit^2
    set nW [expr {[liberty::power_scale [liberty::attr [dict get $lib body] leakage_power_unit]] / 1e-9}]
    set r {}
    foreach {label key scale} [ds_bias_rows] {
        set x [liberty::attr $cell $key]
        if {$x ne {}} { lappend r [list $label [expr {$x * $scale}]] }
    }
    set x [liberty::attr $cell area]
    if {$x ne {}} { lappend r [list "area (um^2)" $x] }
    foreach pg [liberty::groups $cell pin] {
        set pb [lindex $pg 3]
        if {[liberty::attr $pb direction] ne "input"} continue
        set x [liberty::attr $pb capacitance]
        if {$x ne {}} { lappend r [list "input capacitance [lindex $pg 2 0] (fF)" [expr {$x * $fF}]] }
    }
    set x [liberty::attr $cell cell_leakage_power]
    if {$x ne {}} { lappend r [list "static power (nW)" [expr {$x * $nW}]] }
    # per input state (leakage_power with its when)
    foreach lp [liberty::groups $cell leakage_power] {
        set when [liberty::attr [lindex $lp 3] when]
        set x [liberty::attr [lindex $lp 3] value]
        if {$when ne {} && $x ne {}} { lappend r [list "static power when $when (nW)" [expr {$x * $nW}]] }
    }
    foreach pg [liberty::groups $cell pin] {
        set out [lindex $pg 2 0]
        set pb [lindex $pg 3]
        if {[liberty::attr $pb direction] ne "output"} continue
        # a non-unate arc has a group per state of the other inputs: its when in the label
        foreach tm [liberty::groups $pb timing] {
            set rel [liberty::attr [lindex $tm 3] related_pin]
            set when [liberty::attr [lindex $tm 3] when]
            set at [expr {$when ne {} ? " when $when" : ""}]
            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                foreach tg [liberty::groups [lindex $tm 3] $tab] {
                    lappend r [list "$tab $out from $rel$at (ns)" [expr {[ds_entry $lib $tg] * $ns}]]
                }
            }
        }
        foreach ip [liberty::groups $pb internal_power] {
            set rel [liberty::attr [lindex $ip 3] related_pin]
            set when [liberty::attr [lindex $ip 3] when]
            set at [expr {$when ne {} ? " when $when" : ""}]
            foreach tab {rise_power fall_power} {
                foreach tg [liberty::groups [lindex $ip 3] $tab] {
                    lappend r [list "energy per transition: $tab $out from $rel$at (aJ)" [expr {[ds_entry $lib $tg] * $aJ}]]
                }
            }
        }
    }
    return $r
}

# A table of figures per corner: rows in the order the first corner gives them,
# a figure one corner lacks says so.  FIGS: corner -> {label value ...}.
proc wuscl::ds_table {corners figs labels} {
    set t "| figure | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
    foreach label $labels {
        append t "| $label |"
        foreach c $corners {
            # (not through expr's ?: -- it would turn "2.000" back into 2.0)
            if {[dict exists $figs $c $label]} { append t " [ds_num [dict get $figs $c $label]] |" } else { append t " not in Liberty |" }
        }
        append t "\n"
    }
    return $t
}

# --- the text -------------------------------------------------------------------------------

# A datasheet's title, where it comes from, and its picture.
proc wuscl::ds_head {name} {
    set lib [spec lib name]
    set t "# $name\n\n"
    append t "Written by wuscl::datasheet_text (tcl/datasheet.tcl) from cells/$name.tcl, spec/wuscl.spec.tcl,\n"
    append t "the layout's stated operating point (libs.ref/$lib/mag/$name.mag), the LEF\n"
    append t "(libs.ref/$lib/lef/$name.lef) and every Liberty file that ships (libs.ref/$lib/lib).\n"
    append t "Do not edit: regenerate (make views).\n\n"
    append t "!\[$name layout\]($name.png)\n\n"
    append t "The layout as KLayout draws Magic's GDS of $name.mag with the kit's layer properties\n"
    append t "([spec kit name].lyp), every level, pin labels shown.\n\n"
    return $t
}
# The committed LEF of cell NAME.
proc wuscl::ds_leftext {name} {
    set lf [viewfile lef $name]
    if {![file exists $lf]} { error "wuscl: $name has no LEF yet ($lf): run wuscl::views $name" }
    set f [open $lf]; set t [read $f]; close $f
    return $t
}
# The size of cell NAME from its LEF macro (lef_macro); an error unless it is whole sites.
proc wuscl::ds_size_section {name lef} {
    lassign [dict get $lef size] w h
    set site [spec template site]; set sw [spec template site_width]
    set sites [expr {round($w / $sw)}]
    if {abs($sites * $sw - $w) > [spec template grid] / 2.0 || [dict get $lef site] ne $site} {
        error "wuscl: $name LEF: width $w um on site [dict get $lef site] is no whole number of $site sites ($sw um)"
    }
    set t "## Size (LEF)\n\n| quantity | value |\n|---|---|\n"
    append t "| width | [ds_um $w] um = $sites sites ($site, [ds_um $sw] um) |\n"
    append t "| height | [ds_um $h] um (one $site row, [ds_um [spec template height]] um) |\n"
    append t "| area | [ds_num [expr {$w * $h}]] um^2 |\n"
    return $t
}
# The pins of cell NAME: role, LEF direction and use, the devices each reaches, the shapes.
proc wuscl::ds_pin_role {name p} {
    set ins {}; set outs {}
    foreach s [inputs $name] { lappend ins ${s}_P ${s}_N }
    foreach s [outputs $name] { lappend outs ${s}_P ${s}_N }
    if {$p in $ins} { return input }
    if {$p in $outs} { return output }
    if {$p in [spec bias pins]} { return [expr {[kind $name] eq "bias" ? "bias output" : "bias input"}] }
    if {$p in [analog_pins $name]} { return "analog input" }
    return supply
}
proc wuscl::ds_pins_section {name lef} {
    set d [celldef $name]
    set t "\n## Pins\n\n"
    append t "Direction and use as the LEF declares them; the role and the devices each pin reaches from\n"
    append t "cells/$name.tcl.\n\n"
    append t "| pin | role | LEF direction | LEF use | connects to |\n|---|---|---|---|---|\n"
    set conns {}
    foreach {dev role conn} [dict get $d devices] {
        foreach term {d g s b} { dict lappend conns [dict get $conn $term] $dev.$term }
    }
    foreach p [ports $name] {
        set role [ds_pin_role $name $p]
        set c [expr {[dict exists $conns $p] ? [join [dict get $conns $p] {, }] : {-}}]
        if {![dict exists $lef pins $p]} { error "wuscl: $name LEF has no pin $p" }
        append t "| $p | $role | [dict get $lef pins $p direction] | [dict get $lef pins $p use] | $c |\n"
    }
    append t "\nPin shapes (LEF, um, origin at the cell's lower left corner):\n\n"
    append t "| pin | layer | x0 | y0 | x1 | y1 |\n|---|---|---|---|---|---|\n"
    foreach p [ports $name] {
        foreach sh [dict get $lef pins $p shapes] {
            lassign $sh layer x0 y0 x1 y1
            append t "| $p | $layer | [ds_um $x0] | [ds_um $y0] | [ds_um $x1] | [ds_um $y1] |\n"
        }
    }
    return $t
}
# The devices of cell NAME with their kit models and sizes.
proc wuscl::ds_devices_section {name} {
    set d [celldef $name]
    set drive [dict get $d drive]
    set t "\n## Devices\n\n| device | role | model | W (um) | L (um) | nf | d | g | s | b |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {dev role conn} [dict get $d devices] {
        set sz [spec size $drive $role]
        append t "| $dev | $role | [dict get [spec kit devices] $role] | [dict get $sz w] | [dict get $sz l] | [dict get $sz nf] |"
        foreach term {d g s b} { append t " [dict get $conn $term] |" }
        append t "\n"
    }
    return $t
}

proc wuscl::datasheet_text {name {leftext {}}} {
    set d [celldef $name]
    set op [built_op $name]
    set drive [dict get $d drive]
    set vdd [spec template vdd]
    set pt [quoted_point]
    set lib [spec lib name]
    if {$leftext eq {}} { set leftext [ds_leftext $name] }
    set lef [lef_macro $leftext $name]
    if {[kind $name] eq "bias"} { return [bias_datasheet_text $name $lef] }
    set shipped [ds_corners]
    set corners [lmap c $shipped {lindex $c 0}]
    set figs {}; set labels {}
    foreach c $shipped {
        lassign $c corner file
        set fl [ds_figures $name [ds_load $file]]
        dict set figs $corner [concat {*}$fl]
        foreach x $fl { if {[lindex $x 0] ni $labels} { lappend labels [lindex $x 0] } }
    }
    set bias_labels {}; set figure_labels {}
    foreach l $labels {
        if {$l in [lmap {label key scale} [ds_bias_rows] {set label}]} { lappend bias_labels $l } else { lappend figure_labels $l }
    }

    set t [ds_head $name]

    append t "## Function\n\n"
    foreach {o e} [dict get $d logic] { append t "    $o = $e\n" }
    append t "\nSubthreshold source-coupled logic, drive $drive.  Every signal is a differential pair:\n"
    append t "X_P carries X and X_N its complement; logic 1 is X_P = VDD, X_N = VDD - swing, logic 0 the\n"
    append t "reverse.  An input with equal rails has no logic value.\n\n"

    append t [ds_derived $name]

    append t [ds_size_section $name $lef]

    append t [ds_pins_section $name $lef]
    append t "\n## Operating point and range\n\n"
    append t "| quantity | as built | allowed | option of wuscl::cell |\n|---|---|---|---|\n"
    foreach {q label unit} {itail "tail current itail" A swing "differential swing" V} {
        append t "| $label | [eng [dict get $op $q] $unit] | [eng [spec op $q min] $unit] .. [eng [spec op $q max] $unit] | -$q |\n"
    }
    append t "| supply VDD | [eng $vdd V] | - | - |\n"
    append t "| output high / low | [eng $vdd V] / [eng [expr {$vdd - [dict get $op swing]}] V] | - | - |\n\n"
    append t "wuscl::cell refuses -itail and -swing outside the allowed range.  Its ends are where the\n"
    append t "extracted cell, replica-biased, keeps its biases inside the rails and reaches its swing, at\n"
    append t "the corners [join [spec corners ci] {, }] (spec/wuscl.spec.tcl, `spec op`, gives the reason for each end;\n"
    append t "tests/21_op_range.tcl checks them; reports/${name}_operating_point.md lists the points).\n"
    append t "The figures below hold at the point as built: delays and transitions scale as\n"
    append t "C x swing / itail, so another point needs `wuscl::char $name` again.\n"

    append t "\n## How VBN and VBP are made\n\n"
    append t "VBN sets the tail current, VBP the pfet loads and with them the swing.  Both are DC\n"
    append t "voltages, one net each, shared by every cell of a block (the block routes them as nets\n"
    append t "to its ports VBN and VBP); no DC current flows into them, a cell loads them only with\n"
    append t "the input capacitance given below.  The right values move with process and temperature\n"
    append t "(the table below), so they are not fixed voltages but made by a replica bias: a copy\n"
    append t "of the cell (the replica) with its input at logic 1, VBN such that the replica's tail\n"
    append t "carries itail, and VBP such that its low output sits at VDD - swing.  Every cell that\n"
    append t "shares the replica's devices and VDD then carries itail and swings by swing (up to mismatch).\n\n"
    append t "The characterization (wuscl::char) solves exactly this on the extracted cell at each\n"
    append t "corner and states the result in the Liberty (`wuscl_vbn`, `wuscl_vbp`); the tail current\n"
    append t "and swing then measured in the cell at rest are stated beside them (`wuscl_itail_measured`,\n"
    append t "`wuscl_swing_measured`).  Every figure of this datasheet was measured at these biases.\n"
    append t "On chip, the library's bias cell scl_bias makes them (its datasheet: scl_bias.md): a\n"
    append t "reference current itail into its VBN (a cascoded replica of the tail) gives VBN, and an\n"
    append t "amplifier holding a replica's low output at VREF = VDD - swing drives VBP.\n\n"
    append t [ds_table $corners $figs $bias_labels]

    append t "\n## Corners\n\n"
    append t "| corner | Liberty | models | temperature (C) | VDD (V) |\n|---|---|---|---|---|\n"
    foreach c $shipped {
        lassign $c corner file
        set cc [spec corner $corner]
        append t "| $corner | [file tail $file] | [dict get $cc section] | [dict get $cc temp] | [format %.2f [dict get $cc vdd]] |\n"
    }
    set missing [lmap c [spec corners all] { if {$c in $corners} continue; set c }]
    if {[llength $missing]} {
        append t "\nNo Liberty ships for [join $missing {, }]: `make allcorners` writes a corner's Liberty only\n"
        append t "when its replica bias lies inside the rails, and says why not for the others.\n"
    }

    append t "\n## Figures per corner (Liberty)\n\n"
    append t "Each figure is the Liberty entry its row names, at input slew [eng [dict get $pt slew] s] "
    append t "([expr {round(100*[spec char thresholds slew_lower])}]-[expr {round(100*[spec char thresholds slew_upper])}] % of the swing)\n"
    append t "and load [eng [dict get $pt load] F] per output rail where the entry is a table.  Delays run from the\n"
    append t "input crossing (A_P = A_N) to the output crossing (Y_P = Y_N).  An input that is not unate\n"
    append t "(the output follows it in one state of the other inputs and its complement in another) has\n"
    append t "a row per such state, named by the Liberty group's `when` (A_P&!A_N: A at 1).\n\n"
    append t "- Static power is the Liberty's `cell_leakage_power`: VDD times the supply current at rest,\n"
    append t "  the mean over the input states (each state's own row: `leakage_power` with its `when`).  Almost all of that current is the tail current itail,\n"
    append t "  drawn all the time by design: static power = VDD x itail, not leakage.  What the devices\n"
    append t "  truly leak adds little (compare VDD x the tail current at rest, in the bias table).\n"
    append t "- Energy per transition is the Liberty's `internal_power` entry (`rise_power` when the\n"
    append t "  output rises, `fall_power` when it falls): VDD times the supply charge of the edge\n"
    append t "  beyond the static current, split evenly between Y_P and Y_N.  One input edge moves both\n"
    append t "  outputs, so its energy is the sum of the two outputs' entries for that edge.  It is\n"
    append t "  small next to the static energy spent over one delay (static power x delay); an entry\n"
    append t "  below zero means the edge drew a little less than the static current over its window.\n"
    append t "- Input capacitance is the Liberty's `capacitance`: for A_P/A_N the charge of a full\n"
    append t "  edge over the swing, for VBN/VBP the charge of a small step at rest.\n\n"
    append t [ds_table $corners $figs $figure_labels]

    append t [ds_devices_section $name]
    return $t
}

# --- the picture ----------------------------------------------------------------------------

# libs.ref/wuscl/doc/NAME.png
proc wuscl::datasheet_pngfile {name} {
    return [file rootname [viewfile doc $name]].png
}
# Draw the picture of the layout MAG (default the committed .mag) in DIR
# (default build/cells/NAME/doc): Magic writes its GDS (a Magic process of its
# own, so a Magic session calling this keeps its cells), KLayout draws it
# (bin/datasheet_png.py).  Returns the PNG's path; nothing under libs.ref changes.
proc wuscl::datasheet_png {name {mag {}} {dir {}}} {
    variable root
    if {$mag eq {}} { set mag [viewfile mag $name] }
    if {![file exists $mag]} { error "wuscl: $name has no layout yet ($mag): run wuscl::cell $name first" }
    if {$dir eq {}} { set dir [rundir cells $name doc] } else { file mkdir $dir }
    set gds [file join $dir $name.gds]
    set png [file join $dir $name.png]
    file delete -force $gds $png
    if {[file rootname [file tail $mag]] ne $name} { error "wuscl: $mag is no layout of $name (Magic names a cell by its file)" }
    magic_script $dir "wuscl::m_load [list [file normalize $mag]]\nmagic::gds write [list $gds]" gds.log
    if {![file exists $gds]} { error "wuscl: Magic wrote no GDS of $name (see [file join $dir gds.log])" }
    set p [spec datasheet png]
    set cmd [list klayout -b -r [file join $root bin datasheet_png.py] -rd gds=$gds -rd top=$name \
        -rd lyp=[file join [kit] libs.tech klayout tech [spec kit name].lyp] -rd out=$png]
    foreach k {width margin font text_size} { lappend cmd -rd $k=[dict get $p $k] }
    if {[catch {exec {*}$cmd >& [file join $dir klayout.log]}] || ![file exists $png]} {
        error "wuscl: KLayout drew no picture of $name: [slurp [file join $dir klayout.log]]"
    }
    if {[file size $png] >= [dict get $p max_bytes]} {
        error "wuscl: the picture of $name has [file size $png] bytes (spec datasheet png max_bytes [dict get $p max_bytes])"
    }
    return $png
}

# Write the datasheet and its picture; the text is made and the picture drawn
# before either file is replaced.
proc wuscl::datasheet_write {name} {
    set text [datasheet_text $name]
    set png [datasheet_png $name]
    write_atomic [viewfile doc $name] $text
    file rename -force $png [datasheet_pngfile $name]
    return [list [viewfile doc $name] [datasheet_pngfile $name]]
}

# --- functions by swapping rails ---------------------------------------------------

# The kit's names for the functions a cell gives when some of its pairs have
# their rails swapped (an inverted signal costs nothing in differential logic),
# over the input names the cells use.
namespace eval wuscl {
    variable ds_function_names {
        buf {A}  inv {!A}
        and2 {A & B}  nand2 {!(A & B)}  or2 {A | B}  nor2 {!(A | B)}
        xor2 {A ^ B}  xnor2 {!(A ^ B)}
        mux2 {S ? A1 : A0}  mux2i {!(S ? A1 : A0)}
    }
}
# The truth table of EXPR (the cell language's logic: & | ^ ?: ~ !) over INPUTS,
# as a string of 0/1, one per input state in binary order (first input highest).
proc wuscl::ds_truth {expr inputs} {
    set e [string map {~ !} $expr]
    set bits {}
    set n [llength $inputs]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set v $e
        set i 0
        foreach s $inputs {
            set x [expr {($k >> ($n - 1 - $i)) & 1}]
            regsub -all "\\m$s\\M" $v $x v
            incr i
        }
        append bits [expr "($v) ? 1 : 0"]
    }
    return $bits
}
# Markdown: every kit function (other than the cell's own) that the cell gives
# with some of its pairs' rails swapped, and which pairs.  One output only.
proc wuscl::ds_derived {name} {
    variable ds_function_names
    set d [celldef $name]
    set ins [dict get $d inputs]
    set outs [dict get $d outputs]
    if {[llength $outs] != 1} { return "" }
    set out [lindex $outs 0]
    set own [ds_truth [dict get [dict get $d logic] $out] $ins]
    set n [llength $ins]
    set rows {}
    set seen [list $own]
    # fewest swaps first: bit i of m (i < n) swaps input i; bit n swaps the output
    set masks {}
    for {set m 0} {$m < (1 << ($n + 1))} {incr m} {
        lappend masks [list [llength [regexp -all -inline 1 [format %b $m]]] $m]
    }
    foreach pm [lsort -integer -index 0 [lsort -integer -index 1 $masks]] {
        set m [lindex $pm 1]
        set swapped {}
        set e [dict get [dict get $d logic] $out]
        set i 0
        foreach s $ins {
            if {($m >> $i) & 1} { regsub -all "\\m$s\\M" $e "(!$s)" e; lappend swapped $s }
            incr i
        }
        if {($m >> $n) & 1} { set e "!($e)"; lappend swapped $out }
        set tt [ds_truth $e $ins]
        if {$tt in $seen} continue
        foreach {fname fexpr} $ds_function_names {
            set fins [lsort -unique [regexp -all -inline {[A-Z][A-Z0-9]*} $fexpr]]
            if {$fins ne [lsort $ins]} continue
            if {[ds_truth $fexpr $ins] ne $tt} continue
            lappend seen $tt
            # a | inside a table cell is written \| (Markdown)
            lappend rows "| $fname | $out = [string map {| \\|} $fexpr] | [join [lmap s $swapped {format "%s_P/%s_N" $s $s}] {, }] |"
            break
        }
    }
    if {$rows eq {}} { return "" }
    set t "## Functions by swapping rails\n\n"
    append t "Swapping the two rails of a pair inverts that signal at no cost (no device, no delay:\n"
    append t "connect the net meant for X_P to the pin X_N and the other way round).  These kit\n"
    append t "functions come from $name so:\n\n| function | logic | pairs with their rails swapped |\n|---|---|---|\n"
    append t "[join $rows \n]\n\n"
    return $t
}


# --- a bias cell (kind bias: scl_bias) ------------------------------------------------------

# The figures of bias cell NAME in one Liberty (tcl/char_bias.tcl writes them):
# list of {label value}, value in the label's unit.
proc wuscl::ds_bias_cell_rows {} {
    return {"VBN (mV)" wuscl_vbn 1e3  "VBP (mV)" wuscl_vbp 1e3
            "current drawn, IREF included (nA)" wuscl_ibias 1e9
            "a load's tail current (nA)" wuscl_itail_measured 1e9  "a load's swing (mV)" wuscl_swing_measured 1e3
            "IREF = itail (nA)" wuscl_itail 1e9  "swing = VDD - VREF (mV)" wuscl_swing 1e3}
}
proc wuscl::ds_bias_cell_figures {name lib} {
    set cell [lindex [liberty::group [dict get $lib body] cell $name] 3]
    set nW [expr {[liberty::power_scale [liberty::attr [dict get $lib body] leakage_power_unit]] / 1e-9}]
    set r {}
    foreach {label key scale} [ds_bias_cell_rows] {
        set x [liberty::attr $cell $key]
        if {$x eq {}} { error "wuscl: [dict get $lib file]: $name has no $key" }
        lappend r [list $label [expr {$x * $scale}]]
    }
    lappend r [list "current drawn / itail" [expr {[liberty::attr $cell wuscl_ibias] / [liberty::attr $cell wuscl_itail]}]]
    foreach {label key} {"area (um^2)" area} {
        set x [liberty::attr $cell $key]
        if {$x ne {}} { lappend r [list $label $x] }
    }
    set x [liberty::attr $cell cell_leakage_power]
    if {$x ne {}} { lappend r [list "static power (nW)" [expr {$x * $nW}]] }
    return $r
}

# The datasheet of bias cell NAME (LEF: its macro, lef_macro).
# The least and greatest VBP pin capacitance (F) of the logic cells in the Liberty of each
# CI corner: the figure each VBP pg_pin states in its comment (tcl/char_liberty.tcl writes
# it: the charge of a small step at rest), in capacitive_load_unit.
proc wuscl::ds_vbp_pin_caps {} {
    set caps {}
    foreach c [spec corners ci] {
        set file [viewfile lib [libname $c]]
        if {![file exists $file]} { error "wuscl: no Liberty $file (make char)" }
        set f [open $file]; set text [read $f]; close $f
        set cell ""; set in 0; set found {}
        foreach line [split $text \n] {
            if {[regexp {^    cell \("?(\w+)"?\)} $line -> cell]} { set in 0; continue }
            if {[regexp {pg_pin \("?VBP"?\)} $line]} { set in 1; continue }
            if {$in && [regexp {^\s*([-+0-9.eE]+) \(capacitive_load_unit\)} $line -> cap]} { dict set found $cell $cap }
            if {$in && [string match "*\}*" $line]} { set in 0 }
        }
        foreach n [logicnames] {
            if {![dict exists $found $n]} { error "wuscl: $file states no VBP pin capacitance of $n" }
            lappend caps [expr {[dict get $found $n] * [spec lib cap_unit]}]
        }
    }
    return [list [tcl::mathfunc::min {*}$caps] [tcl::mathfunc::max {*}$caps]]
}
# Where a bias cell's DC test holds, judged from the text of its report (tests/sim/bias.tcl
# writes it: reports/NAME_dc.md by make sim at the CI corners, reports/NAME_dc_corners.md by
# make allcorners at every corner).  The datasheet states what the report shows, never what
# the spec meant to run: a corner the report does not hold is said to fail.
# Returns dict corner -> N -> {ok 0|1 rows R tail {lo hi} swing {lo hi} vbn {lo hi} vbp {lo hi}}
# (percent and mV as printed, over every point of every run with N loads); a corner or run
# the report says was not simulated gets N "-" with ok 0.
proc wuscl::ds_bias_dc_verdict {text} {
    set r {}; set corner {}
    foreach line [split $text \n] {
        if {[regexp {^## (\S+)$} $line -> corner]} {
            if {$corner ni [spec corners all]} { error "wuscl: bias DC report: $corner is no spec corner" }
            dict set r $corner {}
            continue
        }
        if {$corner eq ""} continue
        if {[string match "not simulated:*" $line] || [string match "| * | - | not simulated:*" $line]} {
            dict set r $corner - [dict create ok 0 rows 0]
            continue
        }
        set f [lmap x [split [string trim $line |] |] {string trim $x}]
        if {[llength $f] != 11 || ![string is integer -strict [lindex $f 1]]} continue
        lassign $f tag n sw iref vbn vbp tmin tmax smin smax ib
        set row [dict create tail [list $tmin $tmax] swing [list $smin $smax] vbn [list $vbn $vbn] vbp [list $vbp $vbp]]
        set vdd [dict get [spec corner $corner] vdd]
        set e [expr {[dict exists $r $corner $n] ? [dict get $r $corner $n] : [dict merge $row {ok 1 rows 0}]}]
        dict incr e rows
        dict for {q range} $row {
            if {[ds_bias_dc_outside $q {*}$range $vdd]} { dict set e ok 0 }
            lassign [dict get $e $q] a b
            dict set e $q [list [expr {min($a, [lindex $range 0])}] [expr {max($b, [lindex $range 1])}]]
        }
        dict set r $corner $n $e
    }
    if {![dict size $r]} { error "wuscl: bias DC report: no corner in it" }
    dict for {c runs} $r {
        if {![dict size $runs]} { error "wuscl: bias DC report: corner $c has no row" }
    }
    return $r
}
# Whether a printed range LO..HI of one of the report's figures Q may lie outside the DC
# test's gate (tests/sim/bias.tcl bias_dc_errors) at a corner of VDD volts: tail and swing
# (percent, two decimals) within bias_dc itail_tol and sim swing_tol, VBN and VBP (mV, one
# decimal) strictly inside the rails.  A printed figure holds only when every value that
# prints as it does holds: -5.00 % may be -5.004 %, and is not counted as inside 5 %.
proc wuscl::ds_bias_dc_outside {q lo hi vdd} {
    switch $q {
        tail    { set lim [expr {100.0 * [dict get [spec bias_dc] itail_tol]}] }
        swing   { set lim [expr {100.0 * [spec sim swing_tol rel]}] }
        vbn - vbp { return [expr {$lo - 0.05 <= 0 || $hi + 0.05 >= 1000.0 * $vdd}] }
        default { error "wuscl: bias DC report: no figure $q" }
    }
    return [expr {max(abs($lo), abs($hi)) + 0.005 > $lim}]
}
# The verdict of one corner of ds_bias_dc_verdict (VDD: the corner's, V): {held fails} with
# held the largest N whose runs all hold (with every smaller N holding too), 0 if none; and
# what fails, each figure outside its gate over the corner's rows with its range.
proc wuscl::ds_bias_dc_corner {runs vdd} {
    set held 0
    foreach n [lsort -integer [lmap k [dict keys $runs] { if {$k eq "-"} continue; set k }]] {
        if {![dict get $runs $n ok]} break
        set held $n
    }
    set fails {}
    if {[dict exists $runs -]} { set held 0; lappend fails "a run not simulated" }
    foreach q {tail swing vbn vbp} {
        set xs {}
        dict for {n e} $runs { if {$n ne "-"} { lappend xs {*}[dict get $e $q] } }
        if {![llength $xs]} continue
        set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
        if {![ds_bias_dc_outside $q $lo $hi $vdd]} continue
        if {$q in {tail swing}} {
            lappend fails "$q [format %+.2f $lo]..[format %+.2f $hi] %"
        } else {
            lappend fails "[string toupper $q] [format %.1f $lo]..[format %.1f $hi] mV against rails of 0..[format %.0f [expr {1000.0 * $vdd}]] mV"
        }
    }
    return [list $held $fails]
}
# The sentences of a bias cell's datasheet on where its DC test holds (both reports).
proc wuscl::ds_bias_dc_text {name} {
    set dc [spec bias_dc]
    set out {}
    foreach {mode file how} [list ci reports/${name}_dc.md "make sim, in CI" all reports/${name}_dc_corners.md "make allcorners, outside CI"] {
        set path [file join $::wuscl::root $file]
        if {![file exists $path]} { error "wuscl: no $file: the datasheet states where the DC test holds from it" }
        set fh [open $path]; set text [read $fh]; close $fh
        set v [ds_bias_dc_verdict $text]
        set ns [lsort -integer -unique [concat {*}[lmap c [dict keys $v] {
            lmap k [dict keys [dict get $v $c]] { if {$k eq "-"} continue; set k } }]]]
        set holds {}; set fails {}
        dict for {c runs} $v {
            lassign [ds_bias_dc_corner $runs [dict get [spec corner $c] vdd]] held why
            if {$held == [lindex $ns end]} { lappend holds $c } else { lappend fails [list $c $held $why] }
        }
        dict set out $mode [dict create file $file how $how ns $ns corners [dict keys $v] holds $holds fails $fails]
    }
    set t "- **How many cells:** the DC test after extraction (tests/23_bias_dc.tcl) requires every load's\n"
    append t "  tail within [expr {100*[dict get $dc itail_tol]}] % of itail and its swing within [expr {100*[spec sim swing_tol rel]}] % of the stated swing, at every\n"
    append t "  point of the op range.  Where it holds, by its reports:\n"
    foreach mode {ci all} {
        set m [dict get $out $mode]
        append t "  - [dict get $m file] ([dict get $m how]), N = [join [dict get $m ns] {, }] loads at [join [dict get $m corners] {, }]:"
        if {[llength [dict get $m holds]]} {
            append t " **holds at [join [dict get $m holds] {, }]**"
        } else { append t " **holds at no corner**" }
        if {[llength [dict get $m fails]]} {
            append t "; **fails at [join [lmap f [dict get $m fails] {lindex $f 0}] {, }]**, by:\n"
            foreach f [dict get $m fails] {
                lassign $f c held why
                append t "    - $c: [join $why {, }] ([expr {$held ? "it holds up to N = $held" : "already with N = [lindex [dict get $m ns] 0]"}])\n"
            }
        } else { append t ".\n" }
    }
    set all [dict get $out all]
    set big [lindex [dict get $all ns] end]
    append t "  The models give the gates no leakage, so DC does not limit N where the test holds.  The VBP\n"
    append t "  loop's settling and a bump's recovery do: reports/${name}_loop.md.\n"
    if {[llength [dict get $all holds]]} {
        append t "  **Largest block one instance biases: $big cells, at [join [dict get $all holds] {, }] only**, the most the DC test\n"
        append t "  holds there"
    } else {
        append t "  **No block size is held at any corner**"
    }
    if {[llength [dict get $all fails]]} {
        append t "; at [join [lmap f [dict get $all fails] {lindex $f 0}] {, }] the DC test does not hold (tests/unmet.tsv, rows `bias dc`)"
    }
    append t ".  The loop is shown settling with [join [dict get [spec bias_loop] loads] { and }] loads\n"
    append t "  within spec bias_loop's gates (start-up, an IREF step, a neighbour's bump).\n"
    return $t
}
proc wuscl::bias_datasheet_text {name lef} {
    set d [celldef $name]
    set op [built_op $name]
    set vdd [spec template vdd]
    set lib [spec lib name]
    set load [dict get [spec char bias_cell] load]
    set shipped [ds_corners]
    set corners [lmap c $shipped {lindex $c 0}]
    set figs {}; set labels {}
    foreach c $shipped {
        lassign $c corner file
        set l [ds_load $file]
        if {![llength [liberty::group [dict get $l body] cell $name]]} continue
        set fl [ds_bias_cell_figures $name $l]
        dict set figs $corner [concat {*}$fl]
        foreach x $fl { if {[lindex $x 0] ni $labels} { lappend labels [lindex $x 0] } }
    }
    set corners [lmap c $corners { if {![dict exists $figs $c]} continue; set c }]
    lassign [dict get $lef size] w h
    set t [ds_head $name]

    append t "## Function\n\n"
    append t "A replica bias: it makes VBN and VBP, the two bias nets every drive-1 cell of a block\n"
    append t "shares, so that each cell's tail carries itail and its low output sits at VDD - swing.\n"
    append t "It has no logic.  One instance serves a block: its VBN and VBP pins drive the block's\n"
    append t "VBN and VBP nets.\n\n"
    append t "- **VBN from IREF.**  The reference current enters the pin VBN itself (no separate IREF\n"
    append t "  pin: the reference and the net it sets are one node).  Inside, it flows down a replica\n"
    append t "  of a stacked cell's conducting path, an upper and a lower device kept on (gates at VPWR)\n"
    append t "  over a tail whose gate is VBN: a cascoded diode, so its tail sits at the drain-source\n"
    append t "  voltage a cell's tail sits at and every tail on VBN carries what this one carries.\n"
    append t "  The ratio is one to one: **itail = IREF**.\n"
    append t "- **VBP from VREF.**  A second replica path under a pfet load (gate VBP) carries the same\n"
    append t "  current into REP, a copy of a cell's low output.  A five-device amplifier (an nfet_01v8_lvt\n"
    append t "  pair on a long-L tail biased from VBN, a pfet_01v8 mirror) drives VBP until REP sits at\n"
    append t "  VREF.  The user supplies **VREF = VDD - swing** (an analog input: a gate, it draws no\n"
    append t "  current; a divider or a reference of the user's choice).  A pin was chosen over a ratio\n"
    append t "  of VDD or a device drop because the swing is a design choice of the block (spec op swing)\n"
    append t "  and a pin costs no current; a ratio of VDD would cost a divider's current, far above nA.\n"
    append t "- Devices: the kit devices of the logic cells only (nfet_01v8_lvt, nfet_01v8 at long L,\n"
    append t "  pfet_01v8); nothing else is needed.\n\n"

    append t "## How to use it\n\n"
    append t "- **IREF:** a current source of the wanted itail from VPWR into VBN, inside the range\n"
    append t "  [eng [spec op itail min] A] .. [eng [spec op itail max] A] (spec op itail).  The cells it biases then carry IREF each.\n"
    append t "- **VREF:** VDD - swing, the swing inside [eng [spec op swing min] V] .. [eng [spec op swing max] V] (spec op swing).\n"
    append t "- **Characterized at:** itail [eng [dict get $op itail] A], swing [eng [dict get $op swing] V] (as built:\n"
    append t "  `wuscl::cell $name -itail I -swing V` states the point; the figures below hold there).\n"
    append t "- **Static current:** the row `current drawn` below: IREF itself, the second replica\n"
    append t "  path (itail) and the amplifier's tail; compare a drive-1 cell, which draws itail.\n"
    append t [ds_bias_dc_text $name]
    set cmin [dict get [spec bias_loop] vbp_cmin]
    lassign [ds_vbp_pin_caps] cv_lo cv_hi
    append t "- **Compensation (required):** VBP's total capacitance must be at least [eng $cmin F]: the\n"
    append t "  VBP pin capacitance of the cells it biases (each logic cell's Liberty at [join [spec corners ci] {, }],\n"
    append t "  [format %.2f [expr {$cv_lo / 1e-15}]]-[format %.2f [expr {$cv_hi / 1e-15}]] fF: at least [expr {int(ceil($cmin / $cv_hi))}] drive-1 cells reach it), its routing and, in a smaller block, an added\n"
    append t "  capacitor from VBP to VPWR.  With one cell alone and nothing added the loop oscillates\n"
    append t "  (the amplifier, its replica and its mirror are three slow poles; VBP's capacitance makes\n"
    append t "  VBP the dominant one).  The cell itself holds none: [eng $cmin F] of gate would make it longer\n"
    append t "  than the room between a row's taps (spec bias_loop gives the estimate).\n\n"

    append t [ds_size_section $name $lef]
    append t [ds_pins_section $name $lef]

    append t "\n## Figures per corner (Liberty)\n\n"
    append t "The Liberty's cell attributes of $name (tcl/char_bias.tcl): ngspice on the extraction at\n"
    append t "the built point, IREF from the supply into VBN, VREF at VDD - swing, one extracted $load\n"
    append t "biased by it (its inputs at rest in the replica state).  Static power: VDD times the\n"
    append t "current drawn (IREF included).\n\n"
    append t [ds_table $corners $figs $labels]

    append t "\n## Corners\n\n"
    append t "| corner | Liberty | models | temperature (C) | VDD (V) |\n|---|---|---|---|---|\n"
    foreach c $shipped {
        lassign $c corner file
        if {$corner ni $corners} continue
        set cc [spec corner $corner]
        append t "| $corner | [file tail $file] | [dict get $cc section] | [dict get $cc temp] | [format %.2f [dict get $cc vdd]] |\n"
    }
    append t [ds_devices_section $name]
    return $t
}
