# block/spice.tcl -- the block's reported timing against SPICE of the routed block:
#     tclsh block/spice.tcl            (make block's spice step, after sta and before summary)
# Not through the Liberty: the cells are their extracted transistor netlists
# (build/cells/CELL/CELL.pex.spice, make cells), wired as the committed Verilog wires
# them, each net carrying the capacitance that block/pnr.tcl extracted for it (the
# SPEF of the corner's RC rules, the one STA reads: ground and coupling capacitance,
# the coupling between two nets as a capacitor between them).  Each net's wire
# resistance (at most ~135 ohm summed over a net against a few fF: RC < 1 ps beside
# delays of 100s of ns) is left out: a net is one node.
# For each row of the report's slowest-path table (wuscl::block::slowest on
# build/block/sta_paths.tsv) the row's path as STA reports it (sta_<corner>.rpt) is
# sensitized on its own (wuscl::block::sensitize, from the Verilog and each cell's
# logic): every cell on the path passes the edge on and no other input of it moves
# where the cell's logic would see it; the launching input ramps as the SDC says
# (input transition, 20-80 % of the swing) up and, a half later, down, and the output
# pair's crossing is timed from the input pair's.  VBN and VBP: solved on a replica of
# the block's first cell by DC sweeps (its tail at the cells' op itail, its low output
# at VDD - swing); the block's own tails and low output at that bias are recorded.
# STA on the same path and the same edges (find_timing_paths -through every instance
# of the path, from the launching input's edge to the output edge the logic gives): an
# STA path whose internal edges no input vector produces (an xor2 side input that
# would have to move with the path) is timed at the edges the block can produce.
# Writes build/block/spice/ (decks, logs, sta script) and build/block/spice_paths.tsv:
#   corner output from instances vector launch end sim_end sim_ns sta_ns
#   other_sim_end other_sim_ns other_sta_ns vbn vbp itail vlow
# (launch, end: up or down, the pairs' differential direction, end by the logic,
# sim_end as SPICE went; other_*: the opposite launch; itail, vlow: the block's).
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl
source [file join [file dirname [info script]] block.tcl]

set top [wuscl::block::name]
set out [wuscl::block::dir]
set dir [wuscl::rundir block spice]
file delete [file join $out spice_paths.tsv]
set route [wuscl::block::result [file join $out route.txt]]
set vfile [file join $wuscl::block::here $top.v]
set nl [wuscl::block::verilog_netlist [wuscl::block::slurp $vfile]]
set rows [wuscl::block::path_rows [wuscl::block::slurp [file join $out sta_paths.tsv]]]
set slowest [wuscl::block::slowest $rows]
set sp [wuscl::spec block spice]
set th [wuscl::spec char thresholds]
set sdc [wuscl::spec block sdc]

# the cells' operating point (all built at one)
set op {}
foreach c [wuscl::block::cells] {
    set o [wuscl::built_op $c]
    if {$op ne {} && $o ne $op} { error "wuscl: block: cells built at different operating points ($op, $c $o)" }
    set op $o
}
set itail [dict get $op itail]
set swing [dict get $op swing]

# --- the paths: STA's, sensitized ---------------------------------------------------------
set todo {}
dict for {key v} $slowest {
    lassign $key corner to
    lassign $v from arr slk n
    set rpt [wuscl::block::slurp [file join $out sta_$corner.rpt]]
    set path [wuscl::block::report_path $rpt $from $to max]
    set s [wuscl::block::sensitize $nl $path]
    dict set todo $corner $to [dict merge $s [dict create from $from arr $arr path $path]]
}

