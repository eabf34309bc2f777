# verify.tcl -- physical checks of a committed cell layout.
#
#   DRC  the cell between two kit taps, and an abutment array (rows of cells
#        with taps at the ends, odd rows mirrored so rows share a rail), each
#        checked by Magic's full DRC style and by the kit's KLayout deck on the
#        GDS Magic writes.  Spacing probes (two shapes one grid step closer than
#        a rule, and exactly at it) prove both decks see what they must.  Magic
#        runs in the style it reads back (m_drc) and proves it in the same
#        session on an untapped well (m_drc_full_only_probe); the cell alone,
#        without taps, must fail the tap and latch-up rules only that style has.
#   LVS  Magic extraction (no parasitics) against the CDL written from the
#        hand-written device list, judged by netgen's "Final result" line and
#        by the port order of the schematic's .subckt line (lvs_compare).
#        Damaged layout copies (a contact removed, a net cut, two labels
#        swapped) must each fail; so must schematic copies with one device's w
#        or l just past the kit setup's tolerance or two ports exchanged,
#        while one just inside the tolerance must match.
#   XOR  bin/kit_xor.py compares each cell with every kit cell.
#
# Procs named wuscl::m_* run inside Magic; the others run in any Tcl and start
# Magic, KLayout and netgen as child processes.  Coordinates inside Magic are
# internal units ("i" suffix), read back with `box values`.

namespace eval wuscl {}

# --- paths --------------------------------------------------------------------

proc wuscl::verifydir {name args} { return [rundir verify $name {*}$args] }
proc wuscl::slurp {path} {
    set f [open $path]
    try { return [read $f] } finally { close $f }
}

# The committed layout, or an error naming it: a missing layout is a failure.
proc wuscl::layout_of {name} {
    set mag [viewfile mag $name]
    if {![file exists $mag]} { error "wuscl: $name has no layout ($mag)" }
    return $mag
}

# --- Magic side -------------------------------------------------------------------

proc wuscl::m_box {x1 y1 x2 y2} { magic::box values ${x1}i ${y1}i ${x2}i ${y2}i }

# Write the edit cell's hierarchy to GDS the one way the checks use (spec verify magic_gds).
proc wuscl::m_gds_write_hier {path} {
    set g [spec verify magic_gds]
    magic::cif *hier write [dict get $g hier]
    magic::cif *array write [dict get $g array]
    magic::gds write $path
}

# The edit cell.  (`cellname list self` names the selection when there is one.)
proc wuscl::m_self {} {
    magic::select clear
    return [magic::cellname list self]
}

# A batch session of ours reads cells that other Magic sessions may hold open --
# the kit's (a user's design holds sky130_fd_sc_hd__buf_1, its taps, ...) and the
# library's -- and never writes them.  Magic 8.3 locks each .mag it opens; a .mag
# another process has locked it opens read-only ("File ... is already locked by
# pid N.  Opening read-only."), and a read-only cell loaded as the top cell is
# made no edit cell at all (DBWloadWindow: CDNOEDIT -> EditCellUse NULL), so
# `cellname list self` is empty and every check of it fails.  So such a session
# neither takes locks nor honours them: called first, before any cell is read.
proc wuscl::m_no_file_locks {} {
    # a Magic built without file locks has no `locking` command and locks nothing
    if {[info commands ::magic::locking] eq {}} return
    ::magic::locking disable
    if {[::magic::locking] ne "disabled"} { error "wuscl: Magic's file locking stays [::magic::locking]" }
}

# Load a .mag by path (its folder joins the search path, so its subcells load too).
proc wuscl::m_load {mag} {
    magic::addpath [file dirname [file normalize $mag]]
    magic::load [file rootname [file normalize $mag]] -silent
    set cell [file rootname [file tail $mag]]
    if {[m_self] ne $cell} {
        if {[magic::cellname list exists $cell] ne "0" && [magic::cellname list writeable $cell] eq "read-only"} {
            error "wuscl: Magic opened $mag read-only (another Magic process holds its lock; a batch\
                session calls wuscl::m_no_file_locks first), so it is no edit cell"
        }
        error "wuscl: Magic could not load $mag"
    }
    return $cell
}

# A fresh, empty cell NAME as the edit cell.  Stale files of that name in the
# current folder would be read instead, so they go first.
proc wuscl::m_new {name} {
    file delete -force $name.mag
    if {[magic::cellname list exists $name]} { error "wuscl: cell $name already exists in Magic" }
    magic::load $name -silent
    return $name
}

# FIXED_BBOX of a cell (internal units); every placeable cell has one.
proc wuscl::m_fixed_bbox {cell} {
    set here [m_self]
    magic::load $cell -silent
    set bb [magic::property FIXED_BBOX]
    if {$here ne "" && $here ne "(UNNAMED)"} { magic::load $here -silent }
    if {[llength $bb] != 4} { error "wuscl: cell $cell has no FIXED_BBOX property" }
    return $bb
}

proc wuscl::m_place {cell x y {orient {}}} {
    if {$orient eq "MX"} {
        # mirrored about the x axis: the cell's y=0 goes to the top of its row
        return [magic::getcell $cell v child 0 0 parent ${x}i ${y}i]
    }
    return [magic::getcell $cell child 0 0 parent ${x}i ${y}i]
}

# Cells in a row, abutting left to right from x=0.  Row r spans r*H..(r+1)*H;
# odd rows are mirrored (MX) so neighbouring rows share the VPWR or VGND rail,
# as placed rows do.  Returns the placed instance names.
proc wuscl::m_rows {rows height} {
    set uses {}
    set r 0
    foreach row $rows {
        set x 0
        foreach cell $row {
            set bb [m_fixed_bbox $cell]
            set w [expr {[lindex $bb 2] - [lindex $bb 0]}]
            if {$r % 2} {
                lappend uses [m_place $cell $x [expr {($r + 1) * $height}] MX]
            } else {
                lappend uses [m_place $cell $x [expr {$r * $height}]]
            }
            incr x $w
        }
        incr r
    }
    return $uses
}

# Row height in internal units: the kit tap's FIXED_BBOX height, which must be
# the spec's template height (checked, so a wrong kit or scale shows here).
proc wuscl::m_height {} {
    set bb [m_fixed_bbox [spec kit tap]]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set want [expr {round([spec template height] / [spec template grid])}]
    if {$h != $want} { error "wuscl: kit tap height $h internal units, spec says $want" }
    return $h
}

# --- Magic DRC: the one way the flow runs it -------------------------------------
# Every Magic DRC of the flow -- make drc's wrappers (m_drc_cases), make abut's
# chunks (m_abut_chunk), the block's sign-off (block/magic.tcl) -- is m_drc, in
# the style m_drc_style sets and reads back.  Magic starts in the kit magicrc's
# drc(fast), and `drc style NAME` with a name it does not know only warns, so a
# style counts only as Magic reports it.  Returns that style.
proc wuscl::m_drc_style {} {
    set want [spec verify drc_style]
    magic::drc style $want
    set got [magic::drc list style]
    if {$got ne $want} {
        error "wuscl: Magic's DRC style is '$got', not the spec's '$want' (spec verify drc_style;\
            Magic's styles: [magic::drc listall style])"
    }
    return $got
}

# The rule a Magic DRC explanation names: its last parenthesised word
# ("All nwells must contain metal-connected N+ taps (nwell.4)" -> nwell.4).
proc wuscl::drc_rule_name {text} {
    if {[regexp {\(([^()]+)\)\s*$} $text -> rule]} { return $rule }
    return $text
}

