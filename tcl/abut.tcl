# abut.tcl -- the abutment sweep: every single-height kit cell beside and across
# both rails from the wuscl cells, in both DRC decks and both GDS assemblies.
#
# The kit's list is read from the kit: every .mag of the hd library whose
# FIXED_BBOX is one row high.  Each kit cell K gets one tile: columns of five
# rows, each row one pair of cells around the column's centre line
#     a = K|S   b = S|K   c = S|S   d = K|K          (S: a wuscl cell)
# so that on each rail of a column four cells meet at one corner.  The columns
# (spec verify abut columns) give, on the VPWR rails and on the VGND rails, every
# pair of pairs holding both cells: K beside S on either side, K directly across
# S, K touching S only at a corner (where hvtp.1/hvtp.2 fire when S's edge band
# is missing), and the checkerboard.  They run with S upright and mirrored
# left-right; the bands stack with odd rows mirrored (MX), as a placer puts
# rows, so S takes all of N, FN, FS and S.  The S slots take the wuscl cells in
# turn, so more wuscl cells fill the same slots: the sweep's size is set by the kit.
#
# Before the sweep the kit is checked by itself: each kit cell between two of
# the kit's taps ("alone", both decks, both assemblies), and each against
# copies of itself beside it and across both rails ("self", KLayout).  What a
# kit cell shows alone is its own and is reported as such, never charged to a
# wuscl cell (matched by rule and place inside the kit cell); such cells' tiles
# go to a chunk of their own.  A kit cell that fails against copies of itself
# (the kit's probe pads, whose met4/met5 reach past their box) cannot sit in
# rows of abutted cells and is left out of the sweep, with the rules it fails.
#
# The bands are split into chunks, each one top cell, each built
#   (a) by Magic from the hierarchy (kit .mag and ours, by reference), checked
#       there by drc(full) and written to GDS by Magic;
#   (b) in KLayout from each cell's own GDS (kit library GDS and ours), as ORFS
#       assembles a design (bin/abut_gds.py);
# and both GDS go through the kit's KLayout deck, two jobs at a time.  Our
# cells' own GDS is the library's GDS view (libs.ref/wuscl/gds, `make gds`).
# A copy of each wuscl cell without its edge band runs through the tiles of a
# subset of the kit cells and must fail in KLayout.
#
# Coordinates are Magic internal units (0.005 um, spec template grid).

namespace eval wuscl {}

# --- the kit, read from its files ---------------------------------------------

