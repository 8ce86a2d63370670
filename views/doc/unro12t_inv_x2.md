# unro12t_inv_x2

Inverter, two fingers.

Kind: logic. Function: `!A`. Area: 7.507 um2 (4.08 um row).

![layout](unro12t_inv_x2.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 6.10 | 81.8 | 80.9 | 63.1 / 55.8 | 0.6045742 |
| ss_100C_1v60 | 6.01 | 96.4 | 108.6 | 71.0 / 70.4 | 2.955538 |
| ff_n40C_1v95 | 6.18 | 71.5 | 57.4 | 60.8 / 49.7 | 0.1709083 |

## Delay versus load

![delay versus load](unro12t_inv_x2_delay.svg)

