# block/block.tcl -- the routed block (spec block name): structure, netlist, SDC, SPICE,
# and the verdict parsers every block test uses.  Loads in any Tcl (tclsh,
# openroad, sta, magic, netgen) after `package require wuscl`.
#
#   wuscl::block::netlist        {inst master {pin signal ...} ...}: the datapath from the spec
#   wuscl::block::instances      {inst master {pin net ...} ...}: the same, wire by wire
#   wuscl::block::paths          expected timing paths, from the netlist's cones (nonpaths: none;
#                                timed_paths: with the cross pairs, what the report's slowest is over)
#   wuscl::block::expect VALUES  the datapath's function as the spec states it
#   wuscl::block::verilog_text   structural Verilog (committed as block/<name>.v)
#   wuscl::block::sdc_text       SDC (committed as block/<name>.sdc)
#   wuscl::block::sdc_check FILE mismatches between an SDC file and the spec
#   wuscl::block::spice_text     LVS reference netlist from the Verilog + every cell's CDL
#   wuscl::block::view VIEW ?CELL|CORNER?  committed library view

namespace eval wuscl::block {
    variable here [file normalize [file dirname [info script]]]
}

proc wuscl::block::name {} { return [wuscl::spec block name] }
proc wuscl::block::dir {} { return [wuscl::rundir block] }

# --- structure -------------------------------------------------------------------
#
# The datapath (spec block width, enable_fanout): data inputs D0..D(width-1), each
# masked by an scl_and2_1 with the enable (Mk = Dk & EN; data on A, the upper pair,
# enable on B, the lower pair); EN reaches the masks through scl_buf_1 buffers,
# each driving at most enable_fanout masks; an scl_xor2_1 tree reduces the masked
# word to its parity (adjacent pairs per level, an odd one passes to the next);
# an scl_mux2_1 selects Y = SEL ? parity : M0; the parity and Y leave through one
# scl_buf_1 each (PAR, Y).  Every signal is a differential pair X_P/X_N.

# Differential signal S as its two wires.
proc wuscl::block::pair {s} { return [list ${s}_P ${s}_N] }

proc wuscl::block::width {} {
    set w [wuscl::spec block width]
    set f [wuscl::spec block enable_fanout]
    set lim [dict get [wuscl::spec block limits] max_fanout]
    if {![string is integer -strict $w] || $w < 2} { error "wuscl: block: width $w: the parity tree needs 2 inputs or more" }
    if {![string is integer -strict $f] || $f < 1 || $f > $lim} {
        error "wuscl: block: enable_fanout $f must be 1..max_fanout $lim"
    }
    return $w
}
# Logic signals at the block's edge, in port order.
proc wuscl::block::in_signals {} {
    set s {}
    for {set k 0} {$k < [width]} {incr k} { lappend s D$k }
    return [concat $s EN SEL]
}
proc wuscl::block::out_signals {} { return {PAR Y} }

# The netlist: {inst master {pin signal ...} ...}, pins as the cell's logic
# inputs and outputs (each a differential pair), in the order cells are made.
proc wuscl::block::netlist {} {
    set w [width]
    set f [wuscl::spec block enable_fanout]
    set r {}
    # enable buffers, one per group of enable_fanout masks
    set ngroups [expr {($w + $f - 1) / $f}]
    for {set g 0} {$g < $ngroups} {incr g} {
        lappend r en_buf$g scl_buf_1 [list A EN Y n_en$g]
    }
    # masks
    set level {}
    for {set k 0} {$k < $w} {incr k} {
        lappend r mask$k scl_and2_1 [list A D$k B n_en[expr {$k / $f}] Y n_m$k]
        lappend level n_m$k
    }
    # parity tree: adjacent pairs, the odd one out passes on
    set l 0
    while {[llength $level] > 1} {
        incr l
        set next {}
        set j 0
        foreach {a b} $level {
            if {$b eq ""} { lappend next $a; continue }
            set y n_p${l}_$j
            lappend r par${l}_$j scl_xor2_1 [list A $a B $b Y $y]
            lappend next $y
            incr j
        }
        set level $next
    }
    set parity [lindex $level 0]
    lappend r mux scl_mux2_1 [list A0 n_m0 A1 $parity S SEL Y n_y]
    lappend r out_par scl_buf_1 [list A $parity Y PAR]
    lappend r out_y scl_buf_1 [list A n_y Y Y]
    return $r
}

# The library cells the block uses, each once, in the order they first appear.
proc wuscl::block::cells {} {
    set m {}
    foreach {inst master conn} [netlist] { if {$master ni $m} { lappend m $master } }
    return $m
}
# Number of instances (of each master when given).
proc wuscl::block::count {{master *}} {
    set n 0
    foreach {inst m conn} [netlist] { if {[string match $master $m]} { incr n } }
    return $n
}

# Data ports in order (each signal as _P/_N).
proc wuscl::block::inputs {} { return [concat {*}[lmap s [in_signals] {pair $s}]] }
proc wuscl::block::outputs {} { return [concat {*}[lmap s [out_signals] {pair $s}]] }
proc wuscl::block::bias {} { return [wuscl::spec bias pins] }
proc wuscl::block::ports {} {
    return [concat [inputs] [outputs] [bias] {VPWR VGND}]
}

# Pin -> net of every instance: {inst master {pin net ...} ...}.  X_P pins take
# the signal's P wire, X_N its N wire; VPB/VNB tie to the rails as in the kit's
# cells (the taps bias the wells).
proc wuscl::block::instances {} {
    set r {}
    foreach {inst master conn} [netlist] {
        set c {}
        foreach {pin sig} $conn { lappend c ${pin}_P ${sig}_P ${pin}_N ${sig}_N }
        lappend c VBN VBN VBP VBP VGND VGND VNB VGND VPB VPWR VPWR VPWR
        lappend r $inst $master $c
    }
    return $r
}

# The block's inputs each output depends on, from the netlist alone (walking
# back from each output through every cell's inputs): {out {in ...} ...}.
proc wuscl::block::cones {} {
    set drv {}
    foreach {inst master conn} [netlist] {
        set outs [dict get [wuscl::celldef $master] outputs]
        set ins {}
        foreach {pin sig} $conn { if {$pin ni $outs} { lappend ins $sig } }
        foreach {pin sig} $conn { if {$pin in $outs} { dict set drv $sig $ins } }
    }
    set r {}
    foreach o [out_signals] {
        set seen {}
        set todo [list $o]
        while {[llength $todo]} {
            set todo [lassign $todo s]
            if {[dict exists $seen $s]} continue
            dict set seen $s 1
            if {[dict exists $drv $s]} { lappend todo {*}[dict get $drv $s] }
        }
        set ins {}
        foreach i [in_signals] { if {[dict exists $seen $i]} { lappend ins $i } }
        dict set r $o $ins
    }
    return $r
}
# Expected timing paths: from every input in an output's cone, its P wire to the
# output's P wire and N to N ({from to ...}).
proc wuscl::block::paths {} {
    set p {}
    dict for {o ins} [cones] {
        foreach i $ins { lappend p ${i}_P ${o}_P ${i}_N ${o}_N }
    }
    return $p
}
# Every wire pair STA times into an output: from both wires of each input in its cone to
# each of its wires ({from to ...}; paths and the cross pairs X_N -> O_P, X_P -> O_N, which
# the cells' cross arcs make real).  The report's slowest path per output is taken over
# these, as report_checks -to the output takes it.
proc wuscl::block::timed_paths {} {
    set p {}
    dict for {o ins} [cones] {
        foreach ow [pair $o] {
            foreach i $ins { foreach iw [pair $i] { lappend p $iw $ow } }
        }
    }
    return $p
}
# The pairs no path may join: inputs outside an output's cone.
proc wuscl::block::nonpaths {} {
    set p {}
    dict for {o ins} [cones] {
        foreach i [in_signals] { if {$i ni $ins} { lappend p ${i}_P ${o}_P ${i}_N ${o}_N } }
    }
    return $p
}

# The datapath's function as the spec states it (not read from the netlist):
# VALUES is {signal 0|1 ...} for every input; returns {PAR p Y y}.
proc wuscl::block::expect {values} {
    set par 0
    for {set k 0} {$k < [width]} {incr k} {
        set m($k) [expr {[dict get $values D$k] & [dict get $values EN]}]
        set par [expr {$par ^ $m($k)}]
    }
    return [list PAR $par Y [expr {[dict get $values SEL] ? $par : $m(0)}]]
}

# --- Verilog -----------------------------------------------------------------------

proc wuscl::block::verilog_text {} {
    set top [name]
    set t "// $top -- written by block/netlist.tcl from the spec (spec block ...); do not edit.\n"
    set counts [join [lmap m [cells] {format "%d x %s" [count $m] $m}] {, }]
    append t "// Datapath of width [width]: Mk = Dk & EN (EN buffered per [wuscl::spec block enable_fanout] masks),\n"
    append t "// PAR = parity of M (xor2 tree), Y = SEL ? PAR : M0; $counts.\n"
    append t "// The cells' bias pins VBN/VBP and supplies are ports of their models under USE_POWER_PINS.\n"
    # the cells' views carry a `timescale; a module without one beside them is
    # what Verilator's TIMESCALEMOD warns of
    append t "`timescale [wuscl::timescale_text]\n"
    append t "module $top ([join [ports] {, }]);\n"
    foreach p [inputs] { append t "  input $p;\n" }
    foreach p [outputs] { append t "  output $p;\n" }
    foreach p [bias] { append t "  input $p;\n" }
    append t "  inout VPWR;\n  inout VGND;\n"
    set wires {}
    foreach {inst master conn} [netlist] {
        foreach {pin sig} $conn {
            if {$sig ni [in_signals] && $sig ni [out_signals] && $sig ni $wires} { lappend wires $sig }
        }
    }
    foreach w $wires { foreach x [pair $w] { append t "  wire $x;\n" } }
    foreach {inst master conn} [instances] {
        set c {}
        foreach {pin net} $conn { lappend c ".$pin\($net\)" }
        append t "  $master $inst ([join $c {, }]);\n"
    }
    append t "endmodule\n"
    return $t
}

