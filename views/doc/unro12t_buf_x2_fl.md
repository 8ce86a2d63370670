# unro12t_buf_x2_fl

Buffer: x1 inverter into x2 inverter. Source-side diffusion flares.

Kind: logic. Function: `A`. Area: 13.138 um2 (4.08 um row).

![layout](unro12t_buf_x2_fl.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.13 | 125.1 | 133.1 | 49.9 / 46.7 | 0.9068625 |
| ss_100C_1v60 | 3.09 | 168.5 | 174.3 | 65.8 / 70.4 | 4.435504 |
| ff_n40C_1v95 | 3.17 | 94.9 | 107.2 | 43.0 / 35.1 | 0.2563623 |

## Delay versus load

![delay versus load](unro12t_buf_x2_fl_delay.svg)

## Flare

7 of 12 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.075 um (diff/tap.9); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +3.77 %, p +0.97 %; Ioff n +0.00 %, p +0.00 %.

