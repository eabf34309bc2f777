# wuscl.spec.tcl -- the one place where wuscl states a number.
#
# Every generator (cells, views, benches, block, tests) reads this file through
# wuscl::spec; nothing else writes a number down.  The file is plain Tcl run in a
# safe interpreter: each `spec PATH... VALUE` sets one leaf of a nested dict.
# Lengths in um, currents in A, voltages in V, capacitances in F, times in s,
# unless the key says otherwise.

# --- kit ------------------------------------------------------------------
spec kit name        sky130A
spec kit models      libs.tech/combined/sky130.lib.spice   ;# loads several times faster than libs.tech/ngspice
spec kit magicrc     libs.tech/magic/sky130A.magicrc
spec kit netgen      libs.tech/netgen/sky130A_setup.tcl
spec kit klayout_drc libs.tech/klayout/drc/sky130A_mr.drc
spec kit hd          libs.ref/sky130_fd_sc_hd
spec kit techlef     libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
spec kit tap         sky130_fd_sc_hd__tapvpwrvgnd_1
spec kit fills       {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8}
spec kit devices     {tail sky130_fd_pr__nfet_01v8 pair sky130_fd_pr__nfet_01v8_lvt upper sky130_fd_pr__nfet_01v8_lvt lower sky130_fd_pr__nfet_01v8_lvt load sky130_fd_pr__pfet_01v8
                      amp_pair sky130_fd_pr__nfet_01v8_lvt amp_load sky130_fd_pr__pfet_01v8 amp_tail sky130_fd_pr__nfet_01v8}

# --- library ----------------------------------------------------------------
spec lib name        wuscl
spec lib views       {mag lef lib cdl verilog doc}
# The mission's first release: cell -> the faults of it the checks must catch (beyond the
# standard damages every cell gets).  A cell not yet in cells/ is a row `first release` of
# tests/unmet.tsv (tests/00_spec.tcl), and the README names it (tests/95_readme_figures.tcl).
spec lib first_release {
    scl_buf_1  {} scl_and2_1 {} scl_xor2_1 {} scl_mux2_1 {}
    scl2cmos_1 {{one input of its pair lost}}
    cmos2scl_1 {}
    scl_bias   {}
}
# Liberty file names follow the kit: <lib>__<process>_<temp>C_<v>v<mv>.lib
spec lib time_unit   1e-9
spec lib cap_unit    1e-12

# --- template (the row every cell sits in; same as sky130_fd_sc_hd) ----------
spec template site        unithd
spec template site_width  0.46
spec template height      2.72
spec template rail_width  0.48        ;# met1 VPWR/VGND, centred on y=0 and y=height
spec template vdd         0.50        ;# the rails carry 0.5 V
spec template grid        0.005       ;# manufacturing grid
spec template nwell_y     1.305       ;# nwell bottom edge, as in the hd cells (abuts kit taps and fills)
spec template nwell_ext   0.19        ;# nwell overhang past the left/right/top cell edge, as the kit's
spec template pwell_y     {0.005 0.885}
# implants run edge to edge at the kit's own heights (as in every hd cell, its
# taps and fills), so they meet the neighbours' without notches (nsdm.1, psdm.1);
# ndiff must then stop 0.125 below nsdm_y's top and pdiff start 0.125 above psdm_y's bottom
spec template nsdm_y      {-0.19 1.015}
spec template psdm_y      {1.355 2.91}
spec template pin_layer   li1
spec template pin_grid    {0.23 0.46 0.17 0.34}   ;# li1 pins sit on the kit's li1 track grid {x0 dx y0 dy}
spec template poly_margin 0.105       ;# poly stays this far inside top/bottom edge: abutted rows keep poly.2 (0.21)
spec template areaid      standardc   ;# written as MASKHINTS_STDCELL (81/4 in GDS) over the whole cell
# Edge band: what the kit's rows need at a cell's edges beyond rails, wells and implants.
# hvtp: every hd cell (taps and fills too) carries hvtp over its full width from y = 1.25 to its
#   VPWR edge (2.72), so in a placed block the hvtp of the row and of the mirrored row above is one
#   sheet; a cell without hvtp leaves two neighbours' sheets touching at a point (hvtp.1, hvtp.2 in
#   the KLayout deck) wherever an hd cell beside it meets an hd cell across its VPWR rail.  Our loads
#   are pfet_01v8 and must stay out of hvtp (hvtp.4: 0.18 from a non-hvt pfet gate), so the cell
#   carries hvtp only as a band along its VPWR edge, edge to edge across its width: every neighbour's
#   hvtp (beside: 1.25..2.72; across the rail: the mirrored row's) meets the band along an edge, and the
#   band is hvtp.1 wide on its own (0.38) where no row lies above.  Below it the cell is open, as wide
#   as the cell (>= 0.46, past hvtp.2).  The pfet gates stay hvtp.4 below the band.
# lvtn: the lvt pair's lvtn (the kit generator grows the gate by lvtn.4b, 0.18) keeps half of lvtn.2
#   (0.38 / 2) from every cell edge, so two wuscl cells meet with lvtn.2 between their lvtn beside,
#   and across VGND (mirrored rows); hd cells carry no lvtn.  lvtn.9 (0.38 to hvtp) holds to the band
#   and to the hd cells' hvtp (from 1.25) beside.
spec template hvtp_y      {2.34 2.72}
spec template lvtn_margin 0.19
spec template kit_hvtp_y  1.25        ;# bottom of the hd cells' hvtp (lvtn.9 keeps our lvtn 0.38 from it)