# --- SDC ---------------------------------------------------------------------------

# The SDC commands, one per spec value, in a fixed order: {key command-with-%s}.
# Units are the Liberty's (time_unit ns, cap_unit pF).
proc wuscl::block::sdc_items {} {
    set in [inputs]; set out [outputs]
    return [list \
        sdc.clock_period     "create_clock -name vclk -period %s" \
        sdc.input_delay      "set_input_delay %s -clock vclk \[get_ports {$in}\]" \
        sdc.output_delay     "set_output_delay %s -clock vclk \[get_ports {$out}\]" \
        sdc.input_transition "set_input_transition %s \[get_ports {$in}\]" \
        sdc.load             "set_load %s \[get_ports {$out}\]" \
        derate.early         "set_timing_derate -early %s" \
        derate.late          "set_timing_derate -late %s" \
        limits.max_transition  "set_max_transition %s \[current_design\]" \
        limits.max_capacitance "set_max_capacitance %s \[current_design\]" \
        limits.max_fanout      "set_max_fanout %s \[current_design\]" ]
}
proc wuscl::block::spec_value {key} {
    lassign [split $key .] group leaf
    return [dict get [wuscl::spec block $group] $leaf]
}
proc wuscl::block::sdc_text {} {
    set t "# [name].sdc -- written by block/netlist.tcl from spec block sdc/derate/limits; do not edit.\n"
    append t "# A virtual clock: the block is combinational; bias ports VBN/VBP carry no timing.\n"
    foreach {key cmd} [sdc_items] {
        append t [format $cmd [spec_value $key]] "\n"
    }
    return $t
}

# Every spec value must appear in FILE in its command, numerically equal.
# Returns a list of "key: found X, spec Y" (empty when all agree).
proc wuscl::block::sdc_check {file} {
    set f [open $file]; set text [read $f]; close $f
    set bad {}
    foreach {key cmd} [sdc_items] {
        set want [spec_value $key]
        # the command with its value replaced by a number pattern
        set re [string map {%s {([-+0-9.eE]+)}} [regsub -all {[][{}()\\.*+?^$|]} $cmd {\\&}]]
        set hits [regexp -all -inline -line "^\\s*$re\\s*$" $text]
        if {[llength $hits] != 2} {
            lappend bad "$key: [expr {[llength $hits] ? {more than one} : {no}}] line `[format $cmd X]`"
            continue
        }
        set got [lindex $hits 1]
        if {![string is double -strict $got] || $got != $want} {
            lappend bad "$key: found $got, spec $want"
        }
    }
    return $bad
}

# --- views ---------------------------------------------------------------------------

# A committed library view: `view lib ?corner?` (one Liberty per corner, every
# cell), `view VIEW CELL` otherwise.
proc wuscl::block::view {view {which tt}} {
    if {$view eq "lib"} {
        set p [file join [file dirname [wuscl::viewfile lib x]] [wuscl::libname $which].lib]
    } else {
        set p [wuscl::viewfile $view $which]
    }
    if {![file exists $p]} { error "wuscl: block: no $view view at $p (make cells char views)" }
    return $p
}

# --- LVS reference netlist --------------------------------------------------------------

# SPICE of the Verilog netlist in FILE: one X line per instance, pins in its
# master's CDL order.  CDLS is {cell cdl-file ...}, one for every master the
# netlist uses; each is included so netgen sees the devices.
proc wuscl::block::spice_text {vfile cdls} {
    set nl [verilog_netlist [slurp $vfile]]
    set top [dict get $nl top]
    set t "* $top -- written by block/lvs.tcl from [file tail $vfile] and the cells' CDL\n"
    set order {}
    dict for {cell cdl} $cdls {
        dict set order $cell [lindex [wuscl::subckt_ports $cdl $cell] 1]
        append t ".include [file normalize $cdl]\n"
    }
    append t ".subckt $top [join [dict keys [dict get $nl ports]] { }]\n"
    foreach {inst master map} [dict get $nl instances] {
        if {![dict exists $order $master]} { error "wuscl: block: $inst is a $master, and no CDL was given for it" }
        set nets {}
        foreach p [dict get $order $master] {
            if {![dict exists $map $p]} { error "wuscl: block: $inst has no connection to $p" }
            lappend nets [dict get $map $p]
        }
        append t "X$inst [join $nets { }] $master\n"
    }
    append t ".ends $top\n"
    return $t
}

# --- verdicts (shared by the flow's summary and the tests) --------------------------------

proc wuscl::block::slurp {file} {
    if {![file exists $file]} { error "wuscl: block: missing $file (run `make block`)" }
    set f [open $file]; set t [read $f]; close $f
    return $t
}
# netgen's verdict: only its "Final result" line counts, and only an exact
# "Circuits match uniquely." passes.
proc wuscl::block::lvs_verdict {report} {
    set t [slurp $report]
    set lines [regexp -all -inline -line {^Final result:.*$} $t]
    if {[llength $lines] == 0} { return "no Final result line" }
    set last [string trim [lindex $lines end]]
    if {$last eq "Final result: Circuits match uniquely."} { return match }
    return $last
}
# The lines block/klayout_drc.tcl writes for the kit deck's report DB on CASE:
# "<case>_errors N" (its items) and "<case>_rules {rule ...}".  A report that is
# not whole is an error naming it (wuscl::read_lyrdb), so the step fails.
proc wuscl::block::klayout_lines {case db} {
    set d [wuscl::read_lyrdb $db]
    return "${case}_errors [dict get $d count]\n${case}_rules [list [lsort [dict keys [dict get $d rules]]]]\n"
}
# A "key value" text file (the flow's result files) as a dict.
proc wuscl::block::result {file} {
    set d {}
    foreach line [split [slurp $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set d [lindex $line 0] [lrange $line 1 end]
    }
    return $d
}

# Violations in the detailed router's -output_drc report: one "violation type"
# entry each.  An empty report is zero violations; a missing one is an error.
proc wuscl::block::route_drc_count {file} {
    set n 0
    foreach line [split [slurp $file] \n] {
        if {[string match -nocase "violation type*" [string trim $line]]} { incr n }
    }
    return $n
}

# A finite number (not inf, nan, "none" or text).
proc wuscl::block::finite {x} {
    if {![string is double -strict $x]} { return 0 }
    if {[catch {expr {abs($x) < 1e300}} ok]} { return 0 }   ;# NaN raises a domain error
    return $ok
}

# Corner-RC pairs as STA used them (sta_setup.txt lines "rc_<corner> <rc> <spef> <rules>")
# against spec block rc and rcx_rules; returns the mismatches.
proc wuscl::block::rc_check {setup_file} {
    set used [result $setup_file]
    set bad {}
    set kit [wuscl::kit]
    dict for {corner rc} [wuscl::spec block rc] {
        if {![dict exists $used rc_$corner]} { lappend bad "$corner: not timed"; continue }
        lassign [dict get $used rc_$corner] urc spef rules
        set want [file join $kit [format [wuscl::spec block rcx_rules] $rc]]
        if {$urc ne $rc} { lappend bad "$corner: timed with rc $urc, spec $rc" }
        if {[file normalize $rules] ne [file normalize $want]} { lappend bad "$corner: rules $rules, spec $want" }
        if {![file exists $spef]} { lappend bad "$corner: no SPEF $spef" }
    }
    foreach k [dict keys $used rc_*] {
        if {![dict exists [wuscl::spec block rc] [string range $k 3 end]]} { lappend bad "[string range $k 3 end]: not in spec block rc" }
    }
    return $bad
}

# The limits STA applied (report_check_types -verbose output: "max slew 5120.000000",
# "max capacitance 0.008000", "max fanout 8") against spec block limits.
proc wuscl::block::limits_check {report} {
    set t [slurp $report]
    set bad {}
    foreach {key label} {max_transition {max slew} max_capacitance {max capacitance} max_fanout {max fanout}} {
        set want [dict get [wuscl::spec block limits] $key]
        set hits [regexp -all -inline -line "^$label\\s+(\[-0-9.eE\]+)\\s*$" $t]
        if {[llength $hits] == 0} { lappend bad "$key: no '$label' limit in the report"; continue }
        foreach {-> got} $hits {
            if {$got != $want} { lappend bad "$key: STA applied $got, spec $want" }
        }
    }
    return $bad
}

# Derates STA applied (sta_setup.txt "derate_<late|early>_<corner> ratio") against spec.
proc wuscl::block::derate_check {setup_file} {
    set used [result $setup_file]
    set rel [dict get [wuscl::spec block derate_tol] rel]
    set bad {}
    foreach side {late early} {
        set want [dict get [wuscl::spec block derate] $side]
        foreach corner [dict keys [wuscl::spec block rc]] {
            if {![dict exists $used derate_${side}_$corner]} { lappend bad "$side $corner: not measured"; continue }
            set got [dict get $used derate_${side}_$corner]
            if {!([finite $got] && abs($got - $want) <= $rel * abs($want))} {
                lappend bad "$side $corner: STA applied $got, spec $want"
            }
        }
    }
    return $bad
}

# A value from a result dict, or "missing" (tests keep going when make block did not run)
# The bias grid of NET as a DEF's SPECIALNETS holds it (pnr.tcl, spec bias grid):
# {stacks N stripes N bars N pin 0|1}: its via stacks (a via2 and a via3 at one point,
# one per cell pin), its horizontal shapes on the grid's layer (a stripe per row), its
# vertical ones (the bar), and whether the block pin is on the net.
proc wuscl::block::bias_grid {def net} {
    set g [wuscl::spec bias grid]
    lassign [dict get $g via_stack] v2 v3
    set r [dict create stacks 0 stripes 0 bars 0 pin 0]
    if {![regexp {\nSPECIALNETS \d+ ;(.*?)\nEND SPECIALNETS} $def -> sec]} { return $r }
    if {![regexp "\n    - $net (\[^;\]*);" $sec -> body]} { return $r }
    dict set r pin [string match "*( PIN $net )*" $body]
    set at {}
    foreach line [split $body \n] {
        if {[regexp {(?:ROUTED|NEW) \S+ \d+ .*\( (\d+) (\d+) \)\s*(\S+)\s*$} $line -> x y via] && $via in [list $v2 $v3]} {
            dict lappend at "$x $y" $via
            continue
        }
        if {![regexp {(?:ROUTED|NEW) (\S+) \d+ .*\( (\d+) (\d+) \) \( (\S+) (\S+) \)\s*$} $line -> layer x0 y0 x1 y1]} continue
        if {$layer ne [dict get $g layer]} continue
        if {$y1 in [list * $y0]} { dict incr r stripes } elseif {$x1 in [list * $x0]} { dict incr r bars }
    }
    dict for {p vs} $at { if {[lsort $vs] eq [lsort [list $v2 $v3]]} { dict incr r stacks } }
    return $r
}

# --- bias coupling (tests/51_block_bias_coupling, spec bias coupling) ------------------------------

# a dict's number at KEYS, or 0.0 when there is none
proc wuscl::block::or0 {d args} {
    if {[dict exists $d {*}$args]} { return [dict get $d {*}$args] }
    return 0.0
}
# The capacitors on each bias net in a flat extracted netlist (Magic's ext2spice):
# {NET {NEIGHBOUR fF ...} ...}, every other node the net couples to with its summed
# capacitance (the substrate and the supplies among them).
proc wuscl::block::bias_caps {text} {
    set r {}
    foreach n [bias] { dict set r $n {} }
    foreach line [split $text \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([fpa]?)} $line -> a b v u]} continue
        set v [expr {$v * [dict get {f 1.0 p 1e3 a 1e-3 "" 1e15} [string tolower $u]]}]
        foreach {x y} [list $a $b $b $a] {
            if {[dict exists $r $x]} { dict set r $x $y [expr {[or0 [dict get $r $x] $y] + $v}] }
        }
    }
    return $r
}

