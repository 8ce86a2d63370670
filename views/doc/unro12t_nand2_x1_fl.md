# unro12t_nand2_x1_fl

NAND2, the start gate that closes a DCO ring; each series nfet two fingers. Source-side diffusion flares.

Kind: logic. Function: `!(A&B)`. Area: 16.891 um2 (4.08 um row).

![layout](unro12t_nand2_x1_fl.svg)

| pin | use |
|---|---|
| A | input |
| B | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 4.37, 4.52 | 91.0 | 86.4 | 68.5 / 63.5 | 0.3080861 |
| ss_100C_1v60 | 4.29, 4.45 | 107.2 | 123.0 | 79.5 / 90.2 | 1.485084 |
| ff_n40C_1v95 | 4.42, 4.58 | 79.7 | 59.7 | 65.1 / 53.3 | 0.09212358 |

## Delay versus load

![delay versus load](unro12t_nand2_x1_fl_delay.svg)

## Flare

5 of 8 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.130 um (endcap); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +5.54 %, p +0.97 %; Ioff n +0.00 %, p +0.00 %.

