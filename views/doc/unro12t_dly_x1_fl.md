# unro12t_dly_x1_fl

Delay unit: tri-state inverter, Y = !A while EN is high and ENB low, high impedance while EN is low and ENB high; EN and ENB are driven complementary (with both high only the pull-down stays on, with both low only the pull-up). Source-side diffusion flares. **Function:** `Y = !A` while EN high and ENB low; high impedance when !EN. **Size:** 2.30 x 4.08 um (9.38 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_dly_x1_fl: layers, 1 um scale bar, width](unro12t_dly_x1_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 3.13 / 3.08 / 3.16 | data |
| EN | input | 0.94 / 0.91 / 0.96 | output enable, active high |
| ENB | input | 2.04 / 2.03 / 2.04 | output enable, active low |
| Y | output | max load 64 | Y = !A while EN high and ENB low; high impedance when !EN |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 117.9 / 115.3 | 144.4 / 170.0 | 102.0 / 82.3 |
| EN->Y, ENB->Y enable delay rise / fall (ps) | 128.0 / 107.8 | 158.8 / 162.1 | 110.3 / 76.4 |
| EN->Y, ENB->Y disable delay rise / fall (ps) | 12.0 / 30.3 | 13.2 / 44.7 | 14.6 / 24.4 |
| leakage, mean over input states (nW) | 0.0757 | 0.4 | 0.0214 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_dly_x1_fl_delay.svg)

**Flare:** 3 of 4 source ends, up to 0.125 um (diff/tap.3 (cell edge), diff/tap.8, licon.14 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +5.97 %, p +1.04 %.
