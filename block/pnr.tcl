# block/pnr.tcl -- floorplan, taps, power grid, place, route, fill and RC
# extraction of the block, in OpenROAD:
#     OMP_WAIT_POLICY=passive openroad -threads N -exit block/pnr.tcl   (N = spec block threads)
# Reads block/<name>.v (generated); writes into build/block/ (or into the folder
# $WUSCL_BLOCK_PNR_DIR: bin/block.tcl's repeat run, whose DEF must equal the first):
#     <name>.def, <name>.routed.v, <name>.odb, <name>.<rc>.spef,
#     route_drc.rpt (the detailed router's violations), route.txt (key value facts).
# No repair_design or buffering: it would buffer the bias nets, which must reach
# every cell from the bias grid (block/bias.tcl).
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl
source [file join [file dirname [info script]] block.tcl]

set kit [wuscl::kit]
set top [wuscl::block::name]
set out [wuscl::block::dir]
if {[info exists ::env(WUSCL_BLOCK_PNR_DIR)]} {
    set out [file normalize $::env(WUSCL_BLOCK_PNR_DIR)]
    file mkdir $out
}
foreach f {route.txt route_drc.rpt} { file delete [file join $out $f] }
# The one seed of the flow.  Only the detailed router takes one (place_pins'
# -random_seed is obsolete: its pin assignment is deterministic); OR_SEED, the
# flows' variable for it, must not say otherwise.
set seed [wuscl::spec block seed]
if {[info exists ::env(OR_SEED)] && $::env(OR_SEED) != $seed} {
    error "wuscl: block: OR_SEED=$::env(OR_SEED) but spec block seed is $seed"
}
# The threads the step owns (bin/block.tcl starts openroad with -threads and
# OMP_NUM_THREADS from spec block threads): every multi-threaded step, the detailed
# router above all, runs on them.  Anything else is an error, not a slower run.
set threads [wuscl::spec block threads]
if {[thread_count] != $threads} {
    error "wuscl: block: openroad runs [thread_count] threads, spec block threads is $threads"
}
set layers [wuscl::spec block layers]
# How VBN/VBP reach the cells (WUSCL_BIAS, default grid):
#   grid  special nets: one met4 stripe per row and net, a via2 + via3 stack onto every
#         cell's pin, a met4 bar beside the core (block/bias.tcl)
#   tree  ordinary routed nets (global + detailed router), one tree per net
#   open  the control: bias pins disconnected after placement (not a valid block)
#   bare  the other control: the bias nets special with no shape, so nothing reaches the
#         pins (not a valid block); the router sees the pins as it does in grid
set bias_mode grid
if {[info exists ::env(WUSCL_BIAS)]} { set bias_mode $::env(WUSCL_BIAS) }
if {$bias_mode ni {grid tree open bare}} { error "wuscl: block: WUSCL_BIAS=$bias_mode (grid|tree|open|bare)" }
source [file join [file dirname [info script]] bias.tcl]
set hd [file join $kit [wuscl::spec kit hd]]

# --- libraries and netlist ---------------------------------------------------------
read_lef [wuscl::kitfile techlef]
read_lef [file join $hd lef sky130_fd_sc_hd.lef]     ;# the kit's taps and fills
set cell_lefs [lmap c [wuscl::block::cells] {wuscl::block::view lef $c}]
foreach f $cell_lefs { read_lef $f }
# the Liberty as a flow reads it (its bias rails are pg_pins: the router must still
# route them, tests/36_tools_openroad.tcl); no timing-driven step uses it here
read_liberty [wuscl::block::view lib [lindex [dict keys [wuscl::spec block rc]] 0]]
# a block variant (WUSCL_BLOCK_VARIANT, an experiment) reads its own netlist, written
# into its run folder; the committed netlist is the spec's block
set vfile [file join $wuscl::block::here $top.v]
if {[info exists ::env(WUSCL_BLOCK_VARIANT)] && $::env(WUSCL_BLOCK_VARIANT) ne ""} {
    if {![info exists ::env(WUSCL_BLOCK_PNR_DIR)]} { error "wuscl: block: a variant needs WUSCL_BLOCK_PNR_DIR" }
    set vfile [file join $out $top.v]
    wuscl::write_atomic $vfile [wuscl::block::verilog_text]
}
read_verilog $vfile
link_design $top

