# scl_buf_1 operating point after extraction

Written by bin/simcheck.tcl (make sim; do not edit): ngspice on
build/cells/scl_buf_1/scl_buf_1.pex.spice, one session per corner.  Bias by
.dc/.meas as a bias cell would set it: VBP so a replica of the load drops the swing
at itail, VBN so the cell's tail carries itail.  Tail current and swing
|Y_P - Y_N| are then measured in the cell, once per stimulus vector
(tests/cases/scl_buf_1.stim) at the end of its step.

Stated: itail 2 nA, swing 200 mV.

| corner | VBN (mV) | VBP (mV) | tail current (nA) | swing min (mV) | swing max (mV) | VDD (mV) |
|---|---|---|---|---|---|---|
| tt | 408.6 | 171.1 | 2.000 | 194.0 | 194.0 | 500.0 |
| ss | 444.1 | 100.3 | 2.000 | 193.8 | 193.8 | 500.0 |
