# bin/views.tcl -- `make views`: every view of every built cell.  Runs inside Magic.
# (Magic's `quit` would exit 0 whatever happened: the script ends with exit.)
lappend auto_path [file join [file dirname [info script]] .. tcl]
set rc 1
if {[catch {
    package require wuscl
    # it reads the cells' .mag, which other Magic sessions may hold open, and writes none
    wuscl::m_no_file_locks
    set rc [wuscl::each_cell views { puts "views: $name: [wuscl::views $name]" }]
} err]} { puts stderr "views: $err" }
exit $rc
