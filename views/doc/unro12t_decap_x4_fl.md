# unro12t_decap_x4_fl

Decoupling capacitor, four fingers: nfets gated by VPWR over VGND, pfets gated by VGND over VPWR. Source-side diffusion flares. **Function:** No logic function. **Size:** 2.30 x 4.08 um (9.38 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_decap_x4_fl: layers, 1 um scale bar, width](unro12t_decap_x4_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | 3.12e-08 | 1.11e-08 | 1.73e-07 |

**Flare:** 14 of 20 source ends, up to 0.130 um (diff/tap.8, licon.14, poly.4 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +4.22 %, p +0.89 %.
