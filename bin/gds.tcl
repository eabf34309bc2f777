# bin/gds.tcl -- `make gds`: the GDS view libs.ref/wuscl/gds/wuscl.gds, one
# self-contained top cell per cell, each written by Magic from its .mag alone
# and merged by KLayout (tcl/gds.tcl).  Runs inside Magic.
# (Magic's `quit` would exit 0 whatever happened: the script ends with exit.)
lappend auto_path [file join [file dirname [info script]] .. tcl]
set rc 1
if {[catch {
    package require wuscl
    # it reads the cells' .mag, which other Magic sessions may hold open, and writes none
    wuscl::m_no_file_locks
    puts "gds: [wuscl::gds] ([join [wuscl::cellnames] {, }])"
    set rc 0
} err]} { puts stderr "gds: $err" }
exit $rc
