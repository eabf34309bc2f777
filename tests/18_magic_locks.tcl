# 18_magic_locks: the flow's batch Magic sessions check cells whatever other Magic
# sessions hold open.  Magic 8.3 locks each .mag it opens; another process opens
# a locked .mag read-only, and a read-only top cell is no edit cell, so a check
# that loads it failed ("Magic could not load").  A user's design holding the
# kit's sky130_fd_sc_hd__buf_1 is the library's normal case.  Here a second,
# real Magic process holds the kit control cell, the kit's tap (every wrapper
# uses it) and scl_buf_1 open and locked; a plain Magic session must see each
# lock (opened read-only, no edit cell: the failure as it was); meanwhile the
# DRC path of `make drc` (wuscl::verify_drc, Magic and KLayout) must pass for the
# kit control cell and for scl_buf_1, into build/tests/18_magic_locks/; then the
# holder is ended.  Every batch entry that starts Magic turns the locks off first.
source [file join [file dirname [info script]] lib.tcl]

set dir [file join $::wuscl_root build tests 18_magic_locks]
file delete -force $dir
file mkdir $dir
set rc [wuscl::kitfile magicrc]
set control [wuscl::spec verify kit_control]
set ours scl_buf_1
set held [list [wuscl::kit_control_mag] \
              [file join [file dirname [wuscl::kit_control_mag]] [wuscl::spec kit tap].mag] \
              [wuscl::viewfile mag $ours]]
foreach m $held { if {![check held_exists_[file rootname [file tail $m]] {[file exists $m]} "no $m"]} { exit 1 } }

# every batch entry of the flow that starts Magic turns its locks off before it
# reads a cell: the generated scripts' first command, and in each entry script
# before its first read (code lines only)
foreach {file marker} {
    tcl/verify.tcl  {wuscl::m_no_file_locks\n$body}
    tcl/abut.tcl    {wuscl::m_no_file_locks; wuscl::m_abut_chunk}
    block/magic.tcl wuscl::m_no_file_locks
    bin/gds.tcl     wuscl::m_no_file_locks
    bin/views.tcl   wuscl::m_no_file_locks
} {
    set code [join [lmap l [split [slurp [file join $::wuscl_root $file]] \n] {
        if {[regexp {^\s*#} $l]} continue; set l }] \n]
    set at [string first $marker $code]
    set first [string length $code]
    foreach read {{def read} {lef read} {wuscl::each_cell} {[wuscl::gds]}} {
        set i [string first $read $code]
        if {$i >= 0 && $i < $first} { set first $i }
    }
    check ${file}_turns_locks_off_first {$at >= 0 && $at < $first} "no '$marker' before the first cell is read"
}

# --- the holder: a real Magic process with the three cells open ------------------------
set stop [file join $dir stop]
set hold [file join $dir hold.tcl]
set f [open $hold w]
foreach m $held {
    puts $f "addpath [list [file dirname $m]]"
    puts $f "load [list [file rootname [file tail $m]]]"
}
# it ends when told, or when this test is gone
puts $f "puts \"HOLDING \[pid\]\"; flush stdout"
puts $f "while {!\[file exists [list $stop]\] && \[file exists /proc/[pid]\]} { after 100 }"
puts $f "quit -noprompt"
close $f
set holder [open |[list magic -dnull -noconsole -rcfile $rc $hold </dev/null 2>@1] r]
set hpid {}
while {[gets $holder line] >= 0} {
    if {[regexp {^HOLDING (\d+)} $line -> hpid]} break
}
if {![check holder_started {$hpid ne {}} "the holder Magic ended before it held the cells"]} { exit 1 }

try {
    # the locks are real: a plain Magic session (locks on, as Magic starts) opens
    # each held cell read-only and gets no edit cell (wuscl::m_load refuses it)
    set probe [file join $dir probe.tcl]
    set f [open $probe w]
    puts $f "lappend auto_path [list [file join $::wuscl_root tcl]]\npackage require wuscl"
    foreach m $held {
        set c [file rootname [file tail $m]]
        puts $f "set r \[catch {wuscl::m_load [list $m]} e\]"
        puts $f "puts \"PROBE $c \[locking\] \$r \[cellname list writeable $c\] \$e\""
    }
    puts $f "quit -noprompt"
    close $f
    catch {exec magic -dnull -noconsole -rcfile $rc $probe </dev/null 2>@1} out
    foreach m $held {
        set c [file rootname [file tail $m]]
        # locked by the holder, or by a Magic that held it first (another run of the flow:
        # the holder then opened it read-only itself); either way a live process
        set by {}
        regexp "File <[string map {. \\.} [file normalize $m]]> is already locked by pid (\\d+)" $out -> by
        check lock_seen_$c {$by ne {} && [file exists /proc/$by]} \
            "a plain Magic did not see $c locked by a live process: [string map {\n { | }} $out]"
        puts "$c: locked by pid $by ([expr {$by eq $hpid ? "the holder" : "another process"}])"
        check lock_fails_plain_load_$c {[regexp -line "^PROBE $c enabled 1 read-only .*read-only" $out]} \
            "a plain Magic's wuscl::m_load of the held $c did not fail on the lock: [regexp -inline -line "^PROBE $c .*" $out]"
    }

    # meanwhile make drc's path passes, for the kit control cell and for ours
    foreach {name mag} [list $control [wuscl::kit_control_mag] $ours {}] {
        set out [file join $dir $name]
        set t0 [clock milliseconds]
        set r [catch {wuscl::verify_drc $name $mag $out} rows]
        puts "drc $name while held: [expr {([clock milliseconds] - $t0) / 1000.0}] s"
        if {![check drc_${name}_runs_while_held {$r == 0} $rows]} continue
        check drc_${name}_passes_while_held {[llength $rows] > 0 && [wuscl::drc_problems $rows] eq {}} \
            "[llength $rows] rows: [wuscl::drc_problems $rows]"
        set log [slurp [file join $out drc magic.log]]
        check drc_${name}_session_ignores_locks {[string first "locked" $log] < 0} "Magic's log: [regexp -inline -line {.*locked.*} $log]"
    }
    check holder_held_throughout {[file exists /proc/$hpid]} "the holder ended before the checks did"
} finally {
    # end the holder
    close [open $stop w]
    catch {close $holder}
}
check holder_ended {![file exists /proc/$hpid]} "holder $hpid still runs"
