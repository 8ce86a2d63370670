# unro12t beside the kit (sky130_fd_sc_hd)

One ngspice run, tt, 25 C, 1.8 V, ideal 53 ps (20-80 %) input ramp, delays 50 %-50 %. Equal load: 10 fF. FO4: four copies of the same cell. Energy per transition: supply charge x VDD over a rise and a fall, halved, load included. Leakage: mean of both input states.
**Ours are Magic-extracted netlists with parasitic capacitance; the kit's are its schematic netlists without parasitics**, which favours the kit. The kit's pfets are hvt; ours are pfet_01v8.

| cell | area um2 | Cin fF | tpLH / tpHL ps @ 10 fF | ratio | tpLH / tpHL ps @ FO4 | ratio FO4 | energy fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|
| unro12t_inv_x1 | 5.63 | 3.10 | 64.7 / 65.8 | 0.98 | 70.8 / 67.6 | 1.05 | 19.9 | 302.3 |
| sky130_fd_sc_hd__inv_1 | 3.75 | 2.06 | 108.7 / 57.9 | 1.88 | 93.7 / 46.1 | 2.03 | 17.9 | 4.8 |
| unro12t_inv_x2 | 5.63 | 6.06 | 45.9 / 46.2 | 0.99 | 68.3 / 64.9 | 1.05 | 21.5 | 604.6 |
| sky130_fd_sc_hd__inv_2 | 3.75 | 4.11 | 71.2 / 41.4 | 1.72 | 93.7 / 46.1 | 2.03 | 19.3 | 9.4 |
| unro12t_inv_x4 | 9.38 | 12.06 | 35.8 / 36.1 | 0.99 | 68.0 / 64.6 | 1.05 | 26.1 | 1209.1 |
| sky130_fd_sc_hd__inv_4 | 6.26 | 8.23 | 52.2 / 30.9 | 1.69 | 93.7 / 46.1 | 2.03 | 21.8 | 18.9 |
| unro12t_inv_x8 | 16.89 | 24.05 | 29.2 / 29.6 | 0.99 | 67.9 / 64.5 | 1.05 | 35.2 | 2418.3 |
| sky130_fd_sc_hd__inv_8 | 11.26 | 16.45 | 42.6 / 23.8 | 1.79 | 93.7 / 46.1 | 2.03 | 26.4 | 37.7 |
| unro12t_buf_x2 | 7.51 | 3.27 | 89.2 / 94.6 | 0.94 | 93.1 / 96.4 | 0.97 | 35.2 | 906.8 |
| sky130_fd_sc_hd__buf_2 | 5.00 | 1.33 | 106.4 / 127.0 | 0.84 | 86.0 / 112.1 | 0.77 | 27.1 | 14.0 |
| unro12t_buf_x4 | 11.26 | 3.27 | 105.2 / 111.6 | 0.94 | 108.0 / 112.9 | 0.96 | 49.4 | 1511.5 |
| sky130_fd_sc_hd__buf_4 | 7.51 | 2.06 | 94.3 / 130.8 | 0.72 | 89.0 / 124.8 | 0.71 | 36.8 | 23.6 |
