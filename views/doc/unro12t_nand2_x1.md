# unro12t_nand2_x1

NAND2, the start gate that closes a DCO ring; each pull-up pfet under an always-on pfet, so both networks are stacks and tpLH/tpHL holds over slew. **Function:** `Y = !(A&B)`. **Size:** 6.90 x 4.08 um (28.15 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_nand2_x1: layers, 1 um scale bar, width](unro12t_nand2_x1.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 2.79 / 2.75 / 2.82 | data |
| B | input | 3.55 / 3.51 / 3.59 | data |
| Y | output | max load 64 | Y = !(A&B) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 133.5 / 129.9 | 163.5 / 195.2 | 118.1 / 94.0 |
| B->Y delay rise / fall (ps) | 136.3 / 134.9 | 169.5 / 210.3 | 117.0 / 96.3 |
| leakage, mean over input states (nW) | 0.347 | 1.92 | 0.0825 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_nand2_x1_delay.svg)
