# unro12t_rlat_x1_fl

Reset latch: transparent while G is high; R high clears Q. Source-side diffusion flares.

Kind: seq. Function: `IQ`. Area: 39.413 um2 (4.08 um row).

![layout](unro12t_rlat_x1_fl.svg)

| pin | use |
|---|---|
| D | input |
| G | input |
| R | input |
| Q | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.22, 4.62, 2.24 | 434.3 | 377.3 | 79.0 / 72.9 | 1.187563 |
| ss_100C_1v60 | 3.19, 4.57, 2.21 | 675.0 | 566.0 | 106.3 / 121.0 | 6.599558 |
| ff_n40C_1v95 | 3.25, 4.68, 2.27 | 320.2 | 284.9 | 68.1 / 51.4 | 0.2990994 |

## Delay versus load

![delay versus load](unro12t_rlat_x1_fl_delay.svg)

## Flare

7 of 14 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); p bottom 0.000 um (diff/tap.8); p top 0.130 um (endcap).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +5.00 %, p +2.32 %; Ioff n +0.00 %, p +0.00 %.

