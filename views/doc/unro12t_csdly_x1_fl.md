# unro12t_csdly_x1_fl

Current-starved delay stage: code S2..S0 adds 1, 2, 4 starving fingers to one always-on finger on each rail; code 0 slowest. Source-side diffusion flares. **Function:** `Y = !A`. **Size:** 12.88 x 4.08 um (52.55 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_csdly_x1_fl: layers, 1 um scale bar, width](unro12t_csdly_x1_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 2.99 / 2.95 / 3.02 | data |
| S0 | input | 4.67 / 4.60 / 4.71 | code bit 0 (LSB): +1 starving finger a rail |
| S1 | input | 5.64 / 5.55 / 5.71 | code bit 1: +2 fingers a rail |
| S2 | input | 6.25 / 6.11 / 6.35 | code bit 2 (MSB): +4 fingers a rail |
| Y | output | max load 64 | Y = !A |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 136.6 / 130.5 | 166.9 / 206.5 | 120.8 / 95.4 |
| leakage, mean over input states (nW) | 1.15 | 5.84 | 0.302 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_csdly_x1_fl_delay.svg)

**Delay per code** (code = S2 S1 S0 in binary). Bench: as [unro12t_csdly_x1](unro12t_csdly_x1.md). Liberty: A->Y per code (`S0&S1&S2`), 122 ps, 8 fF.

| code | 0 (000) | 1 (001) | 2 (010) | 3 (011) | 4 (100) | 5 (101) | 6 (110) | 7 (111) |
|---|---|---|---|---|---|---|---|---|
| tt Liberty rise/fall (ps) | 136.6/130.5 | 123.4/118.3 | 118.6/113.8 | 116.2/111.4 | 114.7/109.9 | 113.7/108.9 | 113.0/108.2 | 112.5/107.6 |

**Flare:** 16 of 28 source ends, up to 0.130 um (diff/tap.8, licon.14, poly.4 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +5.21 %, p +1.04 %.
