# unro12t_vdly_fast

Vernier pair, fast element: x1 inverter into x2 inverter. With vdly_slow it sets the TDC resolution.

Kind: logic. Function: `A`. Area: 13.138 um2 (4.08 um row).

![layout](unro12t_vdly_fast.svg)

| pin | use |
|---|---|
| A | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 3.14 | 110.1 | 117.1 | 31.9 / 30.1 | 0.9068625 |
| ss_100C_1v60 | 3.09 | 148.6 | 150.6 | 42.5 / 44.0 | 4.435504 |
| ff_n40C_1v95 | 3.17 | 82.0 | 95.2 | 27.6 / 23.9 | 0.2563623 |

## Delay versus load

![delay versus load](unro12t_vdly_fast_delay.svg)