# Magic's DRC of the whole edit cell and everything under it, in the spec's style
# (m_drc_style, read back on every call).  LIST "always" lists the errors;
# "if_any" only when Magic counts some (on an abutment chunk listing takes as long
# as the check itself, even with none to list).
# Returns {count N why {text rects ...} rules {rule n ...} style S}.
proc wuscl::m_drc {{list always}} {
    set style [m_drc_style]
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set why {}
    if {$list eq "always" || [magic::drc list count total] > 0} { set why [magic::drc listall why] }
    set n 0
    set rules {}
    foreach {text rects} $why {
        incr n [llength $rects]
        dict incr rules [drc_rule_name $text] [llength $rects]
    }
    magic::select clear
    return [dict create count $n why $why rules $rules style $style]
}

# The untapped-well probe as a .mag at PATH (its cell named after the file): the
# shapes of spec verify full_only_probe, nothing else.  Any Tcl.  Returns PATH.
proc wuscl::full_only_probe_mag {path} {
    set p [spec verify full_only_probe]
    set t "magic\ntech [spec kit name]\nmagscale 1 2\ntimestamp 0\n"
    dict for {layer box} [dict get $p shapes] {
        append t "<< $layer >>\nrect [join [lmap v $box {expr {round($v / [spec template grid])}}] { }]\n"
    }
    append t "<< end >>\n"
    write_atomic $path $t
    return [file normalize $path]
}

# Whether a Magic DRC session proved its style: the style it read back is the
# spec's and the untapped-well probe gave exactly the errors WANT {rule n ...}
# (default: the spec's).  Returns "" or what is wrong.  Any Tcl: each gate's
# verdict reads what its session recorded through this.
proc wuscl::drc_probe_problem {style rules {want {}}} {
    if {$want eq {}} { set want [dict get [spec verify full_only_probe] errors] }
    set wrong {}
    if {[catch {dict size $rules}]} { lappend wrong "no reading of the probe's errors ('$rules')"; set rules {} }
    if {$style ne [spec verify drc_style]} { lappend wrong "style '$style', not the spec's '[spec verify drc_style]'" }
    set same [expr {[dict size $rules] == [dict size $want]}]
    dict for {rule n} $want {
        if {![dict exists $rules $rule] || [dict get $rules $rule] != $n} { set same 0 }
    }
    if {!$same} {
        lappend wrong "the untapped-well probe gave [drc_rules_text $rules], wanted [drc_rules_text $want]\
            (only Magic's full style finds these)"
    }
    return [join $wrong {; }]
}
# {rule n ...} as "rule (n), ..."; "0 errors" when empty.
proc wuscl::drc_rules_text {rules} {
    if {[dict size $rules] == 0} { return "0 errors" }
    return [join [lmap {r n} $rules {string cat "$r ($n)"}] {, }]
}

# Proof, in this Magic session, that its DRC (m_drc, as the gate runs it) finds
# what only Magic's full style finds: the layout MAG -- the untapped-well probe
# (full_only_probe_mag), or any layout with known errors -- must give exactly
# the errors WANT {rule n ...} (default: the spec's, spec verify full_only_probe).
# drc(fast) finds none of them: a gate whose style slipped stops here, with an
# error naming what was found.  Leaves MAG's cell the edit cell.  Returns m_drc's
# dict.
proc wuscl::m_drc_full_only_probe {mag {want {}}} {
    m_load $mag
    set d [m_drc]
    set wrong [drc_probe_problem [dict get $d style] [dict get $d rules] $want]
    if {$wrong ne ""} { error "wuscl: Magic DRC: $wrong" }
    return $d
}

# The wrappers a cell is checked in: tap|cell|tap, and the abutment array.
# Built and saved in the current folder, each written to GDS there.
# Returns {case top-cell ...}.
proc wuscl::m_drc_wrappers {name mag} {
    set tap [spec kit tap]
    set cell [m_load $mag]
    m_fixed_bbox $cell
    set out {}
    set h [m_height]

    m_new ${name}__taps
    m_rows [list [list $tap $cell $tap]] $h
    magic::save ${name}__taps
    m_gds_write_hier ${name}__taps.gds
    lappend out taps ${name}__taps

    # a tap wherever the next cell would take the run between two taps past the
    # room a block's row has between its taps (spec verify abut tap_pitch less a
    # tap: every diffusion within the kit's latch-up distance of a tap; the
    # abutment sweep pairs cells by the same room)
    set bb [m_fixed_bbox $cell]
    set w [expr {([lindex $bb 2] - [lindex $bb 0]) * [spec template grid]}]
    set tb [m_fixed_bbox $tap]
    set pitch [expr {[spec verify abut tap_pitch] - ([lindex $tb 2] - [lindex $tb 0]) * [spec template grid]}]
    set rows {}
    for {set r 0} {$r < [spec verify array rows]} {incr r} {
        set row [list $tap]
        set run 0.0
        for {set c 0} {$c < [spec verify array cols]} {incr c} {
            if {$run > 0 && $run + $w > $pitch} { lappend row $tap; set run 0.0 }
            lappend row $cell
            set run [expr {$run + $w}]
        }
        lappend row $tap
        lappend rows $row
    }
    m_new ${name}__array
    m_rows $rows $h
    magic::save ${name}__array
    m_gds_write_hier ${name}__array.gds
    lappend out array ${name}__array
    return $out
}

# Spacing probes: the cell between taps plus two rectangles on one layer,
# their gap a spec'd rule (case "at", must pass) or one grid step less (case
# "below", must fail in each deck), drawn above the row so they touch nothing
# of the cell.  Built like the wrappers; returns {case top ...}.
proc wuscl::m_drc_probes {name mag} {
    set tap [spec kit tap]
    set grid [spec template grid]
    set cell [m_load $mag]
    set h [m_height]
    set shape [spec verify probe_shape]
    set pw [expr {round([dict get $shape w] / $grid)}]
    set ph [expr {round([dict get $shape h] / $grid)}]
    set y0 [expr {$h + round([dict get $shape above] / $grid)}]
    set out {}
    dict for {layer rule} [spec verify probes] {
        set space [expr {round([dict get $rule space] / $grid)}]
        foreach {kind gap} [list at $space below [expr {$space - 1}]] {
            set top ${name}__probe_${layer}_$kind
            m_new $top
            m_rows [list [list $tap $cell $tap]] $h
            set x0 0
            m_box $x0 $y0 [expr {$x0 + $pw}] [expr {$y0 + $ph}]
            magic::paint $layer
            set x1 [expr {$x0 + $pw + $gap}]
            m_box $x1 $y0 [expr {$x1 + $pw}] [expr {$y0 + $ph}]
            magic::paint $layer
            magic::select clear
            magic::save $top
            m_gds_write_hier $top.gds
            lappend out probe_${layer}_$kind $top
        }
    }
    return $out
}

# The cell alone, with no kit tap beside it (Magic only: the kit's KLayout deck has
# no tap or latch-up rule): it must fail with each of spec verify untapped_rules,
# so the taps in the wrappers are what makes them pass.  Returns {alone top}.
proc wuscl::m_drc_alone {name mag} {
    set cell [m_load $mag]
    set h [m_height]
    m_new ${name}__alone
    m_rows [list [list $cell]] $h
    magic::save ${name}__alone
    return [list alone ${name}__alone]
}

# make drc's Magic session for cell NAME (layout MAG), in the current folder.
# First the proof of the style (m_drc_full_only_probe on the untapped-well probe
# PROBE, full_only_probe_mag), then the wrappers and spacing probes (written to
# GDS for the kit deck too) and the cell alone.  Writes magic.tsv (one row per
# case, the probe's first: case full_only, layout "style=S"), magic_cases.txt
# {case top ...} (the cases Magic checked) and cases.txt (those KLayout checks).
proc wuscl::m_verify_drc {name mag probe} {
    set p [m_drc_full_only_probe $probe]
    set rows [list [list full_only magic [dict get $p count] style=[dict get $p style] \
        [join [lmap {text rects} [dict get $p why] {string cat "$text ([llength $rects])"}] {; }]]]
    set cases [concat [m_drc_wrappers $name $mag] [m_drc_probes $name $mag]]
    set alone [m_drc_alone $name $mag]
    lappend rows {*}[m_drc_cases [concat $cases $alone]]
    tsv_write magic.tsv {case deck count layout detail} $rows
    write_atomic magic_cases.txt [concat $cases $alone]
    write_atomic cases.txt $cases
}

