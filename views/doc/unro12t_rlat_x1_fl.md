# unro12t_rlat_x1_fl

Reset latch: transparent while G is high; R high clears Q. Source-side diffusion flares.

Kind: seq. Function: `IQ`. Area: 37.536 um2 (4.08 um row).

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
| tt_025C_1v80 | 2.47, 5.00, 4.96 | 305.2 | 275.8 | 170.4 / 108.6 | 0.8254053 |
| ss_100C_1v60 | 2.43, 4.94, 4.90 | 474.1 | 399.6 | 237.3 / 175.8 | 4.773025 |
| ff_n40C_1v95 | 2.49, 5.05, 5.01 | 225.8 | 213.0 | 138.1 / 78.8 | 0.2121485 |

## Delay versus load

![delay versus load](unro12t_rlat_x1_fl_delay.svg)

## Flare

8 of 14 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.035 um (poly.4); p bottom 0.000 um (diff/tap.8); p top 0.130 um (endcap).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +5.06 %, p +2.24 %; Ioff n +0.00 %, p +0.00 %.

