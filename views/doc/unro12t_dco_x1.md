# unro12t_dco_x1

DCO stage: inverter starved by two always-on fingers per rail; FE adds one finger (fine step), CE three (coarse step). **Function:** `Y = !A`. **Size:** 8.28 x 4.08 um (33.78 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_dco_x1: layers, 1 um scale bar, width](unro12t_dco_x1.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 2.64 / 2.60 / 2.66 | data |
| CE | input | 5.12 / 5.00 / 5.21 | coarse enable: +3 starving fingers a rail |
| FE | input | 3.81 / 3.74 / 3.87 | fine enable: +1 starving finger a rail |
| Y | output | max load 64 | Y = !A |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 120.1 / 117.3 | 145.4 / 179.4 | 106.4 / 85.9 |
| leakage, mean over input states (nW) | 0.792 | 4.25 | 0.19 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_dco_x1_delay.svg)

**Delay per code** (code = CE FE in binary). Bench (reports/codes.md): ramp 50 ps, 5 fF, mean of rise and fall. Liberty: A->Y per code (`CE&FE`), 122 ps, 8 fF. Steps at tt: FE 4.3 ps (fine), CE 7.9 ps (coarse).

| code | 0 (00) | 1 (01) | 2 (10) | 3 (11) |
|---|---|---|---|---|
| tt bench (ps) | 70.8 | 66.5 | 62.9 | 62.1 |
| ss bench (ps) | 101.5 | 94.1 | 88.1 | 86.5 |
| ff bench (ps) | 56.0 | 53.0 | 50.6 | 50.0 |
| tt Liberty rise/fall (ps) | 120.1/117.3 | 113.5/112.0 | 108.3/107.8 | 106.9/106.7 |
