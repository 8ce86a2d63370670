# unro12t_dco_x1

DCO stage: inverter starved by two always-on fingers per rail; FE adds one finger (fine step), CE three (coarse step).

Kind: logic. Function: `!A`. Area: 33.782 um2 (4.08 um row).

![layout](unro12t_dco_x1.svg)

| pin | use |
|---|---|
| A | input |
| CE | input |
| FE | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.69, 0.00, 0.00 | 118.7 | 117.9 | 108.7 / 91.3 | 0.8042706 |
| ss_100C_1v60 | 2.65, 0.00, 0.00 | 143.6 | 180.3 | 137.6 / 155.3 | 4.260809 |
| ff_n40C_1v95 | 2.72, 0.00, 0.00 | 105.1 | 86.3 | 96.3 / 69.8 | 0.2028071 |

## Delay versus load

![delay versus load](unro12t_dco_x1_delay.svg)