# FIXED_BBOX of a .mag in internal units (a file without `magscale 1 2` is in
# lambda = 2 internal units).
proc wuscl::mag_fixed_bbox {path} {
    set text [slurp $path]
    set scale [expr {[regexp {\nmagscale 1 2\n} $text] ? 1 : 2}]
    if {![regexp {\nstring FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> a b c d]} {
        error "wuscl: $path has no FIXED_BBOX"
    }
    return [lmap v [list $a $b $c $d] {expr {$v * $scale}}]
}

proc wuscl::abut_units {um} { return [expr {int(round($um / [spec template grid]))}] }

# The kit's single-height cells: every .mag of the hd library one row high, as
# {name width ...} (width in internal units, sorted by name), and the cells
# left out with the reason.  Returns {cells {...} excluded {...} dir DIR}.
proc wuscl::abut_kit {} {
    set dir [file join [kit] [spec kit hd] mag]
    set h [abut_units [spec template height]]
    set site [abut_units [spec template site_width]]
    set cells {}; set excluded {}
    foreach f [lsort [glob -nocomplain -directory $dir *.mag]] {
        set name [file rootname [file tail $f]]
        lassign [mag_fixed_bbox $f] x1 y1 x2 y2
        set w [expr {$x2 - $x1}]
        if {$x1 != 0 || $y1 != 0} {
            dict set excluded $name "FIXED_BBOX $x1 $y1 $x2 $y2 does not start at the origin"
        } elseif {$y2 != $h} {
            dict set excluded $name "[expr {$y2 * [spec template grid]}] um high, not one row ([spec template height] um)"
        } elseif {$w % $site} {
            dict set excluded $name "width $w is not whole sites"
        } else {
            lappend cells $name $w
        }
    }
    if {$cells eq {}} { error "wuscl: no single-height cell in $dir" }
    return [dict create cells $cells excluded $excluded dir $dir]
}

# The kit's tap and fills with their widths.
proc wuscl::abut_kit_fixed {} {
    set dir [file join [kit] [spec kit hd] mag]
    set tap [spec kit tap]
    lassign [mag_fixed_bbox [file join $dir $tap.mag]] x1 y1 x2 y2
    set fills {}
    foreach f [spec kit fills] {
        lassign [mag_fixed_bbox [file join $dir $f.mag]] a b c d
        lappend fills $f [expr {$c - $a}]
    }
    return [dict create tap $tap tapw [expr {$x2 - $x1}] fills $fills]
}

# --- the plan -----------------------------------------------------------------

# Fill cells covering WIDTH (internal units), widest first; FILLS is {name width ...}.
proc wuscl::abut_fill {width fills} {
    set out {}
    foreach {name w} [lsort -stride 2 -index 1 -integer -decreasing $fills] {
        while {$width >= $w} { lappend out $name $w; incr width -$w }
    }
    if {$width != 0} { error "wuscl: fill cells cannot cover $width units" }
    return $out
}

# The next wuscl cell from NEXTS (a command, abut_plan's rotation) no wider than
# ROOM; the ones skipped keep their order.  An error if none is.
proc wuscl::abut_next_fitting {nexts room} {
    variable _rr
    set n [expr {[llength [lindex $_rr 1]] / 2}]
    for {set i 0} {$i < $n} {incr i} {
        set c [{*}$nexts]
        if {[lindex $c 1] <= $room} { return $c }
    }
    error "wuscl: abut: no wuscl cell fits in $room units beside its pair"
}

# One tile for kit cell K (width KW): COLUMNS side by side, first with S
# upright, then mirrored left-right.  In a column the left cells of the pairs
# end at the centre line and the right ones start there; fill pads the rest.
# Each column starts with a tap in every row; a column wider than PITCH also
# gets a tap beside each pair where there is room (the latch-up reach,
# LU.2/LU.3: a K|K row then takes its taps from the rows beside it, so columns
# never put d at the top or bottom or two d together).  NEXTS is a command
# returning the next wuscl cell {name width}; FIX the kit's tap and fills.
# Returns {width W rows {ITEMS ...}}, ITEMS of one row {cell x side}, x from
# the tile's left edge, side plain|flip.
proc wuscl::abut_tile {k kw columns nexts fix pitch} {
    set tap [dict get $fix tap]; set tapw [dict get $fix tapw]; set fills [dict get $fix fills]
    set nrows [string length [lindex $columns 0]]
    set rows [lrepeat $nrows {}]
    set x0 0
    foreach side {plain flip} {
        foreach col $columns {
            if {[string length $col] != $nrows} { error "wuscl: abut: column $col is not $nrows rows" }
            if {[regexp {^d|d$|dd} $col]} { error "wuscl: abut: column $col has d at an end or twice in a row" }
            # each row's pair {{cell width side} {cell width side}} and the widest each side
            set pairs {}
            set ml 0; set mr 0
            foreach t [split $col {}] {
                if {$t ni {a b c d}} { error "wuscl: abut: unknown pair '$t' in column $col" }
                # a pair is two cells that can meet in a block's row: together no wider
                # than the room between two of its taps (pitch - tap); a wuscl cell that
                # would make it wider (scl_bias, 14.72 um, beside a kit cell over 12.8 um
                # or itself) gives its turn to the next that fits
                set pair {}
                set other [expr {$t eq "a" ? $kw : 0}]
                foreach pos {left right} {
                    if {$t eq "d" || ($t eq "a" && $pos eq "left") || ($t eq "b" && $pos eq "right")} {
                        lappend pair [list $k $kw plain]
                    } else {
                        set room [expr {$pitch - $tapw - ($t eq "b" ? $kw : $other)}]
                        lassign [abut_next_fitting $nexts $room] sn sw
                        lappend pair [list $sn $sw $side]
                        set other $sw
                    }
                }
                set ml [expr {max($ml, [lindex $pair 0 1])}]
                set mr [expr {max($mr, [lindex $pair 1 1])}]
                lappend pairs $pair
            }
            set w [expr {$tapw + $ml + $mr}]
            set flank [expr {$w > $pitch}]
            set c [expr {$x0 + $tapw + $ml}]
            set r 0
            foreach pair $pairs {
                lassign $pair L R
                set items [list [list $tap $x0 plain]]
                set x [expr {$x0 + $tapw}]
                set gap [expr {$c - [lindex $L 1] - $x}]
                set ft [expr {$flank && $gap >= $tapw}]
                foreach {f fw} [abut_fill [expr {$gap - ($ft ? $tapw : 0)}] $fills] {
                    lappend items [list $f $x plain]; incr x $fw
                }
                if {$ft} { lappend items [list $tap $x plain]; incr x $tapw }
                lappend items [list [lindex $L 0] $x [lindex $L 2]]; incr x [lindex $L 1]
                lappend items [list [lindex $R 0] $x [lindex $R 2]]; incr x [lindex $R 1]
                set gap [expr {$x0 + $w - $x}]
                if {$flank && $gap >= $tapw} { lappend items [list $tap $x plain]; incr x $tapw; incr gap -$tapw }
                foreach {f fw} [abut_fill $gap $fills] { lappend items [list $f $x plain]; incr x $fw }
                lset rows $r [concat [lindex $rows $r] $items]
                incr r
            }
            incr x0 $w
        }
    }
    return [dict create width $x0 rows $rows]
}

# The sweep's placement.  KITS {name width ...} (abut_kit), SCELLS {name width
# ...} the wuscl cells.  Tiles of consecutive kit cells fill bands up to band_sites
# sites; bands stack, odd rows mirrored (MX); with an odd number of rows per
# band, the next band has VPWR and VGND the other way round.  Consecutive bands
# form `chunks` chunks of about equal area.  OPTS overrides spec verify abut.
# Returns a dict:
#   chunks {NAME {width W height H places {{cell x y orient} ...} tiles {{K x0 y0 x1 y1} ...}} ...}
#   sizes  {kit N tiles N instances N scells N chunks N bands N}
proc wuscl::abut_plan {kits scells {opts {}}} {
    set o [dict merge [spec verify abut] $opts]
    set fix [abut_kit_fixed]
    set tap [dict get $fix tap]; set tapw [dict get $fix tapw]
    set h [abut_units [spec template height]]
    set site [abut_units [spec template site_width]]
    set bandw [expr {[dict get $o band_sites] * $site}]
    set pitch [expr {[abut_units [dict get $o tap_pitch]] / $site * $site}]
    set nrows [string length [lindex [dict get $o columns] 0]]
    # the wuscl cells in turn
    variable _rr [list 0 $scells]
    set nexts {apply {{} {
        upvar #0 wuscl::_rr rr
        lassign $rr i list
        set n [expr {[llength $list] / 2}]
        set c [lrange $list [expr {2 * ($i % $n)}] [expr {2 * ($i % $n) + 1}]]
        set rr [list [expr {$i + 1}] $list]
        return $c
    }}}
    # tiles in kit order, then bands
    set bands {}; set band {}; set bw 0
    foreach {k kw} $kits {
        set t [abut_tile $k $kw [dict get $o columns] $nexts $fix $pitch]
        dict set t kit $k
        if {$band ne {} && $bw + [dict get $t width] > $bandw} {
            lappend bands [list $bw $band]; set band {}; set bw 0
        }
        lappend band $t; incr bw [dict get $t width]
    }
    if {$band ne {}} { lappend bands [list $bw $band] }
    # chunks of consecutive bands, about equal area
    set total 0
    foreach b $bands { incr total [lindex $b 0] }
    set nchunks [expr {min([dict get $o chunks], [llength $bands])}]
    set groups {}; set g {}; set acc 0
    foreach b $bands {
        lappend g $b; incr acc [lindex $b 0]
        if {[llength $groups] < $nchunks - 1 && $acc >= $total * ([llength $groups] + 1) / double($nchunks)} {
            lappend groups $g; set g {}
        }
    }
    if {$g ne {}} { lappend groups $g }
    set chunks {}; set ntiles 0; set ninst 0
    set orient {0 {plain N flip FN} 1 {plain FS flip S}}
    set ci 0
    foreach g $groups {
        set places {}; set tiles {}; set width 0; set row 0
        foreach b $g {
            lassign $b bw ts
            set x0 0
            foreach t $ts {
                set r 0
                foreach items [dict get $t rows] {
                    set y [expr {($row + $r) * $h}]
                    set par [expr {($row + $r) % 2}]
                    foreach it $items {
                        lassign $it cell x side
                        lappend places [list $cell [expr {$x0 + $x}] $y [dict get $orient $par $side]]
                    }
                    incr r
                }
                lappend tiles [list [dict get $t kit] $x0 [expr {$row * $h}] \
                    [expr {$x0 + [dict get $t width]}] [expr {($row + $nrows) * $h}]]
                incr x0 [dict get $t width]
            }
            # the rows end with a tap, as every row of the kit's does
            for {set r 0} {$r < $nrows} {incr r} {
                set par [expr {($row + $r) % 2}]
                lappend places [list $tap $x0 [expr {($row + $r) * $h}] [dict get $orient $par plain]]
            }
            set width [expr {max($width, $x0 + $tapw)}]
            incr row $nrows
        }
        set name [expr {[dict exists $o prefix] ? [dict get $o prefix] : "abut_"}][format %02d $ci]
        dict set chunks $name [dict create width $width height [expr {$row * $h}] places $places tiles $tiles]
        incr ntiles [llength $tiles]; incr ninst [llength $places]
        incr ci
    }
    return [dict create chunks $chunks \
        sizes [dict create kit [expr {[llength $kits] / 2}] tiles $ntiles instances $ninst \
                   scells [expr {[llength $scells] / 2}] chunks [dict size $chunks] bands [llength $bands]]]
}

# The kit's own checks: ALONE each kit cell between two taps, one per row with
# an empty row between; SELF each in three stacked rows (upright, mirrored,
# upright) of K|K between taps, an empty row between groups.  Same chunk dict
# as abut_plan (one chunk each; a tile per kit cell).
proc wuscl::abut_kit_plans {kits} {
    set fix [abut_kit_fixed]
    set tap [dict get $fix tap]; set tapw [dict get $fix tapw]
    set h [abut_units [spec template height]]
    set out {}
    foreach {name nrows copies} {kit_alone 1 1 kit_self 3 2} {
        set places {}; set tiles {}; set row 0; set width 0
        foreach {k kw} $kits {
            for {set r 0} {$r < $nrows} {incr r} {
                set y [expr {($row + $r) * $h}]
                set o [expr {($row + $r) % 2 ? "FS" : "N"}]
                lappend places [list $tap 0 $y $o]
                set x $tapw
                for {set i 0} {$i < $copies} {incr i} { lappend places [list $k $x $y $o]; incr x $kw }
                lappend places [list $tap $x $y $o]
            }
            set w [expr {2 * $tapw + $copies * $kw}]
            lappend tiles [list $k 0 [expr {$row * $h}] $w [expr {($row + $nrows) * $h}]]
            set width [expr {max($width, $w)}]
            incr row [expr {$nrows + 1}]
        }
        dict set out $name [dict create width $width height [expr {$row * $h}] places $places tiles $tiles]
    }
    return $out
}

# --- what the plan holds (read back from the placements, not from the planner) --

# The corners where a wuscl cell S meets the kit cell K of its tile, from the
# placements of one chunk.  At each corner of each S where both rows have a
# cell boundary (four cells meet), the two rows' pairs are coded a = K|S,
# b = S|K, c = S|S, d = K|K (a corner with any other cell is not counted); a
# corner is the same DRC case upside down, so its kind is RAIL:PQ-SIDE with
# P <= Q, RAIL vpwr|vgnd the rail at the corner, SIDE plain|flip the S seen
# (plain: as its row has it).  TILES {{K x0 y0 x1 y1} ...}; SNAMES the wuscl
# cells; WIDTHS {cell width ...}.  Returns {K {kind count ...} ...}.
proc wuscl::abut_contacts {places tiles snames widths} {
    set h [abut_units [spec template height]]
    set byleft {}; set byright {}
    foreach p $places {
        lassign $p cell x y o
        set r [expr {$y / $h}]
        dict set byleft $r $x $cell
        dict set byright $r [expr {$x + [dict get $widths $cell]}] $cell
    }
    set codes_of {KS a SK b SS c KK d}
    set out {}; set seen {}
    foreach p $places {
        lassign $p cell x y o
        if {$cell ni $snames} continue
        set k {}
        foreach t $tiles {
            lassign $t tk x0 y0 x1 y1
            if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} { set k $tk; break }
        }
        set r [expr {$y / $h}]
        foreach xc [list $x [expr {$x + [dict get $widths $cell]}]] {
            foreach rr [list [expr {$r - 1}] $r] {
                # the corner between rows rr and rr+1 at xc
                if {[dict exists $seen $rr,$xc]} continue
                dict set seen $rr,$xc 1
                set codes {}
                foreach q [list $rr [expr {$rr + 1}]] {
                    if {![dict exists $byright $q $xc] || ![dict exists $byleft $q $xc]} break
                    set lr [lmap c [list [dict get $byright $q $xc] [dict get $byleft $q $xc]] {
                        expr {$c eq $k ? "K" : $c in $snames ? "S" : "-"}
                    }]
                    if {![dict exists $codes_of [join $lr {}]]} break
                    lappend codes [dict get $codes_of [join $lr {}]]
                }
                if {[llength $codes] != 2} continue
                # the rail at the top of row rr: VPWR if rr is upright (even), VGND if mirrored
                set rail [expr {$rr % 2 ? "vgnd" : "vpwr"}]
                set side [expr {$o in {N FS} ? "plain" : "flip"}]
                abut_count out [list $k $rail:[join [lsort $codes] {}]-$side] 1
            }
        }
    }
    return $out
}

