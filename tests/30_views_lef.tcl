# 30_views_lef: the committed LEF is what Magic writes from the committed
# layout, and it has the kit's own form (sky130_fd_sc_hd.lef), checked against
# the layout's nets as this test traces them from the .mag's rects (li1, met1,
# met2 and the poly and diffusion that join them; not by Magic's LEF writer) and
# against forms read from the kit's LEF, not typed:
#   - a signal pin is the whole geometry of its net on the net's top routing
#     layer, and only that: the connected li1 shape that holds the label for a
#     net that stays on li1; its met1 for a net tied on met1 (scl_xor2_1's A_P
#     and A_N: their gate pads alternate along one strip and meet on met1); its
#     met2 for the bias pins.  The net's lower layers (li1 pads, contact
#     landings) are OBS, nothing of its top layer is.  The kit builds its pins
#     so: none of its signal pins holds li1 and met1 together (counted here), and
#     a pin tied on met1 (fa_1 A, dfrtp_1 RESET_B, labelled on li1 as ours are)
#     is met1 only with its li1 pads in OBS.  The label stays on li1 (spec
#     template pin_layer); OpenROAD reaches a met1-tied pin on its met1
#     (tests/36_tools_openroad.tcl routes to it, and fails with the met1 in OBS);
#   - the LEF's li1, met1 and met2 (pins + OBS) are the layout's: nothing is lost;
#   - supply pins on the rails: met1 only, SHAPE ABUTMENT, the rail's extent --
#     the form most kit cells give VPWR/VGND; the well pins VNB/VPB keep no SHAPE;
#   - the bias pins are met2 only and USE ANALOG (spec bias lef_use);
#   - no NOWIREEXTENSIONATPIN (obsolete since LEF 5.6: OpenROAD warns).
# Each has damaged copies that must fail: the old -pinonly pin (label box only),
# one rect dropped or one grid step added to a li1 pin; for every pin tied
# above its pads (the bias pins, xor2's A_P/A_N): the tie dropped from the pin,
# moved to OBS or also in OBS, a pad missing, the pads put into the pin (li1 and
# met1 in one pin, a form the kit never writes); li1 on a supply pin, SHAPE
# dropped, USE SIGNAL on a bias pin.
source [file join [file dirname [info script]] lib.tcl]