# --- bias tracks --------------------------------------------------------------
# VBN and VBP enter every SCL cell on their own met2 pins: a short vertical met2
# segment on a met2 routing track (x = 0.23 + k*0.46, the kit's met2 grid), never
# on the shared met1 rails.  The block routes them as nets.
# Why not horizontal met2 stripes abutting along the row: they would cut every
# vertical met2 track of every row, so all north-south routing would have to climb
# to met4, and kit taps and fills break abutted stripes anyway.  A vertical pin
# takes one met2 track for a fraction of one row and leaves the rest of the grid
# open (the routed block of make block routes its signals past them).  No command
# builds a block with stripes, so no routing figure of one is stated.
spec bias layer    met2
spec bias width    0.14      ;# met2.1 minimum width
spec bias y        {0.60 2.12}  ;# pin segment bottom/top: clear of both rails (met2 has no rail)
spec bias pins     {VBN VBP}
# How the views declare the bias pins (tests/35_tools_sta, 36_tools_openroad, 37_tools_yosys_liberty
# show what each tool does with it).  VBN and VBP carry a DC bias, no logic value: STA must not
# time them or hold them to the logic limits (max_fanout, max_capacitance exist to bound the
# slew of a logic edge that an NLDM table describes), and the block's router must still route
# them as nets.  OpenSTA 3.1 ignores every "analog" mark a Liberty pin can carry (is_analog,
# signal_voltage_type : analog): such a pin stays an input load.  direction : internal drops
# the fanout but still counts the pin capacitance (and Yosys drops the pin).  A pg_pin leaves
# the timing graph; of the pg_types, the well types are the ones OpenSTA calls "bias"
# (primary_power and the like become supplies).  Liberty has no pg_type for a gate bias, so
# VBN/VBP take the two deep-well types, which no sky130_fd_sc_hd cell uses: the cell's own well
# pins VNB (pwell) and VPB (nwell) stay the only pins of their types, and physical_connection
# routing_pin says they are reached by routing, not through the device layer.  N side (VBN,
# the nfet tail's gate) deeppwell, p side (VBP, the pfet loads' gates) deepnwell.
# LEF: USE ANALOG -- OpenROAD keeps the net an ordinary routed net (as with SIGNAL, which the
# kit's LEF gives its analog pins; ANALOG says what the pin is).  USE POWER would not do: the
# detailed router refuses a signal net on a POWER pin (DRT-0307).
spec bias lib_pg_type {VBN deeppwell VBP deepnwell}
spec bias lib_connection routing_pin
spec bias lef_use  analog
# The block's bias grid (block/bias.tcl, block/pnr.tcl WUSCL_BIAS=grid): VBN and VBP are
# special nets, built like a power grid, not routed: each a comb of one met4 bar beside the
# core (VBN left, VBP right, each a `bar_space` off the core edge, the met4 spacing) and one
# met4 stripe per row from its bar across the row, ending at the far core edge, a spacing
# short of the other bar.  met4 is no signal layer and, with the supplies' bars outside the
# core too (spec block pdn), holds nothing else inside it: the stripes take no routing
# track.  Every cell gets one via2 + via3 stack (`via_stack`) where its pin meets its net's
# stripe, at cell-local y `via_y` (VBN 1.70: clear of its via1 pad at 0.99..1.31; VBP 1.02:
# clear of its pad at 2.02..2.34; both pins span 0.60..2.12, so the via2's met2 pad,
# `via2_pad_h` 0.37 tall, sits on the plain 0.14 segment).  In a mirrored (FS) row the
# same cell-local y is row-local 2.72 - y, so there the two stripes trade places: N rows
# VBP 1.02 / VBN 1.70, FS rows VBN 1.02 / VBP 1.70; the stripes 0.68 apart leave 0.35
# between them (met4.2 0.30).  The stack's met3 pads (0.38 x 0.33 together, 0.125 um^2)
# are grown along their met3 track to `patch` 0.76 x 0.33 (0.25 um^2 >= met3.6's minimum
# area 0.24), the supplies' via stacks alike: all the grid puts on a signal layer.  Stripe
# and bar width 0.33 = the via3's met4 pad (>= met4.1 0.30): the bias nets carry gate
# leakage only, so no wider metal is needed.  pnr.tcl builds the grid after detailed
# placement, so every mode (grid, tree, open, bare) places alike.  The grid was chosen over
# routed trees (tree) by detailed-route time and signal wire against the controls (open,
# bare) on larger variants of the block (spec block variant); no command of the project
# remakes that comparison, so no figure of it is claimed (reports/bias_distribution.md,
# written by make block, states the grid as built and its coupling).  What holds by
# construction: met4 carries no signal route (spec block layers), so the stripes take no
# routing track.
spec bias grid {layer met4 width 0.33 via_y {VBN 1.70 VBP 1.02} via_stack {M2M3_PR M3M4_PR}
    via2_pad_h 0.37 bar_space 0.30 patch {met3 0.76 0.33}}

# --- device sizes, drive 1 (shared by every SCL cell of drive 1) -------------
# tail at long L for output resistance and matching; lvt pair for gain at low
# overdrive; short-L pfet loads because pfet_01v8 at 0.5 V carries nA only at L=0.15
spec size 1 tail {w 0.60 l 1.00 nf 1}
# The pair at L 0.5, as the upper pairs (was L 0.15): the lvt device's reverse
# short-channel effect makes it ~120 mV stronger there at ss (Vgs at 2 nA 471 ->
# 353 mV), and that is the tail's headroom.  Measured (tests/sim/sizing.tcl,
# extracted L 0.15 / schematic L 0.5, 2 nA, 0.2 V): tail Vds at ss 35 -> 126 mV,
# tail current at the switching point 0.44 -> 0.94 of itail, gain there 0.24 ->
# 0.88, a chain of 8 from half the swing never restored (131 mV at stage 8) ->
# full swing from stage 3.  The two gates grow 2 x 0.35 um along the row.
spec size 1 pair {w 0.42 l 0.50 nf 1}
spec size 1 load {w 0.60 l 0.15 nf 1}
# Series-gated cells (two stacked pairs): the lower pair steers the tail into one
# of the upper pairs.  The middle node sits at VDD - Vgs(upper); the lvt device's
# reverse short-channel effect makes it stronger at longer L (Vgs at 2 nA, W 0.42:
# 390/348/317 mV at L 0.15/0.25/0.5, tt), so the upper pairs at L 0.5 leave the
# tail and the lower pair the most headroom.  Starting sizes (issue 6's bench);
# the sizing study sets the final ones.
spec size 1 upper {w 0.42 l 0.50 nf 1}
spec size 1 lower {w 0.42 l 0.30 nf 1}
# scl_bias's amplifier (VBP so its replica's low output sits at VREF = VDD - swing):
# a five-device OTA on a fraction of the bias current.  Measured at schematic level
# (tt/ss/ff/fs, 1-3 nA, swing 0.19-0.30 V): the mirror's length sets the OTA's
# systematic offset through its drains' different voltages -- REP - VREF -6.7 mV (tt),
# -10 mV (ss) at L 0.15, centred at L 0.2; from L 0.5 on the mirror cannot carry the
# current at 0.5 V.  The pair at L 1 takes 1-2 mV more off; the tail at L 2 draws
# 0-0.9 of itail (less at 0.3 V swing, where VREF starves the pair).
spec size 1 amp_pair {w 0.42 l 1.00 nf 1}
spec size 1 amp_load {w 0.60 l 0.20 nf 1}
spec size 1 amp_tail {w 0.60 l 2.00 nf 1}

# --- operating point ------------------------------------------------------------
# -itail/-swing default and allowed range (wuscl::options refuses values outside
# it).  The range is the library's: where every cell, extracted, is biased inside
# the rails and reaches its stated swing (sim swing_tol) at tt and ss, with margin
# (tests/21_op_range.tcl checks every end and one grid step past it, for every
# cell; reports/NAME_operating_point.md; replica bias as in sim bias_solve):
#   swing min 0.19 V: set by and2.  Each pair leaks a few % of the tail to its
#     off side, more as the swing shrinks.  VBP is solved on a replica in one
#     state (every input at 1), where the leaks land on the high output; in
#     and2's other states they join the main current into Y_P, and the
#     saturated load turns them into extra swing: +3.86 % at 0.19 V (ss, 3 nA,
#     inside swing_tol with the margin), +5.41 % at 0.18 V (fails), +15 % at
#     0.15 V.  An AND cannot keep its leaks on one side in every state (xor2
#     and mux2 can: xor2 -4.52 % at 0.10 V, buf and mux2 -2.4 % at 0.09 V, the
#     other way: the high output sags).  Issue 6's schematic bench found 0.18 V
#     for all three gates within swing_tol; the margin adds one grid step.
#   itail max 3 nA: the largest itail that biases inside the rails at every
#     corner of `make allcorners` but ss_cold (reports/sizing_corners.md: sf
#     holds 3 nA, not 4; tt 10 nA, ss 8 nA, fs 5-6 nA, ff 30 nA).  At tt and ss
#     4 nA still biases (VBN 464.8 mV at ss, swing 0.30 V), so for the CI
#     corners it is a chosen limit.
#   itail min 1 nA: limited by the tables, not the bias.  Transitions scale as
#     C*swing/itail and the Liberty axes (char slews/loads) are absolute, sized
#     at the default 2 nA; below 1 nA a cell's own falling transitions at the
#     larger loads run past the last slew, so STA would extrapolate.  The bias
#     itself holds down to 10 pA (reports/sizing_corners.md).
#   swing max 0.30 V: a design rule, not the DC gate: the on transistor of the
#     pair sits between its source node and the low output VDD-swing; at 0.30 V
#     that leaves the upper pairs of a stacked cell ~3 kT/q, the edge of
#     saturation, past which the stage's gain falls.  At DC the cells reach more.
# At fs and ff_hot the smallest currents do not bias (VBP above VDD: the loads
# leak more than itail, reports/sizing_corners.md); at ss_cold no cell biases
# above 200 pA (tests/unmet.tsv).
spec op itail        {default 2e-9 min 1e-9 max 3e-9}
spec op swing        {default 0.20 min 0.19 max 0.30}
# The grid the ends sit on (one step past an end is the next grid value):
# swing in multiples of `swing`; itail a mantissa of `itail` x 10^k.
spec op grid         {swing 0.01 itail {1 2 3 4 5 6 7 8 9}}
# The range's points pass the gate narrowed by this much, so no end of the
# range sits on the gate: swing_tol tighter by swing_rel (a tenth of it), the
# biases `rail` V (1 % of VDD) inside the rails.
spec op margin       {swing_rel 0.005 rail 0.005}
# Ends whose next grid step still passes the gate, only not by the margin.
spec op margin_limited {}
# Ends set by a reason other than the DC gate (given above); one step past them
# the cell still passes, so tests/21 only shows wuscl::options refuses it.
spec op chosen_limits {{itail min} {itail max} {swing max}}

