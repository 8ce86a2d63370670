# unro12t_dco_x1_fl

DCO stage: inverter starved by two always-on fingers per rail; FE adds one finger (fine step), CE three (coarse step). Source-side diffusion flares.

Kind: logic. Function: `!A`. Area: 33.782 um2 (4.08 um row).

![layout](unro12t_dco_x1_fl.svg)

| pin | use |
|---|---|
| A | input |
| CE | input |
| FE | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.69, 0.00, 0.00 | 118.7 | 117.9 | 108.7 / 91.3 | 0.8042706 |
| ss_100C_1v60 | 2.65, 0.00, 0.00 | 143.6 | 180.3 | 137.6 / 155.3 | 4.260809 |
| ff_n40C_1v95 | 2.72, 0.00, 0.00 | 105.1 | 86.3 | 96.3 / 69.8 | 0.2028068 |

## Delay versus load

![delay versus load](unro12t_dco_x1_fl_delay.svg)

## Flare

11 of 16 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.035 um (poly.4); p bottom 0.000 um (diff/tap.8); p top 0.130 um (endcap).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +5.27 %, p +2.24 %; Ioff n +0.00 %, p +0.00 %.