# pin name -> list of {layer x1 y1 x2 y2} from a LEF text
proc lef_pins {text} {
    set pins {}
    set pin {}; set layer {}
    foreach line [split $text \n] {
        set w [string trim $line]
        if {[regexp {^PIN (\S+)} $w -> pin]} { dict set pins $pin {}; continue }
        if {[regexp {^END (\S+)} $w -> e] && $e eq $pin} { set pin {}; continue }
        if {$pin eq ""} continue
        if {[regexp {^LAYER (\S+)} $w -> layer]} continue
        if {[regexp {^RECT (\S+) (\S+) (\S+) (\S+)} $w -> a b c d]} { dict lappend pins $pin [list $layer $a $b $c $d] }
    }
    return $pins
}
# port label name -> {layer x1 y1 x2 y2} (um) from a .mag text (plain labels
# name internal nets and are no pins)
proc mag_labels {text} {
    set g [wuscl::spec template grid]
    set l {}
    foreach {- layer a b c d name} [regexp -all -inline {\nflabel (\S+) s? ?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ \S+ \d+ \d+ \d+ \d+ (\S+)\nport } $text] {
        dict set l $name [list [dict get {locali li1 metal1 met1 metal2 met2 nwell nwell pwell pwell} $layer] \
            [expr {$a*$g}] [expr {$b*$g}] [expr {$c*$g}] [expr {$d*$g}]]
    }
    return $l
}
# the OBS rects of a LEF text: {layer x1 y1 x2 y2} ...
proc lef_obs {text} {
    set r {}
    if {![regexp {\n\s*OBS\n(.*?)\n\s*END\n} $text -> body]} { return {} }
    set layer {}
    foreach line [split $body \n] {
        set w [string trim $line]
        if {[regexp {^LAYER (\S+)} $w -> layer]} continue
        if {[regexp {^RECT (\S+) (\S+) (\S+) (\S+)} $w -> a b c d]} { lappend r [list $layer $a $b $c $d] }
    }
    return $r
}
# pins whose label box is not covered by the pin's own rects on the label's
# layer -- or, for a pin on a layer above its label (a net tied above its
# pads), by the LEF's OBS on that layer, where the net's pads are -- sampled on
# the manufacturing grid, edges included
proc pins_off_shape {lef mag} {
    set g [wuscl::spec template grid]
    set bad {}
    set pins [lef_pins $lef]
    dict for {name lab} [mag_labels $mag] {
        lassign $lab layer x1 y1 x2 y2
        set rects {}
        if {[dict exists $pins $name]} {
            foreach r [dict get $pins $name] { if {[lindex $r 0] eq $layer} { lappend rects [lrange $r 1 end] } }
            set above [lmap r [dict get $pins $name] {expr {[layer_rank [lindex $r 0]] > [layer_rank $layer]}}]
            if {![llength $rects] && [llength $above] && [lsearch $above 0] < 0} {
                foreach r [lef_obs $lef] { if {[lindex $r 0] eq $layer} { lappend rects [lrange $r 1 end] } }
            }
        }
        set ok 1
        for {set x $x1} {$x <= $x2 + 1e-9 && $ok} {set x [expr {$x + $g}]} {
            for {set y $y1} {$y <= $y2 + 1e-9 && $ok} {set y [expr {$y + $g}]} {
                set in 0
                foreach r $rects {
                    lassign $r a b c d
                    if {$x >= $a - 1e-6 && $x <= $c + 1e-6 && $y >= $b - 1e-6 && $y <= $d + 1e-6} { set in 1; break }
                }
                if {!$in} { set ok 0 }
            }
        }
        if {!$ok} { lappend bad $name }
    }
    return $bad
}
# the routing layers, bottom up; a layer's rank (-1: not a routing layer)
set ::routing {li1 met1 met2 met3}
proc layer_rank {layer} { lsearch -exact $::routing $layer }
# move the first RECT of pin P by dx um
proc move_pin {lef p dx} {
    set i [string first "PIN $p\n" $lef]
    regexp -start $i -indices {RECT (\S+) (\S+) (\S+) (\S+) ;} $lef all
    regexp -start $i {RECT (\S+) (\S+) (\S+) (\S+) ;} $lef - a b c d
    set new [format "RECT %.3f %s %.3f %s ;" [expr {$a+$dx}] $b [expr {$c+$dx}] $d]
    return [string replace $lef {*}$all $new]
}

