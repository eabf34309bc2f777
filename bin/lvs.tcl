#!/usr/bin/env tclsh
# make lvs -- every cell (or the cells named): Magic extraction (no parasitics)
# against libs.ref/wuscl/cdl/NAME.cdl with netgen and the kit's setup, plus
# damaged copies that must fail.  Results: build/verify/NAME/lvs.tsv.
# Exits 1 if any verdict fails.
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl

set names [expr {$argc ? $argv : [wuscl::cellnames]}]
set failed 0
foreach name $names {
    if {[catch {wuscl::verify_lvs $name} rows]} {
        puts stderr "lvs $name: ERROR: $rows"
        incr failed
        continue
    }
    set bad [wuscl::lvs_problems $rows]
    puts "lvs $name: [expr {$bad eq {} ? "ok" : "FAILED"}] ([llength $rows] checks)"
    foreach b $bad { puts "    $b" }
    if {$bad ne {}} { incr failed }
}
exit [expr {$failed > 0}]
