# unro12t_vdly_fast_fl

Vernier pair, fast element: x1 inverter into x2 inverter. With vdly_slow it sets the TDC resolution. Source-side diffusion flares.

Kind: logic. Function: `A`. Area: 13.138 um2 (4.08 um row).

![layout](unro12t_vdly_fast_fl.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.14 | 110.1 | 117.1 | 31.9 / 30.1 | 0.9068625 |
| ss_100C_1v60 | 3.09 | 148.6 | 150.6 | 42.5 / 44.0 | 4.435504 |
| ff_n40C_1v95 | 3.17 | 82.0 | 95.2 | 27.6 / 23.9 | 0.2563623 |

## Delay versus load

![delay versus load](unro12t_vdly_fast_fl_delay.svg)

## Flare

7 of 12 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.075 um (diff/tap.9); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +3.77 %, p +0.97 %; Ioff n +0.00 %, p +0.00 %.

