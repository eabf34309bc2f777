package ifneeded wuscl 0.1 [list source [file join $dir wuscl.tcl]]
