# block/lvs.tcl -- LVS of the routed block with Netgen and the kit's setup:
#     tclsh block/lvs.tcl
# Reference: SPICE written from the committed Verilog (block/<name>.v) plus the CDL
# of every cell it uses (kit taps and fills carry no devices; the kit setup ignores them).
# Layouts: build/block/magic/<name>.spice (as routed) and
# build/block/cases/lvs_cut/<name>.spice (one bias connection cut, must fail).
# A verdict is netgen's Final result line and the port order: netgen pairs each
# cell's pins by name and the reference's instance lines follow each CDL's own
# .subckt order, so a cell CDL listing its ports in another order than the cell's
# layout still matches in netgen (wuscl::port_order_problem, as cell LVS judges
# it: each CDL against the cell's .subckt in the block's extraction and
# wuscl::ports).  Case ports: the routed block against a reference from copies of
# the cells' CDL with the first two ports of each .subckt line exchanged (must
# fail; netgen's own verdict on it is kept beside it, lvs_ports_netgen).
# Writes build/block/lvs/{ref.spice,*.out} and build/block/lvs.txt ("key verdict").
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl
source [file join [file dirname [info script]] block.tcl]

set top [wuscl::block::name]
set out [wuscl::block::dir]
file delete [file join $out lvs.txt]
set dir [wuscl::rundir block lvs]
set cdls {}
foreach c [wuscl::block::cells] { dict set cdls $c [wuscl::block::view cdl $c] }
set ref [file join $dir ref.spice]
wuscl::write_atomic $ref [wuscl::block::spice_text [file join $wuscl::block::here $top.v] $cdls]

# the cells' CDL with the first two ports of each .subckt line exchanged
set swapped {}
dict for {c f} $cdls {
    set cases [wuscl::cdl_damage_cases $c [wuscl::slurp $f]]
    set first [lindex [lsearch -all -inline -glob [dict keys $cases] cdl_ports_*] 0]
    set copy [file join $dir ports $c.cdl]
    file mkdir [file dirname $copy]
    wuscl::write_atomic $copy [dict get $cases $first text]
    dict set swapped $c $copy
}
set ref_ports [file join $dir ref_ports.spice]
wuscl::write_atomic $ref_ports [wuscl::block::spice_text [file join $wuscl::block::here $top.v] $swapped]

# each cell's CDL against its .subckt in the block's extraction: "" or what differs
proc port_problems {cdls layout} {
    set bad {}
    dict for {c f} $cdls {
        set p [wuscl::port_order_problem $c $f $layout $c]
        if {$p ne {}} { lappend bad "$c: $p" }
    }
    return [join $bad { | }]
}

set setup [wuscl::kitfile netgen]
set t "# written by block/lvs.tcl; verdict = netgen's Final result line and the cells' port order\n"
dict for {c f} $cdls { append t "cdl_$c $f\n" }
foreach {case layout reference cells} [list \
        block [file join $out magic $top.spice]         $ref       $cdls \
        cut   [file join $out cases lvs_cut $top.spice] $ref       $cdls \
        ports [file join $out magic $top.spice]         $ref_ports $swapped] {
    set rpt [file join $dir $case.out]
    file delete $rpt
    if {![file exists $layout]} { error "wuscl: block: missing $layout (run block/magic.tcl)" }
    # netgen exits 0 whether or not the circuits match; the report says which
    catch {exec netgen -batch lvs [list $layout $top] [list $reference $top] $setup $rpt \
               >& [file join $dir $case.log]}
    set netgen [wuscl::block::lvs_verdict $rpt]
    set ports [port_problems $cells $layout]
    append t "lvs_$case [list [expr {$ports eq {} ? $netgen : "port order: $ports"}]]\n"
    append t "lvs_${case}_netgen [list $netgen]\n"
}
wuscl::write_atomic [file join $out lvs.txt] $t
puts $t
