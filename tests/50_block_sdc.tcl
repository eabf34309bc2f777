# 50_block_sdc: the committed netlist and SDC equal what the spec regenerates
# (`make block` rewrites them in place), the SDC states exactly the spec's sdc,
# derate and limits values, and STA used them together with the spec's corner-RC
# pairs.  Each value nudged just past equality must fail; equal values written
# differently must pass.  The limits are the char grid's edges: spec block limits
# follows spec char slews/loads, and every table of the Liberty STA read ends there.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]
set top [wuscl::block::name]
set tdir [wuscl::rundir block tests]
proc wfile {name text} { set p [file join $::tdir $name]; wuscl::write_atomic $p $text; return $p }

# --- committed vs regenerated ------------------------------------------------------------
foreach ext {v sdc} {
    set path block/$top.$ext
    set committed [expr {[catch {exec git -C $::wuscl_root show HEAD:$path} c] ? "" : "$c\n"}]
    check "committed_${ext}_exists" {$committed ne ""} "$path is not committed"
    check "regenerated_${ext}_equal" {$committed eq [wuscl::block::slurp [file join $::wuscl_root $path]]} \
        "$path differs from the committed one (regenerate with make block and commit)"
}
set gen [expr {[catch {wuscl::block::verilog_text} v] ? "" : $v}]
check netlist_matches_spec {$gen eq [wuscl::block::slurp [file join $::wuscl_root block $top.v]]}
set gen [expr {[catch {wuscl::block::sdc_text} v] ? "" : $v}]
check sdc_matches_spec {$gen eq [wuscl::block::slurp [file join $::wuscl_root block $top.sdc]]}

# --- the SDC against the spec, value by value --------------------------------------------------
set sdc [file join $::wuscl_root block $top.sdc]
set text [wuscl::block::slurp $sdc]
check sdc_values_equal_spec {[llength [wuscl::block::sdc_check $sdc]] == 0} [wuscl::block::sdc_check $sdc]
foreach {key cmd} [wuscl::block::sdc_items] {
    set v [wuscl::block::spec_value $key]
    set line [format $cmd $v]
    # just past equality: the smallest step a 1e-9 relative change survives in the text
    set past [expr {$v == 0 ? 1e-12 : $v * (1 + 1e-9)}]
    set f [wfile nudged_$key.sdc [string map [list $line [format $cmd [format %.17g $past]]] $text]]
    set bad [wuscl::block::sdc_check $f]
    check "sdc_nudged_${key}_fails" {[llength $bad] == 1 && [string match "$key:*" [lindex $bad 0]]} \
        "nudged $key to $past: got '$bad'"
    # just inside: the same number written another way
    if {$v == 0} { set same 0e0 } else { set same [format %.6e $v] }
    set f [wfile same_$key.sdc [string map [list $line [format $cmd $same]] $text]]
    check "sdc_same_${key}_passes" {[llength [wuscl::block::sdc_check $f]] == 0} \
        "$key written as $same: [wuscl::block::sdc_check $f]"
    # a missing and a doubled command fail too
    set f [wfile missing_$key.sdc [string map [list $line\n {}] $text]]
    check "sdc_missing_${key}_fails" {[llength [wuscl::block::sdc_check $f]] == 1}
    set f [wfile double_$key.sdc [string map [list $line\n $line\n$line\n] $text]]
    check "sdc_double_${key}_fails" {[llength [wuscl::block::sdc_check $f]] == 1}
}

# --- what STA used -----------------------------------------------------------------------------
set setup [file join $out sta_setup.txt]
if {[catch {wuscl::block::result $setup} used]} {
    check sta_setup_exists 0 $used
    set used {}
}
check sta_read_committed_sdc {[dict exists $used sdc] && [file normalize [lindex [wuscl::block::get $used sdc] 0]] eq [file normalize $sdc]}
check sta_rc_pairs_equal_spec {[llength [wuscl::block::rc_check $setup]] == 0} [wuscl::block::safe wuscl::block::rc_check $setup]
# past: one corner timed with another RC corner's rules
set st [wuscl::block::text $setup]
set c0 [lindex [dict keys [wuscl::spec block rc]] 0]
set rc0 [dict get [wuscl::spec block rc] $c0]
set other [expr {$rc0 eq "min" ? "nom" : "min"}]
set swapped [regsub -line "^rc_$c0 $rc0 (.*)\\.$rc0\\.(\[^ \]*) (.*)\\.$rc0\\.(\[^.\]*)$" $st "rc_$c0 $other \\1.$other.\\2 \\3.$other.\\4"]
check sta_rc_swapped_fails {[llength [wuscl::block::safe wuscl::block::rc_check [wfile rc_swapped.txt $swapped]]] > 0}
set dropped [regsub -line "^rc_$c0 .*$" $st {}]
check sta_rc_missing_fails {[llength [wuscl::block::safe wuscl::block::rc_check [wfile rc_missing.txt $dropped]]] == 1}