foreach name [wuscl::cellnames] {
    set lef [wuscl::viewfile lef $name]
    set now [slurp $lef]
    set old [committed $lef]
    set mag [slurp [wuscl::viewfile mag $name]]
    check ${name}_lef_built {$now ne ""} "no $lef"
    check ${name}_lef_equals_regenerated {$old ne "" && [string trim $old] eq [string trim $now]} "committed LEF differs from Magic's"
    check ${name}_lef_class_site {[regexp {CLASS CORE ;} $now] && [regexp "SITE [wuscl::spec template site] ;" $now]}
    set W [expr {[regexp {FIXED_BBOX 0 0 (\d+)} $mag -> w] ? $w * [wuscl::spec template grid] : -1}]
    check ${name}_lef_size {[regexp {SIZE (\S+) BY (\S+) ;} $now -> a b] && abs($a - $W) < 1e-6 && abs($b - [wuscl::spec template height]) < 1e-6}
    set pins [lef_pins $now]
    check ${name}_lef_pins_are_ports {[lsort [dict keys $pins]] eq [lsort [wuscl::ports $name]]} "[lsort [dict keys $pins]]"
    # in the cell's port order, as the CDL's .subckt line, the Verilog module and the layout's port indices (tests/11, 31)
    check ${name}_lef_pin_order {[dict keys $pins] eq [wuscl::ports $name]} "[dict keys $pins]"
    lassign [wuscl::ports $name] p0 p1
    set swapped [string map [list "PIN $p0\n" "PIN $p1\n" "PIN $p1\n" "PIN $p0\n" "END $p0\n" "END $p1\n" "END $p1\n" "END $p0\n"] $now]
    check ${name}_lef_pin_order_two_exchanged_fails {[dict keys [lef_pins $swapped]] ne [wuscl::ports $name]}
    set off [pins_off_shape $now $mag]
    check ${name}_pins_on_their_shapes {[llength $off] == 0} "off shape: $off"
    # the logic pins' labels on the template's pin layer (their LEF layer is
    # their net's top layer: tests below)
    set labs [mag_labels $mag]
    foreach p [wuscl::ports $name] {
        if {$p in [concat [wuscl::spec bias pins] {VPWR VGND VPB VNB}]} continue
        set layer [expr {[dict exists $labs $p] ? [lindex [dict get $labs $p] 0] : "none"}]
        check ${name}_${p}_label_on_[wuscl::spec template pin_layer] {$layer eq [wuscl::spec template pin_layer]} "$p labelled on $layer"
    }
    # a layout whose first input's label moved up to met1 is seen so
    # (a bias cell has no logic input: its first analog pin)
    set p [expr {[llength [wuscl::inputs $name]] ? "[lindex [wuscl::inputs $name] 0]_P" : [lindex [wuscl::analog_pins $name] 0]}]
    regsub "\nflabel locali (\[^\n\]* $p\nport )" $mag "\nflabel metal1 \\1" up
    check ${name}_label_on_met1_is_seen {$up ne $mag && [lindex [dict get [mag_labels $up] $p] 0] eq "met1"}
    foreach p [wuscl::spec bias pins] {
        set layers [lmap r [dict get $pins $p] {lindex $r 0}]
        check ${name}_${p}_on_[wuscl::spec bias layer] {[lsearch $layers [wuscl::spec bias layer]] >= 0} "$p on $layers"
    }
    # just past the limit: a pin moved off its label by one grid step more than
    # its overlap fails; moved within its shape it passes.  The pin: the first
    # logic port whose pin is one rect on its label's layer (moving it left by s
    # keeps the label covered while s <= c - lx2).
    set ip {}
    foreach p [wuscl::ports $name] {
        set rs [dict get $pins $p]
        if {$p ni [concat [wuscl::spec bias pins] {VPWR VGND VPB VNB}] && [llength $rs] == 1 && [lindex $rs 0 0] eq [lindex [dict get $labs $p] 0]} { set ip $p; break }
    }
    check ${name}_lef_has_a_one_rect_pin_to_move {$ip ne ""}
    if {$ip eq ""} continue
    lassign [dict get $labs $ip] - lx1 - lx2 -
    lassign [lindex [dict get $pins $ip] 0] - a - c -
    set slack [expr {$c - $lx2}]
    set past [expr {$slack + [wuscl::spec template grid]}]
    check ${name}_pin_moved_off_fails {[lsearch [pins_off_shape [move_pin $now $ip [expr {-$past}]] $mag] $ip] >= 0}
    check ${name}_pin_moved_to_limit_passes {[llength [pins_off_shape [move_pin $now $ip [expr {-$slack}]] $mag]] == 0}
    check ${name}_lef_equality_catches_a_move {[string trim [move_pin $now $ip 0.005]] ne [string trim $now]}
}


# --- the kit's form -------------------------------------------------------------------

# pin name -> {use U shape S} from a LEF text (shape "" when the pin has none)
proc lef_pin_attrs {text} {
    set d {}
    set pin {}
    foreach line [split $text \n] {
        set w [string trim $line]
        if {[regexp {^PIN (\S+)} $w -> pin]} { dict set d $pin {use {} shape {}}; continue }
        if {$pin eq ""} continue
        if {[regexp {^END (\S+)} $w -> e] && $e eq $pin} { set pin {}; continue }
        if {[regexp {^USE (\S+) ;} $w -> u]} { dict set d $pin use $u }
        if {[regexp {^SHAPE (\S+) ;} $w -> sh]} { dict set d $pin shape $sh }
    }
    return $d
}
# each MACRO of a LEF text: name -> its text
proc lef_macros {text} {
    set d {}
    set name {}
    foreach line [split $text \n] {
        if {[regexp {^MACRO (\S+)} $line -> name]} { set body {}; continue }
        if {$name eq ""} continue
        if {$line eq "END $name"} { dict set d $name $body; set name {}; continue }
        append body $line \n
    }
    return $d
}
# um -> integer grid units (the manufacturing grid)
proc gu {v} { return [expr {int(round($v / [wuscl::spec template grid]))}] }
proc gu_rects {rects} { lmap r $rects { lmap v $r { gu $v } } }

