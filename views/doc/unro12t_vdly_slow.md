# unro12t_vdly_slow

Vernier pair, slow element: two minimum-width inverters (nfet 0.42, pfet 1.10 um). **Function:** `Y = A`. **Size:** 1.84 x 4.08 um (7.51 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_vdly_slow: layers, 1 um scale bar, width](unro12t_vdly_slow.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 2.43 / 2.39 / 2.46 | data |
| Y | output | max load 64 | Y = A |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 123.0 / 130.9 | 172.4 / 185.5 | 93.3 / 101.9 |
| leakage, mean over input states (nW) | 0.521 | 2.83 | 0.122 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_vdly_slow_delay.svg)
