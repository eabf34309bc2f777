#!/usr/bin/env tclsh
# make drc -- every cell (or the cells named) between kit taps and in an
# abutment array, Magic full DRC and the kit's KLayout deck, with spacing
# probes; then the kit control cell through the same wrappers.
# Results: build/verify/NAME/drc.tsv.  Exits 1 if any verdict fails.
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl

set names [expr {$argc ? $argv : [wuscl::cellnames]}]
set control [wuscl::spec verify kit_control]
set failed 0
foreach name [concat $names [list $control]] {
    set mag [expr {$name eq $control ? [wuscl::kit_control_mag] : {}}]
    if {[catch {wuscl::verify_drc $name $mag} rows]} {
        puts stderr "drc $name: ERROR: $rows"
        incr failed
        continue
    }
    set bad [wuscl::drc_problems $rows]
    puts "drc $name: [expr {$bad eq {} ? "ok" : "FAILED"}] ([llength $rows] checks)"
    foreach b $bad { puts "    $b" }
    if {$bad ne {}} { incr failed }
}
exit [expr {$failed > 0}]
