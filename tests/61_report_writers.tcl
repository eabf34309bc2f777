# 61_report_writers: every committed report is what a command of the project writes
# (issue 25).  The registry (tests/report_writers.tcl) names, for each file under
# reports/ and libs.ref/wuscl/doc/, the make target, the entry script its recipe runs and
# the source that makes the path.  Fails for
#   * a file (committed or in the working copy) that no entry covers, or that two cover,
#   * an entry that covers no file (a writer whose report is gone),
#   * a target the Makefile (with its includes) does not have, or whose recipe does not
#     run the entry's script; a writer the script does not load,
#   * a writer that no longer has the text that makes the path, or whose text, read as
#     a glob, does not match the entry's files,
#   * a report, datasheet, the README or tests/unmet.tsv saying a person made it ("by
#     hand", "manually", "hand-written").
# Self-tests: a fake extra report with no writer, a report saying "by hand" or
# "manually", a writer without its path, a missing target, a recipe without the script,
# a stale entry, a file two entries cover, a fragment that does not match its files; and
# text just inside ("handled", "hands", a writer named in the report) passes.
# The figures themselves are each writer's own test's job: tests/20, 22, 23, 24, 38, 51,
# 52 and 60 compare the committed text with what its command writes from the build.  The
# reports of make allcorners (every corner; not a CI step) are remade by that target only.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] report_writers.tcl]

# The files of DIRS: committed (git ls-files) and in the working copy, repo-relative.
proc report_files {dirs} {
    set files {}
    foreach d $dirs {
        if {![catch {exec git -C $::wuscl_root ls-files -- $d} out]} {
            foreach f [split $out \n] { if {$f ne ""} { lappend files $f } }
        }
        foreach f [glob -nocomplain -types f -directory [file join $::wuscl_root $d] *] {
            lappend files [string range $f [string length $::wuscl_root]+1 end]
        }
    }
    return [lsort -unique $files]
}
# A repo-relative file's text, or "" when it is missing.
proc repo_text {rel} {
    set f [file join $::wuscl_root $rel]
    if {![file isfile $f]} { return "" }
    return [slurp $f]
}
# A fragment as a glob: innermost [..] and then ${..} / $name each a *, spaces a /.
proc fragment_glob {frag} {
    while {[regsub -all {\[[^][]*\]} $frag * frag]} {}
    regsub -all {\$\{[^\}]*\}|\$[A-Za-z_:]+} $frag * frag
    return [string map {" " /} $frag]
}
# The recipe lines of make target T in TEXT (a Makefile and its includes joined).
proc recipe {text t} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines "^[string map {- \\-} $t]\\s*:(\[^=\]|\$)"]
    if {$i < 0} { return "" }
    set r {}
    foreach line [lrange $lines $i+1 end] {
        if {![string match "\t*" $line]} break
        lappend r $line
    }
    return [join $r \n]
}
# Does SCRIPT's text load WRITER?  The script itself; the package (tcl/) when it does
# `package require wuscl`; or the writer's path from the root or from the script's
# folder, with / or a space between its parts (as `file join` spells it).
proc loads {stext script writer} {
    if {$writer eq $script} { return 1 }
    if {[file dirname $writer] eq "tcl" && [regexp {package\s+require\s+wuscl\M} $stext]} { return 1 }
    set rel $writer
    set sd [file dirname $script]/
    if {[string match $sd* $writer]} { set rel [string range $writer [string length $sd] end] }
    foreach p [list $writer $rel] {
        foreach sep {/ " "} {
            if {[string first [string map [list / $sep] $p] $stext] >= 0} { return 1 }
        }
    }
    return 0
}
# Every problem of REGISTRY against FILES (repo-relative), reading texts through READ
# (a command prefix: READ rel -> text, "" when missing).  Returns a list of messages.
proc report_writer_problems {registry files read person_words} {
    set problems {}
    set make [{*}$read Makefile]
    foreach inc [regexp -all -inline -line {^include\s+(\S+)} $make] {
        if {![string match include* $inc]} { append make \n [{*}$read $inc] }
    }
    set covered {}
    set k 0
    foreach e $registry {
        set mine [lsearch -all -inline -glob $files [dict get $e files]]
        if {![llength $mine]} { lappend problems "entry [dict get $e files]: no such file (its writer writes nothing committed)" }
        foreach f $mine { dict lappend covered $f $k }
        set t [dict get $e target]
        set r [recipe $make $t]
        if {$r eq ""} {
            lappend problems "entry [dict get $e files]: no make target '$t'"
        } elseif {[string first [dict get $e script] $r] < 0} {
            lappend problems "entry [dict get $e files]: make $t does not run [dict get $e script]"
        }
        set stext [{*}$read [dict get $e script]]
        set wtext [{*}$read [dict get $e writer]]
        if {$stext eq ""} { lappend problems "entry [dict get $e files]: no script [dict get $e script]" }
        if {$wtext eq ""} { lappend problems "entry [dict get $e files]: no writer [dict get $e writer]" }
        if {$stext ne "" && ![loads $stext [dict get $e script] [dict get $e writer]]} {
            lappend problems "entry [dict get $e files]: [dict get $e script] does not load [dict get $e writer]"
        }
        set frag [dict get $e fragment]
        if {$wtext ne "" && [string first $frag $wtext] < 0} {
            lappend problems "entry [dict get $e files]: [dict get $e writer] no longer makes the path '$frag'"
        }
        set g [fragment_glob $frag]
        foreach f $mine {
            if {![string match $g $f]} { lappend problems "$f: not what '$frag' ($g) in [dict get $e writer] makes" }
        }
        incr k
    }
    foreach f $files {
        if {![dict exists $covered $f]} {
            lappend problems "$f: no command writes it (no entry in tests/report_writers.tcl)"
        } elseif {[llength [dict get $covered $f]] > 1} {
            lappend problems "$f: [llength [dict get $covered $f]] entries cover it"
        }
    }
    foreach f [concat [lsearch -all -inline -not -glob $files *.png] $::report_claim_files] {
        set t [{*}$read $f]
        foreach w $person_words {
            foreach line [regexp -all -inline -nocase -line -- "^.*$w.*\$" $t] {
                lappend problems "$f says a person made it: '[string trim $line]'"
            }
        }
    }
    return $problems
}