# One bias net's figures from its capacitors CAPS ({neighbour fF ...}): {c_fF C q_fC Q
# pairs N nodes N top {name fF ...}}.  C: the net's capacitance without the other bias
# nets; Q: the charge when every neighbour but the supplies and bias nets switches by
# SWING (V) at once, the way that harms: a differential pair X_P/X_N moves its two wires
# opposite, so it puts |C_P - C_N| * swing on the net; any other node C * swing.
proc wuscl::block::bias_charge {net caps swing} {
    set static [concat VPWR VGND [bias]]
    set c 0.0
    set pairs {}
    set single 0.0
    set nodes 0
    dict for {o v} $caps {
        if {$o ni [bias]} { set c [expr {$c + $v}] }
        if {$o in $static} continue
        if {[regexp {^(.*)_([PN])$} $o -> sig pol]} {
            dict set pairs $sig $pol [expr {[or0 $pairs $sig $pol] + $v}]
        } else {
            set single [expr {$single + $v}]
            incr nodes
        }
    }
    set q $single
    dict for {sig pn} $pairs {
        set q [expr {$q + abs([or0 $pn P] - [or0 $pn N])}]
    }
    set top [lrange [lsort -stride 2 -index 1 -real -decreasing [dict filter $caps script {k v} {expr {$k ni $static}}]] 0 9]
    return [dict create c_fF $c q_fC [expr {$q * $swing}] pairs [dict size $pairs] nodes $nodes top $top]
}

# The worst delay change of a cell (a fraction) from bumps BN on VBN and BP on VBP (mV,
# each the harmful way): delay ~ swing * C / itail, itail ~ exp(VBN / nUt), swing ~
# exp(sP * VBP) (spec bias coupling).
proc wuscl::block::bias_delay_change {bn bp} {
    set k [wuscl::spec bias coupling]
    return [expr {exp($bn / [dict get $k nut_mv] + [dict get $k sp_per_mv] * $bp) - 1.0}]
}
# The gate: the worst delay change within spec bias coupling limit.
proc wuscl::block::bias_coupling_ok {dt} {
    return [expr {$dt <= [dict get [wuscl::spec bias coupling] limit]}]
}
# The capacitance (fF) to add on each bias net so the delay change meets the limit:
# bumps Q/(C + add), found by bisection.  FIG: {VBN {c_fF q_fC ..} VBP {..}}.
proc wuscl::block::bias_decap_needed {fig} {
    set lo 0.0; set hi 1e7
    if {[bias_coupling_ok [bias_dt $fig 0.0]]} { return 0.0 }
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($lo + $hi) / 2.0}]
        if {[bias_coupling_ok [bias_dt $fig $m]]} { set hi $m } else { set lo $m }
    }
    return $hi
}
# delay change with ADD fF on each net: bump (mV) = Q (fC) / C (fF) * 1000
proc wuscl::block::bias_dt {fig add} {
    set b {}
    foreach n {VBN VBP} {
        dict set b $n [expr {1000.0 * [dict get $fig $n q_fC] / ([dict get $fig $n c_fF] + $add)}]
    }
    return [bias_delay_change [dict get $b VBN] [dict get $b VBP]]
}

# The coupling figures of a routed block from its route results R (route.txt as a dict)
# and Magic's flat extraction RCTEXT: {NET {c_fF q_fC pairs nodes top bump_mV wire_um} ...}
# per bias net, the bump (mV) = charge / C.  tests/51 judges them, the bias report states
# them: one computation for both.
proc wuscl::block::bias_figures {r rctext} {
    set caps [bias_caps $rctext]
    set swing [dict get [wuscl::spec op swing] default]
    set fig {}
    foreach n [bias] {
        set f [bias_charge $n [dict get $caps $n] $swing]
        dict set f bump_mV [expr {[dict get $f c_fF] > 0 ? 1000.0 * [dict get $f q_fC] / [dict get $f c_fF] : 0}]
        dict set f wire_um [get $r bias_${n}_wire_um]
        dict set fig $n $f
    }
    return $fig
}

# --- the bias report (reports/bias_distribution.md; bin/block.tcl writes it, tests/51) -------

proc wuscl::block::bias_report_file {} { return [file join $::wuscl::root reports bias_distribution.md] }
# The report from what `make block` left in OUT (route.txt, magic_rc/): the scheme with
# the spec's numbers, the grid as built, the coupling figures and their verdict.  Every
# figure in it is remade by `make block`; it holds no run time.
proc wuscl::block::bias_report_text {out} {
    set top [name]
    set r [result [file join $out route.txt]]
    set fig [bias_figures $r [slurp [file join $out magic_rc $top.rc.spice]]]
    set g [wuscl::spec bias grid]
    set k [wuscl::spec bias coupling]
    set limit [dict get $k limit]
    set swing [dict get [wuscl::spec op swing] default]
    lassign [dict get $g patch] player pw ph
    set s "# Bias distribution of the block $top\n\n"
    append s "Written by bin/block.tcl (make block) from build/block/ (route.txt and Magic's flat\n"
    append s "extraction magic_rc/$top.rc.spice); tests/51_block_bias_coupling.tcl checks that the\n"
    append s "committed text is what it writes.  The scheme is block/bias.tcl, its numbers spec bias\n"
    append s "grid, spec block pdn and spec bias coupling.\n\n"
    append s "## The scheme: four combs\n\n"
    append s "Each of VPWR, VGND, VBN and VBP is one comb of special nets, built like a power grid\n"
    append s "and never routed: a [dict get [wuscl::spec block pdn] bar_layer] bar beside the core and one finger per row.\n"
    append s "VPWR and VBN stand left of the core, VGND and VBP right of it, the bias bar nearer\n"
    append s "the core, so no finger crosses another net's bar.\n\n"
    append s "- Supply fingers are the rows' met1 rails, drawn out to their bar with a\n"
    append s "  [join [dict get [wuscl::spec block pdn] via_stack] { + }] stack; the bar carries the block pin.\n"
    append s "  No strap crosses the core.\n"
    append s "- Bias fingers are [dict get $g layer] stripes ([dict get $g width] wide) at the cells' bias pin heights\n"
    append s "  (cell-local [join [lmap {n y} [dict get $g via_y] {format "%s %s" $n $y}] {, }]; the two trade places in FS rows), from the\n"
    append s "  bar to the far core edge.  Each cell pin gets one [join [dict get $g via_stack] { + }] stack; its $player\n"
    append s "  pad (grown to $pw x $ph um for the minimum area) is all the grid puts on a signal layer.\n"
    append s "- Signals route on [dict get [wuscl::spec block layers] signal_min]..[dict get [wuscl::spec block layers] signal_max] only (spec block layers), so the stripes and\n"
    append s "  bars take no routing track.  The grid is built after detailed placement (block/pnr.tcl).\n\n"
    append s "The grid as built:\n\n"
    append s "| net | [dict get $g layer] stripes | stripes on its bar | cell pins with a via stack | wire, stripes and bar (um) |\n|---|---|---|---|---|\n"
    foreach n [bias] {
        append s "| $n | [get $r bias_${n}_stripes] | [get $r bias_${n}_stripes_on_bar] | [get $r bias_${n}_tapped] of [get $r bias_${n}_iterms] | [get $r bias_${n}_wire_um] |\n"
    }
    append s "\nThe grid was chosen over VBN and VBP routed as ordinary nets (block/pnr.tcl\n"
    append s "WUSCL_BIAS=tree) by comparing detailed-route time and signal wire with them and with the\n"
    append s "bias pins left unconnected (WUSCL_BIAS=open, bare).  No command of the project remakes that\n"
    append s "comparison, so none of its figures is stated here.\n\n"
    append s "## Coupling (tests/51_block_bias_coupling.tcl)\n\n"
    append s "Magic's flat extraction of the routed block (every capacitance) gives each bias net's\n"
    append s "capacitance to each neighbour.  Charge of the neighbours switching by the [format %.1f $swing] V swing,\n"
    append s "each the way that harms (a differential pair puts |Cc_P - Cc_N| x swing on the net),\n"
    append s "over the net's own capacitance (without the other bias net's and without the cells' gate\n"
    append s "capacitance: both left out make the bump larger); delay change exp(bN/nUt + sP bP) - 1\n"
    append s "with nUt [format %.1f [dict get $k nut_mv]] mV and sP [dict get $k sp_per_mv] /mV (spec bias coupling; tests/51 checks them\n"
    append s "against ngspice's operating-range tables after extraction).\n\n"
    append s "| net | wire (um) | C (fF) | signal pairs beside it | other nodes beside it | charge (fC) | bump (mV) |\n|---|---|---|---|---|---|---|\n"
    foreach n [bias] {
        set f [dict get $fig $n]
        append s [format "| %s | %s | %.1f | %d | %d | %.3f | %.1f |\n" $n [dict get $f wire_um] [dict get $f c_fF] \
            [dict get $f pairs] [dict get $f nodes] [dict get $f q_fC] [dict get $f bump_mV]]
    }
    set dt [bias_dt $fig 0.0]
    set need [bias_decap_needed $fig]
    set dt_vbn [bias_delay_change [dict get $fig VBN bump_mV] 0.0]
    append s [format "\nWorst delay change %.0f %% against the limit of %.0f %% (the late derate):\n" [expr {100 * $dt}] [expr {100 * $limit}]]
    if {[bias_coupling_ok $dt]} {
        append s "met.\n"
    } else {
        append s "not met, a row of tests/unmet.tsv (bias coupling).  Wire alone cannot hold a bias net\n"
        append s [format "against its neighbours: %.0f fF more on each bias net meets the limit (tests/51: it\n" $need]
        append s "does, and 1 % less does not), or a bias source that holds VBN/VBP over a cell's delay.\n"
        append s "That belongs to scl_bias (tests/unmet.tsv, block bias).\n"
    }
    append s [format "\nThe VBP term uses the settled swing's sensitivity (1 mV of VBP moves the swing by\nexp(sP) - 1 = %.1f %%), an upper bound for a bump that decays; the VBN bump alone gives\n%.0f %%" \
        [expr {100 * (exp([dict get $k sp_per_mv]) - 1)}] [expr {100 * $dt_vbn}]]
    append s [expr {[bias_coupling_ok $dt_vbn] ? ".\n" : ", past the limit by itself, so the verdict does not hang on the VBP term.\n"}]
    append s "Not yet measured: a transient in ngspice of a cell with a bumped VBP, and the gate\n"
    append s "capacitance of the tails (both would lower the figure).\n"
    return $s
}

