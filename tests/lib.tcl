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

# Run a Tcl script inside Magic (sky130A tech) with the wuscl package on its
# path, Magic's file locks off (as in every batch session of the flow); returns
# {exit-code output}.  The script is written to build/tests/NAME/run.tcl.
# HOW (a dict, optional) runs it as a user types it instead:
#   typed 1  SCRIPT goes to Magic's standard input, line by line, as typed at
#            its prompt, with nothing added before it (the package comes from
#            TCLLIBPATH, give it in env_over) and `quit -noprompt` after it.
#            Magic runs each command, prints an error on stderr and goes on.
#            Returns {exit-code stdout stderr}; both are also kept in
#            build/tests/NAME/ (typed.txt, stdout.txt, stderr.txt).
#            No file the session writes grows past spec verify session_file_max
#            bytes: Magic is ended there (a nonzero exit code).
#   dir D    Magic runs in folder D (default: the current folder).
proc magic_run {name script {env_over {}} {how {}}} {
    set dir [file join $::wuscl_root build tests $name]
    file mkdir $dir
    set typed [expr {[dict exists $how typed] && [dict get $how typed]}]
    if {$typed} {
        set input [file join $dir typed.txt]
        set f [open $input w]
        puts $f $script
        puts $f "quit -noprompt"
        close $f
    } else {
        set f [open [file join $dir run.tcl] w]
        puts $f "lappend auto_path [list [file join $::wuscl_root tcl]]"
        # a batch session: cells other Magic sessions hold open are read all the same
        # (as wuscl::m_no_file_locks; the package may not be loaded yet here)
        puts $f {if {[info commands ::magic::locking] ne {}} { ::magic::locking disable }}
        puts $f $script
        puts $f "quit -noprompt"
        close $f
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[dict exists $env_over PDK_ROOT]} {
        # the rcfile must still come from the real kit; only the package sees the override
        set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    }
    set here [pwd]
    if {[dict exists $how dir]} { cd [dict get $how dir] }
    with_env $env_over {
        if {$typed} {
            set so [file join $dir stdout.txt]; set se [file join $dir stderr.txt]
            # bounded (spec verify session_file_max): a Magic that loops on a question at its
            # console ends at that size of its log, and the session fails
            set code [catch {exec prlimit --fsize=[wuscl::spec verify session_file_max] \
                magic -dnull -noconsole -rcfile $rc < $input > $so 2> $se} msg]
            set result [list $code [slurp $so] [slurp $se]]
        } else {
            set code [catch {exec magic -dnull -noconsole -rcfile $rc [file join $dir run.tcl] < /dev/null 2>@1} out]
            set result [list $code $out]
        }
    }
    cd $here
    return $result
}
# Lines of a Magic session's stderr that are errors: ours (wuscl: ...), Tcl's, or
# Magic's, and Magic's questions at its console (it reads the answer from the next
# line the user typed: issue 28's `[hit return to abort save]`).
proc session_errors {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^wuscl: |invalid command name|can't (read|find|open|set|use|rename)|couldn't |wrong # args|no such |\merror\M|\[hit return} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}
# A copy of the repository's tracked files as they stand (what a fresh clone holds, no
# build/) in DIR, emptied first; every file dated a minute back, so what a session
# writes into the copy is told by its time.  Returns how many files were copied.
proc tracked_copy {dir} {
    file delete -force $dir
    set old [expr {[clock seconds] - 60}]
    set copied 0
    foreach f [split [string trimright [exec git -C $::wuscl_root ls-files -z] \0] \0] {
        set src [file join $::wuscl_root $f]
        if {![file isfile $src]} continue
        set dst [file join $dir $f]
        file mkdir [file dirname $dst]
        file copy $src $dst
        file mtime $dst $old
        incr copied
    }
    return $copied
}
# Run SCRIPT (in the caller) with the environment variables of the dict OVER
# set, then put each back as it was.  Element by element: `array unset ::env`
# would cut ::env loose from the process environment (what exec passes on).
proc with_env {over script} {
    set saved {}
    dict for {k v} $over {
        if {[info exists ::env($k)]} { dict set saved $k [list 1 $::env($k)] } else { dict set saved $k {0 {}} }
        set ::env($k) $v
    }
    set rc [catch {uplevel 1 $script} msg opts]
    dict for {k s} $saved {
        if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset -nocomplain ::env($k) }
    }
    return -options $opts $msg
}
# A binary view (picture, GDS, waveform, database) is never read as text: its bytes are
# compared with bytes_of / file_sha1 (issue 13: decoding them is not repeatable).
proc binary_guard {path} {
    if {[string tolower [file extension $path]] in {.png .gds .gz .oas .raw .odb .vcd .fst}} {
        error "tests: $path is binary: compare it with bytes_of or file_sha1, never as text"
    }
}
# text of a file, or "" when it does not exist
proc slurp {path} {
    if {![file exists $path]} { return "" }
    binary_guard $path
    set f [open $path]; set t [read $f]; close $f
    return $t
}
# the bytes of a file, read in binary (no decoding, no newline translation), or ""
# when it does not exist.  A check on files compares bytes: a PNG or GDS read as
# text is decoded, and an invalid UTF-8 byte may decode differently from one read
# to the next (issue 13), so equal files would compare unequal.
proc bytes_of {path} {
    if {![file exists $path]} { return "" }
    set f [open $path rb]; set b [read $f]; close $f
    return $b
}
# SHA-1 (hex) of a file's bytes
proc file_sha1 {path} {
    package require sha1
    return [sha1::sha1 -hex [bytes_of $path]]
}
# the state of every file under DIR: relative path -> {size sha1}, from the bytes
# alone (no mtime: a file rewritten with the same bytes is the same file)
proc tree_state {dir} {
    set out {}
    set todo [list $dir]
    while {[llength $todo]} {
        set d [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach p [lsort [glob -nocomplain -directory $d *]] {
            if {[file isdirectory $p]} { lappend todo $p; continue }
            dict set out [string range $p [string length $dir]+1 end] [list [file size $p] [file_sha1 $p]]
        }
    }
    return $out
}
# the files whose state differs between two tree_state dicts (added, removed, changed)
proc tree_changes {a b} {
    set out {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {![dict exists $a $k] || ![dict exists $b $k] || [dict get $a $k] ne [dict get $b $k]} { lappend out $k }
    }
    return $out
}
# text of a committed file (as of HEAD)
proc committed {path} {
    binary_guard $path
    set rel [string range [file normalize $path] [string length $::wuscl_root]+1 end]
    if {[catch {exec -keepnewline git -C $::wuscl_root show HEAD:$rel} t]} { return "" }
    return $t
}

# --- the one list of unmet figures ------------------------------------------------
# tests/unmet.tsv: figure, cell, corner, measured, target, why.  A gate whose
# figure is listed there reports UNMET instead of FAIL (run.tcl counts it as
# skipped and prints the list); a listed figure that is met again FAILS, so the
# row is taken out the moment the design meets it.  Nothing else may skip.
proc unmet_rows {} {
    set rows {}
    set f [open [file join $::wuscl_root tests unmet.tsv]]
    gets $f
    while {[gets $f line] >= 0} {
        if {[string trim $line] ne ""} { lappend rows [split $line \t] }
    }
    close $f
    return $rows
}
# the row for (figure, cell, corner): cell and corner fields are comma lists or contain the name
proc unmet_row {figure cell corner} {
    foreach r [unmet_rows] {
        lassign $r f c k
        if {$f ne $figure} continue
        if {[string first $cell $c] < 0} continue
        if {$corner ne "" && [lsearch [split $k ,] $corner] < 0} continue
        return $r
    }
    return {}
}
proc check_met {name cond why figure cell corner} {
    set ok [uplevel 1 [list expr $cond]]
    set row [unmet_row $figure $cell $corner]
    if {$ok && $row ne {}} {
        puts "FAIL: $name -- met, but listed in tests/unmet.tsv: take the row out"
    } elseif {$ok} {
        puts "PASS: $name"
    } elseif {$row ne {}} {
        puts "UNMET: $name -- $why (tests/unmet.tsv)"
    } else {
        puts "FAIL: $name -- $why"
    }
    return $ok
}

# --- cases named by issues ------------------------------------------------------------
# An issue may name a case in ../shared/cases/c-* (beside the project's root; read-only:
# what a test writes goes to build/tests/).  A clone made elsewhere (CI clones into a
# fresh folder) finds them beside the repository it was cloned from (git's origin, when
# that is a folder on this machine).  WUSCL_CASES names another folder holding them.  A
# case that is in none of these is a failure of the check that needs it, never a pass.
proc shared_case {name} {
    if {[info exists ::env(WUSCL_CASES)] && $::env(WUSCL_CASES) ne ""} {
        set dirs [list [file join $::env(WUSCL_CASES) $name]]
    } else {
        set dirs [list [file normalize [file join $::wuscl_root .. shared cases $name]]]
        if {![catch {exec git -C $::wuscl_root config --get remote.origin.url} origin]} {
            regsub {^file://} [string trim $origin] {} origin
            if {[file pathtype $origin] eq "absolute" && [file isdirectory $origin]} {
                lappend dirs [file normalize [file join $origin .. shared cases $name]]
            }
        }
    }
    foreach dir $dirs { if {[file isdirectory $dir]} { return $dir } }
    error "tests: no case $name at [join $dirs { or }] (set WUSCL_CASES to the folder of the shared cases)"
}
