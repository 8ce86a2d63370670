# unro12t_diode_fl

Antenna diode (LEF CLASS CORE ANTENNACELL) for the router's antenna repair: an off nfet and an off pfet whose drains are DIODE clamp it to both rails. Source-side diffusion flares. **Function:** No logic function. **Size:** 1.38 x 4.08 um (5.63 um2).

**Models:** the kit's continuous models `libs.tech/combined/sky130.lib.spice` (sky130A; our sign-off set) on the Magic-extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_diode_fl: layers, 1 um scale bar, width](unro12t_diode_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| DIODE | input | 1.80 / 1.97 / 1.65 | the net to protect: clamped to both rails by off devices |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | 0.301 | 1.48 | 0.0836 |

**Flare:** 3 of 4 source ends flared: n bottom 0.125 um (diff/tap.3 (cell edge)); n top 0.045 um (licon.14); p bottom none (diff/tap.8); p top 0.080 um (diff/tap.8). Models take W from the gate edge: extracted figures as the plain cell's (reports/flare.md). Estimate, for comparison: Ion n +4.50 %, p +1.04 %, Ioff unchanged.
