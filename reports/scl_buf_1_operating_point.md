# scl_buf_1 operating point after extraction

Written by bin/simcheck.tcl (make sim; do not edit): ngspice on
build/cells/scl_buf_1/scl_buf_1.pex.spice, one session per corner.  Bias by
.dc/.meas as a replica bias of the cell would set it: a copy of the cell with
its input at logic 1, VBP so its low output sits at VDD - swing, VBN so its tail
carries itail.  Tail current and swing |Y_P - Y_N| are then measured in the
cell, once per stimulus vector (tests/cases/scl_buf_1.stim) at the end of its step.

Stated: itail 2 nA, swing 200 mV.

| corner | VBN (mV) | VBP (mV) | tail current (nA) | swing min (mV) | swing max (mV) | VDD (mV) |
|---|---|---|---|---|---|---|
| tt | 408.6 | 171.7 | 2.000 | 199.7 | 199.7 | 500.0 |
| ss | 444.3 | 100.8 | 2.000 | 199.7 | 199.7 | 500.0 |

## Operating range

Written from build/sim/scl_buf_1/oprange.tcl (tests/21_op_range.tcl judges it).  The cell is
biased as above at each point and its settled (DC) state read in both input states.
Gate: VBN, VBP inside the rails, |Y_P - Y_N| and tail current within sim swing_tol;
with margin: the same narrowed by spec op margin.  Range (spec op): itail
1 nA .. 3 nA, swing 90 mV .. 300 mV.

| point | itail | swing (mV) | tt VBN (mV) | tt VBP (mV) | tt swing error (%) | tt | ss VBN (mV) | ss VBP (mV) | ss swing error (%) | ss |
|---|---|---|---|---|---|---|---|---|---|---|
| inside | 1 nA | 90 | 380.7 | 212.4 | -4.12 | passes with margin | 409.5 | 143.3 | -3.79 | passes with margin |
| inside | 1 nA | 200 | 380.9 | 218.4 | -0.16 | passes with margin | 410.5 | 147.8 | -0.13 | passes with margin |
| inside | 1 nA | 300 | 381.1 | 228.0 | -0.01 | passes with margin | 411.4 | 155.7 | -0.01 | passes with margin |
| inside | 2 nA | 90 | 408.4 | 165.8 | -4.16 | passes with margin | 441.1 | 96.5 | -3.85 | passes with margin |
| inside | 2 nA | 200 | 408.6 | 171.7 | -0.16 | passes with margin | 444.3 | 100.8 | -0.13 | passes with margin |
| inside | 2 nA | 300 | 408.9 | 181.2 | -0.01 | passes with margin | 447.4 | 108.8 | -0.01 | passes with margin |
| inside | 3 nA | 90 | 424.9 | 137.6 | -4.21 | passes with margin | 463.8 | 68.2 | -3.90 | passes with margin |
| inside | 3 nA | 200 | 425.3 | 143.3 | -0.16 | passes with margin | 471.4 | 72.3 | -0.14 | passes with margin |
| inside | 3 nA | 300 | 425.7 | 152.9 | -0.01 | passes with margin | 479.1 | 80.4 | -0.01 | passes with margin |
| past itail min | 900 pA | 90 | 376.6 | 219.2 | -4.11 | passes with margin | 405.0 | 150.2 | -3.78 | passes with margin |
| past itail min | 900 pA | 300 | 376.9 | 234.8 | -0.01 | passes with margin | 406.6 | 162.6 | -0.01 | passes with margin |
| past itail max | 4 nA | 90 | 436.9 | 117.3 | -4.25 | passes with margin | 485.2 | 47.8 | -3.94 | passes with margin |
| past itail max | 4 nA | 300 | 437.9 | 132.5 | -0.01 | passes with margin | 520.5 | 59.9 | -0.01 | fails |
| past swing min | 1 nA | 80 | 380.7 | 212.5 | -5.79 | fails | 409.4 | 143.6 | -5.38 | fails |
| past swing min | 3 nA | 80 | 424.9 | 137.8 | -5.91 | fails | 463.0 | 68.5 | -5.52 | fails |
| past swing max | 1 nA | 310 | 381.1 | 228.9 | -0.01 | passes with margin | 411.5 | 156.5 | -0.01 | passes with margin |
| past swing max | 3 nA | 310 | 425.7 | 153.9 | -0.01 | passes with margin | 480.2 | 81.2 | -0.01 | passes with margin |
