# bin/cells.tcl -- `make cells`: every cell of cells/*.tcl, laid out and extracted.
# Runs inside Magic.  A cell that already has a .mag is rebuilt at the
# operating point it was built with; a new one gets the spec's defaults.
# (Magic's `quit` would exit 0 whatever happened: the script ends with exit.)
lappend auto_path [file join [file dirname [info script]] .. tcl]
set rc 1
if {[catch {
    package require wuscl
    set rc [wuscl::each_cell cells {
        set op {}
        if {[file exists [wuscl::viewfile mag $name]]} {
            set b [wuscl::built_op $name]
            set op [list -itail [dict get $b itail] -swing [dict get $b swing]]
        }
        wuscl::cell $name {*}$op
        wuscl::extract $name
        puts "cells: $name built and extracted"
    }]
} err]} { puts stderr "cells: $err" }
exit $rc
