# wuscl

Subthreshold source-coupled logic (STSCL) standard cells for SkyWater SKY130
(sky130A). The cells sit in sky130_fd_sc_hd rows (2.72 um high, on the 0.46 um
unithd site, abutting the kit's taps and fills) and run from a 0.5 V supply.
Each cell is a differential pair on a tail current source with pfet loads; two
bias inputs, VBN (tail current) and VBP (load, which sets the output swing),
are solved per corner for the operating point the cell was built with (tail
current `-itail`, swing `-swing`). Every number is in `spec/wuscl.spec.tcl`.

## Set-up and the two commands

On a fresh machine of this project's kind (Magic, netgen, KLayout, ngspice,
OpenROAD and the sky130A kit in `$PDK_ROOT`, default `/opt/pdk`):

    make all        # cells views char block: layouts, views, Liberty, routed block
    bash .ci/run    # installs what is missing, runs every step, then every test

`bash .ci/run` runs `make -k cells views char block drc lvs xor` with an empty
HOME, then `tclsh tests/run.tcl`, which prints `tests/unmet.tsv` and ends with
`N passed, N failed`. `make test` does the same without the set-up.
Other targets: `make allcorners` (Liberty at every spec corner), `make clean`.

## Where the views of a cell are

| view | file |
| --- | --- |
| layout (Magic) | `libs.ref/wuscl/mag/NAME.mag` |
| abstract | `libs.ref/wuscl/lef/NAME.lef` |
| timing and power | `libs.ref/wuscl/lib/wuscl__CORNER.lib` (all cells, one file per corner) |
| schematic | `libs.ref/wuscl/cdl/NAME.cdl` |
| behaviour with specify delays | `libs.ref/wuscl/verilog/NAME.v` |
| datasheet | `libs.ref/wuscl/doc/NAME.md` |

A cell's topology is `cells/NAME.tcl`; everything under `build/` is
regenerated and never committed.

## Tcl, inside Magic

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/wuscl/tcl     ;# or TCLLIBPATH=/path/to/wuscl/tcl
    % package require wuscl
    % wuscl::cell  scl_buf_1 -itail 2e-9 -swing 0.2   ;# layout, .mag
    % wuscl::views scl_buf_1                          ;# CDL, LEF, Verilog, datasheet
    % wuscl::char  scl_buf_1 -corners {tt ss}         ;# Liberty (also from tclsh)

## Verification of a cell

- `make drc` (`bin/drc.tcl`): each cell between two kit taps
  (sky130_fd_sc_hd__tapvpwrvgnd_1) and in an abutment array (two rows of three
  cells, taps at the row ends, the second row mirrored so both rows share
  VPWR), built in Magic and written to GDS by Magic. Checked by Magic's
  `drc(full)` and by the kit's KLayout deck `sky130A_mr.drc` with `feol`, `beol`
  and `offgrid` on (without them it checks nothing). Probes: two shapes on
  poly, li1 and met1 at exactly a spacing rule must pass, one grid step closer
  must fail, in each deck. The kit cell sky130_fd_sc_hd__buf_1 goes through
  the same wrappers as a control. Results: `build/verify/NAME/drc.tsv`.
- `make lvs` (`bin/lvs.tcl`): Magic extraction without parasitics against
  `libs.ref/wuscl/cdl/NAME.cdl` (written from `cells/NAME.tcl`, not from the
  layout) in netgen with the kit's setup, judged by netgen's `Final result`
  line alone. Damaged copies must fail: the tail gate's poly contact removed,
  the tail node cut, the first input pair's labels swapped. Results:
  `build/verify/NAME/lvs.tsv`.
- `make xor` (`bin/kit_xor.tcl`, `bin/kit_xor.py`): no cell equals a
  sky130_fd_sc_hd cell on diff, poly, li1 and met1 (same origin; bounding
  boxes, then XOR in KLayout); a kit cell against itself is equal and one shape
  moved by one grid step is not. Results: `build/verify/xor.tsv`.

## Tools

Magic 8.3, netgen 1.5, KLayout 0.30, ngspice, OpenROAD and OpenSTA, as
installed on this machine kind (`/usr/local`); `.ci/run` takes a tool from
Debian only where it is missing. LVS uses Magic and netgen: the
OpenROAD flow's `make lvs` fails with the kit as installed (its KLayout deck
cannot read the cells' CDL). KLayout scripts run with `klayout -b -r`.
