# unro12t_inv_x2

Inverter, two fingers. **Function:** `Y = !A`. **Size:** 1.38 x 4.08 um (5.63 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_inv_x2: layers, 1 um scale bar, width](unro12t_inv_x2.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 6.06 / 5.96 / 6.13 | data |
| Y | output | max load 128 | Y = !A |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 16 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 81.6 / 80.7 | 96.2 / 108.4 | 71.4 / 57.3 |
| leakage, mean over input states (nW) | 0.598 | 2.95 | 0.163 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_inv_x2_delay.svg)
