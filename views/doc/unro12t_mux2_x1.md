# unro12t_mux2_x1

2:1 delay-tap mux: two tri-state inverters into a restoring inverter. **Function:** `Y = (A0&!S)|(A1&S)`. **Size:** 5.98 x 4.08 um (24.40 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_mux2_x1: layers, 1 um scale bar, width](unro12t_mux2_x1.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A0 | input | 3.61 / 3.56 / 3.64 | data, passed while S is low |
| A1 | input | 3.47 / 3.43 / 3.51 | data, passed while S is high |
| S | input | 6.49 / 6.40 / 6.56 | select: Y = A1 when high, A0 when low |
| Y | output | max load 64 | Y = (A0&!S)|(A1&S) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A0->Y delay rise / fall (ps) | 176.1 / 181.8 | 261.6 / 254.3 | 129.0 / 139.0 |
| A1->Y delay rise / fall (ps) | 176.3 / 181.9 | 261.8 / 254.6 | 129.2 / 139.1 |
| S->Y when !A0&A1 delay rise / fall (ps) | 171.8 / 191.1 | 260.5 / 262.5 | 124.2 / 149.5 |
| S->Y when A0&!A1 delay rise / fall (ps) | 218.6 / 234.4 | 321.5 / 336.5 | 163.1 / 169.6 |
| leakage, mean over input states (nW) | 0.975 | 4.94 | 0.274 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_mux2_x1_delay.svg)