# Magic's DRC of each wrapper; one row {case magic count {} detail} per case.
proc wuscl::m_drc_cases {cases} {
    set rows {}
    foreach {case top} $cases {
        magic::load $top
        set d [m_drc]
        set rules {}
        foreach {text rects} [dict get $d why] { lappend rules "$text ([llength $rects])" }
        lappend rows [list $case magic [dict get $d count] {} [join $rules {; }]]
    }
    return $rows
}

# What a saved wrapper holds, read from its .mag: instances of NAME, kit
# taps, and how many of them are mirrored about the x axis.
proc wuscl::wrapper_facts {magfile name} {
    set ncell 0; set ntap 0; set nmx 0
    set use {}
    foreach line [split [slurp $magfile] \n] {
        if {[regexp {^use (\S+)} $line -> use]} {
            if {$use eq $name} { incr ncell } elseif {$use eq [spec kit tap]} { incr ntap }
        } elseif {$use ne {} && [regexp {^transform (\S+) \S+ \S+ \S+ (\S+)} $line -> a e]} {
            if {$a == 1 && $e == -1} { incr nmx }
            set use {}
        }
    }
    return "cells=$ncell taps=$ntap mirrored=$nmx"
}

# --- LVS extraction and damage (Magic side) --------------------------------

# Extract the edit cell for LVS (no parasitics) into DIR/NAME.spice.
proc wuscl::m_extract_lvs {dir} {
    set cell [m_self]
    set here [pwd]
    cd $dir
    # .ext files go here, never beside the committed .mag
    magic::extract path $dir
    magic::extract no all
    magic::extract all
    magic::ext2spice lvs
    magic::ext2spice -o [file join $dir $cell.spice]
    cd $here
    return [file join $dir $cell.spice]
}

# Extract the edit cell with every parasitic capacitance (as wuscl::extract
# extracts a cell for simulation) into DIR/NAME.pex.spice: the damaged copies
# are simulated too (bin/lvs.tcl, the logic bench after extraction).  Only in a
# session where m_extract_lvs has not run: after its `extract no all`, turning
# Magic's default options back on one by one gives capacitances ~250x too large
# (scl_buf_1: A_N-TAIL 7.3 fF against 0.030 fF).
proc wuscl::m_extract_pex {dir} {
    set cell [m_self]
    set here [pwd]
    cd $dir
    try {
        magic::extract path $dir
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice cthresh [dict get [spec extract style] cthresh]
        magic::ext2spice -o [file join $dir $cell.pex.spice]
    } finally {
        cd $here
    }
    set f [file join $dir $cell.pex.spice]
    write_atomic $f [canonical_spice [slurp $f]]
    return $f
}

# The rectangle and layer of the first label whose text is TEXT, or {}.
proc wuscl::m_find_label {text} {
    m_box -999999 -999999 -999999 -999999
    magic::findlabel $text
    set b [magic::box values]
    if {$b eq {-999999 -999999 -999999 -999999}} { return {} }
    magic::select clear
    magic::select area labels
    set layer {}
    foreach l [lindex [magic::what -list] 1] {
        if {[lindex $l 0] eq $text} { set layer [lindex $l 1] }
    }
    magic::select clear
    m_box {*}$b
    return [list $b $layer]
}

# Select the whole net NET of the edit cell: from its label if it has one;
# otherwise from the extracted node of a device terminal (see m_node_point).
proc wuscl::m_select_net {net {cellname {}}} {
    set found [m_find_label $net]
    if {$found ne {}} {
        lassign $found b layer
        lassign $b x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]; set y [expr {($y1 + $y2) / 2}]
    } else {
        lassign [m_node_point $net $cellname] x y layer
    }
    m_box $x $y $x $y
    magic::select clear
    # a label sits on a layer but often over a contact: select through the
    # tech's alias of the layer and every contact to it
    set alias [dict create locali allli li allli metal1 allm1 m1 allm1 metal2 allm2 m2 allm2 \
                   metal3 allm3 m3 allm3 metal4 allm4 m4 allm4 metal5 allm5 m5 allm5 poly allpoly]
    if {[dict exists $alias $layer]} { set layer [dict get $alias $layer] }
    magic::select net $layer
    if {[lindex [magic::what -list] 0] eq {}} { error "wuscl: nothing selected for net $net at ($x,$y) on $layer" }
}

