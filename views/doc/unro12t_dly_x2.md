# unro12t_dly_x2

Delay unit: tri-state inverter, two fingers.

Kind: logic. Function: `!A`. Area: 16.891 um2 (4.08 um row).

![layout](unro12t_dly_x2.svg)

| pin | use |
|---|---|
| A | input |
| EN | input |
| ENB | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 6.27, 2.48, 4.85 | 113.3 | 111.1 | 103.6 / 84.3 | 0.1595001 |
| ss_100C_1v60 | 6.17, 2.42, 4.84 | 137.6 | 161.9 | 130.4 / 133.7 | 0.8035206 |
| ff_n40C_1v95 | 6.34, 2.52, 4.86 | 98.7 | 79.5 | 91.1 / 64.9 | 0.05037667 |

## Delay versus load

![delay versus load](unro12t_dly_x2_delay.svg)

