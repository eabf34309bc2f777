#!/usr/bin/env bash
# bin/setup.sh -- `make setup`: install what the project uses on a fresh machine.
# Debian packages for the plain tools (and jemalloc, which ngspice loads faster with: spec char ngspice_preload); the EDA tools of this machine kind live in
# /usr/local and /opt (newer than Debian's), so Debian's package is taken only
# for one that is missing.
set -u
say() { echo "setup: $*"; }
export DEBIAN_FRONTEND=noninteractive
if command -v apt-get >/dev/null; then
    apt-get update -qq >/dev/null 2>&1 || say "apt-get update failed"
    apt-get install -y -qq --no-install-recommends tcl tcllib make git libjemalloc2 >/dev/null 2>&1 \
        || say "apt-get install tcl tcllib make git libjemalloc2 failed"
fi
declare -A debian=([magic]=magic [netgen]=netgen-lvs [klayout]=klayout [ngspice]=ngspice
                   [iverilog]=iverilog [verilator]=verilator [yosys]=yosys)
missing=0
for tool in tclsh magic netgen klayout ngspice iverilog verilator openroad sta; do
    command -v "$tool" >/dev/null && continue
    pkg=${debian[$tool]:-}
    if [ -n "$pkg" ] && apt-get install -y -qq --no-install-recommends "$pkg" >/dev/null 2>&1 \
            && command -v "$tool" >/dev/null; then
        say "$tool installed from Debian ($pkg)"
    else
        say "$tool is missing and not installable here"; missing=1
    fi
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || say "nokit: no sky130A under PDK_ROOT=${PDK_ROOT:-/opt/pdk}"
exit $missing