# --- corners --------------------------------------------------------------------
# name -> {models section, temperature C, supply V}
spec corner tt  {section tt temp 25 vdd 0.50}
spec corner ss  {section ss temp 25 vdd 0.50}
spec corner ff  {section ff temp 25 vdd 0.50}
spec corner sf  {section sf temp 25 vdd 0.50}
spec corner fs  {section fs temp 25 vdd 0.50}
spec corner ss_cold {section ss temp -40 vdd 0.50}
spec corner ff_hot  {section ff temp 100 vdd 0.50}
spec corners ci   {tt ss}
spec corners all  {tt ss ff sf fs ss_cold ff_hot}

# --- characterization -----------------------------------------------------------
# Slews are 20-80 % of the stated swing; loads are added to each output.
# The falling output ends on the saturated pfet load's output resistance, so its
# 20-80 % transition is 5-7x the rising one (1.4 us at 2 fF, 4.2 us at 8 fF, tt).
# Both axes reach past what the cells meet in a block (a cell driving four
# others and ~8 fF of wire), so STA never extrapolates.
spec char slews      {20e-9 80e-9 320e-9 1280e-9 5120e-9 20480e-9}
spec char loads      {0.5e-15 2e-15 8e-15 32e-15}
spec char thresholds {slew_lower 0.20 slew_upper 0.80}  ;# fractions of the swing
spec char gmin       1e-15     ;# kit cells leak tens of fA at 0.5 V: default gmin 1e-12 would hide it
spec char tstep_per_slew 0.01  ;# transient step = this * shortest edge
# The shortest edge of a grid point (its transient's largest step, tcl/char_bench.tcl):
# the shortest an output can make there, the longer of two bounds.  Its own edge,
# frac*C*swing/itail: the tail current slewing the load, as a fast input makes it.
# The input's slew / step_gain: a slow input's output follows the ramp, at most
# the cell's gain times as fast.  That gain, |d(Y_P-Y_N)/d(X_P-X_N)| at the
# switching point (the steepest point of a pair's transfer), is 0.71-1.02 over the
# cells at tt and ss (reports/sizing.md); 4 leaves room for the colder and faster
# corners (gain ~ 1/(n*UT)).  The input ramp itself needs no step of its own: it is
# linear between the corners of its PWL, which ngspice takes as breakpoints (after
# each it cuts the step to a tenth of the next segment), and the delay's trigger
# (the input differential crossing) is linear in time.  This replaced min(own edge,
# slew), whose step followed a 20 ns input ramp through a 32 fF output's 80 us
# settle and a 20 us input ramp at ~1 ns (1.1 million steps per measurement, ~12x this).
spec char step_gain 4
# Settle time after an edge, in time constants of the slowest node: the output's
# C*max(swing/itail, 1/G), C = load + the output's own C, G = its small-signal
# conductance in the low state at rest (the falling output ends on the saturated
# pfet load's output resistance, 1/G ~ 1.6 x swing/itail at tt); or, if longer,
# tint, the longest C/G of the cell's internal nets (every non-port net of the
# netlist: TAIL, MID..), each probed at rest in every input state like the
# output (probe_freq).  An edge's energy is the supply charge until every node
# has settled, and in a stacked cell the off-side MID settles last: it hangs on
# its lower device's leakage (G ~ 0.4 nS, C ~ 2 fF: tint 5.4 us for xor2 at tt,
# 6.2 us at ss; and2 7.2 / 8.2 us; mux2 5.3 / 6.1 us; buf_1's TAIL 0.15 / 0.2 us,
# under its output's 0.56 us at the smallest load, so its windows do not move).
# Measured on xor2 at tt (B at A = 1, 20 ns, 0.5 fF, 300 us after the edge): the excess
# supply charge is -8.6e-17 C at 4.5 us (the output-only window), -7.1e-17 C at
# 11 us, -6.51e-17 C from 41 us on, while MID0 climbs 0.155 -> 0.304 V with a
# 5.2 us tail; A edges kick the off MID too (their 20 ns energies moved by
# ~2e-18 J).  8 x tint leaves e^-8 of the MID's step: < 1e-19 C.
spec char settle     8
spec char tol        {rel 0.01 abs 0.5e-12}     ;# committed vs regenerated Liberty
spec char xcheck     {rel 0.05 abs 2e-12}       ;# independent bench vs table
# Which edge each delay and transition is of (tests/xcheck/gate.tcl): at each bench
# point the table's cell_rise - cell_fall (rise_transition - fall_transition)
# against the bench's, within rel x the mean of the bench's two edges (or abs).
# An offset both edges share (bench against engine) cancels in the difference, and
# edges exchanged move it by twice their separation, which char xcheck's 5 % cannot
# see where the edges lie closer than that: scl_buf_1's delays differ by 0.04-0.8 %
# at the bench points.  Measured on this tree, every cell at tt and ss (make char
# against make xcheck): the differences agree within 0.13 % for delays (and2 at ss;
# buf_1 0.03 %) and 0.28 % for transitions (xor2 at ss); edges exchanged move a
# delay difference by at least 1.09 % in every timing group (xor2's B at A = 1, tt;
# buf_1 1.37 %) and a transition difference by at least 282 %.  delay 0.4 %: 3x the
# worst agreement and 2.7x under the smallest swap; transition 1 %: 3.6x the worst
# agreement.  tests/42 exchanges the edges of every timing group of every cell and
# CI corner and requires each caught (a group it cannot tell: tests/unmet.tsv
# `edge swap`, none now).
spec char xcheck_edge {delay {rel 0.004 abs 2e-12} transition {rel 0.01 abs 2e-12}}
spec char ngspice_threads 1
# bin/char.tcl runs the cells in this many worker processes at most (each one
# ngspice on one thread), fewer when the machine has fewer cores: CI runs on
# two cores, and the shared development machine allows a helper two processes.
spec char jobs       2
# Stand-in parasitics of a cell characterized before its layout exists
# (wuscl::char_standin: the schematic plus these, to ground): cout on each
# output node, cint on each internal net (TAIL, MID..).  scl_buf_1's extraction
# has ~1.0 fF of its own on each output at tt (char's cself, devices included)
# and ~0.3 fF on TAIL.  Never a Liberty in libs.ref (char_write_libs refuses).
spec char standin    {cout 1.0e-15 cint 0.3e-15}

# --- extraction --------------------------------------------------------------------
spec extract style   {cthresh 0 rthresh 0}     ;# C to substrate and coupling, all of it

