# 50_block_drc: the routed block (`make block`, build/block/) is clean in Magic
# drc(full) (Magic reads the DEF with the cells' .mag; the style read back and
# proved on the untapped-well probe in the same session) and in the kit's KLayout deck
# (FEOL, BEOL and off-grid on) on the merged GDS, which is assembled as ORFS
# assembles it: the DEF filled with the kit's hd GDS and the wuscl GDS view
# (block/merge.tcl); both decks catch one met1 shape one grid step closer than the
# spacing to the block's rail (spec block drc_probe) while adding nothing at the
# spacing.  The merge leaves no cell empty and no orphan, places every instance of
# every wuscl cell the block uses, takes each unchanged from the view, and without
# the view leaves each of them empty (ORFS's "LEF Cell ... has no matching GDS/OAS
# cell"): the negative case.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::wuscl_root block block.tcl]
set out [file join $::wuscl_root build block]
set top [wuscl::block::name]

foreach {what file} {magic magic_drc.txt klayout klayout_drc.txt merge merge.txt} {
    if {[catch {wuscl::block::result [file join $out $file]} $what]} {
        check ${what}_results_exist 0 [set $what]
        set $what {}
    }
}
set gds [file join $out $top.gds]
check merged_gds_exists {[file exists $gds]} "missing build/block/$top.gds"

# the merge, from the GDS view
set view [wuscl::gds_view]
check merged_gds_newer_than_view {[file exists $gds] && [file exists $view] && [file mtime $gds] >= [file mtime $view]} \
    "$gds is older than $view (make gds block)"
check merge_no_empty_cell {[wuscl::block::get $merge empty_cells] eq {}} "empty: [wuscl::block::get $merge empty_cells]"
check merge_no_orphan_cell {[wuscl::block::get $merge orphan_cells] eq {}} "orphans: [wuscl::block::get $merge orphan_cells]"
check merge_view_cells_are_the_blocks {[lsort [wuscl::block::get $merge view_cells]] eq [lsort [wuscl::block::cells]]} \
    "view cells used: [wuscl::block::get $merge view_cells], the netlist's: [wuscl::block::cells]"
check merge_cell_equals_view {[wuscl::block::get $merge view_cells_differ] eq {}} "differ: [wuscl::block::get $merge view_cells_differ]"
foreach cell [wuscl::block::cells] {
    check merge_${cell}_all_placed {[wuscl::block::get $merge instances_$cell] == [wuscl::block::count $cell]} \
        "[wuscl::block::get $merge instances_$cell] x $cell in the merged GDS, the netlist has [wuscl::block::count $cell]"
    check merge_${cell}_from_view {$cell in [wuscl::block::get $merge view_cells]} "view cells used: [wuscl::block::get $merge view_cells]"
    check merge_${cell}_one_grid_off_differs {$cell in [wuscl::block::get $merge view_cells_differ_one_grid_off]} \
        "the view's $cell moved one grid step was not seen as different"
    check merge_without_view_leaves_${cell}_empty {$cell in [wuscl::block::get $merge without_view_empty_cells]} \
        "without the view, empty cells: [wuscl::block::get $merge without_view_empty_cells]"
}

# Magic, in the style it read back, proved in the same session on the untapped-well
# probe (issue 27; its failing side: tests/10_drc_style)
check magic_drc_style_is_spec {[wuscl::block::get $magic drc_style] eq [wuscl::spec verify drc_style]} \
    "Magic's DRC of the block ran in '[wuscl::block::get $magic drc_style]'"
set wrong [wuscl::drc_probe_problem [wuscl::block::get $magic full_only_probe_style] [wuscl::block::get $magic full_only_probe]]
check magic_style_proved_on_probe {$wrong eq ""} $wrong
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
# the cases are judged by what the probe adds to the block (a fault of the block is
# reported once, above, and does not hide the probes)
check klayout_case_inside_adds_nothing {[wuscl::block::get $klayout case_inside_errors] == [wuscl::block::get $klayout block_errors]} \
    "[wuscl::block::get $klayout case_inside_errors] errors vs the block's [wuscl::block::get $klayout block_errors]: [wuscl::block::get $klayout case_inside_rules]"
check klayout_case_past_fails {[wuscl::block::get $klayout case_past_errors] > [wuscl::block::get $klayout block_errors]}
foreach case {inside past} {
    set m [wuscl::block::get $magic drc_case_${case}_box]
    set k [lrange [wuscl::block::get $merge probe_drc_$case] 1 end]
    check klayout_case_${case}_shape_as_magic {[llength $m] == 4 && $m eq $k} "Magic's box $m, merged GDS's $k"
}
check klayout_case_past_is_spacing {[lsearch -exact [lindex [wuscl::block::get $klayout case_past_rules] 0] m1.2] >= 0} \
    "rules hit: [wuscl::block::get $klayout case_past_rules]"
