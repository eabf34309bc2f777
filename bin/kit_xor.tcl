#!/usr/bin/env tclsh
# make xor -- no wuscl cell may equal a kit cell on diff/poly/li1/met1
# (bin/kit_xor.py in KLayout), with controls that show the check can fail.
# Results: build/verify/xor.tsv.  Exits 1 if any verdict fails.
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl

set names [expr {$argc ? $argv : [wuscl::cellnames]}]
if {[catch {wuscl::verify_xor $names} rows]} {
    puts stderr "xor: ERROR: $rows"
    exit 1
}
set bad [wuscl::xor_problems $rows]
puts "xor: [expr {$bad eq {} ? "ok" : "FAILED"}] ([llength $rows] rows)"
foreach b $bad { puts "    $b" }
exit [expr {$bad ne {}}]