# --- block ------------------------------------------------------------------------
spec block name        scl_datapath
spec block utilization 0.40
spec block aspect      1.0
spec block seed        42        ;# OR_SEED and every other seed
spec block rows_min    2
# SDC in the Liberty's units (ns, pF).  The longest path, seven stages of ~500 ns with
# their wires (EN buffer, mask, three parity levels, mux, output buffer), fits the period.
spec block sdc {
    clock_period   5000.0
    input_delay    0.0
    output_delay   0.0
    input_transition 80.0
    load           0.002
}
spec block derate {early 0.95 late 1.05}
# The bias nets' coupling (tests/51_block_bias_coupling.tcl, on Magic's flat extraction of the
# routed block with every capacitance, build/block/magic_rc/): a neighbour that switches moves
# a bias net by its coupling charge over the net's capacitance, bump = sum(Cc * dV) / C.
# C is the net's extracted capacitance without the other bias net's (the two stripes run side
# by side and the other one follows in part: left out, the bump is the larger) and without
# the cells' gate capacitance (not in the extraction; left out, again the larger bump).
# dV = the logic swing (spec op swing default) for every neighbour, the cells' internal
# nodes (TAIL, MID, SRC; they move less) too; a differential signal's two wires move
# opposite, so a pair X_P/X_N puts |Cc_P - Cc_N| * swing on the net.  Worst case: every
# signal and node switches at once, each the way that harms, on both nets at once, and the
# bias source (scl_bias) holds no charge back over a cell's delay.  An SCL gate's delay goes
# as swing * C / itail: a bump bN (mV) down on VBN scales itail by exp(-bN / nUt), a bump
# bP up on VBP scales the swing by exp(sP * bP):  delay change = exp(bN / nUt + sP * bP) - 1.
# nUt 40.0 mV: VBN 380.4 / 424.3 mV at itail 1 / 3 nA (swing 0.2 V, tt; ss 407.1 / 452.3,
# 41.1 mV), the same for every cell (the replica sets them), ngspice after extraction
# (reports/*_operating_point.md): n = 1.56 at Ut 25.7 mV; the smallest nUt is the steepest.
# sP 0.073 /mV: the steepest swing per VBP of the cells and corners around the operating
# point (2 nA, swing 190 -> 200 mV for VBP 100.0 -> 100.7 mV: and2, xor2 at ss; the test
# reads these tables and refuses a spec value less steep than any of them).  Limit: the late
# derate, the margin STA already grants every delay over the Liberty (5 %).
spec bias coupling [list nut_mv 40.0 sp_per_mv 0.073 \
    limit [expr {[dict get [specval block derate] late] - 1.0}]]
# Limits are the edges of the characterized tables: past them STA would extrapolate.
spec block limits [list \
    max_transition  [expr {[lindex [specval char slews] end] / [specval lib time_unit]}] \
    max_capacitance [expr {[lindex [specval char loads] end] / [specval lib cap_unit]}] \
    max_fanout      8]
# corner -> RC: the library corner paired with the extraction rule set it is timed with
spec block rc {tt nom ss max}
# SPICE of the routed block (block/spice.tcl, tests/52_block_report): each row of the
# report's slowest-path table simulated on the cells' extracted netlists with the SPEF's
# capacitance.  Bias: solved on a replica of the block's first cell (inputs at 1), as
# the xcheck bench solves it: DC sweeps, VBN until the tail carries op itail, then VBP
# until the low output sits at VDD - swing (VBP from vbp_start at first), rail to rail
# first, then `iterations` - 1 more +-window around the last solution, dc_step apart.
# Transient (wuscl::block::launch_deck, launch_times): each launch (up, down) in its own
# copy of the block, starting from the DC operating point with the input at its
# pre-launch level and ramping after a wait of `lead` x the observed time; the output is
# watched `observe` x the slowest STA arrival of the corner after the launch (the
# output's falling side ends slowly); print and largest time step observe / `points`.
# processes: the decks (two copies of the block each) run this many at a time, one
# ngspice each (the two-core budget, as spec sim processes).
# settle_rel: a delay counts as settled when the same launch after twice the wait moves
# it by less than this (issue 24, case c-block-settle: its settled values agree to
# 0.05 % between 15 and 30 us of spacing; the old launch down 2x the STA arrival after
# the launch up, the block's off MIDs still moving (~5 us, spec char settle), was 4.2 %
# short).  xcheck_rel, xcheck_spread: the case's row (tt, PAR) against the case's
# independent settled delays, each launch within xcheck_rel and the two launches'
# spread (down / up - 1) within xcheck_spread of the case's.  The benches differ in
# the bias (solved here on the replica, there on an and2 replica) and the output's
# parasitic capacitance: the launch up, from the DC operating point in both, agrees to
# 1.3 % (the launch down, settled, 1.2 %); a bias offset scales both launches alike, so
# the spread is held closer.  The unsettled launch down (4.2 % short of settled in either
# bench, 5.3 % below the case's settled value in this one; spread -3.0 % against +1.2 %)
# lies past both.
# tol: SPICE / (STA on the same path and edges, its late derate divided out) must lie in
# 1/(1 + tol) .. 1 + tol.  STA's tables time each stage from two input wires ramping at
# one slew; in the block one wire of each pair ends slowly (the load pfet), and SPICE of
# the routed block is 11-20 % slower than STA (tt 11-14 %, ss 15-20 %; a mask driven by
# the EN buffer's real output pair is 14 % slower than driven by an ideal pair ramp of the
# same 20-80 % time).  The window holds that and catches a factor of 2 either way and min
# for max (the reported rows' min-delay arrivals lie 32-51 % below their max).  It cannot catch a swapped rise/fall edge:
# STA's two launches on these paths differ by < 1 %, SPICE's (settled) by 0.9-1.6 % (the report says so).
spec block spice {vbp_start 0.0 window 0.01 dc_step 1e-3 iterations 3
                  observe 2.0 lead 0.05 points 1000 options {reltol=1e-4 abstol=1e-15 chgtol=1e-18}
                  processes 2 settle_rel 0.005 xcheck_rel 0.025 xcheck_spread 0.01 tol 0.25}

# --- block: structure, floorplan, power grid, checks (block/*, tests/50_block_*) ----
# The datapath (block/block.tcl, wuscl::block::netlist): `width` data inputs D0.., each
# masked by an scl_and2_1 with the enable (Mk = Dk & EN: data on the upper pair A,
# enable on the lower pair B); EN reaches the masks through scl_buf_1 buffers, one per
# `enable_fanout` masks; an scl_xor2_1 tree (adjacent pairs per level, an odd one passes
# on) reduces M to its parity; an scl_mux2_1 selects Y = SEL ? parity : M0; the parity
# and Y leave through one scl_buf_1 each (outputs PAR, Y).  Width 6: 2 + 6 + 5 + 1 + 2
# = 16 cells, seven stages on the longest path.
spec block width         6
spec block enable_fanout 3
# The bias-distribution experiment (issue 7 item 4, outside CI; no make target runs it and
# no committed report states its figures): WUSCL_BLOCK_VARIANT=bias_size routes the block
# at the density the issue measured the routed bias trees at (60 %), with the datapath 64
# wide (22 + 64 + 63 + 1 + 2 = 152 cells, 24 rows; the issue's 500 were scl_spine's buf_1
# cells), on the 3 threads a helper owns on the shared machine.  pnr.tcl writes the
# variant's netlist into its run folder (WUSCL_BLOCK_PNR_DIR); block/netlist.tcl refuses
# a variant.
spec block variant bias_size {width 64 utilization 0.60 threads 3}
# ... and at the issue's size: 72 + 214 + 213 + 1 + 2 = 502 cells.
spec block variant bias_500 {width 214 utilization 0.60 threads 3}
# OpenROAD's threads (openroad -threads, detailed_route with them): what its step owns
# (the CI runner's two cores; the repeat run follows the first, never beside it).
spec block threads       2
spec block core_margin  {sites 12 rows 2}   ;# die edge to core: room for IO pins; whole sites/rows keep the
                                            ;# cells' met2 bias pins on the met2 tracks
