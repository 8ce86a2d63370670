# Characterisation (`python -m unro.char`)

One ngspice process per corner measures every arc of every cell on its Magic-extracted netlist
(parasitic C); the corners run in parallel. Slews 20-80 %, delays 50 %-50 %, as the kit's Liberty.
Input slews (ns): 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5.
Loads: 1, 2, 4, 8, 16, 32, 64 fF, times the drive `_x<N>` of the cell.
Internal power: supply energy per output edge minus C_load x VDD^2 on a rising output. A falling
output of an inverter can show a small negative value: the rising input pushes gate charge of the
pfet back into VPWR; the pair of edges is what counts.
Input capacitance: charge from the input source over an edge and its settling, / VDD.

Wall time of this run (extraction + corners in parallel): 87.5 s.

| corner | ngspice wall time (s) | arcs | grid points per arc | arcs per minute |
|---|---|---|---|---|
| tt_025C_1v80 | 80.0 | 16 | 49 | 12.0 |
| ss_100C_1v60 | 69.4 | 16 | 49 | 13.8 |
| ff_n40C_1v95 | 85.8 | 16 | 49 | 11.2 |

## tt_025C_1v80, at input slew 0.1224745 ns and load 8 fF x drive

| cell | area (um^2) | Cin (fF) | tpLH (ps) | tpHL (ps) | rise/fall tr (ps) | leakage (nW) |
|---|---|---|---|---|---|---|
| unro12t_inv_x1 | 5.630 | 3.11 | 84.1 | 83.3 | 64.9/57.3 | 0.302 |
| unro12t_inv_x1_fl | 5.630 | 3.11 | 84.1 | 83.3 | 64.9/57.3 | 0.302 |
| unro12t_inv_x2 | 7.507 | 6.10 | 81.8 | 80.9 | 63.1/55.8 | 0.605 |
| unro12t_inv_x2_fl | 7.507 | 6.10 | 81.8 | 80.9 | 63.1/55.8 | 0.605 |
| unro12t_inv_x4 | 11.261 | 12.08 | 81.8 | 80.9 | 63.1/55.7 | 1.21 |
| unro12t_inv_x4_fl | 11.261 | 12.08 | 81.8 | 80.9 | 63.1/55.8 | 1.21 |
| unro12t_inv_x8 | 18.768 | 24.08 | 81.8 | 80.9 | 63.1/55.8 | 2.42 |
| unro12t_inv_x8_fl | 18.768 | 24.08 | 81.8 | 80.9 | 63.1/55.8 | 2.42 |
| unro12t_buf_x2 | 13.138 | 3.13 | 125.1 | 133.1 | 49.9/46.7 | 0.907 |
| unro12t_buf_x2_fl | 13.138 | 3.13 | 125.1 | 133.1 | 49.9/46.7 | 0.907 |
| unro12t_buf_x4 | 16.891 | 3.13 | 155.8 | 165.6 | 54.9/52.3 | 1.51 |
| unro12t_buf_x4_fl | 16.891 | 3.13 | 155.8 | 165.6 | 54.9/52.3 | 1.51 |
| unro12t_tiehi | 5.630 | - | - | - | - | 3.43e-08 |
| unro12t_tiehi_fl | 5.630 | - | - | - | - | 1.56e-08 |
| unro12t_tielo | 5.630 | - | - | - | - | 3.75e-08 |
| unro12t_tielo_fl | 5.630 | - | - | - | - | 1.25e-08 |
| unro12t_fill_x1 | 1.877 | - | - | - | - | - |
| unro12t_decap_x4 | 11.261 | - | - | - | - | 9.06e-08 |
| unro12t_decap_x4_fl | 11.261 | - | - | - | - | 2e-07 |
| unro12t_decap_x8 | 18.768 | - | - | - | - | 0 |
| unro12t_decap_x8_fl | 18.768 | - | - | - | - | 0 |
| unro12t_tap | 3.754 | - | - | - | - | - |
| unro12t_vdly_fast | 13.138 | 3.14 | 110.1 | 117.1 | 31.9/30.1 | 0.907 |
| unro12t_vdly_fast_fl | 13.138 | 3.14 | 110.1 | 117.1 | 31.9/30.1 | 0.907 |
| unro12t_vdly_slow | 11.261 | 2.27 | 123.6 | 131.5 | 69.5/64.5 | 0.527 |
| unro12t_vdly_slow_fl | 11.261 | 2.27 | 123.6 | 131.5 | 69.5/64.5 | 0.527 |

FO4 of unro12t_inv_x1 at tt: load 12.46 fF, self-consistent input slew 70.8 ps, mean delay 80.8 ps.

## Balance over the whole tt table (extracted netlists)

Bound: tpLH/tpHL within 0.9..1.1 at every load, for input slews up to 0.29 ns. Beyond that (the 0.65 and 1.5 ns rows) the plain-Vt switching threshold below VDD/2 shows at light loads; reported, not bound.

| cell | ratio min..max, slew <= bound | within | ratio min..max, slower slews |
|---|---|---|---|
| unro12t_inv_x1 | 0.913..1.033 | yes | 1.017..1.235 |
| unro12t_inv_x1_fl | 0.913..1.033 | yes | 1.017..1.235 |
| unro12t_inv_x2 | 0.914..1.039 | yes | 1.017..1.305 |
| unro12t_inv_x2_fl | 0.914..1.039 | yes | 1.017..1.305 |
| unro12t_inv_x4 | 0.914..1.039 | yes | 1.017..1.306 |
| unro12t_inv_x4_fl | 0.914..1.039 | yes | 1.017..1.306 |
| unro12t_inv_x8 | 0.914..1.039 | yes | 1.017..1.306 |
| unro12t_inv_x8_fl | 0.914..1.039 | yes | 1.017..1.306 |
