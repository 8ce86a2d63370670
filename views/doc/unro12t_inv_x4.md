# unro12t_inv_x4

Inverter, four fingers.

Kind: logic. Function: `!A`. Area: 11.261 um2 (4.08 um row).

![layout](unro12t_inv_x4.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 12.08 | 81.8 | 80.9 | 63.1 / 55.7 | 1.209145 |
| ss_100C_1v60 | 11.89 | 96.4 | 108.5 | 71.0 / 70.4 | 5.911068 |
| ff_n40C_1v95 | 12.23 | 71.5 | 57.4 | 60.8 / 49.7 | 0.3418169 |

## Delay versus load

![delay versus load](unro12t_inv_x4_delay.svg)

