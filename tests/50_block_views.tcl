# 50_block_views: `make block` built the block with the committed cell views
# (libs.ref/wuscl), not with the development stand-ins under build/block/dev/.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]
if {[catch {wuscl::block::result [file join $out views.txt]} views]} {
    check views_recorded 0 $views
    set views {}
}
foreach k {lef mag cdl lib_tt lib_ss} {
    check views_${k}_committed {[dict exists $views $k] && [lindex [wuscl::block::get $views $k] end] eq "committed"} \
        "built with [expr {[dict exists $views $k] ? [wuscl::block::get $views $k] : {nothing}}]"
}
