# unro12t_tdcff_x1_fl

TDC sampling flip-flop, rising CLK: clocked-inverter master and slave with clocked feedback. Source-side diffusion flares.

Kind: seq. Function: `IQ`. Area: 54.427 um2 (4.08 um row).

![layout](unro12t_tdcff_x1_fl.svg)

| pin | use |
|---|---|
| CLK | input |
| D | input |
| Q | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.47, 2.61 | 440.2 | 402.9 | 97.2 / 98.5 | 1.858738 |
| ss_100C_1v60 | 2.44, 2.56 | 701.6 | 608.3 | 142.8 / 155.9 | 10.14868 |
| ff_n40C_1v95 | 2.50, 2.64 | 320.4 | 299.2 | 78.1 / 72.8 | 0.4722247 |

## Delay versus load

![delay versus load](unro12t_tdcff_x1_fl_delay.svg)

## Flare

12 of 20 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.035 um (poly.4); p bottom 0.000 um (diff/tap.8); p top 0.130 um (endcap).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +5.40 %, p +2.35 %; Ioff n +0.00 %, p +0.00 %.

