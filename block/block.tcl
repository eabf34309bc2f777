# block/block.tcl -- the routed block (spec block name): structure, netlist, SDC, SPICE,
# and the verdict parsers every block test uses.  Loads in any Tcl (tclsh,
# openroad, sta, magic, netgen) after `package require wuscl`.
#
#   wuscl::block::netlist        {inst master {pin signal ...} ...}: the datapath from the spec
#   wuscl::block::instances      {inst master {pin net ...} ...}: the same, wire by wire
#   wuscl::block::paths          expected timing paths, from the netlist's cones (nonpaths: none)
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

# The subckt port order of CELL as its CDL states it.
proc wuscl::block::cdl_ports {cdl cell} {
    set f [open $cdl]; set text [read $f]; close $f
    # CDL continuation lines start with '+'
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "wuscl: block: $cdl has no .subckt $cell"
    }
    return [string trim $ports]
}

# SPICE of the Verilog netlist in FILE: one X line per instance, pins in its
# master's CDL order.  CDLS is {cell cdl-file ...}, one for every master the
# netlist uses; each is included so netgen sees the devices.
proc wuscl::block::spice_text {vfile cdls} {
    set f [open $vfile]; set v [read $f]; close $f
    regsub -all {//[^\n]*} $v {} v
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endmodule} $v -> top ports body]} {
        error "wuscl: block: $vfile: no module"
    }
    set t "* $top -- written by block/lvs.tcl from [file tail $vfile] and the cells' CDL\n"
    set order {}
    dict for {cell cdl} $cdls {
        dict set order $cell [cdl_ports $cdl $cell]
        append t ".include [file normalize $cdl]\n"
    }
    append t ".subckt $top [join [regexp -all -inline {\w+} $ports] { }]\n"
    foreach stmt [split $body ";"] {
        set stmt [string trim $stmt]
        if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $stmt -> master inst conns]} continue
        if {$master in {input output inout wire}} continue
        if {![dict exists $order $master]} { error "wuscl: block: $inst is a $master, and no CDL was given for it" }
        set map {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $conns] {
            dict set map $pin $net
        }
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
        foreach e [dict get $d setup] {
            set s [dict get $e slack]
            if {![finite $s]} { lappend bad setup - "slack '$s' is not a number"; continue }
            if {$s < 0} { lappend bad setup - "worst setup slack $s < 0" }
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
