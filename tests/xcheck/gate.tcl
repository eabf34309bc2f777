# tests/xcheck/gate.tcl -- compare a Liberty cell with the independent bench.
#
#   xcheck::libdata FILE CELL      Liberty -> normalized data (SI units, tables as slew x load)
#   xcheck::expected SIM           bench result (xcheck::resim) -> what the Liberty should say
#   xcheck::compare LIB EXP        -> list of {name ok detail}, one per figure compared
#
# Conventions the comparison holds the Liberty to (the library's stated method):
#   * thresholds in percent of VDD: delay at the differential midpoint VDD-swing/2
#     on every pin; slew 20/80 % of the swing above VDD-swing;
#   * cell_rise/rise_transition of arc R->O: the event in which O rises, delay
#     from input differential crossing to output differential crossing,
#     transition 20-80 % of the swing on O;
#   * timing_sense from the simulated logic: positive_unate when O moves with R;
#   * internal_power rise_power/fall_power of O (any related pin): half the supply
#     energy beyond the static current of the event in which O rises/falls (both
#     output pins switch in every event; the library splits it evenly);
#   * leakage_power: VDD x static supply current (VPWR+VPB);
#   * input pins: rise_capacitance / fall_capacitance = the charge the pin's source
#     delivers over the full edge in which the pin rises / falls, / swing (mean over
#     the points and runs); capacitance = the larger of the two;
#   * output pins: function gives, in every DC input state, the bench's logic value
#     of the pin (its rail higher by spec xcheck logic_level x swing); each timing
#     group's sdf_cond holds in exactly the states its when holds in; every pin's
#     direction as the bench uses it;
#   * the supply (nom_voltage, voltage_map VPWR VPB VGND VNB), nom_temperature, the
#     default operating_conditions' voltage and temperature, and
#     the stated operating point (wuscl_itail, wuscl_swing) are what the bench ran at;
#   * the bias (wuscl_vbn, wuscl_vbp, and the library's voltage_map VBN/VBP, which all
#     cells share) is the bench's DC-sweep solve for the cell; wuscl_itail_measured /
#     wuscl_swing_measured the tail current / |differential| at rest, mean over the states.
#   * each delay and transition of the edge it names: the table's rise-minus-fall
#     difference at each point against the bench's (spec char xcheck_edge).
# Each figure type has its own tolerance (spec xcheck tol); timing uses spec char xcheck.
# Not compared here, as no simulation says them: area (the LEF's), the words
# (technology, delay_model, timing_type, pg_pin, related_*_pin, define), the
# defaults (default_*), nom_process.  The units and the templates' indices are read and
# applied to every figure (a wrong one moves them all, or names no bench point).

namespace eval xcheck {}
source [file join [file dirname [info script]] liberty.tcl]

# --- Liberty side --------------------------------------------------------------------

