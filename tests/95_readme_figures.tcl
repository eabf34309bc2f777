# 95_readme_figures: every figure the README states is remade from its source and must
# read as the README spells it (tests/readme_figures.tcl says where each comes from), and
# every numeral of the README's prose is one of those figures (issue 15: "27-148 % off" and
# "About 5 minutes on 2 cores" were no run's figures).  Runs last: some figures are what
# make steps wrote under build/ (make char, make abut).
# Self-tests: a figure moved by one in its last digit fails, a figure the registry does not
# know fails, names (met2, hvtp.1, drive-1) and code are not figures.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] readme_figures.tcl]

# The README's text as the patterns see it: each line of a code block (fenced, or indented
# by four spaces) made a code span, then every run of white space one space.
proc flat {text} {
    set out {}
    set fence 0
    foreach line [split $text \n] {
        if {[string match "```*" [string trimleft $line]]} { set fence [expr {!$fence}]; continue }
        if {($fence || [regexp {^    \S} $line]) && [string trim $line] ne ""} {
            lappend out "`[string map {` '} [string trim $line]]`"
            continue
        }
        lappend out $line
    }
    regsub -all {\s+} [join $out \n] " "
}
# the code spans of a flattened text: {a b ...}
proc code_spans {ft} { regexp -all -indices -inline {`[^`]*`} $ft }
# numerals of TEXT that are figures: a number not glued to a name before it (met2, sky130A,
# hvtp.1, drive-1, buf_1, fF/um^2); returns {index numeral ...}
proc numerals {text} {
    set out {}
    foreach span [regexp -all -indices -inline {\d+(?:\.\d+)?} $text] {
        lassign $span a b
        set before [string range $text [expr {$a - 2}] [expr {$a - 1}]]
        if {[regexp {[A-Za-z_^]$|[A-Za-z_][.\-]$} $before]} continue
        if {[regexp {\d$|\.$} [string index $text [expr {$a - 1}]]]} continue
        lappend out $a [string range $text $a $b]
    }
    return $out
}
# Check the registry's entries against TEXT (the README, or a changed copy); returns
# {problems covered-spans observed-lines}
proc judge {text} {
    set problems {}; set covered {}; set observed {}
    set ft [flat $text]
    foreach e $::readme_figures {
        lassign $e kind id pattern script
        set matches [regexp -all -indices -inline $pattern $ft]
        if {$matches eq {}} { lappend problems "$id: the README no longer says /$pattern/"; continue }
        if {[catch {uplevel #0 $script} want]} { lappend problems "$id: its source failed: $want"; continue }
        set n [expr {[llength $matches] / ([llength $want] + 1)}]
        if {[llength $matches] != $n * ([llength $want] + 1)} {
            lappend problems "$id: /$pattern/ has [expr {[llength $matches] / max($n,1) - 1}] groups, the source gives [llength $want] figures"
            continue
        }
        for {set m 0} {$m < $n} {incr m} {
            set groups [lrange $matches [expr {$m * ([llength $want] + 1)}] [expr {($m + 1) * ([llength $want] + 1) - 1}]]
            lappend covered [lindex $groups 0]
            set said [lmap g [lrange $groups 1 end] {string range $ft {*}$g}]
            if {$kind eq "observed"} {
                lappend observed "$id: the README says [join $said { / }]; this run: [join $want { / }]"
                if {[lindex $said 0] ne [lindex $want 0] || ![regexp {^\d{4}-\d\d-\d\d$} [lindex $said 1]]} {
                    lappend problems "$id: a run time must name the cores ([lindex $want 0]) and the date it was measured"
                }
                continue
            }
            foreach s $said w $want {
                if {$s ne $w} { lappend problems "$id: the README says '$s', its source gives '$w'" }
            }
        }
    }
    # every numeral of the prose (outside code spans) lies inside a checked figure's match
    set skip [concat [code_spans $ft] $covered]
    foreach {i num} [numerals $ft] {
        set ok 0
        foreach span $skip {
            lassign $span a b
            if {$i >= $a && $i <= $b} { set ok 1; break }
        }
        if {!$ok} {
            set ctx [string range $ft [expr {max(0, $i - 40)}] [expr {$i + 40}]]
            lappend problems "a figure with no source in tests/readme_figures.tcl: '$num' in '...$ctx...'"
        }
    }
    return [list $problems $covered $observed]
}

set readme [slurp [file join $::wuscl_root README.md]]
lassign [judge $readme] problems covered observed
foreach o $observed { puts "   $o" }
check readme_figures_remade {[llength $problems] == 0} "[llength $problems] problems: [join $problems { | }]"
check readme_figures_registry_used {[llength $covered] >= [llength $::readme_figures]} "[llength $covered] spans for [llength $::readme_figures] entries"

# --- self-tests ----------------------------------------------------------------------------------
# a figure moved by one in its last digit (each kind of source: the spec, a view, a run)
foreach {id from to} {template {2.72 um high} {2.73 um high} vbp_pin_cap {Liberty, 2.} {Liberty, 3.}
                       bias_dc_loads {N = 1 and} {N = 2 and}} {
    set i [string first $from [flat $readme]]
    set changed [string map [list $from $to] [flat $readme]]
    lassign [judge $changed] p
    check selftest_${id}_moved_fails {$i >= 0 && [lsearch -glob $p "$id:*"] >= 0} "'$from' -> '$to' passed: $p"
}
# a figure the registry does not know, in prose
lassign [judge "$readme\nThe cells are 17 % faster than you think.\n"] p
check selftest_unknown_figure_fails {[lsearch -glob $p "*no source*'17'*"] >= 0} "an unknown figure passed"
# names and code are not figures
check selftest_names_not_figures {[numerals "met2 sky130A hvtp.1 drive-1 scl_buf_1 fF/um^2"] eq {}} [numerals "met2 sky130A hvtp.1 drive-1 scl_buf_1 fF/um^2"]
lassign [judge "$readme\nsee `x 9876`\n\n    make 5432\n"] p
check selftest_code_not_prose {[lsearch -glob $p "*'9876'*"] < 0 && [lsearch -glob $p "*'5432'*"] < 0} [join $p " | "]
check selftest_figures_found {[numerals "a 540-cell block, 2.4-3.0 fF, 68/92 %"] eq {2 540 18 2.4 22 3.0 30 68 33 92}} [numerals "a 540-cell block, 2.4-3.0 fF, 68/92 %"]
# a sentence the registry expects, gone
lassign [judge [string map {"unithd site" "unit site"} $readme]] p
check selftest_sentence_gone_fails {[lsearch -glob $p "template: the README no longer says*"] >= 0} "a reworded figure sentence passed"
