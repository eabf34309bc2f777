# tests/xcheck/report.tcl -- reports/CELL_vs_hd_KIT.md from the bench results, one
# per cell of spec xcheck hd_cells (scl_buf_1 -> sky130_fd_sc_hd__buf_1, ...).
#
#   xcheck::report_path CELL         -> reports/CELL_vs_hd_KIT.md (KIT without its library prefix)
#   xcheck::report_text CELL SCL HD  SCL: corner -> CELL's cross-check result
#                                    (xcheck::cellcheck); HD: corner -> its kit
#                                    counterpart's (xcheck::hd_resim on the same arcs)
#   xcheck::report_arcs CELL SCL HD  -> the arcs paired {label scl FIGS hd FIGS} per corner
#   xcheck::sense_mismatch CELL SCL HD -> arcs whose output edges differ between the cells
#   xcheck::report_figures TEXT      -> the report's numbers, in order, each with its row
#   xcheck::report_same A B TOL      -> list of differences beyond TOL (empty: same report)
# Every figure in the report is computed here from those dicts; nothing is retyped.

namespace eval xcheck {}

proc xcheck::kit_short {kit} {
    regsub {^sky130_fd_sc_[a-z]+__} $kit {} s
    return $s
}
proc xcheck::report_path {cell} {
    return [file join $wuscl::root reports ${cell}_vs_hd_[kit_short [hd_cell $cell]].md]
}