spec block tap_distance 14        ;# tapcell -distance, um, as the sky130hd platform
# signal routing stays on met1..met3; met4 carries the bars and the bias stripes; IO pins on met2 (vertical) / met3 (horizontal)
spec block layers {signal_min met1 signal_max met3 pin_ver met2 pin_hor met3}
# met1 followpins rails (the template's rail width); each supply's rails are drawn out on
# met1 to one met4 bar beside the core (VPWR left, VGND right, each outside its side's bias
# bar by the met4 spacing: block/bias.tcl), tied to it by a via stack, and the bar carries
# the block's pin.  Each rail is fed from one end: the cells draw nA (152 cells at 2 nA,
# 0.3 uA, over a 70 um met1 rail of ~18 ohm: < 10 nV).  No strap crosses the core, so met4
# there is the bias stripes' (spec bias grid).  Bar width 0.80: the via stack's met4 pad
# (0.33) with room either side, >= met4.1 0.30.
spec block pdn {bar_layer met4 bar_width 0.80 via_stack {M1M2_PR M2M3_PR M3M4_PR}}
# OpenRCX rules per RC corner (%s = min|nom|max), relative to the kit directory
spec block rcx_rules libs.tech/openlane/rules.openrcx.sky130A.%s.calibre
# Negative cases of the sign-off gates: a met1 shape placed this far from the block's
# lower VGND rail (the kit's met1.2 spacing), then one grid step closer, must pass / fail.
spec block drc_probe {layer met1 space 0.14 width 0.14 length 1.00}
# LVS case: the block's own met2/via1/via2 over this bias pin of the first chain cell,
# grown by margin (half the met2.2 spacing 0.14, so no other net is touched), is erased
spec block lvs_probe {pin VBN margin 0.07}
# STA check of the derates as applied: (derated / underated arrival) vs spec block derate.
# OpenSTA keeps delays in single precision (~1.2e-7 relative), so 1e-6 still catches any other derate.
spec block derate_tol {rel 1e-6}
# Digits of STA's limit and gate reports (sta_limits.rpt, sta_checks_<corner>.rpt): the
# gates read the printed figures, and their self-tests move a figure by one unit of
# this last digit (1e-6 ns, 1e-6 pF = 1 aF) past its limit.
spec block sta_digits 6

# --- cross-check bench and comparison report (tests/xcheck, tests/42, tests/60) ---
# Bias by DC sweeps (not the char engine's bisection): sweep VBN, then VBP, pick
# each by meas WHEN (tail current = itail; low output = VDD-swing); the first
# pair rail to rail, then `iterations`-1 more pairs over +-window around the last
# solution, all in dc_step (linear interpolation over 1 mV of an exponential
# current errs by ~1e-4).  At ss the pair converges by ~0.4x per iteration.
# The gate on the result: tail within itail_rel of itail, low output within
# vlow_abs of VDD-swing, in both input states.
spec xcheck bias {iterations 8 dc_step 1e-3 window 0.02 vbn_start 0.40 vbp_start 0.0 itail_rel 1e-3 vlow_abs 0.5e-3}
# Transient: starts `lead` x the longest input ramp before the edge; the window
# after the ramp is `settle` x swing*C/itail of the largest load (the falling
# output ends on the load pfet's output resistance, ~3x slower than that);
# print step = window/points; max step tmax x window ("auto": ngspice's own).
spec xcheck tran {lead 0.1 settle 24 points 2000 tmax auto options {reltol=1e-4 abstol=1e-15 chgtol=1e-18}}
# Points simulated per corner, as {slew-index load-index} into char slews/loads:
# the four corners of the table (both ends and both directions of each index) and the middle.
spec xcheck points {{0 0} {0 3} {1 1} {5 0} {5 3}}
# Tolerances of the Liberty-vs-bench gate per figure type ({rel abs}, SI units;
# timing uses spec char xcheck).  threshold: the percent figures, to their print
# precision.  leakage: VDD x static supply current.  cap: the full-swing input
# charge of a real edge per swing (Miller charge included; what a driver
# delivers), 10 % for the window and the spread over slews and loads.
# energy (per event and output pin): the figures are ~1e-17 J differences of
# large charges that depend on how much of the slow falling tail a window holds,
# hence 25 %; abs 5e-18 J = 2.5 % of the static energy over the shortest delay
# (1 nW x 200 ns), so a factor 2 shows on every entry above 5e-18 J.
# cap holds each input pin's capacitance, rise_capacitance and fall_capacitance (the
# charge of the edge in which the pin rises / falls; capacitance the larger of the two).
# stated: figures the bench runs at rather than measures (the supply and ground
# voltages, the temperature, the operating point itail/swing), to the Liberty's
# print precision (spec char digits: 6 significant digits).  bias: VBN, VBP the cell
# states and the library's voltage_map of them against the bench's DC-sweep solve
# (V; a factor 2 is 0.1-0.4 V).  rest: the tail current and swing at rest, mean over
# the input states (wuscl_itail_measured, wuscl_swing_measured).
spec xcheck tol {threshold {rel 0 abs 0.01} leakage {rel 0.05 abs 0} cap {rel 0.10 abs 0} energy {rel 0.25 abs 5e-18} stated {rel 1e-5 abs 0} bias {rel 0 abs 2e-3} rest {rel 0.02 abs 0}}
# An output's logic value in a DC input state (its Liberty function is held to it):
# the rail that is higher by more than logic_level x swing is 1; a smaller
# differential is no logic value and fails the function check.
spec xcheck logic_level 0.5
# (a) of tests/42: the one arc re-simulated and held to spec char xcheck by name
# (indices into char slews/loads; must be one of xcheck points)
spec xcheck arc {pin Y_P related A_P table cell_rise slew 1 load 1}
# Bench self-checks: applied input slew vs asked; every output within settle_abs
# of its DC level of the new state at the end of the window
spec xcheck selfcheck {slew_rel 2e-3 settle_abs 1e-3}
# Self-tests of the gates: "just past" / "just inside" a limit = limit x (1 +- margin)
spec xcheck selftest_margin 0.002
# Comparison (reports/NAME_vs_hd_KIT.md, one per wuscl cell): each cell -> the kit
# cell it is set against, extracted from the kit GDS (build/xcheck/hd, never committed)
spec xcheck hd_cells {
    scl_buf_1  sky130_fd_sc_hd__buf_1
    scl_and2_1 sky130_fd_sc_hd__and2_1
    scl_xor2_1 sky130_fd_sc_hd__xor2_1
    scl_mux2_1 sky130_fd_sc_hd__mux2_1
}
# Both cells at one input slew and one load (a point of the char grid, so the
# scl figures come from the cross-check run); hd measured the conventional way:
# delay at se.delay x VDD, slews se.lower-se.upper x VDD; hd_window: time after
# the input ramp (the hd output at ss, 0.5 V takes several us: its hvt pfet is that
# weak; mux2_1's falling X at ss takes 58 us to its 50 % point, 9 us 20-80 %, and
# is within 1 mV of its DC level only well after 60 us); hd_points: time steps
# over the window (40 ns: mux2_1's figures at tt move < 0.1 % against 4x as many, at half the time).
# hd_pins: wuscl pin -> kit pin (the inputs keep their names; the kit output is X).
# Each arc of the wuscl cell (found by the cross-check bench) is set against the
# kit cell's arc on the same pins with its other inputs at the same levels.
spec xcheck compare {slew 80e-9 load 2e-15 hd_window 200e-6 hd_points 5000 hd_pins {A A B B A0 A0 A1 A1 S S Y X} se {delay 0.50 lower 0.20 upper 0.80}}
# tests/60: each committed figure of the report vs the regenerated one:
# |a-b| <= max(rel*|a|, row_abs * largest |figure| of a's table row).  The same
# tools give the same digits; rel covers another ngspice build, row_abs the
# figures near zero (the scl cell's energy beyond its static current).
spec xcheck report_tol {rel 0.01 row_abs 0.001}

