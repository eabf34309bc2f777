# 02_setup: `make setup` (bin/setup.sh) says what it checks and installs, one
# line each, and nothing else: `apt-get update` first, then every Debian
# package with its version and whether it was there or installed now, then
# every tool with its version and path, then the kit.  It installs exactly the
# packages that are missing.  Run against stand-ins of apt-get and dpkg-query
# (a package list the test sets; nothing is installed on the machine), the
# tools and the kit are the machine's own.  Cases: all present; two missing
# (installed now); a required package that cannot be installed (named, exit 1);
# the optional one that cannot (named, exit 0); apt-get update failing (said,
# the install still runs).  Every line starts with "setup: " (apt's own output
# stays in build/setup.log), also when apt prints errors.
source [file join [file dirname [info script]] lib.tcl]
set root $::wuscl_root
set dir [file join $root build tests 02_setup]
file delete -force $dir
file mkdir [file join $dir bin]
set required {tcl tcllib make git python3 util-linux}
set optional {libjemalloc2}

# the stand-ins: state in $STUB/installed ("package version" lines), every call in $STUB/calls
set stub_apt {#!/bin/sh
echo "apt-get $*" >> "$STUB/calls"
if [ "$1" = update ]; then
    [ -f "$STUB/update_fails" ] && { echo "E: The repository is not signed."; exit 100; }
    echo "Reading package lists..."; exit 0
fi
echo "Reading package lists..."
for a in "$@"; do
    case "$a" in -*|install) ;;
    *) if grep -qx "$a" "$STUB/uninstallable" 2>/dev/null; then echo "E: Unable to locate package $a"; exit 100; fi
       echo "$a 2.0-new" >> "$STUB/installed" ;;
    esac
done
echo "Setting up done"
}
set stub_dpkg {#!/bin/sh
for a in "$@"; do pkg=$a; done
v=$(sed -n "s/^$pkg //p" "$STUB/installed" | tail -n 1)
[ -n "$v" ] || { echo "dpkg-query: no packages found matching $pkg" >&2; exit 1; }
printf 'install ok installed|%s' "$v"
}
foreach {f text} [list apt-get $stub_apt dpkg-query $stub_dpkg] {
    set p [file join $dir bin $f]
    set h [open $p w]; puts -nonewline $h $text; close $h
    file attributes $p -permissions 0755
}

# run bin/setup.sh with PRESENT installed (at 1.0-old), UNINSTALLABLE refused;
# returns {exit-code output calls}
proc setup_run {case present uninstallable {update_fails 0}} {
    global dir root
    set st [file join $dir $case]
    file mkdir $st
    set h [open [file join $st installed] w]
    foreach p $present { puts $h "$p 1.0-old" }
    close $h
    set h [open [file join $st uninstallable] w]; puts $h [join $uninstallable \n]; close $h
    if {$update_fails} { close [open [file join $st update_fails] w] }
    close [open [file join $st calls] w]
    with_env [list STUB $st PATH [file join $dir bin]:$::env(PATH)] {
        set code [catch {exec bash [file join $root bin setup.sh] 2>@1} out]
    }
    # what Tcl's exec adds for a non-zero exit is not the script's output
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $code $out [split [string trim [slurp [file join $st calls]]] \n]]
}
# the package line of PKG: {version state}, or {} when there is none
proc pkg_line {out pkg} {
    if {[regexp -line "^setup: package $pkg +(\\S+) +(.*)\$" $out -> v st]} { return [list $v $st] }
    return {}
}
proc only_setup_lines {out} {
    foreach line [split $out \n] { if {![string match "setup: *" $line]} { return 0 } }
    return 1
}
set tools {tclsh magic netgen klayout ngspice iverilog verilator yosys openroad sta}

# --- all present -------------------------------------------------------------------
lassign [setup_run present [concat $required $optional] {}] code out calls
check present_exit_0 {$code == 0} $out
check present_update_first {[lindex [split $out \n] 0] eq "setup: apt-get update: done" && [lindex $calls 0] eq "apt-get update -qq"} \
    "first line '[lindex [split $out \n] 0]', first call '[lindex $calls 0]'"
check present_installs_nothing {[llength $calls] == 1} "apt-get was called: $calls"
foreach p [concat $required $optional] {
    check present_says_$p {[pkg_line $out $p] eq {1.0-old present}} "its line: '[pkg_line $out $p]'"
}
foreach t $tools {
    check says_tool_$t {[regexp -line "^setup: tool +$t +\\d\\S* +(found|installed now).* /\\S+$" $out]} \
        "no version and path for $t in:\n$out"
}
check says_kit {[regexp -line {^setup: (kit +sky130A .*found|nokit)} $out]}
check quiet_present {[only_setup_lines $out] && [llength [split $out \n]] <= [llength $required] + [llength $optional] + [llength $tools] + 3} \
    "[llength [split $out \n]] lines:\n$out"

# --- two missing: installed now, after the update -------------------------------------------
lassign [setup_run missing {tcl tcllib make python3 util-linux} {}] code out calls
check missing_exit_0 {$code == 0} $out
check missing_installed_after_update {[lindex $calls 0] eq "apt-get update -qq" && [llength $calls] == 2
    && [string match "apt-get install *git libjemalloc2" [lindex $calls 1]]} "calls: $calls"
check missing_says_installing {[regexp -line {^setup: installing git libjemalloc2 } $out]} $out
check missing_git_installed_now {[pkg_line $out git] eq {2.0-new {installed now}}} "'[pkg_line $out git]'"
check missing_jemalloc_installed_now {[pkg_line $out libjemalloc2] eq {2.0-new {installed now}}} "'[pkg_line $out libjemalloc2]'"
check missing_tcl_present {[pkg_line $out tcl] eq {1.0-old present}}
check quiet_missing {[only_setup_lines $out]} $out

# --- a required package that cannot be installed ------------------------------------------
lassign [setup_run refused {tcl make git python3 util-linux libjemalloc2} {tcllib}] code out calls
check refused_required_exit_1 {$code != 0} "exit 0 with tcllib missing:\n$out"
check refused_required_named {[lindex [pkg_line $out tcllib] 1] eq "MISSING"} "'[pkg_line $out tcllib]'"
check refused_required_says_why {[regexp -line {^setup: apt-get install tcllib failed: E: Unable to locate package tcllib } $out]} $out
check quiet_refused {[only_setup_lines $out]} $out

# --- the optional package that cannot be installed ----------------------------------------
lassign [setup_run optional $required {libjemalloc2}] code out calls
check refused_optional_exit_0 {$code == 0} $out
check refused_optional_named {[string match "missing (optional*" [lindex [pkg_line $out libjemalloc2] 1]]} "'[pkg_line $out libjemalloc2]'"

# --- apt-get update fails: said, and the install still runs --------------------------------
lassign [setup_run update_fails {tcl tcllib make python3 util-linux libjemalloc2} {} 1] code out calls
check update_failure_said {[regexp -line {^setup: apt-get update failed: E: The repository is not signed\.} $out]} $out
check update_failure_still_installs {[pkg_line $out git] eq {2.0-new {installed now}}} "'[pkg_line $out git]'"
