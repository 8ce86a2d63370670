# unro12t_tdcff_x1_fl

TDC sampling flip-flop, rising CLK: clocked-inverter master and slave with clocked feedback. Source-side diffusion flares. **Function:** Q = D captured on the rising edge of CLK; held otherwise. **Size:** 13.34 x 4.08 um (54.43 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_tdcff_x1_fl: layers, 1 um scale bar, width](unro12t_tdcff_x1_fl.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| CLK | input | 2.47 / 2.44 / 2.50 | clock: D is captured on its rising edge |
| D | input | 2.59 / 2.56 / 2.62 | data |
| Q | output | max load 64 | the stored state (see Function) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %). Constraints at the middle of their Liberty tables: CLK slew 122 ps, D slew 122 ps.

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| CLK->Q (clock to Q) delay rise / fall (ps) | 440.2 / 403.0 | 701.3 / 608.3 | 320.4 / 299.2 |
| min pulse width, CLK high / low (ps) | 222.1 / 204.9 | 391.3 / 279.2 | 204.9 / 204.9 |
| setup / hold, D rise vs CLK rising (ps) | 66.5 / -48.7 | 127.1 / -97.0 | 43.3 / -30.6 |
| setup / hold, D fall vs CLK rising (ps) | 65.0 / 31.0 | 85.6 / 66.0 | 55.6 / 14.7 |
| leakage, mean over input states (nW) | 1.83 | 10.1 | 0.437 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_tdcff_x1_fl_delay.svg)

**Flare:** 12 of 20 source ends, up to 0.130 um (diff/tap.8, licon.14, poly.4 limit the rest). Models: source area only, delays as the plain cell's (reports/flare.md). Estimate: Ion n +5.40 %, p +2.35 %.
