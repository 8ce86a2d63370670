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
| tt_025C_1v80 | 3.12 | 125.9 | 133.6 | 49.9 / 47.4 | 0.9068517 |
| ss_100C_1v60 | 3.07 | 169.6 | 175.2 | 65.9 / 71.7 | 4.435496 |
| ff_n40C_1v95 | 3.16 | 95.4 | 107.4 | 43.0 / 35.5 | 0.2563619 |

## Delay versus load

![delay versus load](unro12t_buf_x2_delay.svg)

