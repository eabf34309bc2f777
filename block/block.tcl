# block/block.tcl -- the routed block scl_spine: structure, netlist, SDC, SPICE,
# and the verdict parsers every block test uses.  Loads in any Tcl (tclsh,
# openroad, sta, magic, netgen) after `package require wuscl`.
#
#   wuscl::block::instances      {inst {pin net ...} ...} in placement-free order
#   wuscl::block::verilog_text   structural Verilog (committed as block/scl_spine.v)
#   wuscl::block::sdc_text       SDC (committed as block/scl_spine.sdc)
#   wuscl::block::sdc_check FILE mismatches between an SDC file and the spec
#   wuscl::block::spice_text     LVS reference netlist from the Verilog + the cells' CDL
#   wuscl::block::view VIEW      committed library view

namespace eval wuscl::block {
    variable here [file normalize [file dirname [info script]]]
}

proc wuscl::block::name {} { return [wuscl::spec block name] }
proc wuscl::block::dir {} { return [wuscl::rundir block] }
proc wuscl::block::cell {} { return scl_buf_1 }

# --- structure -------------------------------------------------------------------

# Differential signal S as its two wires.
proc wuscl::block::pair {s} { return [list ${s}_P ${s}_N] }

# Data ports in order: IN, then OUT0..OUTk-1 (each as _P/_N).
proc wuscl::block::inputs {} { return [pair IN] }
proc wuscl::block::outputs {} {
    set o {}
    for {set k 0} {$k < [wuscl::spec block fanout]} {incr k} { lappend o {*}[pair OUT$k] }
    return $o
}
proc wuscl::block::bias {} { return [wuscl::spec bias pins] }
proc wuscl::block::ports {} {
    return [concat [inputs] [outputs] [bias] {VPWR VGND}]
}

# The branch depth: the cells after the chain split evenly over the branches.
proc wuscl::block::depth {} {
    set n [wuscl::spec block cells]
    set c [wuscl::spec block chain]
    set f [wuscl::spec block fanout]
    if {$c < 1 || $f < 1 || $n <= $c || ($n - $c) % $f} {
        error "wuscl: block: cells $n minus chain $c must split evenly over fanout $f"
    }
    if {$f > [dict get [wuscl::spec block limits] max_fanout]} {
        error "wuscl: block: fanout $f exceeds the spec's max_fanout"
    }
    return [expr {($n - $c) / $f}]
}

# One entry per cell: instance name, then the differential input and output
# signal names.  The chain c0..c(chain-1) starts at IN; its last cell drives the
# first cell of every branch bK_0..bK_(depth-1); branch K ends at OUTK.
proc wuscl::block::stages {} {
    set d [depth]
    set st {}
    set prev IN
    for {set i 0} {$i < [wuscl::spec block chain]} {incr i} {
        lappend st c$i $prev n_c$i
        set prev n_c$i
    }
    set trunk $prev
    for {set k 0} {$k < [wuscl::spec block fanout]} {incr k} {
        set prev $trunk
        for {set j 0} {$j < $d} {incr j} {
            set out [expr {$j == $d - 1 ? "OUT$k" : "n_b${k}_$j"}]
            lappend st b${k}_$j $prev $out
            set prev $out
        }
    }
    return $st
}

# Pin -> net of every instance; Y_P follows A_P, so P wires stay P wires.
# VPB/VNB tie to the rails as in the kit's cells (the taps bias the wells).
proc wuscl::block::instances {} {
    set r {}
    foreach {inst a y} [stages] {
        lappend r $inst [list A_P ${a}_P A_N ${a}_N Y_P ${y}_P Y_N ${y}_N \
            VBN VBN VBP VBP VGND VGND VNB VGND VPB VPWR VPWR VPWR]
    }
    return $r
}

# Expected timing paths: for every OUT, its P wire from IN_P and N from IN_N.
proc wuscl::block::paths {} {
    set p {}
    for {set k 0} {$k < [wuscl::spec block fanout]} {incr k} {
        lappend p IN_P OUT${k}_P IN_N OUT${k}_N
    }
    return $p
}

# --- Verilog -----------------------------------------------------------------------

proc wuscl::block::verilog_text {} {
    set top [name]
    set t "// $top -- written by block/netlist.tcl from the spec (spec block ...); do not edit.\n"
    append t "// [wuscl::spec block cells] x [cell]: chain [wuscl::spec block chain],\
              fan-out [wuscl::spec block fanout] x [depth] deep; VBN/VBP reach every cell.\n"
    append t "module $top ([join [ports] {, }]);\n"
    foreach p [inputs] { append t "  input $p;\n" }
    foreach p [outputs] { append t "  output $p;\n" }
    foreach p [bias] { append t "  input $p;\n" }
    append t "  inout VPWR;\n  inout VGND;\n"
    set wires {}
    foreach {inst a y} [stages] {
        if {![string match OUT* $y]} { lappend wires {*}[pair $y] }
    }
    foreach w $wires { append t "  wire $w;\n" }
    foreach {inst conn} [instances] {
        set c {}
        foreach {pin net} $conn { lappend c ".$pin\($net\)" }
        append t "  [cell] $inst ([join $c {, }]);\n"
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

# The committed library view of the cell (one Liberty per corner).
proc wuscl::block::view {view {corner tt}} {
    if {$view eq "lib"} {
        set p [file join [file dirname [wuscl::viewfile lib x]] [wuscl::libname $corner].lib]
    } else {
        set p [wuscl::viewfile $view [cell]]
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

# SPICE of the Verilog netlist in FILE: one X line per instance, pins in the
# CDL's order; the CDL itself is included so netgen sees the devices.
proc wuscl::block::spice_text {vfile cdl} {
    set f [open $vfile]; set v [read $f]; close $f
    regsub -all {//[^\n]*} $v {} v
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;(.*)endmodule} $v -> top ports body]} {
        error "wuscl: block: $vfile: no module"
    }
    set order [cdl_ports $cdl [cell]]
    set t "* $top -- written by block/lvs.tcl from [file tail $vfile] and the cells' CDL\n"
    append t ".include [file normalize $cdl]\n"
    append t ".subckt $top [join [regexp -all -inline {\w+} $ports] { }]\n"
    foreach stmt [split $body ";"] {
        set stmt [string trim $stmt]
        if {![regexp {^(\w+)\s+(\w+)\s*\((.*)\)$} $stmt -> master inst conns]} continue
        if {$master in {input output inout wire}} continue
        set map {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $conns] {
            dict set map $pin $net
        }
        set nets {}
        foreach p $order {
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
