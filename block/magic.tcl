# block/magic.tcl -- merged-layout sign-off of the routed block in Magic:
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/magic.tcl </dev/null
# Reads build/block/<name>.def with the cells' .mag views (ours from
# libs.ref/wuscl/mag, the kit's hd cells from the kit, which point at the kit GDS).
# Writes into build/block/:
#     magic_drc.txt                 Magic's DRC errors of the block, by rule, in the style read back
#                                   (wuscl::m_drc, spec verify drc_style); the DRC cases: the block
#                                   plus one met1 shape at the rail spacing / one grid step closer
#                                   (spec block drc_probe), each shape's box (um) and Magic DRC count;
#                                   the session's proof of its style: the untapped-well probe's
#                                   errors by rule (wuscl::m_drc_full_only_probe)
#     magic/<name>.spice            extracted netlist for LVS (ext2spice lvs)
#     magic_rc/<name>.rc.spice      flat extraction with every capacitance (the bias coupling test)
#     cases/lvs_cut/<name>.spice    the block with the routing on one bias pin cut (spec block lvs_probe)
# Magic writes no GDS: the block's merged GDS is assembled from the cells' own GDS
# (block/merge.tcl), as ORFS assembles it; Magic's `gds write` of the hierarchy
# would add fix-up shapes in the parent that no cell's GDS holds.
lappend auto_path [file normalize [file join [file dirname [info script]] .. tcl]]
package require wuscl
source [file join [file dirname [info script]] block.tcl]
# the cells it reads may be open in other Magic sessions; it writes none of them
wuscl::m_no_file_locks

set top [wuscl::block::name]
set out [wuscl::block::dir]
set route [wuscl::block::result [file join $out route.txt]]
file delete [file join $out magic_drc.txt]
file delete -force [file join $out magic] [file join $out cases]
file mkdir [file join $out magic] [file join $out cases lvs_cut]

# --- read the routed block ------------------------------------------------------------------
lef read [wuscl::kitfile techlef]
set cellviews [lmap c [wuscl::block::cells] {wuscl::block::view mag $c}]
addpath [file dirname [lindex $cellviews 0]]   ;# def read loads the cells' .mag from here
def read [file join $out $top.def]
load $top
select top cell
expand

# --- helpers -------------------------------------------------------------------------------------
drc euclidean on
# all errors of the top cell and every cell below it, in the spec's style read back
# (wuscl::m_drc, as every Magic DRC of the flow): {rule count ...}
set drc_style {}
proc drc_errors {} {
    global drc_style
    set d [wuscl::m_drc]
    set drc_style [dict get $d style]
    set r {}
    foreach {why boxes} [dict get $d why] { dict incr r $why [llength $boxes] }
    return $r
}
proc total {errs} {
    set n 0
    dict for {k v} $errs { incr n $v }
    return $n
}
proc um {v} { return [format %.3fum $v] }
proc box_um {x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1] }
# paint types under the box, over the whole hierarchy
proc paint_under {type} {
    select clear
    select area $type
    set w [lindex [what -list] 0]
    select clear
    return $w
}
proc extract_to {dir} {
    global top
    select top cell
    extract path $dir
    extract no all
    extract all
    ext2spice lvs
    ext2spice -p $dir -o [file join $dir $top.spice]
}

# --- parasitic extraction of the block as routed (tests/51_block_bias_coupling) ----------------------
# Flat, every capacitance (spec extract style cthresh): the bias nets' capacitance to each
# neighbouring net, over the cells' own nets too.  The first extraction of the session:
# after `extract no all` (extract_to) Magic's default options do not come back as they were.
proc extract_rc {dir} {
    global top
    select top cell
    extract path $dir
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh [dict get [wuscl::spec extract style] cthresh]
    ext2spice -p $dir -o [file join $dir $top.rc.spice]
}
file delete -force [file join $out magic_rc]
file mkdir [file join $out magic_rc]
extract_rc [file join $out magic_rc]

