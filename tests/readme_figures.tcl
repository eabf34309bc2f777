# readme_figures.tcl -- where every figure the README states comes from (tests/95_readme_figures.tcl).
#
# Each entry: readme_figure ID PATTERN SCRIPT
#   PATTERN  a regexp over the README's text with every run of white space made one space;
#            each capture group is one figure.  It must match at least once; every match
#            is checked.
#   SCRIPT   Tcl (run in the test, wuscl loaded) that remakes the figures from their
#            source -- the spec, the committed views, the kit, the tools, or what a make
#            step wrote under build/ -- and returns them as the README spells them, one per
#            capture group.
# Kind `observed` (readme_observed ID PATTERN SCRIPT): a run time, which no command remakes
# exactly (the same sweep took 452-885 s on one host within an hour).  The sentence must name
# the machine and the date it was measured on; SCRIPT returns what this run measured, which
# the test prints beside it.
# Any numeral of the README's prose (code spans and code blocks aside, names such as met2,
# hvtp.1 or drive-1 aside) that no entry covers fails the test: a new figure needs a source.
set ::readme_figures {}
proc readme_figure {id pattern script} { lappend ::readme_figures [list figure $id $pattern $script] }
proc readme_observed {id pattern script} { lappend ::readme_figures [list observed $id $pattern $script] }

# --- sources -------------------------------------------------------------------------------

# a number as the README writes it: D digits after the point, or the fewest that show it
proc fig {x {d -1}} {
    if {$d >= 0} { return [format %.${d}f $x] }
    set s [format %.6g $x]
    return $s
}
# a cell's width in um, from its committed .mag
proc fig_width {name} {
    lassign [wuscl::mag_fixed_bbox [wuscl::viewfile mag $name]] x1 y1 x2 y2
    return [expr {($x2 - $x1) * [wuscl::spec template grid]}]
}
# the least and greatest VBP pin capacitance of the logic cells in the committed Liberty
# of each CI corner, fF (what the scl_bias datasheet quotes too)
proc fig_vbp_caps {} { lmap c [wuscl::ds_vbp_pin_caps] { expr {$c / 1e-15} } }
# The single-ended-at-mid-swing delays against the differential ones (tests/41), from the
# results make char keeps (build/char/CELL/results.tcl): {cell corner slew load fig rel ...}
# with rel = (semid - diff) / diff, over every logic cell, corner and grid point.
proc fig_semid_offsets {} {
    set out {}
    set pairs {dpr dr dpf df dnf dr dnr df}
    set slews [wuscl::spec char slews]; set loads [wuscl::spec char loads]
    foreach cell [wuscl::logicnames] {
        set rf [file join $::wuscl_root build char $cell results.tcl]
        if {![file exists $rf]} { error "no $rf: run make char" }
        set res [slurp $rf]
        dict for {corner r} $res {
            set grid {}
            if {[dict exists $r meas]} {
                dict for {k m} [dict get $r meas] {
                    if {[dict exists $m senses Y] && [dict get $m senses Y] > 0} { set grid [dict get $m grid]; break }
                }
            }
            for {set i 0} {$i < [llength $slews]} {incr i} {
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    if {![dict exists $grid $i,$j]} continue
                    set g [dict get $grid $i,$j]
                    foreach {q d} $pairs {
                        set dv [dict get $g diff Y $d]
                        set mv [dict get $g semid Y $q]
                        if {$mv eq "none"} { error "$cell $corner $i,$j $q: no single-ended crossing inside the swing" }
                        lappend out [list $cell $corner [lindex $slews $i] [lindex $loads $j] $q [expr {($mv - $dv) / $dv}]]
                    }
                }
            }
        }
    }
    return $out
}
# the smallest and largest |offset| in percent at the datasheet's point (wuscl::quoted_point)
proc fig_semid_range {} {
    set pt [wuscl::quoted_point]
    set v {}
    foreach o [fig_semid_offsets] {
        lassign $o cell corner slew load q rel
        if {abs($slew - [dict get $pt slew]) < 1e-15 && abs($load - [dict get $pt load]) < 1e-20} { lappend v [expr {100 * abs($rel)}] }
    }
    if {$v eq {}} { error "no figure at the datasheet's point" }
    return [list [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v]]
}
# a tsv file of the abutment sweep (build/verify/abut/)
proc fig_abut_tsv {file} {
    set f [file join [wuscl::verifydir abut] $file]
    if {![file exists $f]} { error "no $f: run make abut" }
    return [wuscl::tsv_read $f]
}
proc fig_abut_size {what} {
    foreach r [fig_abut_tsv sizes.tsv] { if {[dict get $r sweep] eq "full" && [dict get $r what] eq $what} { return [dict get $r value] } }
    error "sizes.tsv has no full $what"
}
# the room between two of a row's taps, in internal units, and the kit cells wider than
# that room less a cell's width (the cells a wide wuscl cell meets only across the rails)
proc fig_room {} {
    set fix [wuscl::abut_kit_fixed]
    return [expr {round([wuscl::spec verify abut tap_pitch] / [wuscl::spec template grid]) - [dict get $fix tapw]}]
}
proc fig_kit_wider_than {w} {
    set n 0
    foreach {k kw} [dict get [wuscl::abut_kit] cells] { if {$kw > $w} { incr n } }
    return $n
}
# the widest wuscl cell, by name
proc fig_widest {} {
    set best {}; set bw 0
    foreach c [wuscl::cellnames] { set w [fig_width $c]; if {$w > $bw} { set bw $w; set best $c } }
    return $best
}
# a tool's version, the first match of RE in what CMD prints
proc fig_tool_version {re args} {
    catch {exec {*}$args < /dev/null 2>@1} out
    if {![regexp $re $out -> v]} { error "no version in: [string range $out 0 200]" }
    return $v
}
# the steps `make test` runs (the Makefile's STEPS)
proc fig_make_steps {} {
    if {![regexp {\nSTEPS = ([^\n]*)} [slurp [file join $::wuscl_root Makefile]] -> s]} { error "no STEPS in the Makefile" }
    return [string trim $s]
}
# cells of the mission's first release (spec lib first_release) that cells/ does not define
proc fig_release_missing {} {
    return [lmap c [dict keys [wuscl::spec lib first_release]] {if {$c in [wuscl::cellnames]} continue; set c}]
}

