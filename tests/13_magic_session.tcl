# 13_magic_session: the mission's session (tests/cases/magic_session.txt:
# package require wuscl, wuscl::cell, wuscl::views, wuscl::char -corners
# {tt ss}) typed into ONE Magic process the way a user types it at Magic's
# prompt, in a copy of the repository (its tracked files as they stand, no
# build/: what a fresh clone holds), so this tree's files are never touched
# (the commands write into libs.ref/ by design).  Each command ran to its end:
# what it writes only when it succeeds was written by that session (the .mag;
# the views; the Liberty of each corner asked for, and the record of one
# ngspice process for all of them), and Magic printed no error.  The session's
# Liberty equals the one `make char` wrote in this tree within spec char tol
# (wuscl::lib_compare, as tests/40), its views equal this tree's, and its .mag
# too but for how the operating point is spelled.
# Self-tests: the same comparison catches a Liberty figure moved just past
# spec char tol, up and down, for a time figure and a non-time one, and a
# changed word, and passes one moved just inside; the error scan catches the
# errors a session prints (the old `invalid command name "clock"` among them);
# the written-by-the-session gate says no for a file the session does not
# write; and a second, short Magic session whose command is refused (an
# unknown corner) is caught by the error scan and writes no Liberty.
source [file join [file dirname [info script]] lib.tcl]
set root $::wuscl_root
set tol [wuscl::spec char tol]
set rel [dict get $tol rel]
set abs_t [expr {[dict get $tol abs] / [wuscl::spec lib time_unit]}]   ;# in Liberty time units
set libdir [file join libs.ref [wuscl::spec lib name] lib]

# --- the session as typed ------------------------------------------------------------
set typed {}
foreach line [split [slurp [file join $root tests cases magic_session.txt]] \n] {
    if {[string trim $line] eq "" || [string match "#*" $line]} continue
    lappend typed $line
}
# the cell, its operating point and the corners, as the typed commands give them
set name ""; set op {}; set corners {}
foreach line $typed {
    switch -- [lindex $line 0] {
        wuscl::cell { set name [lindex $line 1]; set op [lrange $line 2 end] }
        wuscl::char { set corners [dict get [lrange $line 2 end] -corners] }
    }
}
check session_typed {$name ne "" && [dict exists $op -itail] && [dict exists $op -swing] && [llength $corners] > 0} \
    "tests/cases/magic_session.txt: no wuscl::cell NAME -itail I -swing V or no wuscl::char -corners"
