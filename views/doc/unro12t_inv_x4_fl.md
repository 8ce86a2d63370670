# unro12t_inv_x4_fl

Inverter, four fingers. Source-side diffusion flares.

Kind: logic. Function: `!A`. Area: 11.261 um2 (4.08 um row).

![layout](unro12t_inv_x4_fl.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 12.08 | 81.8 | 80.9 | 63.1 / 55.8 | 1.209145 |
| ss_100C_1v60 | 11.89 | 96.4 | 108.5 | 71.0 / 70.4 | 5.911068 |
| ff_n40C_1v95 | 12.23 | 71.5 | 57.4 | 60.8 / 49.7 | 0.3418168 |

## Delay versus load

![delay versus load](unro12t_inv_x4_fl_delay.svg)

## Flare

8 of 12 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.035 um (poly.4); n top 0.075 um (diff/tap.9); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +3.86 %, p +0.92 %; Ioff n +0.00 %, p +0.00 %.

