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
| tt_025C_1v80 | 3.12 | 156.8 | 166.0 | 55.1 / 53.0 | 1.51142 |
| ss_100C_1v60 | 3.07 | 213.9 | 217.5 | 75.5 / 78.8 | 7.39104 |
| ff_n40C_1v95 | 3.16 | 121.2 | 135.5 | 46.0 / 39.9 | 0.4272699 |

## Delay versus load

![delay versus load](unro12t_buf_x4_delay.svg)