# A point on an unlabeled net, found through a device: the schematic (cells/NAME.tcl)
# says which device terminal NET is on; the device is picked by its model where
# that model occurs once in the schematic and once in the extraction, and the
# extracted terminal node is the one that is not the device's other (labeled)
# terminal.  The .ext gives that node's position and layer.
proc wuscl::m_node_point {net cellname} {
    if {$cellname eq {}} { error "wuscl: net $net has no label and no cell definition to locate it" }
    set d [celldef $cellname]
    set models {}
    foreach {dev role conn} [dict get $d devices] {
        dict lappend models [dict get [spec kit devices] $role] $dev
    }
    set here [pwd]
    set tmp [rundir verify $cellname locate]
    set cell [m_self]
    cd $tmp
    magic::extract path $tmp
    magic::extract no all
    magic::extract all
    cd $here
    set ext [slurp [file join $tmp $cell.ext]]
    foreach {dev role conn} [dict get $d devices] {
        set model [dict get [spec kit devices] $role]
        if {[llength [dict get $models $model]] != 1} continue
        foreach {term other} {d s s d} {
            if {[dict get $conn $term] ne $net} continue
            set lines [regexp -all -inline -line "^device \\S+ $model .*\$" $ext]
            if {[llength $lines] != 1} continue
            # device TYPE MODEL x y x y params... "sub" "gate" len attr "sd1" len attr "sd2" len attr
            set nodes [regexp -all -inline {"[^"]*"} [lindex $lines 0]]
            set sd [lmap n [lrange $nodes 2 3] {string trim $n \"}]
            set keep [lsearch -all -inline -not -exact $sd [dict get $conn $other]]
            if {[llength $keep] != 1} continue
            set node [lindex $keep 0]
            # node "NAME" R C x y type ...
            foreach line [split $ext \n] {
                if {[string first "node \"$node\" " $line] == 0} {
                    lassign [lrange [regexp -all -inline {\S+} $line] 4 6] x y layer
                    return [list $x $y $layer]
                }
            }
        }
    }
    error "wuscl: cannot locate unlabeled net $net of $cellname (label it in the layout)"
}

# The rectangles of the current selection, as {type {x1 y1 x2 y2} ...}.
proc wuscl::m_selection_rects {} {
    set tmp [file join [pwd] __selection]
    file delete -force $tmp.mag
    magic::select save $tmp
    set text [slurp $tmp.mag]
    file delete -force $tmp.mag
    set out {}
    set type {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> t]} { set type $t; continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            if {$type ni {checkpaint labels properties end}} { lappend out $type [list $a $b $c $e] }
        }
    }
    return $out
}

# Save the edit cell as DIR/NAME.mag (a path given to `save` would become the cell's name).
proc wuscl::m_save_in {dir name} {
    set here [pwd]
    cd $dir
    magic::save $name
    cd $here
}

# The control of the damaged copies: a flat copy made the same way, with no
# damage.  It must match in LVS and pass the logic bench, so a damaged copy
# fails for its damage alone.  Returns {spice 0}.
proc wuscl::m_plain_copy {mag copy dir} {
    m_damaged_copy $mag $copy $dir
    m_save_in $dir $copy
    return [list [m_extract_lvs $dir] 0]
}

# Make a flat damaged copy of MAG named COPY and save it in DIR; the edit cell is then COPY.
proc wuscl::m_damaged_copy {mag copy dir} {
    set cell [m_load $mag]
    file delete -force [file join $dir $copy.mag]
    magic::flatten $copy
    magic::load $copy
    return $cell
}

# The layers a contact leaves when its cut is removed (Magic type names).
proc wuscl::contact_residues {type} {
    set r {polycont {poly locali} ndiffc {ndiff locali} pdiffc {pdiff locali}
           psubdiffc {psubdiff locali} nsubdiffc {nsubdiff locali}
           viali {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3}}
    if {![dict exists $r $type]} { error "wuscl: no residues known for contact type $type" }
    return [dict get $r $type]
}

# Damage: remove every contact of TYPE on NET (the wiring above and below
# stays, so only the cut is missing).  Returns {spice count}.
proc wuscl::m_damage_contact {mag net type copy dir} {
    set cell [m_damaged_copy $mag $copy $dir]
    m_select_net $net $cell
    set n 0
    foreach {t r} [m_selection_rects] {
        if {$t ne $type} continue
        m_box {*}$r
        magic::erase $type
        foreach l [contact_residues $type] { magic::paint $l }
        incr n
    }
    magic::select clear
    if {$n == 0} { error "wuscl: net $net of $mag has no $type contact" }
    m_save_in $dir $copy
    return [list [m_extract_lvs $dir] $n]
}

# Damage: cut NET into pieces -- erase its plain wiring (local interconnect
# and metal tiles; contacts and diffusion stay), so each contact island of the
# net stands alone.  Returns {spice count-of-erased-tiles}.
proc wuscl::m_damage_cut {mag net copy dir} {
    set cell [m_damaged_copy $mag $copy $dir]
    m_select_net $net $cell
    set n 0
    foreach {t r} [m_selection_rects] {
        if {$t ni {locali metal1 metal2 metal3 metal4 metal5}} continue
        m_box {*}$r
        magic::erase $t
        incr n
    }
    magic::select clear
    if {$n == 0} { error "wuscl: net $net of $mag has no wiring to cut" }
    m_save_in $dir $copy
    return [list [m_extract_lvs $dir] $n]
}

# Rename every label TEXT to NEW (at most LIMIT labels).  Returns how many.
proc wuscl::m_relabel {text new {limit 100}} {
    set n 0
    while {$n < $limit} {
        set found [m_find_label $text]
        if {$found eq {}} break
        m_box {*}[lindex $found 0]
        magic::select clear
        magic::select area labels
        foreach l [lindex [magic::what -list] 1] {
            if {[lindex $l 0] ne $text} { error "wuscl: label $text overlaps label [lindex $l 0]" }
        }
        magic::setlabel text $new
        magic::select clear
        incr n
    }
    return $n
}

# Damage: swap the labels of each pair A B of PAIRS in one copy (port numbers
# stay where they were drawn): {A_P A_N} swaps one input's rails, {S_P A1_P
# S_N A1_N} swaps two whole inputs.
proc wuscl::m_damage_swap {mag pairs copy dir} {
    m_damaged_copy $mag $copy $dir
    set n 0
    foreach {a b} $pairs {
        set tmp __swap__
        set na [m_relabel $a $tmp]
        set nb [m_relabel $b $a]
        m_relabel $tmp $b
        if {$na == 0 || $nb == 0} { error "wuscl: $mag lacks label $a or $b" }
        incr n [expr {$na + $nb}]
    }
    m_save_in $dir $copy
    return [list [m_extract_lvs $dir] $n]
}

# --- running the tools (any Tcl) --------------------------------------------------

# Run BODY as a Magic script in DIR (Magic's cwd), batch, no display.  BODY
# runs with the package loaded and Magic's file locks off (m_no_file_locks); any
# error makes Magic exit 1, and this proc raises it with the log's tail.
proc wuscl::magic_script {dir body {log magic.log}} {
    variable root
    file mkdir $dir
    set script [file join $dir [file rootname $log].tcl]
    write_atomic $script [join [list \
        "lappend ::auto_path [list [file join $root tcl]]" \
        "package require wuscl" \
        "if {\[catch {wuscl::m_no_file_locks\n$body} e\]} { puts stderr \"WUSCL-ERROR: \$e\\n\$::errorInfo\"; exit 1 }" \
        "exit 0"] \n]\n
    set here [pwd]
    cd $dir
    set rc [catch {exec magic -dnull -noconsole -rcfile [kitfile magicrc] $script \
                       </dev/null >& [file join $dir $log]} msg]
    cd $here
    if {$rc} {
        set text [slurp [file join $dir $log]]
        set i [string first WUSCL-ERROR $text]
        if {$i < 0} { set i [expr {max(0, [string length $text] - 600)}] }
        error "wuscl: Magic failed in $dir: [string range $text $i [expr {$i + 600}]]"
    }
}

# The kit's KLayout deck on GDS, with the rule groups on (without feol/beol/offgrid
# the deck checks nothing): the command line for one run.
proc wuscl::klayout_drc_cmd {gds top report} {
    set cmd [list klayout -b -r [kitfile klayout_drc] -rd input=$gds -rd report=$report -rd top_cell=$top]
    dict for {k v} [spec verify klayout_flags] { lappend cmd -rd $k=$v }
    return $cmd
}

# Run commands, at most N at a time (the two-core limit), each with its output
# to its log file.  Returns the exit status of each, in order.
proc wuscl::run_jobs {jobs {n 2}} {
    variable _jobs
    set _jobs [dict create running 0 done 0 rc {}]
    set queue {}
    set i 0
    foreach {cmd log} $jobs { lappend queue [list $i $cmd $log]; incr i }
    set total $i
    while {[dict get $_jobs done] < $total} {
        while {$queue ne {} && [dict get $_jobs running] < $n} {
            lassign [lindex $queue 0] k cmd log
            set queue [lrange $queue 1 end]
            set ch [open |[list {*}$cmd </dev/null 2>@1] r]
            fconfigure $ch -blocking 0
            set lf [open $log w]
            fileevent $ch readable [list wuscl::_job_done $ch $lf $k]
            dict incr _jobs running
        }
        vwait wuscl::_jobs
    }
    set out {}
    for {set k 0} {$k < $total} {incr k} { lappend out [dict get $_jobs rc $k] }
    return $out
}
proc wuscl::_job_done {ch lf k} {
    variable _jobs
    puts -nonewline $lf [read $ch]
    if {![eof $ch]} return
    close $lf
    fconfigure $ch -blocking 1
    set rc [catch {close $ch}]
    set d $_jobs
    dict incr d running -1
    dict incr d done
    dict set d rc $k $rc
    set _jobs $d
}

# --- KLayout report databases (.lyrdb) ----------------------------------------------
#
# The one reader of the kit deck's reports, for every gate (make drc, make abut,
# the block's KLayout step).  A report that is not whole -- empty, cut short by
# a crash or a full disk, cut inside an item, with an item missing its
# category -- is an error naming it, never 0 errors: a zero is only ever read
# from a report that is well-formed XML, closes </report-database>, has its
# categories, cells and items sections, and whose every item names a category
# and a cell the report declares.

# An XML text as a tree: the root element {tag text children}, children the
# same (text: the element's own character data, entities decoded).  Raises an
# error saying what is not well-formed: an element left open, a closing tag
# that does not match, text or a second element after the root, a tag left
# open, a stray '&'.
proc wuscl::xml_tree {text} {
    set stack {}
    set root {}
    # XML allows no U+0001, which marks the cuts here
    if {[string first \x01 $text] >= 0} { error "a control character U+0001 at character [string first \x01 $text]" }
    # pieces: the text before the first '<', then each '<' with what follows it up
    # to the next '<' -- a tag up to its '>', then character data
    set pieces [split [string map {< \x01<} $text] \x01]
    set pos 0
    foreach piece $pieces {
        set at $pos
        incr pos [string length $piece]
        if {[string index $piece 0] eq "<"} {
            set gt [string first > $piece]
            if {$gt < 0} { error "the tag at character $at is not closed" }
            set tag [string range $piece 1 $gt-1]
            set chars [string range $piece $gt+1 end]
            if {$at == 0 && [regexp {^\?xml\s[^?]*\?$} $tag]} {
                # the XML declaration, first
            } else {
                set close [expr {[string index $tag 0] eq "/"}]
                set empty [expr {!$close && [string index $tag end] eq "/"}]
                set name [string range $tag $close end-$empty]
                if {![string is graph $name]} {
                    regexp {^(\S*)(.*)$} $name -> name rest
                    if {!($close ? [string is space $rest] \
                             : [regexp {^(?:\s+[A-Za-z_][-A-Za-z0-9._:]*\s*=\s*(?:"[^"]*"|'[^']*'))*\s*$} $rest])} {
                        error "no element at character $at: [string range $piece 0 40]"
                    }
                }
                # comments, CDATA, DOCTYPE, processing instructions (KLayout writes none) fail here
                if {![info exists names($name)]} {
                    if {![regexp {^[A-Za-z_][-A-Za-z0-9._:]*$} $name]} {
                        error "no element at character $at: [string range $piece 0 40]"
                    }
                    set names($name) 1
                }
                if {$close} {
                    if {$stack eq {}} { error "</$name> at character $at closes nothing" }
                    set node [lindex $stack end]
                    if {[lindex $node 0] ne $name} { error "</$name> at character $at, but <[lindex $node 0]> is open" }
                    set stack [lrange $stack 0 end-1]
                    # a closed element goes into its parent, or is the root
                    if {$stack eq {}} { set root $node } else { lset stack end 2 end+1 $node }
                } else {
                    if {$root ne {} && $stack eq {}} { error "a second element <$name> after the root, at character $at" }
                    set node [list $name {} {}]
                    if {$empty} {
                        if {$stack eq {}} { set root $node } else { lset stack end 2 end+1 $node }
                    } else {
                        lappend stack $node
                    }
                }
            }
        } else {
            set chars $piece
        }
        if {$chars eq {} || [string is space $chars]} continue
        if {$stack eq {}} { error "text outside the root element at character $at" }
        lset stack end 1 "[lindex $stack end 1][xml_text $chars $at]"
    }
    if {$stack ne {}} { error "<[lindex $stack end 0]> is not closed (the text ends inside it)" }
    if {$root eq {}} { error "no root element" }
    return $root
}
# Character data of an element, entities decoded; a '&' that starts no entity is an error.
proc wuscl::xml_text {s pos} {
    if {[string first & $s] < 0} { return $s }
    if {[regexp -indices {&(?!(?:lt|gt|amp|quot|apos|#[0-9]+|#x[0-9a-fA-F]+);)} $s at]} {
        error "a '&' that starts no entity at character [expr {$pos + [lindex $at 0]}]"
    }
    set out {}
    foreach {- lit ref} [regexp -all -inline {([^&]*)(&[^;]*;)?} $s] {
        append out $lit
        switch -glob -- $ref {
            {} {}
            &lt; { append out < }
            &gt; { append out > }
            &amp; { append out & }
            &quot; { append out \" }
            &apos; { append out ' }
            &#x* { append out [format %c [scan [string range $ref 3 end-1] %x]] }
            default { append out [format %c [scan [string range $ref 2 end-1] %d]] }
        }
    }
    return $out
}
# The children of NODE named TAG.
proc wuscl::xml_children {node tag} {
    return [lmap c [lindex $node 2] { if {[lindex $c 0] ne $tag} continue; set c }]
}
# The one child of NODE named TAG, or an error.
proc wuscl::xml_child {node tag} {
    set cs [xml_children $node $tag]
    if {[llength $cs] != 1} { error "<[lindex $node 0]> has [llength $cs] <$tag>, not one" }
    return [lindex $cs 0]
}

# A KLayout category path ('li.3', a.b, 'a'.'b') as its list of names.
proc wuscl::lyrdb_path {s} {
    set out {}
    set rest $s
    while 1 {
        if {[regexp {^'((?:[^'\\]|\\.)*)'(.*)$} $rest -> q rest]} {
            lappend out [regsub -all {\\(.)} $q {\1}]
        } elseif {[regexp {^([^.'\\]+)(.*)$} $rest -> b rest]} {
            lappend out $b
        } else {
            error "category '$s' is not a category path"
        }
        if {$rest eq {}} break
        if {[string index $rest 0] ne "."} { error "category '$s' is not a category path" }
        set rest [string range $rest 1 end]
    }
    return $out
}
# The category paths a <categories> node declares (nested ones too).
proc wuscl::lyrdb_categories {node {prefix {}}} {
    set out {}
    foreach c [lindex $node 2] {
        if {[lindex $c 0] ne "category"} { error "<categories> holds a <[lindex $c 0]>" }
        set name [lindex [xml_child $c name] 1]
        if {$name eq {}} { error "a category without a name" }
        set path [concat $prefix [list $name]]
        lappend out $path
        foreach sub [xml_children $c categories] { lappend out {*}[lyrdb_categories $sub $path] }
    }
    return $out
}

# Read a KLayout report database.  Returns {count N rules {rule n ...} items
# {{rule cell values} ...}} (rules in the order the items first name them; a
# nested category's rule is its path joined by ".").  A missing report, or one
# that is not whole, is an error naming it.
proc wuscl::read_lyrdb {report} {
    if {![file exists $report]} { error "wuscl: no KLayout report $report" }
    set f [open $report rb]
    fconfigure $f -encoding utf-8 -translation auto
    set text [read $f]
    close $f
    if {[catch {lyrdb_parse $text} d]} {
        error "wuscl: unreadable KLayout report $report ([file size $report] bytes): $d"
    }
    return $d
}
proc wuscl::lyrdb_parse {text} {
    if {[string trim $text] eq {}} { error "empty" }
    # what a crash or a full disk leaves (cut anywhere) is caught here at once
    if {![string match *</report-database> [string trimright $text]]} {
        error "it does not end with </report-database> (cut short)"
    }
    set root [xml_tree $text]
    if {[lindex $root 0] ne "report-database"} { error "the root is <[lindex $root 0]>, not <report-database>" }
    set cats {}
    foreach p [lyrdb_categories [xml_child $root categories]] { dict set cats $p 1 }
    set cells {}
    foreach c [lindex [xml_child $root cells] 2] {
        if {[lindex $c 0] ne "cell"} { error "<cells> holds a <[lindex $c 0]>" }
        set name [lindex [xml_child $c name] 1]
        set variant [lmap v [xml_children $c variant] { lindex $v 1 }]
        dict set cells [expr {[join $variant] eq {} ? $name : "$name:[join $variant]"}] 1
    }
    set items {}
    set rules {}
    set k 0
    foreach it [lindex [xml_child $root items] 2] {
        incr k
        if {[lindex $it 0] ne "item"} { error "<items> holds a <[lindex $it 0]>" }
        if {[catch {
            set path [lyrdb_path [lindex [xml_child $it category] 1]]
            if {![dict exists $cats $path]} { error "category [lindex [xml_child $it category] 1] is not declared" }
            set cell [lindex [xml_child $it cell] 1]
            if {![dict exists $cells $cell]} { error "cell '$cell' is not declared" }
            set values {}
            foreach vs [xml_children $it values] {
                foreach v [lindex $vs 2] { if {[lindex $v 0] eq "value"} { lappend values [lindex $v 1] } }
            }
        } e]} { error "item $k: $e" }
        set rule [join $path .]
        dict incr rules $rule
        lappend items [list $rule $cell $values]
    }
    return [dict create count [llength $items] rules $rules items $items]
}

# netgen LVS of an extracted netlist (its cell CELL) against a schematic (its
# cell SCHCELL), with the kit's setup.  Judged by the "Final result" line alone.
# Returns {match 0|1 final TEXT}.  The project's verdict is wuscl::lvs_compare.
proc wuscl::netgen_lvs {spice cell cdl schcell out} {
    set base [file rootname $out]
    # both netlists are SPICE; name the format, since netgen guesses it from the extension
    write_atomic $base.netgen.tcl [join [list \
        "set layout \[readnet spice [list $spice]\]" \
        "set schematic \[readnet spice [list $cdl]\]" \
        "lvs \"\$layout [list $cell]\" \"\$schematic [list $schcell]\" [list [kitfile netgen]] [list $out]" \
        "quit"] \n]\n
    file delete -force $out
    set here [pwd]
    cd [file dirname $out]
    catch {exec netgen -batch source $base.netgen.tcl </dev/null >& $base.log}
    cd $here
    return [lvs_result $out]
}

# LVS of cell NAME as the project judges it (`make lvs`, the tests): netgen with
# the kit's setup must say exactly "Circuits match uniquely." (lvs_result), and
# the port order must agree (port_order_problem): netgen pairs pins by name, so
# it passes a schematic whose .subckt line lists the ports in another order.
# SPICE is the layout's extraction, its cell CELL; CDL holds `.subckt NAME`.
# Returns {match 0|1 final NETGEN-TEXT ports same|WHAT-DIFFERS}.
proc wuscl::lvs_compare {name spice cell cdl out} {
    set res [netgen_lvs $spice $cell $cdl $name $out]
    set p [port_order_problem $name $cdl $spice $cell]
    dict set res ports [expr {$p eq {} ? "same" : $p}]
    if {$p ne {}} { dict set res match 0 }
    return $res
}

# The ports of `.subckt CELL` (the first .subckt when CELL is empty) in a SPICE
# or CDL file: continuation lines joined, parameters (NAME=VALUE) left out.
# Returns {cell {port ...}}.
proc wuscl::subckt_ports {path {cell {}}} {
    set text [slurp $path]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] ne ".subckt"} continue
        if {$cell ne {} && ![string equal -nocase [lindex $w 1] $cell]} continue
        return [list [lindex $w 1] [lmap p [lrange $w 2 end] {if {[string first = $p] >= 0} continue; set p}]]
    }
    error "wuscl: $path has no .subckt[expr {$cell eq {} ? {} : " $cell"}]"
}

# The port order check of LVS.  A cell's order is wuscl::ports (its definition:
# inputs, outputs, analog pins, bias, the kit's supplies); the layout carries it
# as its port indices, which Magic's extraction writes as the .subckt line; the
# Verilog module and the LEF list the pins in it (tests/31, tests/30).  Whoever
# instantiates the cell by position (a SPICE deck, a symbol, a netlister) wires
# it by the schematic's .subckt line, so that line, the layout's and the cell's
# order must be one list.  Returns {} when they are, else what differs.
proc wuscl::port_order_problem {name cdl spice {cell {}}} {
    set want [ports $name]
    set bad {}
    foreach {what path c} [list schematic $cdl $name layout $spice $cell] {
        if {[catch {lindex [subckt_ports $path $c] 1} got]} {
            lappend bad "$what: $got"
        } elseif {[string toupper $got] ne [string toupper $want]} {
            lappend bad "$what ports '$got'"
        }
    }
    if {$bad eq {}} { return {} }
    return "[join $bad {; }]; the cell's order is '$want'"
}

proc wuscl::lvs_result {out} {
    if {![file exists $out]} { error "wuscl: netgen wrote no report $out" }
    set text [slurp $out]
    if {![regexp {Final result:[ \t]*((?:[^\n]*\n?)*)} $text -> tail]} {
        return [dict create match 0 final "no Final result line"]
    }
    # the block ends at the first empty line; netgen puts a lone "." after a match
    set lines {}
    foreach l [split $tail \n] {
        set l [string trim $l]
        if {$l eq {} && $lines ne {}} break
        if {$l ni {{} .}} { lappend lines $l }
    }
    set final [join $lines { }]
    return [dict create match [expr {$final eq "Circuits match uniquely."}] final $final]
}

# --- drivers -------------------------------------------------------------------------

proc wuscl::tsv_write {path header rows} {
    set t "[join $header \t]\n"
    foreach r $rows { append t "[join [lmap c $r {string map {\t { } \n { }} $c}] \t]\n" }
    write_atomic $path $t
}
proc wuscl::tsv_read {path} {
    if {![file exists $path]} { error "wuscl: no results $path (run make first)" }
    set f [open $path]; set lines [split [string trimright [read $f] \n] \n]; close $f
    set head [split [lindex $lines 0] \t]
    set rows {}
    foreach l [lrange $lines 1 end] {
        set d {}
        foreach k $head v [split $l \t] { dict set d $k $v }
        lappend rows $d
    }
    return $rows
}

# DRC of one cell: wrappers and probes built and checked in Magic, their GDS
# checked by KLayout.  Writes OUT/drc.tsv (OUT: build/verify/NAME, or a folder
# of a test's); returns its rows.  The last results go first, so a run that
# stops on an error leaves none to pass.
proc wuscl::verify_drc {name {mag {}} {out {}}} {
    if {$mag eq {}} { set mag [layout_of $name] }
    set mag [file normalize $mag]
    if {$out eq {}} { set out [verifydir $name] }
    file delete [file join $out drc.tsv]
    set dir [file join $out drc]
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    set probe [full_only_probe_mag [file join $dir wuscl_full_only_probe.mag]]
    magic_script $dir [list wuscl::m_verify_drc $name $mag $probe]
    set cases [slurp [file join $dir cases.txt]]
    set mcases [slurp [file join $dir magic_cases.txt]]
    set rows {}
    foreach r [tsv_read [file join $dir magic.tsv]] {
        set layout [dict get $r layout]
        if {[dict exists $mcases [dict get $r case]]} {
            set layout [wrapper_facts [file join $dir [dict get $mcases [dict get $r case]].mag] $name]
        }
        lappend rows [list [dict get $r case] magic [dict get $r count] $layout [dict get $r detail]]
    }
    set jobs {}
    foreach {case top} $cases {
        file delete -force [file join $dir $top.lyrdb]
        lappend jobs [klayout_drc_cmd [file join $dir $top.gds] $top [file join $dir $top.lyrdb]] \
            [file join $dir $top.klayout.log]
    }
    foreach rc [run_jobs $jobs 2] {cmd log} $jobs {
        if {$rc} { error "wuscl: KLayout failed, see $log" }
    }
    foreach {case top} $cases {
        lappend rows [drc_klayout_row $case [file join $dir $top.lyrdb] [wrapper_facts [file join $dir $top.mag] $name]]
    }
    tsv_write [file join $out drc.tsv] {case deck count layout detail} $rows
    return $rows
}

# The row of drc.tsv for the kit deck's report on one case: {case klayout count
# layout detail}, detail "rule (n); ...".  A report not whole is an error (read_lyrdb).
proc wuscl::drc_klayout_row {case report layout} {
    set d [read_lyrdb $report]
    set detail [lmap {k v} [dict get $d rules] { string cat "$k ($v)" }]
    return [list $case klayout [dict get $d count] $layout [join $detail {; }]]
}

# The damaged copies every SCL cell gets, from its definition: the (first) tail
# device's gate net loses its poly contacts, the tail node (tail drain) is cut,
# the first input pair's labels are swapped; then the cell's own `faults`
# (name -> {contact NET TYPE} | {cut NET} | {swap {A B ...}}), by net name.
proc wuscl::lvs_damages {name} {
    set d [celldef $name]
    foreach {dev role conn} [dict get $d devices] {
        if {$role eq "tail" && ![info exists tail]} { set tail $conn }
    }
    if {![info exists tail]} { error "wuscl: $name has no tail device" }
    set out [list \
        contact_[dict get $tail g] [list contact [dict get $tail g] polycont] \
        cut_[dict get $tail d]     [list cut [dict get $tail d]]]
    # a logic cell's first input with its rails swapped (scl_bias has no differential input)
    set in [lindex [inputs $name] 0]
    if {$in ne {}} { lappend out swap_${in}_P_${in}_N [list swap [list ${in}_P ${in}_N]] }
    if {[dict exists $d faults]} {
        dict for {case how} [dict get $d faults] {
            set kind [lindex $how 0]
            set n [dict get {contact 3 cut 2 swap 2} $kind]
            if {[llength $how] != $n || ($kind eq "swap" && [llength [lindex $how 1]] % 2)} {
                error "wuscl: $name: fault $case: '$how' is not {contact NET TYPE}, {cut NET} or {swap {A B ...}}"
            }
            if {[dict exists $out $case]} { error "wuscl: $name: fault $case is already a standard damage" }
            dict set out $case $how
        }
    }
    return $out
}

# The kit netgen setup's tolerance on property KEY (w or l) of device MODEL: the
# `property "-circuitN $dev" tolerance {KEY T} ..` of the device group that lists
# MODEL, the same T for layout (circuit1) and schematic (circuit2) or an error.
# SETUP: another setup file (the tests' own), default the kit's.
proc wuscl::netgen_tolerance {model key {setup {}}} {
    if {$setup eq {}} { set setup [kitfile netgen] }
    set group {}
    set tol {}
    foreach line [split [slurp $setup] \n] {
        set line [string trim $line]
        if {$line eq {set devices {}}} { set group {}; continue }
        if {[regexp {^lappend devices (.*)$} $line -> names]} { lappend group {*}$names; continue }
        if {$model ni $group} continue
        if {[regexp {^property "-circuit([12]) \$dev" tolerance (.*)$} $line -> side pairs]} {
            foreach p $pairs {
                if {[lindex $p 0] eq $key} { dict lappend tol $side [lindex $p 1] }
            }
        }
    }
    set all [lsort -unique [concat {*}[dict values $tol]]]
    if {[dict size $tol] != 2 || [llength $all] != 1 || ![string is double -strict $all] || $all <= 0} {
        error "wuscl: $setup gives no single tolerance on $key of $model (found: [expr {$tol eq {} ? {none} : $tol}])"
    }
    return $all
}

# Schematic-side damaged copies of cell NAME's CDL (its text CDLTEXT): each
# changes the schematic alone, so LVS alone can catch it.
#   cdl_DEV_K_SIDE_past|inside  property K (w, l) of DEV, the first device of
#       each model, made larger (up) or smaller (down) until netgen's measure of
#       the difference |a-b| / ((a+b)/2) is the setup's tolerance T on K times
#       1 + margin (past: must not match) or 1 - margin (inside: must match),
#       margin = spec verify lvs_tolerance_margin.  That is netgen's measure:
#       against a layout w of 0.42 and T = 0.01 it passed w x1.01004 and failed
#       x1.01006 (the limit (2+T)/(2-T) = 1.010050), passed x0.9901, failed x0.99.
#   cdl_ports_A_B  neighbouring ports A and B exchanged in the .subckt line,
#       device lines unchanged (netgen matches pins by name and passes it; the
#       port order check must fail it).
# Returns {case {required match|nomatch what TEXT text CDL-TEXT} ...}.
proc wuscl::cdl_damage_cases {name cdltext} {
    set m [spec verify lvs_tolerance_margin]
    set lines [split $cdltext \n]
    set out {}
    set seen {}
    set i -1
    foreach line $lines {
        incr i
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $w 0]]} continue
        set model [lindex [lsearch -all -inline -not -glob $w *=*] end]
        if {$model in $seen} continue
        lappend seen $model
        set dev [string range [lindex $w 0] 1 end]
        foreach key {w l} {
            if {![regexp "(?:^|\\s)$key=(\\S+)" $line -> v0] || ![string is double -strict $v0]} {
                error "wuscl: $name: device [lindex $w 0] ($model) has no $key= number in its CDL"
            }
            set t [netgen_tolerance $model $key]
            foreach side {up down} {
                foreach where {past inside} {
                    set x [expr {$t * ($where eq "past" ? 1 + $m : 1 - $m)}]
                    set k [expr {$side eq "up" ? (2 + $x) / (2 - $x) : (2 - $x) / (2 + $x)}]
                    set v [format %.8g [expr {$v0 * $k}]]
                    # the value as written must sit on its side of the limit
                    set measure [expr {abs($v - $v0) / (($v + $v0) / 2.0)}]
                    if {($where eq "past") != ($measure > $t)} {
                        error "wuscl: $name: $key=$v against $v0 is not $where the tolerance $t"
                    }
                    regexp -indices "(?:^|\\s)$key=(\\S+)" $line -> at
                    set l [string replace $line [lindex $at 0] [lindex $at 1] $v]
                    dict set out cdl_${dev}_${key}_${side}_$where [dict create \
                        required [expr {$where eq "past" ? "nomatch" : "match"}] \
                        what "[lindex $w 0] ($model) $key $v0 -> $v: [format %.4g [expr {$measure / $t}]] x the setup's tolerance $t" \
                        text [join [lreplace $lines $i $i $l] \n]]
                }
            }
        }
    }
    if {$seen eq {}} { error "wuscl: $name: its CDL has no device line" }
    # neighbouring ports exchanged in the .subckt line
    set i [lsearch -regexp $lines {(?i)^\.subckt\s}]
    if {$i < 0} { error "wuscl: $name: its CDL has no .subckt line" }
    set w [regexp -all -inline {\S+} [lindex $lines $i]]
    for {set p 2} {$p < [llength $w] - 1} {incr p} {
        set a [lindex $w $p]; set b [lindex $w $p+1]
        set l [join [lreplace $w $p $p+1 $b $a] { }]
        dict set out cdl_ports_${a}_$b [dict create required nomatch \
            what "ports $a and $b exchanged in the .subckt line" \
            text [join [lreplace $lines $i $i $l] \n]]
    }
    return $out
}

# Magic's extraction for LVS (no parasitics) of cell NAME's layout (default the
# committed one) into DIR, as verify_lvs extracts it.  Returns the netlist's path.
proc wuscl::lvs_extract {name dir {mag {}}} {
    if {$mag eq {}} { set mag [layout_of $name] }
    set mag [file normalize $mag]
    set dir [file normalize $dir]
    file mkdir $dir
    file delete -force [file join $dir $name.spice]
    magic_script $dir "wuscl::m_load [list $mag]\nwuscl::m_extract_lvs [list $dir]" magic_lvs.log
    return [file join $dir $name.spice]
}

# LVS of one cell and of its damaged copies.  Writes build/verify/NAME/lvs.tsv.
proc wuscl::verify_lvs {name {mag {}} {cdl {}}} {
    if {$mag eq {}} { set mag [layout_of $name] }
    set mag [file normalize $mag]
    set dir [verifydir $name lvs]
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    if {$cdl eq {}} { set cdl [viewfile cdl $name] }
    if {![file exists $cdl]} { error "wuscl: $name has no CDL ($cdl)" }
    set body "set out {}\n"
    append body "wuscl::m_load [list $mag]\n"
    append body "lappend out clean \[list \[wuscl::m_extract_lvs [list $dir]\] 0\]\n"
    append body "lappend out copy \[wuscl::m_plain_copy [list $mag] ${name}__copy [list $dir]\]\n"
    foreach {case how} [lvs_damages $name] {
        set args [lrange $how 1 end]
        set copy ${name}__$case
        switch [lindex $how 0] {
            contact { set call "wuscl::m_damage_contact [list $mag] $args $copy [list $dir]" }
            cut     { set call "wuscl::m_damage_cut [list $mag] $args $copy [list $dir]" }
            swap    { set call "wuscl::m_damage_swap [list $mag] $args $copy [list $dir]" }
        }
        append body "lappend out [list $case] \[$call\]\n"
    }
    append body "wuscl::write_atomic [list [file join $dir cases.txt]] \$out\n"
    magic_script $dir $body
    # each copy's extraction with parasitics, in a fresh session (m_extract_pex)
    set body {}
    foreach case [concat copy [dict keys [lvs_damages $name]]] {
        append body "wuscl::m_load [list [file join $dir ${name}__$case.mag]]\nwuscl::m_extract_pex [list $dir]\n"
    }
    magic_script $dir $body magic_pex.log
    set cases [slurp [file join $dir cases.txt]]
    # the netlist `make cells` extracted for LVS, checked against the same CDL
    lappend cases cells_lvs [list [file join [rundir cells $name] $name.lvs.spice] 0]
    set damages [lvs_damages $name]
    set rows {}
    foreach {case r} $cases {
        set required [expr {$case in {clean copy cells_lvs} ? "match" : "nomatch"}]
        set damage [expr {[dict exists $damages $case] ? [dict get $damages $case] : "none"}]
        if {![file exists [lindex $r 0]]} {
            lappend rows [list $case $required nomatch 0 $damage "missing [lindex $r 0]" {}]
            continue
        }
        lassign $r spice n
        set cell [lindex [split [file tail $spice] .] 0]
        set res [lvs_compare $name $spice $cell $cdl [file join $dir $case.lvs.out]]
        lappend rows [list $case $required [expr {[dict get $res match] ? "match" : "nomatch"}] $n $damage \
                          [dict get $res final] [dict get $res ports]]
    }
    # the schematic's damaged copies against the layout's extraction
    set clean [lindex [dict get $cases clean] 0]
    file mkdir [file join $dir cdl]
    dict for {case d} [cdl_damage_cases $name [slurp $cdl]] {
        set copy [file join $dir cdl $name.$case.cdl]
        write_atomic $copy [dict get $d text]
        set res [lvs_compare $name $clean $name $copy [file join $dir $case.lvs.out]]
        lappend rows [list $case [dict get $d required] [expr {[dict get $res match] ? "match" : "nomatch"}] 1 \
                          [dict get $d what] [dict get $res final] [dict get $res ports]]
    }
    tsv_write [file join [verifydir $name] lvs.tsv] {case required result damaged damage final ports} $rows
    return $rows
}

# Kit XOR: each cell's GDS (written by Magic from its committed .mag) against
# every cell of the kit's hd library, on the spec's layers (bin/kit_xor.py).
# Writes build/verify/xor.tsv; returns its rows as dicts.
proc wuscl::verify_xor {names} {
    variable root
    set dir [verifydir xor]
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    set body {}
    set pairs {}
    foreach name $names {
        set mag [file normalize [layout_of $name]]
        append body "wuscl::m_load [list $mag]\nmagic::gds write [list $name.gds]\n"
        lappend pairs $name=[file join $dir $name.gds]
    }
    magic_script $dir $body
    set kit [kit]
    set hd [spec kit hd]
    set out [file join [verifydir {}] xor.tsv]
    file delete -force $out
    set cmd [list klayout -b -r [file join $root bin kit_xor.py] \
        -rd kit=[file join $kit $hd gds [file tail $hd].gds] \
        -rd lyp=[file join $kit libs.tech klayout tech [spec kit name].lyp] \
        -rd layers=[join [spec verify xor_layers] ,] \
        -rd cells=[join $pairs ,] \
        -rd control=[spec verify kit_control] \
        -rd grid=[spec template grid] \
        -rd out=$out]
    if {[catch {exec {*}$cmd >& [file join $dir kit_xor.log]}] || ![file exists $out]} {
        error "wuscl: kit XOR failed: [slurp [file join $dir kit_xor.log]]"
    }
    return [tsv_read $out]
}

# --- verdicts (shared by bin/*.tcl; the tests check the same things one by one) --

# DRC: the wrappers have no error in either deck.  A probe is judged by what
# it adds to the plain tap wrapper (so a fault of the cell is reported once,
# by the wrappers, and does not hide the probes): at the rule it adds nothing,
# one grid step below it adds at least one error, in each deck.
# Returns a list of problems.
#
# Magic's rows count only with the proof of its style: the untapped-well probe
# (case full_only) gave exactly the spec's errors in the style the spec names, and
# the cell alone (case alone) gave each of spec verify untapped_rules.
proc wuscl::drc_problems {rows} {
    set bad {}
    set base {}
    set seen {}
    foreach r $rows {
        lassign $r case deck count
        if {$case eq "taps"} { dict set base $deck $count }
        dict set seen $deck $case 1
    }
    if {[dict exists $seen magic]} {
        foreach need {full_only alone} {
            if {![dict exists $seen magic $need]} { lappend bad "$need: no Magic row (no proof of Magic's DRC style)" }
        }
    }
    foreach r $rows {
        lassign $r case deck count layout detail
        if {$case eq "full_only"} {
            set style [expr {[regexp {^style=(.*)$} $layout -> s] ? $s : "unknown"}]
            set wrong [drc_probe_problem $style [drc_detail_rules $detail]]
            if {$wrong ne ""} { lappend bad "full_only: $deck: $wrong" }
            continue
        }
        if {$case eq "alone"} {
            set got [drc_detail_rules $detail]
            foreach rule [spec verify untapped_rules] {
                if {![dict exists $got $rule]} {
                    lappend bad "alone: $deck found no $rule on the cell without taps ($count: $detail)"
                }
            }
            continue
        }
        if {![string match probe_* $case]} {
            if {$count != 0} { lappend bad "$case: $deck found $count ([lindex $r 4])" }
            continue
        }
        if {![dict exists $base $deck]} { lappend bad "$case: no taps case for $deck"; continue }
        set added [expr {$count - [dict get $base $deck]}]
        if {[string match *_below $case] && $added < 1} {
            lappend bad "$case: $deck found nothing one grid step below the rule"
        } elseif {[string match *_at $case] && $added != 0} {
            lappend bad "$case: $deck found $added error(s) at exactly the rule ([lindex $r 4])"
        }
    }
    return $bad
}
# The rules of a Magic row's detail ("TEXT (n); ..."): {rule n ...}.
proc wuscl::drc_detail_rules {detail} {
    set rules {}
    foreach item [split [string map {"; " \x1f} $detail] \x1f] {
        if {[regexp {^(.*) \((\d+)\)$} [string trim $item] -> text n]} { dict incr rules [drc_rule_name $text] $n }
    }
    return $rules
}
# LVS: every row gets the verdict it requires: the layout and its undamaged copy
# match, each damaged copy does not; a schematic copy inside the setup's
# tolerance matches, one past it or with two ports exchanged does not.
proc wuscl::lvs_problems {rows} {
    set bad {}
    foreach r $rows {
        lassign $r case required result damaged damage final ports
        if {$result ne $required} {
            lappend bad "$case ($damage): $result, must be $required (netgen: $final; ports: $ports)"
        }
    }
    return $bad
}
proc wuscl::xor_problems {rows} {
    set bad {}
    set control [spec verify kit_control]
    foreach r $rows {
        set k [dict get $r kind]; set e [dict get $r equal]
        switch $k {
            cell          { if {$e != 0} { lappend bad "[dict get $r cell] equals kit cell [dict get $r equal_to]" } }
            control_self  { if {$e != 1} { lappend bad "control: $control differs from itself" } }
            control_scan  { if {$control ni [dict get $r equal_to]} { lappend bad "control: scan did not find $control" } }
            control_shift { if {$e != 0 || [dict get $r bbox_same] != 1} { lappend bad "control: a one-grid shift was not seen" } }
        }
    }
    return $bad
}

# The kit cell run through the same DRC wrappers as a control.
proc wuscl::kit_control_mag {} {
    set c [spec verify kit_control]
    return [file join [kit] [spec kit hd] mag $c.mag]
}
