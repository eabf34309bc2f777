# tests/xcheck/hd.tcl -- single-ended bench for the kit comparison cell
# (spec xcheck hd_cell, extracted by tests/xcheck/hd_extract.tcl into build/xcheck/hd/).
#
#   xcheck::hd_resim CORNER  -> dict {delay_rise delay_fall tr_rise tr_fall
#                                     e_rise e_fall p_static_0 p_static_1 ...}
# The conventional CMOS measures (the kit cell swings rail to rail): delay from
# input to output at `se delay` x VDD, output transition `se lower`-`se upper` x VDD,
# input slew likewise 20-80 % of VDD.  rise/fall name the output edge.  Two copies
# in one transient, each from its DC state: copy r sees A rise, copy f sees A fall.
# Energy = VDD x supply (VPWR+VPB) charge beyond the DC current over the window;
# static power = VDD x supply current at DC in each input state, at the spec's gmin.

namespace eval xcheck {}

proc xcheck::hd_netlist {} {
    set cell [wuscl::spec xcheck hd_cell]
    set f [file join $wuscl::root build xcheck hd $cell.pex.spice]
    if {![file exists $f]} { error "xcheck: no extraction of $cell at $f (run tests/xcheck/hd_extract.tcl in Magic: make xcheck-hd)" }
    return $f
}

# Ports of the .subckt line of a netlist, in order.
proc xcheck::subckt_ports {file cell} {
    set fh [open $file]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $text -> pl]} {
        error "xcheck: $file has no .subckt $cell"
    }
    set p {}
    foreach w $pl { if {[string first = $w] < 0} { lappend p $w } }
    return $p
}

proc xcheck::hd_deck {corner netlist} {
    set cell [wuscl::spec xcheck hd_cell]
    set cmp [wuscl::spec xcheck compare]
    set se [dict get $cmp se]
    set pins [dict get $cmp hd_pins]
    set in [dict get $pins in]; set out [dict get $pins out]
    set c [wuscl::spec corner $corner]
    set vdd [dict get $c vdd]
    set t [wuscl::spec xcheck tran]
    set ramp [expr {[dict get $cmp slew] / ([dict get $se upper] - [dict get $se lower])}]
    set t1 [expr {[dict get $t lead] * $ramp}]
    set tend [expr {$t1 + $ramp + [dict get $cmp hd_window]}]
    set tstep [expr {$tend / [dict get $t points]}]
    set tstop [expr {$tend + 10 * $tstep}]
    set ports [subckt_ports $netlist $cell]
    foreach p [list $in $out VPWR VPB VGND VNB] {
        if {$p ni $ports} { error "xcheck: $cell has no port $p (ports: $ports)" }
    }
    set T "* xcheck: $cell at $corner, single-ended (tests/xcheck/hd.tcl)\n"
    append T ".lib \"[wuscl::kitfile models]\" [dict get $c section]\n.temp [dict get $c temp]\n"
    append T ".option gmin=[wuscl::spec char gmin] [dict get $t options]\n.include \"$netlist\"\n"
    foreach {id a0 a1} [list r 0 $vdd f $vdd 0] {
        set n {}
        foreach p $ports { lappend n [string tolower $p]_$id }
        append T "X$id [join $n { }] $cell\n"
        append T "Vvpwr_$id vpwr_$id 0 $vdd\nVvpb_$id vpb_$id 0 $vdd\nVvgnd_$id vgnd_$id 0 0\nVvnb_$id vnb_$id 0 0\n"
        append T [format "Vin_%s %s_%s 0 PWL(0 %.6g %.6g %.6g %.6g %.6g)\n" $id [string tolower $in] $id $a0 $t1 $a0 [expr {$t1+$ramp}] $a1]
        append T "Cload_$id [string tolower $out]_$id 0 [dict get $cmp load]\n"
    }
    set i [string tolower $in]; set o [string tolower $out]
    set vd [expr {[dict get $se delay] * $vdd}]
    set vl [expr {[dict get $se lower] * $vdd}]; set vu [expr {[dict get $se upper] * $vdd}]
    append T ".control\nset noaskquit\nop\n"
    foreach id {r f} {
        append T "let xis_$id = -(i(Vvpwr_$id)+i(Vvpb_$id))\necho XR isup_$id \$&xis_$id\n"
    }
    set tmax [dict get $t tmax]
    if {$tmax ne "auto"} { set tmax [expr {$tmax * $tend}] } else { set tmax {} }
    append T "tran $tstep $tstop 0 $tmax\n"
    foreach id {r f} {
        append T "let isup_$id = -(i(Vvpwr_$id)+i(Vvpb_$id))\nlet iex_$id = isup_$id - isup_$id\[0\]\n"
        set ms {}
        lappend ms "slew_in_$id trig v(${i}_$id) val=$vl td=0 cross=1 targ v(${i}_$id) val=$vu td=0 cross=1"
        lappend ms "d_$id trig v(${i}_$id) val=$vd td=0 cross=1 targ v(${o}_$id) val=$vd td=0 cross=1"
        lappend ms "tr_$id trig v(${o}_$id) val=$vl td=0 cross=1 targ v(${o}_$id) val=$vu td=0 cross=1"
        lappend ms "v_end_$id find v(${o}_$id) at=$tend"
        lappend ms "q_sup_$id integ iex_$id from=0 to=$tend"
        foreach m $ms {
            set name [lindex $m 0]
            append T "meas tran $m\necho XR $name \$&$name\n"
        }
    }
    append T "quit\n.endc\n.end\n"
    return $T
}

proc xcheck::hd_resim {corner} {
    wuscl::kit
    set net [hd_netlist]
    set cell [wuscl::spec xcheck hd_cell]
    set m [ngspice [wuscl::rundir xcheck hd $corner] $cell [hd_deck $corner $net]]
    set vdd [dict get [wuscl::spec corner $corner] vdd]
    set cmp [wuscl::spec xcheck compare]
    # copy r: A rises, so the buffer's output rises
    return [dict create cell $cell corner $corner vdd $vdd netlist $net \
        slew [dict get $cmp slew] load [dict get $cmp load] \
        slew_in_r [dict get $m slew_in_r] slew_in_f [dict get $m slew_in_f] \
        delay_rise [dict get $m d_r] delay_fall [dict get $m d_f] \
        tr_rise [dict get $m tr_r] tr_fall [dict get $m tr_f] \
        v_end_rise [dict get $m v_end_r] v_end_fall [dict get $m v_end_f] \
        e_rise [expr {$vdd * [dict get $m q_sup_r]}] e_fall [expr {$vdd * [dict get $m q_sup_f]}] \
        p_static_0 [expr {$vdd * [dict get $m isup_r]}] p_static_1 [expr {$vdd * [dict get $m isup_f]}]]
}
