# unro12t_mux2_x1

2:1 delay-tap mux: two tri-state inverters into a restoring inverter. **Function:** `Y = (A0&!S)|(A1&S)`. **Size:** 4.14 x 4.08 um (16.89 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_mux2_x1: layers, 1 um scale bar, width](unro12t_mux2_x1.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A0 | input | 3.18 / 3.14 / 3.22 | data, passed while S is low |
| A1 | input | 3.21 / 3.16 / 3.25 | data, passed while S is high |
| S | input | 7.27 / 7.18 / 7.34 | select: Y = A1 when high, A0 when low |
| Y | output | max load 64 | Y = (A0&!S)|(A1&S) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A0->Y delay rise / fall (ps) | 174.5 / 182.0 | 258.2 / 253.9 | 128.1 / 139.4 |
| A1->Y delay rise / fall (ps) | 173.8 / 181.7 | 257.0 / 253.6 | 127.7 / 139.3 |
| S->Y when !A0&A1 delay rise / fall (ps) | 170.5 / 190.1 | 257.2 / 261.1 | 123.8 / 148.9 |
| S->Y when A0&!A1 delay rise / fall (ps) | 216.8 / 231.9 | 316.6 / 332.4 | 162.9 / 167.9 |
| leakage, mean over input states (nW) | 0.96 | 4.92 | 0.256 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_mux2_x1_delay.svg)
