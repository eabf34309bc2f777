# 19_magic_rebuild: a cell built again and again in ONE Magic session (issue 28).
# The user's session types wuscl::cell for a cell it has built before, at another
# operating point or the same, after wuscl::views and wuscl::char of it, after a
# refused call: each call writes the .mag a fresh session writes for the same
# arguments, byte for byte.  (The fault: the build's `save PATH` renamed the cell
# to PATH, so the second build of a cell found that name taken; Magic asked at its
# console for another name, reading the next typed line, saved nothing, and the
# call failed with `couldn't open .../new/NAME.mag`; a third build made Magic ask
# over and over once the typed input had ended, writing gigabytes of log: a typed
# session's files are bounded, spec verify session_file_max.)
# In a copy of the repository's tracked files (the commands write into libs.ref/
# by design; this tree's libs.ref stays as it is):
#   - fresh sessions, one Magic process each: A at op1, A at op2, B at op2;
#   - one session typing: A op1, A op2, views A, A op1, char A (the first CI
#     corner), B op2, a refused call (an -swing just past the spec's range), a
#     refused call while the user's own cell holds A (the build would redraw A
#     under it), then A op2 once that cell is gone; after each call the .mag is
#     copied aside.  No line printed an error; each build's .mag equals the fresh
#     one of its arguments; after each refused call the .mag is the one before it.
# op1 is the spec's default operating point, op2 the top of spec op (both ends
# differ from op1).
# Self-tests: fresh A at op1 and at op2 differ (the comparison sees the operating
# point), a byte changed is seen, the error scan catches what the fault printed,
# a copy whose build saves with `save PATH` again (the fault as it was) fails the
# session's check, and a typed session writing a file of the bound ends well while
# one writing a byte more is ended with the file at the bound.
source [file join [file dirname [info script]] lib.tcl]
set root $::wuscl_root
set work [file join $root build tests 19_magic_rebuild]
set tree [file join $work tree]
set fresh [file join $work fresh]
file delete -force $work
file mkdir $fresh

set A scl_buf_1
set B scl_and2_1
set op1 [list -itail [wuscl::spec op itail default] -swing [wuscl::spec op swing default]]
set op2 [list -itail [wuscl::spec op itail max] -swing [wuscl::spec op swing max]]
set corner [lindex [wuscl::spec corners ci] 0]
set env_tree [list TCLLIBPATH [file join $tree tcl]]
set before [tree_state [file join $root libs.ref]]
# where a session's .mag of a cell lies, relative to the copy (Magic runs in it)
proc magrel {name} { string range [wuscl::viewfile mag $name] [string length $::wuscl_root]+1 end }

set copied [tracked_copy $tree]
check copy_made {$copied > 0 && [file exists [file join $tree tcl pkgIndex.tcl]]} "the copy of the tracked files in $tree is incomplete"

# --- fresh sessions: one Magic process per build -----------------------------------------
set t0 [clock seconds]
foreach {key name op} [list A1 $A $op1 A2 $A $op2 B2 $B $op2] {
    lassign [magic_run 19_magic_rebuild_fresh_$key "package require wuscl\nwuscl::cell $name $op" $env_tree \
        [list typed 1 dir $tree]] code out err
    set errs [session_errors $err]
    check fresh_${key}_no_error {$code == 0 && [llength $errs] == 0} "Magic printed: [join [lrange $errs 0 3] { | }]"
    file copy -force [file join $tree [magrel $name]] [file join $fresh $key.mag]
}
puts "fresh sessions: [expr {[clock seconds] - $t0}] s"
proc fresh {key} { bytes_of [file join $::fresh $key.mag] }
check fresh_A1_is_committed {[fresh A1] ne "" && [fresh A1] eq [bytes_of [wuscl::viewfile mag $A]]} \
    "a fresh session's $A at op1 differs from the committed one"

# --- the session --------------------------------------------------------------------------
# each step: its name, the line typed, and what the .mag copied after it must equal
# (a fresh build's key, or `keep`: the copy before it)
set steps [list \
    A_op1       "wuscl::cell $A $op1" A1 \
    A_op2       "wuscl::cell $A $op2" A2 \
    views_A     "wuscl::views $A" A2 \
    A_op1_again "wuscl::cell $A $op1" A1 \
    char_A      "wuscl::char $A -corners $corner" A1 \
    B_op2       "wuscl::cell $B $op2" B2 \
    bad_op      "puts \"REFUSED bad_op \[catch {wuscl::cell $A -swing [expr {[wuscl::spec op swing max] * 1.01}]} e\] \$e\"" keep \
    user_places_A "cellname create user_top; load user_top; box values 0 0 0 0; getcell $A" keep \
    placed      "puts \"REFUSED placed \[catch {wuscl::cell $A $op2} e\] \$e\"" keep \
    user_drops_A  "cellname delete user_top -noprompt" keep \
    A_op2_again "wuscl::cell $A $op2" A2 \
]
# the cell a step is about
proc step_cell {line} { expr {[string match "* $::B *" "$line "] ? $::B : $::A} }
# the typed lines: after each step, its cell's .mag copied to build/rebuild/K.NAME.mag
proc session_lines {steps} {
    set lines [list "package require wuscl" "file mkdir build/rebuild"]
    set k 0
    foreach {- line -} $steps {
        set name [step_cell $line]
        lappend lines $line "file copy -force [magrel $name] build/rebuild/[incr k].$name.mag"
    }
    return [join $lines \n]
}
set t0 [clock seconds]
lassign [magic_run 19_magic_rebuild [session_lines $steps] $env_tree [list typed 1 dir $tree]] code out err
puts "session: [expr {[clock seconds] - $t0}] s (Magic's output in build/tests/19_magic_rebuild/)"
set errs [session_errors $err]
check session_exit_0 {$code == 0} "Magic exited with an error: [string range $err 0 300]"
check session_no_error {[llength $errs] == 0} "Magic printed: [join [lrange $errs 0 3] { | }]"
set k 0
set last {}
foreach {step line want} $steps {
    set name [step_cell $line]
    set got [bytes_of [file join $tree build rebuild [incr k].$name.mag]]
    set expect [expr {$want eq "keep" ? [dict get $last $name] : [fresh $want]}]
    check step_${k}_${step}_[expr {$want eq "keep" ? "keeps_$name" : "equals_fresh_$want"}] \
        {$got ne "" && $got eq $expect} "after `$line` the session's $name.mag [expr {$got eq "" ? "is missing" : "differs"}]"
    dict set last $name $got
}
check refused_bad_op {[regexp -line {^REFUSED bad_op 1 wuscl: -swing \S+ is out of range} $out]} \
    "[regexp -inline -line {^REFUSED bad_op.*} $out]"