# --- one ngspice session per corner --------------------------------------------------------
# Each distinct (launching input, vector) is one copy of the block in the deck.
proc deck {corner rows bias} {
    global nl sp th sdc itail swing route top vfile
    set c [wuscl::spec corner $corner]
    set vdd [dict get $c vdd]
    set lo [expr {$vdd - $swing}]
    lassign [dict get $route spef_$corner] rc spef
    set caps [wuscl::block::spef_caps [wuscl::block::slurp $spef] $nl]
    set pex {}
    foreach m [wuscl::block::cells] {
        set f [file join $wuscl::root build cells $m $m.pex.spice]
        if {![file exists $f]} { error "wuscl: block: no extracted netlist $f (run make cells)" }
        dict set pex $m $f
    }
    set T "* $top at $corner (rc $rc): block/spice.tcl\n"
    append T ".lib \"[wuscl::kitfile models]\" [dict get $c section]\n.temp [dict get $c temp]\n"
    append T ".option gmin=[wuscl::spec char gmin] [dict get $sp options]\n"
    append T [wuscl::block::spice_block $vfile $pex $caps]
    append T "Vvdd VPWR 0 $vdd\nVvgnd VGND 0 0\nVvbn VBN 0 [dict get $bias vbn]\nVvbp VBP 0 [dict get $bias vbp]\n"
    # the launch: up at t1, down at t2 (a full-swing ramp whose 20-80 % is the SDC's
    # input transition); each half lasts `settle` x the slowest STA arrival of the corner
    set ramp [expr {[dict get $sdc input_transition] * [wuscl::spec lib time_unit] / \
                        ([dict get $th slew_upper] - [dict get $th slew_lower])}]
    set amax 0
    dict for {to r} $rows { set amax [expr {max($amax, [dict get $r arr])}] }
    set half [expr {[dict get $sp settle] * $amax * [wuscl::spec lib time_unit]}]
    set t1 [expr {[dict get $sp lead] * $half}]
    set t2 [expr {$t1 + $half}]
    set tstop [expr {$t2 + $half}]
    set copies {}
    dict for {to r} $rows {
        set key [list [dict get $r launch_signal] [dict get $r vector]]
        if {[dict exists $copies $key]} continue
        dict set copies $key k[dict size $copies]
    }
    set load [expr {[dict get $sdc load] * [wuscl::spec lib cap_unit]}]
    set ports [dict keys [dict get $nl ports]]
    set outs {}
    dict for {p d} [dict get $nl ports] { if {$d eq "output"} { lappend outs $p } }
    dict for {key k} $copies {
        lassign $key x vec
        set conn {}
        foreach p $ports {
            if {$p in {VPWR VGND VBN VBP}} { lappend conn $p } else { lappend conn ${p}_$k }
        }
        append T "X$k [join $conn] $top\n"
        dict for {s v} $vec {
            append T "V${s}P_$k ${s}_P_$k 0 [expr {$v ? $vdd : $lo}]\nV${s}N_$k ${s}_N_$k 0 [expr {$v ? $lo : $vdd}]\n"
        }
        set up [format "PWL(0 %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g)" $lo $t1 $lo [expr {$t1 + $ramp}] $vdd \
                    $t2 $vdd [expr {$t2 + $ramp}] $lo]
        set dn [format "PWL(0 %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g)" $vdd $t1 $vdd [expr {$t1 + $ramp}] $lo \
                    $t2 $lo [expr {$t2 + $ramp}] $vdd]
        append T "V${x}P_$k ${x}_P_$k 0 $up\nV${x}N_$k ${x}_N_$k 0 $dn\n"
        foreach o $outs {
            append T "Cload_${o}_$k ${o}_$k 0 $load\n"
        }
    }
    # --- control: the bias as solved on the replica, the block's own tails, transient ---
    set ncells [expr {[llength [dict get $nl instances]] / 3 * [dict size $copies]}]
    set k0 [lindex [dict values $copies] 0]
    set o0 [lindex $outs 0]
    regsub {_[PN]$} $o0 {} o0
    set ylow "((v(${o0}_P_$k0)+v(${o0}_N_$k0)-abs(v(${o0}_P_$k0)-v(${o0}_N_$k0)))/2)"
    append T ".control\nset noaskquit\n"
    append T "alter Vvbn dc = [dict get $bias vbn]\nalter Vvbp dc = [dict get $bias vbp]\n"
    append T "op\nlet xit = i(Vvgnd)/$ncells\nlet xlow = $ylow\n"
    append T "echo XR itail \$&xit\necho XR vlow \$&xlow\n"
    set tstep [expr {$tstop / [dict get $sp points]}]
    append T "tran $tstep $tstop\n"
    dict for {key k} $copies {
        set x [lindex $key 0]
        append T "let vi_$k = v(${x}_P_$k)-v(${x}_N_$k)\n"
        foreach {ev td} [list up 0 down $t2] {
            append T "meas tran ti_${ev}_$k when vi_$k=0 td=$td cross=1\necho XR ti_${ev}_$k \$&ti_${ev}_$k\n"
        }
    }
    dict for {to r} $rows {
        set k [dict get $copies [list [dict get $r launch_signal] [dict get $r vector]]]
        regsub {_[PN]$} $to {} o
        append T "let vo_${o}_$k = v(${o}_P_$k)-v(${o}_N_$k)\n"
        foreach {ev td} [list up 0 down $t2] {
            # the crossing after the launch, and which way it went (the level a half later)
            append T "meas tran to_${ev}_${o}_$k when vo_${o}_$k=0 td=$td cross=1\n"
            append T "echo XR to_${ev}_${o}_$k \$&to_${ev}_${o}_$k\n"
            set at [expr {$ev eq "up" ? $t2 : $tstop}]
            append T "meas tran lv_${ev}_${o}_$k find vo_${o}_$k at=$at\necho XR lv_${ev}_${o}_$k \$&lv_${ev}_${o}_$k\n"
        }
    }
    append T "quit\n.endc\n.end\n"
    return [list $T $copies $t1 $t2]
}

