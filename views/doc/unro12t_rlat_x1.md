# unro12t_rlat_x1

Reset latch: transparent while G is high; R high clears Q. **Function:** Q = D while G is high (transparent), else held; R high clears Q. **Size:** 9.66 x 4.08 um (39.41 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_rlat_x1: layers, 1 um scale bar, width](unro12t_rlat_x1.svg)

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
| D->Q delay rise / fall (ps) | 434.2 / 377.3 | 674.9 / 566.0 | 320.2 / 284.9 |
| G->Q (enable to Q) delay rise / fall (ps) | 426.2 / 432.7 | 668.1 / 661.9 | 312.4 / 315.2 |
| R->Q clear delay rise / fall (ps) | - / 258.4 | - / 396.6 | - / 190.0 |
| setup / hold, D rise vs G falling (ps) | 198.0 / -185.1 | 314.1 / -293.4 | 142.8 / -133.0 |
| setup / hold, D fall vs G falling (ps) | 105.3 / -94.5 | 149.7 / -131.0 | 82.7 / -75.8 |
| min pulse width, G high / R high (ps) | 205.0 / 205.0 | 307.1 / 267.9 | 205.0 / 205.0 |
| recovery / removal, R fall vs G falling (ps) | 14.8 / -11.8 | 15.8 / -12.8 | 13.8 / -11.8 |
| leakage, mean over input states (nW) | 1.17 | 6.58 | 0.273 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_rlat_x1_delay.svg)
