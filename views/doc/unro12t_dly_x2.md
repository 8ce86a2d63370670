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
| tt_025C_1v80 | 6.21, 0.00, 0.00 | 113.2 | 114.2 | 103.5 / 87.6 | 0.1594847 |
| ss_100C_1v60 | 6.12, 0.00, 0.00 | 137.4 | 167.6 | 130.2 / 140.7 | 0.8034191 |
| ff_n40C_1v95 | 6.27, 0.00, 0.00 | 98.5 | 81.6 | 91.0 / 66.6 | 0.05037626 |

## Delay versus load

![delay versus load](unro12t_dly_x2_delay.svg)

