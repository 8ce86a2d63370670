# unro12t_inv_x8

Inverter, eight fingers.

Kind: logic. Function: `!A`. Area: 18.768 um2 (4.08 um row).

![layout](unro12t_inv_x8.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 23.95 | 81.7 | 81.8 | 63.1 / 56.2 | 2.41827 |
| ss_100C_1v60 | 23.59 | 96.3 | 109.7 | 71.0 / 71.5 | 11.82215 |
| ff_n40C_1v95 | 24.26 | 71.5 | 58.0 | 60.8 / 50.2 | 0.683633 |

## Delay versus load

![delay versus load](unro12t_inv_x8_delay.svg)

