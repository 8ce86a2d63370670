# unro12t_tielo

Tie-low: a diode-connected pfet holds the gate of an nfet high; its drain is LO. **Function:** LO = 0 (constant). **Size:** 1.38 x 4.08 um (5.63 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_tielo: layers, 1 um scale bar, width](unro12t_tielo.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| LO | output | max load 64 | LO = 0 (constant) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | 1.25e-08 | 0 | 6.77e-08 |