# --- sign-off of the block as routed -------------------------------------------------------------
set errs [drc_errors]
set t "# written by block/magic.tcl\n"
append t "drc_style $drc_style\n"
append t "cell_views [list $cellviews]\n"
append t "magic_drc_errors [total $errs]\n"
dict for {why n} $errs { append t "rule [list $why] $n\n" }
extract_to [file join $out magic]

# --- DRC case: one met1 shape below the lowest VGND rail ---------------------------------------------
# Inside: exactly the spacing from the rail (must pass); past: one manufacturing
# grid step closer (must fail).  The spot is the first one along the rail with no
# other met1 within the spacing of the shape.
set probe [wuscl::spec block drc_probe]
set grid [wuscl::spec template grid]
set space [dict get $probe space]
set pw [dict get $probe width]
set plen [dict get $probe length]
lassign [dict get $route core_um] cx0 cy0 cx1 cy1
set rail_bottom [expr {$cy0 - [wuscl::spec template rail_width] / 2.0}]
set spot {}
for {set x $cx0} {$x + $plen < $cx1} {set x [expr {$x + [wuscl::spec template site_width]}]} {
    # halo: the shape grown by the spacing on all sides except the rail side
    box_um [expr {$x - $space}] [expr {$rail_bottom - $space - $pw - $space}] \
           [expr {$x + $plen + $space}] [expr {$rail_bottom - $grid}]
    if {[paint_under [dict get $probe layer]] eq {}} { set spot $x; break }
}
if {$spot eq {}} { error "wuscl: block: no free spot for the DRC probe below the rail" }
append t "drc_probe_x [format %.3f $spot]\n"
foreach {case gap} [list inside $space past [expr {$space - $grid}]] {
    set y1 [expr {$rail_bottom - $gap}]
    box_um $spot [expr {$y1 - $pw}] [expr {$spot + $plen}] $y1
    paint [dict get $probe layer]
    set e [drc_errors]
    append t "drc_case_${case}_gap $gap\n"
    append t "drc_case_${case}_errors [total $e]\n"
    # the same shape goes into the merged GDS for the KLayout deck (block/merge.tcl)
    append t "drc_case_${case}_box [lmap v [list $spot [expr {$y1 - $pw}] [expr {$spot + $plen}] $y1] {format %.3f $v}]\n"
    box_um $spot [expr {$y1 - $pw}] [expr {$spot + $plen}] $y1
    erase [dict get $probe layer]
}
set back [drc_errors]
if {[total $back] != [total $errs]} { error "wuscl: block: DRC probe not cleanly removed" }

# --- LVS case: cut the routing on one bias pin --------------------------------------------------------
# Over each of the pin's shapes, grown by the margin (less than any same-layer
# spacing, so only paint touching this pin is hit), erase the block's own paint of
# that layer and of the cuts landing on it: every routed connection onto the pin
# is cut and no other net is touched.  The cell's own pin shapes stay (they are
# in the subcell).
set cut_types {li1 {mcon} met1 {metal1 mcon via1} met2 {metal2 via1 via2} met3 {metal3 via2 via3}}
lassign [dict get $route lvs_probe] inst pin
set g [dict get [wuscl::spec block lvs_probe] margin]
foreach {layer x0 y0 x1 y1} [lindex [dict get $route lvs_probe_shapes] 0] {
    box_um [expr {$x0 - $g}] [expr {$y0 - $g}] [expr {$x1 + $g}] [expr {$y1 + $g}]
    foreach type [dict get $cut_types $layer] { erase $type }
}
append t "lvs_case_cut $inst $pin\n"
extract_to [file join $out cases lvs_cut]

# --- the session's proof of its DRC style: the untapped-well probe ------------------------------
# (the last: it loads another cell) -- a style that slipped finds none of its errors
# and stops the run here, with no magic_drc.txt
set style_probe [wuscl::m_drc_full_only_probe [wuscl::full_only_probe_mag [file join $out wuscl_full_only_probe.mag]]]
append t "full_only_probe_style [dict get $style_probe style]\n"
append t "full_only_probe [dict get $style_probe rules]\n"

wuscl::write_atomic [file join $out magic_drc.txt] $t
puts $t
quit -noprompt