# The supply form each kit CORE cell gives VPWR and VGND: pin -> the most common
# {shape layers y1 y2} over the kit's LEF (met1 rect's y extent).
proc kit_supply_form {} {
    set f [open [file join [wuscl::kit] [wuscl::spec kit hd] lef sky130_fd_sc_hd.lef]]
    set t [read $f]; close $f
    set count {}
    dict for {m body} [lef_macros $t] {
        if {![regexp {(?:^|\n)\s*CLASS CORE ;} $body]} continue
        set attrs [lef_pin_attrs $body]
        set pins [lef_pins $body]
        foreach p {VPWR VGND} {
            if {![dict exists $pins $p]} continue
            set layers [lsort -unique [lmap r [dict get $pins $p] {lindex $r 0}]]
            set ys [lmap r [dict get $pins $p] {if {[lindex $r 0] ne "met1"} continue; lrange $r 2 4}]
            set form [list [dict get $attrs $p shape] $layers {*}[lrange [lindex $ys 0] 0 0] [lindex $ys 0 2]]
            dict incr count [list $p $form]
        }
    }
    set best {}
    dict for {k n} $count {
        lassign $k p form
        if {![dict exists $best $p] || $n > [lindex [dict get $best $p] 1]} { dict set best $p [list $form $n] }
    }
    return $best
}
# the ports of a .mag text: {name label-layer use ...}
proc mag_ports {text} {
    set r {}
    foreach {- layer name use} [regexp -all -inline {\nflabel (\S+) [^\n]* (\S+)\nport \d+ \S+ (\S+)} $text] {
        lappend r $name $layer $use
    }
    return $r
}
# supply pins on the rails (power/ground ports labelled on metal) whose LEF form
# differs from the kit's: {pin why ...}; the well pins must carry no SHAPE
proc supply_form_bad {lef mag kit width} {
    set bad {}
    set pins [lef_pins $lef]
    set attrs [lef_pin_attrs $lef]
    foreach {port layer use} [mag_ports $mag] {
        if {$use ni {power ground}} continue
        if {![string match metal* $layer]} {
            if {[dict get $attrs $port shape] ne ""} { lappend bad $port "well pin with SHAPE [dict get $attrs $port shape]" }
            continue
        }
        lassign [lindex [dict get $kit $port] 0] kshape klayers ky1 ky2
        set layers [lsort -unique [lmap r [dict get $pins $port] {lindex $r 0}]]
        if {[dict get $attrs $port shape] ne $kshape} { lappend bad $port "SHAPE '[dict get $attrs $port shape]', kit '$kshape'" }
        if {$layers ne $klayers} { lappend bad $port "layers $layers, kit $klayers" }
        set rects [dict get $pins $port]
        if {[llength $rects] != 1} { lappend bad $port "[llength $rects] rects"; continue }
        lassign [lindex $rects 0] - x1 y1 x2 y2
        if {[gu $x1] != 0 || [gu $x2] != [gu $width] || [gu $y1] != [gu $ky1] || [gu $y2] != [gu $ky2]} {
            lappend bad $port "rail $x1 $y1 $x2 $y2, kit y $ky1..$ky2 over the width"
        }
    }
    return $bad
}

