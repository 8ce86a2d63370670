# unro12t_rlat_x1

Reset latch: transparent while G is high; R high clears Q.

Kind: seq. Function: `IQ`. Area: 37.536 um2 (4.08 um row).

![layout](unro12t_rlat_x1.svg)

| pin | use |
|---|---|
| D | input |
| G | input |
| R | input |
| Q | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.47, 5.00, 4.96 | 305.2 | 275.7 | 170.4 / 108.6 | 0.8254051 |
| ss_100C_1v60 | 2.43, 4.94, 4.90 | 474.1 | 399.6 | 237.3 / 175.8 | 4.773025 |
| ff_n40C_1v95 | 2.49, 5.05, 5.01 | 225.8 | 213.0 | 138.1 / 78.8 | 0.2121485 |

## Delay versus load

![delay versus load](unro12t_rlat_x1_delay.svg)

