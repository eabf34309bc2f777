# 00_spec: the spec loads, the argument gate holds at both ends of each range,
# unknown cells and corners are refused, and a missing kit says nokit.
source [file join [file dirname [info script]] lib.tcl]

check spec_loads {[wuscl::spec template height] == 2.72}
foreach q {itail swing} {
    set min [wuscl::spec op $q min]; set max [wuscl::spec op $q max]
    check ${q}_at_min_ok {![catch {wuscl::options [list -$q $min] {itail swing}}]}
    check ${q}_at_max_ok {![catch {wuscl::options [list -$q $max] {itail swing}}]}
    # just past each end: 1 % outside
    check_error ${q}_below_min {wuscl::options [list -$q [expr {$min*0.99}]] {itail swing}} "*-$q*out of range*"
    check_error ${q}_above_max {wuscl::options [list -$q [expr {$max*1.01}]] {itail swing}} "*-$q*out of range*"
    check_error ${q}_not_number {wuscl::options [list -$q abc] {itail swing}} "*not a number*"
}
check_error unknown_cell {wuscl::celldef scl_nand9_1} "*unknown cell 'scl_nand9_1'*"
check_error unknown_corner {wuscl::options {-corners {tt xx}} {corners}} "*unknown corner 'xx'*"
check_error unknown_option {wuscl::options {-foo 1} {itail swing}} "*unknown option*"
set save $env(PDK_ROOT)
set env(PDK_ROOT) [file join $::wuscl_root build nowhere]
check_error nokit_missing_dir {wuscl::kit} "*nokit*"
unset env(PDK_ROOT)
check_error nokit_unset {wuscl::kit} "*nokit*"
set env(PDK_ROOT) $save
check kit_found {[file isdirectory [wuscl::kit]]}

# The mission's first release (spec lib first_release): each of its cells is defined in
# cells/; one not yet there is a row `first release` of tests/unmet.tsv (no release is cut
# while it holds a row), and so is each fault of it the checks must catch.  A defined cell
# whose faults are listed must name them in its own `faults` (tests/11 makes them fail LVS).
dict for {c faults} [wuscl::spec lib first_release] {
    set have [expr {$c in [wuscl::cellnames]}]
    check_met first_release_has_$c {$have} "no cells/$c.tcl: the first release's $c does not exist yet" "first release" $c ""
    foreach f $faults {
        set tag [string map {" " _} $f]
        set caught [expr {$have && [dict exists [wuscl::celldef $c] faults]}]
        check_met first_release_fault_${c}_$tag {$caught} "no damaged copy of $c with '$f': $c does not exist yet" "first release" $c ""
    }
}
