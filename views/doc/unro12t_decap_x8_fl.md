# unro12t_decap_x8_fl

Decoupling capacitor, eight fingers: nfets gated by VPWR over VGND, pfets gated by VGND over VPWR. Source-side diffusion flares. **Function:** No logic function. **Size:** 4.14 x 4.08 um (16.89 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_decap_x8_fl: layers, 1 um scale bar, width](unro12t_decap_x8_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | 0 | 7.22e-07 | 1.73e-07 |

**Flare:** 26 of 36 source ends, up to 0.130 um (diff/tap.8, licon.14, poly.4 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +3.88 %, p +0.87 %.
