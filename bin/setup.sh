#!/usr/bin/env bash
# bin/setup.sh -- `make setup`: install what the project uses on a fresh machine,
# and say what it found and what it installed, one line each.
# Debian packages for the plain tools (and jemalloc, which ngspice loads faster
# with: spec char ngspice_preload) are installed when missing, after
# `apt-get update`.  The EDA tools of this machine kind live in /usr/local and
# /opt (newer than Debian's), so Debian's package is taken only for a tool that
# is missing.  apt's own output goes to build/setup.log.
set -u
say() { echo "setup: $*"; }
export DEBIAN_FRONTEND=noninteractive
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build"
log=$root/build/setup.log
: > "$log"
apt=0
command -v apt-get >/dev/null && command -v dpkg-query >/dev/null && apt=1

# version of an installed Debian package, or "" when it is not installed
debver() { dpkg-query -W -f='${Status}|${Version}' "$1" 2>/dev/null | sed -n 's/^install ok installed|//p'; }
# apt-get install PACKAGES..., its output to the log; on failure, its last line
apt_install() {
    say "installing $* (apt-get install)"
    if ! apt-get install -y -qq --no-install-recommends "$@" >>"$log" 2>&1; then
        say "apt-get install $* failed: $(tail -n 1 "$log") (all of it in build/setup.log)"
        return 1
    fi
}

if [ $apt = 1 ]; then
    if apt-get update -qq >>"$log" 2>&1; then
        say "apt-get update: done"
    else
        say "apt-get update failed: $(tail -n 1 "$log") (going on with the lists there are)"
    fi
else
    say "no apt-get here: nothing is installed, only checked"
fi

# --- Debian packages the project uses ----------------------------------------------
# required: tclsh and its library, make, git, python3 (tests/42 runs an issue case's
# script, ../shared/cases/c-buf-edge-swap), util-linux (prlimit: tests bound the files a
# typed Magic session writes); optional: jemalloc (ngspice only loads faster)
required="tcl tcllib make git python3 util-linux"
optional="libjemalloc2"
missing=0
missing_pkgs=()
declare -A pkgver
for pkg in $required $optional; do
    v=$( [ $apt = 1 ] && debver "$pkg" )
    pkgver[$pkg]=$v
    [ -n "$v" ] || missing_pkgs+=("$pkg")
done
[ ${#missing_pkgs[@]} -gt 0 ] && [ $apt = 1 ] && apt_install "${missing_pkgs[@]}"
for pkg in $required $optional; do
    if [ -n "${pkgver[$pkg]}" ]; then
        printf 'setup: package %-13s %-24s present\n' "$pkg" "${pkgver[$pkg]}"
    elif v=$( [ $apt = 1 ] && debver "$pkg" ) && [ -n "$v" ]; then
        printf 'setup: package %-13s %-24s installed now\n' "$pkg" "$v"
    elif [[ " $optional " == *" $pkg "* ]]; then
        printf 'setup: package %-13s %-24s missing (optional: ngspice loads the models slower)\n' "$pkg" "-"
    else
        printf 'setup: package %-13s %-24s MISSING\n' "$pkg" "-"
        missing=1
    fi
done

# --- tools: the machine's own, or Debian's when missing ---------------------------------
declare -A debian=([magic]=magic [netgen]=netgen-lvs [klayout]=klayout [ngspice]=ngspice
                   [iverilog]=iverilog [verilator]=verilator [yosys]=yosys)
# how each tool states its version (first version-like word of its answer)
declare -A asks=([magic]="magic --version" [netgen]="netgen -batch quit"
                 [klayout]="klayout -v" [ngspice]="ngspice -v" [iverilog]="iverilog -V"
                 [verilator]="verilator --version" [yosys]="yosys -V" [openroad]="openroad -version"
                 [sta]="sta -version")
toolver() {
    local answer
    if [ "$1" = tclsh ]; then
        answer=$(echo 'puts [info patchlevel]' | tclsh 2>&1)
    else
        answer=$(${asks[$1]} </dev/null 2>&1)
    fi
    echo "$answer" | grep -m1 -oE 'ngspice-[0-9]+|[0-9]+Q[0-9]+|[0-9]+(\.[0-9]+)+' | head -n 1 | sed 's/^ngspice-//'
}
for tool in tclsh magic netgen klayout ngspice iverilog verilator yosys openroad sta; do
    how="found"
    if ! command -v "$tool" >/dev/null; then
        pkg=${debian[$tool]:-}
        if [ -n "$pkg" ] && [ $apt = 1 ] && apt_install "$pkg" && command -v "$tool" >/dev/null; then
            how="installed now from Debian ($pkg)"
        else
            printf 'setup: tool    %-13s %-24s MISSING, %s\n' "$tool" "-" \
                "$([ -n "$pkg" ] && echo "Debian's $pkg did not install" || echo "no Debian package: install it by hand")"
            missing=1
            continue
        fi
    fi
    v=$(toolver "$tool")
    printf 'setup: tool    %-13s %-24s %s %s\n' "$tool" "${v:-?}" "$how" "$(command -v "$tool")"
done

# --- the kit ---------------------------------------------------------------------------
kit=${PDK_ROOT:-/opt/pdk}/sky130A
if [ -d "$kit" ]; then
    v=$(sed -n 's/^ *"open_pdks": "\([^"]*\)".*/\1/p' "$kit/.config/nodeinfo.json" 2>/dev/null | head -n 1)
    printf 'setup: kit     %-13s %-24s found %s\n' sky130A "${v:+open_pdks $v}" "$kit"
else
    say "nokit: no sky130A under PDK_ROOT=${PDK_ROOT:-/opt/pdk}"
fi
exit $missing
