# block/lvs.tcl -- LVS of the routed block with Netgen and the kit's setup:
#     tclsh block/lvs.tcl
# Reference: SPICE written from the committed Verilog (block/scl_spine.v) plus the
# cells' CDL (kit taps and fills carry no devices; the kit setup ignores them).
# Layouts: build/block/magic/scl_spine.spice (as routed) and
# build/block/cases/lvs_cut/scl_spine.spice (one bias connection cut, must fail).
# Writes build/block/lvs/{ref.spice,*.out} and build/block/lvs.txt ("key verdict").
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl
source [file join [file dirname [info script]] block.tcl]

set top [wuscl::block::name]
set out [wuscl::block::dir]
file delete [file join $out lvs.txt]
set dir [wuscl::rundir block lvs]
set cdl [wuscl::block::view cdl]
set ref [file join $dir ref.spice]
wuscl::write_atomic $ref [wuscl::block::spice_text [file join $wuscl::block::here $top.v] $cdl]

set setup [wuscl::kitfile netgen]
set t "# written by block/lvs.tcl; verdict = netgen's Final result line\n"
append t "cdl $cdl\n"
foreach {case layout} [list block [file join $out magic $top.spice] \
                            cut   [file join $out cases lvs_cut $top.spice]] {
    set rpt [file join $dir $case.out]
    file delete $rpt
    if {![file exists $layout]} { error "wuscl: block: missing $layout (run block/magic.tcl)" }
    # netgen exits 0 whether or not the circuits match; the report says which
    catch {exec netgen -batch lvs [list $layout $top] [list $ref $top] $setup $rpt \
               >& [file join $dir $case.log]}
    append t "lvs_$case [list [wuscl::block::lvs_verdict $rpt]]\n"
}
wuscl::write_atomic [file join $out lvs.txt] $t
puts $t