# --- verilog view, datasheet, simulation after extraction (tcl/verilog.tcl, tcl/datasheet.tcl, tests/sim) ---
# The Verilog specify block and the datasheet quote one Liberty table entry per
# arc: the entry at these indices into `char slews` / `char loads` (the middle
# ones), from the Liberty of this corner.  The logic bench after extraction drives
# its inputs with the same slew and loads each output with the same load.
spec verilog corner    tt
spec verilog point     {slew 1 load 1}
spec verilog precision 1e-12       ;# `timescale precision; the unit is `lib time_unit`
# Datasheet (tcl/datasheet.tcl, libs.ref/wuscl/doc/NAME.md, tests/38_datasheet.tcl):
# every figure to `digits` significant digits (tests/38 holds each to its Liberty
# entry within half a unit of that last digit).  Its picture: KLayout
# (bin/datasheet_png.py) draws Magic's GDS of the cell with the kit's layer
# properties, `width` pixels wide (the height follows the cell), the cell's
# bounding box grown by `margin` um, labels in KLayout's font `font` (2: sans
# serif) `text_size` um high; the file must stay below `max_bytes`.
spec datasheet digits  4
spec datasheet png     {width 800 margin 0.05 font 2 text_size 0.12 max_bytes 100000}
# Logic bench after extraction: one stimulus vector per step = step_charge /
# itail (10 us at 2 nA); outputs are sampled at `sample` * step into the vector.
# The low output settles last, with (load C) x (output resistance of the
# saturated pfet load), and that resistance scales as 1/itail: measured at 2 nA
# the output has settled to 0.01 mV by 9.5 us; at 0.5 nA and a fixed 10 us step it
# was still 6 % short, hence a step that scales with 1/itail.
spec sim step_charge   2e-14
spec sim sample        0.95
spec sim tran_points   500         ;# max transient step = step / tran_points
# Bias solve (.dc/.meas, tests/sim/simlib.tcl), as a replica bias of the cell
# would set it: a copy of the whole cell, its input at logic 1 (A_P = VDD, A_N =
# VDD-swing), VBP so its low output sits at VDD-swing, VBN so its tail carries
# itail.  The two couple (near the headroom limit, ss at nA, solving one after
# the other converges by only 0.3-0.8 per round), so they are solved on a
# second copy whose low output is pinned at VDD-swing: VBN for the tail current,
# VBP where the pin carries no current; `iterations` rounds (the second corrects
# VBN for the off-side drain: 1.4e-4 of itail at swing 0.08 V before,
# <= 2e-6 after).  Each solve: in the first round one .dc sweep from -reach to
# VDD+reach at `coarse` (reaching past the rails makes a bias outside them a
# measured value), then +-window around the last value at `fine` (meas
# interpolates linearly).  start_vbp: VBP for the first VBN solve.
spec sim bias_solve    {iterations 2 coarse 10e-3 fine 0.2e-3 window 2e-3 reach 0.1 start_vbp 0.0}
# The gate on the solve, checked on the unpinned copy at an op: its tail within
# itail_rel of itail, its low output within low_abs of VDD-swing.  Two rounds
# reach <= 2e-6 and <= 1 uV (ngspice prints 6 digits); one round misses
# itail_rel at small swings (1.4e-4).
spec sim bias_residual {itail_rel 1e-4 low_abs 20e-6}
# Achieved |Y_P-Y_N| and tail current vs the stated swing and itail: at every
# sample of the logic bench, and at every point of the operating range
# (tests/21_op_range.tcl, DC in both input states).  With the replica bias the
# low output is exact; the high one sags because the off-side transistor still
# carries part of itail (exp(-swing/(n Vt))) through a load whose gate VBP sets
# for the on side.  The sag grows fast as the swing shrinks (extracted cell,
# tt, 5 pA..3 nA): -0.16..-0.31 % at 0.20 V (0.3-0.6 mV), -4.16..-4.35 % at
# 0.09 V, -5.91..-6.05 % at 0.08 V.  5 % leaves room for settling (< 0.01
# mV) and catches a wrong bias, a missing load, a slow output or a swing too
# small to steer the pair: it sets `op swing min`.
spec sim swing_tol     {rel 0.05}
# This solve and the characterization's (tcl/char.tcl, stated in the Liberty as
# wuscl_vbn/wuscl_vbp) are independent solves of the same conditions on the same
# netlist: they agree to ~1 uV; 1 mV is meas/bisection resolution with margin and
# catches a Liberty made from another netlist or operating point.
spec sim bias_xcheck   1e-3
# Sizing study (tests/sim/sizing.tcl, tests/22_sizing.tcl, reports/sizing.md), at the
# default op and every CI corner, in every input state, with the replica bias above:
#   steer: share of a conducting pair's current in its on device with its input
#     at full swing (a pair conducts when it carries `conducting` of itail; the
#     other upper pair of xor2/mux2 carries only leakage);
#   tail_at_switch: tail current / itail with one input at its switching point
#     (X_P = X_N = VDD - swing/2), the others in every state: where the tail's
#     Vds collapses mid-switch the current dips (scl_buf_1 with an L 0.15 pair:
#     0.44 at ss) and the cell's delay and energy tables bend;
#   chain: `stages` copies in series through each input, started from a
#     difference of `start` x swing about that common mode, must be at full
#     swing (swing_tol, the logic's sign) from stage `within` on: a cell that
#     does not restore a degraded level cannot be chained;
#   gain_step: +- input difference over which the gain at the switching point
#     is taken (the pair's linear range is ~n Vt = 35 mV; 2 mV sits well in it).
spec sim sizing {steer 0.99 conducting 0.5 tail_at_switch 0.8 chain {stages 8 start 0.5 within 4} gain_step 2e-3}
# The largest itail that biases inside the rails, per corner of `corners all`
# (bin/simcheck.tcl -largest, reports/sizing_corners.md; outside CI): the
# replica solved at every grid itail from `from` to `to`.
spec sim largest {from 1e-11 to 9e-8}
# The logic value of a differential output in the logic bench: 1 where Y_P-Y_N
# is at least this fraction of the stated swing, 0 where it is at most minus
# that, x between.  The sign alone would read a cell with no tail current (both
# outputs at VDD, Y_P-Y_N a few uV with the input's sign: scl_buf_1 with its
# tail cut or its only VBN contact removed) as working logic.
spec sim logic_level 0.5
# The logic bench after extraction on each damaged copy of `make lvs` (bin/lvs.tcl)
# runs at these corners: a damage that changes the circuit's topology breaks its
# logic at every corner; the undamaged copy beside it passes at each, as the cell
# does at every CI corner in `make sim`.
spec sim fault_corners {tt}
# scl_bias's DC test after extraction (tests/sim/bias.tcl, tests/23_bias_dc.tcl,
# reports/scl_bias_dc.md): the bias cell drives `loads` extracted drive-1 cells
# (1: each logic cell alone; more: every logic cell and input state in turn) at
# the ends and the default of `spec op` (IREF = itail, VREF = VDD - swing).  Each
# load's tail within itail_tol of itail (the replica's tail sits at the drain
# voltage of a stacked cell's tail, so what is left is the replica's own mismatch
# to a cell: schematic study -0.81..+0.5 % at tt/ss/ff/fs/sf), its swing within
# sim swing_tol.
# loads: make sim's runs (CI); loads_all: `make allcorners` (bin/simcheck.tcl -allcorners,
# every corner, reports/scl_bias_dc_corners.md): 512 extracted loads take one ngspice
# 280 s and 2.7 GB per corner (measured, ss), past CI's share of two cores.
spec bias_dc {loads {1 64} loads_all {1 64 512} itail_tol 0.02 xcheck {rel 0.01 abs_v 0.5e-3}}
# (xcheck: the bias cell's Liberty figures, tcl/char_bias.tcl, against this bench at the
# built point with one load of the Liberty's load kind: both simulate the same extraction,
# so they agree to ~1e-4; 1 % or 0.5 mV still catches a factor of 2, a sign, a corner)
# scl_bias's loop behaviour after extraction (tests/sim/bias_loop.tcl; its independent
# bench tests/xcheck/bias_loop.tcl; tests/24_bias_loop.tcl; reports/scl_bias_loop.md).
# The VBP loop has three slow poles: VBP (the OTA's output), REP (the replica's low
# output: a saturated pfet over a cascoded stack) and AD (the OTA's mirror).  Loop
# gain broken at AP1's gate, extracted cell, one scl_buf_1 load (VBP ~5 fF): phase
# margin -10 deg (tt) / -20 deg (ss): it oscillates.  A capacitance C on VBP makes VBP
# the dominant pole; the margin at the worst op point (ss, 1 nA, 0.19 V) is 38 / 48 /
# 55 deg at 100 / 150 / 200 fF (tt there 46 / 55 / 61; at 0.30 V swing 54-73 deg).
# Lowering the OTA's current does not help: its mirror pole falls with its gm.
# Why not inside the cell: gate capacitance at VBP's voltage (0.10-0.18 V) is 2.0
# (pfet, gate on VBP, s/d on VPWR) to 2.4-2.6 fF/um^2 (nfet to VGND), so 200 fF is
# ~80 um^2 of gate; with both rows at W 0.6 that is ~75 um of cell, and the cell
# must fit between two of a row's taps (block tap_distance staggered: 28 um pitch;
# LU.2/LU.3 want every diffusion within 15 um of a tap, and the cell has none): it
# is 14.7 um now, so at most ~13 um (~30 fF, margin 10-27 deg) fits.  So the rule
# is the datasheet's: VBP's total capacitance -- the VBP pin capacitance of the
# cells on it (each cell's Liberty, 2.4-3.0 fF: ~67 cells reach it), its routing,
# and an added capacitor -- at least vbp_cmin.  The bench applies the rule as a
# user does: the loads' own (Liberty at the corner) plus an ideal capacitor for the rest.
#   loads / loads_full: N in CI (one transient per corner holds both) / outside CI.
#   ramp: VDD 0 -> VDD (VREF and the loads' input levels in proportion); shorter
#     than the loop's settling, so the loop starts from what the ramp leaves.
#   iref_edge: IREF's step edge (a step against us-scale settling).
#   iref_knee: IREF is an ideal current that cannot lift VBN above VPWR (a pfet
#     mirror's output): I * (1 - exp(-(VPWR - VBN)/knee)); at rest VPWR - VBN >= 65 mV,
#     so the factor is 1 - 2e-6.
#   neighbour: a full-swing (VDD) net beside a routed bias net, coupling cc: ~100 um of
#     met2 beside one neighbour at minimum spacing; a later task measures it from the
#     routed block.  Its edge is the fastest char slew.
#   windows: each event's time (start-up from t = 0).  The slowest settling
#     measured, ss N = 64 start-up, is 122 us.
#   bands: settled = VBN and VBP within v, each load's tail within tail (bias_dc
#     itail_tol) and each output difference within swing (sim swing_tol) of the
#     swing, of the DC value the event ends at.  1 mV of VBN is ~3 % of a tail.
#   gates: settle time limits (measured at tt/ss, N 1 and 64: start-up 32-122 us,
#     IREF step 9.5-21 us, bump 8-21 us: each limit ~2x the worst), overshoot of
#     an IREF step (VBN, VBP, tails; measured <= 13 %; 25 % is ~45 deg margin).
#   tstep/tmax: print step and largest time step (0.5 us against 10-20 us settling);
#   options: with ngspice's default chgtol (1e-14 C, ten fF-volts) a load's tail read
#     4 % off for ~100 us after the VBN bump, with trap ringing; gear and 1e-18 C: 0.
#   control: at these corners the bench also runs these N with nothing added on VBP
#     (tagged N_bare; start-up only, a session of its own): the rule's negative
#     case, which must fail a gate.
#   xcheck: the independent bench vs this one: settle times within settle_rel
#     (or settle_abs: a band crossing moves by a few time steps), peaks and
#     overshoot within peak_rel of the larger (or peak_abs V / tail fraction),
#     its end values within the bands of this bench's DC values.
spec bias_loop {
    loads {1 64}
    loads_full {512}
    vbp_cmin 200e-15
    ramp 10e-6
    iref_edge 10e-9
    iref_knee 5e-3
    neighbour {cc 10e-15 swing vdd edge 20e-9}
    windows {startup 300e-6 step 100e-6 bump 100e-6}
    bands {v 1e-3 tail 0.02 swing 0.05}
    gates {startup 200e-6 step 40e-6 bump 40e-6 overshoot 0.25}
    tstep 0.5e-6
    tmax 0.5e-6
    options {reltol=1e-4 abstol=1e-15 chgtol=1e-18 method=gear}
    xcheck {settle_rel 0.10 settle_abs 1e-6 peak_rel 0.10 peak_abs 1e-3}
    control {loads 1 corners tt}
}
# make sim runs the cells in this many processes (one ngspice each: the two-core budget)
spec sim processes 2
# ... where a bias cell's DC test and loop count as this many devices' worth of work
# when the cells are split over the processes (measured: scl_bias 160 s of ngspice,
# the logic cells 8.7-13 s per device: buf_1 52 s, and2 93 s, xor2 102 s, mux2 119 s)
spec sim bias_weight 16
# Self-tests of the sim gates (tests/20, tests/21): "just past" / "just inside"
# a limit is the limit moved by rel of itself (relative tolerances) or by abs
# (volts: the rails, the low-output residual).
spec sim gate_step     {rel 1e-3 abs 1e-6}

