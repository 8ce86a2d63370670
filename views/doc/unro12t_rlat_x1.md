# unro12t_rlat_x1

Reset latch: transparent while G is high; R high clears Q. **Function:** Q = D while G is high (transparent), else held; R high clears Q. **Size:** 9.66 x 4.08 um (39.41 um2).

**Models:** the kit's continuous models `libs.tech/combined/sky130.lib.spice` (sky130A; our sign-off set) on the Magic-extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_rlat_x1: layers, 1 um scale bar, width](unro12t_rlat_x1.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| D | input | 3.22 / 3.19 / 3.25 | data |
| G | input | 4.62 / 4.57 / 4.68 | enable: transparent while high |
| R | input | 2.24 / 2.21 / 2.27 | clear, active high |
| Q | output | max load 64 | the stored state (see Function) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %). Constraints (Liberty scalars): slews 122 ps, load 8 fF, output within 1.1 x its settled delay.

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| D->Q delay rise / fall (ps) | 434.2 / 377.3 | 674.9 / 566.0 | 320.2 / 284.9 |
| G->Q (enable to Q) delay rise / fall (ps) | 426.4 / 432.6 | 668.3 / 661.8 | 312.3 / 315.1 |
| R->Q clear delay rise / fall (ps) | - / 258.5 | - / 396.7 | - / 190.0 |
| setup / hold, D rise vs G falling (ps) | 190.0 / -90.0 | 295.0 / -120.0 | 135.0 / -75.0 |
| setup / hold, D fall vs G falling (ps) | 100.0 / -135.0 | 135.0 / -135.0 | 80.0 / -130.0 |
| recovery / removal, R fall vs G falling (ps) | 15.0 / -10.0 | 20.0 / -10.0 | 15.0 / -10.0 |
| leakage, mean over input states (nW) | 1.19 | 6.6 | 0.299 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_rlat_x1_delay.svg)
