# unro12t_diode

Antenna diode (LEF CLASS CORE ANTENNACELL) for the router's antenna repair: an off nfet and an off pfet whose drains are DIODE clamp it to both rails.

Kind: diode. Function: `-`. Area: 7.507 um2 (4.08 um row).

![layout](unro12t_diode.svg)

| pin | use |
|---|---|
| DIODE | input |
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | - | - | - | - | 0.3005793 |
| ss_100C_1v60 | - | - | - | - | 1.475336 |
| ff_n40C_1v95 | - | - | - | - | 0.08355068 |

