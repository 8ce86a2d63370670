# unro12t_decap_x8

Decoupling capacitor, eight fingers: nfets gated by VPWR over VGND, pfets gated by VGND over VPWR.

Kind: decap. Function: `-`. Area: 18.768 um2 (4.08 um row).

![layout](unro12t_decap_x8.svg)

| pin | use |
|---|---|
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | - | - | - | - | 0 |
| ss_100C_1v60 | - | - | - | - | 7.965856e-07 |
| ff_n40C_1v95 | - | - | - | - | 0 |