# What each Magic sky130A type conducts on: the routing layers and the two
# below them (poly, diff), so that a net joined through a poly bar or a shared
# diffusion is one net.  A contact is on both of its layers; a gate (nmos, ...)
# is poly only, so the diffusions on either side of it stay apart.
set ::conducts {
    locali li1  viali {li1 met1}  metal1 met1  via1 {met1 met2}  metal2 met2  via2 {met2 met3}  metal3 met3
    polycont {poly li1}  poly poly
    nmos poly  nmoslvt poly  pmos poly  pmoshvt poly  pmoslvt poly  scnmos poly  scpmoshvt poly
    ndiffc {diff li1}  pdiffc {diff li1}  psubdiffcont {diff li1}  nsubdiffcont {diff li1}
    ndiff diff  pdiff diff  psubdiff diff  nsubdiff diff
}
# {layers rect} of every conducting rect of a .mag text (grid units: the .mag
# counts in them).  A type that looks conducting but is not in ::conducts stops
# the test: its nets would be cut.
proc mag_items {text} {
    set items {}
    set type {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> type]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        if {[dict exists $::conducts $type]} {
            lappend items [list [dict get $::conducts $type] [list $a $b $c $d]]
        } elseif {[regexp {diff|cont|metal|via|mos|poly|locali} $type]} {
            error "tests/30: the layout has $type, which conducts: add it to ::conducts"
        }
    }
    return $items
}
# two rects {x1 y1 x2 y2} connect when they overlap or share an edge (not a corner)
proc rects_touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}
# two rects share area
proc rects_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}
proc uf_root {parent i} {
    while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
    return $i
}
# the layout's nets: one list of items per connected piece (two items join
# when they share a layer and overlap or share an edge)
proc mag_nets {items} {
    if {[info exists ::nets_of($items)]} { return $::nets_of($items) }
    set parent {}
    set bylayer {}
    set i 0
    foreach it $items {
        lappend parent $i
        foreach l [lindex $it 0] { dict lappend bylayer $l $i }
        incr i
    }
    dict for {l ids} $bylayer {
        set n [llength $ids]
        for {set a 0} {$a < $n} {incr a} {
            set i [lindex $ids $a]
            set ri [lindex $items $i 1]
            for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
                set j [lindex $ids $b]
                if {![rects_touch $ri [lindex $items $j 1]]} continue
                set x [uf_root $parent $i]; set y [uf_root $parent $j]
                if {$x != $y} { lset parent $x $y }
            }
        }
    }
    set nets {}
    set i 0
    foreach it $items { dict lappend nets [uf_root $parent $i] $it; incr i }
    return [set ::nets_of($items) [dict values $nets]]
}
# a net's rects on one layer
proc net_on {net layer} { lmap it $net {if {$layer ni [lindex $it 0]} continue; lindex $it 1} }
# the highest routing layer a net reaches ("" for none)
proc net_top {net} {
    set top ""
    foreach it $net { foreach l [lindex $it 0] { if {[layer_rank $l] > [layer_rank $top]} { set top $l } } }
    return $top
}
# the net holding a label {layer x1 y1 x2 y2} (um): the one with a rect on the
# label's layer under the label box ({} when none is)
proc label_net {nets lab} {
    set box [lindex [gu_rects [list [lrange $lab 1 end]]] 0]
    lassign $box x1 y1 x2 y2
    foreach net $nets {
        foreach r [net_on $net [lindex $lab 0]] {
            lassign $r a b c d
            if {min($c, $x2) >= max($a, $x1) && min($d, $y2) >= max($b, $y1)} { return $net }
        }
    }
    return {}
}
# do two rect lists cover the same area?  Each list painted on the grid of
# all their edges (coordinate-compressed), cell by cell.
proc same_area {A B} {
    set xs {}; set ys {}
    foreach r [concat $A $B] { lassign $r x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set i 0; foreach x $xs { set xi($x) $i; incr i }
    set i 0; foreach y $ys { set yi($y) $i; incr i }
    set k 0
    foreach S [list $A $B] {
        foreach r $S {
            lassign $r x1 y1 x2 y2
            for {set i $xi($x1)} {$i < $xi($x2)} {incr i} {
                for {set j $yi($y1)} {$j < $yi($y2)} {incr j} { set cell($k,$i,$j) 1 }
            }
        }
        incr k
    }
    foreach c [array names cell 0,*] { if {![info exists cell(1,[string range $c 2 end])]} { return 0 } }
    foreach c [array names cell 1,*] { if {![info exists cell(0,[string range $c 2 end])]} { return 0 } }
    return 1
}
# the LEF's rects on LAYER (pins and OBS), grid units
proc lef_layer {lef layer} {
    set all {}
    dict for {p rs} [lef_pins $lef] { foreach r $rs { if {[lindex $r 0] eq $layer} { lappend all [lrange $r 1 end] } } }
    foreach r [lef_obs $lef] { if {[lindex $r 0] eq $layer} { lappend all [lrange $r 1 end] } }
    return [gu_rects $all]
}
# Pins that are not their net's whole top routing layer and only that, or whose
# net shows in OBS on that layer: {pin why ...}; and, as pin "-", each routing
# layer whose LEF shapes (pins + OBS) are not the layout's, so nothing is lost
# (a pad missing, a pin grown).  Every port labelled on a routing layer: the
# logic and bias pins and the supplies on their rails (their wells are no net here).
proc net_pins_bad {lef mag} {
    set bad {}
    set pins [lef_pins $lef]
    set obs [lef_obs $lef]
    set nets [mag_nets [mag_items $mag]]
    foreach layer $::routing {
        set want [concat {*}[lmap net $nets {net_on $net $layer}]]
        if {![same_area [lef_layer $lef $layer] $want]} { lappend bad - "the LEF's $layer (pins + OBS) is not the layout's" }
    }
    dict for {p lab} [mag_labels $mag] {
        if {[layer_rank [lindex $lab 0]] < 0} continue
        set net [label_net $nets $lab]
        set top [net_top $net]
        if {$top eq ""} { lappend bad $p "its label lies on no shape of the layout"; continue }
        set rs [expr {[dict exists $pins $p] ? [dict get $pins $p] : {}}]
        set layers [lsort -unique [lmap r $rs {lindex $r 0}]]
        if {$layers ne $top} { lappend bad $p "pin on {$layers}, its net's top routing layer is $top" }
        set mine [net_on $net $top]
        if {![same_area [gu_rects [lmap r $rs {if {[lindex $r 0] ne $top} continue; lrange $r 1 end}]] $mine]} {
            lappend bad $p "pin is not the whole $top of its net"
        }
        foreach o [gu_rects [lmap r $obs {if {[lindex $r 0] ne $top} continue; lrange $r 1 end}]] {
            if {[lsearch [lmap m $mine {rects_overlap $m $o}] 1] >= 0} { lappend bad $p "its net's $top in OBS: $o"; break }
        }
    }
    return $bad
}
# The kit's CORE cells' signal pins (not supplies or wells) by the routing
# layers they hold: {layers count ...}, and under "met1 over OBS li1" how many
# of the met1-only ones lie over li1 of the cell's OBS (their pads)
proc kit_signal_pin_layers {} {
    set f [open [file join [wuscl::kit] [wuscl::spec kit hd] lef sky130_fd_sc_hd.lef]]
    set t [read $f]; close $f
    set count {"met1 over OBS li1" 0}
    dict for {m body} [lef_macros $t] {
        if {![regexp {(?:^|\n)\s*CLASS CORE ;} $body]} continue
        set attrs [lef_pin_attrs $body]
        set obsli1 [lmap r [lef_obs $body] {if {[lindex $r 0] ne "li1"} continue; lrange $r 1 end}]
        dict for {p rs} [lef_pins $body] {
            if {[dict get $attrs $p use] ni {SIGNAL CLOCK}} continue
            set layers [lsort -unique [lmap r $rs {if {[layer_rank [lindex $r 0]] < 0} continue; lindex $r 0}]]
            dict incr count $layers
            if {$layers ne "met1"} continue
            set over 0
            foreach r $rs { foreach o $obsli1 { if {[rects_overlap [lrange $r 1 end] $o]} { set over 1 } } }
            dict incr count "met1 over OBS li1" $over
        }
    }
    return $count
}
# bias pins: met2 only (spec bias layer) and USE as spec bias lef_use
proc bias_form_bad {lef} {
    set bad {}
    set pins [lef_pins $lef]
    set attrs [lef_pin_attrs $lef]
    foreach p [wuscl::spec bias pins] {
        set layers [lsort -unique [lmap r [dict get $pins $p] {lindex $r 0}]]
        if {$layers ne [wuscl::spec bias layer]} { lappend bad $p "on $layers" }
        if {[dict get $attrs $p use] ne [string toupper [wuscl::spec bias lef_use]]} { lappend bad $p "USE [dict get $attrs $p use]" }
    }
    return $bad
}
# replace pin P's PORT body with rects {layer x1 y1 x2 y2} ...
proc set_pin_rects {lef p rects} {
    set i [string first "  PIN $p\n" $lef]
    set a [string first "    PORT\n" $lef $i]
    set b [string first "    END\n" $lef $a]
    set body "    PORT\n"
    set last {}
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer ne $last} { append body "      LAYER $layer ;\n"; set last $layer }
        append body [format "        RECT %.3f %.3f %.3f %.3f ;\n" $x1 $y1 $x2 $y2]
    }
    return [string replace $lef $a [expr {$b - 1}] $body]
}

