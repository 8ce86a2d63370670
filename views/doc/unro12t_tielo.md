# unro12t_tielo

Tie-low: a diode-connected pfet holds the gate of an nfet high; its drain is LO.

Kind: tie. Function: `0`. Area: 5.630 um2 (4.08 um row).

![layout](unro12t_tielo.svg)

| pin | use |
|---|---|
| LO | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | - | - | - | - | 2.498004e-08 |
| ss_100C_1v60 | - | - | - | - | 0 |
| ff_n40C_1v95 | - | - | - | - | 0 |