check refused_placed {[regexp -line "^REFUSED placed 1 wuscl: cell $A is placed in user_top" $out]} \
    "[regexp -inline -line {^REFUSED placed.*} $out]"
check views_ran {[file mtime [file join $tree [string range [wuscl::viewfile lef $A] [string length $root]+1 end]]] >= $t0} \
    "wuscl::views did not write the LEF"
check char_ran {[file exists [file join $tree build char $A session.txt]] && [file mtime [file join $tree build char $A session.txt]] >= $t0} \
    "wuscl::char did not run"
check tree_untouched {[tree_state [file join $root libs.ref]] eq $before} \
    "files under [file join $root libs.ref] changed: [tree_changes $before [tree_state [file join $root libs.ref]]]"

# --- self-tests -------------------------------------------------------------------------
check selftest_op_seen {[fresh A1] ne [fresh A2]} "a fresh build at op1 and at op2 wrote the same bytes"
set one [fresh A1]
set i [string first "wuscl_swing" $one]
check selftest_byte_seen {$i > 0 && [string replace $one $i $i W] ne [fresh A1]} "a changed byte compares equal"
# (what the fault printed, line by line)
foreach {what line} {
    rename  {Can't rename cell 'x' to '/y/new/x' because that cell already exists.}
    prompt  {File for cell x: [hit return to abort save] }
    open    {couldn't open "/y/new/x.mag": no such file or directory}
} {
    check selftest_scan_catches_$what {[llength [session_errors $line]] == 1} "not caught: $line"
}
check selftest_scan_passes_magic_notes {[llength [session_errors "Mask-hint property number of values is not divisible by four.  Truncated.\nAdjusting size of label \"TAIL\" in cell x."]] == 0}
# the fault as it was: the build saves with `save PATH`
set lay [file join $tree tcl layout.tcl]
set text [slurp $lay]
set faulty [string map [list "    mg cellname filepath \$name \$outdir\n    mg save\n" "    mg save \$path\n"] $text]
if {[check selftest_fault_restored {$faulty ne $text} "tcl/layout.tcl no longer saves with `cellname filepath` + `save`: update this self-test"]} {
    set f [open $lay w]; puts -nonewline $f $faulty; close $f
    file delete -force [file join $tree build rebuild]
    lassign [magic_run 19_magic_rebuild_fault [session_lines [lrange $steps 0 5]] $env_tree [list typed 1 dir $tree]] code out err
    set got [bytes_of [file join $tree build rebuild 2.$A.mag]]
    check selftest_fault_fails {[llength [session_errors $err]] > 0 && $got ne [fresh A2]} \
        "the session with the old save passed: [join [lrange [session_errors $err] 0 2] { | }]"
}

# --- self-test: a typed session's files are bounded (spec verify session_file_max) -------
# A session writing a file of exactly the bound ends well; one byte past it, Magic is
# ended and the file stops at the bound (the old fault's looping log stops there too).
set max [wuscl::spec verify session_file_max]
set bound [file join $work bound]
file mkdir $bound
foreach {side n} [list at $max past [expr {$max + 1}]] {
    set f [file join $bound $side.bin]
    lassign [magic_run 19_magic_rebuild_bound_$side \
        "set f \[open [list $f] wb\]; puts -nonewline \$f \[string repeat x $n\]; close \$f\nputs WROTE" \
        {} [list typed 1 dir $bound]] code out err
    set size [expr {[file exists $f] ? [file size $f] : -1}]
    if {$side eq "at"} {
        check selftest_bound_at_limit_passes {$code == 0 && [string match *WROTE* $out] && $size == $max} \
            "exit $code, file $size bytes: [string range $err 0 200]"
    } else {
        check selftest_bound_past_limit_ends_magic {$code != 0 && ![string match *WROTE* $out] && $size == $max} \
            "exit $code, file $size bytes of $n"
    }
    file delete -force $f
}
