# unro12t_nand2_x1

NAND2, the start gate that closes a DCO ring; each pull-up pfet under an always-on pfet, so both networks are stacks and tpLH/tpHL holds over slew.

Kind: logic. Function: `!(A&B)`. Area: 28.152 um2 (4.08 um row).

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
| tt_025C_1v80 | 2.79, 3.55 | 133.5 | 129.9 | 122.7 / 107.0 | 0.3467669 |
| ss_100C_1v60 | 2.75, 3.51 | 163.5 | 195.2 | 157.8 / 175.9 | 1.923237 |
| ff_n40C_1v95 | 2.82, 3.59 | 118.1 | 94.0 | 108.4 / 79.3 | 0.08247661 |

## Delay versus load

![delay versus load](unro12t_nand2_x1_delay.svg)

