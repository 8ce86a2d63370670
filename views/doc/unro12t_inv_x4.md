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
| tt_025C_1v80 | 12.02 | 81.7 | 81.7 | 63.1 / 56.2 | 1.209131 |
| ss_100C_1v60 | 11.83 | 96.3 | 109.7 | 71.0 / 71.5 | 5.911074 |
| ff_n40C_1v95 | 12.17 | 71.5 | 58.0 | 60.8 / 50.2 | 0.3418161 |

## Delay versus load

![delay versus load](unro12t_inv_x4_delay.svg)

