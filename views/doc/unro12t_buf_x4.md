# unro12t_buf_x4

Buffer: x1 inverter into x4 inverter.

Kind: logic. Function: `A`. Area: 16.891 um2 (4.08 um row).

![layout](unro12t_buf_x4.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.13 | 155.8 | 165.6 | 54.9 / 52.3 | 1.511434 |
| ss_100C_1v60 | 3.09 | 212.2 | 216.7 | 75.1 / 77.7 | 7.39104 |
| ff_n40C_1v95 | 3.17 | 120.6 | 135.3 | 45.9 / 39.5 | 0.4272705 |

## Delay versus load

![delay versus load](unro12t_buf_x4_delay.svg)

