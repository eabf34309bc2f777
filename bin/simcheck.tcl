#!/usr/bin/env tclsh
# bin/simcheck.tcl ?NAME ...? -- `make sim`: simulation after extraction (after make cells).
# Runs one ngspice session per CI corner on build/cells/NAME/NAME.pex.spice with
# tests/cases/NAME.stim; writes the raw results to build/sim/NAME/results.tcl and
# the stated table reports/NAME_operating_point.md.  It judges nothing itself:
# tests/20_sim_extracted.tcl does, and runs the Verilog model in Icarus beside it.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require wuscl
source [file join $here .. tests sim simlib.tcl]

proc usage {} { puts stderr "usage: tclsh bin/simcheck.tcl ?NAME ...?  (default: every cell)"; exit 2 }
if {[lsearch -glob $argv -*] >= 0} usage
set names [expr {[llength $argv] ? $argv : [wuscl::cellnames]}]
wuscl::kit

set rc 0
foreach name $names {
    set netlist [wuscl::sim::pexfile $name]
    set stim [wuscl::sim::casefile $name]
    # no stale results survive a failed run
    set rfile [file join [wuscl::sim::resultdir $name] results.tcl]
    file delete -force $rfile
    set missing [lmap f [list $netlist $stim] { if {[file exists $f]} continue; set f }]
    if {$missing ne {}} { puts stderr "simcheck: $name: missing [join $missing {, }]"; set rc 1; continue }
    set op [wuscl::built_op $name]
    set vecs [wuscl::sim::stim_read $name $stim]

    set results {}
    set failed 0
    foreach corner [wuscl::spec corners ci] {
        set t0 [clock milliseconds]
        if {[catch {wuscl::sim::run_corner $name $corner $netlist $vecs $op} r]} {
            # kept in the results, so the test names what failed (e.g. no bias inside the rails)
            puts stderr "simcheck: $name $corner: $r"
            dict set results $corner [dict create error $r]
            set failed 1
            continue
        }
        dict set results $corner $r
        puts [format "simcheck: %s %s: VBN %.4f V, VBP %.4f V, tail %.4g A (%.1f s)" $name $corner \
            [dict get $r vbn] [dict get $r vbp] [dict get $r op itail] [expr {([clock milliseconds]-$t0)/1000.0}]]
    }

    wuscl::write_atomic $rfile [dict create \
        name $name op $op spice $results netlist [file normalize $netlist] \
        sha1 [dict create netlist [wuscl::sim::sha1 $netlist] stim [wuscl::sim::sha1 $stim]]]
    if {$failed} { set rc 1; continue }
    set rep [wuscl::sim::report_file $name]
    wuscl::write_atomic $rep [wuscl::sim::report_text $name $results $op $netlist]
    puts "simcheck: wrote $rep"
}
exit $rc
