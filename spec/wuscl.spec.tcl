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
spec kit devices     {tail sky130_fd_pr__nfet_01v8 pair sky130_fd_pr__nfet_01v8_lvt load sky130_fd_pr__pfet_01v8}

# --- library ----------------------------------------------------------------
spec lib name        wuscl
spec lib views       {mag lef lib cdl verilog doc}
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
spec template pin_layer   li1
spec template pin_grid    {0.23 0.46 0.17 0.34}   ;# li1 pins sit on the kit's li1 track grid {x0 dx y0 dy}
spec template poly_margin 0.105       ;# poly stays this far inside top/bottom edge: abutted rows keep poly.2 (0.21)
spec template areaid      standardc   ;# written as MASKHINTS_STDCELL (81/4 in GDS) over the whole cell

# --- bias tracks --------------------------------------------------------------
# VBN and VBP enter every SCL cell on their own met2 pins: a short vertical met2
# segment on a met2 routing track (x = 0.23 + k*0.46, the kit's met2 grid), never
# on the shared met1 rails.  The block routes them as nets.
# Why not horizontal met2 stripes abutting along the row: they cut every vertical
# met2 track of every row, so all north-south routing must climb to met4; a
# 540-cell prototype block failed global routing at 50-60 % utilisation that way,
# and kit taps and fills break abutted stripes anyway.  A vertical pin takes one
# met2 track for a fraction of one row and leaves the rest of the grid open, so a
# 500-cell block at 60 % routes like any block of signal pins.
spec bias layer    met2
spec bias width    0.14      ;# met2.1 minimum width
spec bias y        {0.60 2.12}  ;# pin segment bottom/top: clear of both rails (met2 has no rail)
spec bias pins     {VBN VBP}

# --- device sizes, drive 1 (shared by every SCL cell of drive 1) -------------
# tail at long L for output resistance and matching; lvt pair for gain at low
# overdrive; short-L pfet loads because pfet_01v8 at 0.5 V carries nA only at L=0.15
spec size 1 tail {w 0.64 l 1.00 nf 1}
spec size 1 pair {w 0.42 l 0.15 nf 1}
spec size 1 load {w 0.80 l 0.15 nf 1}

# --- operating point ------------------------------------------------------------
# -itail/-swing default and allowed range.  The range is where the drive-1 sizes
# keep VBN and VBP inside the rails at tt and ss (see tests/test_bias_range.tcl).
spec op itail        {default 2e-9 min 0.5e-9 max 4e-9}
spec op swing        {default 0.20 min 0.10 max 0.25}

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
spec char slews      {20e-9 80e-9 320e-9}
spec char loads      {0.5e-15 2e-15 8e-15}
spec char thresholds {slew_lower 0.20 slew_upper 0.80}  ;# fractions of the swing
spec char gmin       1e-15     ;# kit cells leak tens of fA at 0.5 V: default gmin 1e-12 would hide it
spec char tstep_per_slew 0.01  ;# transient step = this * shortest edge
spec char settle     8         ;# settle time before an edge, in output time constants (swing*C/I)
spec char tol        {rel 0.01 abs 0.5e-12}     ;# committed vs regenerated Liberty
spec char xcheck     {rel 0.05 abs 2e-12}       ;# independent bench vs table
spec char ngspice_threads 1

# --- extraction --------------------------------------------------------------------
spec extract style   {cthresh 0 rthresh 0}     ;# C to substrate and coupling, all of it

# --- block ------------------------------------------------------------------------
spec block name        scl_spine
spec block cells       12
spec block utilization 0.40
spec block aspect      1.0
spec block seed        42        ;# OR_SEED and every other seed
spec block rows_min    2
spec block sdc {
    clock_period   2000.0
    input_delay    0.0
    output_delay   0.0
    input_transition 80.0
    load           0.002
}
spec block derate {early 0.95 late 1.05}
spec block limits {max_transition 1500.0 max_capacitance 0.02 max_fanout 8}
# corner -> RC: the library corner paired with the extraction rule set it is timed with
spec block rc {tt nom ss max}
