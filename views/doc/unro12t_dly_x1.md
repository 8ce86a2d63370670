# unro12t_dly_x1

Delay unit: tri-state inverter, Y = !A while EN is high and ENB low, else high impedance. **Function:** `Y = !A` while EN high and ENB low; high impedance when !EN. **Size:** 2.76 x 4.08 um (11.26 um2).

**Models:** the kit's continuous models `libs.tech/combined/sky130.lib.spice` (sky130A; our sign-off set) on the Magic-extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_dly_x1: layers, 1 um scale bar, width](unro12t_dly_x1.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 3.22 / 3.18 / 3.26 | data |
| EN | input | 0.96 / 0.93 / 0.98 | output enable, active high |
| ENB | input | 2.09 / 2.09 / 2.10 | output enable, active low |
| Y | output | max load 64 | Y = !A while EN high and ENB low; high impedance when !EN |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 117.1 / 114.8 | 143.1 / 168.8 | 101.6 / 82.1 |
| EN->Y, ENB->Y enable delay rise / fall (ps) | 129.4 / 108.0 | 160.5 / 162.4 | 111.4 / 76.6 |
| EN->Y, ENB->Y disable delay rise / fall (ps) | 13.2 / 33.6 | 15.9 / 50.0 | 15.1 / 26.7 |
| leakage, mean over input states (nW) | 0.0798 | 0.403 | 0.0252 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_dly_x1_delay.svg)
