# unro12t_tiehi

Tie-high: a diode-connected nfet holds the gate of a pfet low; its drain is HI.

Kind: tie. Function: `1`. Area: 5.630 um2 (4.08 um row).

![layout](unro12t_tiehi.svg)

| pin | use |
|---|---|
| HI | output |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | - | - | - | - | 3.43476e-08 |
| ss_100C_1v60 | - | - | - | - | 3.608224e-08 |
| ff_n40C_1v95 | - | - | - | - | 0 |