# --- the figures ---------------------------------------------------------------------------

readme_figure template {rows \((\d+\.\d+) um high, (\d+\.\d+) um unithd site} {
    list [fig [wuscl::spec template height] 2] [fig [wuscl::spec template site_width] 2]
}
readme_figure supply {from a (\d+\.\d+) V supply} { list [fig [wuscl::spec corner tt vdd] 1] }
readme_figure kit_compare_supply {counterpart at (\d+\.\d+) V} { list [fig [wuscl::spec corner tt vdd] 1] }
readme_figure bias_dc_loads {with N = (\d+) and (\d+) extracted cells at the CI corners and (\d+) at every corner} {
    set b [wuscl::spec bias_dc]
    list {*}[dict get $b loads] [lindex [dict get $b loads_all] end]
}
# where the bias cell's DC test holds, as its datasheet reads the every-corner report
proc fig_bias_dc_corners {} {
    set v [wuscl::ds_bias_dc_verdict [slurp [file join $::wuscl_root reports scl_bias_dc_corners.md]]]
    set holds {}; set fails {}
    dict for {c runs} $v {
        lassign [wuscl::ds_bias_dc_corner $runs [dict get [wuscl::spec corner $c] vdd]] held why
        if {$why eq {} && $held > 0} { lappend holds $c } else { lappend fails $c }
    }
    list [join $holds {, }] [join $fails {, }]
}
readme_figure bias_dc_holds {; it holds at ([a-z_, ]+?) and fails at ([a-z_, ]+?), where its datasheet} { fig_bias_dc_corners }
# the corners whose Liberty ships (libs.ref/wuscl/lib), and the spec corners without one
readme_figure allcorners_liberty {a Liberty at each corner whose replica bias lies inside the rails: ([a-z_, ]+?); none at ([a-z_, ]+?)\)} {
    set have [lmap c [wuscl::ds_corners] {lindex $c 0}]
    list [join $have {, }] [join [lmap c [wuscl::spec corners all] { if {$c in $have} continue; set c }] {, }]
}
readme_figure release_missing {first release also names ([^.]*?): neither exists yet} {
    list [join [lmap c [fig_release_missing] {string cat `$c`}] " and "]
}
readme_figure make_test_steps {`make test` runs `([^`]*)`} { list [fig_make_steps] }
readme_figure abut_kit {every single-height sky130_fd_sc_hd cell \((\d+), read from the kit;} {
    list [expr {[dict size [dict get [wuscl::abut_kit] cells]]}]
}
readme_figure abut_swept {the sweep places (\d+) of them} { list [fig_abut_size kit] }
readme_figure abut_room {room between two of a row's taps, (\d+\.\d+) um} {
    list [fig [expr {[fig_room] * [wuscl::spec template grid]}] 2]
}
readme_figure abut_widest {(scl_\w+), (\d+\.\d+) um, meets the (\d+) kit cells wider than (\d+\.\d+) um only across the rails} {
    set c [fig_widest]
    set w [expr {round([fig_width $c] / [wuscl::spec template grid])}]
    set rest [expr {[fig_room] - $w}]
    list $c [fig [fig_width $c] 2] [fig_kit_wider_than $rest] [fig [expr {$rest * [wuscl::spec template grid]}] 2]
}
readme_figure abut_instances {The sweep checks (\d+) instances} { list [fig_abut_size instances] }
readme_figure abut_budget {at most (\d+), spec `verify abut max_instances`} { list [dict get [wuscl::spec verify abut] max_instances] }
readme_observed abut_time {on (\d+) cores of the CI machine on (\d{4}-\d\d-\d\d) it took (\d+) s} {
    set t {}
    foreach r [fig_abut_tsv time.tsv] { if {[dict get $r part] eq "all" && [dict get $r phase] eq "total"} { set t [dict get $r seconds] } }
    list 2 - $t
}
readme_figure op_range {\((\d+)-(\d+) nA, (\d+\.\d+)-(\d+\.\d+) V; the reasons} {
    set i [wuscl::spec op itail]; set s [wuscl::spec op swing]
    list [fig [expr {[dict get $i min] * 1e9}]] [fig [expr {[dict get $i max] * 1e9}]] \
        [fig [dict get $s min] 2] [fig [dict get $s max] 2]
}
readme_figure slew_levels {slews are (\d+)-(\d+) % of the stated swing} {
    set t [wuscl::spec char thresholds]
    list [fig [expr {100 * [dict get $t slew_lower]}]] [fig [expr {100 * [dict get $t slew_upper]}]]
}
readme_figure liberty_thresholds {\((\d+) % for delay, (\d+)/(\d+) % for slew at (\d+\.\d+) V\)} {
    set vdd [wuscl::spec corner tt vdd]; set sw [dict get [wuscl::spec op swing] default]
    set t [wuscl::spec char thresholds]
    list [fig [expr {round(100 * ($vdd - $sw / 2) / $vdd)}]] \
        [fig [expr {round(100 * ($vdd - $sw * [dict get $t slew_upper]) / $vdd)}]] \
        [fig [expr {round(100 * ($vdd - $sw * [dict get $t slew_lower]) / $vdd)}]] [fig $sw 1]
}
readme_figure se50_level {single-ended (\d+) %-of-VDD recipe measures nothing at all here \((\d+\.\d+) V lies below} {
    set d [dict get [wuscl::spec char se50] delay]
    list [fig [expr {100 * $d}]] [fig [expr {$d * [wuscl::spec corner tt vdd]}] 2]
}
readme_figure se50_semid {at the datasheet's point \((\d+) ns, (\d+) fF\), over the (\w+) logic cells at tt and ss, single-ended at mid-swing gives delays (\d+)-(\d+) % off} {
    set pt [wuscl::quoted_point]
    lassign [fig_semid_range] lo hi
    set n [dict get {1 one 2 two 3 three 4 four 5 five 6 six 7 seven 8 eight} [llength [wuscl::logicnames]]]
    list [fig [expr {[dict get $pt slew] * 1e9}] 0] [fig [expr {[dict get $pt load] * 1e15}] 0] $n \
        [fig $lo 0] [fig $hi 0]
}
readme_figure xcheck_cap_tol {rises or falls, within (\d+) %\)} { list [fig [expr {100 * [dict get [wuscl::spec xcheck tol cap] rel]}]] }
readme_figure vbp_pin_cap {each cell's Liberty, (\d+\.\d+)-(\d+\.\d+) fF\)} {
    set caps [fig_vbp_caps]
    list [fig [tcl::mathfunc::min {*}$caps] 1] [fig [tcl::mathfunc::max {*}$caps] 1]
}
readme_figure vbp_cmin {`spec bias_loop vbp_cmin` \((\d+) fF\)\*\*, about (\d+) drive-1 cells} {
    set cmin [expr {[dict get [wuscl::spec bias_loop] vbp_cmin] / 1e-15}]
    list [fig $cmin 0] [expr {int(ceil($cmin / [tcl::mathfunc::max {*}[fig_vbp_caps]]))}]
}
readme_figure vbp_cmin_again {itself: (\d+) fF of gate at VBP's voltage would make it longer} {
    list [fig [expr {[dict get [wuscl::spec bias_loop] vbp_cmin] / 1e-15}] 0]
}
readme_figure rails {met1 rails (\d+\.\d+) um at y = (\d+) and (\d+\.\d+) um, nwell from (\d+\.\d+) um} {
    list [fig [wuscl::spec template rail_width] 2] 0 [fig [wuscl::spec template height] 2] [fig [wuscl::spec template nwell_y] 3]
}
readme_figure kit_hvtp {carries hvtp from y = (\d+\.\d+) um to its VPWR edge} { list [fig [wuscl::spec template kit_hvtp_y] 2] }
readme_figure hvtp_band {band (\d+\.\d+) um tall along its VPWR edge} {
    lassign [wuscl::spec template hvtp_y] a b
    list [fig [expr {$b - $a}] 2]
}
readme_figure tools {Magic (\d+\.\d+), netgen (\d+\.\d+), KLayout (\d+\.\d+), ngspice (\d+),} {
    list [fig_tool_version {(\d+\.\d+)\.\d+} magic --version] \
        [fig_tool_version {Netgen (\d+\.\d+)\.\d+} netgen -batch quit] \
        [fig_tool_version {KLayout (\d+\.\d+)\.\d+} klayout -v] \
        [fig_tool_version {ngspice-(\d+)} ngspice -v]
}
readme_figure magic_locks {Magic (\d+\.\d+) locks each} { list [fig_tool_version {(\d+\.\d+)\.\d+} magic --version] }
readme_figure lvs_tolerance {the tolerance the kit's netgen setup gives \(read from it: (\d+) %;} {
    set t {}
    foreach m {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        foreach k {w l} { lappend t [expr {100 * [wuscl::netgen_tolerance $m $k]}] }
    }
    if {[llength [lsort -unique -real $t]] != 1} { error "the kit's tolerances differ by device: $t" }
    list [fig [lindex $t 0]]
}
# the routed block against SPICE: the ranges the committed report states (tests/52 holds the
# report to what make block writes), to whole percent
proc fig_block_report {re} {
    set text [slurp [file join $::wuscl_root reports scl_datapath.md]]
    if {![regexp $re $text -> a b]} { error "reports/scl_datapath.md does not say /$re/" }
    return [list $a $b]
}
readme_figure block_spice {SPICE is (\d+)-(\d+) % slower than STA without its derate and (\d+)-(\d+) % slower with it} {
    lassign [fig_block_report {SPICE is ([0-9.]+)-([0-9.]+) % slower than STA without its derate}] a b
    lassign [fig_block_report {and ([0-9.]+)-([0-9.]+) % slower than STA with it}] c d
    list [expr {round($a)}] [expr {round($b)}] [expr {round($c)}] [expr {round($d)}]
}
readme_figure block_edges {STA's two edges differ by at most (\d+\.\d+) % on these paths, SPICE's by up to (\d+\.\d+) %} {
    fig_block_report {STA's two launches on these paths differ by at most ([0-9.]+) %, SPICE's by at most ([0-9.]+) %}
}
