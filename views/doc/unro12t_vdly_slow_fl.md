# unro12t_vdly_slow_fl

Vernier pair, slow element: two minimum-width inverters (nfet 0.42, pfet 1.10 um). Source-side diffusion flares. **Function:** `Y = A`. **Size:** 1.84 x 4.08 um (7.51 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_vdly_slow_fl: layers, 1 um scale bar, width](unro12t_vdly_slow_fl.svg)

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

![delay and output transition against load, tt, one curve per arc and edge](unro12t_vdly_slow_fl_delay.svg)

**Flare:** 2 of 4 source ends, up to 0.130 um (diff/tap.8, licon.14 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +4.24 %, p +1.96 %.
