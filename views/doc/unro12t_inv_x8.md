# unro12t_inv_x8

Inverter, eight fingers. **Function:** `Y = !A`. **Size:** 4.14 x 4.08 um (16.89 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_inv_x8: layers, 1 um scale bar, width](unro12t_inv_x8.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 24.03 / 23.66 / 24.33 | data |
| Y | output | max load 512 | Y = !A |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 64 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 81.7 / 80.8 | 96.3 / 108.4 | 71.5 / 57.4 |
| leakage, mean over input states (nW) | 2.39 | 11.8 | 0.653 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_inv_x8_delay.svg)