# The bias, solved on a replica (one copy of the block's first cell, its inputs at 1, as
# the Liberty's replica): DC sweeps of VBN until its tail carries op itail and of VBP
# until its low output sits at VDD - swing, each around the other's last solution.
proc bias_deck {corner} {
    global sp itail swing
    set c [wuscl::spec corner $corner]
    set vdd [dict get $c vdd]
    set lo [expr {$vdd - $swing}]
    set cell [lindex [wuscl::block::cells] 0]
    set pex [file join $wuscl::root build cells $cell $cell.pex.spice]
    if {![file exists $pex]} { error "wuscl: block: no extracted netlist $pex (run make cells)" }
    set d [wuscl::celldef $cell]
    set T "* $cell replica bias at $corner: block/spice.tcl\n"
    append T ".lib \"[wuscl::kitfile models]\" [dict get $c section]\n.temp [dict get $c temp]\n"
    append T ".option gmin=[wuscl::spec char gmin] [dict get $sp options]\n.include \"$pex\"\n"
    append T "Vvdd VPWR 0 $vdd\nVvgnd VGND 0 0\nVvbn VBN 0 0\nVvbp VBP 0 [dict get $sp vbp_start]\n"
    set conn {}
    foreach p [wuscl::ports $cell] {
        lassign [wuscl::block::wire_signal $p] s side
        if {$s ne "" && $s in [dict get $d inputs]} {
            append T "V$p $p 0 [expr {$side eq "P" ? $vdd : $lo}]\n"
        }
        lappend conn [expr {$p eq "VNB" ? "VGND" : $p eq "VPB" ? "VPWR" : $p}]
    }
    append T "Xr [join $conn] $cell\n"
    set y [lindex [dict get $d outputs] 0]
    set ylow "((v(${y}_P)+v(${y}_N)-abs(v(${y}_P)-v(${y}_N)))/2)"
    append T ".control\nset noaskquit\n"
    for {set i 0} {$i < [dict get $sp iterations]} {incr i} {
        set w [dict get $sp window]
        foreach {src x meas} [list Vvbn xvbn "i(Vvgnd)=$itail" Vvbp xvbp "ylow=$lo"] {
            if {$i == 0} {
                append T "dc $src 0 $vdd [dict get $sp dc_step]\n"
            } else {
                append T "let xlo = \$$x - $w\nlet xhi = \$$x + $w\ndc $src \$&xlo \$&xhi [dict get $sp dc_step]\n"
            }
            if {$src eq "Vvbp"} { append T "let ylow = $ylow\n" }
            append T "meas dc sol when $meas cross=1\nset $x = \"\$&sol\"\nalter $src dc = \$$x\n"
        }
    }
    append T "echo XR vbn \$xvbn\necho XR vbp \$xvbp\nquit\n.endc\n.end\n"
    return $T
}

