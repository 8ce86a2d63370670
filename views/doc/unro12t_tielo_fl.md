# unro12t_tielo_fl

Tie-low: a diode-connected pfet holds the gate of an nfet high; its drain is LO. Source-side diffusion flares.

Kind: tie. Function: `0`. Area: 5.630 um2 (4.08 um row).

![layout](unro12t_tielo_fl.svg)

| pin | use |
|---|---|
| LO | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | - | - | - | - | 3.747006e-08 |
| ss_100C_1v60 | - | - | - | - | 3.330672e-08 |
| ff_n40C_1v95 | - | - | - | - | 4.059257e-08 |

## Flare

2 of 4 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +3.15 %, p +0.97 %; Ioff n +0.00 %, p +0.00 %.

