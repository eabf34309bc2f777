# tests/lib.tcl -- the one assertion helper every test file sources.
# A test file is a tclsh script run from the repository root; it prints one
# line per check, "PASS: name" or "FAIL: name -- why", and tests/run.tcl counts.
set ::wuscl_root [file normalize [file join [file dirname [info script]] ..]]
lappend ::auto_path [file join $::wuscl_root tcl]
package require wuscl

proc check {name cond {why {}}} {
    if {[catch {uplevel 1 [list expr $cond]} ok]} {
        puts "FAIL: $name -- error: $ok"
        return 0
    }
    if {$ok} { puts "PASS: $name" } else { puts "FAIL: $name -- $why" }
    return $ok
}
# check that a script raises an error whose text matches a glob pattern
proc check_error {name script pattern} {
    if {[catch {uplevel 1 $script} msg]} {
        check $name {[string match $pattern $msg]} "error was '$msg', wanted '$pattern'"
    } else {
        check $name 0 "no error raised (wanted '$pattern')"
    }
}
# relative-or-absolute closeness: |a-b| <= max(rel*|b|, abs)
proc close_to {a b rel abs} {
    expr {abs($a - $b) <= max($rel * abs($b), $abs)}
}
