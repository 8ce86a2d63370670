# unro12t_dly_x1

Delay unit: tri-state inverter, Y = !A while EN is high and ENB low, else high impedance.

Kind: logic. Function: `!A`. Area: 11.261 um2 (4.08 um row).

![layout](unro12t_dly_x1.svg)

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
| tt_025C_1v80 | 3.19, 0.00, 0.00 | 116.9 | 118.2 | 108.0 / 91.4 | 0.07974332 |
| ss_100C_1v60 | 3.15, 0.00, 0.00 | 142.9 | 174.9 | 137.1 / 148.9 | 0.4034188 |
| ff_n40C_1v95 | 3.23, 0.00, 0.00 | 101.3 | 85.7 | 94.4 / 70.3 | 0.02551388 |

## Delay versus load

![delay versus load](unro12t_dly_x1_delay.svg)