proc xcheck::libdata {file cell} {
    if {![file exists $file]} { error "xcheck: no Liberty $file" }
    set tree [lib_read $file]
    set lib [lib_group $tree library]
    set L [lib_kids $lib]
    set u [lib_units $lib]
    set d [dict create file $file units $u]
    # thresholds: every *_threshold_pct_* attribute of the library
    foreach n $L {
        if {[lindex $n 0] eq "attr" && [string match *threshold_pct* [lindex $n 1]]} {
            dict set d thresholds [lindex $n 1] [lindex $n 2]
        }
    }
    dict set d nom_voltage [lib_attr $L nom_voltage {}]
    dict set d nom_temperature [lib_attr $L nom_temperature {}]
    # the operating conditions the library names as its default (or its only ones)
    set ocs [lib_groups $L operating_conditions [lib_attr $L default_operating_conditions *]]
    foreach q {voltage temperature} {
        dict set d oc_$q [expr {[llength $ocs] == 1 ? [lib_attr [lib_kids [lindex $ocs 0]] $q {}] : {}}]
    }
    # voltage_map (PIN, V): every one the library states (the values in volts)
    dict set d voltage_map {}
    foreach n $L {
        if {[lindex $n 0] eq "call" && [lindex $n 1] eq "voltage_map" && [llength [lindex $n 2]] == 2} {
            dict set d voltage_map [lindex $n 2 0] [expr {[lindex $n 2 1] * [dict get $u volt]}]
        }
    }
    # table templates: variable order
    set tmpl {}
    foreach type {lu_table_template power_lut_template} {
        foreach g [lib_groups $L $type] {
            set k [lib_kids $g]
            set ix {}
            foreach i {index_1 index_2} {
                if {[catch {lib_call $k $i} a]} { lappend ix {} } else { lappend ix [string map {, " "} [lindex $a 0]] }
            }
            dict set tmpl [lindex $g 2 0] [list [lib_attr $k variable_1 {}] [lib_attr $k variable_2 {}] {*}$ix]
        }
    }
    set c [lib_group $L cell $cell]
    set C [lib_kids $c]
    dict set d area [lib_attr $C area {}]
    # the operating point the cell states it was characterized at (SI units)
    dict set d op [dict create itail [lib_attr $C wuscl_itail {}] swing [lib_attr $C wuscl_swing {}]]
    # the bias it states (its replica's) and its figures at rest (mean over the input states)
    foreach a {wuscl_vbn wuscl_vbp wuscl_itail_measured wuscl_swing_measured} { dict set d rest $a [lib_attr $C $a {}] }
    set leak [lib_attr $C cell_leakage_power {}]
    dict set d leakage cell [expr {$leak eq {} ? {} : $leak * [dict get $u leak]}]
    set states {}
    foreach g [lib_groups $C leakage_power] {
        set k [lib_kids $g]
        lappend states [lib_attr $k when {}] [expr {[lib_attr $k value] * [dict get $u leak]}]
    }
    dict set d leakage states $states
    dict set d pins {}
    dict set d arcs {}
    dict set d power {}
    foreach p [lib_groups $C pin] {
        set pn [lindex $p 2 0]
        set P [lib_kids $p]
        set info [dict create direction [lib_attr $P direction {}]]
        foreach a {capacitance rise_capacitance fall_capacitance} {
            set v [lib_attr $P $a {}]
            dict set info $a [expr {$v eq {} ? {} : $v * [dict get $u cap]}]
        }
        dict set info function [lib_attr $P function {}]
        dict set d pins $pn $info
        foreach t [lib_groups $P timing] {
            set T [lib_kids $t]
            set rp [lib_attr $T related_pin]
            set arc [dict create sense [lib_attr $T timing_sense {}] sdf_cond [lib_attr $T sdf_cond {}]]
            foreach q {cell_rise cell_fall rise_transition fall_transition} {
                set g [lib_groups $T $q]
                if {[llength $g] == 1} {
                    dict set arc $q [norm_table [lindex $g 0] $tmpl [dict get $u time] [dict get $u time] [dict get $u cap]]
                }
            }
            dict set d arcs [list $pn $rp [lib_attr $T when {}]] $arc
        }
        foreach t [lib_groups $P internal_power] {
            set T [lib_kids $t]
            set rp [lib_attr $T related_pin {}]
            set w [lib_attr $T when {}]
            foreach q {rise_power fall_power} {
                set g [lib_groups $T $q]
                if {[llength $g] == 1} {
                    dict set d power [list $pn $rp $w] $q [norm_table [lindex $g 0] $tmpl [dict get $u energy] [dict get $u time] [dict get $u cap]]
                }
            }
        }
    }
    return $d
}

# A table in SI units, arranged as rows = input slew, columns = output load,
# whatever order the template names its variables in.
proc xcheck::norm_table {group tmpl vscale tscale cscale} {
    set t [lib_table $group]
    set name [dict get $t template]
    if {![dict exists $tmpl $name]} { error "xcheck: liberty: table uses unknown template '$name'" }
    lassign [dict get $tmpl $name] v1 v2 ti1 ti2
    # a table without its own index uses the template's
    if {![llength [dict get $t index_1]]} { dict set t index_1 $ti1 }
    if {![llength [dict get $t index_2]]} { dict set t index_2 $ti2 }
    set scale {input_net_transition tscale input_transition_time tscale total_output_net_capacitance cscale}
    set sc [dict create tscale $tscale cscale $cscale]
    set idx {}
    foreach v [list $v1 $v2] i {index_1 index_2} {
        if {$v eq ""} continue
        if {![dict exists $scale $v]} { error "xcheck: liberty: template $name has variable '$v'" }
        set s [dict get $sc [dict get $scale $v]]
        set l {}
        foreach x [dict get $t $i] { lappend l [expr {$x * $s}] }
        dict set idx $v $l
    }
    set rows {}
    foreach r [dict get $t values] {
        set o {}
        foreach x $r { lappend o [expr {$x * $vscale}] }
        lappend rows $o
    }
    # power templates name the slew input_transition_time
    if {[dict exists $idx input_transition_time]} { dict set idx input_net_transition [dict get $idx input_transition_time] }
    if {$v1 eq "total_output_net_capacitance"} {
        # transpose to slew x load
        set tr {}
        for {set j 0} {$j < [llength [lindex $rows 0]]} {incr j} {
            set col {}
            foreach r $rows { lappend col [lindex $r $j] }
            lappend tr $col
        }
        set rows $tr
    }
    return [dict create slews [dict get $idx input_net_transition] \
                loads [dict get $idx total_output_net_capacitance] values $rows]
}

