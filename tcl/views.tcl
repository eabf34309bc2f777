# views.tcl -- the views of a cell, each written from the cell's definition and
# the spec: CDL (schematic, from the hand-written device list, not from layout),
# LEF (from the generated layout), Verilog with specify, datasheet stub.

# Port order of every SCL cell: differential inputs, differential outputs, bias,
# then the kit's supply order.
proc wuscl::ports {name} {
    set d [celldef $name]
    set p {}
    foreach s [dict get $d inputs]  { lappend p ${s}_P ${s}_N }
    foreach s [dict get $d outputs] { lappend p ${s}_P ${s}_N }
    return [concat $p [spec bias pins] {VGND VNB VPB VPWR}]
}

# The schematic: one line per device, sizes from the spec by role.
proc wuscl::cdl_text {name} {
    set d [celldef $name]
    set drive [dict get $d drive]
    set t "* $name -- wuscl STSCL cell (written from cells/$name.tcl and the spec)\n"
    append t ".subckt $name [join [ports $name] { }]\n"
    foreach {dev role conn} [dict get $d devices] {
        set sz [spec size $drive $role]
        set model [dict get [spec kit devices] $role]
        append t [format "X%s %s %s %s %s %s w=%s l=%s\n" $dev \
            [dict get $conn d] [dict get $conn g] [dict get $conn s] [dict get $conn b] \
            $model [dict get $sz w] [dict get $sz l]]
    }
    append t ".ends $name\n"
    return $t
}