# --- characterization engine (wuscl::char, tcl/char.tcl) ----------------------------
# Liberty units beyond lib time_unit/cap_unit; internal energy is in cap_unit*voltage_unit^2.
spec lib voltage_unit 1.0
spec lib current_unit 1e-6
spec lib power_unit   1e-9        ;# leakage_power_unit: a cell at rest draws ~VDD*itail = 1 nW
spec lib resistance_unit 1e3
spec char bias_iterations 40      ;# bisection steps per bias voltage: VDD/2^40, far below any figure
# Replica bias (a copy of the cell, A at 1), its low output held at VDD-swing
# through 1 ohm: VBN bisected for the tail, then VBP until the holding source
# carries nothing, `bias_rounds` times (the second round moves VBN by what the
# sagging high output changes: ~1e-7 of itail).  Then the replica is let go
# (the hold raised to bias_release ohm: 0.1 fA per 0.1 mV off) and must sit within
# bias_residual of both targets: 1e-4 of itail and 10 uV of VDD-swing move no
# Liberty figure by more than 1e-4 (char tol rel 0.01).
spec char bias_rounds 2
spec char bias_release 1e15
spec char bias_residual {itail_rel 1e-4 low_abs 10e-6}
spec char cin_step   0.05         ;# bias pins' capacitance: charge for a step of this fraction of the swing
spec char se50 {delay 0.50 slew_lower 0.20 slew_upper 0.80}  ;# tests/41: conventional thresholds, fractions of VDD
# A bias cell's Liberty group (tcl/char_bias.tcl): its DC at the built point with
# one extracted cell of this kind biased by it (the smallest stack: the figures
# a user checks first; the DC test, tests/23, covers every cell and N)
spec char bias_cell {load scl_buf_1}
spec char digits     6            ;# significant digits of every Liberty figure
spec char probe_freq 1.0          ;# Hz: AC probe of a net's own C and G at rest (an output, each internal net), far below its pole (~100 kHz at nA/fF; an off MID's ~30 kHz)

