# unro12t_buf_x4

Buffer: x1 inverter into x4 inverter. **Function:** `Y = A`. **Size:** 2.76 x 4.08 um (11.26 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_buf_x4: layers, 1 um scale bar, width](unro12t_buf_x4.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 3.27 / 3.23 / 3.31 | data |
| Y | output | max load 256 | Y = A |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 32 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 155.2 / 164.9 | 211.2 / 215.7 | 120.1 / 134.9 |
| leakage, mean over input states (nW) | 1.5 | 7.38 | 0.408 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_buf_x4_delay.svg)