proc wuscl::block::get {d args} {
    if {[dict exists $d {*}$args]} { return [dict get $d {*}$args] }
    return missing
}
# A file's text, or "" when it is missing (the test's own existence check says FAIL)
proc wuscl::block::text {file} {
    if {[catch {slurp $file} t]} { return "" }
    return $t
}
# A checker's list of mismatches, or its error as one mismatch
proc wuscl::block::safe {args} {
    if {[catch {uplevel 1 $args} r]} { return [list "error: $r"] }
    return $r
}

# --- timing gates (tests/50_block_sta) ------------------------------------------------------

# The checks of one corner (sta_checks_<corner>.rpt, written by block/sta.tcl): the
# worst setup path (report_check_types -max_delay -verbose) and every pin's row of
# the limit tables (report_check_types -max_slew -max_capacitance -max_fanout
# -max_count <all pins>: "Pin Limit Figure Slack (MET|VIOLATED)").  Every pin, not
# just -violators: OpenSTA's violator filter compares slack with a tolerance in SI
# units and drops small capacitance violations (c3/Y_N 0.008029 pF over 0.008 at
# tt was not listed).  Returns a dict:
#   setup            {{slack S} ...}                    one per path group
#   max_slew|max_capacitance|max_fanout  {{pin P limit L value V sta_slack S} ...}
# A check the report does not hold is absent from the dict.
proc wuscl::block::checks {report} {
    set t [slurp $report]
    set d {}
    foreach {-> slack} [regexp -all -inline -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $t] {
        dict lappend d setup [list slack $slack]
    }
    set key ""
    foreach line [split $t \n] {
        if {[regexp {^max (slew|capacitance|fanout)\s*$} $line -> k]} { set key max_$k; continue }
        if {$key eq ""} continue
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((?:MET|VIOLATED)\)\s*$} $line -> pin limit value slack]} {
            dict lappend d $key [list pin $pin limit $limit value $value sta_slack $slack]
        }
    }
    return $d
}

# The gates on one corner's checks: worst setup slack >= 0, and no pin past
# its max_transition / max_capacitance / max_fanout limit (figure > limit; a
# figure equal to its limit is within it).  The verdict is computed from the
# printed figures, not from STA's MET/VIOLATED word.  Returns {key subject why ...}:
# one entry per failure (a check missing from the report fails too).
proc wuscl::block::gate_failures {report} {
    set d [checks $report]
    set bad {}
    if {![dict exists $d setup]} {
        lappend bad setup - "no setup path in $report"
    } else {
        set slacks [lmap e [dict get $d setup] {dict get $e slack}]
        set odd [lmap s $slacks {expr {[finite $s] ? [continue] : $s}}]
        if {[llength $odd]} {
            lappend bad setup - "slack '[lindex $odd 0]' is not a number"
        } elseif {[set w [worst_slack $slacks]] < 0} {
            lappend bad setup - "worst setup slack $w < 0"
        }
    }
    foreach key {max_slew max_capacitance max_fanout} {
        if {![dict exists $d $key]} { lappend bad $key - "no $key table in $report"; continue }
        foreach e [dict get $d $key] {
            dict with e {
                if {![finite $limit] || ![finite $value]} {
                    lappend bad $key $pin "limit '$limit' figure '$value' not numbers"
                } elseif {$value > $limit} {
                    lappend bad $key $pin "$value > limit $limit"
                }
            }
        }
    }
    return $bad
}

# --- the limits are the edges of the Liberty's tables (tests/50_block_sdc) ----------------------

