# Characterisation (`python -m unro.char`)

One ngspice process per corner measures every arc of every cell on its Magic-extracted netlist
(parasitic C); the corners run in parallel. Slews 20-80 %, delays 50 %-50 %, as the kit's Liberty.
Input slews (ns): 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5.
Loads: 1, 2, 4, 8, 16, 32, 64 fF, times the drive `_x<N>` of the cell.
Internal power: supply energy per output edge minus C_load x VDD^2 on a rising output. A falling
output of an inverter can show a small negative value: the rising input pushes gate charge of the
pfet back into VPWR; the pair of edges is what counts.
Input capacitance: charge from the input source over an edge and its settling, / VDD.

Wall time of this run (extraction + corners in parallel): 39.4 s.

| corner | ngspice wall time (s) | arcs | grid points per arc | arcs per minute |
|---|---|---|---|---|
| tt_025C_1v80 | 35.6 | 12 | 49 | 20.2 |
| ss_100C_1v60 | 31.8 | 12 | 49 | 22.6 |
| ff_n40C_1v95 | 38.2 | 12 | 49 | 18.9 |

## tt_025C_1v80, at input slew 0.1224745 ns and load 8 fF x drive

| cell | area (um^2) | Cin (fF) | tpLH (ps) | tpHL (ps) | rise/fall tr (ps) | leakage (nW) |
|---|---|---|---|---|---|---|
| unro12t_inv_x1 | 5.630 | 3.10 | 84.0 | 84.2 | 64.8/57.9 | 0.302 |
| unro12t_inv_x1_fl | 5.630 | 3.10 | 84.0 | 84.2 | 64.8/57.9 | 0.302 |
| unro12t_inv_x2 | 7.507 | 6.07 | 81.7 | 81.8 | 63.1/56.3 | 0.605 |
| unro12t_inv_x2_fl | 7.507 | 6.07 | 81.7 | 81.8 | 63.1/56.3 | 0.605 |
| unro12t_inv_x4 | 11.261 | 12.02 | 81.7 | 81.7 | 63.1/56.2 | 1.21 |
| unro12t_inv_x4_fl | 11.261 | 12.02 | 81.7 | 81.7 | 63.1/56.2 | 1.21 |
| unro12t_inv_x8 | 18.768 | 23.95 | 81.7 | 81.8 | 63.1/56.2 | 2.42 |
| unro12t_inv_x8_fl | 18.768 | 23.95 | 81.7 | 81.8 | 63.1/56.2 | 2.42 |
| unro12t_buf_x2 | 13.138 | 3.12 | 125.9 | 133.6 | 49.9/47.4 | 0.907 |
| unro12t_buf_x2_fl | 13.138 | 3.12 | 125.9 | 133.6 | 49.9/47.4 | 0.907 |
| unro12t_buf_x4 | 16.891 | 3.12 | 156.8 | 166.0 | 55.1/53.0 | 1.51 |
| unro12t_buf_x4_fl | 16.891 | 3.12 | 156.8 | 166.0 | 55.1/53.0 | 1.51 |
| unro12t_tiehi | 5.630 | - | - | - | - | 1.25e-08 |
| unro12t_tiehi_fl | 5.630 | - | - | - | - | 2.5e-08 |
| unro12t_tielo | 5.630 | - | - | - | - | 2.5e-08 |
| unro12t_tielo_fl | 5.630 | - | - | - | - | 3.75e-08 |
| unro12t_tap | 3.754 | - | - | - | - | - |

FO4 of unro12t_inv_x1 at tt: load 12.40 fF, self-consistent input slew 71.2 ps, mean delay 81.2 ps.
