# Bias distribution of the block scl_datapath

Written by bin/block.tcl (make block) from build/block/ (route.txt and Magic's flat
extraction magic_rc/scl_datapath.rc.spice); tests/51_block_bias_coupling.tcl checks that the
committed text is what it writes.  The scheme is block/bias.tcl, its numbers spec bias
grid, spec block pdn and spec bias coupling.

## The scheme: four combs

Each of VPWR, VGND, VBN and VBP is one comb of special nets, built like a power grid
and never routed: a met4 bar beside the core and one finger per row.
VPWR and VBN stand left of the core, VGND and VBP right of it, the bias bar nearer
the core, so no finger crosses another net's bar.

- Supply fingers are the rows' met1 rails, drawn out to their bar with a
  M1M2_PR + M2M3_PR + M3M4_PR stack; the bar carries the block pin.
  No strap crosses the core.
- Bias fingers are met4 stripes (0.33 wide) at the cells' bias pin heights
  (cell-local VBN 1.70, VBP 1.02; the two trade places in FS rows), from the
  bar to the far core edge.  Each cell pin gets one M2M3_PR + M3M4_PR stack; its met3
  pad (grown to 0.76 x 0.33 um for the minimum area) is all the grid puts on a signal layer.
- Signals route on met1..met3 only (spec block layers), so the stripes and
  bars take no routing track.  The grid is built after detailed placement (block/pnr.tcl).

The grid as built:

| net | met4 stripes | stripes on its bar | cell pins with a via stack | wire, stripes and bar (um) |
|---|---|---|---|---|
| VBN | 9 | 9 | 16 of 16 | 275.9 |
| VBP | 9 | 9 | 16 of 16 | 275.9 |

The grid was chosen over VBN and VBP routed as ordinary nets (block/pnr.tcl
WUSCL_BIAS=tree) by comparing detailed-route time and signal wire with them and with the
bias pins left unconnected (WUSCL_BIAS=open, bare).  No command of the project remakes that
comparison, so none of its figures is stated here.

## Coupling (tests/51_block_bias_coupling.tcl)

Magic's flat extraction of the routed block (every capacitance) gives each bias net's
capacitance to each neighbour.  Charge of the neighbours switching by the 0.2 V swing,
each the way that harms (a differential pair puts |Cc_P - Cc_N| x swing on the net),
over the net's own capacitance (without the other bias net's and without the cells' gate
capacitance: both left out make the bump larger); delay change exp(bN/nUt + sP bP) - 1
with nUt 40.0 mV and sP 0.073 /mV (spec bias coupling; tests/51 checks them
against ngspice's operating-range tables after extraction).

| net | wire (um) | C (fF) | signal pairs beside it | other nodes beside it | charge (fC) | bump (mV) |
|---|---|---|---|---|---|---|
| VBN | 275.9 | 20.9 | 24 | 44 | 0.575 | 27.5 |
| VBP | 275.9 | 27.8 | 24 | 44 | 0.691 | 24.9 |

Worst delay change 1120 % against the limit of 5 % (the late derate):
not met, a row of tests/unmet.tsv (bias coupling).  Wire alone cannot hold a bias net
against its neighbours: 1302 fF more on each bias net meets the limit (tests/51: it
does, and 1 % less does not), or a bias source that holds VBN/VBP over a cell's delay.
That belongs to scl_bias (tests/unmet.tsv, block bias).

The VBP term uses the settled swing's sensitivity (1 mV of VBP moves the swing by
exp(sP) - 1 = 7.6 %), an upper bound for a bump that decays; the VBN bump alone gives
99 %, past the limit by itself, so the verdict does not hang on the VBP term.
Not yet measured: a transient in ngspice of a cell with a bumped VBP, and the gate
capacitance of the tails (both would lower the figure).
