# unro12t_inv_x1_fl

Inverter, one finger, P/N sized for tpLH = tpHL. Source-side diffusion flares. **Function:** `Y = !A`. **Size:** 1.38 x 4.08 um (5.63 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_inv_x1_fl: layers, 1 um scale bar, width](unro12t_inv_x1_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 3.09 / 3.05 / 3.13 | data |
| Y | output | max load 64 | Y = !A |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 83.7 / 83.0 | 98.7 / 111.4 | 73.2 / 59.1 |
| leakage, mean over input states (nW) | 0.299 | 1.48 | 0.0817 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_inv_x1_fl_delay.svg)

**Flare:** 2 of 4 source ends, up to 0.130 um (diff/tap.8, licon.14 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +3.00 %, p +0.92 %.