# Every NLDM/power table of a Liberty with its axes: {table template {variable last-index ...} ...}
# and the library's units: {time_unit seconds cap_unit farads tables {...}}.
proc wuscl::block::liberty_axes {lib} {
    set t [slurp $lib]
    regsub -all {/\*.*?\*/} $t {} t
    set scale {ps 1e-12 ns 1e-9 us 1e-6 ff 1e-15 pf 1e-12}
    if {![regexp {time_unit\s*:\s*"(\d+)(ps|ns|us)"} $t -> n u]} { error "wuscl: block: $lib: no time_unit" }
    set tu [expr {$n * [dict get $scale $u]}]
    if {![regexp {capacitive_load_unit\s*\(\s*(\d+)\s*,\s*(ff|pf)\s*\)} $t -> n u]} { error "wuscl: block: $lib: no capacitive_load_unit" }
    set cu [expr {$n * [dict get $scale $u]}]
    # templates: name -> {variable_N value ...} and their own index_N
    set tmpl {}
    foreach {-> name body} [regexp -all -inline {(?:lu_table_template|power_lut_template)\s*\(\s*"?(\w+)"?\s*\)\s*\{([^{}]*)\}} $t] {
        set v {}
        foreach {-> k var} [regexp -all -inline {variable_(\d)\s*:\s*(\w+)} $body] { dict set v var$k $var }
        foreach {-> k idx} [regexp -all -inline {index_(\d)\s*\(\s*"([^"]*)"\s*\)} $body] { dict set v idx$k $idx }
        dict set tmpl $name $v
    }
    set tables {}
    foreach {-> kind name body} [regexp -all -inline {(\w+)\s*\(\s*"?(\w+)"?\s*\)\s*\{([^{}]*values[^{}]*)\}} $t] {
        if {![dict exists $tmpl $name]} { error "wuscl: block: $lib: table $kind uses unknown template $name" }
        set v [dict get $tmpl $name]
        foreach {-> k idx} [regexp -all -inline {index_(\d)\s*\(\s*"([^"]*)"\s*\)} $body] { dict set v idx$k $idx }
        set axes {}
        foreach k {1 2 3} {
            if {![dict exists $v var$k]} continue
            if {![dict exists $v idx$k]} { error "wuscl: block: $lib: $kind ($name) has no index_$k" }
            set vals [split [string map {" " ""} [dict get $v idx$k]] ,]
            lappend axes [dict get $v var$k] [lindex $vals end]
        }
        lappend tables [list $kind $name $axes]
    }
    return [dict create time_unit $tu cap_unit $cu tables $tables]
}

# The Liberty against spec block limits: its units are spec lib time_unit/cap_unit
# (the SDC's numbers are in them), and every table's transition axis ends at
# max_transition and its load axis at max_capacitance -- equal at the Liberty's
# printed precision (spec char digits), so STA never extrapolates within the limits.
# Returns the mismatches.
proc wuscl::block::edge_check {lib} {
    set a [liberty_axes $lib]
    set bad {}
    foreach {k sk} {time_unit time_unit cap_unit cap_unit} {
        set want [wuscl::spec lib $sk]
        if {abs([dict get $a $k] - $want) > 1e-6 * $want} { lappend bad "$k: Liberty [dict get $a $k], spec $want" }
    }
    set digits [wuscl::spec char digits]
    set lim [wuscl::spec block limits]
    set axis {input_net_transition max_transition input_transition_time max_transition
              total_output_net_capacitance max_capacitance}
    set n 0
    foreach tb [dict get $a tables] {
        lassign $tb kind name axes
        foreach {var last} $axes {
            if {![dict exists $axis $var]} continue
            set key [dict get $axis $var]
            set want [dict get $lim $key]
            incr n
            if {![finite $last] || [format %.*g $digits $last] != [format %.*g $digits $want]} {
                lappend bad "$kind ($name): $var ends at $last, spec block limits $key $want"
            }
        }
    }
    if {$n == 0} { lappend bad "no table with a transition or load axis in $lib" }
    return $bad
}

# --- determinism (tests/50_block_route) ------------------------------------------------------

# The first line where two DEFs differ ("" when identical, byte for byte).
proc wuscl::block::def_diff {a b} {
    set la [split [slurp $a] \n]
    set lb [split [slurp $b] \n]
    set n [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            return "line [expr {$i + 1}]: '[lindex $la $i]' vs '[lindex $lb $i]'"
        }
    }
    if {[slurp $a] ne [slurp $b]} { return "trailing bytes differ" }
    return ""
}

# --- the report's selections (reports/<name>.md; tests/52_block_report) -----------------------

# The path list block/sta.tcl writes (sta_paths.tsv: a header line naming the columns
# corner from to path_delay arrival_ns slack_ns, then one tab-separated line per path)
# as a list of dicts, the columns found by their header names.
proc wuscl::block::path_rows {text} {
    set lines [split [string trim [string map {\r ""} $text]] \n]
    set head [split [lindex $lines 0] \t]
    set want {corner from to path_delay arrival_ns slack_ns}
    foreach k $want {
        if {$k ni $head} { error "wuscl: block: path list header '[join $head { }]' has no column $k" }
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        set f [split $line \t]
        if {[llength $f] != [llength $head]} { error "wuscl: block: path list line '$line' has [llength $f] fields, not [llength $head]" }
        set r {}
        foreach k $head v $f { if {$k in $want} { dict set r $k $v } }
        lappend rows $r
    }
    return $rows
}
# The slowest max-delay path into each output per corner: "corner to" -> {from arrival
# slack paths}, paths = how many max-delay paths into it were timed.  The largest
# arrival wins (min-delay rows are no candidates); a tie goes to the input named first
# in sorted order, so the answer does not depend on the order of the list.  The keys
# are in the order each corner/output first appears.
proc wuscl::block::slowest {rows} {
    set best {}
    set n {}
    foreach r $rows {
        if {[dict get $r path_delay] ne "max"} continue
        set arr [dict get $r arrival_ns]
        set from [dict get $r from]
        if {![finite $arr]} { error "wuscl: block: arrival '$arr' from $from is not a number" }
        set k [list [dict get $r corner] [dict get $r to]]
        dict incr n $k
        if {[dict exists $best $k]} {
            lassign [dict get $best $k] bfrom barr
            if {$arr < $barr || ($arr == $barr && [string compare $from $bfrom] > 0)} continue
        }
        dict set best $k [list $from $arr [dict get $r slack_ns]]
    }
    dict for {k v} $best { dict lappend best $k [dict get $n $k] }
    return $best
}
# The worst (least) of a list of slacks; an empty list or a non-number is an error.
proc wuscl::block::worst_slack {slacks} {
    if {[llength $slacks] == 0} { error "wuscl: block: no slack to take the worst of" }
    set w {}
    foreach s $slacks {
        if {![finite $s]} { error "wuscl: block: slack '$s' is not a number" }
        if {$w eq {} || $s < $w} { set w $s }
    }
    return $w
}

# The report, reports/<name>.md, from what `make block` left in OUT.  Its one figure
# that differs from run to run is the detailed route's run time, on the row labelled
# "run time" (tests/52 compares everything else with the committed report).
proc wuscl::block::summary_text {out} {
    set top [name]
    set r [result [file join $out route.txt]]
    set m [result [file join $out magic_drc.txt]]
    set k [result [file join $out klayout_drc.txt]]
    set l [result [file join $out lvs.txt]]
    set s "# $top -- routed block summary\n\n"
    append s "Written by bin/block.tcl (make block) from the spec; numbers from build/block/.\n\n"
    append s "| item | value |\n|---|---|\n"
    set per [join [lmap c [cells] {format "%s x %s" [dict get $r cells_$c] $c}] {, }]
    append s "| cells | [dict get $r cells] ($per), rows used [dict get $r rows_used] of [dict get $r rows_total] |\n"
    append s "| structure | width [width]: Mk = Dk & EN (EN buffered per [wuscl::spec block enable_fanout] masks), PAR = parity of M, Y = SEL ? PAR : M0 |\n"
    append s "| OpenROAD threads | [dict get $r threads] |\n"
    append s "| run time, detailed route (differs from run to run) | [dict get $r drt_wall_s] s wall, [dict get $r drt_cpu_s] s CPU |\n"
    append s "| die | [join [dict get $r die_um] { x }] um |\n"
    set bias {}
    foreach b [wuscl::spec bias pins] {
        lappend bias "$b [dict get $r bias_${b}_stripes] met4 stripes ([dict get $r bias_${b}_stripes_on_bar] on its bar),\
            via stack on [dict get $r bias_${b}_tapped] of [dict get $r bias_${b}_iterms] cell pins, [dict get $r bias_${b}_wire_um] um"
    }
    append s "| bias grid ([dict get $r bias_mode]; spec bias grid) | [join $bias {; }] |\n"
    append s "| router DRC violations | [dict get $r route_drc_violations] |\n"
    # the style Magic read back (block/magic.tcl), not a name written down here
    append s "| Magic [dict get $m drc_style] errors | [dict get $m magic_drc_errors] |\n"
    set rules [join [dict get $k block_rules] {, }]
    append s "| KLayout sky130A_mr errors (on the GDS assembled from the cells' own GDS) | [dict get $k block_errors][expr {$rules eq {} ? {} : " ($rules)"}] |\n"
    append s "| LVS | [join [dict get $l lvs_block]] |\n"
    # per corner and output wire, the slowest of the wire pairs STA times into it (max)
    append s "\n| corner | rc | output | paths timed | slowest from | max arrival (ns) | slack (ns) |\n|---|---|---|---|---|---|---|\n"
    dict for {key v} [slowest [path_rows [slurp [file join $out sta_paths.tsv]]]] {
        lassign $key c to
        lassign $v from arr slk n
        append s "| $c | [dict get [wuscl::spec block rc] $c] | $to | $n | $from | $arr | $slk |\n"
    }
    # the timing gates per corner, and every pin past a limit
    append s "\n| corner | worst setup slack (ns) | gates failed |\n|---|---|---|\n"
    set viol {}
    foreach c [dict keys [wuscl::spec block rc]] {
        set rpt [file join $out sta_checks_$c.rpt]
        set ws [worst_slack [lmap e [get [checks $rpt] setup] {dict get $e slack}]]
        set failed {}
        foreach {k pin why} [gate_failures $rpt] {
            if {$k ni $failed} { lappend failed $k }
            if {$pin ne "-"} { lappend viol "| $c | $k | $pin | [lindex $why 0] | [lindex $why end] |" }
        }
        append s "| $c | $ws | [expr {$failed eq {} ? {none} : [join $failed {, }]}] |\n"
    }
    if {[llength $viol]} {
        append s "\n| corner | check | pin | figure | limit |\n|---|---|---|---|---|\n[join $viol \n]\n"
    }
    append s [spice_section [file join $out spice_paths.tsv]]
    set d [def_diff [file join $out $top.def] [file join $out repeat $top.def]]
    append s "\nRepeat run (same seed [wuscl::spec block seed]): DEF [expr {$d eq {} ? {identical} : "differs, $d"}].\n"
    return $s
}
# The report with its run-time figures blanked: what must match from run to run.
proc wuscl::block::report_repeatable {text} {
    regsub -all -line {^(\| run time[^|]*\|)[^|\n]*\|$} $text {\1 - |} text
    return $text
}

# --- SPICE of the routed block (block/spice.tcl, tests/52_block_report) ------------------------

# The committed Verilog netlist: {ports {name dir ...} instances {inst master {pin net ...} ...}}.
proc wuscl::block::verilog_netlist {text} {
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endmodule} $text -> top plist body]} {
        error "wuscl: block: no module in the netlist"
    }
    set dirs {}
    foreach {-> dir names} [regexp -all -inline {(input|output|inout)\s+([^;]+);} $body] {
        foreach n [regexp -all -inline {\w+} $names] { dict set dirs $n $dir }
    }
    set ports {}
    foreach p [regexp -all -inline {\w+} $plist] { lappend ports $p [dict get $dirs $p] }
    set insts {}
    foreach stmt [split $body ";"] {
        if {![regexp {^\s*(\w+)\s+(\w+)\s*\((.*)\)\s*$} $stmt -> master inst conns]} continue
        if {$master in {input output inout wire}} continue
        set c {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $conns] { lappend c $pin $net }
        lappend insts $inst $master $c
    }
    return [list top $top ports $ports instances $insts]
}
# A differential wire's signal (EN_P -> EN) and side (P or N); "" for a wire of no pair.
proc wuscl::block::wire_signal {w} {
    if {[regexp {^(.*)_([PN])$} $w -> s side]} { return [list $s $side] }
    return {}
}

