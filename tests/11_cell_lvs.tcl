# 11_cell_lvs: every cell's layout, extracted by Magic without parasitics,
# matches its CDL (written from cells/NAME.tcl, not from the layout) in netgen
# with the kit's setup, judged by the "Final result" line alone (`make lvs`,
# build/verify/NAME/lvs.tsv); so does the netlist `make cells` extracted.
# Damaged copies must each fail: the tail gate's poly contact removed, the
# tail node cut, the first input pair's labels swapped.
source [file join [file dirname [info script]] lib.tcl]

foreach name [wuscl::cellnames] {
    set mag [wuscl::viewfile mag $name]
    set cdl [wuscl::viewfile cdl $name]
    if {![check ${name}_layout_exists {[file exists $mag]} "no layout $mag"]} continue
    check ${name}_cdl_exists {[file exists $cdl]} "no CDL $cdl"
    set tsv [file join $::wuscl_root build verify $name lvs.tsv]
    if {![check ${name}_lvs_ran {[file exists $tsv]} "no $tsv (make lvs)"]} continue
    check ${name}_lvs_newer_than_layout {[file mtime $tsv] >= [file mtime $mag]} "$tsv is older than $mag (make lvs)"
    set r {}
    foreach row [wuscl::tsv_read $tsv] { dict set r [dict get $row case] $row }
    foreach case {clean cells_lvs} {
        set ok [expr {[dict exists $r $case] && [dict get $r $case result] eq "match"}]
        check ${name}_lvs_${case}_matches {$ok} \
            "[expr {[dict exists $r $case] ? [dict get $r $case final] : {no row}}]"
    }
    foreach {case how} [wuscl::lvs_damages $name] {
        set there [dict exists $r $case]
        check ${name}_lvs_${case}_damaged {$there && [dict get $r $case damaged] >= 1} \
            "the damage ($how) changed nothing in the layout"
        check ${name}_lvs_${case}_fails {$there && [dict get $r $case result] eq "nomatch"} \
            "damaged copy ($how) passed: [expr {$there ? [dict get $r $case final] : {no row}}]"
    }
}

# the judge: only "Circuits match uniquely." after "Final result:" is a match
set dir [wuscl::rundir tests verify_lvs_result]
foreach {case text want} {
    match         "x\nFinal result: Circuits match uniquely.\n.\n\nmore\n"                     1
    property_err  "Final result: Circuits match uniquely.\nProperty errors were found.\n"      0
    pins          "Final result: Top level cell failed pin matching.\n"                       0
    nomatch       "Final result: Netlists do not match.\n"                                    0
    no_line       "Circuits match uniquely.\n"                                                 0
} {
    wuscl::write_atomic [file join $dir $case.out] $text
    check lvs_judge_$case {[dict get [wuscl::lvs_result [file join $dir $case.out]] match] == $want}
}
