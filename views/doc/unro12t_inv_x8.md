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
| tt_025C_1v80 | 24.08 | 81.8 | 80.9 | 63.1 / 55.8 | 2.418298 |
| ss_100C_1v60 | 23.71 | 96.4 | 108.6 | 71.0 / 70.4 | 11.82214 |
| ff_n40C_1v95 | 24.38 | 71.5 | 57.4 | 60.8 / 49.7 | 0.683634 |

## Delay versus load

![delay versus load](unro12t_inv_x8_delay.svg)

