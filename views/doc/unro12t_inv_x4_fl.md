# unro12t_inv_x4_fl

Inverter, four fingers. Source-side diffusion flares. **Function:** `Y = !A`. **Size:** 2.30 x 4.08 um (9.38 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_inv_x4_fl: layers, 1 um scale bar, width](unro12t_inv_x4_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 12.05 / 11.86 / 12.20 | data |
| Y | output | max load 256 | Y = !A |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 32 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 81.7 / 80.8 | 96.2 / 108.4 | 71.5 / 57.3 |
| leakage, mean over input states (nW) | 1.2 | 5.9 | 0.327 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_inv_x4_fl_delay.svg)

**Flare:** 8 of 12 source ends, up to 0.130 um (diff/tap.8, diff/tap.9, licon.14, poly.4 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +3.72 %, p +0.89 %.
