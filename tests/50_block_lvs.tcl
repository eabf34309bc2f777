# 50_block_lvs: Magic extraction of the routed block matches the committed
# Verilog (as SPICE with the cells' CDL) in Netgen with the kit setup, judged by
# netgen's "Final result" line only; the block with one routed bias connection
# cut (spec block lvs_probe) must not match.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]

if {[catch {wuscl::block::result [file join $out lvs.txt]} lvs]} {
    check lvs_results_exist 0 $lvs
    set lvs {}
}
check lvs_block_matches {[lindex [wuscl::block::get $lvs lvs_block] 0] eq "match"} "netgen: [wuscl::block::get $lvs lvs_block]"
check lvs_cut_bias_fails {[lindex [wuscl::block::get $lvs lvs_cut] 0] ne "match"} "cutting a bias connection still matched"
# the reports the verdicts came from, re-read here
check lvs_block_report {[wuscl::block::lvs_verdict [file join $out lvs block.out]] eq "match"}
check lvs_cut_report {[wuscl::block::lvs_verdict [file join $out lvs cut.out]] ne "match"}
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
