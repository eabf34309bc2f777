# 50_block_drc: the merged GDS of the routed block (`make block`, build/block/) is
# clean in Magic drc(full) and in the kit's KLayout deck (FEOL, BEOL and off-grid
# on), and both decks catch one met1 shape one grid step closer than the spacing
# to the block's rail (spec block drc_probe) while passing it at the spacing.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]
set top [wuscl::block::name]

foreach {what file} {magic magic_drc.txt klayout klayout_drc.txt} {
    if {[catch {wuscl::block::result [file join $out $file]} $what]} {
        check ${what}_results_exist 0 [set $what]
        set $what {}
    }
}
check merged_gds_exists {[file exists [file join $out $top.gds]]} "missing build/block/$top.gds"

# Magic, drc(full)
check magic_drc_zero {[wuscl::block::get $magic magic_drc_errors] == 0} "Magic drc(full): [wuscl::block::get $magic magic_drc_errors] errors"
set space [dict get [wuscl::spec block drc_probe] space]
set grid [wuscl::spec template grid]
check magic_case_inside_at_spacing {abs([wuscl::block::get $magic drc_case_inside_gap] - $space) < $grid / 10}
check magic_case_past_one_grid_closer {abs([wuscl::block::get $magic drc_case_past_gap] - ($space - $grid)) < $grid / 10}
check magic_case_inside_passes {[wuscl::block::get $magic drc_case_inside_errors] == 0}
check magic_case_past_fails {[wuscl::block::get $magic drc_case_past_errors] > 0}

# KLayout, kit deck
foreach case {block case_inside case_past} {
    check klayout_${case}_ran_all_sections \
        {[llength [lsearch -all -inline -regexp [lindex [wuscl::block::get $klayout ${case}_sections] 0] {^(FEOL|BEOL|OFFGRID-ANGLES)$}]] == 3} \
        "sections run: [wuscl::block::get $klayout ${case}_sections]"
}
check klayout_drc_zero {[wuscl::block::get $klayout block_errors] == 0} "KLayout: [wuscl::block::get $klayout block_errors] errors, rules [wuscl::block::get $klayout block_rules]"
check klayout_case_inside_passes {[wuscl::block::get $klayout case_inside_errors] == 0} [wuscl::block::get $klayout case_inside_rules]
check klayout_case_past_fails {[wuscl::block::get $klayout case_past_errors] > 0}
check klayout_case_past_is_spacing {[lsearch -exact [lindex [wuscl::block::get $klayout case_past_rules] 0] m1.2] >= 0} \
    "rules hit: [wuscl::block::get $klayout case_past_rules]"
