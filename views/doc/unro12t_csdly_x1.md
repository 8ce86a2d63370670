# unro12t_csdly_x1

Current-starved delay stage: 3-bit binary code S2..S0 adds 1, 2, 4 starving fingers to one always-on finger on each rail; code 0 slowest; two pfets gated by the n stack node balance its charge against the p stack node.

Kind: logic. Function: `!A`. Area: 52.550 um2 (4.08 um row).

![layout](unro12t_csdly_x1.svg)

| pin | use |
|---|---|
| A | input |
| S0 | input |
| S1 | input |
| S2 | input |
| Y | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2.99, 0.00, 0.00, 0.00 | 136.6 | 130.5 | 137.4 / 118.5 | 1.162151 |
| ss_100C_1v60 | 2.95, 0.00, 0.00, 0.00 | 166.9 | 206.5 | 177.8 / 212.7 | 5.847408 |
| ff_n40C_1v95 | 3.02, 0.00, 0.00, 0.00 | 120.8 | 95.4 | 119.2 / 84.6 | 0.3169418 |

## Delay versus load

![delay versus load](unro12t_csdly_x1_delay.svg)

