# layout.tcl -- wuscl::cell: a cell's .mag from magic::gencell devices and Tcl wiring.
#
# Runs inside Magic with the sky130A tech.  Devices come from the kit's own
# generator (sky130::sky130_fd_pr__*), placed by the cell's nrow/prow lists
# (left to right) and flattened into the cell.  Gate contacts, straps, rails,
# bias pins and labels are painted here from the cell's `wires` list, which
# names device terminals, never coordinates.  Every number comes from the spec
# or from the kit's design rules quoted by name.

namespace eval wuscl::lay {
    # sky130 rules the placement arithmetic relies on (um); Magic's DRC and the
    # kit's KLayout deck check them again on every build.
    variable rule {
        diff_ext    0.29     diff_ctc    0.145    poly_endcap 0.13
        licon       0.17     li_w        0.17     li_s        0.17
        li_enc      0.08     poly_enc    0.05     poly_enc2   0.08
        poly_s      0.21     diff_s      0.27     mcon        0.17
        m1_enc      0.03     m1_enc2     0.06     m1_w        0.14   m1_s 0.14
        via         0.26     m2_enc2     0.03     licon_diff  0.19
        nwell_pdiff 0.18     ndiff_nwell 0.34     licon_pdiff 0.235
        hvtp_pfet   0.18     lvtn_gate   0.18     lvtn_hvtp   0.38
    }
    variable geo {}     ;# device name -> geometry dict, in um, cell coordinates
    variable pads {}    ;# net -> {x y} of the contact pad a gate/gatebar statement made for it
    variable straps {}  ;# net -> {x1 x2 y} of its met1 strap
    variable cellw 0
}

proc wuscl::lay::r {k} { variable rule; return [dict get $rule $k] }

