# unro12t_tdcff_x1

TDC sampling flip-flop, rising CLK: clocked-inverter master and slave with clocked feedback.

Kind: seq. Function: `IQ`. Area: 54.427 um2 (4.08 um row).

![layout](unro12t_tdcff_x1.svg)

| pin | use |
|---|---|
| CLK | input |
| D | input |
| Q | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.47, 2.61 | 440.1 | 402.9 | 97.2 / 98.5 | 1.858738 |
| ss_100C_1v60 | 2.44, 2.56 | 701.5 | 608.2 | 142.8 / 155.9 | 10.14868 |
| ff_n40C_1v95 | 2.50, 2.64 | 320.4 | 299.2 | 78.1 / 72.8 | 0.4722247 |

## Delay versus load

![delay versus load](unro12t_tdcff_x1_delay.svg)

