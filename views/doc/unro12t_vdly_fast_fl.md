# unro12t_vdly_fast_fl

Vernier pair, fast element: x1 inverter into x2 inverter. With vdly_slow it sets the TDC resolution. Source-side diffusion flares. **Function:** `Y = A`. **Size:** 1.84 x 4.08 um (7.51 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_vdly_fast_fl: layers, 1 um scale bar, width](unro12t_vdly_fast_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 3.27 / 3.23 / 3.31 | data |
| Y | output | max load 64 | Y = A |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 109.6 / 116.5 | 147.7 / 149.8 | 81.6 / 94.7 |
| leakage, mean over input states (nW) | 0.897 | 4.43 | 0.245 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_vdly_fast_fl_delay.svg)

**Flare:** 5 of 8 source ends, up to 0.130 um (diff/tap.8, diff/tap.9, licon.14 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +3.44 %, p +0.87 %.
