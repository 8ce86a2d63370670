# unro12t_csdly_x1

Current-starved delay stage: 3-bit binary code S2..S0 adds 1, 2, 4 starving fingers to one always-on finger on each rail; code 0 slowest.

Kind: logic. Function: `!A`. Area: 45.043 um2 (4.08 um row).

![layout](unro12t_csdly_x1.svg)

| pin | use |
|---|---|
| A | input |
| S0 | input |
| S1 | input |
| S2 | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.01, 0.00, 0.00, 0.00 | 134.6 | 135.6 | 141.8 / 116.9 | 1.084378 |
| ss_100C_1v60 | 2.97, 0.00, 0.00, 0.00 | 165.6 | 217.5 | 184.2 / 210.7 | 5.690588 |
| ff_n40C_1v95 | 3.04, 0.00, 0.00, 0.00 | 117.7 | 97.8 | 121.8 / 83.0 | 0.2771107 |

## Delay versus load

![delay versus load](unro12t_csdly_x1_delay.svg)

