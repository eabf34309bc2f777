#!/usr/bin/env tclsh
# bin/char.tcl -- characterize cells, one ngspice session per cell, Liberty per corner.
#
#     tclsh bin/char.tcl ?CELL...? ?-corners LIST?
#
# CELL: default every cell of cells/*.tcl that has a committed layout (.mag).
# -corners: corner names, or the name of a spec corner set (ci, all); default
# the spec's ci set.  `make char` runs the default, `make allcorners` passes
# every corner.  Exit status 1 on any failure; Liberty files are then untouched.
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require wuscl

proc usage {msg} {
    puts stderr "bin/char.tcl: $msg"
    puts stderr "usage: tclsh bin/char.tcl ?CELL...? ?-corners LIST?"
    exit 1
}

set cells {}
set opts {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string match -* $a]} {
        if {$i + 1 >= [llength $argv]} { usage "$a needs a value" }
        set v [lindex $argv [incr i]]
        # a spec corner set by its name (ci, all)
        if {$a eq "-corners" && [llength $v] == 1 && [dict exists [wuscl::spec corners] $v]} {
            set v [wuscl::spec corners $v]
        }
        lappend opts $a $v
    } else {
        lappend cells $a
    }
}
if {![llength $cells]} {
    foreach c [wuscl::cellnames] {
        if {[file exists [wuscl::viewfile mag $c]]} { lappend cells $c }
    }
    if {![llength $cells]} { usage "no cell has a layout yet (libs.ref/wuscl/mag/*.mag): run `make cells` first" }
}

set rc 0
foreach c $cells {
    set t0 [clock milliseconds]
    if {[catch {wuscl::char $c {*}$opts} r]} {
        puts stderr "bin/char.tcl: $c: $r"
        set rc 1
        continue
    }
    dict for {corner b} $r {
        puts [format "%s %-8s VBN %.4f V  VBP %.4f V  tail %.4g A  swing %.4f V  -> %s" $c $corner \
            [dict get $b vbn] [dict get $b vbp] [dict get $b itail] [dict get $b swing] \
            [wuscl::viewfile lib [wuscl::libname $corner]]]
    }
    puts [format "%s: %.1f s" $c [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
exit $rc
