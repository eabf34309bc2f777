# views.tcl -- the views of a cell, each written from the cell's definition and
# the spec: CDL (schematic, from the hand-written device list, not from layout),
# LEF (from the generated layout), Verilog with specify, datasheet and its picture.

# Port order of every SCL cell: differential inputs, differential outputs, bias,
# then the kit's supply order.
proc wuscl::ports {name} {
    set d [celldef $name]
    set p {}
    foreach s [inputs $name]  { lappend p ${s}_P ${s}_N }
    foreach s [outputs $name] { lappend p ${s}_P ${s}_N }
    return [concat $p [analog_pins $name] [spec bias pins] {VGND VNB VPB VPWR}]
}
# A cell's kind: logic (the default: differential inputs and outputs, a logic
# function) or bias (scl_bias: analog pins, and the bias pins are its outputs).
proc wuscl::kind {name} {
    set d [celldef $name]
    return [expr {[dict exists $d kind] ? [dict get $d kind] : "logic"}]
}
proc wuscl::inputs {name}  { set d [celldef $name]; expr {[dict exists $d inputs] ? [dict get $d inputs] : {}} }
proc wuscl::outputs {name} { set d [celldef $name]; expr {[dict exists $d outputs] ? [dict get $d outputs] : {}} }
proc wuscl::analog_pins {name} { set d [celldef $name]; expr {[dict exists $d analog] ? [dict get $d analog] : {}} }
# The logic cells (every cell that has a logic function), in name order.
proc wuscl::logicnames {} { lmap n [cellnames] { if {[kind $n] ne "logic"} continue; set n } }
# input or output, as the layout's port and the LEF state it: a logic cell's
# outputs and a bias cell's bias pins drive; everything else is driven.
proc wuscl::port_direction {name net} {
    if {$net in [spec bias pins]} { return [expr {[kind $name] eq "bias" ? "output" : "input"}] }
    if {[string match *_P $net] || [string match *_N $net]} {
        if {[string range $net 0 end-2] in [outputs $name]} { return output }
    }
    return input
}

# The schematic: one line per device, sizes from the spec by role.
proc wuscl::cdl_text {name} {
    set d [celldef $name]
    set drive [dict get $d drive]
    set what [expr {[kind $name] eq "bias" ? "replica-bias cell" : "STSCL cell"}]
    set t "* $name -- wuscl $what (written from cells/$name.tcl and the spec)\n"
    append t ".subckt $name [join [ports $name] { }]\n"
    foreach {dev role conn} [dict get $d devices] {
        set sz [spec size $drive $role]
        set model [dict get [spec kit devices] $role]
        append t [format "X%s %s %s %s %s %s w=%s l=%s\n" $dev \
            [dict get $conn d] [dict get $conn g] [dict get $conn s] [dict get $conn b] \
            $model [dict get $sz w] [dict get $sz l]]
    }
    append t ".ends $name\n"
    return $t
}

# LEF of the built layout in the kit's own form (as sky130_fd_sc_hd.lef has it):
#   - a signal pin is the whole shape of its net on the net's top layer: li1 for a
#     logic net that stays on li1, met1 for one tied on met1 (scl_xor2_1's A_P and
#     A_N: their gate pads alternate along one strip), the met2 segment for the bias
#     pins.  `lef write -toplayer` does that; every lower layer of the net (li1
#     pads, contact landings, the bias pins' via) is OBS, so the router reaches the
#     pin on its top layer and never drops its own contact beside the cell's.  The
#     kit's LEF is built so: no signal pin of it holds li1 and met1 together, and a
#     pin tied on met1 (fa_1 A, labelled on li1 as ours are) is met1 only with its
#     li1 pads in OBS.  The label stays on li1 (spec template pin_layer).
#   - the supply pins on the rails (a power/ground port labelled on metal) are met1
#     only with SHAPE ABUTMENT: the li1 rail under them is OBS, at its full height
#     (-toplayer again), and the shape is set on the port before writing.
#   - the bias pins are USE ANALOG (spec bias lef_use): a DC bias, no logic value;
#     OpenROAD routes the net like any signal net (tests/36_tools_openroad.tcl).
#   - no NOWIREEXTENSIONATPIN line: LEF 5.6 made it obsolete and OpenROAD warns.
# The port flags are set for the LEF only and put back; the .mag is not written.  Runs in Magic.
proc wuscl::lef_text {name} {
    set mag [viewfile mag $name]
    if {![file exists $mag]} { error "wuscl: $name has no layout yet ($mag): run wuscl::cell $name first" }
    set dir [rundir cells $name lef]
    set out [file join $dir $name.lef]
    file delete -force $out
    lay::forget $name
    lay::mg load $mag
    # `port NAME ...` finds its label only with the cell selected; it fails silently
    # otherwise, so each flag is read back
    lay::mg select top cell
    set restore {}
    foreach {port layer use} [lef_ports $mag] {
        set want {}
        if {$use in {power ground} && [string match metal* $layer]} { dict set want shape abutment }
        if {$port in [concat [spec bias pins] [analog_pins $name]]} { dict set want use [spec bias lef_use] }
        dict for {k v} $want {
            lappend restore $port $k [port $port $k]
            lay::mg port $port $k $v
            if {[port $port $k] ne $v} { error "wuscl: views $name: Magic did not set port $port $k $v" }
        }
    }
    lay::mg lef write $out -toplayer
    # the loaded layout keeps the flags it was built with
    foreach {port k v} $restore { lay::mg port $port $k $v }
    lay::mg select clear
    set f [open $out]; set text [read $f]; close $f
    regsub -all -line {^\s*NOWIREEXTENSIONATPIN\s.*\n} $text {} text
    return $text
}

# The ports of a .mag as {name label-layer use ...}, from its flabel/port lines.
proc wuscl::lef_ports {mag} {
    set f [open $mag]; set t [read $f]; close $f
    set r {}
    foreach {- layer name use} [regexp -all -inline {\nflabel (\S+) [^\n]* (\S+)\nport \d+ \S+ (\S+)} $t] {
        lappend r $name $layer $use
    }
    return $r
}

# wuscl::views NAME: CDL, LEF, Verilog with specify, datasheet.  Every text
# is made first; only then are the files replaced, each in one rename.
proc wuscl::views {name args} {
    kit
    celldef $name
    options $args {}
    if {[info commands ::magic::gencell] eq ""} {
        error "wuscl::views runs inside Magic (the LEF is Magic's)"
    }
    set texts [dict create cdl [cdl_text $name] lef [lef_text $name]]
    foreach {view proc} {verilog verilog_text} {
        if {[info commands ::wuscl::$proc] ne ""} { dict set texts $view [$proc $name] }
    }
    # the datasheet quotes the LEF made just now; its picture is drawn in build/ first
    dict set texts doc [datasheet_text $name [dict get $texts lef]]
    set png [datasheet_png $name]
    dict for {view text} $texts { write_atomic [viewfile $view $name] $text }
    file rename -force $png [datasheet_pngfile $name]
    return [concat [dict keys $texts] png]
}
