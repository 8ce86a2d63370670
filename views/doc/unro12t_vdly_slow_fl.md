# unro12t_vdly_slow_fl

Vernier pair, slow element: two minimum-width inverters (nfet 0.42, pfet 1.10 um). Source-side diffusion flares.

Kind: logic. Function: `A`. Area: 11.261 um2 (4.08 um row).

![layout](unro12t_vdly_slow_fl.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.27 | 123.6 | 131.5 | 69.5 / 64.5 | 0.5270526 |
| ss_100C_1v60 | 2.24 | 173.3 | 186.4 | 90.1 / 107.5 | 2.835392 |
| ff_n40C_1v95 | 2.30 | 93.8 | 102.4 | 61.5 / 45.6 | 0.1300825 |

## Delay versus load

![delay versus load](unro12t_vdly_slow_fl_delay.svg)

## Flare

4 of 8 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); p bottom 0.000 um (diff/tap.8); p top 0.130 um (endcap).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +4.84 %, p +2.24 %; Ioff n +0.00 %, p +0.00 %.