# Add N to the count at KEYS of the nested dict in VAR.
proc wuscl::abut_count {var keys n} {
    upvar 1 $var d
    if {![info exists d]} { set d {} }
    if {[dict exists $d {*}$keys]} { incr n [dict get $d {*}$keys] }
    dict set d {*}$keys $n
}

# The kinds a kit cell must meet (see abut_contacts): on each rail, with S
# upright and mirrored, every pair of pairs that holds both cells.
proc wuscl::abut_kinds {} {
    set kinds {}
    foreach side {plain flip} {
        foreach rail {vpwr vgnd} {
            foreach p {a b c d} {
                foreach q {a b c d} {
                    if {$q < $p || "$p$q" in {cc dd}} continue
                    lappend kinds $rail:$p$q-$side
                }
            }
        }
    }
    return $kinds
}

# --- files of a chunk ------------------------------------------------------------

# The placements as text, one instance a line: cell x y orient w h (internal
# units; w h the cell's FIXED_BBOX, which starts at its origin).
proc wuscl::abut_write_places {path places widths} {
    set h [abut_units [spec template height]]
    set t ""
    foreach p $places { append t "[join $p { }] [dict get $widths [lindex $p 0]] $h\n" }
    write_atomic $path $t
}

# The chunk as a Magic cell, written as text into DIR/TOP.mag: every instance a
# `use` of the cell in the folder PATHS {cell folder ...} gives, by reference.
# (Placing 20 000 instances with getcell takes minutes: Magic looks for a free
# instance name by a linear search.)  Each use's box is the cell's FIXED_BBOX;
# Magic replaces it with the cell's own bounding box when it reads the cell.
proc wuscl::abut_write_mag {dir top places widths paths} {
    set h [abut_units [spec template height]]
    set t "magic\ntech [spec kit name]\nmagscale 1 2\ntimestamp 0\n"
    set i 0
    foreach p $places {
        lassign $p cell x y o
        set w [dict get $widths $cell]
        switch $o {
            N  { set tr "1 0 $x 0 1 $y" }
            FN { set tr "-1 0 [expr {$x + $w}] 0 1 $y" }
            FS { set tr "1 0 $x 0 -1 [expr {$y + $h}]" }
            S  { set tr "-1 0 [expr {$x + $w}] 0 -1 [expr {$y + $h}]" }
            default { error "wuscl: unknown orientation $o" }
        }
        append t "use $cell u$i [dict get $paths $cell]\ntimestamp 0\ntransform $tr\nbox 0 0 $w $h\n"
        incr i
    }
    append t "<< end >>\n"
    write_atomic [file join $dir $top.mag] $t
}