proc ngspice {name text} {
    global dir
    wuscl::write_atomic [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=[wuscl::spec char ngspice_threads]\n"
    wuscl::write_atomic [file join $dir $name.cir] $text
    set log [file join $dir $name.log]
    set rc [catch {exec sh -c {cd "$0" && exec ngspice -b "$1"} $dir $name.cir > $log 2>@1} msg]
    set res {}
    foreach line [split [wuscl::block::slurp $log] \n] {
        if {[regexp {^XR (\S+)\s*(.*?)\s*$} $line -> k v]} {
            if {![string is double -strict $v]} { error "wuscl: block: ngspice measurement $k failed (see $log)" }
            dict set res $k $v
        }
    }
    if {$res eq {}} { error "wuscl: block: ngspice gave no results (see $log): $msg" }
    return $res
}

# STA on each row's path at the edges the block produces, for both launches: every
# instance of the path named (-through its output pins), the launching input's edge
# and the output's (X_P rising or X_N falling = up).  One sta run, the setup
# block/sta.tcl recorded (sta_setup.txt: Liberty, SDC, SPEF per corner).
proc edge_opt {kind pin dir} {
    lassign [wuscl::block::wire_signal $pin] s side
    set rise [expr {($side eq "P") == ($dir eq "up")}]
    return "-[expr {$rise ? "rise" : "fall"}]_$kind \[get_ports $pin\]"
}
proc sta_same_path {queries} {
    global dir out top nl
    set setup [wuscl::block::result [file join $out sta_setup.txt]]
    set corners [dict keys [wuscl::spec block rc]]
    set t "define_corners $corners\n"
    foreach c $corners { append t "read_liberty -corner $c [dict get $setup lib_$c]\n" }
    append t "read_verilog [file join $wuscl::block::here $top.v]\nlink_design $top\nread_sdc [dict get $setup sdc]\n"
    foreach c $corners { append t "read_spef -corner $c [lindex [dict get $setup rc_$c] 1]\n" }
    dict for {key q} $queries {
        lassign $q corner from to insts launch end
        set thr [lmap i $insts {string cat "-through \[get_pins {" [join [lmap o [wuscl::block::pin_outputs $nl $i] {string cat $i/$o}]] "}\]"}]
        append t "set pe \[lindex \[find_timing_paths -corner $corner -path_delay max [edge_opt from $from $launch] [join $thr] [edge_opt to $to $end]\] 0\]\n"
        append t "puts \"XS $key \[expr {\$pe eq {} ? {none} : \[sta::time_sta_ui \[\[\$pe path\] arrival\]\]}\]\"\n"
    }
    wuscl::write_atomic [file join $dir same_path.sta] $t
    set log [file join $dir same_path.log]
    catch {exec sta -no_init -exit [file join $dir same_path.sta] > $log 2>@1}
    set r {}
    foreach {-> k v} [regexp -all -inline -line {^XS (\S+) (\S+)$} [wuscl::block::slurp $log]] {
        if {![wuscl::block::finite $v]} { error "wuscl: block: STA found no path for $k (see $log)" }
        dict set r $k $v
    }
    if {[dict size $r] != [dict size $queries]} { error "wuscl: block: STA answered [dict size $r] of [dict size $queries] queries (see $log)" }
    return $r
}
set queries {}
dict for {corner rows} $todo {
    dict for {to r} $rows {
        set launch [dict get $r launch]
        set other [expr {$launch eq "up" ? "down" : "up"}]
        set oend [expr {[dict get $r end] eq "up" ? "down" : "up"}]
        foreach {ev l e} [list this $launch [dict get $r end] other $other $oend] {
            dict set queries $corner/$to/$ev [list $corner [dict get $r from] $to [dict get $r instances] $l $e]
        }
    }
}
set sta [sta_same_path $queries]

set tsv "corner\toutput\tfrom\tinstances\tvector\tlaunch\tend\tsim_end\tsim_ns\tsta_ns\tother_sim_end\tother_sim_ns\tother_sta_ns\tvbn\tvbp\titail\tvlow\n"
set tu [wuscl::spec lib time_unit]
dict for {corner rows} $todo {
    set t0 [clock milliseconds]
    set bias [ngspice ${corner}_bias [bias_deck $corner]]
    lassign [deck $corner $rows $bias] text copies t1 t2
    set res [dict merge $bias [ngspice $corner $text]]
    puts [format "spice: %s %d copies of the block, %.1f s" $corner [dict size $copies] \
              [expr {([clock milliseconds] - $t0) / 1000.0}]]
    dict for {to r} $rows {
        set k [dict get $copies [list [dict get $r launch_signal] [dict get $r vector]]]
        regsub {_[PN]$} $to {} o
        set d {}
        foreach ev {up down} {
            set ti [dict get $res ti_${ev}_$k]
            dict set d $ev delay [format %.4f [expr {([dict get $res to_${ev}_${o}_$k] - $ti) / $tu}]]
            # which way the output pair went: its level a half after the launch
            dict set d $ev dir [expr {[dict get $res lv_${ev}_${o}_$k] > 0 ? "up" : "down"}]
        }
        # the launch STA's row starts with, and the other one
        set launch [dict get $r launch]
        set other [expr {$launch eq "up" ? "down" : "up"}]
        set vec [join [lmap {s v} [dict get $r vector] {string cat $s=$v}] ,]
        append tsv [join [list $corner $to [dict get $r from] [join [dict get $r instances] ,] $vec $launch [dict get $r end] \
                              [dict get $d $launch dir] [dict get $d $launch delay] [format %.4f [dict get $sta $corner/$to/this]] \
                              [dict get $d $other dir] [dict get $d $other delay] [format %.4f [dict get $sta $corner/$to/other]] \
                              [dict get $res vbn] [dict get $res vbp] [format %.6g [dict get $res itail]] \
                              [format %.6g [dict get $res vlow]]] \t]\n
    }
}
wuscl::write_atomic [file join $out spice_paths.tsv] $tsv
puts $tsv
