# unro12t_diode_fl

Antenna diode (LEF CLASS CORE ANTENNACELL) for the router's antenna repair: an off nfet and an off pfet whose drains are DIODE clamp it to both rails. Source-side diffusion flares. **Function:** No logic function. **Size:** 1.38 x 4.08 um (5.63 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_diode_fl: layers, 1 um scale bar, width](unro12t_diode_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| DIODE | input | 1.84 / 1.98 / 1.72 | the net to protect: clamped to both rails by off devices |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | 0.299 | 1.47 | 0.0817 |

**Flare:** 2 of 4 source ends, up to 0.130 um (diff/tap.8, licon.14 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +3.15 %, p +0.97 %.