# um -> Magic internal units (0.005 um with the sky130A magscale)
proc wuscl::lay::u {um} {
    set g [wuscl::spec template grid]
    return [expr {int(round($um / $g))}]
}
proc wuscl::lay::paint {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    mg paint $layer
}
proc wuscl::lay::slurp {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}
proc wuscl::lay::paint_erase {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    mg erase $layer
}
# Run a Magic command.  Magic 8.3 in -dnull returns an empty error from some
# commands (the first paint into a new cell, label) although they did their
# work; only an error with a message is a failure.
proc wuscl::lay::mg {args} {
    if {[catch {uplevel #0 $args} e] && $e ne ""} { error "magic $args: $e" }
}
# a square cut of size s centred at (x, y), with its enclosing layers
proc wuscl::lay::square {x y s} {
    set h [expr {$s / 2.0}]
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# --- devices ---------------------------------------------------------------------

# Place one kit device with its diffusion centred at (cx, cy).  The generator is
# asked for bare S/D contacts on li1 and no gate contact (drawn here, so pads of
# neighbouring gates can be moved apart); guard rings off: the row's
# tapvpwrvgnd cells tie the wells.
proc wuscl::lay::device {name model w l cx cy} {
    variable geo
    box values 0 0 0 0
    mg magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 \
        full_metal 1 viasrc 0 viadrn 0 viagate 0
    # The generator's bounding box includes what the device carries around it
    # (the nwell enclosure of a pfet), symmetric about the diffusion centre:
    # move the instance so that centre lands on (cx, cy).
    mg select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[u $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[u $cy] - ($y1 + $y2) / 2}]
    if {$dx > 0} { mg move e $dx } elseif {$dx < 0} { mg move w [expr {-$dx}] }
    if {$dy > 0} { mg move n $dy } elseif {$dy < 0} { mg move s [expr {-$dy}] }
    lassign [box values] x1 y1 x2 y2
    if {($x1 + $x2) / 2 != [u $cx] || ($y1 + $y2) / 2 != [u $cy]} {
        error "wuscl: could not centre $name at ($cx, $cy)"
    }
    mg select clear
    set hw [expr {$l / 2.0 + [r diff_ext]}]
    set dx [expr {$l / 2.0 + [r diff_ctc]}]
    dict set geo $name [dict create cx $cx cy $cy w $w l $l \
        left [expr {$cx - $dx}] right [expr {$cx + $dx}] \
        bot [expr {$cy - $w / 2.0}] top [expr {$cy + $w / 2.0}] \
        xl [expr {$cx - $hw}] xr [expr {$cx + $hw}]]
}

# Bottom of a device's diffusion in a row whose devices start at ybot.  An lvt
# nfet sits higher: its lvtn (the gate grown by lvtn.4b) keeps the template's
# lvtn margin from the cell's bottom edge (spec template lvtn_margin).
proc wuscl::lay::device_bottom {name devs ybot} {
    if {![string match *_lvt [dict get $devs $name model]]} { return $ybot }
    if {$ybot > [wuscl::spec template nwell_y]} {
        error "wuscl: $name: an lvt pfet is not in the template (its lvtn would meet the hvtp band)"
    }
    return [expr {max($ybot, [wuscl::spec template lvtn_margin] + [r lvtn_gate])}]
}

# x of a terminal: d or s sit left or right as the row's `order` says; g is the gate
proc wuscl::lay::tx {dev term} {
    variable geo
    set g [dict get $geo $dev]
    if {$term eq "g"} { return [dict get $g cx] }
    set side [expr {[lindex [dict get $g order] 0] eq $term ? "left" : "right"}]
    return [dict get $g $side]
}
proc wuscl::lay::g {dev key} { variable geo; return [dict get $geo $dev $key] }

# Lay a row left to right.  Devices that `share` a diffusion abut contact on
# contact; others keep the diffusion spacing (or `gap`, if wider).  Returns the
# right diffusion edge.
proc wuscl::lay::row {devs rowspec ybot x0} {
    variable geo
    set x $x0
    set prev {}
    foreach {name opts} $rowspec {
        set role [dict get $devs $name role]
        set sz [dict get $devs $name size]
        set w [dict get $sz w]; set l [dict get $sz l]
        set hw [expr {$l / 2.0 + [r diff_ext]}]
        if {[dict exists $opts over] && [llength [dict get $opts over]] == 2} {
            # over {DEV term}: this device's terminal on the same net lands
            # on that terminal's contact column (a load straight over a drain)
            lassign [dict get $opts over] od ot
            set net [dict get $devs $od conn $ot]
            set own {}
            foreach t {d s} { if {[dict get $devs $name conn $t] eq $net} { set own $t } }
            if {$own eq {}} { error "wuscl: $name has no terminal on $net (over {$od $ot})" }
            set off [expr {$l / 2.0 + [r diff_ctc]}]
            set left [expr {[lindex [dict get $opts order] 0] eq $own}]
            set cx [expr {[tx $od $ot] + ($left ? $off : -$off)}]
        } elseif {[dict exists $opts over]} {
            set cx [g [dict get $opts over] cx]
        } elseif {$prev eq {}} {
            set cx [expr {$x + $hw}]
        } elseif {[dict exists $opts share] && [dict get $opts share]} {
            set cx [expr {[g $prev right] + $l / 2.0 + [r diff_ctc]}]
        } else {
            set gap [r diff_s]
            if {[dict exists $opts gap]} { set gap [expr {max($gap, [dict get $opts gap])}] }
            set cx [expr {[g $prev xr] + $gap + $hw}]
        }
        device $name [dict get $devs $name model] $w $l $cx [expr {[device_bottom $name $devs $ybot] + $w / 2.0}]
        dict set geo $name order [dict get $opts order]
        dict set geo $name gate [dict get $opts gate]
        # gate pad: h (li1 long across the gate, the default) or v (li1 along
        # the gate, narrow, so a contact column beside a long gate can rise past it)
        dict set geo $name pad [expr {[dict exists $opts pad] ? [dict get $opts pad] : "h"}]
        dict set geo $name row [expr {$ybot > [wuscl::spec template nwell_y] ? "p" : "n"}]
        set prev $name
    }
    return [g $prev xr]
}

# --- contacts and pads ------------------------------------------------------------

# Gate contact at the end of the gate the row names (top or bottom): poly pad,
# licon, li1 pad.  Returns the pad centre {x y}.
proc wuscl::lay::gate_contact {dev} {
    set x [g $dev cx]
    set c [r licon]
    set off [expr {[r licon_diff] + $c / 2.0}]
    if {[g $dev gate] eq "top"} {
        set y [expr {[g $dev top] + $off}]
    } else {
        set y [expr {[g $dev bot] - $off}]
    }
    # li1 pad across the gate; its poly long across too, so the pad reaches
    # only poly_enc past the licon along the gate, toward the other row
    gate_pad $x $y [g $dev l] [g $dev pad] h
    # poly from the gate end to the pad
    set l2 [expr {[g $dev l] / 2.0}]
    if {[g $dev gate] eq "top"} {
        paint poly [expr {$x - $l2}] [g $dev top] [expr {$x + $l2}] $y
    } else {
        paint poly [expr {$x - $l2}] $y [expr {$x + $l2}] [g $dev bot]
    }
    return [list $x $y]
}
# poly pad + polycont + li1 pad centred at (x, y); the pad's poly is at least the gate length wide
# li1 takes its 0.08 enclosure along `dir` (v: up/down, h: left/right); the poly
# its larger one along `pdir` (default: across `dir`, so pads next to rails stay short).
proc wuscl::lay::gate_pad {x y {minw 0} {dir v} {pdir {}}} {
    if {$pdir eq {}} { set pdir [expr {$dir eq "v" ? "h" : "v"}] }
    set c [expr {[r licon] / 2.0}]
    set le [expr {$c + [r li_enc]}]
    set pe1 [expr {$c + [r poly_enc]}]
    set pe2 [expr {$c + [r poly_enc2]}]
    if {$dir eq "v"} {
        paint locali [expr {$x - $c}] [expr {$y - $le}] [expr {$x + $c}] [expr {$y + $le}]
    } else {
        paint locali [expr {$x - $le}] [expr {$y - $c}] [expr {$x + $le}] [expr {$y + $c}]
    }
    if {$pdir eq "h"} {
        set pw [expr {max($pe2, $minw / 2.0)}]; set ph $pe1
    } else {
        set pw [expr {max($pe1, $minw / 2.0)}]; set ph $pe2
    }
    paint poly [expr {$x - $pw}] [expr {$y - $ph}] [expr {$x + $pw}] [expr {$y + $ph}]
    paint polycont {*}[square $x $y [r licon]]
}
# How far a gate contact's poly reaches past the device's diffusion edge
# (licon spacing to diffusion, the licon, the short poly enclosure).
proc wuscl::lay::gate_reach {} {
    return [expr {[r licon_diff] + [r licon] + [r poly_enc]}]
}
# half width of a gate pad's li1 (pads take their long enclosure sideways)
proc wuscl::lay::pad_half {} { return [expr {[r licon] / 2.0 + [r li_enc]}] }

# li1 -> met1 (mcon), met1 pad with the two-sided enclosure along `dir` (h or v)
proc wuscl::lay::mcon {x y {dir v}} {
    set c [r mcon]
    set e1 [expr {$c / 2.0 + [r m1_enc]}]
    set e2 [expr {$c / 2.0 + [r m1_enc2]}]
    if {$dir eq "v"} { set ex $e1; set ey $e2 } else { set ex $e2; set ey $e1 }
    paint metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    paint locali {*}[square $x $y $c]
    paint mcon {*}[square $x $y $c]
}
# met1 -> met2 (via drawn at its full contact size, metals enclose it)
proc wuscl::lay::via {x y} {
    set v [r via]
    set e [expr {$v / 2.0 + [r m2_enc2]}]
    set h [expr {$v / 2.0}]
    paint metal1 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    paint metal2 [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    paint via {*}[square $x $y $v]
}

# --- the template ------------------------------------------------------------------

# Rails, wells, implant hints and the standard-cell area over [0, width].
proc wuscl::lay::template {width} {
    set h  [wuscl::spec template height]
    set rw [expr {[wuscl::spec template rail_width] / 2.0}]
    set ext [wuscl::spec template nwell_ext]
    set lw [expr {[r li_w] / 2.0}]
    foreach y [list 0 $h] {
        paint metal1 0 [expr {$y - $rw}] $width [expr {$y + $rw}]
        paint locali 0 [expr {$y - $lw}] $width [expr {$y + $lw}]
        # mcons on the kit's li1 track pitch, as the kit's cells stitch their rails
        lassign [wuscl::spec template pin_grid] x0 dx
        for {set x $x0} {$x < $width} {set x [expr {$x + $dx}]} {
            paint mcon {*}[square $x $y [r mcon]]
        }
    }
    paint nwell [expr {-$ext}] [wuscl::spec template nwell_y] [expr {$width + $ext}] [expr {$h + $ext}]
    lassign [wuscl::spec template pwell_y] p0 p1
    paint pwell [wuscl::spec template grid] $p0 [expr {$width - [wuscl::spec template grid]}] $p1
}

# The edge band's promises, checked on the placed devices before anything is
# saved: every pfet gate stays hvtp.4 below the hvtp band (the loads are not
# hvt); every lvt gate's lvtn (the gate grown by lvtn.4b) keeps the lvtn margin
# from each cell edge, and lvtn.9 from the band and from the hvtp of an hd cell
# beside (from kit_hvtp_y up, at x <= 0 and x >= width).
proc wuscl::lay::check_edges {name devs width} {
    variable geo
    lassign [wuscl::spec template hvtp_y] b0 b1
    set m [wuscl::spec template lvtn_margin]
    set h [wuscl::spec template height]
    set ky [wuscl::spec template kit_hvtp_y]
    set eps 1e-6
    set bad {}
    dict for {dev g} $geo {
        set model [dict get $devs $dev model]
        set l2 [expr {[dict get $g l] / 2.0}]
        set x1 [expr {[dict get $g cx] - $l2}]; set x2 [expr {[dict get $g cx] + $l2}]
        set y1 [dict get $g bot]; set y2 [dict get $g top]
        if {[string match *pfet* $model] && $y2 > $b0 - [r hvtp_pfet] + $eps} {
            lappend bad "$dev gate top [format %.3f $y2] is within hvtp.4 ([r hvtp_pfet]) of the hvtp band at $b0"
        }
        if {![string match *_lvt $model]} continue
        set e [r lvtn_gate]
        lassign [list [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]] lx1 ly1 lx2 ly2
        foreach {what v} [list left $lx1 bottom $ly1 right [expr {$width - $lx2}] top [expr {$h - $ly2}]] {
            if {$v < $m - $eps} { lappend bad "$dev lvtn is [format %.3f $v] from the cell's $what edge (margin $m)" }
        }
        if {$b0 - $ly2 < [r lvtn_hvtp] - $eps} { lappend bad "$dev lvtn is within lvtn.9 of the hvtp band" }
        set dy [expr {max(0.0, $ky - $ly2)}]
        foreach dx [list $lx1 [expr {$width - $lx2}]] {
            if {hypot($dx, $dy) < [r lvtn_hvtp] - $eps} { lappend bad "$dev lvtn is within lvtn.9 of a neighbour's hvtp" }
        }
    }
    if {$bad ne {}} { error "wuscl: $name breaks the template's edge band: [join $bad {; }]" }
}

# --- wiring ----------------------------------------------------------------------

# li1 column on a diffusion contact, from the contact to y (down to a rail, up to a pad)
proc wuscl::lay::li_col {x y1 y2} {
    set h [expr {[r li_w] / 2.0}]
    paint locali [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}
# the li1 extent of a diffusion contact column
proc wuscl::lay::contact_span {dev} {
    set e [expr {[r li_enc] - 0.06}]
    return [list [expr {[g $dev bot] - $e}] [expr {[g $dev top] + $e}]]
}

# half width (across the gate) of a device's gate pad li1
proc wuscl::lay::pad_x {dev} {
    return [expr {[g $dev pad] eq "v" ? [r licon] / 2.0 : [pad_half]}]
}

# Raise the contact column of DEV's terminal TERM on li1 up to y.  Straight up
# when every gate beside the column (the device's own, and that of a device
# sharing the column) leaves li1 spacing to its pad; otherwise the column steps
# outward past the device's own pad and rises there (a shared column has no
# outward side: an error).  Returns {xa xb}, the rising part's li1 extent.
proc wuscl::lay::rise {dev term y} {
    variable geo
    set x [tx $dev $term]
    set lw [expr {[r li_w] / 2.0}]
    set eps 1e-6
    lassign [contact_span $dev] y1 y2
    set straight 1
    set shared {}
    dict for {o og} $geo {
        if {[dict get $og row] ne [g $dev row]} continue
        if {abs([dict get $og left] - $x) > $eps && abs([dict get $og right] - $x) > $eps} continue
        if {$o ne $dev} { lappend shared $o }
        if {abs($x - [dict get $og cx]) - $lw - [pad_x $o] < [r li_s] - $eps} { set straight 0 }
    }
    if {$straight} {
        li_col $x $y1 $y
        return [list [expr {$x - $lw}] [expr {$x + $lw}]]
    }
    if {$shared ne {}} {
        error "wuscl: the $term column of $dev (shared with $shared) cannot rise past the gate pads beside it (pad v on long gates)"
    }
    set gx [g $dev cx]
    set dir [expr {$x < $gx ? -1 : 1}]
    # the stepped column's inner edge keeps li1 spacing from the gate pad
    set inner [expr {$gx + $dir * ([pad_x $dev] + [r li_s])}]
    set outer [expr {$inner + $dir * [r li_w]}]
    set xa [expr {min($inner, $outer)}]; set xb [expr {max($inner, $outer)}]
    li_col $x $y1 $y2
    paint locali [expr {min($xa, $x - $lw)}] [expr {$y2 - [r li_w]}] [expr {max($xb, $x + $lw)}] $y2
    paint locali $xa $y2 $xb $y
    return [list $xa $xb]
}

# y of met1/li1 track K: the kit's met1 track grid counted from the first
# track clear of the VGND rail (0, the jumper's)
proc wuscl::lay::track_y {k} {
    lassign [wuscl::spec template pin_grid] x0 dx y0 dy
    return [expr {[jumper_y] + $k * $dy}]
}

# Apply one wire statement from the cell's `wires` list.
proc wuscl::lay::wire {kind net args} {
    variable cellw
    set h [wuscl::spec template height]
    switch -- $kind {
        rail {
            # terminal straight to its rail (VGND down, VPWR up) on li1; a
            # gate (an always-on device) from its contact's pad
            lassign [lindex $args 0] dev term
            if {$term eq "g"} {
                lassign [gate_contact $dev] x y
                li_col $x $y [expr {$net eq "VGND" ? 0 : $h}]
                return
            }
            set x [tx $dev $term]
            lassign [contact_span $dev] y1 y2
            if {$net eq "VGND"} { li_col $x 0 $y2 } else { li_col $x $y1 $h }
        }
        bridge {
            # two neighbouring contact columns of one diffusion row, joined on
            # li1 over the height both columns span (of devices of two widths,
            # the narrower's: the wider's would reach the other's gate pad)
            lassign [lindex $args 0] d1 t1
            lassign [lindex $args 1] d2 t2
            lassign [contact_span $d1] a1 b1
            lassign [contact_span $d2] a2 b2
            set x1 [tx $d1 $t1]; set x2 [tx $d2 $t2]
            paint locali [expr {min($x1, $x2) - [r li_w] / 2.0}] [expr {max($a1, $a2)}] \
                         [expr {max($x1, $x2) + [r li_w] / 2.0}] [expr {min($b1, $b2)}]
        }
        join {
            # nfet contact(s) up to the pfet contact above them (the last
            # terminal): each column rises (see rise) to the pfet contact's
            # foot and turns to it there.  Returns the first riser {dev xa xb}.
            lassign [lindex $args end] pd pt
            set px [tx $pd $pt]
            lassign [contact_span $pd] py1 py2
            set lw [expr {[r li_w] / 2.0}]
            set first {}
            foreach nt [lrange $args 0 end-1] {
                lassign $nt nd ntt
                set x [tx $nd $ntt]
                lassign [rise $nd $ntt $py1] xa xb
                paint locali [expr {min($xa, $x - $lw, $px - $lw)}] $py1 \
                             [expr {max($xb, $x + $lw, $px + $lw)}] [expr {$py1 + [r li_w]}]
                if {$first eq {}} { set first [list $nd $xa $xb] }
            }
            li_col $px $py1 $py2
            return $first
        }
        strap {
            # terminals tied by one horizontal wire on met1 (or li1 with the
            # word li1) along met1 track K (`track K`, default 0): an nfet
            # column whose contact does not reach the track rises to it; a
            # pfet column is met where it crosses the track; a gate ({DEV g})
            # gets its contact and its pad rises or falls to the track on li1
            # along the gate; {pad NET} is the contact an earlier gatebar or
            # gate statement made for NET, reached the same way.  Returns the
            # x of each landing.
            set terms {}; set k 0; set layer metal1
            for {set i 0} {$i < [llength $args]} {incr i} {
                set a [lindex $args $i]
                if {$a eq "track"} { set k [lindex $args [incr i]]; continue }
                if {$a eq "li1"} { set layer locali; continue }
                lappend terms $a
            }
            set y [track_y $k]
            set c2 [expr {[r mcon] / 2.0}]
            set lw [expr {[r li_w] / 2.0}]
            set top [expr {$layer eq "metal1" ? $y + $c2 : $y + $lw}]
            set xs {}
            variable pads
            foreach term $terms {
                lassign $term dev t
                if {$dev eq "pad" || $t eq "g"} {
                    if {$dev eq "pad"} {
                        if {![dict exists $pads $t]} { error "wuscl: strap $net: no pad made for $t before it" }
                        lassign [dict get $pads $t] x py
                    } else {
                        lassign [gate_contact $dev] x py
                    }
                    li_col $x [expr {min($py, $y - $c2)}] [expr {max($py, $y + $c2)}]
                    if {$layer eq "metal1"} { mcon $x $y h }
                    lappend xs $x
                    continue
                }
                set x [tx $dev $t]
                lassign [contact_span $dev] y1 y2
                if {[g $dev row] eq "p"} {
                    li_col $x [expr {min($y1, $y - $c2)}] [expr {max($y2, $top)}]
                } elseif {$top > $y2 + 1e-6} {
                    lassign [rise $dev $t $top] xa xb
                    set x [expr {($xa + $xb) / 2.0}]
                }
                if {$layer eq "metal1"} { mcon $x $y h }
                lappend xs $x
            }
            set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
            if {$layer eq "metal1"} {
                variable straps
                set e [expr {[r m1_w] / 2.0}]
                paint metal1 $x1 [expr {$y - $e}] $x2 [expr {$y + $e}]
                dict set straps $net [list $x1 $x2 $y $xs]
            } else {
                paint locali [expr {$x1 - $lw}] [expr {$y - $lw}] [expr {$x2 + $lw}] [expr {$y + $lw}]
            }
            return $xs
        }
        jumper {
            # met1 bridge over other li1 columns, at the height of the spec's
            # lowest met1 track above the VGND rail
            lassign [lindex $args 0] d1 t1
            lassign [lindex $args 1] d2 t2
            set y [jumper_y]
            set x1 [tx $d1 $t1]; set x2 [tx $d2 $t2]
            mcon $x1 $y h
            mcon $x2 $y h
            set e [expr {[r mcon] / 2.0 + [r m1_enc]}]
            paint metal1 [expr {min($x1,$x2)}] [expr {$y - $e}] [expr {max($x1,$x2)}] [expr {$y + $e}]
        }
        gate {
            # gate contact of one device; its net's pin or bias stack sits on it
            return [gate_contact [lindex $args 0]]
        }
        gates {
            # several gates of one input net, each with its own pad, tied on
            # met1: at the pads' height, or (`track K`) on met1 track K, each
            # pad rising to it on li1 along its gate.  Returns the pads' x.
            set k {}
            if {[lindex $args 1] eq "track"} { set k [lindex $args 2] }
            set xs {}
            foreach dev [lindex $args 0] {
                lassign [gate_contact $dev] x y
                if {$k ne {}} {
                    set y [track_y $k]
                    li_col $x [lindex [gate_contact $dev] 1] [expr {$y + [r mcon] / 2.0}]
                }
                mcon $x $y h
                lappend xs $x
            }
            set e [expr {[r m1_w] / 2.0}]
            paint metal1 [tcl::mathfunc::min {*}$xs] [expr {$y - $e}] [tcl::mathfunc::max {*}$xs] [expr {$y + $e}]
            return $xs
        }
        gatebar {
            # several gates of one row tied by a poly bar at their contact end,
            # contacted once just past the row's end (`right`), where no
            # diffusion lies under the contact
            set devs [lindex $args 0]
            set d0 [lindex $devs 0]
            set c [r licon]
            set ptype [expr {[g $d0 cy] > [wuscl::spec template nwell_y]}]
            set sp [expr {$ptype ? [r licon_pdiff] : [r licon_diff]}]
            set off [expr {[r licon_diff] + $c / 2.0}]
            set y [expr {[g $d0 gate] eq "top" ? [g $d0 top] + $off : [g $d0 bot] - $off}]
            set xs {}
            set xr {}
            foreach d $devs {
                set l2 [expr {[g $d l] / 2.0}]
                set gx [g $d cx]
                lappend xs $gx
                lappend xr [g $d xr]
                if {[g $d gate] eq "top"} {
                    paint poly [expr {$gx - $l2}] [g $d top] [expr {$gx + $l2}] $y
                } else {
                    paint poly [expr {$gx - $l2}] $y [expr {$gx + $l2}] [g $d bot]
                }
            }
            set ax [expr {[tcl::mathfunc::max {*}$xr] + $sp + $c / 2.0}]
            lappend xs $ax
            set ph [expr {$c / 2.0 + [r poly_enc2]}]
            set l2 [expr {[g $d0 l] / 2.0}]
            paint poly [expr {[tcl::mathfunc::min {*}$xs] - $l2}] [expr {$y - $ph}] \
                       [expr {[tcl::mathfunc::max {*}$xs] + $l2}] [expr {$y + $ph}]
            # the contact sits beside the row, clear of diffusion, so it may
            # leave the bar's centre line to keep li1 spacing from the rail's li1
            set h [wuscl::spec template height]
            set lw [expr {[r li_w] / 2.0}]
            set keep [expr {$lw + [r li_s] + $c / 2.0}]
            set y [expr {min(max($y, $keep), $h - $keep)}]
            gate_pad $ax $y 0 h
            return [list $ax $y]
        }
    }
}

# y of the met1 jumper: the first met1 track clear of the VGND rail
proc wuscl::lay::jumper_y {} {
    lassign [wuscl::spec template pin_grid] x0 dx y0 dy
    set clear [expr {[wuscl::spec template rail_width] / 2.0 + [r m1_s] + [r mcon] / 2.0 + [r m1_enc]}]
    set y $y0
    while {$y < $clear} { set y [expr {$y + $dy}] }
    return $y
}

# --- pins -------------------------------------------------------------------------

# Label a port: text on a layer over a box, made a port with the index of its
# place in wuscl::ports, class and use as LEF wants them.
proc wuscl::lay::mkport {net layer x1 y1 x2 y2 index class use} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    mg label $net FreeSans [u 0.1] 0 0 0 c $layer
    mg port make $index
    mg port class $class
    mg port use $use
}

# A bias net leaves its pad on li1 to the nearest met2 track at or right of the
# pad, climbs mcon + via there (low enough that met1 clears the VPWR rail) and
# becomes a vertical met2 pin segment on that track.
proc wuscl::lay::bias_stack {x y} {
    lassign [wuscl::spec template pin_grid] x0 dx
    set k [expr {int(ceil(($x - $x0) / $dx - 1e-6))}]
    set tx [expr {$x0 + $k * $dx}]
    set h [wuscl::spec template height]
    set rw [expr {[wuscl::spec template rail_width] / 2.0}]
    set e [expr {[r via] / 2.0 + [r m2_enc2]}]
    set ylo [expr {$rw + [r m1_s] + $e}]
    set yhi [expr {$h - $rw - [r m1_s] - $e}]
    set ys [expr {min(max($y, $ylo), $yhi)}]
    set lw [expr {[r li_w] / 2.0}]
    paint locali [expr {min($x, $tx) - $lw}] [expr {$y - $lw}] [expr {max($x, $tx) + $lw}] [expr {$y + $lw}]
    li_col $tx $y $ys
    mcon $tx $ys v
    return [bias_pin $tx $ys]
}

# The via1 at (TX, Y) onto met1 and the bias pin above it: the vertical met2 segment on
# track TX over the spec's bias span, stretched to cover the via's pad.  Returns
# {tx y0 y1} of the segment.
proc wuscl::lay::bias_pin {tx y} {
    via $tx $y
    set e [expr {[r via] / 2.0 + [r m2_enc2]}]
    lassign [wuscl::spec bias y] b0 b1
    set b0 [expr {min($b0, $y - $e)}]; set b1 [expr {max($b1, $y + $e)}]
    set bw [expr {[wuscl::spec bias width] / 2.0}]
    paint metal2 [expr {$tx - $bw}] $b0 [expr {$tx + $bw}] $b1
    return [list $tx $b0 $b1]
}

# A bias net already on a met1 strap (x1..x2 at y) leaves there: a via on the
# strap at its first (`left`) or last (`right`) met2 track, and the vertical met2
# pin segment on that track.
proc wuscl::lay::bias_on_strap {x1 x2 y xs end} {
    lassign [wuscl::spec template pin_grid] x0 dx
    switch -- $end {
        left    { set k [expr {int(ceil(($x1 - $x0) / $dx - 1e-6))}] }
        right   { set k [expr {int(floor(($x2 - $x0) / $dx + 1e-6))}] }
        default { error "wuscl: bias ... strap takes left or right, not '$end'" }
    }
    set tx [expr {$x0 + $k * $dx}]
    if {$tx < $x1 - 1e-6 || $tx > $x2 + 1e-6} { error "wuscl: no met2 track over the strap at y $y ($x1..$x2)" }
    # a landing's mcon pad (strap, dir h) closer than met1 spacing to the via's
    # pad would leave a notch above and below the strap: bridge them
    set mx [expr {[r mcon] / 2.0 + [r m1_enc2]}]
    set my [expr {[r mcon] / 2.0 + [r m1_enc]}]
    set vx [expr {[r via] / 2.0}]
    foreach x $xs {
        if {abs($x - $tx) - $mx - $vx < [r m1_s]} {
            paint metal1 [expr {min($x, $tx)}] [expr {$y - $my}] [expr {max($x, $tx)}] [expr {$y + $my}]
        }
    }
    return [bias_pin $tx $y]
}

# --- the cell ---------------------------------------------------------------------

# Build cell NAME in the current Magic session and return the path of the .mag
# written to OUTDIR.  op: dict with itail and swing (stored as properties).
proc wuscl::lay::build {name op outdir} {
    variable geo
    variable cellw
    variable pads
    variable straps
    set geo {}
    set pads {}
    set straps {}
    set d [wuscl::celldef $name]
    set drive [dict get $d drive]
    set devs {}
    foreach {dev role conn} [dict get $d devices] {
        dict set devs $dev [dict create role $role conn $conn \
            model [dict get [wuscl::spec kit devices] $role] size [wuscl::spec size $drive $role]]
    }
    # a cell of this name from an earlier call (built, or loaded by views, char or
    # extract) would be drawn over: the build starts from an empty cell
    forget $name
    cellname create $name
    load $name
    snap internal

    # rows: nfets sit so their contact columns clear the VGND rail's li1; pfets
    # sit the nwell enclosure above the nwell edge
    set nbot [expr {[r li_w] / 2.0 + [r li_s] + [r li_enc] - 0.06}]
    set pbot [expr {[wuscl::spec template nwell_y] + [r nwell_pdiff]}]
    set first [lindex [dict get $d nrow] 0]
    set hw [expr {[dict get $devs $first size l] / 2.0 + [r diff_ext]}]
    set x0 [expr {max([r diff_s] / 2.0, [r li_s] / 2.0 + [pad_half] + [r li_s] + [r li_w] - $hw)}]
    # an lvt first device keeps its lvtn the template's margin from the left
    # edge and lvtn.9 from a neighbour's hvtp (see check_edges)
    if {[string match *_lvt [dict get $devs $first model]]} {
        set l [dict get $devs $first size l]
        set top [expr {[device_bottom $first $devs $nbot] + [dict get $devs $first size w] + [r lvtn_gate]}]
        set dy [expr {max(0.0, [wuscl::spec template kit_hvtp_y] - $top)}]
        set need [expr {max([wuscl::spec template lvtn_margin], sqrt(max(0.0, [r lvtn_hvtp] ** 2 - $dy ** 2)))}]
        set x0 [expr {max($x0, $need + [r lvtn_gate] + $l / 2.0 - $hw)}]
    }
    set x0 [expr {[wuscl::spec template grid] * ceil($x0 / [wuscl::spec template grid] - 1e-9)}]
    set xr [row $devs [dict get $d nrow] $nbot $x0]
    # a pfet over an nfet keeps poly spacing from its gate's end cap down to
    # that nfet's gate contact
    foreach {p popts} [dict get $d prow] {
        if {![dict exists $popts over]} continue
        set n [lindex [dict get $popts over] 0]
        if {[g $n gate] ne "top"} continue
        set pbot [expr {max($pbot, [g $n top] + [gate_reach] + [r poly_s] + [r poly_endcap])}]
    }
    set gr [wuscl::spec template grid]
    set pbot [expr {$gr * ceil($pbot / $gr - 1e-9)}]
    set xr [expr {max($xr, [row $devs [dict get $d prow] $pbot $x0])}]

    # wires, pins and bias stacks
    set labels {}
    set labelled {}
    set ports [wuscl::ports $name]
    set xmax $xr
    foreach stmt [split [dict get $d wires] \n] {
        if {[string trim $stmt] eq ""} continue
        set args [lassign $stmt kind net]
        switch -- $kind {
            pin {
                lassign [lindex $args 0] dev term
                if {$term eq "g"} {
                    lassign [gate_contact $dev] x y
                    set c [expr {[r licon] / 2.0}]
                    set le [pad_half]
                    if {[g $dev pad] eq "v"} { lassign [list $c $le] le c }
                    lappend labels [list $net locali [expr {$x - $le}] [expr {$y - $c}] [expr {$x + $le}] [expr {$y + $c}]]
                    dict set labelled $net 1
                }
            }
            bias {
                if {[lindex $args 0] eq "strap"} {
                    # on the net's met1 strap: a via at its first (left) or last (right) met2 track
                    if {![dict exists $straps $net]} { error "wuscl: bias $net strap: no met1 strap of $net before it" }
                    lassign [bias_on_strap {*}[dict get $straps $net] [lindex $args 1]] tx b0 b1
                } else {
                    lassign [dict get $pads $net] x y
                    lassign [bias_stack $x $y] tx b0 b1
                }
                set bw [expr {[wuscl::spec bias width] / 2.0}]
                lappend labels [list $net metal2 [expr {$tx - $bw}] $b0 [expr {$tx + $bw}] $b1]
                set xmax [expr {max($xmax, $tx + [r via] / 2.0)}]
            }
            join {
                # label the rising part, between the two rows
                lassign [wire $kind $net {*}$args] nd xa xb
                lassign [lindex $args end] pd pt
                set y1 [lindex [contact_span $nd] 1]; set y2 [lindex [contact_span $pd] 0]
                lappend labels [list $net locali $xa $y1 $xb $y2]
                dict set labelled $net 1
                set xmax [expr {max($xmax, $xb + [r li_s] / 2.0)}]
            }
            strap - gates {
                set xs [wire $kind $net {*}$args]
                set xmax [expr {max($xmax, [tcl::mathfunc::max {*}$xs] + [r mcon] / 2.0 + [r m1_enc2] + [r m1_s] / 2.0)}]
                # an internal net not named yet gets a plain label on its first
                # diffusion column (a strap may start at a gate or a pad)
                set col {}
                foreach a $args { if {[llength $a] == 2 && [lindex $a 1] in {d s} && $col eq {}} { set col $a } }
                if {$kind eq "strap" && $col ne {} && ![dict exists $labelled $net]} {
                    lassign $col d1 t1
                    lassign [contact_span $d1] y1 y2
                    set x [tx $d1 $t1]
                    lappend labels [list $net locali [expr {$x - [r li_w] / 2.0}] $y1 [expr {$x + [r li_w] / 2.0}] $y2]
                    dict set labelled $net 1
                }
            }
            bridge {
                wire $kind $net {*}$args
                # an internal net is named by a plain label, so extraction and
                # LVS reports call it by its schematic name
                lassign [lindex $args 0] d1 t1
                lassign [contact_span $d1] y1 y2
                set x [tx $d1 $t1]
                if {![dict exists $labelled $net]} {
                    lappend labels [list $net locali [expr {$x - [r li_w] / 2.0}] $y1 [expr {$x + [r li_w] / 2.0}] $y2]
                    dict set labelled $net 1
                }
            }
            default {
                set p [wire $kind $net {*}$args]
                if {[llength $p] == 2} { dict set pads $net $p }
            }
        }
    }

    # width: whole sites, with half the diffusion spacing to the edge
    set sw [wuscl::spec template site_width]
    set width [expr {$sw * ceil(($xmax + [r diff_s] / 2.0) / $sw - 1e-9)}]
    set cellw $width
    check_edges $name $devs $width
    template $width

    set h [wuscl::spec template height]
    set rw [expr {[wuscl::spec template rail_width] / 2.0}]
    set idx [dict create]
    set i 0
    foreach p $ports { dict set idx $p [incr i] }
    # Body pins cover their wells (a LEF pin is its label's area).  `port make`
    # takes the label under the box, so these large ones go first, each while
    # no other label lies under it.
    lassign [wuscl::spec template pwell_y] w0 w1
    set gr [wuscl::spec template grid]
    set ext [wuscl::spec template nwell_ext]
    mkport VNB pwell $gr $w0 [expr {$width - $gr}] $w1 [dict get $idx VNB] bidirectional ground
    mkport VPB nwell [expr {-$ext}] [wuscl::spec template nwell_y] [expr {$width + $ext}] [expr {$h + $ext}] [dict get $idx VPB] bidirectional power
    mkport VGND metal1 0 [expr {-$rw}] $width $rw [dict get $idx VGND] bidirectional ground
    mkport VPWR metal1 0 [expr {$h - $rw}] $width [expr {$h + $rw}] [dict get $idx VPWR] bidirectional power
    foreach l $labels {
        lassign $l net layer x1 y1 x2 y2
        # a bias net is a port on its met2 pin only: a second port label on its li1
        # (scl_bias's VBN strap, VBP join) would keep the port when the pin is cut off
        if {$net in [wuscl::spec bias pins] && $layer ne "metal2"} continue
        if {![dict exists $idx $net]} {
            box values [u $x1] [u $y1] [u $x2] [u $y2]
            mg label $net FreeSans [u 0.1] 0 0 0 c $layer
            continue
        }
        set cls [wuscl::port_direction $name $net]
        mkport $net $layer $x1 $y1 $x2 $y2 [dict get $idx $net] $cls signal
    }

    # flatten the generator's subcells so the .mag stands alone
    foreach inst [dict keys $geo] {
        mg select cell $inst
        mg flatten -doinplace
    }
    mg select clear
    # the generator wraps each pfet in its own nwell; below the template's
    # nwell edge that would crowd the nfets (diff/tap.9), so the row's edge rules
    set ext [wuscl::spec template nwell_ext]
    paint_erase nwell [expr {-$ext}] [expr {-$ext}] [expr {$width + $ext}] [wuscl::spec template nwell_y]

    set W [u $width]; set H [u $h]
    mg property FIXED_BBOX "0 0 $W $H"
    mg property LEFclass CORE
    mg property LEFsite [wuscl::spec template site]
    mg property LEFsymmetry "X Y"
    # mask hints take their values as separate arguments, in internal units
    mg property MASKHINTS_STDCELL 0 0 $W $H
    # implants edge to edge across the cell, so they meet the neighbours' and the taps'
    lassign [wuscl::spec template nsdm_y] n0 n1
    lassign [wuscl::spec template psdm_y] p0 p1
    mg property MASKHINTS_NSDM 0 [u $n0] $W [u $n1]
    mg property MASKHINTS_PSDM 0 [u $p0] $W [u $p1]
    # the hvtp band along the VPWR edge (spec template hvtp_y says why)
    lassign [wuscl::spec template hvtp_y] h0 h1
    mg property MASKHINTS_HVTP 0 [u $h0] $W [u $h1]
    mg property wuscl_itail [dict get $op itail]
    mg property wuscl_swing [dict get $op swing]
    file mkdir $outdir
    set path [file join $outdir $name.mag]
    # `save PATH` renames the cell to PATH (Magic 8.3 keeps the folder in the name),
    # so a second build of NAME in the session, saving to the same PATH, finds that
    # name taken and Magic asks at the console for another (reading the next typed
    # line).  The cell keeps its name: its folder is set and it is saved there.
    mg cellname filepath $name $outdir
    mg save
    if {![file exists $path]} { error "wuscl: Magic did not write $path" }
    return $path
}

# Drop cell NAME from this Magic session, so a build starts from an empty cell and
# a load reads the file as it is on disk now, not a copy an earlier call left in
# memory.  -noprompt: a cell changed since it was read (views sets port flags and
# puts them back) would otherwise make Magic ask at the console, which reads the
# next line the user typed.  A cell placed in another cell of the session stays
# and is an error: dropping it would change that cell.
proc wuscl::lay::forget {name} {
    if {[cellname list exists $name] eq "0"} return
    set parents [cellname list parents $name]
    if {$parents ne {}} {
        error "wuscl: cell $name is placed in [join $parents {, }] in this Magic session:\
            it is not redrawn under [expr {[llength $parents] > 1 ? "them" : "it"}] (delete\
            [join $parents {, }] first, or use another session)"
    }
    mg cellname delete $name -noprompt
    if {[cellname list exists $name] ne "0"} { error "wuscl: Magic kept cell $name in memory" }
}

# --- extraction --------------------------------------------------------------------

# Extract cell NAME (the .mag at MAG) into build/cells/NAME/: NAME.lvs.spice
# (devices only, for LVS) and NAME.pex.spice (with every parasitic capacitance,
# for simulation and characterization).
proc wuscl::extract {name {mag {}}} {
    if {$mag eq {}} { set mag [viewfile mag $name] }
    if {![file exists $mag]} { error "wuscl: no layout for $name at $mag" }
    set dir [rundir cells $name]
    set here [pwd]
    cd $dir
    try {
        lay::forget [file rootname [file tail $mag]]
        lay::mg load $mag
        lay::mg select top cell
        lay::mg extract path $dir
        lay::mg extract all
        lay::mg ext2spice lvs
        lay::mg ext2spice -o [file join $dir $name.lvs.spice]
        lay::mg ext2spice lvs
        lay::mg ext2spice cthresh [dict get [spec extract style] cthresh]
        lay::mg ext2spice -o [file join $dir $name.pex.spice]
    } finally {
        cd $here
    }
    set out [list [file join $dir $name.lvs.spice] [file join $dir $name.pex.spice]]
    foreach f $out { write_atomic $f [canonical_spice [lay::slurp $f]] }
    return $out
}

# ext2spice writes the same capacitors in an order that changes from run to
# run; sorted by their node pair (each pair in name order) and renumbered, the
# netlist, and every figure simulated from it, is a function of the layout alone.
proc wuscl::canonical_spice {text} {
    set caps {}
    set rest {}
    foreach line [split $text \n] {
        if {[regexp {^C\d+ (\S+) (\S+) (.*)$} $line -> a b v]} {
            lappend caps [list {*}[lsort [list $a $b]] $v]
        } else {
            lappend rest $line
        }
    }
    set caps [lsort -index 1 [lsort -index 0 $caps]]
    set clines {}
    foreach c $caps { lappend clines "C[llength $clines] [join $c { }]" }
    set i [lsearch -glob $rest .ends*]
    return [join [concat [lrange $rest 0 [expr {$i - 1}]] $clines [lrange $rest $i end]] \n]
}

# --- the command ---------------------------------------------------------------------

# wuscl::cell NAME ?-itail I? ?-swing V?
# Build the layout in a run folder, then move it over libs.ref/wuscl/mag/NAME.mag
# in one rename: bad input or a failed build leaves the old .mag untouched.
proc wuscl::cell {name args} {
    kit
    celldef $name
    set o [options $args {itail swing}]
    if {[info commands ::magic::gencell] eq ""} {
        error "wuscl::cell runs inside Magic with the sky130A tech (magic -dnull -noconsole -rcfile .../sky130A.magicrc)"
    }
    set dir [rundir cells $name new]
    file delete -force [file join $dir $name.mag]
    set path [lay::build $name [dict create itail [op_text [dict get $o itail]] swing [op_text [dict get $o swing]]] $dir]
    # Magic stamps the save time; a fixed stamp makes the text a function of the
    # sources alone, so the committed .mag can be compared with a rebuilt one
    set f [open $path]; set text [read $f]; close $f
    regsub {\ntimestamp [0-9]+\n} $text "\ntimestamp 0\n" text
    write_atomic [viewfile mag $name] $text
    return [viewfile mag $name]
}
