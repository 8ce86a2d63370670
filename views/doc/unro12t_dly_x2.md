# unro12t_dly_x2

Delay unit: tri-state inverter, two fingers. **Function:** `Y = !A` while EN high and ENB low; high impedance when !EN. **Size:** 3.68 x 4.08 um (15.01 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_dly_x2: layers, 1 um scale bar, width](unro12t_dly_x2.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 6.08 / 5.99 / 6.15 | data |
| EN | input | 1.74 / 1.69 / 1.79 | output enable, active high |
| ENB | input | 4.05 / 4.04 / 4.07 | output enable, active low |
| Y | output | max load 128 | Y = !A while EN high and ENB low; high impedance when !EN |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 16 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 118.1 / 115.6 | 144.5 / 170.2 | 102.4 / 82.7 |
| EN->Y, ENB->Y enable delay rise / fall (ps) | 127.3 / 107.9 | 157.4 / 162.0 | 110.0 / 76.6 |
| EN->Y, ENB->Y disable delay rise / fall (ps) | 12.2 / 29.9 | 13.2 / 43.9 | 14.7 / 24.3 |
| leakage, mean over input states (nW) | 0.151 | 0.798 | 0.0428 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_dly_x2_delay.svg)
