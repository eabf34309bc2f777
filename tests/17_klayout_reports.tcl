# 17_klayout_reports: every gate that reads the kit deck's KLayout report
# databases (.lyrdb) reads them through one reader, wuscl::read_lyrdb, which
# refuses a report that is not whole: a crash or a full disk leaves one cut
# short, and that must never read as 0 errors.  Each file of the shared case
# c-garbled-lyrdb goes through the code each gate calls -- make drc
# (wuscl::drc_klayout_row, then its verdict wuscl::drc_problems), make abut
# (wuscl::abut_errors on DIR/TOP.a.lyrdb, then wuscl::abut_judge) and the
# block's KLayout step (wuscl::block::klayout_lines, read back as
# build/block/klayout_drc.txt is read) -- and must give what the case's README
# says: N errors of the rules named, or a failure naming the unreadable report.
# Then every whole report of the case cut at several points (the whole report
# passes; one byte less fails) and garbled in other ways (an item not closed,
# without its category, naming an undeclared category or cell, no items
# section, a stray '&') must fail, while the same report reformatted or with an
# escaped character still reads as it is.  No tool runs; each read takes
# milliseconds (printed).
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]

set case [shared_case c-garbled-lyrdb]
set dir [file join $::wuscl_root build tests 17_klayout_reports]
file delete -force $dir
file mkdir $dir

# --- what the case's README says each file must give ---------------------------------
# a row "| NAME.lyrdb | ... | 2 errors: li.3, m1.2 |", "| 0 errors |" or "| a failure: ... |"
set want {}
foreach line [split [slurp [file join $case README.md]] \n] {
    if {![regexp {^\|\s*(\S+\.lyrdb)\s*\|[^|]*\|\s*([^|]*?)\s*\|\s*$} $line -> file result]} continue
    if {[regexp {^(\d+) errors?(?::\s*(.*))?$} $result -> n rules]} {
        dict set want $file [list $n [lsort [lmap r [split $rules ,] {string trim $r}]]]
    } elseif {[string match "a failure*" $result]} {
        dict set want $file fail
    } else {
        check readme_row_$file 0 "README result '$result' is neither 'N errors: rules' nor 'a failure'"
    }
}
set files [lsort [lmap f [glob -nocomplain -directory $case *.lyrdb] {file tail $f}]]
check readme_names_every_file {$files ne {} && [lsort [dict keys $want]] eq $files} \
    "files [join $files {, }]; README rows [join [lsort [dict keys $want]] {, }]"

# --- the gates' paths -------------------------------------------------------------------
# Each returns {count N rules {rule ...}} as its gate would judge the report, or
# raises the gate's error.  FILE is copied (its bytes) to where the gate reads it.
set layout "cells=1 taps=2 mirrored=0"
proc via_drc {file} {
    global layout
    set row [wuscl::drc_klayout_row taps $file $layout]
    lassign $row case deck count lay detail
    set rules [lsort [lmap d [split $detail ";"] { lindex [string trim $d] 0 }]]
    # make drc's verdict on that row: a failure exactly when the deck found something
    set bad [wuscl::drc_problems [list $row]]
    if {($bad ne {}) != ($count > 0)} { error "drc verdict '$bad' on $count errors" }
    return [list count $count rules $rules]
}
proc via_abut {file} {
    global dir
    # the chunk is named after the file, so the error names it as it names the gate's report
    set d [file join $dir abut]
    set top [file rootname [file tail $file]]
    file mkdir $d
    file delete -force [file join $d $top.a.lyrdb]
    file copy $file [file join $d $top.a.lyrdb]
    set errs [wuscl::abut_errors $d $top klayout a]
    # make abut's judgement: no kit cell placed, so every error is charged
    set j [wuscl::abut_judge $errs [dict create places {} tiles {}] {} {} {}]
    if {[dict get $j count] != [llength $errs]} { error "abut judged [dict get $j count] of [llength $errs] errors" }
    return [list count [dict get $j count] rules [lsort [dict keys [dict get $j rules]]]]
}
proc via_block {file} {
    global dir
    set txt [file join $dir klayout_drc.txt]
    wuscl::write_atomic $txt [wuscl::block::klayout_lines block $file]
    set r [wuscl::block::result $txt]
    return [list count [wuscl::block::get $r block_errors] rules [lsort [lindex [wuscl::block::get $r block_rules] 0]]]
}
set gates {drc abut block}

