# tests/xcheck/hd_extract.tcl -- run inside Magic (sky130A tech):
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#           tests/xcheck/hd_extract.tcl </dev/null
# Reads the kit's sky130_fd_sc_hd GDS (in place, from PDK_ROOT), extracts the
# comparison cell (spec xcheck hd_cell) with every parasitic capacitance, the
# same ext2spice style as our own cells (spec extract style), into
# build/xcheck/hd/<cell>.pex.spice.  Nothing of the kit is copied into the repo.
lappend auto_path [file normalize [file join [file dirname [info script]] .. .. tcl]]
package require wuscl
set cell [wuscl::spec xcheck hd_cell]
set gds [file join [wuscl::kitfile hd] gds [file tail [wuscl::spec kit hd]].gds]
set dir [wuscl::rundir xcheck hd]
set out [file join $dir $cell.pex.spice]
if {[catch {
    if {![file exists $gds]} { error "no kit GDS $gds" }
    cd $dir
    gds readonly true
    gds read $gds
    load $cell
    select top cell
    extract path $dir
    extract all
    ext2spice lvs
    ext2spice cthresh [dict get [wuscl::spec extract style] cthresh]
    ext2spice -o $out.tmp
    file rename -force $out.tmp $out
} msg]} {
    puts stderr "xcheck: hd extraction failed: $msg"
    exit 1
}
puts "xcheck: extracted $cell -> $out"
quit -noprompt
