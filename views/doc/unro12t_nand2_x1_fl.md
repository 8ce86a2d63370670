# unro12t_nand2_x1_fl

NAND2, the start gate that closes a DCO ring; each pull-up pfet under an always-on pfet, so both networks are stacks and tpLH/tpHL holds over slew. Source-side diffusion flares.

Kind: logic. Function: `!(A&B)`. Area: 28.152 um2 (4.08 um row).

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
| tt_025C_1v80 | 2.79, 3.55 | 133.5 | 129.9 | 122.7 / 107.0 | 0.3467669 |
| ss_100C_1v60 | 2.75, 3.51 | 163.5 | 195.2 | 157.8 / 175.9 | 1.923237 |
| ff_n40C_1v95 | 2.82, 3.59 | 118.1 | 94.0 | 108.4 / 79.3 | 0.08247662 |

## Delay versus load

![delay versus load](unro12t_nand2_x1_fl_delay.svg)

## Flare

4 of 8 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8); p top 0.130 um (endcap).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +3.69 %, p +1.32 %; Ioff n +0.00 %, p +0.00 %.

