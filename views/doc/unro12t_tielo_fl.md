# unro12t_tielo_fl

Tie-low: a diode-connected pfet holds the gate of an nfet high; its drain is LO. Source-side diffusion flares. **Function:** LO = 0 (constant). **Size:** 1.38 x 4.08 um (5.63 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_tielo_fl: layers, 1 um scale bar, width](unro12t_tielo_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| LO | output | max load 64 | LO = 0 (constant) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | 2.5e-08 | 0 | 6.77e-08 |

**Flare:** 2 of 4 source ends, up to 0.130 um (diff/tap.8, licon.14 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +3.00 %, p +0.92 %.
