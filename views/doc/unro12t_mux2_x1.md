# unro12t_mux2_x1

2:1 delay-tap mux: two tri-state inverters into a restoring inverter.

Kind: logic. Function: `(A0&!S)|(A1&S)`. Area: 24.398 um2 (4.08 um row).

![layout](unro12t_mux2_x1.svg)

| pin | use |
|---|---|
| A0 | input |
| A1 | input |
| S | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.61, 3.47, 6.49 | 176.1 | 181.8 | 59.2 / 67.4 | 0.975312 |
| ss_100C_1v60 | 3.56, 3.43, 6.40 | 261.6 | 254.3 | 83.2 / 101.0 | 4.937374 |
| ff_n40C_1v95 | 3.64, 3.51, 6.56 | 129.0 | 139.0 | 48.1 / 49.6 | 0.2744494 |

## Delay versus load

![delay versus load](unro12t_mux2_x1_delay.svg)

