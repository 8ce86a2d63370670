# unro12t_dly_x2

Delay unit: tri-state inverter, two fingers. **Function:** `Y = !A` while EN high and ENB low; high impedance when !EN. **Size:** 4.14 x 4.08 um (16.89 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_dly_x2: layers, 1 um scale bar, width](unro12t_dly_x2.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 6.27 / 6.17 / 6.34 | data |
| EN | input | 2.48 / 2.42 / 2.52 | output enable, active high |
| ENB | input | 4.85 / 4.84 / 4.86 | output enable, active low |
| Y | output | max load 128 | Y = !A while EN high and ENB low; high impedance when !EN |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 16 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 113.3 / 111.1 | 137.6 / 161.9 | 98.7 / 79.5 |
| EN->Y, ENB->Y enable delay rise / fall (ps) | 126.6 / 106.0 | 156.4 / 158.4 | 109.3 / 75.2 |
| EN->Y, ENB->Y disable delay rise / fall (ps) | 14.9 / 35.3 | 19.4 / 52.9 | 16.1 / 27.8 |
| leakage, mean over input states (nW) | 0.16 | 0.804 | 0.0504 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_dly_x2_delay.svg)