# --- the repository --------------------------------------------------------------------------
set files [report_files $report_dirs]
check report_files_found {[llength $files] >= [llength $report_writers]} "[llength $files] files under $report_dirs"
set bad [report_writer_problems $report_writers $files repo_text $report_person_words]
check every_report_has_its_writer {![llength $bad]} [join $bad "; "]
foreach p $bad { puts "INFO: $p" }

# --- self-tests ----------------------------------------------------------------------------
# READ with some texts replaced ({rel text ...}; a rel mapped to "" is missing)
proc overlay_text {over rel} {
    if {[dict exists $over $rel]} { return [dict get $over $rel] }
    return [repo_text $rel]
}
# the problems a damaged copy adds to those of the repository as it is (so each self-test
# judges its own damage even while the repository has a problem of its own)
proc problems_with {over {files {}} {registry {}}} {
    if {$files eq {}} { set files $::files }
    if {$registry eq {}} { set registry $::report_writers }
    set all [report_writer_problems $registry $files [list overlay_text $over] $::report_person_words]
    return [lmap p $all { if {$p in $::bad_as_is} continue; set p }]
}
set bad_as_is $bad
# each damaged copy gives exactly the problem it was made for
proc one_problem {bad pattern} { return [expr {[llength $bad] == 1 && [string match $pattern [lindex $bad 0]]}] }

set fake reports/fake_study.md
set bad [problems_with [list $fake "# a study\n"] [concat $files $fake]]
check selftest_extra_report_without_writer_fails {[one_problem $bad "$fake: no command writes it*"]} $bad
set fake reports/fake_table.tsv
set bad [problems_with [list $fake "a\t1\n"] [concat $files $fake]]
check selftest_extra_file_of_any_kind_fails {[one_problem $bad "$fake: no command writes it*"]} $bad

