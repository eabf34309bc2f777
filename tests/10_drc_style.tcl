# 10_drc_style: every Magic DRC of the flow runs in the spec's style and proves
# it (issue 27).  Magic starts in the kit's drc(fast), and only its full style
# checks that wells are tied and diffusions lie near a tap (the kit's KLayout
# deck has no such rule), so a gate whose style slipped would pass a layout
# with a tap missing.  Each gate's Magic session (make drc: wuscl::m_verify_drc;
# make abut: wuscl::m_abut_chunk; the block: block/magic.tcl) checks through
# wuscl::m_drc, which sets the style and reads it back, and first runs the
# untapped-well probe through wuscl::m_drc_full_only_probe, which must give
# the spec's errors exactly.
#
# Here, through that same code: the shared case c-drc-full-only gives what its
# README says Magic's full style gives (and, in drc(fast), what it says that
# gives); the gate's own probe gives the spec's errors.  Just past the limit:
# with the spec's style forced to drc(fast) (the issue's slip) the probe finds
# nothing and each gate's session fails; a style Magic does not know (it only
# warns, and keeps its style) fails at the read-back.  The gates' recorded
# proofs (make drc, make abut, make block) are checked in tests/10, 15, 50.
source [file join [file dirname [info script]] lib.tcl]

set dir [file join $::wuscl_root build tests 10_drc_style]
file delete -force $dir
file mkdir $dir

