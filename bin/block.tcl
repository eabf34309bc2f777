#!/usr/bin/env tclsh
# bin/block.tcl -- `make block`: the routed block (spec block name) from the spec to sign-off.
# Steps, in order (each writes into build/block/, logs as build/block/<step>.log):
#   1 netlist   tclsh block/netlist.tcl     block/<name>.v + .sdc, regenerated in place (committed)
#   2 pnr       openroad block/pnr.tcl      floorplan..route, fill, DEF/Verilog, SPEF per RC corner,
#                                           on spec block threads (openroad -threads, OMP_NUM_THREADS)
#   2b repeat   the same again into build/block/repeat/ (the DEFs must be identical)
#   3 sta       sta block/sta.tcl           per-corner timing with its RC, derates and limits from the SDC,
#                                           and each corner's gate checks (slack, limits)
#   4 magic     magic block/magic.tcl       drc(full), extraction, DRC and LVS cases (from the DEF)
#   5 merge     tclsh block/merge.tcl       merged GDS from the DEF, the kit's hd GDS and the wuscl
#                                           GDS view (KLayout, as ORFS), and the DRC cases' GDS
#   6 klayout   tclsh block/klayout_drc.tcl kit deck on the merged GDS and the DRC cases
#   7 lvs       tclsh block/lvs.tcl         netgen against the Verilog + CDL, block and cut case
#   8 spice     tclsh block/spice.tcl       each reported slowest path in ngspice on the cells'
#                                           extracted netlists and the SPEF, against STA on it
#   9 summary   reports/<name>.md (wuscl::block::summary_text) and reports/bias_distribution.md
#               (wuscl::block::bias_report_text: the bias grid as built and its coupling)
# Usage: tclsh bin/block.tcl ?first-step? ?last-step?
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root tcl]
package require wuscl
source [file join $root block block.tcl]

set kit [wuscl::kit]
set out [wuscl::block::dir]
set ::env(OMP_WAIT_POLICY) passive
# the threads OpenROAD's steps own (one run at a time: the repeat follows the first)
set threads [wuscl::spec block threads]
set ::env(OMP_NUM_THREADS) $threads
# every seed is spec block seed; OR_SEED is the variable OpenROAD flows pass it in
set ::env(OR_SEED) [wuscl::spec block seed]
set repeat [file join $out repeat]
set magicrc [wuscl::kitfile magicrc]
set steps [list \
    netlist [list tclsh block/netlist.tcl] \
    pnr     [list openroad -threads $threads -no_init -exit block/pnr.tcl] \
    repeat  [list env WUSCL_BLOCK_PNR_DIR=$repeat openroad -threads $threads -no_init -exit block/pnr.tcl] \
    sta     [list sta -no_init -exit block/sta.tcl] \
    magic   [list magic -dnull -noconsole -rcfile $magicrc [file join $root block magic.tcl]] \
    merge   [list tclsh block/merge.tcl] \
    klayout [list tclsh block/klayout_drc.tcl] \
    lvs     [list tclsh block/lvs.tcl] \
    spice   [list tclsh block/spice.tcl] \
    summary {}]
set names [dict keys $steps]
lassign $argv first last
if {$first eq ""} { set first [lindex $names 0] }
if {$last eq ""} { set last [lindex $names end] }
foreach n [list $first $last] {
    if {$n ni $names} { puts stderr "block: unknown step '$n' (steps: $names)"; exit 2 }
}

proc summary {} {
    global out root
    wuscl::write_atomic [file join $root reports [wuscl::block::name].md] [wuscl::block::summary_text $out]
    wuscl::write_atomic [wuscl::block::bias_report_file] [wuscl::block::bias_report_text $out]
}

set on 0
set t0 [clock milliseconds]
foreach {name cmd} $steps {
    if {$name eq $first} { set on 1 }
    if {!$on} continue
    set t [clock milliseconds]
    if {$name eq "summary"} {
        summary
    } else {
        set log [file join $out $name.log]
        set dir [expr {$name eq "magic" ? $out : $root}]
        set rc [catch {exec {*}[linsert $cmd 0 sh -c {cd "$0" && exec "$@"} $dir] </dev/null >& $log} msg]
        if {$rc} {
            puts stderr "block: step $name failed; see $log"
            puts stderr [exec tail -20 $log]
            exit 1
        }
    }
    puts [format "block: %-8s %6.1f s" $name [expr {([clock milliseconds] - $t) / 1000.0}]]
    if {$name eq $last} break
}
puts [format "block: done in %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