# Entry of a normalized table at (slew, load); the point must be an index of the table.
proc xcheck::entry {tbl slew load} {
    set i [_index [dict get $tbl slews] $slew]
    set j [_index [dict get $tbl loads] $load]
    if {$i < 0} { error "xcheck: table has no slew index $slew (has [dict get $tbl slews])" }
    if {$j < 0} { error "xcheck: table has no load index $load (has [dict get $tbl loads])" }
    return [lindex [dict get $tbl values] $i $j]
}
proc xcheck::_index {list x} {
    set k 0
    foreach v $list {
        if {abs($v - $x) <= 1e-6 * abs($x)} { return $k }
        incr k
    }
    return -1
}

# --- bench side ---------------------------------------------------------------------

# The name of an input state in checks and results: s + its bits, input order.
proc xcheck::statekey {st} { return s[join [dict values $st] {}] }
# Every state of the inputs given, each a dict input -> 0/1 (input order).
proc xcheck::allstates {inputs} {
    set out [list {}]
    foreach x $inputs {
        set n {}
        foreach st $out { foreach v {1 0} { lappend n [dict merge $st [dict create $x $v]] } }
        set out $n
    }
    return $out
}
# Does a Liberty condition (when: pins joined by &, each maybe negated) hold
# in the input state ST?  X_P is X, X_N is !X; a pin ST does not name: false.
proc xcheck::when_holds {when st} {
    foreach lit [split [string map {" " ""} $when] &] {
        set neg [expr {[string index $lit 0] eq "!"}]
        set pin [string trimleft $lit !]
        if {![regexp {^(.+)_([PN])$} $pin -> x pol] || ![dict exists $st $x]} { return 0 }
        set v [expr {$pol eq "P" ? [dict get $st $x] : ![dict get $st $x]}]
        if {$v == $neg} { return 0 }
    }
    return 1
}