# One report through the gates named (all by default); WANT {n rules} or fail;
# TAG names the checks.  Prints the time each read took.
proc judge {tag file want {through {}}} {
    global gates
    if {$through eq {}} { set through $gates }
    set took {}
    foreach g $through {
        set t0 [clock microseconds]
        set rc [catch {via_$g $file} got]
        lappend took "$g [format %.1f [expr {([clock microseconds] - $t0) / 1000.0}]] ms"
        if {$want eq "fail"} {
            check ${tag}_${g}_fails {$rc == 1 && [string match "*unreadable KLayout report*[file rootname [file tail $file]]*" $got]} \
                "read as [expr {$rc ? "error '$got'" : $got}], wanted a failure naming the report"
        } else {
            lassign $want n rules
            check ${tag}_${g}_reads_$n {$rc == 0 && [dict get $got count] == $n && [dict get $got rules] eq $rules} \
                "got [expr {$rc ? "error '$got'" : $got}], wanted $n errors: $rules"
        }
    }
    puts "$tag: [join $took {, }]"
}

# --- the planted files --------------------------------------------------------------
dict for {f w} $want {
    judge [file rootname $f] [file join $case $f] $w
}

# --- every whole report of the case, cut and garbled -----------------------------------
proc bytes_to {path bytes} {
    set f [open $path wb]; puts -nonewline $f $bytes; close $f
    return $path
}
set garbled [file join $dir garbled.lyrdb]
dict for {f w} $want {
    if {$w eq "fail"} continue
    set name [file rootname $f]
    set whole [bytes_of [file join $case $f]]
    set end [expr {[string last </report-database> $whole] + [string length </report-database>]}]
    # cut points: none left, one byte, the 300 of a crash, inside and after each
    # section, inside the first item, after it, before and inside the closing tag
    set cuts [list 0 1 300 [expr {$end / 3}] [expr {2 * $end / 3}]]
    foreach mark {</categories> <cells> </cells> <items> <item> <category>' </item> </items> </report-database>} {
        set i [string first $mark $whole]
        if {$i >= 0} { lappend cuts $i [expr {$i + [string length $mark] - 1}] [expr {$i + [string length $mark]}] }
    }
    lappend cuts [expr {$end - 1}]
    set ok 1
    foreach n [lsort -integer -unique $cuts] {
        if {$n >= $end} continue
        set rc [catch {wuscl::read_lyrdb [bytes_to $garbled [string range $whole 0 $n-1]]} got]
        if {!($rc && [string match "*unreadable KLayout report*" $got])} {
            set ok 0
            check ${name}_cut_at_${n}_fails 0 "a prefix of $n of $end bytes read as [expr {$rc ? $got : [dict get $got count]}]"
        }
    }
    check ${name}_every_cut_fails $ok "see above"
    puts "$name: cut at [llength [lsort -integer -unique $cuts]] points of $end bytes"
    # just past each side: the report up to its last '>' is whole; one byte less is not
    judge ${name}_up_to_its_end [bytes_to $garbled [string range $whole 0 $end-1]] $w
    judge ${name}_one_byte_short [bytes_to $garbled [string range $whole 0 $end-2]] fail
    # a report cut inside a tag of its items section and closed again is still not whole
    set i [string first < $whole [expr {[string first <items> $whole] + 1}]]
    judge ${name}_cut_and_closed [bytes_to $garbled "[string range $whole 0 $i+2]\n</report-database>\n"] fail
    # other garbling, each through read_lyrdb (the gates' one reader)
    set edits [list \
        items_removed [regsub {<items>.*</items>} $whole {}] \
        items_twice [regsub {</items>} $whole "</items>\n <items>\n </items>"] \
        categories_removed [regsub {<categories>.*?\n </categories>} $whole {}] \
        second_root "$whole<report-database>\n</report-database>\n" \
        root_renamed [string map {<report-database> <report> </report-database> </report>} $whole] \
        control_character [string map [list <cells> <cells>\x01] $whole]]
    if {[string first <item> $whole] >= 0} {
        lappend edits \
            item_not_closed [regsub {</item>} $whole {}] \
            item_without_category [regsub {<category>'[^<]*</category>} $whole {}] \
            item_category_undeclared [regsub {<category>'[^<]*</category>} $whole {<category>'no.such.rule'</category>}] \
            item_cell_undeclared [regsub {(<item>.*?<cell>)[^<]*} $whole {\1no_such_cell}] \
            stray_ampersand [regsub {(<value>)} $whole {\1a & b }]
    }
    foreach {how text} $edits {
        set rc [catch {wuscl::read_lyrdb [bytes_to $garbled $text]} got]
        check ${name}_${how}_fails {$rc && [string match "*unreadable KLayout report*" $got]} \
            "read as [expr {$rc ? $got : "[dict get $got count] errors"}]"
    }
    # and what is still the same report: no indentation or line ends, CRLF, an escaped character
    set flat [regsub -all {>\s+<} $whole ><]
    judge ${name}_unindented [bytes_to $garbled $flat] $w drc
    judge ${name}_crlf [bytes_to $garbled [string map [list \n \r\n] $whole]] $w drc
    judge ${name}_escaped [bytes_to $garbled [string map {scl_buf_1__taps scl_buf_1&#95;_taps} $whole]] $w drc
}