# LEF SIZE of a macro -> {w h}
proc xcheck::lef_size {file macro} {
    if {![file exists $file]} { error "xcheck: no LEF $file" }
    set f [open $file]; set t [read $f]; close $f
    if {![regexp "MACRO $macro\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $t -> w h]} {
        error "xcheck: $file has no SIZE for $macro"
    }
    return [list $w $h]
}

# An arc's name in the report: its input, the other inputs' levels.
proc xcheck::arc_label {input side} {
    if {![dict size $side]} { return $input }
    set s {}
    dict for {k v} $side { lappend s $k=$v }
    return "$input ([join $s {, }])"
}

# The figures of one cross-check run (one arc of the scl cell) at the comparison
# point: rise/fall name the Y_P edge (signed 20-80 % time: positive = rising).
proc xcheck::scl_figures {run vdd} {
    set cmp [wuscl::spec xcheck compare]
    set sim [dict get $run sim]
    set y [lindex [dict get [wuscl::celldef [dict get $sim cell]] outputs] 0]
    set P {}
    dict for {k p} [dict get $sim point] {
        if {abs([dict get $p slew] - [dict get $cmp slew]) <= 1e-6 * [dict get $cmp slew] &&
            abs([dict get $p load] - [dict get $cmp load]) <= 1e-6 * [dict get $cmp load]} { set P $p }
    }
    if {$P eq {}} {
        error "xcheck: the cross-check result has no point at slew [dict get $cmp slew] load [dict get $cmp load] (spec xcheck compare must be one of spec xcheck points)"
    }
    set f [dict create energy [expr {$vdd * ([dict get $P pos q_sup] + [dict get $P neg q_sup]) / 2.0}]]
    foreach ev {pos neg} {
        set tr [dict get $P $ev $y trP]
        set e [expr {$tr > 0 ? "rise" : "fall"}]
        if {[dict exists $f delay_$e]} { error "xcheck: [dict get $sim cell] [arc_label [dict get $run input] [dict get $run side]]: Y_P goes the same way ($e) for both input edges" }
        dict set f delay_$e [dict get $P $ev $y delay]
        dict set f tr_$e [expr {abs($tr)}]
        if {$ev eq "pos"} { dict set f sense [expr {$e eq "rise" ? "pos" : "neg"}] }
    }
    return $f
}
proc xcheck::hd_figures {arc} {
    set e [hd_edges $arc]
    set f [dict create sense [dict get $e sense] \
        energy [expr {([dict get $e rise energy] + [dict get $e fall energy]) / 2.0}]]
    foreach k {rise fall} {
        dict set f delay_$k [dict get $e $k delay]
        dict set f tr_$k [expr {abs([dict get $e $k tr])}]
    }
    return $f
}
# VDD x supply current at rest, mean of every input state
proc xcheck::static_mean {states vdd} {
    set s 0.0
    dict for {k st} $states { set s [expr {$s + [dict get $st isup]}] }
    return [expr {$vdd * $s / [dict size $states]}]
}

# The arcs of both cells paired, in the order of the scl cell's runs at the
# first corner: list of {label L input X side S C {scl FIGS hd FIGS} ...}.
# Every corner of both results must hold the same arcs.
proc xcheck::report_arcs {cell scl hd} {
    set corners [wuscl::spec corners ci]
    set out {}
    set ref {}
    foreach run [dict get $scl [lindex $corners 0] runs] {
        lappend ref [list [dict get $run input] [dict get $run side]]
    }
    foreach a $ref {
        lassign $a x side
        set A [dict create label [arc_label $x $side] input $x side $side]
        foreach c $corners {
            set s [dict get $scl $c]; set h [dict get $hd $c]
            set sr {}; set hr {}
            foreach run [dict get $s runs] {
                if {[dict get $run input] eq $x && [dict get $run side] eq $side} { set sr $run }
            }
            foreach arc [dict get $h arcs] {
                if {[dict get $arc input] eq $x && [dict get $arc side] eq $side} { set hr $arc }
            }
            if {$sr eq {}} { error "xcheck: $cell at $c has no arc [dict get $A label] (it has at [lindex $corners 0])" }
            if {$hr eq {}} { error "xcheck: [dict get $h cell] at $c has no arc [dict get $A label] (run make xcheck-hd)" }
            dict set A $c scl [scl_figures $sr [dict get $s vdd]]
            dict set A $c hd [hd_figures $hr]
        }
        lappend out $A
    }
    foreach c $corners {
        if {[llength [dict get $scl $c runs]] != [llength $ref]} { error "xcheck: $cell has [llength [dict get $scl $c runs]] arcs at $c, [llength $ref] at [lindex $corners 0]" }
        if {[llength [dict get $hd $c arcs]] != [llength $ref]} { error "xcheck: [dict get $hd $c cell] has [llength [dict get $hd $c arcs]] arcs at $c, $cell [llength $ref]" }
    }
    return $out
}
# Arcs (label corner) whose output edge for a rising input differs between the
# scl cell and the kit cell: not the same function on the same pins.
proc xcheck::sense_mismatch {arcs} {
    set bad {}
    foreach A $arcs {
        foreach c [wuscl::spec corners ci] {
            set s [dict get $A $c scl sense]; set h [dict get $A $c hd sense]
            if {$s ne $h} { lappend bad "[dict get $A label] at $c: scl $s, hd $h" }
        }
    }
    return $bad
}

proc xcheck::fig {x} { return [format %.4g $x] }

proc xcheck::report_text {cell scl hd} {
    set corners [wuscl::spec corners ci]
    set cmp [wuscl::spec xcheck compare]
    set hdcell [hd_cell $cell]
    set short [kit_short $hdcell]
    set se [dict get $cmp se]
    set d [wuscl::celldef $cell]
    set y [lindex [dict get $d outputs] 0]
    set X [hd_pin $y]
    lassign [lef_size [wuscl::viewfile lef $cell] $cell] w1 h1
    set kitlef [file join [wuscl::kitfile hd] lef [file tail [wuscl::spec kit hd]].lef]
    lassign [lef_size $kitlef $hdcell] w2 h2
    set a1 [expr {$w1 * $h1}]; set a2 [expr {$w2 * $h2}]
    set arcs [report_arcs $cell $scl $hd]
    set bad [sense_mismatch $arcs]
    if {[llength $bad]} { error "xcheck: $cell and $hdcell differ in the direction of: [join $bad {; }]" }
    set S {}; set H {}
    foreach c $corners {
        dict set S $c static [static_mean [dict get $scl $c states] [dict get $scl $c vdd]]
        dict set H $c static [static_mean [dict get $hd $c states] [dict get $hd $c vdd]]
    }
    set sim0 [dict get $scl [lindex $corners 0]]
    set op [dict get $sim0 op]
    set vdd [dict get $sim0 vdd]
    set temps {}
    foreach c $corners { lappend temps [dict get [wuscl::spec corner $c] temp] }
    set temps [lsort -unique $temps]
    set ins [dict get $d inputs]
    set inP {}; foreach x $ins { lappend inP ${x}_P=${x}_N }
    set na [llength $arcs]

    set t "# $cell vs $hdcell at [fig $vdd] V\n\n"
    append t "Generated by `tclsh tests/xcheck/run.tcl report` (make xcheck-report) from the simulation results in\n"
    append t "build/xcheck/; nothing else goes into it.  Both cells are Magic extractions with every parasitic\n"
    append t "capacitance (ext2spice cthresh [dict get [wuscl::spec extract style] cthresh]): $cell from its layout, $hdcell from the kit GDS.\n"
    append t "Corners [join $corners {, }] at [join $temps {, }] C, VDD [fig $vdd] V; input slew [fig [expr {[dict get $cmp slew]*1e9}]] ns,\n"
    append t "load [fig [expr {[dict get $cmp load]*1e15}]] fF on each output ($cell: on ${y}_P and on ${y}_N).\n\n"
    append t "* $cell (itail [fig [expr {[dict get $op itail]*1e9}]] nA, swing [fig [dict get $op swing]] V, VBN/VBP solved per corner by DC sweeps):\n"
    set xin [expr {[llength $ins] > 1 ? "P=N of the input that switches" : [lindex $inP 0]}]
    append t "  differential measures -- delay from the input crossing ($xin)\n"
    append t "  to the output crossing (${y}_P=${y}_N), slew 20-80 % of the swing on ${y}_P; rise/fall name the ${y}_P edge.\n"
    append t "* $hdcell: the conventional single-ended measures -- delay at [fig [expr {100*[dict get $se delay]}]] % of VDD,\n"
    append t "  slew [fig [expr {100*[dict get $se lower]}]]-[fig [expr {100*[dict get $se upper]}]] % of VDD, input rail to rail; rise/fall name the $X edge.\n"
    if {$na > 1 || [llength $ins] > 1} {
        append t "* Arcs: every input that switches the output, with the other inputs at each level at which\n"
        append t "  it does (found by the cross-check bench on $cell; 1 = P high for $cell, VDD for the hd cell);\n"
        append t "  the hd cell on the same pins at the same levels, its output $X for ${y}.\n"
    }
    append t "* Energy per transition: VDD x the supply charge (VPWR+VPB) beyond the static current over\n"
    append t "  the edge, mean of rise and fall.  Static power: VDD x supply current at rest, mean of\n"
    append t "  [expr {[llength $ins] > 1 ? "every input state" : "both input states"}], gmin [wuscl::spec char gmin] S.  Area: LEF SIZE.\n\n"

    set hdr "| figure | unit |"
    set sep "|---|---|"
    foreach c $corners {
        append hdr " $cell $c | hd $short $c |"
        append sep "---:|---:|"
    }
    append t "$hdr\n$sep\n"
    set r "| area | um^2 |"
    foreach c $corners { append r " [fig $a1] | [fig $a2] |" }
    append t "$r\n"
    set r "| static power | pW |"
    foreach c $corners { append r " [fig [expr {[dict get $S $c static]*1e12}]] | [fig [expr {[dict get $H $c static]*1e12}]] |" }
    append t "$r\n"
    set rows [list \
        "delay, rise" ns delay_rise 1e9 \
        "delay, fall" ns delay_fall 1e9 \
        "output slew, rise" ns tr_rise 1e9 \
        "output slew, fall" ns tr_fall 1e9 \
        "energy per transition" fJ energy 1e15]
    foreach A $arcs {
        foreach {name unit key scale} $rows {
            set r "| [expr {$na > 1 || [llength $ins] > 1 ? "[dict get $A label]: $name" : $name}] | $unit |"
            foreach c $corners {
                append r " [fig [expr {[dict get $A $c scl $key] * $scale}]] | [fig [expr {[dict get $A $c hd $key] * $scale}]] |"
            }
            append t "$r\n"
        }
    }
    append t "\n"
    # a few sentences, every number computed, every comparison decided by the numbers;
    # delays, slews and energies are means over every arc (and both edges)
    set mean [list apply {{arcs c who keys} {
        set s 0.0; set n 0
        foreach A $arcs { foreach k $keys { set s [expr {$s + [dict get $A $c $who $k]}]; incr n } }
        expr {$s / $n}
    }}]
    set c0 [lindex $corners 0]; set c1 [lindex $corners end]
    set D {delay_rise delay_fall}
    set ds0 [{*}$mean $arcs $c0 scl $D]; set dh0 [{*}$mean $arcs $c0 hd $D]
    set ds1 [{*}$mean $arcs $c1 scl $D]; set dh1 [{*}$mean $arcs $c1 hd $D]
    set sp0 [expr {$dh0 / $ds0}]; set sp1 [expr {$dh1 / $ds1}]
    set gs [expr {$ds1 / $ds0}]; set gh [expr {$dh1 / $dh0}]
    set ps [expr {[dict get $S $c0 static] / [dict get $H $c0 static]}]
    set pdp_s [expr {[dict get $S $c0 static] * $ds0}]
    set es [{*}$mean $arcs $c0 scl energy]; set eh [{*}$mean $arcs $c0 hd energy]
    set cmpword [list apply {{x} { expr {$x >= 1 ? "[xcheck::fig $x]x faster than" : "[xcheck::fig [expr {1.0/$x}]]x slower than"} }}]
    set every [expr {$na > 1 ? "every arc, rise and fall" : "rise and fall"}]
    append t "By mean delay ($every) $cell is [{*}$cmpword $sp0] the hd cell at $c0 and\n"
    append t "[{*}$cmpword $sp1] it at $c1.  From $c0 to $c1 the hd cell's delay grows [fig $gh]x and $cell's\n"
    append t "[fig $gs]x: the bias holds the tail current at itail at $c0 and at $c1, while the hd cell runs on\n"
    append t "whatever subthreshold current its devices give at 0.5 V.  The price is static power: at $c0\n"
    append t "$cell draws [fig [expr {[dict get $S $c0 static]*1e9}]] nW at rest, [fig $ps]x the hd cell's leakage; over one of its\n"
    append t "delays that is [fig [expr {$pdp_s*1e15}]] fJ, against [fig [expr {$eh*1e15}]] fJ the hd cell spends per transition.\n"
    append t "Beyond their static current $cell's supplies deliver [fig [expr {$es*1e15}]] fJ per transition at $c0,\n"
    append t "[fig [expr {100*abs($es)/$eh}]] % of the hd cell's figure in magnitude: the tail current is only steered from one\n"
    set trf [{*}$mean $arcs $c0 scl tr_fall]; set trr [{*}$mean $arcs $c0 scl tr_rise]
    if {$trf >= $trr} {
        append t "output to the other.  Its falling output is the slow edge ([fig [expr {$trf/$trr}]]x the rising one at $c0): the\n"
        append t "last part of the fall is set by the load pfet's output resistance.\n"
    } else {
        append t "output to the other.  Its rising output is the slow edge ([fig [expr {$trr/$trf}]]x the falling one at $c0).\n"
    }
    if {$na > 1} {
        set lo {}; set hi {}
        foreach who {scl hd} {
            set v {}
            foreach A $arcs { foreach k $D { lappend v [dict get $A $c0 $who $k] } }
            set v [lsort -real $v]
            dict set lo $who [lindex $v 0]; dict set hi $who [lindex $v end]
        }
        append t "Over its $na arcs its delay at $c0 spans [fig [expr {[dict get $lo scl]*1e9}]] to [fig [expr {[dict get $hi scl]*1e9}]] ns (the hd cell's [fig [expr {[dict get $lo hd]*1e9}]] to [fig [expr {[dict get $hi hd]*1e9}]] ns).\n"
    }
    append t "It takes [fig [expr {$a1/$a2}]]x the area ([fig $w1] um against [fig $w2] um wide in the same row) plus two\n"
    append t "bias pins, and its outputs swing [fig [dict get $op swing]] V below VDD, not rail to rail.\n"
    return $t
}

# --- regeneration check --------------------------------------------------------------------

# Numbers of a report in order: list of {row number}; row = the table row's
# label or "text" for prose.  Numbers inside words (buf_1, sky130) do not count.
proc xcheck::report_figures {text} {
    set out {}
    foreach line [split $text \n] {
        set row text
        if {[regexp {^\| ([^|]+) \|} $line -> label]} { set row [string trim $label] }
        if {[regexp {^\|[-:|]+\|$} $line]} continue
        foreach {all m} [regexp -all -inline {(?:^|[\s(|])(-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)(?=[\s)|,:x%]|$)} $line] {
            lappend out [list $row $m]
        }
    }
    return $out
}
# The text with every counted number replaced by #: what must match exactly.
proc xcheck::report_skeleton {text} {
    regsub -all {(^|[\s(|])(-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)(?=[\s)|,:x%]|$)} $text {\1#} s
    return $s
}
# Differences between two reports beyond tol {rel R row_abs A}: a number b
# (regenerated) matches a (committed) when |a-b| <= max(R*|a|, A*max|row|),
# max|row| = the largest magnitude in a's row of the table (prose: 0).
proc xcheck::report_same {a b tol} {
    set bad {}
    if {[report_skeleton $a] ne [report_skeleton $b]} { lappend bad "the text around the figures differs" }
    set fa [report_figures $a]; set fb [report_figures $b]
    if {[llength $fa] != [llength $fb]} {
        lappend bad "[llength $fa] figures committed, [llength $fb] regenerated"
        return $bad
    }
    set rowmax {}
    foreach f $fa {
        lassign $f row v
        if {$row eq "text"} continue
        dict set rowmax $row [expr {max([dict exists $rowmax $row] ? [dict get $rowmax $row] : 0, abs($v))}]
    }
    set rel [dict get $tol rel]; set ra [dict get $tol row_abs]
    foreach x $fa y $fb {
        lassign $x row va; lassign $y rowb vb
        set m [expr {$row eq "text" ? 0 : [dict get $rowmax $row]}]
        if {abs($va - $vb) > max($rel * abs($va), $ra * $m)} {
            lappend bad "$row: committed $va, regenerated $vb"
        }
    }
    return $bad
}

# The text with its k-th counted figure (0-based, the order of report_figures)
# replaced by value: for the self-tests of report_same.
proc xcheck::report_set_figure {text k value} {
    set re {(^|[\s(|])(-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)(?=[\s)|,:x%]|$)}
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^\|[-:|]+\|$} $line]} { lappend out $line; continue }
        set new ""
        set pos 0
        while {[regexp -start $pos -indices $re $line all pre num]} {
            set a [lindex $num 0]; set b [lindex $num 1]
            append new [string range $line $pos [expr {$a - 1}]]
            if {$n == $k} { append new $value } else { append new [string range $line $a $b] }
            incr n
            set pos [expr {$b + 1}]
        }
        append new [string range $line $pos end]
        lappend out $new
    }
    return [join $out \n]
}
