# unro12t_buf_x2

Buffer: x1 inverter into x2 inverter.

Kind: logic. Function: `A`. Area: 13.138 um2 (4.08 um row).

![layout](unro12t_buf_x2.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.13 | 125.1 | 133.1 | 49.9 / 46.7 | 0.9068625 |
| ss_100C_1v60 | 3.09 | 168.5 | 174.3 | 65.8 / 70.4 | 4.435504 |
| ff_n40C_1v95 | 3.17 | 94.9 | 107.2 | 43.0 / 35.1 | 0.2563623 |

## Delay versus load

![delay versus load](unro12t_buf_x2_delay.svg)

