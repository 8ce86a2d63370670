# unro12t_fill_x1

Filler, one site: rails, nwell, implants, no devices. **Function:** No logic function. **Size:** 0.46 x 4.08 um (1.88 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_fill_x1: layers, 1 um scale bar, width](unro12t_fill_x1.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Leakage** (no timing arcs):

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| leakage, mean over input states (nW) | - | - | - |
