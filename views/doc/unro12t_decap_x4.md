# unro12t_decap_x4

Decoupling capacitor, four fingers: nfets gated by VPWR over VGND, pfets gated by VGND over VPWR. **Function:** No logic function. **Size:** 2.30 x 4.08 um (9.38 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_decap_x4: layers, 1 um scale bar, width](unro12t_decap_x4.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | 2.47e-07 | 2e-07 | 1.73e-07 |
