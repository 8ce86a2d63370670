# unro12t_nand2_x1

NAND2, the start gate that closes a DCO ring; each series nfet two fingers.

Kind: logic. Function: `!(A&B)`. Area: 16.891 um2 (4.08 um row).

![layout](unro12t_nand2_x1.svg)

| pin | use |
|---|---|
| A | input |
| B | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 4.37, 4.52 | 91.0 | 86.4 | 68.5 / 63.5 | 0.3080861 |
| ss_100C_1v60 | 4.29, 4.45 | 107.2 | 123.0 | 79.5 / 90.2 | 1.485084 |
| ff_n40C_1v95 | 4.42, 4.58 | 79.7 | 59.7 | 65.1 / 53.3 | 0.09212359 |

## Delay versus load

![delay versus load](unro12t_nand2_x1_delay.svg)

