# block/sta.tcl -- static timing of the routed block at every corner of spec block rc,
# each library corner with the RC corner it is paired with:
#     sta -no_init -exit block/sta.tcl
# Reads the committed netlist and SDC (derates and limits are in the SDC), the
# Liberty per corner and the SPEF that block/pnr.tcl extracted with that corner's
# OpenRCX rules (build/block/route.txt says which).  Writes into build/block/:
#     sta_<corner>.rpt   full report of every timed wire pair, max and min
#     sta_limits.rpt     max slew / capacitance / fanout checks with the limits STA applied
#     sta_checks_<corner>.rpt  the corner's worst setup path and every pin's max slew /
#                              capacitance / fanout row (the gates of tests/50_block_sta)
#     sta_paths.tsv      corner from to path_delay arrival slack, one line per wire pair STA times
#                        (wuscl::block::timed_paths: the expected paths and the cross pairs)
#     sta_nonpaths.tsv   corner from to paths: how many paths STA finds between an input and
#                        an output outside its cone (wuscl::block::nonpaths; must be 0)
#     sta_setup.txt      what was read for each corner (the SDC test compares it with the spec)
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl
source [file join [file dirname [info script]] block.tcl]

set top [wuscl::block::name]
set out [wuscl::block::dir]
foreach f [glob -nocomplain [file join $out sta_*]] { file delete $f }
set route [wuscl::block::result [file join $out route.txt]]
set rcpairs [wuscl::spec block rc]
set corners [dict keys $rcpairs]

define_corners {*}$corners
set setup "# written by block/sta.tcl\n"
set sdc [file join $wuscl::block::here $top.sdc]
append setup "sdc $sdc\n"
foreach corner $corners {
    set lib [wuscl::block::view lib $corner]
    read_liberty -corner $corner $lib
    append setup "lib_$corner $lib\n"
}
read_verilog [file join $wuscl::block::here $top.v]
link_design $top
read_sdc $sdc
foreach corner $corners {
    set rc [dict get $rcpairs $corner]
    # pnr.tcl recorded: spef_<corner> <rc> <spef> <rules>
    lassign [dict get $route spef_$corner] got_rc spef rules
    if {$got_rc ne $rc} { error "wuscl: block: corner $corner was extracted at $got_rc, spec says $rc" }
    read_spef -corner $corner $spef
    append setup "rc_$corner $rc $spef $rules\n"
}

set tsv "corner\tfrom\tto\tpath_delay\tarrival_ns\tslack_ns\n"
foreach corner $corners {
    set rpt [file join $out sta_$corner.rpt]
    set fmt {-fields {slew cap input_pins} -digits 3}
    # each wire pair on its own (the worst-per-endpoint report would hide the
    # direct IN_N -> OUTk_N arc behind the cross arc IN_P -> OUTk_N)
    set f [open $rpt w]; close $f
    foreach {from to} [wuscl::block::timed_paths] {
        foreach pd {max min} {
            report_checks -corner $corner -path_delay $pd -from [get_ports $from] -to [get_ports $to] {*}$fmt >> $rpt
        }
    }
    foreach {from to} [wuscl::block::timed_paths] {
        foreach pd {max min} {
            set ends [find_timing_paths -from [get_ports $from] -to [get_ports $to] \
                          -corner $corner -path_delay $pd]
            if {[llength $ends] == 0} {
                append tsv "$corner\t$from\t$to\t$pd\tnone\tnone\n"
                continue
            }
            set pe [lindex $ends 0]
            set arr [sta::time_sta_ui [[$pe path] arrival]]
            set slk [sta::time_sta_ui [$pe slack]]
            append tsv [format "%s\t%s\t%s\t%s\t%.4f\t%.4f\n" $corner $from $to $pd $arr $slk]
        }
    }
}
# the pairs outside every cone: STA must find no path between them
set non "corner\tfrom\tto\tpaths\n"
foreach corner $corners {
    foreach {from to} [wuscl::block::nonpaths] {
        set n 0
        foreach pd {max min} {
            incr n [llength [find_timing_paths -from [get_ports $from] -to [get_ports $to] -corner $corner -path_delay $pd]]
        }
        append non "$corner\t$from\t$to\t$n\n"
    }
}
wuscl::write_atomic [file join $out sta_nonpaths.tsv] $non

# limits as STA applies them (all corners): the worst pin of each check with its limit
set lim [file join $out sta_limits.rpt]
set digits [wuscl::spec block sta_digits]
report_check_types -max_slew -max_capacitance -max_fanout -verbose -digits $digits > $lim
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits $digits >> $lim
# per corner, the gates' input: the worst setup path, and every pin's row of each
# limit (not -violators: its filter drops small capacitance violations)
set npins [expr {[llength [get_pins -hierarchical *]] + [llength [get_ports *]]}]
foreach corner $corners {
    set f [file join $out sta_checks_$corner.rpt]
    report_check_types -max_delay -verbose -scenes $corner -digits $digits > $f
    report_check_types -max_slew -max_capacitance -max_fanout -scenes $corner \
        -max_count $npins -digits $digits >> $f
}

# derates as STA applies them: one path's arrival with and without them.  Input
# delay is 0 and derates scale delays only, so the ratio is the derate itself.
lassign [lrange [wuscl::block::paths] 0 1] from to
foreach {pd side} {max late min early} {
    foreach corner $corners {
        set pe [lindex [find_timing_paths -from [get_ports $from] -to [get_ports $to] -corner $corner -path_delay $pd] 0]
        dict set derated $pd $corner [[$pe path] arrival]
    }
}
unset_timing_derate
foreach {pd side} {max late min early} {
    foreach corner $corners {
        set pe [lindex [find_timing_paths -from [get_ports $from] -to [get_ports $to] -corner $corner -path_delay $pd] 0]
        set ratio [expr {[dict get $derated $pd $corner] / [[$pe path] arrival]}]
        append setup [format "derate_%s_%s %.9f\n" $side $corner $ratio]
    }
}

wuscl::write_atomic [file join $out sta_paths.tsv] $tsv
wuscl::write_atomic [file join $out sta_setup.txt] $setup
puts $tsv
