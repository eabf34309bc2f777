# 11_cell_lvs: every cell's layout, extracted by Magic without parasitics,
# matches its CDL (written from cells/NAME.tcl, not from the layout) in netgen
# with the kit's setup, judged by the "Final result" line and by the port order
# of the CDL's .subckt line against the layout's and the cell's (wuscl::ports)
# (`make lvs`, build/verify/NAME/lvs.tsv); so does the netlist `make cells` extracted.
# Damaged copies must each fail: the tail gate's poly contact removed, the
# tail node cut, the first input pair's labels swapped, and the cell's own
# `faults` (the and2 middle node cut; the mux's select and data swapped).
# Schematic-side copies (wuscl::cdl_damage_cases): the first device of each
# model with its w or l made larger and smaller until netgen's measure of the
# difference is the kit setup's tolerance x (1 + spec verify lvs_tolerance_margin)
# must each fail, x (1 - margin) must each match; each pair of neighbouring ports
# exchanged in the .subckt line must fail (netgen alone passes it).
# Each damaged copy must also fail the logic bench after extraction (bin/lvs.tcl,
# build/verify/NAME/faultsim.tsv): its extraction with parasitics in the cell's
# place, biased by the undamaged cell, gives a wrong value (or x) on at least one
# vector of tests/cases/NAME.stim; the undamaged flat copy made the same way
# ("copy") matches in LVS and passes the bench, every vector and sample.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root tests sim simlib.tcl]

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
    foreach case {clean copy cells_lvs} {
        set ok [expr {[dict exists $r $case] && [dict get $r $case result] eq "match"}]
        check ${name}_lvs_${case}_matches {$ok} \
            "[expr {[dict exists $r $case] ? "[dict get $r $case final]; ports: [dict get $r $case ports]" : {no row}}]"
    }
    # the schematic's copies, each against the layout's extraction
    set cdlcases [wuscl::cdl_damage_cases $name [wuscl::slurp $cdl]]
    set models {}
    dict for {case d} $cdlcases {
        set want [dict get $d required]
        if {![check ${name}_lvs_${case}_ran {[dict exists $r $case]} "no row (make lvs)"]} continue
        check ${name}_lvs_${case}_damaged {[dict get $r $case damaged] >= 1} "no change made"
        check ${name}_lvs_${case}_$want {[dict get $r $case result] eq $want} \
            "[dict get $d what]: [dict get $r $case result] (netgen: [dict get $r $case final]; ports: [dict get $r $case ports])"
        if {[regexp {^cdl_(.*)_([wl])_(up|down)_(past|inside)$} $case -> dev key side where]} { dict lappend models $dev $key$side$where }
    }
    # every model's first device, both properties, both sides, just past and just inside
    set modelof [dict create]
    foreach l [split [wuscl::slurp $cdl] \n] {
        if {[regexp {^X(\S+)\s.*\s(\S+)\s+w=} $l -> d m] && ![dict exists $modelof $m]} { dict set modelof $m $d }
    }
    check ${name}_lvs_cdl_every_model {[lsort [dict keys $models]] eq [lsort [dict values $modelof]]} \
        "copies of [dict keys $models], first devices of each model [dict values $modelof]"
    dict for {dev got} $models {
        check ${name}_lvs_cdl_${dev}_all_sides {[llength [lsort -unique $got]] == 8} "$got"
    }
    set ports [wuscl::ports $name]
    check ${name}_lvs_cdl_ports_swaps {[llength [lsearch -all [dict keys $cdlcases] cdl_ports_*]] == [llength $ports] - 1} \
        "[lsearch -all -inline [dict keys $cdlcases] cdl_ports_*]"
    # and make lvs judged every row by what it requires
    foreach row [wuscl::tsv_read $tsv] {
        set case [dict get $row case]
        if {$case in {clean copy cells_lvs} || [dict exists $cdlcases $case] || [dict exists [wuscl::lvs_damages $name] $case]} continue
        check ${name}_lvs_${case}_known 0 "make lvs wrote a row no check here knows"
    }
    foreach {case how} [wuscl::lvs_damages $name] {
        set there [dict exists $r $case]
        check ${name}_lvs_${case}_damaged {$there && [dict get $r $case damaged] >= 1} \
            "the damage ($how) changed nothing in the layout"
        check ${name}_lvs_${case}_fails {$there && [dict get $r $case result] eq "nomatch"} \
            "damaged copy ($how) passed: [expr {$there ? [dict get $r $case final] : {no row}}]"
    }

    # the logic bench on each copy, at every fault corner, of the copy's current extraction
    # (a logic cell's: scl_bias's damaged copies are judged by its DC bench, tests/23)
    if {[wuscl::kind $name] ne "logic"} continue
    set ftsv [file join $::wuscl_root build verify $name faultsim.tsv]
    if {![check ${name}_faultsim_ran {[file exists $ftsv]} "no $ftsv (make lvs)"]} continue
    set f {}
    foreach row [wuscl::tsv_read $ftsv] { dict set f "[dict get $row case] [dict get $row corner]" $row }
    foreach case [concat copy [dict keys [wuscl::lvs_damages $name]]] {
        set pex [file join $::wuscl_root build verify $name lvs ${name}__$case.pex.spice]
        foreach corner [wuscl::spec sim fault_corners] {
            set k "$case $corner"
            if {![check ${name}_faultsim_${case}_${corner}_ran {[dict exists $f $k] && [dict get $f $k logic] ne "error"} \
                [expr {[dict exists $f $k] ? [dict get $f $k netlist_sha1] : "no row"}]]} continue
            set row [dict get $f $k]
            check ${name}_faultsim_${case}_${corner}_fresh {[dict get $row netlist_sha1] eq [wuscl::sim::sha1 $pex]} \
                "simulated another extraction than $pex"
            set logic [dict get $row logic]; set opn [dict get $row op]
            if {$case eq "copy"} {
                check ${name}_faultsim_copy_${corner}_passes {$logic == 0 && $opn == 0} \
                    "the undamaged copy: $logic vectors wrong, $opn samples off swing/tail"
            } else {
                check ${name}_faultsim_${case}_${corner}_caught {$logic > 0} \
                    "damaged copy ([dict get [wuscl::lvs_damages $name] $case]) gave the expected value on every vector ($opn samples off swing/tail)"
            }
        }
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

# the port order judge: the schematic's .subckt line, the layout's and wuscl::ports
# are one list (names as SPICE reads them, in any case), or the verdict is no match
set p [wuscl::ports scl_buf_1]
foreach {case sch lay want} [list \
    same        $p                                 $p                                 1 \
    lower_case  [string tolower $p]                $p                                 1 \
    sch_first2  [lreplace $p 0 1 [lindex $p 1] [lindex $p 0]]  $p                     0 \
    sch_last2   [lreplace $p end-1 end [lindex $p end] [lindex $p end-1]]  $p         0 \
    lay_first2  $p   [lreplace $p 0 1 [lindex $p 1] [lindex $p 0]]                    0 \
    both_same_swap [lreplace $p 0 1 [lindex $p 1] [lindex $p 0]] [lreplace $p 0 1 [lindex $p 1] [lindex $p 0]] 0 \
    sch_missing [lrange $p 0 end-1]                $p                                 0 \
    sch_extra   [concat $p EXTRA]                  $p                                 0 \
] {
    wuscl::write_atomic [file join $dir ports_$case.cdl] "* x\n.subckt scl_buf_1 [lrange $sch 0 2]\n+ [lrange $sch 3 end]\nXM1 a b c d m w=1 l=1\n.ends\n"
    wuscl::write_atomic [file join $dir ports_$case.spice] ".subckt scl_buf_1__copy $lay\n.ends\n"
    set problem [wuscl::port_order_problem scl_buf_1 [file join $dir ports_$case.cdl] [file join $dir ports_$case.spice] scl_buf_1__copy]
    check lvs_ports_judge_$case {($problem eq {}) == $want} "'$problem'"
}
wuscl::write_atomic [file join $dir ports_none.cdl] "* no subckt\n"
check lvs_ports_judge_no_subckt {[wuscl::port_order_problem scl_buf_1 [file join $dir ports_none.cdl] [file join $dir ports_same.spice] scl_buf_1__copy] ne {}}

# the tolerance reader: a setup's `property ... tolerance` of the group naming the model
set tmpl {set devices {}
lappend devices m_a m_b
foreach dev $devices {
@BODY@
}
set devices {}
lappend devices m_c
foreach dev $devices {
    property "-circuit1 $dev" tolerance {w 0.5} {l 0.5}
    property "-circuit2 $dev" tolerance {w 0.5} {l 0.5}
}
}
foreach {case body want} {
    read      {property "-circuit1 $dev" tolerance {w 0.02} {l 0.03}
property "-circuit2 $dev" tolerance {w 0.02} {l 0.03}} 0.02
    sides_differ {property "-circuit1 $dev" tolerance {w 0.02} {l 0.03}
property "-circuit2 $dev" tolerance {w 0.01} {l 0.03}} error
    one_side  {property "-circuit2 $dev" tolerance {w 0.02} {l 0.03}} error
    none      {property "-circuit1 $dev" parallel enable
property "-circuit2 $dev" parallel enable} error
} {
    set f [file join $dir setup_$case.tcl]
    wuscl::write_atomic $f [string map [list @BODY@ $body] $tmpl]
    if {$want eq "error"} {
        check_error lvs_tolerance_$case {wuscl::netgen_tolerance m_b w $f} "*no single tolerance*"
    } else {
        check lvs_tolerance_$case {[wuscl::netgen_tolerance m_b w $f] == $want}
    }
}
# the kit's setup gives one for w and l of each device the cells use
foreach model [lsort -unique [dict values [wuscl::spec kit devices]]] {
    foreach key {w l} {
        set bad [catch {wuscl::netgen_tolerance $model $key} t]
        check lvs_tolerance_kit_${model}_$key {!$bad && $t > 0 && $t < 1} $t
    }
}
