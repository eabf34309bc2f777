# scl_bias

Written by wuscl::datasheet_text (tcl/datasheet.tcl) from cells/scl_bias.tcl, spec/wuscl.spec.tcl,
the layout's stated operating point (libs.ref/wuscl/mag/scl_bias.mag), the LEF
(libs.ref/wuscl/lef/scl_bias.lef) and every Liberty file that ships (libs.ref/wuscl/lib).
Do not edit: regenerate (make views).

![scl_bias layout](scl_bias.png)

The layout as KLayout draws Magic's GDS of scl_bias.mag with the kit's layer properties
(sky130A.lyp), every level, pin labels shown.

## Function

A replica bias: it makes VBN and VBP, the two bias nets every drive-1 cell of a block
shares, so that each cell's tail carries itail and its low output sits at VDD - swing.
It has no logic.  One instance serves a block: its VBN and VBP pins drive the block's
VBN and VBP nets.

- **VBN from IREF.**  The reference current enters the pin VBN itself (no separate IREF
  pin: the reference and the net it sets are one node).  Inside, it flows down a replica
  of a stacked cell's conducting path, an upper and a lower device kept on (gates at VPWR)
  over a tail whose gate is VBN: a cascoded diode, so its tail sits at the drain-source
  voltage a cell's tail sits at and every tail on VBN carries what this one carries.
  The ratio is one to one: **itail = IREF**.
- **VBP from VREF.**  A second replica path under a pfet load (gate VBP) carries the same
  current into REP, a copy of a cell's low output.  A five-device amplifier (an nfet_01v8_lvt
  pair on a long-L tail biased from VBN, a pfet_01v8 mirror) drives VBP until REP sits at
  VREF.  The user supplies **VREF = VDD - swing** (an analog input: a gate, it draws no
  current; a divider or a reference of the user's choice).  A pin was chosen over a ratio
  of VDD or a device drop because the swing is a design choice of the block (spec op swing)
  and a pin costs no current; a ratio of VDD would cost a divider's current, far above nA.
- Devices: the kit devices of the logic cells only (nfet_01v8_lvt, nfet_01v8 at long L,
  pfet_01v8); nothing else is needed.

## How to use it

- **IREF:** a current source of the wanted itail from VPWR into VBN, inside the range
  1 nA .. 3 nA (spec op itail).  The cells it biases then carry IREF each.
- **VREF:** VDD - swing, the swing inside 190 mV .. 300 mV (spec op swing).
- **Characterized at:** itail 2 nA, swing 200 mV (as built:
  `wuscl::cell scl_bias -itail I -swing V` states the point; the figures below hold there).
- **Static current:** the row `current drawn` below: IREF itself, the second replica
  path (itail) and the amplifier's tail; compare a drive-1 cell, which draws itail.
- **How many cells:** the DC test after extraction (tests/23_bias_dc.tcl) requires every load's
  tail within 2.0 % of itail and its swing within 5.0 % of the stated swing, at every
  point of the op range.  Where it holds, by its reports:
  - reports/scl_bias_dc.md (make sim, in CI), N = 1, 64 loads at tt, ss: **holds at tt, ss**.
  - reports/scl_bias_dc_corners.md (make allcorners, outside CI), N = 1, 64, 512 loads at tt, ss, ff, sf, fs, ss_cold, ff_hot: **holds at tt, ss, fs**; **fails at ff, sf, ss_cold, ff_hot**, by:
    - ff: swing -5.13..+0.57 % (already with N = 1)
    - sf: swing -14.71..+32.46 % (already with N = 1)
    - ss_cold: tail -88.95..-62.57 %, swing +63.61..+158.93 %, VBN 493.0..539.6 mV against rails of 0..500 mV, VBP 0.0..0.1 mV against rails of 0..500 mV (already with N = 1)
    - ff_hot: swing -86.62..-8.30 % (already with N = 1)
  The models give the gates no leakage, so DC does not limit N where the test holds.  The VBP
  loop's settling and a bump's recovery do: reports/scl_bias_loop.md.
  **Largest block one instance biases: 512 cells, at tt, ss, fs only**, the most the DC test
  holds there; at ff, sf, ss_cold, ff_hot the DC test does not hold (tests/unmet.tsv, rows `bias dc`).  The loop is shown settling with 1 and 64 loads
  within spec bias_loop's gates (start-up, an IREF step, a neighbour's bump).
- **Compensation (required):** VBP's total capacitance must be at least 200 fF: the
  VBP pin capacitance of the cells it biases (each logic cell's Liberty at tt, ss,
  2.41-3.04 fF: at least 66 drive-1 cells reach it), its routing and, in a smaller block, an added
  capacitor from VBP to VPWR.  With one cell alone and nothing added the loop oscillates
  (the amplifier, its replica and its mirror are three slow poles; VBP's capacitance makes
  VBP the dominant one).  The cell itself holds none: 200 fF of gate would make it longer
  than the room between a row's taps (spec bias_loop gives the estimate).

## Size (LEF)

| quantity | value |
|---|---|
| width | 14.720 um = 32 sites (unithd, 0.460 um) |
| height | 2.720 um (one unithd row, 2.720 um) |
| area | 40.04 um^2 |

## Pins

Direction and use as the LEF declares them; the role and the devices each pin reaches from
cells/scl_bias.tcl.

