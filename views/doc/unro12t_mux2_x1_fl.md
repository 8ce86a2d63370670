# unro12t_mux2_x1_fl

2:1 delay-tap mux: two tri-state inverters into a restoring inverter. Source-side diffusion flares.

Kind: logic. Function: `(A0&!S)|(A1&S)`. Area: 24.398 um2 (4.08 um row).

![layout](unro12t_mux2_x1_fl.svg)

| pin | use |
|---|---|
| A0 | input |
| A1 | input |
| S | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.61, 3.47, 6.49 | 176.1 | 181.8 | 59.2 / 67.4 | 0.9753124 |
| ss_100C_1v60 | 3.56, 3.43, 6.40 | 261.6 | 254.3 | 83.2 / 101.0 | 4.937374 |
| ff_n40C_1v95 | 3.64, 3.51, 6.56 | 129.0 | 139.0 | 48.1 / 49.6 | 0.2744495 |

## Delay versus load

![delay versus load](unro12t_mux2_x1_fl_delay.svg)

## Flare

4 of 8 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +3.16 %, p +0.97 %; Ioff n +0.00 %, p +0.00 %.

