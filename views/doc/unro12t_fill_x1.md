# unro12t_fill_x1

Filler, one site: rails, nwell, implants, no devices.

Kind: fill. Function: `-`. Area: 1.877 um2 (4.08 um row).

![layout](unro12t_fill_x1.svg)

| pin | use |
|---|---|
| VPWR, VGND | power (met1 rails) |
| VPB, VNB | nwell, substrate |

## Key numbers (middle input slew and load of the Liberty tables)

| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |
|---|---|---|---|---|---|
| tt_025C_1v80 | - | - | - | - | - |
| ss_100C_1v60 | - | - | - | - | - |
| ff_n40C_1v95 | - | - | - | - | - |

