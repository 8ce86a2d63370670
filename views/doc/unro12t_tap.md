# unro12t_tap

Well and substrate tap: N+ tap in nwell to VPWR, P+ tap to VGND. No devices.

Kind: tap. Function: `-`. Area: 3.754 um2 (4.08 um row).

![layout](unro12t_tap.svg)

| pin | use |
|---|---|
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | - | - | - | - | - |
| ss_100C_1v60 | - | - | - | - | - |
| ff_n40C_1v95 | - | - | - | - | - |