| pin | role | LEF direction | LEF use | connects to |
|---|---|---|---|---|
| VREF | analog input | input | analog | AP2.g |
| VBN | bias output | output | analog | DU.d, DT.g, RT.g, AT.g |
| VBP | bias output | output | analog | RP.g, AP2.d, AL2.d |
| VGND | supply | inout | ground | DT.s, RT.s, AT.s |
| VNB | supply | inout | ground | DU.b, DL.b, DT.b, RT.b, RL.b, RU.b, AP1.b, AP2.b, AT.b |
| VPB | supply | inout | power | RP.b, AL1.b, AL2.b |
| VPWR | supply | inout | power | DU.g, DL.g, RL.g, RU.g, RP.s, AL1.s, AL2.s |

Pin shapes (LEF, um, origin at the cell's lower left corner):

| pin | layer | x0 | y0 | x1 | y1 |
|---|---|---|---|---|---|
| VREF | li1 | 12.850 | 0.980 | 13.180 | 1.150 |
| VBN | met2 | 1.540 | 1.350 | 1.680 | 2.120 |
| VBN | met2 | 1.480 | 1.030 | 1.740 | 1.350 |
| VBN | met2 | 1.540 | 0.600 | 1.680 | 1.030 |
| VBP | met2 | 10.280 | 2.030 | 10.420 | 2.120 |
| VBP | met2 | 10.220 | 1.710 | 10.480 | 2.030 |
| VBP | met2 | 10.280 | 0.600 | 10.420 | 1.710 |
| VGND | met1 | 0.000 | -0.240 | 14.720 | 0.240 |
| VNB | pwell | 0.005 | 0.005 | 14.715 | 0.885 |
| VPB | nwell | -0.190 | 1.305 | 14.910 | 2.910 |
| VPWR | met1 | 0.000 | 2.480 | 14.720 | 2.960 |

## Figures per corner (Liberty)

The Liberty's cell attributes of scl_bias (tcl/char_bias.tcl): ngspice on the extraction at
the built point, IREF from the supply into VBN, VREF at VDD - swing, one extracted scl_buf_1
biased by it (its inputs at rest in the replica state).  Static power: VDD times the
current drawn (IREF included).

| figure | tt | ss | ff | sf | fs | ff_hot |
|---|---|---|---|---|---|---|
| VBN (mV) | 407.9 | 435.3 | 381.2 | 364.2 | 452.7 | 291.0 |
| VBP (mV) | 171.0 | 100.5 | 247.7 | 43.22 | 298.3 | 485.1 |
| current drawn, IREF included (nA) | 4.999 | 4.620 | 5.233 | 5.010 | 4.538 | 5.631 |
| a load's tail current (nA) | 1.999 | 1.998 | 1.999 | 1.999 | 1.998 | 1.999 |
| a load's swing (mV) | 197.3 | 200.2 | 195.2 | 211.1 | 197.7 | 150.7 |
| IREF = itail (nA) | 2.000 | 2.000 | 2.000 | 2.000 | 2.000 | 2.000 |
| swing = VDD - VREF (mV) | 200.0 | 200.0 | 200.0 | 200.0 | 200.0 | 200.0 |
| current drawn / itail | 2.500 | 2.310 | 2.616 | 2.505 | 2.269 | 2.816 |
| area (um^2) | 40.04 | 40.04 | 40.04 | 40.04 | 40.04 | 40.04 |
| static power (nW) | 2.500 | 2.310 | 2.616 | 2.505 | 2.269 | 2.816 |

## Corners

| corner | Liberty | models | temperature (C) | VDD (V) |
|---|---|---|---|---|
| tt | wuscl__tt_025C_0v50.lib | tt | 25 | 0.50 |
| ss | wuscl__ss_025C_0v50.lib | ss | 25 | 0.50 |
| ff | wuscl__ff_025C_0v50.lib | ff | 25 | 0.50 |
| sf | wuscl__sf_025C_0v50.lib | sf | 25 | 0.50 |
| fs | wuscl__fs_025C_0v50.lib | fs | 25 | 0.50 |
| ff_hot | wuscl__ff_100C_0v50.lib | ff | 100 | 0.50 |

## Devices

| device | role | model | W (um) | L (um) | nf | d | g | s | b |
|---|---|---|---|---|---|---|---|---|---|
| DU | upper | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.50 | 1 | VBN | VPWR | DM | VNB |
| DL | lower | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.30 | 1 | DM | VPWR | DS | VNB |
| DT | tail | sky130_fd_pr__nfet_01v8 | 0.60 | 1.00 | 1 | DS | VBN | VGND | VNB |
| RT | tail | sky130_fd_pr__nfet_01v8 | 0.60 | 1.00 | 1 | RS | VBN | VGND | VNB |
| RL | lower | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.30 | 1 | RM | VPWR | RS | VNB |
| RU | upper | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.50 | 1 | REP | VPWR | RM | VNB |
| RP | load | sky130_fd_pr__pfet_01v8 | 0.60 | 0.15 | 1 | REP | VBP | VPWR | VPB |
| AP1 | amp_pair | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 1.00 | 1 | AD | REP | AS | VNB |
| AP2 | amp_pair | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 1.00 | 1 | VBP | VREF | AS | VNB |
| AT | amp_tail | sky130_fd_pr__nfet_01v8 | 0.60 | 2.00 | 1 | AS | VBN | VGND | VNB |
| AL1 | amp_load | sky130_fd_pr__pfet_01v8 | 0.60 | 0.20 | 1 | AD | AD | VPWR | VPB |
| AL2 | amp_load | sky130_fd_pr__pfet_01v8 | 0.60 | 0.20 | 1 | VBP | AD | VPWR | VPB |