# --- Magic side -------------------------------------------------------------------

# Load chunk TOP (TOP.mag in the current folder), check it with Magic's DRC in
# the spec's style (m_drc) and write its GDS (assembly a).  First the session
# proves its style on the untapped-well probe PROBE (m_drc_full_only_probe: a
# style that slipped stops the chunk here); the chunk's own check reads the
# style back again.  Writes TOP.gds, TOP.magic.tsv, one line per error
# rectangle: rule, x1 y1 x2 y2 (internal units, top coordinates), and
# TOP.magic_style.tsv: the style read back on the chunk, the probe's errors by
# rule.
proc wuscl::m_abut_chunk {top probe} {
    set p [m_drc_full_only_probe $probe]
    magic::load $top -silent
    if {[m_self] ne $top} { error "wuscl: Magic could not load $top.mag" }
    # the error rectangles only when there are any (m_drc if_any)
    set d [m_drc if_any]
    set rows {}
    foreach {text rects} [dict get $d why] {
        foreach r $rects { lappend rows [list $text {*}$r] }
    }
    tsv_write $top.magic.tsv {rule x1 y1 x2 y2} $rows
    tsv_write $top.magic_style.tsv {style probe} [list [list [dict get $d style] [dict get $p rules]]]
    m_gds_write_hier $top.gds
}

# --- GDS of our cells ---------------------------------------------------------------

# Each wuscl cell's own GDS, as {name {file cell} ...}: the library's GDS view
# (`make gds`), one self-contained cell per wuscl cell.
proc wuscl::abut_cell_gds {names} {
    set view [gds_view]
    if {![file exists $view]} { error "wuscl: no GDS view $view (make gds)" }
    set out {}
    foreach name $names { lappend out $name [list $view $name] }
    return $out
}

# The damaged copy COPY of wuscl cell NAME without its edge band: its .mag
# without the mask hints band_hints (DIR/COPY.mag), and its own GDS (GDS =
# {file cell}) without the layers band_layers (DIR/COPY.gds, bin/abut_gds.py).
# Generic: however the band is drawn, the copy has no hvtp at all (the loads
# are pfet_01v8, so the band is the cell's only hvtp).  Returns {file cell}.
proc wuscl::abut_strip_band {name gds copy dir} {
    variable root
    set hints [dict get [spec verify abut] band_hints]
    set keep {}; set nh 0
    foreach line [split [slurp [layout_of $name]] \n] {
        if {[regexp {^string (\S+)} $line -> key] && $key in $hints} { incr nh; continue }
        lappend keep $line
    }
    write_atomic [file join $dir $copy.mag] [join $keep \n]
    lassign $gds file cell
    set log [file join $dir $copy.strip.log]
    set cmd [list klayout -b -r [file join $root bin abut_gds.py] -rd mode=strip \
        -rd src=$file -rd cell=$cell -rd copy=$copy -rd out=[file join $dir $copy.gds] \
        -rd layers=[join [abut_layers [dict get [spec verify abut] band_layers]] ,]]
    if {[catch {exec {*}$cmd >& $log}] || ![regexp {strip: (\d+) shapes removed} [slurp $log] -> ns]} {
        error "wuscl: stripping the band failed: [slurp $log]"
    }
    # what was taken away, so a copy that lost nothing shows (tests/15)
    write_atomic [file join $dir $copy.strip.tsv] "hints\tshapes\n$nh\t$ns\n"
    return [list [file join $dir $copy.gds] $copy]
}

# Layer names of the kit's KLayout layer properties -> {layer/datatype ...}.
proc wuscl::abut_layers {names} {
    set lyp [slurp [file join [kit] libs.tech klayout tech [spec kit name].lyp]]
    set out {}
    foreach n $names {
        if {![regexp "<name>\\s*[string map {. \\.} $n]\\s*-\\s*(\\d+)/(\\d+)\\s*</name>" $lyp -> l d]} {
            error "wuscl: layer $n is not in the kit's layer properties"
        }
        lappend out $l/$d
    }
    return $out
}

# --- errors, and whose they are ---------------------------------------------------

