# 90_kit_xor: no wuscl cell equals a cell of the kit's sky130_fd_sc_hd library
# on diffusion, poly, li1 and met1 (`make xor`, build/verify/xor.tsv, from
# bin/kit_xor.py: same origin, bounding boxes, then XOR).  The controls show
# the check can fail: the kit control cell equals itself, a scan finds it, and
# one shape moved by one grid step (same bounding boxes) is seen as different.
source [file join [file dirname [info script]] lib.tcl]

set tsv [file join $::wuscl_root build verify xor.tsv]
if {![check xor_ran {[file exists $tsv]} "no $tsv (make xor)"]} { return }
set r {}
foreach row [wuscl::tsv_read $tsv] { dict set r [dict get $row kind] [dict get $row cell] $row }
proc field {r kind cell key} {
    if {![dict exists $r $kind $cell]} { return -1 }
    return [dict get $r $kind $cell $key]
}
set control [wuscl::spec verify kit_control]
set nkit [field $r control_scan $control compared]
check xor_kit_library_read {$nkit > 0} "the scan compared $nkit kit cells"

foreach name [wuscl::cellnames] {
    set mag [wuscl::viewfile mag $name]
    if {![check ${name}_layout_exists {[file exists $mag]} "no layout $mag"]} continue
    check ${name}_xor_newer_than_layout {[file mtime $tsv] >= [file mtime $mag]} "$tsv is older than $mag (make xor)"
    check ${name}_xor_compared_every_kit_cell {[field $r cell $name compared] == $nkit} \
        "compared [field $r cell $name compared] of $nkit"
    check ${name}_xor_equals_no_kit_cell {[field $r cell $name equal] == 0} \
        "equal to [expr {[dict exists $r cell $name] ? [dict get $r cell $name equal_to] : {(no row)}}]"
}

check xor_control_equals_itself {[field $r control_self $control equal] == 1}
check xor_control_scan_finds_itself {[field $r control_scan $control equal] >= 1 && \
    $control in [field $r control_scan $control equal_to]}
set shift [lsearch -inline -glob [dict keys [expr {[dict exists $r control_shift] ? [dict get $r control_shift] : {}}]] $control:*]
check xor_control_shift_same_bboxes {$shift ne {} && [field $r control_shift $shift bbox_same] == 1} \
    "the one-grid shift changed a bounding box, so the XOR path was not tested"
check xor_control_shift_one_grid_differs {$shift ne {} && [field $r control_shift $shift equal] == 0}
