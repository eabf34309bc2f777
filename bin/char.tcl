#!/usr/bin/env tclsh
# bin/char.tcl -- characterize cells: one ngspice process per cell for all
# its corners (per corner a bias step, then the characterization), one
# Liberty per corner.
#
#     tclsh bin/char.tcl ?CELL...? ?-corners LIST?
#
# CELL: default every cell of cells/*.tcl that has a committed layout (.mag).
# -corners: corner names, or the name of a spec corner set (ci, all); default
# the spec's ci set.  `make char` runs the default, `make allcorners` every
# corner.
#   ci (and any list but `all`): all or nothing -- on any failure no Liberty
#     file changes and the exit status is 1.
#   all (by name or as the set's list): every corner whose bias fits the rails
#     gets its Liberty, each written atomically; a corner whose bias would
#     leave the rails gets none, its error (with the figures) is printed, and
#     the exit status is 1 at the end.
# Each corner's line gives the bias and the rail figures of the replica (its
# low output held at VDD-swing), in units of itail: its tail at VBN=VDD and
# its loads' current at VBP=0 must exceed 1, its tail at VBN=0 and its loads'
# current at VBP=VDD must stay below 1, for the bias to lie inside the rails.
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
set partial 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[string match -* $a]} {
        if {$i + 1 >= [llength $argv]} { usage "$a needs a value" }
        set v [lindex $argv [incr i]]
        if {$a eq "-corners"} {
            # a spec corner set by its name (ci, all)
            if {[llength $v] == 1 && [dict exists [wuscl::spec corners] $v]} {
                set v [wuscl::spec corners $v]
            }
            set partial [expr {$v eq [wuscl::spec corners all]}]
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

# one line per corner: bias and margins, or the corner's error
proc report {cell sum} {
    dict for {corner b} $sum {
        set itail [dict get [wuscl::built_op $cell] itail]
        set margins [format "rails, x itail: tail at VBN=VDD %.3g (at 0 %.2g), loads at VBP=0 %.3g (at VDD %.2g)" \
            [expr {[dict get $b itl_vdd] / $itail}] [expr {[dict get $b itl_0] / $itail}] \
            [expr {[dict get $b isup_vbp0] / $itail}] [expr {[dict get $b isup_vdd] / $itail}]]
        if {[dict exists $b error]} {
            puts stderr "bin/char.tcl: $cell $corner: NO LIBERTY: [dict get $b error]"
            puts stderr "bin/char.tcl: $cell $corner: $margins"
            continue
        }
        puts [format "%s %-8s VBN %.4f V  VBP %.4f V  tail %.4g A  swing %.4f V  %s  -> %s" $cell $corner \
            [dict get $b vbn] [dict get $b vbp] [dict get $b itail] [dict get $b swing] $margins \
            [wuscl::viewfile lib [wuscl::libname $corner]]]
    }
}

set rc 0
foreach c $cells {
    set t0 [clock milliseconds]
    if {[catch {wuscl::char $c {*}$opts -partial $partial} r o]} {
        set code [dict get $o -errorcode]
        if {[lrange $code 0 1] eq {WUSCL CHAR_PARTIAL}} { report $c [lindex $code 2] }
        puts stderr "bin/char.tcl: $c: $r"
        set rc 1
    } else {
        report $c $r
    }
    puts [format "%s: %.1f s" $c [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
exit $rc