# Every error of one chunk as {rule cell x1 y1 x2 y2}: the rectangle (internal
# units) in the coordinates of CELL, the chunk's top or the cell the deck
# reported it in (KLayout's deep mode reports an error inside a cell that is
# the same in every placement of it in that cell).
proc wuscl::abut_errors {dir top deck asm} {
    set grid [spec template grid]
    set out {}
    if {$deck eq "magic"} {
        foreach r [tsv_read [file join $dir $top.magic.tsv]] {
            lappend out [list [dict get $r rule] $top [dict get $r x1] [dict get $r y1] [dict get $r x2] [dict get $r y2]]
        }
        return $out
    }
    # a report not whole is an error naming it (read_lyrdb), never no errors
    foreach it [dict get [read_lyrdb [file join $dir $top.$asm.lyrdb]] items] {
        lassign $it rule cell values
        set value [lindex $values 0]
        set xs {}; set ys {}
        foreach {- x y} [regexp -all -inline {(-?[0-9.eE+-]+),(-?[0-9.eE+-]+)} $value] {
            lappend xs [expr {round($x / $grid)}]; lappend ys [expr {round($y / $grid)}]
        }
        if {$xs eq {}} { set xs 0; set ys 0 }
        lappend out [list $rule $cell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                         [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    return $out
}

# An error in a chunk's top coordinates, moved into the kit cell instance that
# holds its centre: {cell rect} in the cell's own coordinates, or {} when no
# kit cell holds it.  INDEX from abut_index.
proc wuscl::abut_locate {index x1 y1 x2 y2 kitcells} {
    set h [abut_units [spec template height]]
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    set r [expr {int(floor($cy / $h))}]
    if {![dict exists $index $r]} { return {} }
    foreach p [dict get $index $r] {
        lassign $p cell x y o w
        if {$cx < $x || $cx > $x + $w} continue
        if {$cell ni $kitcells} { return {} }
        set fx [expr {$o in {FN S}}]; set fy [expr {$o in {FS S}}]
        set a [expr {$fx ? $x + $w - $x2 : $x1 - $x}]; set b [expr {$fx ? $x + $w - $x1 : $x2 - $x}]
        set c [expr {$fy ? $y + $h - $y2 : $y1 - $y}]; set d [expr {$fy ? $y + $h - $y1 : $y2 - $y}]
        return [list $cell [list $a $c $b $d]]
    }
    return {}
}
proc wuscl::abut_index {places widths} {
    set h [abut_units [spec template height]]
    set index {}
    foreach p $places {
        lassign $p cell x y o
        dict lappend index [expr {$y / $h}] [list $cell $x $y $o [dict get $widths $cell]]
    }
    return $index
}

# The kit's own errors from the kit-alone chunk, per deck and assembly:
# {DECK/ASM {cell {rule {x1 y1 x2 y2} ...} ...}} in each kit cell's coordinates
# (the box around all its errors of that rule).
proc wuscl::abut_own {dir top chunk widths kitcells decks} {
    set index [abut_index [dict get $chunk places] $widths]
    set own {}
    foreach {deck asm} $decks {
        foreach e [abut_errors $dir $top $deck $asm] {
            lassign $e rule cell x1 y1 x2 y2
            if {$cell in $kitcells} {
                set loc [list $cell [list $x1 $y1 $x2 $y2]]
            } else {
                set loc [abut_locate $index $x1 $y1 $x2 $y2 $kitcells]
            }
            if {$loc eq {}} continue
            lassign $loc c box
            if {[dict exists $own $deck/$asm $c $rule]} {
                lassign [dict get $own $deck/$asm $c $rule] a b cc d
                lassign $box e f g hh
                set box [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($cc, $g)}] [expr {max($d, $hh)}]]
            }
            dict set own $deck/$asm $c $rule $box
        }
    }
    return $own
}

# The errors of one chunk, split: the kit's own (inside a kit cell, and inside
# the box of that cell's own errors of the same rule in OWN) and the rest.
# Returns {count N rules {rule {n tiles} ...} kits {K n ...} own {cell {rule n ...} ...}}:
# count the rest, rules their number and in how many kit cells' tiles, kits by tile.
proc wuscl::abut_judge {errors chunk widths kitcells own} {
    set index [abut_index [dict get $chunk places] $widths]
    set n 0; set byrule {}; set kits {}; set mine {}
    foreach e $errors {
        lassign $e rule cell x1 y1 x2 y2
        set loc [expr {$cell in $kitcells ? [list $cell [list $x1 $y1 $x2 $y2]] \
                           : [abut_locate $index $x1 $y1 $x2 $y2 $kitcells]}]
        if {$loc ne {}} {
            lassign $loc c box
            if {[dict exists $own $c $rule]} {
                lassign [dict get $own $c $rule] a b cc d
                lassign $box e f g hh
                if {$e >= $a && $f >= $b && $g <= $cc && $hh <= $d} {
                    abut_count mine [list $c $rule] 1
                    continue
                }
            }
        }
        incr n
        # the tile that holds it; past the last tile of a band: the row ends' taps
        set k [expr {$cell in $kitcells ? $cell : "(row ends)"}]
        if {$cell ni $kitcells} {
            foreach t [dict get $chunk tiles] {
                lassign $t tk tx0 ty0 tx1 ty1
                if {$x1 >= $tx0 && $x1 <= $tx1 && $y1 >= $ty0 && $y1 <= $ty1} { set k $tk; break }
            }
        }
        dict incr kits $k
        abut_count byrule [list $rule $k] 1
    }
    # per rule: errors, and in how many kit cells' tiles
    set rules {}
    dict for {rule ks} $byrule {
        dict set rules $rule [list [tcl::mathop::+ {*}[dict values $ks]] [dict size $ks]]
    }
    return [dict create count $n rules $rules kits $kits own $mine]
}

# --- running ---------------------------------------------------------------------------

# The Magic job (a command for run_jobs) that checks and writes chunk TOP in DIR.
# PROBE: the untapped-well probe's .mag (full_only_probe_mag).
proc wuscl::abut_magic_job {dir top probe} {
    variable root
    set script [file join $dir $top.magic.tcl]
    write_atomic $script [join [list \
        "lappend ::auto_path [list [file join $root tcl]]" \
        "package require wuscl" \
        "cd [list $dir]" \
        "if {\[catch {wuscl::m_no_file_locks; wuscl::m_abut_chunk [list $top] [list $probe]} e\]} { puts stderr \"WUSCL-ERROR: \$e\\n\$::errorInfo\"; exit 1 }" \
        "exit 0"] \n]\n
    return [list magic -dnull -noconsole -rcfile [kitfile magicrc] $script]
}

# Check chunks.  RUNS: {{dir DIR chunks {TOP chunk ...} decks {magic/a klayout/a
# klayout/b ...}} ...}; the chunks' .places and .mag are written already.  GDS:
# every cell GDS file assembly b reads; PROBE: the untapped-well probe each Magic
# job checks first (full_only_probe_mag).  One queue, `jobs` at a time: Magic
# (drc(full), then it writes assembly a) and KLayout's assembly b for each
# chunk; the deck on a chunk's GDS once that GDS exists.  Returns {phase
# seconds ...}: each kind's summed run time and the wall time.
proc wuscl::abut_check {runs gds probe} {
    variable root
    set jobs {}
    foreach run $runs {
        set dir [dict get $run dir]
        set decks [dict get $run decks]
        dict for {top c} [dict get $run chunks] {
            set size [llength [dict get $c places]]
            # Magic writes assembly a, so it runs whenever a is checked
            if {[lsearch -glob $decks */a] >= 0} {
                lappend jobs [dict create id $dir/$top/magic kind magic deps {} size $size \
                    cmd [abut_magic_job $dir $top $probe] log [file join $dir $top.magic.log]]
            }
            if {"klayout/b" in $decks} {
                lappend jobs [dict create id $dir/$top/assemble kind assemble deps {} size $size \
                    cmd [list klayout -b -r [file join $root bin abut_gds.py] -rd mode=assemble \
                        -rd places=[file join $dir $top.places] -rd gds=[join $gds ,] \
                        -rd top=$top -rd grid=[spec template grid] -rd out=[file join $dir $top.b.gds]] \
                    log [file join $dir $top.assemble.log]]
            }
            foreach asm {a b} {
                if {"klayout/$asm" ni $decks} continue
                set gdsfile [file join $dir [expr {$asm eq "a" ? "$top.gds" : "$top.b.gds"}]]
                lappend jobs [dict create id $dir/$top/klayout/$asm kind klayout size $size \
                    deps [list $dir/$top/[expr {$asm eq "a" ? "magic" : "assemble"}]] \
                    cmd [klayout_drc_cmd $gdsfile $top [file join $dir $top.$asm.lyrdb]] \
                    log [file join $dir $top.$asm.klayout.log]]
            }
        }
    }
    # the longest first (Magic, then the deck; the larger chunk first), so no
    # long job is left to run alone at the end
    set jobs [lsort -command {apply {{a b} {
        set o {magic 0 assemble 1 klayout 2}
        set d [expr {[dict get $o [dict get $a kind]] - [dict get $o [dict get $b kind]]}]
        if {$d != 0} { return $d }
        return [expr {[dict get $b size] - [dict get $a size]}]
    }}} $jobs]
    set t0 [clock milliseconds]
    set took [abut_queue $jobs [dict get [spec verify abut] jobs]]
    set times {}
    foreach kind {magic assemble klayout} { dict set times $kind 0.0 }
    dict for {id t} $took {
        foreach j $jobs {
            if {[dict get $j id] eq $id} { dict set times [dict get $j kind] [expr {[dict get $times [dict get $j kind]] + $t}] }
        }
    }
    dict set times wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $times
}

# Run JOBS (dicts: id cmd log deps), at most N at a time, a job once every job
# it depends on has ended, the first ready in list order.  Any job failing is
# an error naming its log.  Returns {id seconds ...}.
proc wuscl::abut_queue {jobs n} {
    variable _q
    set _q [dict create running 0 ended {} rc {} start {} took {}]
    set todo $jobs
    while {$todo ne {} || [dict get $_q running] > 0} {
        set next {}
        foreach j $todo {
            if {[dict get $_q running] >= $n} { lappend next $j; continue }
            set ready 1
            foreach d [dict get $j deps] { if {![dict exists $_q ended $d]} { set ready 0 } }
            if {!$ready} { lappend next $j; continue }
            set ch [open |[list {*}[dict get $j cmd] </dev/null 2>@1] r]
            fconfigure $ch -blocking 0
            set lf [open [dict get $j log] w]
            dict set _q start [dict get $j id] [clock milliseconds]
            fileevent $ch readable [list wuscl::_abut_ended $ch $lf [dict get $j id]]
            dict incr _q running
        }
        set todo $next
        if {[dict get $_q running] == 0} {
            if {$todo eq {}} break
            error "wuscl: abut: jobs wait for jobs that never run: [lmap j $todo {dict get $j id}]"
        }
        vwait wuscl::_q
        dict for {id rc} [dict get $_q rc] {
            if {$rc} {
                foreach j $jobs { if {[dict get $j id] eq $id} { error "wuscl: abut: [dict get $j kind] failed, see [dict get $j log]" } }
            }
        }
    }
    return [dict get $_q took]
}
proc wuscl::_abut_ended {ch lf id} {
    variable _q
    puts -nonewline $lf [read $ch]
    if {![eof $ch]} return
    close $lf
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    set d $_q
    dict incr d running -1
    dict set d ended $id 1
    dict set d rc $id $rc
    dict set d took $id [expr {([clock milliseconds] - [dict get $d start $id]) / 1000.0}]
    set _q $d
}

# The sections of the deck a KLayout run says it ran (proof that the switches took).
proc wuscl::abut_sections {log} {
    return [lsort -unique [regexp -all -inline -line {^[A-Z-]+(?= section$)} [slurp $log]]]
}

# Write the chunks of PLAN (abut_plan) into DIR: .places and .mag.
proc wuscl::abut_write_chunks {dir chunks widths paths} {
    file mkdir $dir
    dict for {top c} $chunks {
        abut_write_places [file join $dir $top.places] [dict get $c places] $widths
        abut_write_mag $dir $top [dict get $c places] $widths $paths
    }
}

# --- the gate --------------------------------------------------------------------------

# Everything the sweep places, for the wuscl cells NAMES: {names kits kitcells
# excluded kitdir widths paths scells dir}.
proc wuscl::abut_context {names} {
    set kit [abut_kit]
    set fix [abut_kit_fixed]
    set widths [dict get $kit cells]
    dict set widths [dict get $fix tap] [dict get $fix tapw]
    dict for {f w} [dict get $fix fills] { dict set widths $f $w }
    set paths {}
    dict for {c w} $widths { dict set paths $c [dict get $kit dir] }
    set scells {}
    foreach n $names {
        lassign [mag_fixed_bbox [layout_of $n]] x1 y1 x2 y2
        lappend scells $n [expr {$x2 - $x1}]
        dict set widths $n [expr {$x2 - $x1}]
        dict set paths $n [file dirname [file normalize [layout_of $n]]]
    }
    return [dict create names $names kits [dict get $kit cells] kitcells [dict keys [dict get $kit cells]] \
        excluded [dict get $kit excluded] kitdir [dict get $kit dir] widths $widths paths $paths \
        scells $scells dir [verifydir abut]]
}

# The kit's own errors, from the kit-alone chunk (every deck and assembly):
# {DECK/ASM {cell {rule box} ...}} (abut_own).
proc wuscl::abut_kit_own {ctx} {
    set kplans [abut_kit_plans [dict get $ctx kits]]
    return [abut_own [file join [dict get $ctx dir] kit] kit_alone [dict get $kplans kit_alone] \
        [dict get $ctx widths] [dict get $ctx kitcells] {magic a klayout a klayout b}]
}

# The kit cells that fail against copies of themselves, from the kit-self chunk
# (KLayout, b): {cell {rule n ...} ...}.  An error inside a kit cell's own
# context is its own (it shows alone too) and does not count here.
proc wuscl::abut_kit_self {ctx} {
    set kplans [abut_kit_plans [dict get $ctx kits]]
    set kitcells [dict get $ctx kitcells]
    set self {}
    foreach e [abut_errors [file join [dict get $ctx dir] kit] kit_self klayout b] {
        lassign $e rule cell x1 y1
        if {$cell in $kitcells} continue
        foreach t [dict get $kplans kit_self tiles] {
            lassign $t k tx0 ty0 tx1 ty1
            if {$y1 >= $ty0 && $y1 <= $ty1} { abut_count self [list $k $rule] 1; break }
        }
    }
    return $self
}

# The sweeps' plans: the full sweep over the kit cells that abut copies of
# themselves, those with errors of their own in a chunk apart (Magic then
# lists errors only there and in a failing chunk: listing is slow), and the
# band-stripped copies over every negative_stride-th of them.  OWN, SELF: the
# kit's checks (abut_kit_own, abut_kit_self).
proc wuscl::abut_plans {ctx own self} {
    set owners {}
    dict for {da cells} $own { foreach c [dict keys $cells] { dict set owners $c 1 } }
    set kits {}; set owned {}; set all {}
    foreach {k w} [dict get $ctx kits] {
        if {[dict exists $self $k]} continue
        lappend all $k $w
        if {[dict exists $owners $k]} { lappend owned $k $w } else { lappend kits $k $w }
    }
    set subset {}; set i 0
    foreach {k w} $all {
        if {$i % [dict get [spec verify abut] negative_stride] == 0} { lappend subset $k $w }
        incr i
    }
    set ncopy {}
    foreach {n w} [dict get $ctx scells] { lappend ncopy ${n}__noband $w }
    set full [abut_plan $kits [dict get $ctx scells] [dict create prefix abut_]]
    if {$owned ne {}} {
        set p [abut_plan $owned [dict get $ctx scells] [dict create chunks 1 prefix abut_own_]]
        dict set full chunks [dict merge [dict get $full chunks] [dict get $p chunks]]
        dict for {k v} [dict get $p sizes] {
            if {$k ne "scells"} { dict set full sizes $k [expr {[dict get $full sizes $k] + $v}] }
        }
    }
    return [dict create full $full noband [abut_plan $subset $ncopy [dict create chunks 1 prefix noband_]]]
}

# CPU seconds this process and every child it has waited for have used
# (/proc/self/stat: utime stime cutime cstime): what the step asks of its cores,
# whatever else the machine runs beside it.
proc wuscl::abut_cpu {} {
    set f [open /proc/self/stat]; set stat [read $f]; close $f
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# The whole gate for the wuscl cells NAMES (all by default): the kit's own
# checks, the full sweep, and the subset sweep with each cell's band stripped.
# Writes build/verify/abut/ (see abut_report).  Returns the rows of results.tsv.
proc wuscl::verify_abut {{names {}}} {
    set t_all [clock milliseconds]
    if {$names eq {}} { set names [cellnames] }
    set ctx [abut_context $names]
    set dir [dict get $ctx dir]
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    set probe [full_only_probe_mag [file join $dir wuscl_full_only_probe.mag]]
    set widths [dict get $ctx widths]; set paths [dict get $ctx paths]
    set sgds [abut_cell_gds $names]
    set gds [list [file join [kit] [spec kit hd] gds [file tail [spec kit hd]].gds]]
    foreach {n g} $sgds { lappend gds [lindex $g 0] }
    set all {magic/a klayout/a klayout/b}
    set times {}

    # the kit by itself: each cell alone (every deck and assembly: what is its
    # own) and against copies of itself (KLayout, b: the sweep leaves out who fails it)
    set kdir [file join $dir kit]
    set kplans [abut_kit_plans [dict get $ctx kits]]
    abut_write_chunks $kdir $kplans $widths $paths
    dict for {k v} [abut_check [list \
        [dict create dir $kdir chunks [dict create kit_self [dict get $kplans kit_self]] decks {klayout/b}] \
        [dict create dir $kdir chunks [dict create kit_alone [dict get $kplans kit_alone]] decks $all]] $gds $probe] {
        dict set times kit $k $v
    }

    # the sweeps
    set plans [abut_plans $ctx [abut_kit_own $ctx] [abut_kit_self $ctx]]
    set neg [file join $dir noband]; file mkdir $neg
    foreach {n g} $sgds {
        lappend gds [lindex [abut_strip_band $n $g ${n}__noband $neg] 0]
        dict set widths ${n}__noband [dict get $widths $n]
        dict set paths ${n}__noband $neg
    }
    abut_write_chunks [file join $dir full] [dict get $plans full chunks] $widths $paths
    abut_write_chunks $neg [dict get $plans noband chunks] $widths $paths
    dict for {k v} [abut_check [list \
        [dict create dir [file join $dir full] chunks [dict get $plans full chunks] decks $all] \
        [dict create dir $neg chunks [dict get $plans noband chunks] decks $all]] $gds $probe] {
        dict set times sweep $k $v
    }
    dict set times all total [expr {([clock milliseconds] - $t_all) / 1000.0}]
    dict set times all cpu [abut_cpu]
    return [abut_report $ctx $times]
}

# The gate's results, read from the tools' outputs in build/verify/abut/ (the
# plans are computed again: they depend only on the kit, the cells and the
# spec).  Writes kit.tsv (the kit's list: swept or left out and why, each
# cell's own errors), sizes.tsv, coverage.tsv, results.tsv (one row per sweep x
# chunk x deck x assembly) and time.tsv (TIMES {part {phase seconds ...}}).
proc wuscl::abut_report {ctx times} {
    set dir [dict get $ctx dir]
    set kitcells [dict get $ctx kitcells]
    set names [dict get $ctx names]
    set widths [dict get $ctx widths]
    foreach n $names { dict set widths ${n}__noband [dict get $widths $n] }
    set all {magic/a klayout/a klayout/b}
    set own [abut_kit_own $ctx]; set self [abut_kit_self $ctx]
    set plans [abut_plans $ctx $own $self]

    # verdicts per chunk, deck and assembly
    set out {}
    foreach sweep {full noband} {
        set d [file join $dir $sweep]
        dict for {top c} [dict get $plans $sweep chunks] {
            foreach da $all {
                lassign [split $da /] deck asm
                set j [abut_judge [abut_errors $d $top $deck $asm] $c $widths $kitcells \
                    [expr {[dict exists $own $da] ? [dict get $own $da] : {}}]]
                set sections [expr {$deck eq "klayout" ? [abut_sections [file join $d $top.$asm.klayout.log]] : {}}]
                # Magic's proof of its style in the chunk's session (m_abut_chunk)
                set mstyle {}; set mprobe {}
                if {$deck eq "magic"} {
                    set st [file join $d $top.magic_style.tsv]
                    if {[file exists $st]} {
                        set sr [lindex [tsv_read $st] 0]
                        set mstyle [dict get $sr style]; set mprobe [dict get $sr probe]
                    } else {
                        set mstyle missing
                    }
                }
                set ownt {}
                dict for {k rs} [dict get $j own] { lappend ownt "$k: [join [lmap {r n} $rs {string cat "$r ($n)"}] {, }]" }
                lappend out [list $sweep $top $deck $asm [dict get $j count] \
                    [join [lmap {r nk} [dict get $j rules] {string cat "$r ([lindex $nk 0] in [lindex $nk 1] tiles)"}] {; }] \
                    [llength [lmap k [dict keys [dict get $j kits]] {if {$k ni $kitcells} continue; set k}]] \
                    [join [dict keys [dict get $j kits]] { }] $sections [join $ownt {; }] $mstyle $mprobe]
            }
        }
    }
    tsv_write [file join $dir results.tsv] {sweep chunk deck assembly count rules nkits kits sections kit_own magic_style magic_probe} $out

    # the kit's list: swept, or left out and why; what each shows by itself
    set rows {}
    foreach {k w} [dict get $ctx kits] {
        set ownr {}
        foreach da $all {
            if {[dict exists $own $da $k]} { lappend ownr "$da: [join [dict keys [dict get $own $da $k]] {, }]" }
        }
        if {[dict exists $self $k]} {
            set status "left out: fails the kit's deck against copies of itself beside and across the rails\
                ([join [lmap {r n} [dict get $self $k] {string cat "$r ($n)"}] {, }])"
        } else {
            set status swept
        }
        lappend rows [list $k [format %.2f [expr {$w * [spec template grid]}]] $status [join $ownr {; }]]
    }
    dict for {k why} [dict get $ctx excluded] { lappend rows [list $k {} "left out: $why" {}] }
    tsv_write [file join $dir kit.tsv] {cell width status own_errors} $rows

    # coverage, read back from the placements
    set cov {}
    dict for {top c} [dict get $plans full chunks] {
        dict for {k kinds} [abut_contacts [dict get $c places] [dict get $c tiles] $names $widths] {
            dict for {kind n} $kinds { abut_count cov [list $k $kind] $n }
        }
    }
    set rows {}
    foreach {k w} [dict get $ctx kits] {
        if {[dict exists $self $k]} continue
        set have [expr {[dict exists $cov $k] ? [dict get $cov $k] : {}}]
        set missing {}
        foreach kind [abut_kinds] { if {![dict exists $have $kind]} { lappend missing $kind } }
        lappend rows [list $k [llength [abut_kinds]] [llength $missing] [join $missing { }] [dict size $have]]
    }
    tsv_write [file join $dir coverage.tsv] {cell wanted missing missing_kinds kinds} $rows

    set rows {}
    foreach sweep {full noband} {
        dict for {k v} [dict get $plans $sweep sizes] { lappend rows [list $sweep $k $v] }
    }
    lappend rows [list kit left_out [expr {[dict size $self] + [dict size [dict get $ctx excluded]]}]]
    tsv_write [file join $dir sizes.tsv] {sweep what value} $rows
    set rows {}
    dict for {part ph} $times { dict for {k v} $ph { lappend rows [list $part $k [format %.1f $v]] } }
    tsv_write [file join $dir time.tsv] {part phase seconds} $rows
    return $out
}

# --- verdict ------------------------------------------------------------------------

# ROWS as results.tsv holds them (dicts).  Every Magic row proved its style: read
# back as the spec's, the untapped-well probe's errors exactly the spec's
# (drc_probe_problem).  The full sweep: no error in Magic (a)
# or KLayout (a, b) beyond the kit's own, every section of the deck run.  The
# negative sweep: KLayout finds errors on each assembly, among them the rules of
# spec verify abut negative_rules.  Returns a list of problems.
proc wuscl::abut_problems {rows} {
    set bad {}
    set want [dict get [spec verify abut] negative_rules]
    set seen {}
    foreach r $rows {
        set sw [dict get $r sweep]; set deck [dict get $r deck]; set asm [dict get $r assembly]
        set n [dict get $r count]
        dict set seen $sw $deck $asm 1
        if {$deck eq "magic"} {
            set ms [expr {[dict exists $r magic_style] ? [dict get $r magic_style] : "missing"}]
            set mp [expr {[dict exists $r magic_probe] ? [dict get $r magic_probe] : {}}]
            set wrong [drc_probe_problem $ms $mp]
            if {$wrong ne ""} { lappend bad "$sw [dict get $r chunk] magic: $wrong" }
        }
        if {$deck eq "klayout"} {
            foreach s {FEOL BEOL OFFGRID-ANGLES} {
                if {$s ni [dict get $r sections]} { lappend bad "$sw [dict get $r chunk] $asm: the deck did not run $s" }
            }
        }
        if {$sw eq "full" && $n != 0} {
            lappend bad "full [dict get $r chunk] $deck $asm: $n errors ([dict get $r rules]) in the tiles of [dict get $r nkits] kit cells"
        }
        if {$sw eq "noband" && $deck eq "klayout"} {
            if {$n == 0} { lappend bad "noband $asm: the copy without its band passes KLayout" }
            foreach rule $want {
                if {![regexp "(^|; )[string map {. \\.} $rule] \\(" [dict get $r rules]]} {
                    lappend bad "noband $asm: $rule does not fire ([dict get $r rules])"
                }
            }
        }
    }
    foreach need {{full magic a} {full klayout a} {full klayout b} {noband klayout a} {noband klayout b}} {
        if {![dict exists $seen {*}$need]} { lappend bad "no result for [join $need { }]" }
    }
    return $bad
}
