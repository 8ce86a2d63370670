# unro12t_dly_x2_fl

Delay unit: tri-state inverter, two fingers. Source-side diffusion flares.

Kind: logic. Function: `!A`. Area: 16.891 um2 (4.08 um row).

![layout](unro12t_dly_x2_fl.svg)

| pin | use |
|---|---|
| A | input |
| EN | input |
| ENB | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 6.27, 2.48, 4.85 | 113.3 | 111.1 | 103.6 / 84.3 | 0.1595001 |
| ss_100C_1v60 | 6.17, 2.42, 4.84 | 137.6 | 161.9 | 130.4 / 133.7 | 0.8035207 |
| ff_n40C_1v95 | 6.34, 2.52, 4.86 | 98.7 | 79.5 | 91.1 / 64.9 | 0.05037664 |

## Delay versus load

![delay versus load](unro12t_dly_x2_fl_delay.svg)

## Flare

5 of 8 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.130 um (endcap); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +5.10 %, p +0.97 %; Ioff n +0.00 %, p +0.00 %.

