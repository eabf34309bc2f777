#!/usr/bin/env tclsh
# make lvs -- every cell (or the cells named): Magic extraction (no parasitics)
# against libs.ref/wuscl/cdl/NAME.cdl with netgen and the kit's setup and the
# port order check (wuscl::lvs_compare), plus damaged layout copies that must
# fail and damaged schematic copies (a w or l just past the setup's tolerance
# or two ports exchanged: must fail; just inside it: must match).
# Results: build/verify/NAME/lvs.tsv (each row with the verdict it requires).
# Then the logic bench after extraction (tests/sim/simlib.tcl, as `make sim`
# runs it) on each damaged copy's extraction with parasitics, and on an undamaged
# flat copy made the same way, at `sim fault_corners`, the bias from the
# undamaged cell: build/verify/NAME/faultsim.tsv (case corner logic op), the
# vectors of wrong sign and the samples off the stated swing or tail current.
# tests/11_cell_lvs.tcl judges both.  Exits 1 if any verdict fails.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require wuscl
source [file join $here .. tests sim simlib.tcl]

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

    # the logic bench on each copy (a logic cell's); a case that does not run is kept as an error row
    if {[wuscl::kind $name] ne "logic"} continue
    set dir [wuscl::verifydir $name lvs]
    set netlist [wuscl::sim::netlist $name]
    set op [wuscl::sim::cell_op $name]
    set vecs [wuscl::sim::stim_read $name]
    set frows {}
    foreach case [concat copy [dict keys [wuscl::lvs_damages $name]]] {
        set dut [file join $dir ${name}__$case.pex.spice]
        foreach corner [wuscl::spec sim fault_corners] {
            if {[catch {wuscl::sim::run_fault $name [file join $dir faultsim $case] $corner $netlist $dut $vecs $op} r]} {
                lappend frows [list $case $corner error error [string map {\t { } \n { }} $r]]
                continue
            }
            set n [wuscl::sim::fault_counts $name $vecs $r $op]
            lappend frows [list $case $corner [dict get $n logic] [dict get $n op] [wuscl::sim::sha1 $dut]]
        }
    }
    wuscl::tsv_write [file join [wuscl::verifydir $name] faultsim.tsv] {case corner logic op netlist_sha1} $frows
    set fbad {}
    foreach r $frows {
        lassign $r case corner logic opn
        if {$logic eq "error"} { lappend fbad "$case $corner: [lindex $r 4]"; continue }
        set caught [expr {$logic + $opn > 0}]
        if {$caught != ($case ne "copy")} { lappend fbad "$case $corner: $logic vectors of wrong sign, $opn samples off swing/tail" }
    }
    puts "lvs $name: logic bench on [llength $frows] copies: [expr {$fbad eq {} ? "ok" : "FAILED"}]"
    foreach b $fbad { puts "    $b" }
    if {$fbad ne {}} { incr failed }
}
exit [expr {$failed > 0}]
