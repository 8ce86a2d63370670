# unro12t_inv_x1_fl

Inverter, one finger, P/N sized for tpLH = tpHL. Source-side diffusion flares.

Kind: logic. Function: `!A`. Area: 5.630 um2 (4.08 um row).

![layout](unro12t_inv_x1_fl.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.11 | 84.1 | 83.3 | 64.9 / 57.3 | 0.3022884 |
| ss_100C_1v60 | 3.07 | 99.2 | 111.9 | 73.8 / 73.9 | 1.479971 |
| ff_n40C_1v95 | 3.15 | 73.5 | 59.4 | 62.2 / 51.0 | 0.08545427 |

## Delay versus load

![delay versus load](unro12t_inv_x1_fl_delay.svg)

## Flare

2 of 4 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +3.15 %, p +0.97 %; Ioff n +0.00 %, p +0.00 %.

