# Characterisation (`python -m unro lib`)

One ngspice process per corner measures every arc of every cell on its Magic-extracted netlist
(parasitic C); the corners run in parallel. Slews 20-80 %, delays 50 %-50 %, as the kit's Liberty.
Input slews (ns): 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5.
Loads: 1, 2, 4, 8, 16, 32, 64 fF, times the drive `_x<N>` of the cell.
Internal power: supply energy per output edge minus C_load x VDD^2 on a rising output. A falling
output of an inverter can show a small negative value: the rising input pushes gate charge of the
pfet back into VPWR; the pair of edges is what counts.
Input capacitance: charge from the input source over an edge and its settling, / VDD.

Wall time of this run (extraction + corners in parallel): 691.8 s.

| corner | ngspice wall time (s) | arcs | grid points per arc | arcs per minute |
|---|---|---|---|---|
| tt_025C_1v80 | 316.9 | 60 | 49 | 11.4 |
| ss_100C_1v60 | 309.2 | 60 | 49 | 11.6 |
| ff_n40C_1v95 | 326.3 | 60 | 49 | 11.0 |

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
| unro12t_tiehi_fl | 5.630 | - | - | - | - | 2.5e-08 |
| unro12t_tielo | 5.630 | - | - | - | - | 2.5e-08 |
| unro12t_tielo_fl | 5.630 | - | - | - | - | 3.75e-08 |
| unro12t_fill_x1 | 1.877 | - | - | - | - | - |
| unro12t_decap_x4 | 11.261 | - | - | - | - | 7.49e-08 |
| unro12t_decap_x4_fl | 11.261 | - | - | - | - | 1.5e-07 |
| unro12t_decap_x8 | 18.768 | - | - | - | - | 0 |
| unro12t_decap_x8_fl | 18.768 | - | - | - | - | 0 |
| unro12t_tap | 3.754 | - | - | - | - | - |
| unro12t_vdly_fast | 13.138 | 3.14 | 110.1 | 117.1 | 31.9/30.1 | 0.907 |
| unro12t_vdly_fast_fl | 13.138 | 3.14 | 110.1 | 117.1 | 31.9/30.1 | 0.907 |
| unro12t_vdly_slow | 11.261 | 2.27 | 123.6 | 131.5 | 69.5/64.5 | 0.527 |
| unro12t_vdly_slow_fl | 11.261 | 2.27 | 123.6 | 131.5 | 69.5/64.5 | 0.527 |
| unro12t_nand2_x1 | 28.152 | 2.79 | 133.5 | 129.9 | 122.7/107.0 | 0.347 |
| unro12t_nand2_x1_fl | 28.152 | 2.79 | 133.5 | 129.9 | 122.7/107.0 | 0.347 |
| unro12t_dly_x1 | 11.261 | 3.22 | 117.1 | 114.8 | 108.1/87.9 | 0.0798 |
| unro12t_dly_x1_fl | 11.261 | 3.22 | 117.1 | 114.8 | 108.1/87.9 | 0.0798 |
| unro12t_dly_x2 | 16.891 | 6.27 | 113.3 | 111.1 | 103.6/84.3 | 0.16 |
| unro12t_dly_x2_fl | 16.891 | 6.27 | 113.3 | 111.1 | 103.6/84.3 | 0.16 |
| unro12t_csdly_x1 | 52.550 | 2.99 | 136.6 | 130.5 | 137.4/118.5 | 1.16 |
| unro12t_csdly_x1_fl | 52.550 | 2.99 | 136.6 | 130.5 | 137.4/118.5 | 1.16 |
| unro12t_dco_x1 | 33.782 | 2.69 | 118.7 | 117.9 | 108.7/91.3 | 0.804 |
| unro12t_dco_x1_fl | 33.782 | 2.69 | 118.7 | 117.9 | 108.7/91.3 | 0.804 |
| unro12t_mux2_x1 | 24.398 | 3.61 | 176.1 | 181.8 | 59.2/67.4 | 0.975 |
| unro12t_mux2_x1_fl | 24.398 | 3.61 | 176.1 | 181.8 | 59.2/67.4 | 0.975 |
| unro12t_tdcff_x1 | 54.427 | 2.47 | 440.1 | 402.9 | 97.2/98.5 | 1.86 |
| unro12t_tdcff_x1_fl | 54.427 | 2.47 | 440.2 | 402.9 | 97.2/98.5 | 1.86 |
| unro12t_rlat_x1 | 39.413 | 3.22 | 434.2 | 377.3 | 79.0/72.9 | 1.19 |
| unro12t_rlat_x1_fl | 39.413 | 3.22 | 434.3 | 377.3 | 79.0/72.9 | 1.19 |
| unro12t_diode | 7.507 | - | - | - | - | 0.301 |
| unro12t_diode_fl | 7.507 | - | - | - | - | 0.301 |

