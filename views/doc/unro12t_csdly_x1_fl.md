# unro12t_csdly_x1_fl

Current-starved delay stage: 3-bit binary code S2..S0 adds 1, 2, 4 starving fingers to one always-on finger on each rail; code 0 slowest; two pfets gated by the n stack node balance its charge against the p stack node. Source-side diffusion flares.

Kind: logic. Function: `!A`. Area: 52.550 um2 (4.08 um row).

![layout](unro12t_csdly_x1_fl.svg)

| pin | use |
|---|---|
| A | input |
| S0 | input |
| S1 | input |
| S2 | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.99, 0.00, 0.00, 0.00 | 136.6 | 130.5 | 137.4 / 118.5 | 1.162152 |
| ss_100C_1v60 | 2.95, 0.00, 0.00, 0.00 | 166.9 | 206.5 | 177.8 / 212.7 | 5.847408 |
| ff_n40C_1v95 | 3.02, 0.00, 0.00, 0.00 | 120.8 | 95.4 | 119.2 / 84.6 | 0.316942 |

## Delay versus load

![delay versus load](unro12t_csdly_x1_fl_delay.svg)

## Flare

16 of 28 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.035 um (poly.4); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +5.21 %, p +1.04 %; Ioff n +0.00 %, p +0.00 %.

