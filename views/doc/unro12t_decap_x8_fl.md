# unro12t_decap_x8_fl

Decoupling capacitor, eight fingers: nfets gated by VPWR over VGND, pfets gated by VGND over VPWR. Source-side diffusion flares.

Kind: decap. Function: `-`. Area: 18.768 um2 (4.08 um row).

![layout](unro12t_decap_x8_fl.svg)

| pin | use |
|---|---|
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | - | - | - | - | 0 |
| ss_100C_1v60 | - | - | - | - | 2.886576e-07 |
| ff_n40C_1v95 | - | - | - | - | 9.471598e-08 |

## Flare

26 of 36 source width ends carry a flare (poly.4 from the gate, up to the poly.8 endcap): n bottom 0.130 um (endcap); n top 0.000 um (licon.14); n top 0.035 um (poly.4); p bottom 0.000 um (diff/tap.8); p top 0.080 um (diff/tap.8).
The models take W from the gate edge: the extracted delay and leakage equal the plain cell's (see reports/flare.md). Estimated, as a comparison only: Ion n +3.72 %, p +0.89 %; Ioff n +0.00 %, p +0.00 %.