# --- floorplan: rows of unithd, tracks as the kit's tracks.info states them --------
# the core starts on whole sites and rows, so each cell's met2 bias pins (x = 0.23 +
# k*0.46 in the cell) sit on the die's met2 tracks (x = 0.23 + k*0.46)
set mx [expr {[dict get [wuscl::spec block core_margin] sites] * [wuscl::spec template site_width]}]
set my [expr {[dict get [wuscl::spec block core_margin] rows] * [wuscl::spec template height]}]
initialize_floorplan -site [wuscl::spec template site] \
    -utilization [expr {100.0 * [wuscl::spec block utilization]}] \
    -aspect_ratio [wuscl::spec block aspect] \
    -core_space [list $my $my $mx $mx]
# make_tracks as the sky130hd platform's make_tracks.tcl, from the kit's own table
set f [open [file join $kit libs.tech openlane sky130_fd_sc_hd tracks.info]]
set tracks {}
foreach line [split [read $f] \n] {
    if {[llength $line] == 4} { dict set tracks [lindex $line 0] [lindex $line 1] [lrange $line 2 3] }
}
close $f
dict for {layer xy} $tracks {
    lassign [dict get $xy X] xo xp
    lassign [dict get $xy Y] yo yp
    make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}

# --- taps, then the power grid -----------------------------------------------------------
tapcell -distance [wuscl::spec block tap_distance] -tapcell_master [wuscl::spec kit tap]

proc connect_supplies {} {
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
    global_connect
}
connect_supplies
set_voltage_domain -power VPWR -ground VGND
# met1 followpins make each row's rails; one met4 bar per supply beside the core ties
# its rails together and carries its block pin (block/bias.tcl)
define_pdn_grid -name core
add_pdn_stripe -grid core -layer met1 -width [wuscl::spec template rail_width] -followpins
pdngen
wuscl::bias::supply

# --- IO pins, placement ---------------------------------------------------------------
global_placement -density [wuscl::spec block utilization] -skip_io
place_pins -hor_layers [dict get $layers pin_hor] -ver_layers [dict get $layers pin_ver]
detailed_placement
check_placement
# the bias grid after placement: the three modes place alike (the bias nets weigh in the
# placer as ordinary nets in each), so they differ only in how the bias pins are reached
switch $bias_mode {
    grid {
        wuscl::bias::grid
        wuscl::bias::taps
    }
    open {
        foreach n [wuscl::spec bias pins] {
            foreach it [[[ord::get_db_block] findNet $n] getITerms] { $it disconnect }
        }
    }
    bare {
        foreach n [wuscl::spec bias pins] { [[ord::get_db_block] findNet $n] setSpecial }
    }
}

# --- routing -------------------------------------------------------------------------------
set_routing_layers -signal [dict get $layers signal_min]-[dict get $layers signal_max]
# -allow_congestion: a congested global route goes on to the detailed router, whose
# violations (route_drc.rpt) are the gate; the bias experiment's control and grid runs
# (WUSCL_BIAS, spec block variant) both finish that way
global_route -verbose -allow_congestion
# the process's CPU seconds (user + system, /proc/self/stat): CPU over wall time
# of the detailed router shows how many of its threads it kept busy
proc cpu_seconds {} {
    set f [open /proc/self/stat]; set st [read $f]; close $f
    set rest [string range $st [expr {[string last ")" $st] + 2}] end]
    return [expr {([lindex $rest 11] + [lindex $rest 12]) / 100.0}]
}
set drt_t0 [clock milliseconds]
set drt_c0 [cpu_seconds]
detailed_route -or_seed $seed -output_drc [file join $out route_drc.rpt] -verbose 1
set drt_wall [expr {([clock milliseconds] - $drt_t0) / 1000.0}]
set drt_cpu [expr {[cpu_seconds] - $drt_c0}]

# --- fill (kit fill cells only; no decaps) ------------------------------------------------
filler_placement [wuscl::spec kit fills]
connect_supplies
check_placement

# --- outputs ---------------------------------------------------------------------------------
write_def [file join $out $top.def]
write_verilog [file join $out $top.routed.v]
write_db [file join $out $top.odb]

