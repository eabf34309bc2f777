# scl_datapath -- routed block summary

Written by bin/block.tcl (make block) from the spec; numbers from build/block/.

| item | value |
|---|---|
| cells | 16 (4 x scl_buf_1, 6 x scl_and2_1, 5 x scl_xor2_1, 1 x scl_mux2_1), rows used 7 of 9 |
| structure | width 6: Mk = Dk & EN (EN buffered per 3 masks), PAR = parity of M, Y = SEL ? PAR : M0 |
| OpenROAD threads | 2 |
| run time, detailed route (differs from run to run) | 5.8 s wall, 7.3 s CPU |
| die | 37.685 x 37.525 um |
| bias grid (grid; spec bias grid) | VBN 9 met4 stripes (9 on its bar), via stack on 16 of 16 cell pins, 275.9 um; VBP 9 met4 stripes (9 on its bar), via stack on 16 of 16 cell pins, 275.9 um |
| router DRC violations | 0 |
| Magic drc(full) errors | 0 |
| KLayout sky130A_mr errors (on the GDS assembled from the cells' own GDS) | 0 |
| LVS | match |

| corner | rc | output | paths timed | slowest from | max arrival (ns) | slack (ns) |
|---|---|---|---|---|---|---|
| tt | nom | PAR_P | 14 | EN_N | 2721.6659 | 2278.3341 |
| tt | nom | PAR_N | 14 | EN_N | 2771.0508 | 2228.9492 |
| tt | nom | Y_P | 16 | EN_N | 2931.3865 | 2068.6135 |
| tt | nom | Y_N | 16 | EN_N | 2885.4025 | 2114.5975 |
| ss | max | PAR_P | 14 | EN_N | 2790.4278 | 2209.5722 |
| ss | max | PAR_N | 14 | EN_N | 2848.2064 | 2151.7936 |
| ss | max | Y_P | 16 | EN_N | 2973.9620 | 2026.0380 |
| ss | max | Y_N | 16 | EN_N | 2924.4619 | 2075.5381 |

| corner | worst setup slack (ns) | gates failed |
|---|---|---|
| tt | 2068.613525 | none |
| ss | 2026.037964 | none |

## The reported timing against SPICE of the routed block

Each row above simulated in ngspice (block/spice.tcl), not through the Liberty: the cells' extracted netlists (make cells) wired as block/scl_datapath.v wires them, each net with the ground and coupling capacitance of the SPEF that STA reads for the corner (wire resistance left out); the row's path (STA's instances) sensitized on its own by the input vector shown, the launching input ramped at the SDC's input transition, up in one copy of the block and down in another, each from the DC operating point with the input at its pre-launch level, after a wait of 297.4 ns at most; time from the input pair's crossing to the output pair's.  Each launch is simulated again after twice its wait: a delay that moves by 0.5 % or more has not settled and fails its row.  VBN and VBP solved on a replica cell (DC sweeps).  STA is timed on the same instances at the edges the block produces (an STA path whose xor2 edges no input vector produces is timed at the ones it does).

| corner | output | from | path | input vector | input -> output | SPICE (ns) | STA same path and edges (ns) | SPICE / (STA / 1.05) | SPICE other launch (ns) | STA other launch (ns) | wait doubled: largest change (%) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | PAR_P | EN_N | en_buf0 mask0 par1_0 par2_0 par3_0 out_par | D0=1,D1=0,D2=0,D3=0,D4=0,D5=0,SEL=0 | up -> up | 2940.0850 | 2716.9825 | 1.1362 | 2978.4550 | 2709.0626 | 0.0003 | holds |
| tt | PAR_N | EN_N | en_buf0 mask0 par1_0 par2_0 par3_0 out_par | D0=1,D1=0,D2=0,D3=0,D4=0,D5=0,SEL=0 | up -> up | 2940.0850 | 2771.0508 | 1.1141 | 2978.4550 | 2758.1690 | 0.0003 | holds |
| tt | Y_P | EN_N | en_buf0 mask0 par1_0 par2_0 par3_0 mux out_y | D0=1,D1=0,D2=0,D3=0,D4=0,D5=0,SEL=1 | up -> up | 3142.1250 | 2927.9191 | 1.1268 | 3114.2150 | 2918.7832 | 0.0003 | holds |
| tt | Y_N | EN_N | en_buf0 mask0 par1_0 par2_0 par3_0 mux out_y | D0=1,D1=0,D2=0,D3=0,D4=0,D5=0,SEL=1 | up -> up | 3142.1250 | 2883.7593 | 1.1441 | 3114.2150 | 2872.7992 | 0.0003 | holds |
| ss | PAR_P | EN_N | en_buf0 mask0 par1_0 par2_0 par3_0 out_par | D0=1,D1=0,D2=0,D3=0,D4=0,D5=0,SEL=0 | up -> up | 3099.8770 | 2763.4649 | 1.1778 | 3149.8970 | 2769.3880 | 0.0001 | holds |
| ss | PAR_N | EN_N | en_buf0 mask0 par1_0 par2_0 par3_0 out_par | D0=1,D1=0,D2=0,D3=0,D4=0,D5=0,SEL=0 | up -> up | 3099.8770 | 2826.6789 | 1.1515 | 3149.8970 | 2827.1666 | 0.0001 | holds |
| ss | Y_P | EN_N | en_buf0 mask0 par1_0 par2_0 par3_0 mux out_y | D0=1,D1=0,D2=0,D3=0,D4=0,D5=0,SEL=1 | up -> up | 3331.7470 | 2957.9604 | 1.1827 | 3291.8570 | 2952.9222 | 0.0002 | holds |
| ss | Y_N | EN_N | en_buf0 mask0 par1_0 par2_0 par3_0 mux out_y | D0=1,D1=0,D2=0,D3=0,D4=0,D5=0,SEL=1 | up -> up | 3331.7470 | 2910.3174 | 1.2020 | 3291.8570 | 2903.4221 | 0.0002 | holds |

With its wait doubled a delay moves by at most 0.0003 %.  Window (spec block spice tol): 0.8000 .. 1.2500.  SPICE is 11.4-20.2 % slower than STA without its derate, and 6.1-14.5 % slower than STA with it (as the arrivals above are timed): the reported max arrivals are not upper bounds of the routed block's delay.  The window catches a factor of 2 and min for max (tests/52_block_report); it does not catch a swapped rise/fall edge (STA's other edges stay inside it on 8 of 8 rows): STA's two launches on these paths differ by at most 0.5 %, SPICE's by at most 1.6 %.  Wires are the SPEF's (OpenRCX), not Magic's own extraction of the routed block.

Repeat run (same seed 42): DEF identical.
