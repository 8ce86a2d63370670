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
| tt_025C_1v80 | 6.07 | 81.7 | 81.8 | 63.1 / 56.3 | 0.6045672 |
| ss_100C_1v60 | 5.98 | 96.3 | 109.7 | 71.0 / 71.5 | 2.955533 |
| ff_n40C_1v95 | 6.15 | 71.5 | 58.0 | 60.8 / 50.2 | 0.170908 |

## Delay versus load

![delay versus load](unro12t_inv_x2_delay.svg)