# What the Liberty should hold, from a cell's bench result (xcheck::cellcheck:
# every input state's DC figures, one transient run per input and side state
# in which the input switches an output).  Keys follow libdata: arcs {O R SIDE}
# -> side state, sense and, per point k, cell_rise ...; power {O X SIDE} ->
# rise_power/fall_power per point; pins; leakage per state; thresholds.
# The sense and which way each output pin goes come from the simulation (the
# settled levels of the two edges), never from the cell's logic.
proc xcheck::expected {sim} {
    set cell [dict get $sim cell]
    set d [wuscl::celldef $cell]
    set vdd [dict get $sim vdd]
    set sw [dict get $sim op swing]
    set th [wuscl::spec char thresholds]
    set e [dict create cell $cell corner [dict get $sim corner]]
    # thresholds in percent of VDD
    set mid [expr {100.0 * ($vdd - $sw / 2.0) / $vdd}]
    set lo  [expr {100.0 * ($vdd - $sw + [dict get $th slew_lower] * $sw) / $vdd}]
    set hi  [expr {100.0 * ($vdd - $sw + [dict get $th slew_upper] * $sw) / $vdd}]
    foreach rf {rise fall} {
        dict set e thresholds input_threshold_pct_$rf $mid
        dict set e thresholds output_threshold_pct_$rf $mid
        dict set e thresholds slew_lower_threshold_pct_$rf $lo
        dict set e thresholds slew_upper_threshold_pct_$rf $hi
    }
    # what the bench ran at: supply and ground, temperature, operating point
    dict set e stated vdd $vdd
    dict set e stated temp [dict get [wuscl::spec corner [dict get $sim corner]] temp]
    dict set e stated op [dict get $sim op]
    # the bias the bench solved (every input at 1: the replica state) and the
    # rest figures: tail current and |differential| of the first output, mean over the states
    set bias [expr {[dict exists $sim dcbias] ? [dict get $sim dcbias] : [dict get $sim bias]}]
    dict set e rest wuscl_vbn [dict get $bias vbn]
    dict set e rest wuscl_vbp [dict get $bias vbp]
    set y0 [lindex [dict get $d outputs] 0]
    set its {}; set sws {}
    dict for {key sd} [dict get $sim states] {
        lappend its [dict get $sd itail]
        lappend sws [expr {abs([dict get $sd $y0 P] - [dict get $sd $y0 N])}]
    }
    dict set e rest wuscl_itail_measured [expr {[tcl::mathop::+ {*}$its] / [llength $its]}]
    dict set e rest wuscl_swing_measured [expr {[tcl::mathop::+ {*}$sws] / [llength $sws]}]
    # static: leakage power per input state; each output's logic value per state
    # (its higher rail by more than spec xcheck logic_level x swing; else {})
    set lv [expr {[wuscl::spec xcheck logic_level] * $sw}]
    dict for {key sd} [dict get $sim states] {
        dict set e leakage $key state [dict get $sim statedict $key]
        dict set e leakage $key power [expr {$vdd * [dict get $sd isup]}]
        dict set e logic $key state [dict get $sim statedict $key]
        foreach y [dict get $d outputs] {
            set dv [expr {[dict get $sd $y P] - [dict get $sd $y N]}]
            dict set e logic $key $y [expr {$dv > $lv ? 1 : ($dv < -$lv ? 0 : {})}]
            dict set e logic $key ${y}_dv $dv
        }
    }
    # input charge per edge of each pin: rise (the edge in which the pin rises:
    # X_P in the pos event, X_N in the neg one) and fall, each signed as a
    # capacitance (the charge its source delivers on a rising pin, takes back on a
    # falling one) and / swing
    set caps {}
    foreach run [dict get $sim runs] {
        set inp [dict get $run input]
        set side [dict get $run side]
        set sk [expr {[dict size $side] ? [statekey $side] : ""}]
        set pts [dict get $run sim point]
        # input pin capacitance: full-swing charge per swing of each edge, mean over points and runs
        foreach s {P N} {
            dict for {k P} $pts {
                foreach ev {pos neg} {
                    set rises [expr {($s eq "P") == ($ev eq "pos")}]
                    set qin [dict get $P $ev q_in$s]
                    dict lappend caps [list ${inp}_$s [expr {$rises ? "rise" : "fall"}]] [expr {($rises ? $qin : -$qin) / $sw}]
                }
            }
        }
        set P0 [dict get $pts [lindex [dict keys $pts] 0]]
        foreach y [dict get $d outputs] {
            # does this run switch y?  the differential after each edge
            set dpos [expr {[dict get $P0 pos $y vP] - [dict get $P0 pos $y vN]}]
            set dneg [expr {[dict get $P0 neg $y vP] - [dict get $P0 neg $y vN]}]
            if {$dpos * $dneg >= 0} continue
            foreach s {P N} {
                set O ${y}_$s
                # direction of O in the pos event, from the settled levels at the window end
                set up [expr {[dict get $P0 pos $y v$s] > [dict get $P0 neg $y v$s] ? 1 : -1}]
                set evr [expr {$up > 0 ? "pos" : "neg"}]
                set evf [expr {$up > 0 ? "neg" : "pos"}]
                foreach r {P N} {
                    set R ${inp}_$r
                    set rdir [expr {$r eq "P" ? 1 : -1}]
                    set sense [expr {$rdir * $up > 0 ? "positive_unate" : "negative_unate"}]
                    set key [list $O $R $sk]
                    dict set e arcs $key side $side
                    dict set e arcs $key sense $sense
                    dict for {k P} $pts {
                        dict set e arcs $key point $k [dict create \
                            slew [dict get $P slew] load [dict get $P load] \
                            cell_rise [dict get $P $evr $y delay] \
                            cell_fall [dict get $P $evf $y delay] \
                            rise_transition [dict get $P $evr $y tr$s] \
                            fall_transition [expr {-[dict get $P $evf $y tr$s]}]]
                    }
                }
                # internal energy: the event's supply energy beyond the static current,
                # split evenly over the two output pins that switch in it.  The
                # static current steps from the old state's to the new one's at the
                # input crossing (they differ where the tail's path changes levels:
                # and2's B), so the charge the bench integrated beyond the old
                # state's current loses (new - old) x (window end - crossing).
                set key [list $O $inp $sk]
                dict set e power $key side $side
                set tm [dict get $run sim timing]
                set frac [expr {[dict get $th slew_upper] - [dict get $th slew_lower]}]
                dict for {k P} $pts {
                    set tx [expr {[dict get $tm t1] + [dict get $P slew] / $frac / 2.0}]
                    foreach ev {pos neg} {
                        set q($ev) [expr {[dict get $P $ev q_sup] - ([dict get $P $ev i_sup1] - [dict get $P $ev i_sup0]) * ([dict get $tm tend] - $tx)}]
                    }
                    dict set e power $key point $k [dict create \
                        slew [dict get $P slew] load [dict get $P load] \
                        rise_power [expr {$vdd * $q($evr) / 2.0}] \
                        fall_power [expr {$vdd * $q($evf) / 2.0}]]
                }
            }
        }
    }
    dict for {pk c} $caps { dict set e pins [lindex $pk 0] [lindex $pk 1]_capacitance [expr {[tcl::mathop::+ {*}$c] / [llength $c]}] }
    # capacitance (what a tool takes where it reads no edge): the larger edge
    dict for {pin pe} [dict get $e pins] {
        dict set e pins $pin capacitance [expr {max([dict get $pe rise_capacitance], [dict get $pe fall_capacitance])}]
    }
    return $e
}

