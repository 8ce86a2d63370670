# unro12t_nand2_x1

NAND2, the start gate that closes a DCO ring; each pull-up pfet under an always-on pfet, so both networks are stacks and tpLH/tpHL holds over slew. **Function:** `Y = !(A&B)`. **Size:** 3.22 x 4.08 um (13.14 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_nand2_x1: layers, 1 um scale bar, width](unro12t_nand2_x1.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| A | input | 3.61 / 3.55 / 3.66 | data |
| B | input | 2.90 / 2.86 / 2.93 | data |
| Y | output | max load 64 | Y = !(A&B) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %).

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| A->Y delay rise / fall (ps) | 128.6 / 121.9 | 159.1 / 200.0 | 110.7 / 85.5 |
| B->Y delay rise / fall (ps) | 142.8 / 140.5 | 176.6 / 230.1 | 122.3 / 101.2 |
| leakage, mean over input states (nW) | 0.299 | 1.48 | 0.0817 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_nand2_x1_delay.svg)
