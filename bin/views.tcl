# bin/views.tcl -- `make views`: every view of every built cell.  Runs inside Magic.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require wuscl
set names [expr {[info exists env(CELLS)] && $env(CELLS) ne "" ? $env(CELLS) : [wuscl::cellnames]}]
set rc 0
foreach name $names {
    if {[catch { puts "views: $name: [wuscl::views $name]" } err]} {
        puts stderr "views: $name: $err"
        set rc 1
    }
}
quit -noprompt
exit $rc