# --- RC extraction per RC corner with the kit's OpenRCX rules ----------------------------
set spefs {}
foreach {corner rc} [wuscl::spec block rc] {
    if {[dict exists $spefs $rc]} continue
    set rules [file join $kit [format [wuscl::spec block rcx_rules] $rc]]
    extract_parasitics -ext_model_file $rules
    set spef [file join $out $top.$rc.spef]
    write_spef $spef
    dict set spefs $rc [list $spef $rules]
}

# --- facts for the tests -----------------------------------------------------------------------
set block [ord::get_db_block]
set drc [wuscl::block::route_drc_count [file join $out route_drc.rpt]]
set unrouted {}
set routed_nets 0
foreach net [$block getNets] {
    if {[$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL" || [$net getWire] eq ""} { lappend unrouted [$net getName] } else { incr routed_nets }
}
set dbu [$block getDbUnitsPerMicron]
set rows {}
set ncells 0
set per {}
foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    if {$m ni [wuscl::block::cells]} continue
    incr ncells
    dict incr per $m
    lassign [$inst getLocation] x y
    dict incr rows $y
}
set die [$block getDieArea]
set core [$block getCoreArea]
proc um {v} { return [format %.3f [expr {$v / double([[ord::get_db_block] getDbUnitsPerMicron])}]] }
# the LVS case cuts the routing on this pin (spec block lvs_probe) of the first chain cell
set probe_pin [dict get [wuscl::spec block lvs_probe] pin]
set probe_inst [lindex [wuscl::block::netlist] 0]
set pinst [$block findInst $probe_inst]
set bb [[$pinst findITerm $probe_pin] getBBox]
# the pin's shapes in block coordinates: {layer x0 y0 x1 y1 ...}
proc placed_shapes {inst pin} {
    set m [$inst getMaster]
    set w [$m getWidth]; set h [$m getHeight]
    lassign [$inst getLocation] ox oy
    set o [$inst getOrient]
    set r {}
    foreach mp [[$m findMTerm $pin] getMPins] {
        foreach b [$mp getGeometry] {
            set x0 [$b xMin]; set x1 [$b xMax]; set y0 [$b yMin]; set y1 [$b yMax]
            if {$o in {MY R180}} { lassign [list [expr {$w - $x1}] [expr {$w - $x0}]] x0 x1 }
            if {$o in {MX R180}} { lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1 }
            if {$o ni {R0 MX MY R180}} { error "wuscl: block: orientation $o not handled" }
            lappend r [[$b getTechLayer] getName] [um [expr {$ox + $x0}]] [um [expr {$oy + $y0}]] \
                [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]]
        }
    }
    return $r
}
set t "# written by block/pnr.tcl\n"
append t "seed $seed\n"
append t "threads [thread_count]\n"
append t "drt_wall_s [format %.1f $drt_wall]\n"
append t "drt_cpu_s [format %.1f $drt_cpu]\n"
append t "route_drc_violations $drc\n"
append t "routed_nets $routed_nets\n"
append t "unrouted_nets [list $unrouted]\n"
append t "cells $ncells\n"
foreach m [wuscl::block::cells] { append t "cells_$m [expr {[dict exists $per $m] ? [dict get $per $m] : 0}]\n" }
# the power grid: every rail, bar, via and cell supply pin of each net in one piece
foreach n {VPWR VGND} {
    set ok [expr {![catch {check_power_grid -net $n} r] && $r == 1}]
    append t "pdn_connected_$n $ok\n"
}
append t "bias_mode $bias_mode\n"
if {$bias_mode eq "grid"} {
    foreach {k v} [wuscl::bias::check] { append t "bias_$k $v\n" }
}
append t "rows_used [dict size $rows]\n"
append t "rows_total [llength [$block getRows]]\n"
append t "die_um [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]\n"
append t "core_um [um [$core xMin]] [um [$core yMin]] [um [$core xMax]] [um [$core yMax]]\n"
append t "lvs_probe $probe_inst $probe_pin [um [$bb xMin]] [um [$bb yMin]] [um [$bb xMax]] [um [$bb yMax]]\n"
append t "lvs_probe_shapes [list [placed_shapes $pinst $probe_pin]]\n"
append t "cell_lefs [list $cell_lefs]\n"
foreach {corner rc} [wuscl::spec block rc] {
    lassign [dict get $spefs $rc] spef rules
    append t "spef_$corner $rc $spef $rules\n"
}
wuscl::write_atomic [file join $out route.txt] $t
puts $t