# replace the OBS body of a LEF text with rects {layer x1 y1 x2 y2} ...
proc set_obs {lef rects} {
    set a [string first "  OBS\n" $lef]
    set b [string first "\n  END\n" $lef $a]
    set body "  OBS\n"
    foreach layer $::routing {
        set rs [lmap r $rects {if {[lindex $r 0] ne $layer} continue; set r}]
        if {![llength $rs]} continue
        append body "      LAYER $layer ;\n"
        foreach r $rs { append body [format "        RECT %.3f %.3f %.3f %.3f ;\n" {*}[lrange $r 1 end]] }
    }
    return [string replace $lef $a $b [string trimright $body \n]\n]
}
# the pins a net_pins_bad answer names ("-": a layer of the LEF is not the layout's)
proc named {bad} { lsort -unique [lmap {p why} $bad {set p}] }

set kit [kit_supply_form]
puts "INFO: the kit's CORE cells' supply form (most common): $kit"
set kitpins [kit_signal_pin_layers]
puts "INFO: the kit's CORE cells' signal pins by routing layers: $kitpins"
check kit_signal_pins_never_li1_and_met1 {![dict exists $kitpins {li1 met1}] && [dict exists $kitpins met1] && [dict exists $kitpins li1]} \
    "the kit writes pins holding li1 and met1 together: the form this test asks for is not the kit's"
