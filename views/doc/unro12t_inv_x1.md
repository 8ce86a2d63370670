# unro12t_inv_x1

Inverter, one finger, P/N sized for tpLH = tpHL.

Kind: logic. Function: `!A`. Area: 5.630 um2 (4.08 um row).

![layout](unro12t_inv_x1.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.11 | 84.1 | 83.3 | 64.9 / 57.3 | 0.3022884 |
| ss_100C_1v60 | 3.07 | 99.2 | 111.9 | 73.8 / 73.9 | 1.479971 |
| ff_n40C_1v95 | 3.15 | 73.5 | 59.4 | 62.2 / 51.0 | 0.08545427 |

## Delay versus load

![delay versus load](unro12t_inv_x1_delay.svg)

