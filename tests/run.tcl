#!/usr/bin/env tclsh
# tests/run.tcl -- run every tests/NN_*.tcl in order, print tests/unmet.tsv,
# and end with the line "N passed, N failed".  Order follows the project rule:
# central cells and the routed block first, then sequential cells, then more.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set pass 0; set fail 0; set unmet 0
set only [lindex $argv 0]
foreach t [lsort [glob tests/\[0-9\]\[0-9\]_*.tcl]] {
    if {$only ne "" && ![string match *$only* $t]} continue
    puts "== $t"
    set rc [catch {exec tclsh $t 2>@1} out]
    foreach line [split $out \n] {
        puts $line
        if {[string match "PASS: *" $line]} { incr pass }
        if {[string match "FAIL: *" $line]} { incr fail }
        if {[string match "UNMET: *" $line]} { incr unmet }
    }
    # a test file that dies without saying FAIL still counts as one failure
    if {$rc && ![string match "*FAIL: *" $out]} {
        puts "FAIL: $t -- exited with an error"
        incr fail
    }
}
puts "== tests/unmet.tsv (figures not yet met)"
set f [open tests/unmet.tsv]; puts -nonewline [read $f]; close $f
# unmet figures are the only checks allowed to wait: they count as skipped
puts "$pass passed, $fail failed, $unmet skipped"
exit [expr {$fail > 0}]