# limits as STA applied them
set lim [file join $out sta_limits.rpt]
check sta_limits_equal_spec {[llength [wuscl::block::limits_check $lim]] == 0} [wuscl::block::safe wuscl::block::limits_check $lim]
set lt [wuscl::block::text $lim]
dict for {key label} {max_transition {max slew} max_capacitance {max capacitance} max_fanout {max fanout}} {
    set v [dict get [wuscl::spec block limits] $key]
    set past [expr {$v * (1 + 1e-9)}]
    set t2 [regsub -all -line "^($label\\s+)\[-0-9.eE\]+\\s*$" $lt "\\1[format %.17g $past]"]
    set bad [wuscl::block::safe wuscl::block::limits_check [wfile limits_$key.rpt $t2]]
    check "sta_limit_nudged_${key}_fails" {[llength $bad] > 0 && [string match "$key:*" [lindex $bad 0]]} "$bad"
}

# derates as STA applied them (measured arrival ratio), tolerance spec block derate_tol
check sta_derates_equal_spec {[llength [wuscl::block::derate_check $setup]] == 0} [wuscl::block::safe wuscl::block::derate_check $setup]
set rel [dict get [wuscl::spec block derate_tol] rel]
foreach side {late early} {
    set want [dict get [wuscl::spec block derate] $side]
    foreach {case factor expect} [list past [expr {1 + 1.01 * $rel}] 1 inside [expr {1 + 0.99 * $rel}] 0 \
                                       past_low [expr {1 - 1.01 * $rel}] 1] {
        set t2 [regsub -all -line "^(derate_${side}_\\S+) .*$" $st "\\1 [format %.12f [expr {$want * $factor}]]"]
        set bad [wuscl::block::safe wuscl::block::derate_check [wfile derate_${side}_$case.txt $t2]]
        set n [llength [lsearch -all $bad "$side *"]]
        check "sta_derate_${side}_${case}_[expr {$expect ? {fails} : {passes}}]" \
            {$expect ? $n > 0 : $n == 0} "$bad"
    }
}

# --- the limits are the edges of the characterized tables ---------------------------------------
# spec block limits: max_transition = the largest char slew, max_capacitance = the
# largest char load, in the Liberty's units (past the table edges STA would extrapolate)
set lim [wuscl::spec block limits]
set want_tr [expr {[tcl::mathfunc::max {*}[wuscl::spec char slews]] / [wuscl::spec lib time_unit]}]
set want_cap [expr {[tcl::mathfunc::max {*}[wuscl::spec char loads]] / [wuscl::spec lib cap_unit]}]
check limits_transition_is_char_edge {[dict get $lim max_transition] == $want_tr} \
    "spec block limits max_transition [dict get $lim max_transition], largest char slew $want_tr"
check limits_capacitance_is_char_edge {[dict get $lim max_capacitance] == $want_cap} \
    "spec block limits max_capacitance [dict get $lim max_capacitance], largest char load $want_cap"
# ... and the Liberty STA read at each corner has exactly these edges on every table
foreach corner [dict keys [wuscl::spec block rc]] {
    set lib [lindex [wuscl::block::get $used lib_$corner] 0]
    check sta_${corner}_liberty_read {$lib ne "missing" && [file exists $lib]} "sta_setup.txt names no Liberty for $corner"
    if {$lib eq "missing"} continue
    set bad [wuscl::block::safe wuscl::block::edge_check $lib]
    check sta_${corner}_liberty_edges_equal_limits {[llength $bad] == 0} [lrange $bad 0 3]
}
# self-tests on a copy of the tt Liberty: one table's last slew / load index one unit
# of the last printed digit (spec char digits) past the limit fails; the same number
# written another way passes; another time unit fails
set lib [lindex [wuscl::block::get $used lib_tt] 0]
set ltext [wuscl::block::text $lib]
set digits [wuscl::spec char digits]
proc unit_past {v digits} {
    # one unit in the last of `digits` significant digits above v
    set e [expr {int(floor(log10(abs($v)))) - $digits + 1}]
    return [format %.*g [expr {$digits + 1}] [expr {$v + 10.0 ** $e}]]
}
foreach {k key} {1 max_transition 2 max_capacitance} {
    set v [dict get $lim $key]
    # the first table's index_k inside a cell (after the templates)
    set at [string first "values" $ltext]
    set from [string last "index_$k" $ltext $at]
    if {$from < 0 || ![regexp -start $from -indices {index_\d\s*\(\s*"([^"]*)"} $ltext -> span]} {
        check liberty_edge_${key}_selftest 0 "no index_$k in $lib"
        continue
    }
    lassign $span s e
    set vals [split [string map {" " ""} [string range $ltext $s $e]] ,]
    foreach {name last expect} [list past [unit_past $v $digits] 1 same [format %.6e $v] 0] {
        set nv [join [lreplace $vals end end $last] ", "]
        set f [wfile edge_${key}_$name.lib [string replace $ltext $s $e $nv]]
        set bad [wuscl::block::safe wuscl::block::edge_check $f]
        check "liberty_edge_${key}_${name}_[expr {$expect ? {fails} : {passes}}]" \
            {$expect ? [llength $bad] == 1 && [string match "*spec block limits $key*" $bad] : [llength $bad] == 0} \
            "last index $last: '$bad'"
    }
}
set f [wfile edge_time_unit.lib [regsub {time_unit\s*:\s*"1ns"} $ltext {time_unit : "1ps"}]]
check liberty_edge_other_time_unit_fails {[llength [wuscl::block::safe wuscl::block::edge_check $f]] > 0}
