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
| tt_025C_1v80 | 2.61, 0.00, 0.00 | 122.3 | 117.4 | 113.4 / 90.9 | 0.7905752 |
| ss_100C_1v60 | 2.57, 0.00, 0.00 | 148.5 | 179.4 | 144.2 / 154.5 | 4.253007 |
| ff_n40C_1v95 | 2.64, 0.00, 0.00 | 108.4 | 85.9 | 100.2 / 69.7 | 0.1951235 |

## Delay versus load

![delay versus load](unro12t_dco_x1_delay.svg)