# One path of a full report_checks text (block/sta.tcl's sta_<corner>.rpt): the path
# from FROM to TO of type PD, as {pin edge ...} (edge ^ or v) from the start port to
# the end port, every pin line of the report.
proc wuscl::block::report_path {text from to pd} {
    set blocks [regexp -all -inline -indices {Startpoint: } $text]
    foreach b $blocks {
        set i [lindex $b 0]
        set j [string first "Startpoint: " $text [expr {$i + 1}]]
        set blk [string range $text $i [expr {$j < 0 ? "end" : $j - 1}]]
        if {![regexp "^Startpoint: [list $from] \[^\n\]*\nEndpoint: [list $to] \[^\n\]*\n" $blk]} continue
        if {![regexp -line {^Path Type: (\S+)} $blk -> type] || $type ne $pd} continue
        set p {}
        foreach {-> edge pin} [regexp -all -inline -line {\s([\^v])\s+(\S+)\s+\((?:in|out|\w+)\)\s*$} $blk] {
            lappend p $pin $edge
        }
        return $p
    }
    error "wuscl: block: no $pd path $from -> $to in the report"
}

# Input values that let PATH ({pin edge ...}, report_path) through on its own: every
# instance on it passes its path input on to its output and none of its other inputs
# moves when the launching input does.  From the netlist NL (verilog_netlist) and each
# cell's logic (cells/NAME.tcl), not from timing.  The block inputs other than the
# launching one are tried as binary numbers, first input the lowest bit; the first
# vector that works is returned:
#   {launch_signal S launch up|down instances {...} vector {signal 0|1 ...} end up|down}
# launch: the launching pair's differential direction as STA's path starts it (X_P
# rising or X_N falling = up); end: the direction the output pair then takes by logic.
proc wuscl::block::sensitize {nl path} {
    set pins [dict keys $path]
    lassign [wire_signal [lindex $pins 0]] x xside
    lassign [wire_signal [lindex $pins end]] o
    if {$x eq "" || $o eq ""} { error "wuscl: block: path [lindex $pins 0] -> [lindex $pins end] is not between pairs" }
    set e0 [dict get $path [lindex $pins 0]]
    set launch [expr {($xside eq "P") == ($e0 eq "^") ? "up" : "down"}]
    # the instances in order, each with its input pin on the path
    set on {}
    foreach pin [lrange $pins 1 end-1] {
        lassign [split $pin /] inst cpin
        if {![dict exists $on $inst]} { dict set on $inst [lindex [wire_signal $cpin] 0] }
    }
    # signal-level netlist: inst -> {master {pin signal ...}}
    set sig {}
    foreach {inst master conn} [dict get $nl instances] {
        set c {}
        foreach {pin net} $conn {
            lassign [wire_signal $pin] lp side
            if {$lp eq "" || $side ne "P"} continue
            dict set c $lp [lindex [wire_signal $net] 0]
        }
        dict set sig $inst [list $master $c]
    }
    foreach inst [dict keys $on] {
        if {![dict exists $sig $inst]} { error "wuscl: block: path instance $inst is not in the netlist" }
    }
    set ins {}
    foreach {p dir} [dict get $nl ports] {
        lassign [wire_signal $p] s side
        if {$dir eq "input" && $side eq "P" && $s ne $x} { lappend ins $s }
    }
    for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
        set vec {}
        set b 0
        foreach s $ins { dict set vec $s [expr {($v >> $b) & 1}]; incr b }
        set lo [logic_eval $sig [dict merge $vec [list $x 0]]]
        set hi [logic_eval $sig [dict merge $vec [list $x 1]]]
        set ok 1
        dict for {inst pin} $on {
            lassign [dict get $sig $inst] master conn
            set d [wuscl::celldef $master]
            # the path input moves; another input may move only where the cell's
            # logic ignores it both before and after (a mux's unselected data input)
            set before {}; set after {}
            foreach ip [dict get $d inputs] {
                dict set before $ip [dict get $lo [dict get $conn $ip]]
                dict set after $ip [dict get $hi [dict get $conn $ip]]
            }
            foreach ip [dict get $d inputs] {
                set moves [expr {[dict get $before $ip] != [dict get $after $ip]}]
                if {$ip eq $pin} {
                    if {!$moves} { set ok 0; break }
                    continue
                }
                if {!$moves} continue
                foreach st [list $before $after] {
                    set flipped [dict replace $st $ip [expr {1 - [dict get $st $ip]}]]
                    if {[cell_eval $d $st] ne [cell_eval $d $flipped]} { set ok 0 }
                }
                if {!$ok} break
            }
            foreach op [dict get $d outputs] {
                set s [dict get $conn $op]
                if {[dict get $lo $s] == [dict get $hi $s]} { set ok 0 }
            }
            if {!$ok} break
        }
        if {!$ok || [dict get $lo $o] == [dict get $hi $o]} continue
        # the output's direction when the input goes the way STA launches it
        set rises [expr {[dict get $hi $o] > [dict get $lo $o]}]
        set end [expr {$rises == ($launch eq "up") ? "up" : "down"}]
        return [list launch_signal $x launch $launch instances [dict keys $on] vector $vec end $end]
    }
    error "wuscl: block: no input vector lets [join [dict keys $on] { -> }] through on its own"
}
# A cell's outputs {pin 0|1 ...} for its input values PV {pin 0|1 ...} (celldef D's logic).
proc wuscl::block::cell_eval {d pv} {
    set r {}
    foreach {op fn} [dict get $d logic] {
        foreach ip [dict get $d inputs] { regsub -all "\\m$ip\\M" $fn [dict get $pv $ip] fn }
        lappend r $op [expr "($fn) ? 1 : 0"]
    }
    return $r
}
# Every signal's value for the block input values VALUES, from the cells' logic.
proc wuscl::block::logic_eval {sig values} {
    set val $values
    set left [dict keys $sig]
    while {[llength $left]} {
        set next {}
        foreach inst $left {
            lassign [dict get $sig $inst] master conn
            set d [wuscl::celldef $master]
            set ready 1
            foreach ip [dict get $d inputs] {
                if {![dict exists $val [dict get $conn $ip]]} { set ready 0; break }
            }
            if {!$ready} { lappend next $inst; continue }
            set pv {}
            foreach ip [dict get $d inputs] { dict set pv $ip [dict get $val [dict get $conn $ip]] }
            foreach {op y} [cell_eval $d $pv] { dict set val [dict get $conn $op] $y }
        }
        if {[llength $next] == [llength $left]} { error "wuscl: block: the netlist has a loop or an undriven input ($next)" }
        set left $next
    }
    return $val
}

# The capacitance of a SPEF (OpenRCX's, from block/pnr.tcl) per net of the netlist NL:
# {ground {net farads ...} coupling {{net net} farads ...}}.  A net's nodes are one node
# (its resistance is left out); a coupling capacitor is listed under both its nets in
# the SPEF and counted once; a coupling between two nodes of one net is no load.
proc wuscl::block::spef_caps {text nl} {
    if {![regexp -line {^\*C_UNIT\s+(\S+)\s+(\S+)} $text -> cmul cu]} { error "wuscl: block: SPEF has no *C_UNIT" }
    set cunit [expr {$cmul * [dict get {PF 1e-12 FF 1e-15 NF 1e-9 F 1.0} [string toupper $cu]]}]
    set map {}
    set pinnet {}
    foreach {inst master conn} [dict get $nl instances] {
        foreach {pin net} $conn { dict set pinnet $inst:$pin $net }
    }
    set sect ""; set net ""
    set ground {}; set cpl {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} continue
        if {[regexp {^\*(NAME_MAP|PORTS|CONN|CAP|RES|END)$} $line -> sect]} continue
        if {[regexp {^\*D_NET\s+(\S+)} $line -> n]} {
            set net [expr {[dict exists $map $n] ? [dict get $map $n] : $n}]
            set sect D_NET
            continue
        }
        switch -- $sect {
            NAME_MAP { dict set map [lindex $line 0] [lindex $line 1] }
            CAP {
                if {[llength $line] == 3} {
                    lassign $line - a c
                    lappend ground $a [expr {$c * $cunit}]
                } elseif {[llength $line] == 4} {
                    lassign $line - a b c
                    dict set cpl [lsort [list $a $b]] [expr {$c * $cunit}]
                } else { error "wuscl: block: SPEF cap line '$line'" }
            }
        }
    }
    # node -> net: an instance pin by the netlist, a port by its name, *N:k by net *N
    set node_net [list apply {{map pinnet node} {
        if {[regexp {^(\*\d+):(.+)$} $node -> id rest]} {
            set nm [dict get $map $id]
            if {[dict exists $pinnet $nm:$rest]} { return [dict get $pinnet $nm:$rest] }
            return $nm
        }
        if {[regexp {^([^:]+):(.+)$} $node -> inst pin] && [dict exists $pinnet $node]} { return [dict get $pinnet $node] }
        return $node
    }} $map $pinnet]
    set g {}
    foreach {a c} $ground {
        set n [{*}$node_net $a]
        dict set g $n [expr {([dict exists $g $n] ? [dict get $g $n] : 0.0) + $c}]
    }
    set cc {}
    dict for {ab c} $cpl {
        set na [{*}$node_net [lindex $ab 0]]; set nb [{*}$node_net [lindex $ab 1]]
        if {$na eq $nb} continue
        set k [lsort [list $na $nb]]
        dict set cc $k [expr {([dict exists $cc $k] ? [dict get $cc $k] : 0.0) + $c}]
    }
    return [list ground $g coupling $cc]
}
# The block as one SPICE subcircuit: the cells' extracted netlists wired as NL wires them
# (spice_text), with CAPS (spef_caps) on its nets.
proc wuscl::block::spice_block {vfile pex caps} {
    set s [spice_text $vfile $pex]
    set c "* net capacitance from the SPEF (ground, then coupling)\n"
    set k 0
    dict for {n f} [dict get $caps ground] { append c [format "Cg%d %s 0 %.6g\n" [incr k] $n $f] }
    dict for {ab f} [dict get $caps coupling] { append c [format "Cc%d %s %s %.6g\n" [incr k] {*}$ab $f] }
    set i [string last ".ends" $s]
    return "[string range $s 0 [expr {$i - 1}]]$c[string range $s $i end]"
}