set rep reports/bias_distribution.md
foreach {tag text} {by_hand "Written by hand from runs outside CI.\n"
                    by_hand_split "Copied by\nhand.\n"
                    manually "The table was filled in manually.\n"
                    hand_written "A hand-written table.\n"} {
    set bad [problems_with [list $rep "[repo_text $rep]$text"]]
    check selftest_report_says_${tag}_fails {[llength $bad] == 1 && [string match "$rep says a person made it*" [lindex $bad 0]]} $bad
}
set bad [problems_with [list README.md "[repo_text README.md]\nThe table was written by hand.\n"]]
check selftest_readme_says_by_hand_fails {[one_problem $bad "README.md says a person made it*"]} $bad
set bad [problems_with [list tests/unmet.tsv "[repo_text tests/unmet.tsv]x\ty\t\tmeasured manually\tz\tw\n"]]
check selftest_unmet_says_manually_fails {[one_problem $bad "tests/unmet.tsv says a person made it*"]} $bad
# just inside: words near the forbidden ones
set bad [problems_with [list $rep "[repo_text $rep]The router handled it; bin/block.tcl writes this; hands-on, beforehand, handwriting is no claim.\n"]]
check selftest_report_near_words_pass {![llength $bad]} $bad

# a writer that no longer makes its path; the path changed to another name
set w block/block.tcl
set wt [repo_text $w]
set bad [problems_with [list $w [string map {{reports bias_distribution.md} {reports bias_grid.md}} $wt]]]
check selftest_writer_without_path_fails {[one_problem $bad "*$w no longer makes the path*"]} $bad
set bad [problems_with [list $w ""]]
check selftest_writer_missing_fails {[llength $bad] >= 1 && [string match "*no writer $w*" [join $bad ";"]]} $bad
# the script no longer loads the writer
set s bin/block.tcl
set bad [problems_with [list $s [string map {{block block.tcl} {block other.tcl}} [repo_text $s]]]]
check selftest_script_not_loading_writer_fails {[one_problem $bad "*$s does not load block/block.tcl"]} $bad
# the make target gone; its recipe without the script
set mk [repo_text Makefile]
set bad [problems_with [list Makefile [regsub -line {^block:} $mk {blocks:}]]]
check selftest_target_missing_fails {[llength $bad] == 2 && [string match "*no make target 'block'*" [lindex $bad 0]]} $bad
set bad [problems_with [list Makefile [string map {{bin/block.tcl} {bin/other.tcl}} $mk]]]
check selftest_recipe_without_script_fails {[llength $bad] == 2 && [string match "*make block does not run bin/block.tcl*" [lindex $bad 0]]} $bad
# an entry with no file (its report removed); a file two entries cover
set bad [problems_with {} [lsearch -all -inline -not -exact $files reports/bias_distribution.md]]
check selftest_entry_without_file_fails {[one_problem $bad "entry reports/bias_distribution.md: no such file*"]} $bad
set dup [lindex $report_writers end-2]
dict set dup files reports/scl_datapath.md
dict set dup fragment {reports [wuscl::block::name].md}
dict set dup writer bin/block.tcl
set bad [problems_with {} {} [concat $report_writers [list $dup]]]
check selftest_file_two_entries_fails {[one_problem $bad "reports/scl_datapath.md: 2 entries cover it"]} $bad
# a fragment that does not match its files (the writer has it, the files are named otherwise)
set e [lindex $report_writers 1]
dict set e fragment {reports sizing_corners.md}
dict set e writer bin/simcheck.tcl
set bad [problems_with {} {} [lreplace $report_writers 1 1 $e]]
check selftest_fragment_not_matching_fails {[one_problem $bad "reports/sizing.md: not what*"]} $bad
# the glob of a fragment: brackets nested, ${..} and $name
check selftest_fragment_glob {[fragment_glob {reports ${cell}_vs_hd_[kit_short [hd_cell $cell]].md}] eq "reports/*_vs_hd_*.md"} \
    [fragment_glob {reports ${cell}_vs_hd_[kit_short [hd_cell $cell]].md}]
