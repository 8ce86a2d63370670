# unro12t_diode_fl

Antenna diode (LEF CLASS CORE ANTENNACELL) for the router's antenna repair: an off nfet and an off pfet whose drains are DIODE clamp it to both rails. Source-side diffusion flares.

Kind: diode. Function: `-`. Area: 7.507 um2 (4.08 um row).

![layout](unro12t_diode_fl.svg)

| pin | use |
|---|---|
| DIODE | input |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | - | - | - | - | 0.3005793 |
| ss_100C_1v60 | - | - | - | - | 1.475336 |
| ff_n40C_1v95 | - | - | - | - | 0.08355078 |

## Flare

2 of 4 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +3.15 %, p +0.97 %; Ioff n +0.00 %, p +0.00 %.