# --- launches of the routed block in ngspice (block/spice.tcl, tests/53_block_settle) -------
# A launch starts from a settled block: each copy of the block in a deck is one launch,
# its launching input held at its pre-launch level from t = 0 (the transient starts at the
# DC operating point of that state), ramped to the other level after a wait.  A launch
# that follows another one in the same copy (a chain, EDGES of more than one time) starts
# from wherever the first left the block: slow nodes (an off branch's MID, ~5 us at tt)
# may still be moving, so only the settle check's self-test chains launches.

# The timing of CORNER's launches, from the build's STA (the slowest max arrival among
# the report's rows, as block/spice.tcl simulates them): {observe S wait S step S}.
# observe: how long the output is watched after a launch (spec block spice observe x
# that arrival); wait: the pre-launch wait (lead x observe); step: the transient's
# print and largest time step (observe / points), the same in every deck of the corner.
proc wuscl::block::launch_times {corner} {
    set sp [wuscl::spec block spice]
    set amax 0
    dict for {key v} [slowest [path_rows [slurp [file join [dir] sta_paths.tsv]]]] {
        if {[lindex $key 0] eq $corner} { set amax [expr {max($amax, [lindex $v 1])}] }
    }
    if {$amax <= 0} { error "wuscl: block: no STA row at corner $corner" }
    set observe [expr {[dict get $sp observe] * $amax * [wuscl::spec lib time_unit]}]
    return [list observe $observe wait [expr {[dict get $sp lead] * $observe}] \
                step [expr {$observe / [dict get $sp points]}]]
}
# The launching input's full-swing ramp (s): its 20-80 % is the SDC's input transition.
proc wuscl::block::launch_ramp {} {
    set th [wuscl::spec char thresholds]
    expr {[dict get [wuscl::spec block sdc] input_transition] * [wuscl::spec lib time_unit] / \
              ([dict get $th slew_upper] - [dict get $th slew_lower])}
}
# A deck of launches at CORNER with BIAS {vbn V vbp V}: COPIES {name {signal X vector
# {S 0|1 ...} start 0|1 edges {T ...} outputs {O ...}} ...}, one copy of the block each
# (its nets NET_name), X starting at START (1: X_P high) and ramping to the other level
# at each time of EDGES in turn; the other inputs held at VECTOR.  CONTROL: control lines
# before the transient (they may use the copies' nets).  Measured for each copy, edge i
# (from 0) and output O: ti_name_i (X's pair crossing after the edge), to_name_i_O (O's
# pair's first crossing after the edge), lv_name_i_O (O's pair at the next edge, or
# a step before the end); every figure echoed as "XR key value".  The transient ends OBSERVE after
# the last edge of any copy, with STEP as its print and largest step.
proc wuscl::block::launch_deck {corner bias copies observe step {control {}}} {
    set top [name]
    set vfile [file join $wuscl::block::here $top.v]
    set nl [verilog_netlist [slurp $vfile]]
    set c [wuscl::spec corner $corner]
    set vdd [dict get $c vdd]
    set cells [cells]
    set op {}
    foreach m $cells {
        set o [wuscl::built_op $m]
        if {$op ne {} && $o ne $op} { error "wuscl: block: cells built at different operating points ($op, $m $o)" }
        set op $o
    }
    set lo [expr {$vdd - [dict get $op swing]}]
    lassign [dict get [result [file join [dir] route.txt]] spef_$corner] rc spef
    set caps [spef_caps [slurp $spef] $nl]
    set pex {}
    foreach m $cells {
        set f [file join $wuscl::root build cells $m $m.pex.spice]
        if {![file exists $f]} { error "wuscl: block: no extracted netlist $f (run make cells)" }
        dict set pex $m $f
    }
    set sp [wuscl::spec block spice]
    set T "* $top at $corner (rc $rc): launches from block/block.tcl\n"
    append T ".lib \"[wuscl::kitfile models]\" [dict get $c section]\n.temp [dict get $c temp]\n"
    append T ".option gmin=[wuscl::spec char gmin] [dict get $sp options]\n"
    append T [spice_block $vfile $pex $caps]
    append T "Vvdd VPWR 0 $vdd\nVvgnd VGND 0 0\nVvbn VBN 0 [dict get $bias vbn]\nVvbp VBP 0 [dict get $bias vbp]\n"
    set ramp [launch_ramp]
    set load [expr {[dict get [wuscl::spec block sdc] load] * [wuscl::spec lib cap_unit]}]
    set ports [dict keys [dict get $nl ports]]
    set outs {}
    dict for {p d} [dict get $nl ports] { if {$d eq "output"} { lappend outs $p } }
    set tstop 0
    dict for {k cp} $copies {
        set tstop [expr {max($tstop, [lindex [dict get $cp edges] end] + $observe)}]
    }
    dict for {k cp} $copies {
        set conn {}
        foreach p $ports {
            if {$p in {VPWR VGND VBN VBP}} { lappend conn $p } else { lappend conn ${p}_$k }
        }
        append T "X$k [join $conn] $top\n"
        dict for {s v} [dict get $cp vector] {
            append T "V${s}P_$k ${s}_P_$k 0 [expr {$v ? $vdd : $lo}]\nV${s}N_$k ${s}_N_$k 0 [expr {$v ? $lo : $vdd}]\n"
        }
        set x [dict get $cp signal]
        set v [dict get $cp start]
        set wp [list 0 [expr {$v ? $vdd : $lo}]]
        foreach t [dict get $cp edges] {
            lappend wp $t [expr {$v ? $vdd : $lo}]
            set v [expr {1 - $v}]
            lappend wp [expr {$t + $ramp}] [expr {$v ? $vdd : $lo}]
        }
        set wn [lmap {t y} $wp {list $t [expr {$y == $vdd ? $lo : $vdd}]}]
        append T "V${x}P_$k ${x}_P_$k 0 PWL([join [lmap y $wp {format %.6g $y}]])\n"
        append T "V${x}N_$k ${x}_N_$k 0 PWL([join [lmap y [concat {*}$wn] {format %.6g $y}]])\n"
        foreach o $outs { append T "Cload_${o}_$k ${o}_$k 0 $load\n" }
    }
    append T ".control\nset noaskquit\n$control"
    append T [format "tran %.6g %.6g 0 %.6g\n" $step $tstop $step]
    dict for {k cp} $copies {
        set x [dict get $cp signal]
        append T "let vi_$k = v(${x}_P_$k)-v(${x}_N_$k)\n"
        foreach o [dict get $cp outputs] { append T "let vo_${o}_$k = v(${o}_P_$k)-v(${o}_N_$k)\n" }
        set edges [dict get $cp edges]
        set i 0
        foreach t $edges {
            # (one step before the end: ngspice's last point may fall short of tstop)
            set at [expr {$i + 1 < [llength $edges] ? [lindex $edges $i+1] : $tstop - $step}]
            append T [format "meas tran ti_%s_%d when vi_%s=0 td=%.6g cross=1\necho XR ti_%s_%d \$&ti_%s_%d\n" $k $i $k $t $k $i $k $i]
            foreach o [dict get $cp outputs] {
                set m to_${k}_${i}_$o
                append T [format "meas tran %s when vo_%s_%s=0 td=%.6g cross=1\necho XR %s \$&%s\n" $m $o $k $t $m $m]
                set m lv_${k}_${i}_$o
                append T [format "meas tran %s find vo_%s_%s at=%.6g\necho XR %s \$&%s\n" $m $o $k $at $m $m]
            }
            incr i
        }
    }
    append T "quit\n.endc\n.end\n"
    return $T
}
# ngspice on deck TEXT as DIR/NAME.cir (log NAME.log): its "XR key value" lines as a
# dict; a measurement that failed is an error naming the log.
proc wuscl::block::ngspice {dir name text} {
    return [dict get [ngspice_many $dir [dict create $name $text] 1] $name]
}
# ngspice on each deck of DECKS {name text ...} in DIR, at most PROCS at a time through the
# project's one job runner (wuscl::run_jobs; one ngspice thread each: spec char
# ngspice_threads): {name results ...}, each as ngspice gives it.
proc wuscl::block::ngspice_many {dir decks procs} {
    wuscl::write_atomic [file join $dir .spiceinit] "set ngbehavior=hsa\nset num_threads=[wuscl::spec char ngspice_threads]\n"
    set jobs {}
    dict for {name text} $decks {
        wuscl::write_atomic [file join $dir $name.cir] $text
        lappend jobs [list sh -c {cd "$0" && exec ngspice -b "$1"} $dir $name.cir] [file join $dir $name.log]
    }
    set out {}
    foreach name [dict keys $decks] rc [wuscl::run_jobs $jobs $procs] {
        set log [file join $dir $name.log]
        set res {}
        foreach line [split [slurp $log] \n] {
            if {[regexp {^XR (\S+)\s*(.*?)\s*$} $line -> k v]} {
                if {![string is double -strict $v]} { error "wuscl: block: ngspice measurement $k failed (see $log)" }
                dict set res $k $v
            }
        }
        if {$res eq {}} { error "wuscl: block: ngspice gave no results (exit status $rc, see $log)" }
        dict set out $name $res
    }
    return $out
}
# The launches of copy K, edge I, output O in a launch_deck's results RES:
# {delay NS dir up|down} (the output pair's crossing from the input pair's, in the
# Liberty's time unit; dir: the output pair's level at the next edge or the end).
proc wuscl::block::launch_delay {res k i o} {
    set ti [dict get $res ti_${k}_$i]
    return [list delay [format %.4f [expr {([dict get $res to_${k}_${i}_$o] - $ti) / [wuscl::spec lib time_unit]}]] \
                dir [expr {[dict get $res lv_${k}_${i}_$o] > 0 ? "up" : "down"}]]
}
# How much a delay moved when its launch's wait (or spacing) was doubled: |TWICE / ONCE - 1|.
proc wuscl::block::settle_change {once twice} {
    if {![finite $once] || ![finite $twice] || $once <= 0} { error "wuscl: block: delay $once or $twice is not a positive number" }
    expr {abs(double($twice) / $once - 1.0)}
}
# Whether a delay counts as settled: it moves by less than spec block spice settle_rel
# when its launch's wait (or spacing) is doubled.
proc wuscl::block::settled {once twice} {
    expr {[settle_change $once $twice] < [dict get [wuscl::spec block spice] settle_rel]}
}
# The output pins of instance INST in the netlist NL (its master's outputs, both wires).
proc wuscl::block::pin_outputs {nl inst} {
    foreach {i master conn} [dict get $nl instances] {
        if {$i ne $inst} continue
        return [concat {*}[lmap o [dict get [wuscl::celldef $master] outputs] {list ${o}_P ${o}_N}]]
    }
    error "wuscl: block: no instance $inst"
}