FO4 of unro12t_inv_x1 at tt: load 12.46 fF, self-consistent input slew 70.8 ps, mean delay 80.8 ps.

## Sequential cells: clock to output, setup, hold and the metastability window

Clock (or enable) and data slew 0.1224745 ns, load 8 fF. Setup and hold: the smallest data offset at which the cell stores the new value (setup) or keeps the old one (hold) with its delay at most 1.1 x the settled one, 5 ps resolution; flip-flop against the rising CLK, latch against the falling G. The metastability window is the aperture around the edge inside which a data change is not stored cleanly: the larger setup plus the larger hold. A negative hold means the data may change that long before the edge. Recovery and removal: how long before the closing edge the latch's clear R must be released for the latch to store a 1, and how long after it R must stay high for the latch to keep its 0 (same sweep and criterion, D high).

| corner | cell | to Q rise/fall (ps) | setup rise/fall (ps) | hold rise/fall (ps) | window (ps) | recovery/removal (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | unro12t_tdcff_x1 | 440/403 | 75.0/45.0 | 40.0/-50.0 | 115.0 | - |
| tt_025C_1v80 | unro12t_tdcff_x1_fl | 440/403 | 75.0/45.0 | 40.0/-50.0 | 115.0 | - |
| tt_025C_1v80 | unro12t_rlat_x1 | 426/433 | 190.0/100.0 | -90.0/-135.0 | 100.0 | 15.0/-10.0 |
| tt_025C_1v80 | unro12t_rlat_x1_fl | 426/433 | 190.0/100.0 | -90.0/-135.0 | 100.0 | 15.0/-10.0 |
| ss_100C_1v60 | unro12t_tdcff_x1 | 702/608 | 145.0/30.0 | 85.0/-95.0 | 230.0 | - |
| ss_100C_1v60 | unro12t_tdcff_x1_fl | 702/608 | 145.0/30.0 | 85.0/-95.0 | 230.0 | - |
| ss_100C_1v60 | unro12t_rlat_x1 | 668/662 | 295.0/135.0 | -120.0/-135.0 | 175.0 | 20.0/-10.0 |
| ss_100C_1v60 | unro12t_rlat_x1_fl | 668/662 | 295.0/135.0 | -120.0/-135.0 | 175.0 | 20.0/-10.0 |
| ff_n40C_1v95 | unro12t_tdcff_x1 | 320/299 | 50.0/45.0 | 20.0/-30.0 | 70.0 | - |
| ff_n40C_1v95 | unro12t_tdcff_x1_fl | 320/299 | 50.0/45.0 | 20.0/-30.0 | 70.0 | - |
| ff_n40C_1v95 | unro12t_rlat_x1 | 312/315 | 135.0/80.0 | -75.0/-130.0 | 60.0 | 15.0/-10.0 |
| ff_n40C_1v95 | unro12t_rlat_x1_fl | 312/315 | 135.0/80.0 | -75.0/-130.0 | 60.0 | 15.0/-10.0 |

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
| unro12t_nand2_x1 | 0.923..1.060 | yes | 1.010..1.178 |
| unro12t_nand2_x1_fl | 0.923..1.060 | yes | 1.010..1.178 |
| unro12t_dly_x1 | 0.931..1.099 | yes | 1.000..1.057 |
| unro12t_dly_x1_fl | 0.931..1.099 | yes | 1.000..1.057 |
| unro12t_dly_x2 | 0.918..1.100 | yes | 1.004..1.068 |
| unro12t_dly_x2_fl | 0.918..1.100 | yes | 1.004..1.068 |
| unro12t_csdly_x1 | 1.002..1.054 | yes | 1.036..1.045 |
| unro12t_csdly_x1_fl | 1.002..1.054 | yes | 1.036..1.045 |
| unro12t_dco_x1 | 0.914..1.056 | yes | 0.973..1.035 |
| unro12t_dco_x1_fl | 0.914..1.056 | yes | 0.973..1.035 |
