# 11_cell_lvs_cdl_case: the shared case c-lvs-damage (its make_damaged.py writes
# damaged copies of a cell's committed CDL and expect.tsv, the verdict each must
# get) run on every cell: each copy against a fresh Magic extraction of the cell's
# committed layout, judged by wuscl::lvs_compare, the judgement `make lvs` applies
# (netgen's exact "Circuits match uniquely." and the .subckt port order).  The
# case's copies: one device's w or l just inside the kit netgen setup's 1 %
# (match) and just past it (no match), and the first two ports of the .subckt
# line exchanged (no match: netgen alone passes it).  The committed CDL itself
# must match.  Output under build/tests/lvs_cdl_case/NAME.
source [file join [file dirname [info script]] lib.tcl]

if {[catch {shared_case c-lvs-damage} case]} {
    check lvs_cdl_case_found 0 $case
    return
}
set script [file join $case make_damaged.py]
foreach name [wuscl::cellnames] {
    set dir [wuscl::rundir tests lvs_cdl_case $name]
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    set copies [file join $dir copies]
    set t0 [clock milliseconds]
    set bad [catch {exec python3 $script $::wuscl_root $copies $name 2>@1} msg]
    if {![check ${name}_cdl_case_written {!$bad} $msg]} continue
    set bad [catch {wuscl::lvs_extract $name [file join $dir layout]} spice]
    if {![check ${name}_cdl_case_extracted {!$bad} $spice]} continue
    set res [wuscl::lvs_compare $name $spice $name [wuscl::viewfile cdl $name] [file join $dir undamaged.lvs.out]]
    check ${name}_cdl_case_undamaged_matches {[dict get $res match]} "netgen: [dict get $res final]; ports: [dict get $res ports]"
    set rows [wuscl::tsv_read [file join $copies expect.tsv]]
    check ${name}_cdl_case_has_both_verdicts {[lsort -unique [lmap r $rows {dict get $r required}]] eq {match nomatch}} \
        "expect.tsv: [lmap r $rows {dict get $r case}]"
    foreach r $rows {
        set c [dict get $r case]
        set cdl [file join $copies $name.$c.cdl]
        if {![check ${name}_cdl_case_${c}_written {[file exists $cdl]} "no $cdl"]} continue
        check ${name}_cdl_case_${c}_damaged {[wuscl::slurp $cdl] ne [wuscl::slurp [wuscl::viewfile cdl $name]]} \
            "$cdl is the committed CDL"
        set res [wuscl::lvs_compare $name $spice $name $cdl [file join $dir $c.lvs.out]]
        set got [expr {[dict get $res match] ? "match" : "nomatch"}]
        check ${name}_cdl_case_${c}_[dict get $r required] {$got eq [dict get $r required]} \
            "[dict get $r damage]: $got (netgen: [dict get $res final]; ports: [dict get $res ports])"
    }
    puts "$name: [llength $rows] copies of the case, [expr {[clock milliseconds] - $t0}] ms"
}