# the README shows the same commands (its lines `% command ;# comment`)
set shown {}
foreach r [split [slurp [file join $root README.md]] \n] {
    if {[regexp {^\s*%\s*(.*?)\s*(;#.*)?$} $r -> cmd] && ![catch {lrange $cmd 0 end} words]} { lappend shown $words }
}
foreach line $typed {
    check readme_shows_[lindex $line 0] {[lsearch -exact $shown [lrange $line 0 end]] >= 0} \
        "README's Magic session does not show `$line`"
}

# --- helpers -----------------------------------------------------------------------
# (the lines of Magic's stderr that are errors: session_errors, tests/lib.tcl)
# was PATH written at or after T (seconds)?  (every copied file is dated before T)
proc written_since {path t} { expr {[file exists $path] && [file mtime $path] >= $t} }
# every file under DIR: relative path -> {mtime size sha1}, the sha1 of its bytes (a
# binary read: PNGs decoded as text read differently from one read to the next, issue 13)
proc snapshot {dir} {
    set out {}
    dict for {p st} [tree_state $dir] { dict set out $p [list [file mtime [file join $dir $p]] {*}$st] }
    return $out
}
# the text with the number captured by RE's first group set to VALUE
proc set_figure {text re value} {
    if {![regexp -indices $re $text -> idx]} { error "no figure matches $re" }
    return [string replace $text {*}$idx $value]
}
# a .mag's text without its operating point lines, and that point
proc mag_geometry {text} {
    set op {}
    set keep {}
    foreach line [split $text \n] {
        if {[regexp {^string wuscl_(itail|swing) (\S+)$} $line -> q v]} { dict set op $q $v; continue }
        lappend keep $line
    }
    return [list [join $keep \n] $op]
}

# --- a copy of the repository ------------------------------------------------------------
set work [file join $root build tests 13_magic_session]
set tree [file join $work tree]
set old [expr {[clock seconds] - 60}]
set copied [tracked_copy $tree]
check copy_made {$copied > 0 && [file exists [file join $tree tcl pkgIndex.tcl]] && ![file exists [file join $tree build]]} \
    "the copy of the tracked files in $tree is incomplete"

# --- the session -------------------------------------------------------------------
set before [snapshot [file join $root libs.ref]]
set t0 [clock seconds]
lassign [magic_run 13_magic_session [join $typed \n] [list TCLLIBPATH [file join $tree tcl]] \
    [list typed 1 dir $tree]] code out err
puts "session: [expr {[clock seconds] - $t0}] s (Magic's output in build/tests/13_magic_session/)"
check session_exit_0 {$code == 0} "Magic exited with an error: [string range $err 0 300]"
set errs [session_errors $err]
check session_no_error {[llength $errs] == 0} "Magic printed: [join [lrange $errs 0 3] { | }]"

# each command ran to its end: it writes only when it succeeds
set view {}
foreach v {mag lef cdl verilog doc} { dict set view $v [file join $tree [string range [wuscl::viewfile $v $name] [string length $root]+1 end]] }
check cell_wrote_mag {[written_since [dict get $view mag] $t0]} "wuscl::cell did not write [dict get $view mag]"
foreach v {lef cdl verilog doc} {
    check views_wrote_$v {[written_since [dict get $view $v] $t0]} "wuscl::views did not write [dict get $view $v]"
}
check char_extracted_the_layout {[written_since [file join $tree build cells $name $name.pex.spice] $t0]} \
    "wuscl::char inside Magic did not extract the layout it was given"
set record [file join $tree build char $name session.txt]
check char_one_ngspice_process {[written_since $record $t0] && [llength [wuscl::char_session_check [slurp $record] $corners]] == 0} \
    "[expr {[file exists $record] ? [wuscl::char_session_check [slurp $record] $corners] : "no $record"}]"
foreach f [lsort [glob -nocomplain -directory [file join $tree $libdir] *.lib]] {
    set corner ""
    foreach c [dict keys [wuscl::spec corner]] { if {[file tail $f] eq "[wuscl::libname $c].lib"} { set corner $c } }
    if {$corner in $corners} {
        check char_wrote_$corner {[written_since $f $t0]} "wuscl::char did not write $f"
    } else {
        check char_left_[file rootname [file tail $f]] {![written_since $f $t0]} "$f was written though not asked for"
    }
}

# --- the session's files against this tree's ----------------------------------------------
foreach c $corners {
    set lib [file join $libdir [wuscl::libname $c].lib]
    set made [slurp [file join $root $lib]]
    set session [slurp [file join $tree $lib]]
    if {![check make_char_liberty_$c {$made ne ""} "no [file join $root $lib]: run make char"]} continue
    set d [wuscl::lib_compare $made $session]
    check session_liberty_equals_make_char_$c {[llength $d] == 0} "[llength $d]+ differences: [join [lrange $d 0 2] {; }]"
    if {$c eq [lindex $corners 0]} { set sample [list $made $session] }
}
foreach v {lef cdl verilog doc} {
    set mine [slurp [wuscl::viewfile $v $name]]
    check session_${v}_equals_tree {$mine ne "" && [slurp [dict get $view $v]] eq $mine} \
        "the session's [file tail [dict get $view $v]] differs from [wuscl::viewfile $v $name]"
}
lassign [mag_geometry [slurp [wuscl::viewfile mag $name]]] g_tree op_tree
lassign [mag_geometry [slurp [dict get $view mag]]] g_session op_session
check session_mag_geometry_equals_tree {$g_tree ne "" && $g_tree eq $g_session} "the session's .mag differs from [wuscl::viewfile mag $name] beyond its operating point"
foreach q {itail swing} {
    check session_mag_${q}_equals_tree {[dict exists $op_tree $q] && [dict exists $op_session $q]
        && [dict get $op_tree $q] == [dict get $op_session $q] && [dict get $op_session $q] == [dict get $op -$q]} \
        "$q: tree [expr {[dict exists $op_tree $q] ? [dict get $op_tree $q] : "?"}], session [expr {[dict exists $op_session $q] ? [dict get $op_session $q] : "?"}], typed [dict get $op -$q]"
}
# item 8: the README's command (-swing 0.2) rewrites the tracked .mag to the same bytes
# (the operating point is stored in one canonical text, wuscl::op_text)
check session_mag_equals_tracked {[slurp [dict get $view mag]] eq [committed [wuscl::viewfile mag $name]]} \
    "the session's .mag differs from the committed [wuscl::viewfile mag $name]"
set after [snapshot [file join $root libs.ref]]
check tree_untouched {$after eq $before} "files under [file join $root libs.ref] changed during the session: [tree_changes $before $after]"

# --- self-tests: the comparison, one step past spec char tol, on the session's Liberty -------
if {[info exists sample]} {
    lassign $sample made session
    # a time figure (the first delay of the first cell_rise table; its own limit: rel or the abs floor)
    set re_time {cell_rise \("[^"]*"\) \{[^\}]*?values \("([-+0-9.eE]+)}
    # a figure that is not a time (rel alone)
    set re_power {\mcell_leakage_power : ([-+0-9.eE]+);}
    foreach {what re} [list time $re_time power $re_power] {
        regexp $re $made -> a
        set lim [expr {$what eq "time" ? max($rel*abs($a), $abs_t) : $rel*abs($a)}]
        foreach {side sign} {up 1 down -1} {
            set n [expr {$a + $sign*1.01*$lim}]
            check cmp_${what}_${side}_just_past_fails {$lim > 0 && [llength [wuscl::lib_compare $made [set_figure $session $re $n]]] > 0} \
                "$a -> $n passed (limit $lim)"
            set n [expr {$a + $sign*0.99*$lim}]
            check cmp_${what}_${side}_just_inside_passes {[llength [wuscl::lib_compare $made [set_figure $session $re $n]]] == 0} \
                "$a -> $n failed (limit $lim)"
        }
    }
    set i [string first positive_unate $session]
    set word [string replace $session $i [expr {$i + [string length positive_unate] - 1}] negative_unate]
    check cmp_word_changed_fails {$i >= 0 && [llength [wuscl::lib_compare $made $word]] > 0} "a changed timing_sense passed"
}

# --- self-tests: the error scan and the written gate ---------------------------------------
check scan_catches_clock {[llength [session_errors "Loading ...\ninvalid command name \"clock\"\n"]] == 1}
check scan_catches_wuscl {[llength [session_errors "wuscl: char $name: no extracted netlist x (run `make cells` first)"]] == 1}
check written_gate_says_no_for_untouched {![written_since [file join $tree spec wuscl.spec.tcl] $t0]} \
    "the spec file of the copy counts as written by the session"

# --- self-test: a real session with a refused command --------------------------------------
foreach f [glob -nocomplain -directory [file join $tree $libdir] *.lib] { file mtime $f $old }
set t1 [clock seconds]
lassign [magic_run 13_magic_session_refused "package require wuscl\nwuscl::char $name -corners {[lindex $corners 0] zz}" \
    [list TCLLIBPATH [file join $tree tcl]] [list typed 1 dir $tree]] code2 out2 err2
set errs2 [session_errors $err2]
check refused_session_caught {[llength $errs2] > 0 && [string match "*unknown corner 'zz'*" [join $errs2]]} \
    "the error scan found [llength $errs2] lines in: [string range $err2 0 300]"
set wrote {}
foreach f [glob -nocomplain -directory [file join $tree $libdir] *.lib] { if {[written_since $f $t1]} { lappend wrote [file tail $f] } }
check refused_session_wrote_no_liberty {[llength $wrote] == 0} "wrote [join $wrote {, }]"

# --- the bias cell's session (tests/cases/magic_session_bias.txt) ------------------------------
# In the same copy with its build/ removed (a fresh clone's state), typed into one Magic:
# each command ran to its end, the views and the .mag are this tree's, the Liberty of each
# corner asked for is make char's within spec char tol (its load cell extracted by char).
set btyped {}
foreach line [split [slurp [file join $root tests cases magic_session_bias.txt]] \n] {
    if {[string trim $line] eq "" || [string match "#*" $line]} continue
    lappend btyped $line
}
set bname ""; set bcorners {}
foreach line $btyped {
    switch -- [lindex $line 0] {
        wuscl::cell { set bname [lindex $line 1] }
        wuscl::char { set bcorners [dict get [lrange $line 2 end] -corners] }
    }
}
check bias_session_typed {$bname ne "" && [wuscl::kind $bname] eq "bias" && [llength $bcorners] > 0} \
    "tests/cases/magic_session_bias.txt names no bias cell or no corners"
file delete -force [file join $tree build]
foreach f [glob -nocomplain -directory [file join $tree $libdir] *.lib] { file mtime $f $old }
set t2 [clock seconds]
lassign [magic_run 13_magic_session_bias [join $btyped \n] [list TCLLIBPATH [file join $tree tcl]] \
    [list typed 1 dir $tree]] code3 out3 err3
check bias_session_exit_0 {$code3 == 0} "Magic exited with an error: [string range $err3 0 300]"
set errs3 [session_errors $err3]
check bias_session_no_error {[llength $errs3] == 0} "Magic printed: [join [lrange $errs3 0 3] { | }]"
foreach v {mag lef cdl verilog doc} {
    set f [file join $tree [string range [wuscl::viewfile $v $bname] [string length $root]+1 end]]
    check bias_session_wrote_$v {[written_since $f $t2]} "the session did not write $f"
    if {$v eq "mag"} {
        check bias_session_mag_equals_tracked {[slurp $f] eq [committed [wuscl::viewfile mag $bname]]} "the session's .mag differs from the committed one"
    } else {
        check bias_session_${v}_equals_tree {[slurp $f] eq [slurp [wuscl::viewfile $v $bname]]} "the session's [file tail $f] differs from this tree's"
    }
}
set load [dict get [wuscl::spec char bias_cell] load]
check bias_session_extracted_its_load {[written_since [file join $tree build cells $load $load.pex.spice] $t2]} \
    "wuscl::char $bname inside Magic did not extract its load cell $load"
foreach c $bcorners {
    set lib [file join $libdir [wuscl::libname $c].lib]
    set f [file join $tree $lib]
    check bias_session_char_wrote_$c {[written_since $f $t2]} "wuscl::char did not write $f"
    set d [wuscl::lib_compare [slurp [file join $root $lib]] [slurp $f]]
    check bias_session_liberty_equals_make_char_$c {[llength $d] == 0} "[llength $d]+ differences: [join [lrange $d 0 2] {; }]"
}
set after [snapshot [file join $root libs.ref]]
check bias_session_tree_untouched {$after eq $before} "files under [file join $root libs.ref] changed during the session: [tree_changes $before $after]"

# --- self-tests: the snapshot compares bytes ----------------------------------------------
# A file holding bytes that are no valid UTF-8 (0xF0 starting no sequence, as in the
# committed PNGs) snapshots the same on every read; one byte changed, a byte added, a
# file removed or touched are each seen.
set sdir [file join $work snapshot_selftest]
file delete -force $sdir; file mkdir $sdir
set bin [binary format c* {-119 80 78 71 13 10 26 10 -16 40 -16 -97 -104 0 -1 -2 10 13 -16}]
proc put_bytes {path b} { set f [open $path wb]; puts -nonewline $f $b; close $f }
put_bytes [file join $sdir a.png] $bin
put_bytes [file join $sdir b.txt] "text\n"
file mtime [file join $sdir a.png] $old; file mtime [file join $sdir b.txt] $old
set s0 [snapshot $sdir]
set same 1
for {set k 0} {$k < 20} {incr k} { if {[snapshot $sdir] ne $s0} { set same 0 } }
check snapshot_invalid_utf8_stable {$same} "20 snapshots of an unchanged file with invalid UTF-8 bytes differ"
put_bytes [file join $sdir a.png] [string replace $bin 8 8 [binary format c -15]]
file mtime [file join $sdir a.png] $old
check snapshot_sees_one_byte_changed {[tree_changes $s0 [snapshot $sdir]] eq {a.png}} "a changed byte of a.png not seen"
put_bytes [file join $sdir a.png] $bin\x00
file mtime [file join $sdir a.png] $old
check snapshot_sees_byte_added {[tree_changes $s0 [snapshot $sdir]] eq {a.png}} "an added byte not seen"
put_bytes [file join $sdir a.png] $bin
check snapshot_sees_touched {[tree_changes $s0 [snapshot $sdir]] eq {a.png}} "a rewrite with the same bytes (touched) not seen"
file mtime [file join $sdir a.png] $old
check snapshot_same_again {[snapshot $sdir] eq $s0} "the restored file snapshots differently"
file delete [file join $sdir b.txt]
check snapshot_sees_removed {[tree_changes $s0 [snapshot $sdir]] eq {b.txt}} "a removed file not seen"
