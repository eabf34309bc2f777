# 30_views_lef: the committed LEF is what Magic writes from the committed
# layout; every pin lies on its labelled shape in the layout; OpenROAD reads it
# with the kit's tech LEF as a CORE cell on site unithd.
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
# pins whose label box is not covered by the pin's own rects on its layer
# (sampled on the manufacturing grid, edges included)
proc pins_off_shape {lef mag} {
    set g [wuscl::spec template grid]
    set bad {}
    set pins [lef_pins $lef]
    dict for {name lab} [mag_labels $mag] {
        lassign $lab layer x1 y1 x2 y2
        set rects {}
        if {[dict exists $pins $name]} {
            foreach r [dict get $pins $name] { if {[lindex $r 0] eq $layer} { lappend rects [lrange $r 1 end] } }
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
    set off [pins_off_shape $now $mag]
    check ${name}_pins_on_their_shapes {[llength $off] == 0} "off shape: $off"
    foreach p [wuscl::ports $name] {
        if {[regexp {^V} $p]} continue
        set layers [lsort -unique [lmap r [dict get $pins $p] {lindex $r 0}]]
        check ${name}_${p}_on_li1 {$layers eq "li1"} "$p on $layers"
    }
    foreach p [wuscl::spec bias pins] {
        set layers [lmap r [dict get $pins $p] {lindex $r 0}]
        check ${name}_${p}_on_[wuscl::spec bias layer] {[lsearch $layers [wuscl::spec bias layer]] >= 0} "$p on $layers"
    }
    # just past the limit: a pin moved off its label by one grid step more than
    # its overlap fails; moved within its shape it passes
    # (A_P has one rect: moving it left by s keeps the label covered while s <= c - lx2)
    lassign [dict get [mag_labels $mag] A_P] - lx1 - lx2 -
    lassign [lindex [dict get $pins A_P] 0] - a - c -
    set slack [expr {$c - $lx2}]
    set past [expr {$slack + [wuscl::spec template grid]}]
    check ${name}_pin_moved_off_fails {[lsearch [pins_off_shape [move_pin $now A_P [expr {-$past}]] $mag] A_P] >= 0}
    check ${name}_pin_moved_to_limit_passes {[llength [pins_off_shape [move_pin $now A_P [expr {-$slack}]] $mag]] == 0}
    check ${name}_lef_equality_catches_a_move {[string trim [move_pin $now A_P 0.005]] ne [string trim $now]}
}

# OpenROAD reads the kit tech LEF and ours
set dir [file join $::wuscl_root build tests lef_openroad]
file mkdir $dir
set f [open $dir/read.tcl w]
puts $f "read_lef [wuscl::kitfile techlef]"
foreach name [wuscl::cellnames] { puts $f "read_lef [wuscl::viewfile lef $name]" }
puts $f {foreach m [[lindex [[ord::get_db] getLibs] end] getMasters] {
    puts "MASTER [$m getName] [$m getType] [[$m getSite] getName] [$m getWidth] [$m getHeight]"
}}
close $f
catch {exec openroad -no_init -exit $dir/read.tcl 2>@1} out
foreach name [wuscl::cellnames] {
    check ${name}_openroad_reads_lef {[regexp "MASTER $name CORE unithd" $out] && ![regexp {\[ERROR} $out]} $out
}
