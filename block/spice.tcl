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
# (input transition, 20-80 % of the swing), up in one copy of the block and down in
# another, each from the DC operating point with the input at its pre-launch level and
# after a wait (wuscl::block::launch_deck, launch_times), and the output pair's crossing
# is timed from the input pair's.  Settled starts: the same launches after twice the
# wait must give each delay within spec block spice settle_rel (tests/52; a launch down
# that followed the launch up by the old spacing of 2x the STA arrival came out 3.6-7.8 %
# short of the settled one, issue 24, tests/53_block_settle).  VBN and VBP: solved on a replica of
# the block's first cell by DC sweeps (its tail at the cells' op itail, its low output
# at VDD - swing); the block's own tails and low output at that bias are recorded.
# STA on the same path and the same edges (find_timing_paths -through every instance
# of the path, from the launching input's edge to the output edge the logic gives): an
# STA path whose internal edges no input vector produces (an xor2 side input that
# would have to move with the path) is timed at the edges the block can produce.
# Writes build/block/spice/ (decks, logs, sta script) and build/block/spice_paths.tsv:
#   corner output from instances vector launch end sim_end sim_ns sta_ns
#   other_sim_end other_sim_ns other_sta_ns wait_ns wait2_ns sim_wait2_ns
#   other_sim_wait2_ns vbn vbp itail vlow
# (launch, end: up or down, the pairs' differential direction, end by the logic,
# sim_end as SPICE went; other_*: the opposite launch; wait_ns: the pre-launch wait,
# wait2_ns the settle check's, twice it; *_wait2_ns: the launch after wait2_ns; itail,
# vlow: the block's).
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl
source [file join [file dirname [info script]] block.tcl]

set top [wuscl::block::name]
set out [wuscl::block::dir]
set dir [wuscl::rundir block spice]
file delete [file join $out spice_paths.tsv]
set vfile [file join $wuscl::block::here $top.v]
set nl [wuscl::block::verilog_netlist [wuscl::block::slurp $vfile]]
set rows [wuscl::block::path_rows [wuscl::block::slurp [file join $out sta_paths.tsv]]]
set slowest [wuscl::block::slowest $rows]
set sp [wuscl::spec block spice]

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

# --- the decks: two copies of the block each ------------------------------------------------
# Each distinct (launching input, vector) is two decks: the launch up and the launch down,
# each from the DC operating point with the input at its pre-launch level (a settled
# block: no launch starts from what another one left moving), in one copy of the block
# after the wait and in another after twice the wait (the settle check: every delay
# reported or judged must move by less than spec block spice settle_rel when its wait is
# doubled).  Two copies a deck: ngspice's time grows faster than its copies (1, 2, 4, 8
# copies of this block at tt: 6.8, 11.0, 25.5, 72.9 s), and the decks run side by side.
proc decks {corner rows bias} {
    global nl
    set times [wuscl::block::launch_times $corner]
    set wait [dict get $times wait]
    set wait2 [expr {2.0 * $wait}]
    set keys {}
    dict for {to r} $rows {
        set key [list [dict get $r launch_signal] [dict get $r vector]]
        regsub {_[PN]$} $to {} o
        if {![dict exists $keys $key]} { dict set keys $key {} }
        if {$o ni [dict get $keys $key]} { dict lappend keys $key $o }
    }
    set decks {}
    set names {}
    set n 0
    dict for {key outs} $keys {
        lassign $key x vec
        set k k$n
        incr n
        dict set names $key $k
        foreach dir {up down} {
            set copies {}
            foreach {tag w} [list w1 $wait w2 $wait2] {
                dict set copies ${k}${dir}$tag [list signal $x vector $vec start [expr {$dir eq "up" ? 0 : 1}] \
                                                 edges [list $w] outputs $outs]
            }
            # in the first deck, the block's own tails and low output at the replica's bias
            set control ""
            if {[dict size $decks] == 0} {
                set ncells [expr {[llength [dict get $nl instances]] / 3 * [dict size $copies]}]
                set k0 [lindex [dict keys $copies] 0]
                set o0 [lindex $outs 0]
                set ylow "((v(${o0}_P_$k0)+v(${o0}_N_$k0)-abs(v(${o0}_P_$k0)-v(${o0}_N_$k0)))/2)"
                set control "op\nlet xit = i(Vvgnd)/$ncells\nlet xlow = $ylow\n"
                append control "echo XR itail \$&xit\necho XR vlow \$&xlow\n"
            }
            dict set decks ${corner}_${k}_$dir [wuscl::block::launch_deck $corner $bias $copies \
                                                    [dict get $times observe] [dict get $times step] $control]
        }
    }
    return [list $decks $names $wait $wait2]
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

set tsv "corner\toutput\tfrom\tinstances\tvector\tlaunch\tend\tsim_end\tsim_ns\tsta_ns\tother_sim_end\tother_sim_ns\tother_sta_ns\twait_ns\twait2_ns\tsim_wait2_ns\tother_sim_wait2_ns\tvbn\tvbp\titail\tvlow\n"
set tu [wuscl::spec lib time_unit]
set procs [dict get $sp processes]
set t0 [clock milliseconds]
set bias [wuscl::block::ngspice_many $dir [concat {*}[lmap corner [dict keys $todo] {list ${corner}_bias [bias_deck $corner]}]] $procs]
set all {}
set plan {}
dict for {corner rows} $todo {
    lassign [decks $corner $rows [dict get $bias ${corner}_bias]] d names wait wait2
    set all [dict merge $all $d]
    dict set plan $corner [list [dict keys $d] $names $wait $wait2]
}
set results [wuscl::block::ngspice_many $dir $all $procs]
puts [format "spice: %d decks of 2 copies of the block, %d at a time, %.1f s" [dict size $all] $procs \
          [expr {([clock milliseconds] - $t0) / 1000.0}]]
dict for {corner rows} $todo {
    lassign [dict get $plan $corner] decknames names wait wait2
    set res [dict get $bias ${corner}_bias]
    foreach dn $decknames { set res [dict merge $res [dict get $results $dn]] }
    dict for {to r} $rows {
        set k [dict get $names [list [dict get $r launch_signal] [dict get $r vector]]]
        regsub {_[PN]$} $to {} o
        set d {}
        foreach ev {up down} {
            foreach w {w1 w2} { dict set d $ev $w [wuscl::block::launch_delay $res ${k}${ev}$w 0 $o] }
        }
        # the launch STA's row starts with, and the other one
        set launch [dict get $r launch]
        set other [expr {$launch eq "up" ? "down" : "up"}]
        set vec [join [lmap {s v} [dict get $r vector] {string cat $s=$v}] ,]
        append tsv [join [list $corner $to [dict get $r from] [join [dict get $r instances] ,] $vec $launch [dict get $r end] \
                              [dict get $d $launch w1 dir] [dict get $d $launch w1 delay] [format %.4f [dict get $sta $corner/$to/this]] \
                              [dict get $d $other w1 dir] [dict get $d $other w1 delay] [format %.4f [dict get $sta $corner/$to/other]] \
                              [format %.4f [expr {$wait / $tu}]] [format %.4f [expr {$wait2 / $tu}]] [dict get $d $launch w2 delay] [dict get $d $other w2 delay] \
                              [dict get $res vbn] [dict get $res vbp] [format %.6g [dict get $res itail]] \
                              [format %.6g [dict get $res vlow]]] \t]\n
    }
}
wuscl::write_atomic [file join $out spice_paths.tsv] $tsv
puts $tsv
