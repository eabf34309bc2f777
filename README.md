# wuscl

Subthreshold source-coupled logic (STSCL) standard cells for SkyWater SKY130
(sky130A), sitting in sky130_fd_sc_hd rows (2.72 um high, 0.46 um unithd site,
abutting the kit's taps and fills) and running from a 0.5 V supply. Each cell
steers a long-L tail current through differential pairs into two pfet loads;
two bias inputs, VBN (tail current) and VBP (loads, which set the swing), enter
on their own met2 pins. Every number is in `spec/wuscl.spec.tcl`.

Cells: `scl_buf_1` (one pair), and the series-gated `scl_and2_1`, `scl_xor2_1`,
`scl_mux2_1` (a lower pair steering the tail into one of two upper pairs), and
`scl_bias`, the replica bias that makes VBN and VBP for a block: a reference
current IREF into its VBN pin sets every tail's current one to one, an analog
input VREF = VDD - swing sets the swing (its datasheet says how to use it; its DC
test after extraction, with N = 1 and 64 extracted cells at the CI corners and
512 at every corner, is `tests/23_bias_dc.tcl` and `reports/scl_bias_dc*.md`; it holds
at tt, ss, fs and fails at ff, sf, ss_cold, ff_hot, where its datasheet gives the figures
and `tests/unmet.tsv` lists it). Each
datasheet (`libs.ref/wuscl/doc/`) says which kit functions come free by swapping
rails (nand2, or2, nor2 from and2; xnor2 from xor2). `reports/` holds the sizing
study, each cell against its sky130_fd_sc_hd counterpart at 0.5 V, and the routed
block `scl_datapath` and its bias grid; every file there and every datasheet is what a
make target writes (`tests/61_report_writers.tcl` names the target for each).

Not yet in the library: the mission's first release also names `scl2cmos_1` and `cmos2scl_1`: neither exists yet (the
converters between SCL and CMOS levels), so neither does the check of the fault it names,
scl2cmos_1 losing one input of its pair. The routed block holds the four logic cells but
no `scl_bias`: it takes VBN and VBP from two of its ports, driven from outside (ideal
sources in simulation), and the case `c-block-every-cell` fails on it. Each is a row of
`tests/unmet.tsv` (`first release`, `block bias`), which CI prints, and no release is cut
while it holds a row.

## The two commands

On a fresh machine of this project's kind (Magic, netgen, KLayout, ngspice,
OpenROAD/OpenSTA, Icarus, Verilator and the sky130A kit in `$PDK_ROOT`,
default `/opt/pdk`):

    make setup all     # the main job: cells, Liberty, views, GDS view, routed block
    make setup test    # the same and every check, then every test