# The SPICE rows (block/spice.tcl's spice_paths.tsv) as a list of dicts, by header.
proc wuscl::block::spice_rows {text} {
    set lines [split [string trim $text] \n]
    set keys [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set f [split $line \t]
        if {[llength $f] != [llength $keys]} { error "wuscl: block: spice row '$line' has [llength $f] fields, not [llength $keys]" }
        set r {}
        foreach k $keys v $f { dict set r $k $v }
        lappend rows $r
    }
    return $rows
}
# SIM / (STA / late derate): SPICE against STA's figure without its derate.
proc wuscl::block::spice_ratio {sim sta} {
    set late [dict get [wuscl::spec block derate] late]
    if {![finite $sim] || ![finite $sta] || $sta <= 0} { error "wuscl: block: SPICE $sim or STA $sta is not a positive number" }
    return [expr {double($sim) / ($sta / $late)}]
}
# One SPICE row's failures (empty when it holds): each of its delays settled (the same
# launch after twice the wait, at least, within settle_rel), the output pair went the way the
# logic says on both launches, and SPICE against STA on the same path and edges lies in
# 1/(1+tol) .. 1+tol (spec block spice tol).
proc wuscl::block::spice_failures {r} {
    set tol [dict get [wuscl::spec block spice] tol]
    set bad {}
    # (twice the wait as printed: to 1e-4 ns each)
    if {![finite [dict get $r wait_ns]] || ![finite [dict get $r wait2_ns]] || [dict get $r wait_ns] <= 0 ||
        [dict get $r wait2_ns] < 2.0 * [dict get $r wait_ns] - 3e-4} {
        lappend bad "settle check: its second wait [dict get $r wait2_ns] ns is not twice the wait [dict get $r wait_ns] ns"
    }
    foreach {once twice what} {sim_ns sim_wait2_ns launch other_sim_ns other_sim_wait2_ns "other launch"} {
        if {[catch {settled [dict get $r $once] [dict get $r $twice]} ok]} {
            lappend bad $ok
        } elseif {!$ok} {
            lappend bad [format "not settled: the %s's delay %s ns moves to %s ns with the wait doubled (%.2f %%, limit %.2f %%)" \
                             $what [dict get $r $once] [dict get $r $twice] [expr {100 * [settle_change [dict get $r $once] [dict get $r $twice]]}] \
                             [expr {100 * [dict get [wuscl::spec block spice] settle_rel]}]]
        }
    }
    set oend [expr {[dict get $r end] eq "up" ? "down" : "up"}]
    if {[dict get $r sim_end] ne [dict get $r end]} {
        lappend bad "sense: launched [dict get $r launch], the output went [dict get $r sim_end], the logic says [dict get $r end]"
    }
    if {[dict get $r other_sim_end] ne $oend} {
        lappend bad "sense: on the other launch the output went [dict get $r other_sim_end], the logic says $oend"
    }
    if {[catch {spice_ratio [dict get $r sim_ns] [dict get $r sta_ns]} q]} {
        lappend bad $q
    } elseif {$q > 1.0 + $tol || $q < 1.0 / (1.0 + $tol)} {
        lappend bad [format "SPICE %s ns / (STA %s ns / late derate) = %.4f, outside %.4f .. %.4f" \
                         [dict get $r sim_ns] [dict get $r sta_ns] $q [expr {1.0 / (1.0 + $tol)}] [expr {1.0 + $tol}]]
    }
    return $bad
}
# The least and the greatest of a list of numbers: {least greatest} (the report's ranges).
proc wuscl::block::span {values} {
    if {[llength $values] == 0} { error "wuscl: block: no values to span" }
    set lo {}; set hi {}
    foreach v $values {
        if {![finite $v]} { error "wuscl: block: '$v' is not a number" }
        if {$lo eq {} || $v < $lo} { set lo $v }
        if {$hi eq {} || $v > $hi} { set hi $v }
    }
    return [list $lo $hi]
}
# The report's section on SPICE of the routed block (from spice_paths.tsv).
proc wuscl::block::spice_section {file} {
    set rows [spice_rows [slurp $file]]
    set tol [dict get [wuscl::spec block spice] tol]
    set late [dict get [wuscl::spec block derate] late]
    set s "\n## The reported timing against SPICE of the routed block\n\n"
    append s "Each row above simulated in ngspice (block/spice.tcl), not through the Liberty: the cells'\
        extracted netlists (make cells) wired as block/[name].v wires them, each net with the ground and\
        coupling capacitance of the SPEF that STA reads for the corner (wire resistance left out);\
        the row's path (STA's instances) sensitized on its own by the input vector shown, the launching\
        input ramped at the SDC's input transition, up in one copy of the block and down in\
        another, each from the DC operating point with the input at its pre-launch level, after a\
        wait of [format %.1f [lindex [span [lmap r $rows {dict get $r wait_ns}]] 1]] ns at most; time from the input pair's\
        crossing to the output pair's.  Each launch is simulated again after twice its wait: a\
        delay that moves by [format %.1f [expr {100 * [dict get [wuscl::spec block spice] settle_rel]}]] % or more has not settled and fails its row.  VBN and VBP solved on a replica cell (DC sweeps).  STA is\
        timed on the same instances at the edges the block produces (an STA path whose xor2 edges\
        no input vector produces is timed at the ones it does).\n\n"
    append s "| corner | output | from | path | input vector | input -> output | SPICE (ns) | STA same path and edges (ns) | SPICE / (STA / $late) | SPICE other launch (ns) | STA other launch (ns) | wait doubled: largest change (%) | verdict |\n"
    append s "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set qs {}; set qrep {}; set asym_sta {}; set asym_sim {}; set edge_caught 0; set settle {}
    set slowest {}
    foreach r $rows {
        set q [spice_ratio [dict get $r sim_ns] [dict get $r sta_ns]]
        lappend qs $q
        set bad [spice_failures $r]
        set moved [lindex [span [list [settle_change [dict get $r sim_ns] [dict get $r sim_wait2_ns]] \
                                       [settle_change [dict get $r other_sim_ns] [dict get $r other_sim_wait2_ns]]]] 1]
        lappend settle $moved
        append s [format "| %s | %s | %s | %s | %s | %s -> %s | %s | %s | %.4f | %s | %s | %.4f | %s |\n" \
                      [dict get $r corner] [dict get $r output] [dict get $r from] [string map {, " "} [dict get $r instances]] \
                      [dict get $r vector] [dict get $r launch] [dict get $r sim_end] [dict get $r sim_ns] \
                      [dict get $r sta_ns] $q [dict get $r other_sim_ns] [dict get $r other_sta_ns] [expr {100 * $moved}] \
                      [expr {$bad eq {} ? "holds" : [join $bad {; }]}]]
        if {[llength [spice_failures [dict replace $r sta_ns [dict get $r other_sta_ns]]]]} { incr edge_caught }
        lappend asym_sta [expr {abs([dict get $r sta_ns] / [dict get $r other_sta_ns] - 1.0)}]
        lappend asym_sim [expr {abs([dict get $r sim_ns] / [dict get $r other_sim_ns] - 1.0)}]
        lappend qrep [expr {[dict get $r sim_ns] / [dict get $r sta_ns] - 1.0}]
    }
    set pc {apply {{l} {format "%.1f-%.1f %%" {*}[lmap v [::wuscl::block::span $l] {expr {100 * $v}}]}}}
    append s [format "\nWith its wait doubled a delay moves by at most %.4f %%.  " [expr {100 * [lindex [span $settle] 1]}]]
    append s [format "Window (spec block spice tol): %.4f .. %.4f.  " [expr {1.0 / (1.0 + $tol)}] [expr {1.0 + $tol}]]
    append s "SPICE is [{*}$pc [lmap q $qs {expr {$q - 1.0}}]] slower than STA without its derate, and\
        [{*}$pc $qrep] slower than STA with it (as the arrivals above are timed): the reported max arrivals are\
        not upper bounds of the routed block's delay.  The window catches a factor of 2 and min for max\
        (tests/52_block_report); [expr {$edge_caught == [llength $rows] ? "it catches a swapped rise/fall edge on every row" :
            "it does not catch a swapped rise/fall edge (STA's other edges stay inside it on [expr {[llength $rows] - $edge_caught}] of [llength $rows] rows)"}]:\
        STA's two launches on these paths differ by at most\
        [format %.1f [expr {100 * [lindex [span $asym_sta] 1]}]] %, SPICE's by at most\
        [format %.1f [expr {100 * [lindex [span $asym_sim] 1]}]] %.  Wires are the SPEF's (OpenRCX),\
        not Magic's own extraction of the routed block.\n"
    return $s
}