# --- the case: its layout, copied, and what its README says Magic gives --------------
set case [shared_case c-drc-full-only]
set readme [slurp [file join $case README.md]]
set mag [file join $dir c_untapped_nwell.mag]
file copy -force [file join $case c_untapped_nwell.mag] $mag
# the case folder is read-only, and Magic makes a read-only .mag no edit cell
file attributes $mag -permissions u+w
# "`drc style drc(full)`: 2 errors -- "... (nwell.4)" (1) and "... (LU.3)" (1);"
# "`drc style drc(fast)`: 0 errors;"
set want_full {}; set n_full -1; set n_fast -1
if {[regexp {`drc style drc\(full\)`: (\d+) errors?(.*?)`drc style drc\(fast\)`: (\d+) errors?} $readme -> n_full items n_fast]} {
    foreach {- rule n} [regexp -all -inline {"[^"]*\(([^()"]+)\)" \((\d+)\)} $items] { dict incr want_full $rule $n }
}
set sum 0
dict for {r n} $want_full { incr sum $n }
check readme_says_full_and_fast {$n_full > 0 && $n_fast >= 0 && $sum == $n_full} \
    "README read as drc(full) $n_full errors ($want_full), drc(fast) $n_fast"
puts "case c-drc-full-only (README): drc(full) [wuscl::drc_rules_text $want_full]; drc(fast) $n_fast errors"

# Run BODY in a Magic session as the gates run theirs (wuscl::magic_script: an error
# makes Magic exit 1).  FORCE: a style put in place of the spec's inside the session.
# Returns {ok result} or {error message}; the session writes its result to result.txt.
proc session {name body {force {}}} {
    global dir
    set d [file join $dir $name]
    file delete -force $d
    file mkdir $d
    set pre ""
    if {$force ne ""} {
        set pre "wuscl::spec verify drc_style\nwuscl::_spec_set verify drc_style [list $force]\n"
    }
    if {[catch {wuscl::magic_script $d "$pre$body"} msg]} { return [list error $msg] }
    return [list ok [slurp [file join $d result.txt]]]
}
set probe [wuscl::full_only_probe_mag [file join $dir wuscl_full_only_probe.mag]]

# --- the case through the gates' probe, in the spec's style -----------------------------
lassign [session case_full [string map [list @M $mag @W [list $want_full]] {
    set d [wuscl::m_drc_full_only_probe @M @W]
    wuscl::write_atomic result.txt [list [dict get $d style] [dict get $d count] [dict get $d rules]]
}]] st res
check case_full_style_probe_passes {$st eq "ok"} $res
if {$st eq "ok"} {
    lassign $res style count rules
    puts "case in the gates' Magic DRC: style $style, $count errors: [wuscl::drc_rules_text $rules]"
    check case_full_read_back_is_spec_style {$style eq [wuscl::spec verify drc_style]} "read back $style"
    check case_full_count_is_readmes {$count == $n_full} "$count errors, README says $n_full"
    check case_full_rules_are_readmes {[wuscl::drc_probe_problem $style $rules $want_full] eq ""} \
        [wuscl::drc_probe_problem $style $rules $want_full]
}

# --- the gate's own probe (spec verify full_only_probe), in the spec's style -------------
lassign [session probe_full [string map [list @P $probe] {
    set d [wuscl::m_drc_full_only_probe @P]
    wuscl::write_atomic result.txt [list [dict get $d style] [dict get $d count] [dict get $d rules]]
}]] st res
check spec_probe_passes {$st eq "ok"} $res
if {$st eq "ok"} {
    lassign $res style count rules
    check spec_probe_gives_spec_errors {[wuscl::drc_probe_problem $style $rules] eq ""} [wuscl::drc_probe_problem $style $rules]
}

# --- just past: the style forced to drc(fast) ---------------------------------------------
# the case itself: drc(fast) finds what the README says (none), so its probe fails
lassign [session case_fast [string map [list @M $mag @W [list $want_full]] {
    wuscl::m_load @M
    set d [wuscl::m_drc]
    wuscl::write_atomic result.txt [list [dict get $d style] [dict get $d count]]
    wuscl::m_drc_full_only_probe @M @W
}] drc(fast)] st res
check case_fast_probe_fails {$st eq "error" && [string match "*untapped-well probe gave 0 errors*" $res]} "$st: $res"
set fast [slurp [file join $dir case_fast result.txt]]
check case_fast_count_is_readmes {[lindex $fast 0] eq "drc(fast)" && [lindex $fast 1] == $n_fast} \
    "drc(fast) read back as '[lindex $fast 0]', [lindex $fast 1] errors; README says $n_fast"

# make drc's session on a cell, as bin/drc.tcl runs it: fails at its probe
set cell [lindex [wuscl::cellnames] 0]
lassign [session gate_drc_fast [list wuscl::m_verify_drc $cell [file normalize [wuscl::layout_of $cell]] $probe] drc(fast)] st res
check gate_drc_session_fails_in_fast {$st eq "error" && [string match "*untapped-well probe gave 0 errors*" $res]} "$st: $res"
check gate_drc_session_left_no_results {![file exists [file join $dir gate_drc_fast magic.tsv]]}

# make abut's session on a chunk (one kit tap, written as the sweep writes its chunks):
# passes in the spec's style with its proof recorded, fails in drc(fast)
set tap [wuscl::spec kit tap]
set fix [wuscl::abut_kit_fixed]
set kitdir [dict get [wuscl::abut_kit] dir]
foreach {name force} {gate_abut_full {} gate_abut_fast drc(fast)} {
    set d [file join $dir $name]
    file delete -force $d
    file mkdir $d
    wuscl::abut_write_mag $d chunk [list [list $tap 0 0 N]] [dict create $tap [dict get $fix tapw]] [dict create $tap $kitdir]
    set pre [expr {$force eq "" ? "" : "wuscl::spec verify drc_style\nwuscl::_spec_set verify drc_style [list $force]\n"}]
    set rc [catch {wuscl::magic_script $d "${pre}cd [list $d]\nwuscl::m_abut_chunk chunk [list $probe]"} msg]
    if {$force eq ""} {
        check ${name}_passes {$rc == 0} $msg
        set st [file join $d chunk.magic_style.tsv]
        if {[check ${name}_proof_recorded {[file exists $st]} "no $st"]} {
            set r [lindex [wuscl::tsv_read $st] 0]
            check ${name}_proof_is_spec {[wuscl::drc_probe_problem [dict get $r style] [dict get $r probe]] eq ""} \
                [wuscl::drc_probe_problem [dict get $r style] [dict get $r probe]]
        }
    } else {
        check ${name}_fails {$rc == 1 && [string match "*untapped-well probe gave 0 errors*" $msg]} $msg
        check ${name}_left_no_results {![file exists [file join $d chunk.magic.tsv]]}
    }
}

# --- just past: a style Magic does not know (it warns and keeps the one it has) ----------
lassign [session readback_unknown {
    wuscl::spec verify drc_style
    wuscl::_spec_set verify drc_style drc(ful)
    wuscl::m_drc_style
}] st res
check readback_unknown_style_fails {$st eq "error" && [string match "*Magic's DRC style is 'drc(fast)', not the spec's 'drc(ful)'*" $res]} "$st: $res"

# --- the verdicts on a recorded proof, just past each side ---------------------------------
set S [wuscl::spec verify drc_style]
set W [dict get [wuscl::spec verify full_only_probe] errors]
check proof_spec_passes {[wuscl::drc_probe_problem $S $W] eq ""}
check proof_none_fails {[wuscl::drc_probe_problem $S {}] ne ""}
set one_less $W; dict incr one_less [lindex $W 0] -1
check proof_one_less_fails {[wuscl::drc_probe_problem $S $one_less] ne ""}
set one_more $W; dict incr one_more [lindex $W 0] 1
check proof_one_more_fails {[wuscl::drc_probe_problem $S $one_more] ne ""}
check proof_other_rule_fails {[wuscl::drc_probe_problem $S [dict merge $W {li.3 1}]] ne ""}
check proof_other_style_fails {[wuscl::drc_probe_problem drc(fast) $W] ne ""}
check rule_name_from_text {[wuscl::drc_rule_name "P-diff distance to N-tap must be < 15.0um (LU.3)"] eq "LU.3"}