`make setup` installs what is missing (Debian packages; `apt-get update`
first) and prints one line per package and tool it checks, with its version
and whether it was present or installed now (apt's own output goes to
`build/setup.log`). `make test` runs `cells sim char xcheck-report xcheck-loop xcheck-biasdc views gds block drc lvs xor abut`
(one failing step does not stop the others) and then `tclsh tests/run.tcl`,
which prints `tests/unmet.tsv` and ends with `N passed, N failed, N skipped`
(skipped = figures listed in `tests/unmet.tsv`, the only checks allowed to
wait). CI (`.ci/run`) is `make setup test` with an empty HOME.
`make abut` is the abutment gate: every single-height sky130_fd_sc_hd cell
(439, read from the kit; the sweep places 437 of them, leaving out the kit cells that
fail the kit's deck beside copies of themselves) beside each wuscl cell on both sides and across both
rails, in every orientation (a pair whose widths add past the room between two
of a row's taps, 27.54 um, occurs in no block and is not placed: scl_bias,
14.72 um, meets the 19 kit cells wider than 12.82 um only across the rails), in Magic drc(full) and the kit's KLayout deck, on
GDS written by Magic from the hierarchy (as OpenLane's stream-out writes it, no
parent fix-ups: spec `verify magic_gds`) and on GDS assembled by KLayout from
each cell's own GDS; a copy without the hvtp band must fail (hvtp.1, hvtp.2)
(`tests/15_abut.tcl`). The sweep checks 117134 instances (at most 155000, spec `verify abut max_instances`);
`make abut` prints its own CPU and wall time: on 2 cores of the CI machine on 2026-12-17 it took 885 s.
Magic drc(full) is the flow's only check that every well is tied to a tap and every
diffusion lies near one (nwell.4, LU.2, LU.3: the fast style and the kit's KLayout deck
have none of them). So every Magic DRC of the flow (`make drc`, `make abut`, the block)
sets the style of spec `verify drc_style` and reads back the style Magic runs (Magic
starts in the kit's drc(fast), and at a style name it does not know only warns), and
each of its Magic sessions first checks an nwell holding a p+ diffusion and no tap, which
must give exactly the errors of spec `verify full_only_probe`; `make drc` also checks each
cell alone, without taps, which must fail nwell.4, LU.2 and LU.3
(`tests/10_drc_style.tcl`: the case `c-drc-full-only`, and each gate's session failing
with the style forced to drc(fast)).
Other targets: `make allcorners` (outside CI: the bias cell's DC test at every spec
corner, and a Liberty at each corner whose replica bias lies inside the rails: tt, ss, ff,
sf, fs, ff_hot; none at ss_cold),
`make clean`. With no kit under `PDK_ROOT` every step stops with `nokit`.

## Where the views of a cell are

Laid out as the kit lays out `libs.ref`:

| view | file |
| --- | --- |
| layout (Magic) | `libs.ref/wuscl/mag/NAME.mag` |
| abstract | `libs.ref/wuscl/lef/NAME.lef` |
| timing and power | `libs.ref/wuscl/lib/wuscl__tt_025C_0v50.lib` (one file per corner, all cells) |
| schematic | `libs.ref/wuscl/cdl/NAME.cdl` |
| behaviour with specify delays | `libs.ref/wuscl/verilog/NAME.v` |
| datasheet, with a picture of the layout | `libs.ref/wuscl/doc/NAME.md`, `NAME.png` |
| GDS (all cells, one top cell each; `make gds`, not committed) | `libs.ref/wuscl/gds/wuscl.gds` |

A cell's topology and placement is `cells/NAME.tcl`; everything under `build/`
is regenerated and never committed.

The Verilog view reads as it is, with no flag and no warning, in Yosys
(`read_verilog`; `read_liberty -lib` for the Liberty), Icarus and Verilator
(`--lint-only -Wall`). **Icarus applies its path delays only with `-gspecify`**
(`iverilog -gspecify ...`): without it every delay is zero, and with it each
delay is the specify value, the Liberty's quoted table entry
(`tests/33_tools_icarus.tcl` shows both). Paths are written `+*>` / `-*>`, full
paths with their sense, which between one-bit ports are the `+=>` / `-=>`
paths and, unlike those, are read by Yosys both with and without `-specify`.
As in the kit's models, `-DFUNCTIONAL` leaves the delays out; `-DUSE_POWER_PINS`
makes the supplies ports.

The GDS view is the one a flow merges (ORFS: add it to `ADDITIONAL_GDS`, the
LEF to `ADDITIONAL_LEFS`). Each cell in it is written by Magic from that cell's
`.mag` alone, so it is self-contained: no subcells, and no shape that Magic's
stream-out of a hierarchy would add in the parent (it adds lvtn/nsdm/psdm
fix-ups there). KLayout merges the cells into one file in the kit GDS's units
and checks the result against Magic's per-cell GDS before it replaces the old
view; `tests/14_gds_view.tcl` shows every layer of each cell XORs to nothing
against a fresh Magic stream-out.

## Tcl, inside Magic

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/wuscl/tcl     ;# or TCLLIBPATH=/path/to/wuscl/tcl
    % package require wuscl
    % wuscl::cell  scl_buf_1 -itail 2e-9 -swing 0.2   ;# .mag from magic::gencell devices + Tcl wiring
    % wuscl::views scl_buf_1                          ;# CDL, LEF, Verilog with specify, datasheet
    % wuscl::char  scl_buf_1 -corners {tt ss}         ;# one ngspice session, Liberty per corner (also in tclsh)

`-itail` and `-swing` must lie in `spec op` (1-3 nA, 0.19-0.30 V; the reasons
are in the spec and `tests/21_op_range.tcl` shows them). Bad input, an unknown
cell or a missing kit gets a clear error and leaves what was built untouched:
every file is written whole, in one rename, after all of it exists.
Inside Magic, `wuscl::char` first extracts the layout `wuscl::cell` just wrote
(from tclsh, `make char` reads what `make cells` extracted). The operating point
is stored in the `.mag` in one canonical text, so `-swing 0.2` and `-swing 0.20`
write the same file. `tests/13_magic_session.tcl` types exactly these lines into
one Magic session and compares its Liberty with the one `make char` writes.
A cell may be built again in the same session, at another operating point or the
same, after `wuscl::views` or `wuscl::char` of it or a refused call: each build
writes the file a fresh session writes (`tests/19_magic_rebuild.tcl`). A cell the
session has placed in a cell of its own is not rebuilt under it: a clear error.

## How the code is laid out

- `spec/wuscl.spec.tcl`: template, device sizes, operating range, corners,
  characterization grid and thresholds, block SDC/derates/limits/RC pairs,
  every tolerance.
- `tcl/wuscl.tcl` (namespace, spec, kit check, options, paths), `tcl/layout.tcl`
  (devices from the kit's generators, rows, straps, pins, extraction),
  `tcl/views.tcl` (CDL, LEF), `tcl/verilog.tcl` (Verilog), `tcl/datasheet.tcl` (datasheet),
  `tcl/char.tcl` (the entry and parsing), `tcl/char_bench.tcl` (the decks and
  measurements: where a table entry is measured), `tcl/char_session.tcl` (the one
  ngspice process), `tcl/char_liberty.tcl` (where it is written), `tcl/char_bias.tcl`
  (a bias cell's Liberty group: its DC with one load), `tcl/verify.tcl` (DRC, LVS,
  kit XOR), `tcl/gds.tcl` (the GDS view; its KLayout side is `bin/gds.py`).
- `bin/`: one entry script per make step. `block/`: the routed block
  `scl_datapath`, a parity-and-mask datapath of every logic cell, no `scl_bias` (spec block width:
  and2 masks with a buffered enable, an xor2 parity tree, a mux2 select, buf_1
  on the enable and the outputs; generated netlist and SDC, OpenROAD on spec
  block threads, OpenSTA, Magic, KLayout, netgen; `reports/scl_datapath.md`). Magic checks the block from the DEF and the cells' `.mag`; the
  block's GDS is assembled as ORFS assembles it (`block/merge.py`: the DEF
  filled with the kit's hd GDS and the GDS view), and the KLayout deck runs on
  that. The report's slowest path per output and corner is the one OpenSTA's
  `report_checks -to` the output gives, and the committed report is the one `make
  block` writes, but for its run-time row (`tests/52_block_report.tcl`). Each of
  those paths is also simulated in ngspice, not through the Liberty
  (`block/spice.tcl`: the cells' extracted netlists wired as the Verilog, each net
  with the SPEF's capacitance, the path sensitized on its own, each launch from a
  settled block: `tests/53_block_settle.tcl`): SPICE is 11-20 %
  slower than STA without its derate and 6-15 % slower with it, so the reported
  arrivals are not upper bounds (a row `block sta bound` of `tests/unmet.tsv`). That
  comparison (window spec `block spice tol`) catches a factor of two, a swapped sense
  and min for max; it does not catch a swapped rise/fall edge (STA's two edges
  differ by at most 0.5 % on these paths, SPICE's by up to 1.6 %), and its wires
  are OpenRCX's SPEF, not Magic's extraction of the routed block.
- `tests/NN_*.tcl`, run in order: spec and bad input, the cell (DRC, LVS,
  regeneration; LVS is netgen's exact "Circuits match uniquely." with the kit's
  setup and a port order check of its own: netgen pairs pins by name, so the
  CDL's `.subckt` line must list the ports as the layout's port indices and
  `wuscl::ports` do, and as the LEF and the Verilog module do; every damaged
  layout copy `make lvs` makes -- tail gate contact removed,
  tail cut, an input's rails swapped, the cell's own `faults` -- must fail LVS
  and the logic bench after extraction, an undamaged copy must pass both; every
  damaged schematic copy it makes -- the first device of each model with its w
  or l just past the tolerance the kit's netgen setup gives (read from it: 1 %;
  past by spec `verify lvs_tolerance_margin` of it),
  larger and smaller, or two neighbouring ports exchanged in the `.subckt` line
  -- must fail LVS, and the same just inside the tolerance must pass; the shared
  case `c-lvs-damage` gets its `expect.tsv` verdicts from the same judgement,
  `tests/11_cell_lvs_cdl_case.tcl`), the GDS view, simulation after extraction and the operating range, views
  and how Yosys, Icarus and Verilator read them, characterization and its independent cross-check (`tests/xcheck/`, which
  shares no code with `tcl/char.tcl`; it holds every entry the Liberty writer emits for a
  logic cell that a simulation says to the bench: thresholds, leakage, the supply, temperature,
  operating point, bias and figures at rest, each input pin's `capacitance`, `rise_capacitance`
  and `fall_capacitance` (the charge of the edge in which the pin rises or falls, within 10 %),
  each output's direction and function in every input state, each timing group's sense, `when`
  and `sdf_cond` and tables, and the internal power; a copy of each CI corner's Liberty with either
  edge's capacitance doubled or halved, case `c-lib-pin-cap-edge`, fails it; it holds each table's rise-minus-fall
  difference to the bench's too, so any cell's or timing group's rise and fall
  exchanged fails it, at every CI corner), the block (its LVS checks each cell CDL's
  port order the same way; cell CDLs with two ports exchanged must fail it), the comparison report, the
  kit XOR. `tests/cases/` holds our stimulus lists.

## Measuring as the cell works

Outputs swing between VDD and VDD - swing, not rail to rail. Delay runs from
the input differential crossing (A_P = A_N) to the output crossing (Y_P = Y_N);
slews are 20-80 % of the stated swing; Liberty thresholds state those levels
in percent of VDD (80 % for delay, 68/92 % for slew at 0.2 V), as OpenSTA
reads them. The conventional single-ended 50 %-of-VDD recipe measures nothing
at all here (0.25 V lies below the lowest output level), and at the datasheet's point (80 ns, 2 fF), over the four logic cells at tt and ss, single-ended at mid-swing gives delays 22-160 % off (`tests/41_char_se50.tcl` prints every point). VBN and VBP are
set per corner as a replica bias of the cell sets them: VBP so the low output
sits at VDD - swing, VBN so the tail carries itail.

## The bias cell's loop (scl_bias, work in progress)

scl_bias sets VBP with an OTA that holds its replica's low output at VREF.  That
loop has three slow poles (VBP, the replica output, the OTA's mirror) and is stable
only when VBP carries enough capacitance: **VBP's total capacitance -- the VBP pin
capacitance of the cells on it (each cell's Liberty, 2.4-3.0 fF), its routing and
any capacitor added -- must be at least `spec bias_loop vbp_cmin` (200 fF)**, about
66 drive-1 cells; a smaller block adds the rest.  One load alone oscillates
(`tests/24_bias_loop.tcl` requires it to).  The cell does not carry it itself: 200 fF of gate at
VBP's voltage would make it longer than the room between a row's taps (the spec's
`bias_loop` section gives the estimate).  `make sim` runs the loop bench (start-up as VDD rises from ground, an IREF step, a
neighbour's swing coupled into VBN and VBP; `reports/scl_bias_loop.md`), `make
xcheck-loop` its independent bench, `tests/24_bias_loop.tcl` judges both.

## Layout decisions

- A cell file (`cells/NAME.tcl`) names its devices by role and nets (a pair
  whose sources sit on another pair's drain is stacked on it), its rows left to
  right (`nrow`, `prow`: order of terminals, shared diffusions, gate ends, a load
  `over` a column) and its wires by terminal name (`pin`, `join`, `bridge`,
  `strap` on a met1/li1 track, `gates` tying one input's gates, `rail`, `gate`,
  `gatebar`, `bias`): no coordinate. Stacks are topological: every nfet sits in
  the one nfet row, the loads over the output columns.

- Template as the kit's: met1 rails 0.48 um at y = 0 and 2.72 um, nwell from
  1.305 um, nsdm/psdm edge to edge at the kit's heights, areaid.standardc over
  the cell (`MASKHINTS_STDCELL`), no taps inside (the row's tapvpwrvgnd_1 cells
  tie the wells). The LEF has the kit's form (`lef write -toplayer`): VPWR/VGND
  met1 only with SHAPE ABUTMENT, each signal pin the whole li1 shape of its net,
  the rest OBS.
- Edge band (spec `template hvtp_y`, `lvtn_margin`, with the reasons): every hd
  cell carries hvtp from y = 1.25 um to its VPWR edge, so a cell without hvtp
  leaves its neighbours' hvtp touching at a corner (hvtp.1/hvtp.2 in the KLayout
  deck). Our pfet_01v8 loads must stay out of hvtp, so each cell carries an hvtp
  band 0.38 um tall along its VPWR edge, edge to edge, and keeps its pfet gates
  hvtp.4 below it; the lvt pair's lvtn keeps half of lvtn.2 from every edge.
  The generator refuses a placement that breaks either (`tests/16_edge_band.tcl`).
- VBN/VBP are short vertical met2 pins on met2 tracks. The block reaches them
  with a bias grid, built like a power grid and not routed: per net one met4 bar
  beside the core and one met4 stripe per row, a via2 + via3 stack onto each
  cell's pin; the supplies' rails are tied the same way, by one met4 bar each,
  so no strap crosses the core (`block/bias.tcl`, spec `bias grid` and `block
  pdn`). met4 carries no signal route, so the stripes take no routing track. The
  grid was chosen over routed trees by comparing routing time and wire with them
  and with the bias pins left open; no command remakes that comparison, so it is
  not claimed. `make block` writes the grid as built and the coupling of the
  stripes to their neighbours in `reports/bias_distribution.md`
  (`tests/51_block_bias_coupling.tcl` checks it).
  Horizontal met2 stripes along the row would cut every vertical met2 track, so
  every north-south route would have to climb to met4 (the spec's bias section;
  no command builds such a block, so no routing result of one is claimed).
- VBN/VBP carry a DC bias, no logic value. LEF: `USE ANALOG`; Liberty: bias
  rails, `pg_pin` with a deep-well `pg_type` and `physical_connection :
  routing_pin` (the spec's bias section says why). So OpenSTA keeps them out of
  timing and its fanout/capacitance limits, Yosys' cell has no such port (as it
  has no VPWR), and OpenROAD can route them as ordinary nets; a netlist without
  them ties them with `add_global_connection -net VBN -pin_pattern {^VBN$}`
  (no `-power`). `tests/35`-`37` show what each tool does.

## Tools

Magic 8.3, netgen 1.5, KLayout 0.30, ngspice 45, OpenROAD and OpenSTA, Icarus
and Verilator, as installed on this machine kind (`/usr/local`, `/opt`); every
tool the mission names is served here. LVS uses Magic and netgen: the flow's
`make lvs` fails with the kit as installed. The KLayout deck is run with
`feol`, `beol` and `offgrid` on and a `top_cell`, without which it checks
nothing. Its reports are read by one reader (`wuscl::read_lyrdb`) for `make drc`,
`make abut` and the block: a report that is not whole (empty, cut short, an item
not closed or without its category) fails the gate with its name, never reads as
a clean report (`tests/17_klayout_reports.tcl`). Magic 8.3 locks each `.mag` it opens
and opens one another process holds read-only; the flow's batch Magic sessions
(drc, lvs, xor, abut, block, gds, views) write none of the cells they read and
run with the locks off, so a Magic session holding a kit cell or one of ours
open stops none of them (`tests/18_magic_locks.tcl`).
