# unro12t_tdcff_x1

TDC sampling flip-flop, rising CLK: clocked-inverter master and slave with clocked feedback. **Function:** Q = D captured on the rising edge of CLK; held otherwise. **Size:** 13.34 x 4.08 um (54.43 um2).

**Models:** continuous `libs.tech/combined/sky130.lib.spice` (our sign-off set), extracted netlist with C; tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

![layout of unro12t_tdcff_x1: layers, 1 um scale bar, width](unro12t_tdcff_x1.svg)

| pin | direction | C tt / ss / ff (fF) | function |
|---|---|---|---|
| CLK | input | 2.47 / 2.44 / 2.50 | clock: D is captured on its rising edge |
| D | input | 2.59 / 2.56 / 2.62 | data |
| Q | output | max load 64 | the stored state (see Function) |
| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |

**Timing** at the tables' middle: input slew 122 ps, load 8 fF (slews 20-80 %, delays 50 %-50 %). Constraints at the middle of their Liberty tables: CLK slew 122 ps, D slew 122 ps.

| | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| CLK->Q (clock to Q) delay rise / fall (ps) | 440.2 / 402.9 | 701.3 / 608.3 | 320.4 / 299.2 |
| min pulse width, CLK high / low (ps) | 222.1 / 205.0 | 391.3 / 279.2 | 205.0 / 205.0 |
| setup / hold, D rise vs CLK rising (ps) | 67.0 / -48.2 | 127.1 / -96.5 | 43.3 / -30.6 |
| setup / hold, D fall vs CLK rising (ps) | 65.0 / 31.5 | 85.6 / 66.0 | 56.1 / 14.7 |
| leakage, mean over input states (nW) | 1.83 | 10.1 | 0.437 |

![delay and output transition against load, tt, one curve per arc and edge](unro12t_tdcff_x1_delay.svg)
