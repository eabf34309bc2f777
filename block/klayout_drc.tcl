# block/klayout_drc.tcl -- the kit's KLayout deck (sky130A_mr.drc) on the merged GDS
# of the block (assembled from the cells' own GDS: block/merge.tcl) and on the two DRC cases:
#     tclsh block/klayout_drc.tcl
# The deck checks nothing unless feol/beol/offgrid are switched on and top_cell
# is named, so all four are always passed.  Writes build/block/klayout/*.lyrdb
# and build/block/klayout_drc.txt ("<case>_errors N" = number of items; a report
# that is not whole stops the step with an error naming it: wuscl::read_lyrdb).
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl
source [file join [file dirname [info script]] block.tcl]

set top [wuscl::block::name]
set out [wuscl::block::dir]
file delete [file join $out klayout_drc.txt]
set dir [wuscl::rundir block klayout]
set deck [wuscl::kitfile klayout_drc]
set t "# written by block/klayout_drc.tcl: $deck with feol beol offgrid, top_cell $top\n"
foreach {case gds} [list block [file join $out $top.gds] \
                         case_inside [file join $out cases drc_inside.gds] \
                         case_past [file join $out cases drc_past.gds]] {
    if {![file exists $gds]} { error "wuscl: block: missing $gds (run block/merge.tcl)" }
    set db [file join $dir $case.lyrdb]
    file delete $db
    exec klayout -b -r $deck -rd input=$gds -rd report=$db -rd top_cell=$top \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 >& [file join $dir $case.log]
    # the sections the deck says it ran (proof that the switches took)
    set log [wuscl::block::slurp [file join $dir $case.log]]
    set sections [lsort -unique [regexp -all -inline -line {^[A-Z-]+(?= section$)} $log]]
    append t "${case}_sections [list $sections]\n"
    append t [wuscl::block::klayout_lines $case $db]
}
wuscl::write_atomic [file join $out klayout_drc.txt] $t
puts $t
