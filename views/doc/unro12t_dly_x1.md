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
| tt_025C_1v80 | 3.22, 0.96, 2.09 | 117.1 | 114.8 | 108.1 / 87.9 | 0.07975091 |
| ss_100C_1v60 | 3.18, 0.93, 2.09 | 143.1 | 168.8 | 137.3 / 141.6 | 0.4034948 |
| ff_n40C_1v95 | 3.26, 0.98, 2.10 | 101.6 | 82.1 | 94.3 / 66.7 | 0.02518833 |

## Delay versus load

![delay versus load](unro12t_dly_x1_delay.svg)

