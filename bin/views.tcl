# bin/views.tcl -- `make views`: every view of every built cell.  Runs inside Magic.
# (Magic's `quit` would exit 0 whatever happened: the script ends with exit.)
lappend auto_path [file join [file dirname [info script]] .. tcl]
set rc 0
if {[catch {
    package require wuscl
    set names [expr {[info exists env(CELLS)] && $env(CELLS) ne "" ? $env(CELLS) : [wuscl::cellnames]}]
    foreach name $names {
        if {[catch { puts "views: $name: [wuscl::views $name]" } err]} {
            puts stderr "views: $name: $err"
            set rc 1
        }
    }
} err]} {
    puts stderr "views: $err"
    set rc 1
}
exit $rc
