# unro12t_decap_x8_fl

Decoupling capacitor, eight fingers: nfets gated by VPWR over VGND, pfets gated by VGND over VPWR. Source-side diffusion flares. **Function:** No logic function. **Size:** 4.14 x 4.08 um (16.89 um2).

**Models:** the kit's continuous models `libs.tech/combined/sky130.lib.spice` (sky130A; our sign-off set) on the Magic-extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_decap_x8_fl: layers, 1 um scale bar, width](unro12t_decap_x8_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | 0 | 6.88e-07 | 0 |

**Flare:** 26 of 36 source ends flared: n bottom 0.130 um (endcap); n top none (licon.14); n top 0.035 um (poly.4); n top 0.130 um (endcap); p bottom none (diff/tap.8); p top 0.080 um (diff/tap.8). Models take W from the gate edge: extracted figures as the plain cell's (reports/flare.md). Estimate, for comparison: Ion n +3.88 %, p +0.87 %, Ioff unchanged.
