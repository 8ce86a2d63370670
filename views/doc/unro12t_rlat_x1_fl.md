# unro12t_rlat_x1_fl

Reset latch: transparent while G is high; R high clears Q. Source-side diffusion flares. **Function:** Q = D while G is high (transparent), else held; R high clears Q. **Size:** 9.66 x 4.08 um (39.41 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_rlat_x1_fl: layers, 1 um scale bar, width](unro12t_rlat_x1_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| D | input | 3.22 / 3.19 / 3.25 | data |
| G | input | 4.63 / 4.55 / 4.67 | enable: transparent while high |
| R | input | 2.25 / 2.21 / 2.26 | clear, active high |
| Q | output | max load 64 | the stored state (see Function) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %). Constraints at the middle of their Liberty tables: G slew 122 ps, D slew 122 ps.

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| D->Q delay rise / fall (ps) | 434.3 / 377.3 | 675.0 / 566.0 | 320.2 / 284.9 |
| G->Q (enable to Q) delay rise / fall (ps) | 426.3 / 432.7 | 668.2 / 662.0 | 312.4 / 315.2 |
| R->Q clear delay rise / fall (ps) | - / 258.4 | - / 396.6 | - / 190.0 |
| setup / hold, D rise vs G falling (ps) | 198.0 / -185.6 | 313.6 / -293.4 | 142.8 / -133.5 |
| setup / hold, D fall vs G falling (ps) | 105.3 / -95.0 | 149.2 / -131.0 | 82.7 / -75.8 |
| min pulse width, G high / R high (ps) | 204.9 / 204.9 | 306.6 / 267.9 | 204.9 / 204.9 |
| recovery / removal, R fall vs G falling (ps) | 14.3 / -11.8 | 16.3 / -12.8 | 13.8 / -11.8 |
| leakage, mean over input states (nW) | 1.17 | 6.58 | 0.273 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_rlat_x1_fl_delay.svg)

**Flare:** 7 of 14 source ends, up to 0.130 um (diff/tap.8, licon.14 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +5.00 %, p +2.32 %.
