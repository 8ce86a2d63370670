# unro12t beside the kit (sky130_fd_sc_hd)

One ngspice run, tt, 25 C, 1.8 V, ideal 53 ps (20-80 %) input ramp, delays 50 %-50 %. Equal load: 10 fF. FO4: four copies of the same cell. Energy per transition: supply charge x VDD over a rise and a fall, halved, load included. Leakage: mean of both input states.
**Ours are Magic-extracted netlists with parasitic capacitance; the kit's are its schematic netlists without parasitics**, which favours the kit. The kit's pfets are hvt; ours are pfet_01v8.

| cell | area um2 | Cin fF | tpLH / tpHL ps @ 10 fF | ratio | tpLH / tpHL ps @ FO4 | ratio FO4 | energy fJ | leakage pW |
|---|---|---|---|---|---|---|---|---|
| unro12t_inv_x1 | 5.63 | 3.12 | 65.0 / 66.1 | 0.98 | 71.4 / 68.2 | 1.05 | 20.1 | 302.3 |
| sky130_fd_sc_hd__inv_1 | 3.75 | 2.06 | 108.7 / 57.9 | 1.88 | 93.7 / 46.1 | 2.03 | 17.9 | 4.8 |
| unro12t_inv_x2 | 7.51 | 6.11 | 46.0 / 46.3 | 0.99 | 68.7 / 65.3 | 1.05 | 21.6 | 604.6 |
| sky130_fd_sc_hd__inv_2 | 3.75 | 4.11 | 71.2 / 41.4 | 1.72 | 93.7 / 46.1 | 2.03 | 19.3 | 9.4 |
| unro12t_inv_x4 | 11.26 | 12.09 | 35.9 / 36.2 | 0.99 | 68.2 / 64.8 | 1.05 | 26.3 | 1209.1 |
| sky130_fd_sc_hd__inv_4 | 6.26 | 8.23 | 52.2 / 30.9 | 1.69 | 93.7 / 46.1 | 2.03 | 21.8 | 18.9 |
| unro12t_inv_x8 | 18.77 | 24.10 | 29.4 / 29.7 | 0.99 | 68.0 / 64.7 | 1.05 | 35.5 | 2418.3 |
| sky130_fd_sc_hd__inv_8 | 11.26 | 16.45 | 42.6 / 23.8 | 1.79 | 93.7 / 46.1 | 2.03 | 26.4 | 37.7 |
| unro12t_buf_x2 | 13.14 | 3.14 | 89.7 / 95.1 | 0.94 | 92.9 / 96.1 | 0.97 | 35.3 | 906.9 |
| sky130_fd_sc_hd__buf_2 | 5.00 | 1.33 | 106.4 / 127.0 | 0.84 | 86.0 / 112.1 | 0.77 | 27.1 | 14.0 |
| unro12t_buf_x4 | 16.89 | 3.14 | 105.7 / 112.1 | 0.94 | 108.1 / 112.9 | 0.96 | 49.7 | 1511.5 |
| sky130_fd_sc_hd__buf_4 | 7.51 | 2.06 | 94.3 / 130.8 | 0.72 | 89.0 / 124.8 | 0.71 | 36.8 | 23.6 |
