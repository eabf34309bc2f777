# 01_bad_input: every command refuses bad input with a clear error and leaves
# what was built untouched; with no kit each command says nokit.
source [file join [file dirname [info script]] lib.tcl]

set mag [wuscl::viewfile mag scl_buf_1]
set lef [wuscl::viewfile lef scl_buf_1]
check layout_present {[file exists $mag] && [file exists $lef]} "build the cell first (make cells views)"
set before [list [slurp $mag] [file mtime $mag] [slurp $lef] [file mtime $lef]]
set imax [wuscl::spec op itail max]
set smin [wuscl::spec op swing min]
lassign [magic_run bad_input [string map [list @IMAX@ [expr {$imax * 1.01}] @SMIN@ [expr {$smin * 0.99}]] {
    package require wuscl
    foreach {tag cmd} {
        itail_high {wuscl::cell scl_buf_1 -itail @IMAX@}
        swing_low  {wuscl::cell scl_buf_1 -swing @SMIN@}
        unknown    {wuscl::cell scl_nand9_1}
        views_unknown {wuscl::views scl_nand9_1}
        bad_option {wuscl::cell scl_buf_1 -drive 2}
    } {
        catch $cmd e
        puts "RESULT $tag: $e"
    }
    set env(PDK_ROOT) /nonexistent/pdk
    foreach {tag cmd} {
        nokit_cell  {wuscl::cell scl_buf_1}
        nokit_views {wuscl::views scl_buf_1}
    } {
        catch $cmd e
        puts "RESULT $tag: $e"
    }
}]] code out
proc result {out tag} {
    if {[regexp "RESULT $tag: (\[^\n\]*)" $out -> r]} { return $r }
    return "(no result)"
}
check cell_itail_above_max {[string match "*-itail*out of range*" [result $out itail_high]]} [result $out itail_high]
check cell_swing_below_min {[string match "*-swing*out of range*" [result $out swing_low]]} [result $out swing_low]
check cell_unknown {[string match "*unknown cell 'scl_nand9_1'*" [result $out unknown]]} [result $out unknown]
check views_unknown {[string match "*unknown cell 'scl_nand9_1'*" [result $out views_unknown]]} [result $out views_unknown]
check cell_bad_option {[string match "*unknown option*" [result $out bad_option]]} [result $out bad_option]
check nokit_cell {[string match "*nokit*" [result $out nokit_cell]]} [result $out nokit_cell]
check nokit_views {[string match "*nokit*" [result $out nokit_views]]} [result $out nokit_views]
set after [list [slurp $mag] [file mtime $mag] [slurp $lef] [file mtime $lef]]
check bad_input_leaves_mag_and_lef {$before eq $after} "the .mag or LEF changed after refused commands"

# characterization runs in tclsh: the same refusals there
set save $env(PDK_ROOT)
set env(PDK_ROOT) /nonexistent/pdk
check_error nokit_char {wuscl::char scl_buf_1} "*nokit*"
set env(PDK_ROOT) $save
set libs [glob -nocomplain [file join [file dirname [wuscl::viewfile lib x]] *.lib]]
set lbefore {}
foreach l $libs { lappend lbefore [slurp $l] [file mtime $l] }
check_error char_unknown_cell {wuscl::char scl_nand9_1} "*unknown cell*"
check_error char_unknown_corner {wuscl::char scl_buf_1 -corners {tt zz}} "*unknown corner 'zz'*"
set lafter {}
foreach l $libs { lappend lafter [slurp $l] [file mtime $l] }
check bad_input_leaves_liberty {$lbefore eq $lafter} "a Liberty file changed after refused commands"

# every make step stops with nokit before starting a tool
set mk [slurp [file join $::wuscl_root Makefile]]
regexp {\nSTEPS = ([^\n]*)} $mk -> steps
foreach step [concat $steps allcorners] {
    set code [catch {exec make -s -C $::wuscl_root $step PDK_ROOT=/nonexistent/pdk 2>@1} out]
    check make_${step}_nokit {$code && [string match "*nokit*" $out]} $out
}
