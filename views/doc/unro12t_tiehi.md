# unro12t_tiehi

Tie-high: a diode-connected nfet holds the gate of a pfet low; its drain is HI. **Function:** HI = 1 (constant). **Size:** 1.38 x 4.08 um (5.63 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_tiehi: layers, 1 um scale bar, width](unro12t_tiehi.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| HI | output | max load 64 | HI = 1 (constant) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | 1.25e-08 | 1.11e-08 | 1.35e-08 |
