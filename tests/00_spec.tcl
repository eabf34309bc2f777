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
