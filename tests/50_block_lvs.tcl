# 50_block_lvs: Magic extraction of the routed block matches the committed
# Verilog (as SPICE with the cells' CDL) in Netgen with the kit setup, judged by
# netgen's "Final result" line and each cell CDL's port order against the cell's
# .subckt in the block's extraction and wuscl::ports; the block with one routed
# bias connection cut (spec block lvs_probe) must not match, nor must the block
# against cell CDLs with the first two ports of the .subckt line exchanged (which
# netgen alone matches: it pairs pins by name).
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]

if {[catch {wuscl::block::result [file join $out lvs.txt]} lvs]} {
    check lvs_results_exist 0 $lvs
    set lvs {}
}
check lvs_block_matches {[lindex [wuscl::block::get $lvs lvs_block] 0] eq "match"} "netgen: [wuscl::block::get $lvs lvs_block]"
check lvs_cut_bias_fails {[lindex [wuscl::block::get $lvs lvs_cut] 0] ne "match"} "cutting a bias connection still matched"
check lvs_block_netgen_matches {[lindex [wuscl::block::get $lvs lvs_block_netgen] 0] eq "match"} "netgen: [wuscl::block::get $lvs lvs_block_netgen]"
check lvs_ports_swapped_fails {[lindex [wuscl::block::get $lvs lvs_ports] 0] ne "match"} "cell CDLs with two ports exchanged matched"
# ... for the port order of each cell (netgen alone, pairing pins by name, passes it)
set pv [join [wuscl::block::get $lvs lvs_ports]]
foreach c [wuscl::block::cells] {
    set p [wuscl::ports $c]
    check lvs_ports_swapped_${c}_named {[string first "$c: schematic ports '[lreplace $p 0 1 [lindex $p 1] [lindex $p 0]]'" $pv] >= 0} "verdict: $pv"
}
check lvs_ports_swapped_netgen_alone_matches {[lindex [wuscl::block::get $lvs lvs_ports_netgen] 0] eq "match"} \
    "netgen: [wuscl::block::get $lvs lvs_ports_netgen] (the case no longer shows what the port order check adds)"
# the reports the verdicts came from, re-read here
check lvs_block_report {[wuscl::block::lvs_verdict [file join $out lvs block.out]] eq "match"}
check lvs_cut_report {[wuscl::block::lvs_verdict [file join $out lvs cut.out]] ne "match"}
check lvs_ports_report {[wuscl::block::lvs_verdict [file join $out lvs ports.out]] eq "match"}
# the ports case's reference was written through the exchanged .subckt lines
set ref [expr {[catch {wuscl::block::slurp [file join $out lvs ref_ports.spice]} x] ? "" : $x}]
foreach c [wuscl::block::cells] {
    if {![regexp -line {^\.include (.*)$} [lsearch -inline -regexp [split $ref \n] "^\\.include .*/$c\\.cdl\$"] -> inc]} {
        check lvs_ports_ref_includes_$c 0 "ref_ports.spice includes no copy of $c.cdl"
        continue
    }
    set p [wuscl::ports $c]
    check lvs_ports_ref_${c}_swapped {[lindex [wuscl::subckt_ports $inc $c] 1] eq [lreplace $p 0 1 [lindex $p 1] [lindex $p 0]]} "$inc"
}
# the cut case fails for the cut itself: netgen names the probe pin's net fragment
if {![catch {wuscl::block::result [file join $out route.txt]} r]} {
    lassign [wuscl::block::get $r lvs_probe] inst pin
    set rep [expr {[catch {wuscl::block::slurp [file join $out lvs cut.out]} x] ? "" : $x}]
    check lvs_cut_names_probe {[regexp -line "^Net: $inst/$pin\\s" $rep]} "netgen's cut report does not name $inst/$pin"
} else {
    check lvs_route_results_exist 0 $r
}
# the verdict reader: only an exact "Circuits match uniquely." passes
set tdir [wuscl::rundir block tests]
foreach {name line expect} {
    exact           {Final result: Circuits match uniquely.}                          match
    port_errors     {Final result: Circuits match uniquely with port errors.}         no
    property_errors {Final result: Circuits match uniquely with property errors.}     no
    port_prop       {Final result: Circuits match uniquely with port and property errors.} no
    not_unique      {Final result: Circuits match correctly.}                          no
    no_match        {Final result: Netlists do not match.}                             no
} {
    set f [file join $tdir verdict_$name.out]
    wuscl::write_atomic $f "Circuits match uniquely.\n$line\n"
    set v [wuscl::block::lvs_verdict $f]
    check lvs_verdict_$name {$expect eq "match" ? $v eq "match" : $v ne "match"} "read '$v'"
}
set f [file join $tdir verdict_none.out]
wuscl::write_atomic $f "Circuits match uniquely.\n"
check lvs_verdict_without_final_line {[wuscl::block::lvs_verdict $f] ne "match"}
check_error lvs_verdict_missing_report {wuscl::block::lvs_verdict [file join $tdir nowhere.out]} "*missing*"