# Does a Liberty function (pins, & or * for and, | or + for or, ^, ! and
# parentheses) give 1 in the input state ST?  X_P is X, X_N is !X.  Anything
# else (another pin, a space for and, a postfix ') is an error: not read, not passed.
proc xcheck::function_holds {func st} {
    set e [_pin_values $func $st]
    if {![regexp {^[01&|*+^!() ]*$} $e]} { error "cannot read function '$func'" }
    set e [string map {& && | || * && + ||} $e]
    if {[catch {expr $e} v]} { error "cannot read function '$func': $v" }
    return [expr {$v ? 1 : 0}]
}
# Does an sdf_cond (a Verilog expression: pins compared with 1'b0/1'b1, && || ! ~
# == != and parentheses) hold in the input state ST?
proc xcheck::sdf_cond_holds {cond st} {
    set e [_pin_values [regsub -all {1'b([01])} $cond {\1}] $st]
    if {![regexp {^[01&|!~=() ]*$} $e]} { error "cannot read sdf_cond '$cond'" }
    if {[catch {expr [string map {~ !} $e]} v]} { error "cannot read sdf_cond '$cond': $v" }
    return [expr {$v ? 1 : 0}]
}
# An expression with each pin X_P / X_N of state ST replaced by its value;
# a name that is no such pin is left in (the callers then refuse the text).
proc xcheck::_pin_values {text st} {
    set out ""
    set i 0
    foreach m [regexp -all -inline -indices {[A-Za-z_][A-Za-z0-9_]*} $text] {
        lassign $m a b
        set n [string range $text $a $b]
        append out [string range $text $i [expr {$a - 1}]]
        if {[regexp {^(.+)_([PN])$} $n -> x pol] && [dict exists $st $x]} {
            append out [expr {$pol eq "P" ? [dict get $st $x] : ![dict get $st $x]}]
        } else { append out $n }
        set i [expr {$b + 1}]
    }
    return [append out [string range $text $i end]]
}

# --- the comparison -----------------------------------------------------------------

# |v - ref| <= max(rel*|ref|, abs)
proc xcheck::within {v ref tol} {
    expr {abs($v - $ref) <= max([dict get $tol rel] * abs($ref), [dict get $tol abs])}
}
# Edges told apart: the table's rise-minus-fall difference a - b against the
# bench's A - B, |(a - b) - (A - B)| <= max(rel x the mean of |A| and |B|, abs)
proc xcheck::edge_within {a b A B tol} {
    expr {abs(($a - $b) - ($A - $B)) <= max([dict get $tol rel] * (abs($A) + abs($B)) / 2.0, [dict get $tol abs])}
}
proc xcheck::tol {type} {
    if {$type eq "timing"} { return [wuscl::spec char xcheck] }
    if {$type in {edge_delay edge_transition}} { return [wuscl::spec char xcheck_edge [string range $type 5 end]] }
    return [wuscl::spec xcheck tol $type]
}

# Compare; returns a list of {name ok detail}.
proc xcheck::compare {lib exp} {
    set out {}
    set add [list apply {{name ok detail} { upvar 1 out out; lappend out [list $name $ok $detail] }}]
    # thresholds: exact to the Liberty's printed precision
    dict for {k v} [dict get $exp thresholds] {
        if {![dict exists $lib thresholds $k]} { {*}$add threshold_$k 0 "Liberty has no $k"; continue }
        set got [dict get $lib thresholds $k]
        {*}$add threshold_$k [within $got $v [tol threshold]] "Liberty $k=$got, expected [format %.4g $v] (% of VDD)"
    }
    # leakage: each state the Liberty names against that state's; the cell value
    # within the states' range
    set lk [dict get $exp leakage]
    set lvals [lmap k [dict keys $lk] {dict get $lk $k power}]
    set lmin [tcl::mathfunc::min {*}$lvals]
    set lmax [tcl::mathfunc::max {*}$lvals]
    set lt [tol leakage]
    set cellleak [dict get $lib leakage cell]
    if {$cellleak eq {} && ![llength [dict get $lib leakage states]]} {
        {*}$add leakage_present 0 "Liberty has neither cell_leakage_power nor leakage_power"
    }
    if {$cellleak ne {}} {
        set ok [expr {[within $cellleak $lmin $lt] || [within $cellleak $lmax $lt] ||
                      ($cellleak >= $lmin && $cellleak <= $lmax)}]
        {*}$add leakage_cell $ok "cell_leakage_power $cellleak W, simulated [format %.4g $lmin]..[format %.4g $lmax] W"
    }
    set named {}
    foreach {when v} [dict get $lib leakage states] {
        regsub -all {[^A-Za-z0-9_]+} [string map {! not_ & _and_ | _or_} $when] _ wn
        set hits [lmap k [dict keys $lk] {expr {[when_holds $when [dict get $lk $k state]] ? $k : [continue]}}]
        if {[llength $hits] != 1} {
            {*}$add leakage_state_$wn 0 "leakage_power when '$when' names [llength $hits] input states, not one"
            continue
        }
        set k [lindex $hits 0]
        lappend named $k
        set want [dict get $lk $k power]
        {*}$add leakage_state_$wn [within $v $want $lt] "leakage_power when '$when' $v W, simulated [format %.4g $want] W ($k)"
    }
    if {[llength [dict get $lib leakage states]]} {
        set missing [lmap k [dict keys $lk] {expr {$k in $named ? [continue] : $k}}]
        {*}$add leakage_every_state [expr {![llength $missing]}] "no leakage_power for state(s) $missing"
    }
    # what the bench ran at: the supply and ground voltages, the temperature,
    # the operating point the cell states
    set st [tol stated]
    set vdd [dict get $exp stated vdd]
    foreach {n got want} [list nom_voltage [dict get $lib nom_voltage] $vdd \
                              nom_temperature [dict get $lib nom_temperature] [dict get $exp stated temp] \
                              operating_conditions_voltage [dict get $lib oc_voltage] $vdd \
                              operating_conditions_temperature [dict get $lib oc_temperature] [dict get $exp stated temp]] {
        {*}$add stated_$n [expr {$got ne {} && [within $got $want $st]}] "Liberty $n '$got', the bench ran at $want"
    }
    foreach {pin want} [list VPWR $vdd VPB $vdd VGND 0.0 VNB 0.0] {
        set got [expr {[dict exists $lib voltage_map $pin] ? [dict get $lib voltage_map $pin] : {}}]
        {*}$add stated_voltage_map_$pin [expr {$got ne {} && [within $got $want $st]}] "voltage_map $pin '$got' V, the bench ran at $want V"
    }
    foreach {q a} {itail wuscl_itail swing wuscl_swing} {
        set got [dict get $lib op $q]; set want [dict get $exp stated op $q]
        {*}$add stated_$a [expr {$got ne {} && [within $got $want $st]}] "$a '$got', the bench ran at $want"
    }
    # the bias the cell states and the rest figures; the library's bias rails
    # (voltage_map VBN/VBP, one cell's replica bias, every cell on the same nets)
    # must bias this cell too
    foreach {a type} {wuscl_vbn bias wuscl_vbp bias wuscl_itail_measured rest wuscl_swing_measured rest} {
        set got [dict get $lib rest $a]; set want [dict get $exp rest $a]
        {*}$add rest_$a [expr {$got ne {} && [within $got $want [tol $type]]}] "$a '$got', the bench [format %.6g $want]"
    }
    foreach {pin a} {VBN wuscl_vbn VBP wuscl_vbp} {
        set got [expr {[dict exists $lib voltage_map $pin] ? [dict get $lib voltage_map $pin] : {}}]
        set want [dict get $exp rest $a]
        {*}$add bias_voltage_map_$pin [expr {$got ne {} && [within $got $want [tol bias]]}] "voltage_map $pin '$got' V, the bench's bias of this cell [format %.6g $want] V"
    }
    # pins: direction; an input's capacitance, rise_capacitance and
    # fall_capacitance against the bench's edges (where the Liberty leaves an edge
    # out, a tool takes capacitance for it: that is held to the edge instead)
    set ct [tol cap]
    dict for {pin pe} [dict get $exp pins] {
        if {![dict exists $lib pins $pin]} { {*}$add cap_$pin 0 "Liberty has no pin $pin"; continue }
        set lp [dict get $lib pins $pin]
        {*}$add direction_$pin [expr {[dict get $lp direction] eq "input"}] "pin $pin has direction '[dict get $lp direction]'; the bench drives it"
        foreach {n a} {cap_ capacitance rise_cap_ rise_capacitance fall_cap_ fall_capacitance} {
            set got [dict get $lp $a]
            set said $a
            if {$got eq {} && $a ne "capacitance"} { set got [dict get $lp capacitance]; set said "capacitance (no $a)" }
            if {$got eq {}} { {*}$add $n$pin 0 "pin $pin has no $a"; continue }
            set want [dict get $pe $a]
            {*}$add $n$pin [within $got $want $ct] "$said $got F, simulated [format %.4g $want] F"
        }
    }
    # output pins: direction, and the function against the logic value the bench
    # sees in every input state (X_P reads 1 where X is 1, X_N where it is 0)
    set outs {}
    dict for {arc ae} [dict get $exp arcs] { if {[lindex $arc 0] ni $outs} { lappend outs [lindex $arc 0] } }
    foreach O $outs {
        if {![dict exists $lib pins $O]} { {*}$add direction_$O 0 "Liberty has no pin $O"; continue }
        set lp [dict get $lib pins $O]
        {*}$add direction_$O [expr {[dict get $lp direction] eq "output"}] "pin $O has direction '[dict get $lp direction]'; the bench reads it"
        regexp {^(.+)_([PN])$} $O -> y pol
        set bad {}
        dict for {key le} [dict get $exp logic] {
            set v [dict get $le $y]
            if {$v eq {}} { lappend bad "$key: ${y}_P-${y}_N [format %.4g [dict get $le ${y}_dv]] V is no logic value"; continue }
            set want [expr {$pol eq "P" ? $v : !$v}]
            if {[catch {function_holds [dict get $lp function] [dict get $le state]} got]} { set bad [list $got]; break }
            if {$got != $want} { lappend bad "$key: function gives $got, the bench $want" }
        }
        {*}$add function_$O [expr {![llength $bad]}] "function '[dict get $lp function]' of $O: [expr {[llength $bad] ? [join [lrange $bad 0 3] {; }] : "the bench's value in all [dict size [dict get $exp logic]] input states"}]"
    }
    # arcs: every simulated arc (output pin, related pin, side state) against
    # each Liberty timing group of that pair that applies there (no `when`, or a
    # `when` that holds in the side state); each group must apply somewhere
    set tt [tol timing]
    set used {}
    dict for {arc ae} [dict get $exp arcs] {
        lassign $arc O R sk
        set at [expr {$sk eq "" ? "" : "_at_$sk"}]
        set groups {}
        dict for {la g} [dict get $lib arcs] {
            lassign $la lo lr lw
            if {$lo eq $O && $lr eq $R && ($lw eq "" || [when_holds $lw [dict get $ae side]])} { lappend groups $la }
        }
        if {![llength $groups]} {
            {*}$add arc_${R}_to_$O$at 0 "Liberty has no timing group $R -> $O that holds at [dict get $ae side]"
            continue
        }
        foreach la $groups {
            lappend used $la
            set w [lindex $la 2]
            set an "${R}_to_$O[expr {$w eq "" ? "" : "_when_[string map {! n & _} $w]"}]$at"
            set g [dict get $lib arcs $la]
            {*}$add sense_$an [expr {[dict get $g sense] eq [dict get $ae sense]}] \
                "timing_sense [dict get $g sense], simulated [dict get $ae sense] at [dict get $ae side]"
            # a group with a when: its sdf_cond (what SDF annotation matches on)
            # must hold in exactly the input states where the when holds
            if {$w ne ""} {
                set c [dict get $g sdf_cond]
                set bad {}
                if {$c eq ""} { set bad [list "no sdf_cond"] }
                dict for {key le} [expr {$c eq "" ? {} : [dict get $exp logic]}] {
                    set sst [dict get $le state]
                    if {[catch {sdf_cond_holds $c $sst} h]} { set bad [list $h]; break }
                    if {$h != [when_holds $w $sst]} { lappend bad "$key: sdf_cond [expr {$h ? "holds" : "does not hold"}], when [expr {$h ? "does not" : "does"}]" }
                }
                {*}$add sdf_cond_$an [expr {![llength $bad]}] "sdf_cond '$c' against when '$w': [expr {[llength $bad] ? [join [lrange $bad 0 3] {; }] : "the same input states"}]"
            }
            foreach q {cell_rise cell_fall rise_transition fall_transition} {
                if {![dict exists $g $q]} { {*}$add ${q}_$an 0 "arc $R -> $O has no $q"; continue }
                set tbl [dict get $g $q]
                set vals {}
                dict for {k pe} [dict get $ae point] {
                    set s [dict get $pe slew]; set l [dict get $pe load]
                    if {[catch {entry $tbl $s $l} got]} { {*}$add ${q}_${an}_p$k 0 $got; continue }
                    set want [dict get $pe $q]
                    {*}$add ${q}_${an}_p$k [within $got $want $tt] \
                        "[format %.4g $got] s in the table at slew $s load $l, simulated [format %.4g $want] s"
                    lappend vals $s $l $got $want
                }
                {*}$add ${q}_${an}_direction {*}[directions $vals $tt]
            }
            # which edge: the table's rise-minus-fall difference against the bench's
            # at each point (spec char xcheck_edge).  An offset both edges share
            # cancels in it, and edges exchanged move it by twice their separation,
            # which the tolerance above does not see where the edges lie closer
            # than it (scl_buf_1's delays differ by 0.04-0.8 % at the bench points)
            foreach {qr qf kind} {cell_rise cell_fall delay rise_transition fall_transition transition} {
                if {![dict exists $g $qr] || ![dict exists $g $qf]} continue   ;# failed above
                set et [tol edge_$kind]
                dict for {k pe} [dict get $ae point] {
                    set s [dict get $pe slew]; set l [dict get $pe load]
                    if {[catch {entry [dict get $g $qr] $s $l} a] || [catch {entry [dict get $g $qf] $s $l} b]} continue   ;# failed above
                    set A [dict get $pe $qr]; set B [dict get $pe $qf]
                    set ok [edge_within $a $b $A $B $et]
                    set why "$qr - $qf [format %.4g [expr {$a - $b}]] s in the table at slew $s load $l, simulated [format %.4g [expr {$A - $B}]] s"
                    if {!$ok && abs(($a - $b) + ($A - $B)) < abs(($a - $b) - ($A - $B))} {
                        append why " (nearer the bench's with its edges exchanged: $qr and $qf swapped?)"
                    }
                    {*}$add ${qr}_vs_${qf}_${an}_p$k $ok $why
                }
            }
        }
    }
    dict for {la g} [dict get $lib arcs] {
        if {$la ni $used} {
            lassign $la lo lr lw
            {*}$add group_[string map {! n & _} "${lr}_to_${lo}_$lw"]_applies 0 \
                "the Liberty's timing group $lr -> $lo (when '$lw') holds in no state where the bench sees $lr switch $lo"
        }
    }
    # internal power: every internal_power group of an output pin against that
    # pin's share of the event energy in each simulated state it applies to
    # (its related pin's input switches there; no `when`, or one that holds);
    # each simulated (output pin, input, state) needs a group
    set pt [tol energy]
    set used {}
    dict for {pk pe0} [dict get $exp power] {
        lassign $pk O X sk
        set at [expr {$sk eq "" ? "" : "_at_$sk"}]
        set groups {}
        dict for {la g} [dict get $lib power] {
            lassign $la lo lr lw
            if {$lo eq $O && [regexp {^(.+)_[PN]$} $lr -> lx] && $lx eq $X &&
                ($lw eq "" || [when_holds $lw [dict get $pe0 side]])} { lappend groups $la }
        }
        if {![llength $groups]} { {*}$add power_${X}_to_$O$at 0 "Liberty has no internal_power on $O related to $X that holds at [dict get $pe0 side]"; continue }
        foreach la $groups {
            lappend used $la
            set w [lindex $la 2]
            set an "[lindex $la 1]_to_$O[expr {$w eq "" ? "" : "_when_[string map {! n & _} $w]"}]$at"
            foreach q {rise_power fall_power} {
                if {![dict exists $lib power $la $q]} { {*}$add ${q}_$an 0 "internal_power $an has no $q"; continue }
                set tbl [dict get $lib power $la $q]
                dict for {k pe} [dict get $pe0 point] {
                    set s [dict get $pe slew]; set l [dict get $pe load]
                    if {[catch {entry $tbl $s $l} got]} { {*}$add ${q}_${an}_p$k 0 $got; continue }
                    set want [dict get $pe $q]
                    {*}$add ${q}_${an}_p$k [within $got $want $pt] \
                        "[format %.4g $got] J in the table at slew $s load $l, simulated [format %.4g $want] J"
                }
            }
        }
    }
    dict for {la g} [dict get $lib power] {
        if {$la ni $used} {
            lassign $la lo lr lw
            {*}$add power_group_[string map {! n & _} "${lr}_to_${lo}_$lw"]_applies 0 \
                "the Liberty's internal_power $lr -> $lo (when '$lw') holds in no state where the bench sees it switch $lo"
        }
    }
    return $out
}

# Direction check over the points of one table: wherever the simulation moves
# by more than the tolerance between two points that differ in one index, the
# table must move the same way.  vals: flat list {slew load table sim ...}.
# Returns {ok detail}.
proc xcheck::directions {vals tol} {
    set bad {}
    set n 0
    foreach {s1 l1 g1 w1} $vals {
        foreach {s2 l2 g2 w2} $vals {
            if {!(($s1 == $s2 && $l1 < $l2) || ($l1 == $l2 && $s1 < $s2))} continue
            if {[within $w2 $w1 $tol]} continue   ;# the simulation sees no clear change
            incr n
            set sw [expr {$w2 > $w1 ? 1 : -1}]
            set sg [expr {$g2 > $g1 ? 1 : ($g2 < $g1 ? -1 : 0)}]
            if {$sw != $sg} { lappend bad "($s1,$l1)->($s2,$l2): table [format %.4g $g1]->[format %.4g $g2], simulated [format %.4g $w1]->[format %.4g $w2]" }
        }
    }
    if {$n == 0} { return [list 0 "no pair of points differs clearly in the simulation: direction untested"] }
    if {[llength $bad]} { return [list 0 "table moves against the simulation: [join $bad {; }]"] }
    return [list 1 "$n index steps move the same way as the simulation"]
}