# --- verification: DRC, LVS, kit XOR (tcl/verify.tcl, bin/drc.tcl, bin/lvs.tcl, bin/kit_xor.tcl)
spec verify drc_style     drc(full)
# Magic starts in the kit magicrc's drc(fast) and only warns at a style it does not
# know, so every Magic DRC of the flow sets this style and reads it back
# (wuscl::m_drc_style).  Only the full style checks that every well is tied to a tap
# and every diffusion lies near one (the kit's KLayout deck has no such rule), so
# each Magic DRC session proves its style finds them: the untapped-well probe, an
# nwell holding one p+ diffusion and no tap (shapes: Magic layer {x1 y1 x2 y2}),
# must give exactly `errors` (rule count ...; drc(fast) gives none).
spec verify full_only_probe {
    shapes {nwell {0 0 3.00 2.00} pdiff {0.50 0.50 1.50 1.00}}
    errors {nwell.4 1 LU.3 1}
}
# make drc's case "alone": each cell without the kit's taps must give each of these
# rules at least once (a missing tap fails the gate; nothing else checks taps).
spec verify untapped_rules {nwell.4 LU.2 LU.3}
# the kit's KLayout deck checks nothing unless its rule groups are switched on;
# thr: one thread per KLayout run (the two-core limit)
spec verify klayout_flags {feol 1 beol 1 offgrid 1 thr 1}
spec verify array         {rows 2 cols 3}   ;# abutment array: rows (odd rows MX) x cells per row, taps at ends
# Spacing probes: two rectangles on one Magic layer, gap exactly the kit's
# spacing rule (must pass) and one grid step less (must fail in each deck).
spec verify probes {
    poly   {space 0.21}
    locali {space 0.17}
    metal1 {space 0.14}
}
# LVS's schematic-side copies (make lvs, wuscl::cdl_damage_cases): one device's w
# or l moved so netgen's measure of the difference is the kit netgen setup's
# tolerance (read from the setup, 1 % on w and l for these devices) times 1 plus
# (past: must fail) or 1 minus (inside: must match) this fraction, larger and smaller.
spec verify lvs_tolerance_margin 0.05
# How Magic writes the GDS of a hierarchy for the KLayout deck: as OpenLane's
# Magic stream-out does (MAGIC_DISABLE_HIER_GDS, its default), each cell as it
# is, without the parent-level fix-ups of `cif *hier` / `cif *array`.  Those
# fix-ups are made from the kit cells' Magic views, which lack the implants
# their GDS carries; beside our cells they leave 0.005 um nsdm/psdm slivers at
# kit tap seams (abutment sweep, default write: 32 nsdm.1 + 3 psdm.1, none
# with this setting).  The GDS assembled without Magic checks the same cells
# with another writer.
spec verify magic_gds {hier disable array disable}
# A Magic session the tests type (tests/lib.tcl magic_run) ends at this many bytes of
# any one file it writes (its stdout and stderr among them; setrlimit FSIZE through
# prlimit): a session whose Magic asks at its console over and over (issue 28: the
# same question answered by the end of the typed input) filled the disk with 4 GB of
# its own log instead of failing.  The largest file such a session writes is a
# corner's Liberty, about 0.2 MB.
spec verify session_file_max 67108864
spec verify probe_shape   {w 0.50 h 1.00 above 1.00}  ;# each rectangle; its bottom this far above the row
# kit XOR: layers by their name in the kit's KLayout layer properties
spec verify xor_layers    {diff.drawing poly.drawing li1.drawing met1.drawing}
spec verify kit_control   sky130_fd_sc_hd__buf_1   ;# control: clean in the DRC wrappers; XOR-equal to itself, not one grid step off
# Abutment sweep (tcl/abut.tcl, bin/abut.tcl, tests/15_abut.tcl): every single-height
# kit cell K beside and across both rails from the wuscl cells S, in both decks and
# both GDS assemblies.  Each K gets a tile of columns, `columns` bottom row first,
# each row one pair around the column's centre line (a = K|S, b = S|K, c = S|S,
# d = K|K), so on each rail four cells meet at one corner.  These four give, on
# the VPWR rails and on the VGND rails alike, every pair of pairs holding both
# cells (aa ab ac ad bb bc bd cd; a corner is the same case upside down); no d
# sits at a column's end or twice in a row (a K|K row takes its latch-up taps
# from the rows beside it); two have K on one side only, so they are narrow.
# A K that fails the kit's deck against copies of itself (the probe pads, whose
# met4/met5 reach past their box) cannot sit in abutted rows and is left out,
# with the rules it fails (build/verify/abut/kit.tsv).
# Every column runs once with S upright and once mirrored left-right (the bands
# alternate upright and mirrored rows, so S takes N, FN, FS and S).  Tiles fill
# bands up to band_sites wide;
# bands form `chunks` top cells, checked `jobs` at a time (the two-core limit);
# max_instances: the step's budget on those cores, by count (limits by count, never by
# seconds): the instances the full sweep may check.  Measured on a fresh clone pinned
# to two cores: 117134 instances took 904 s of CPU (452 s per core, 476 s wall); the
# 600 s per core the step was given is ~155000 at that rate.  (The same sweep took 679 s
# per core on the same host later: its time follows the host, so no gate reads it.)
# Negative case: each S without its edge band (the Magic mask hints band_hints
# dropped from its .mag, band_layers deleted from its own GDS: the band is the
# cell's only hvtp, template hvtp_y) in the tiles of every negative_stride-th kit
# cell; KLayout must report at least negative_rules there (the corner where two
# hvtp regions touch).
spec verify abut {
    columns {bdadc caaac cbbbc cdbab}
    band_sites 400
    chunks 4
    jobs 2
    max_instances 155000
    band_hints {MASKHINTS_HVTP}
    band_layers {hvtp.drawing}
    negative_stride 40
    negative_rules {hvtp.1 hvtp.2}
}
# Taps at most this far apart (left edge to left edge) in a tile's rows: every
# diffusion then lies within the 15 um of a tap that Magic's LU.2/LU.3 ask for
# (twice the block's tapcell -distance, which staggers its taps by half that).
spec verify abut tap_pitch [expr {2 * [specval block tap_distance]}]

# --- characterization engine: the one ngspice process (wuscl::char_run, tcl/char.tcl)
# One ngspice process runs every corner of a call, loading the kit's models
# twice per corner (bias deck, then the cell's deck).  Each load after the
# first in a process costs more than the one before; most of it is the C
# library's malloc.  This allocator, preloaded into that process when the
# system has it (found with ldconfig), makes the loads cheap; no figure
# depends on it.  "" never preloads.
spec char ngspice_preload libjemalloc.so.2