check kit_met1_pins_have_their_pads_in_obs {[dict get $kitpins "met1 over OBS li1"] == [dict get $kitpins met1]} \
    "of the kit's [dict get $kitpins met1] met1 pins [dict get $kitpins {met1 over OBS li1}] lie over OBS li1"
foreach name [wuscl::cellnames] {
    set lef [slurp [wuscl::viewfile lef $name]]
    set mag [slurp [wuscl::viewfile mag $name]]
    set W [expr {[regexp {SIZE (\S+) BY} $lef -> w] ? $w : -1}]
    set bad [supply_form_bad $lef $mag $kit $W]
    check ${name}_lef_supply_pins_kit_form {[llength $bad] == 0} $bad
    set bad [net_pins_bad $lef $mag]
    check ${name}_lef_pins_whole_net_on_its_top_layer {[llength $bad] == 0} $bad
    set bad [bias_form_bad $lef]
    check ${name}_lef_bias_pins_met2_[wuscl::spec bias lef_use] {[llength $bad] == 0} $bad
    check ${name}_lef_no_nowireextension {![regexp {NOWIREEXTENSIONATPIN} $lef]}

    # damaged copies, each must fail its gate
    set pins [lef_pins $lef]
    set obs [lef_obs $lef]
    # a li1 pin of several rects, or else one larger than its label (a cell
    # whose outputs are straight columns has no pin of several rects)
    set labs [mag_labels $mag]
    set outs [lmap p [wuscl::ports $name] {if {[llength [dict get $pins $p]] < 2 || [lindex [dict get $pins $p] 0 0] ne "li1"} continue; set p}]
    foreach p [wuscl::ports $name] {
        if {[lindex [dict get $pins $p] 0 0] ne "li1" || ![dict exists $labs $p]} continue
        lassign [dict get $labs $p] - x1 y1 x2 y2
        lassign [lindex [dict get $pins $p] 0] - a b c d
        if {($c - $a) * ($d - $b) > ($x2 - $x1) * ($y2 - $y1) + 1e-9} { lappend outs $p }
    }
    set p [lindex $outs 0]
    # (a cell whose every li1 pin is one rect the size of its label -- scl_bias's VREF,
    # a gate pad -- has only the one-grid-step damage)
    set small 0
    if {$p eq ""} {
        set p [lindex [lmap q [wuscl::ports $name] {if {[lindex [dict get $pins $q] 0 0] ne "li1" || ![dict exists $labs $q]} continue; set q}] 0]
        set small 1
    }
    check ${name}_lef_has_a_li1_pin_to_damage {$p ne ""} "no li1 pin to damage"
    if {$p ne ""} {
        lassign [dict get [mag_labels $mag] $p] layer x1 y1 x2 y2
        set rs [dict get $pins $p]
        set cases [list one_grid_step_more [lreplace $rs 0 0 [lreplace [lindex $rs 0] 3 3 [expr {[lindex $rs 0 3] + [wuscl::spec template grid]}]]] -]
        if {!$small} {
            lappend cases label_box_only [list [list li1 $x1 $y1 $x2 $y2]] {} \
                          one_rect_dropped [lrange $rs 1 end] {}
        }
        foreach {case rects also} $cases {
            set hit [named [net_pins_bad [set_pin_rects $lef $p $rects] $mag]]
            check ${name}_lef_${p}_${case}_fails {$p in $hit || ($also ne "" && $also in $hit)} "$p $case: $hit"
        }
        # all of the net's li1 back, in another cut of rects: passes
        check ${name}_lef_${p}_same_area_passes {[llength [net_pins_bad [set_pin_rects $lef $p [lreverse $rs]] $mag]] == 0}
    }
    # every pin tied above its pads (the bias pins on met2; xor2's A_P and A_N
    # on met1): the tie dropped from the pin, moved to OBS, also in OBS; a pad
    # (the net's lowest routing layer, in OBS) missing; the pads put into the pin
    # beside the tie (li1 and met1 in one pin: a form the kit never writes).
    # The same pads in another cut of rects pass.
    set nets [mag_nets [mag_items $mag]]
    set tied 0
    foreach p [wuscl::ports $name] {
        if {![dict exists $labs $p] || [layer_rank [lindex [dict get $labs $p] 0]] < 0} continue
        set net [label_net $nets [dict get $labs $p]]
        set top [net_top $net]
        set low [lindex [lmap l $::routing {if {![llength [net_on $net $l]]} continue; set l}] 0]
        if {$low eq $top || [lsearch {VPWR VGND} $p] >= 0} continue
        incr tied
        set rs [dict get $pins $p]
        # the tie: the pin's largest rect
        set big [lindex [lsort -real -decreasing -index 0 [lmap r $rs {list [expr {([lindex $r 3] - [lindex $r 1]) * ([lindex $r 4] - [lindex $r 2])}] $r}]] 0 1]
        set rest [lsearch -all -inline -not -exact $rs $big]
        set lows [net_on $net $low]
        set pads {}
        set others {}
        foreach o $obs {
            set g [lindex [gu_rects [list [lrange $o 1 end]]] 0]
            if {[lindex $o 0] eq $low && [lsearch [lmap m $lows {rects_overlap $m $g}] 1] >= 0} { lappend pads $o } else { lappend others $o }
        }
        check ${name}_lef_${p}_has_pads_in_obs {[llength $pads] > 0} "no $low of $p's net in OBS"
        if {![llength $pads]} continue
        set cases [list \
            tie_dropped [set_pin_rects $lef $p $rest] $p \
            tie_moved_to_obs [set_obs [set_pin_rects $lef $p $rest] [concat $obs [list $big]]] $p \
            tie_also_in_obs [set_obs $lef [concat $obs [list $big]]] $p \
            pad_missing [set_obs $lef [lrange [concat $others [lrange $pads 1 end]] 0 end]] - \
            pads_in_pin [set_obs [set_pin_rects $lef $p [concat $pads $rs]] $others] $p]
        foreach {case text want} $cases {
            set hit [named [net_pins_bad $text $mag]]
            check ${name}_lef_${p}_${case}_fails {$want in $hit} "$p $case: $hit"
        }
        check ${name}_lef_${p}_pads_recut_passes {[llength [net_pins_bad [set_obs $lef [concat $others [lreverse $pads]]] $mag]] == 0}
    }
    check ${name}_lef_has_pins_tied_above_their_pads {$tied >= [llength [wuscl::spec bias pins]]} "$tied"
    set rs [dict get $pins VPWR]
    set li1rail [list li1 0 [expr {[wuscl::spec template height] - 0.085}] $W [expr {[wuscl::spec template height] + 0.085}]]
    check ${name}_lef_supply_with_li1_fails {[lsearch [supply_form_bad [set_pin_rects $lef VPWR [concat [list $li1rail] $rs]] $mag $kit $W] VPWR] >= 0}
    regsub {(PIN VPWR\n(?:[^\n]*\n)*?)\s*SHAPE ABUTMENT ;\n} $lef {\1} noshape
    check ${name}_lef_supply_without_shape_fails {$noshape ne $lef && [lsearch [supply_form_bad $noshape $mag $kit $W] VPWR] >= 0}
    set b [lindex [wuscl::spec bias pins] 0]
    regsub "(PIN $b\n(?:\[^\n\]*\n)*?\\s*)USE \\S+ ;" $lef {\1USE SIGNAL ;} signal
    check ${name}_lef_bias_use_signal_fails {$signal ne $lef && [lsearch [bias_form_bad $signal] $b] >= 0}
    check ${name}_lef_nowireextension_fails {[regexp {NOWIREEXTENSIONATPIN} [string map {"VERSION 5.7 ;\n" "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n"} $lef]]}
}
