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
| tt_025C_1v80 | 3.10 | 84.0 | 84.2 | 64.8 / 57.9 | 0.3022849 |
| ss_100C_1v60 | 3.05 | 99.1 | 113.1 | 73.7 / 75.0 | 1.479964 |
| ff_n40C_1v95 | 3.14 | 73.5 | 60.0 | 62.3 / 51.4 | 0.08545409 |

## Delay versus load

![delay versus load](unro12t_inv_x1_delay.svg)

