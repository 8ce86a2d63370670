# Characterisation (`python -m unro lib`)

One ngspice process per corner measures every arc of every cell on its Magic-extracted netlist
(parasitic C); the corners run in parallel. Slews 20-80 %, delays 50 %-50 %, as the kit's Liberty.
Input slews (ns): 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5.
Loads: 1, 2, 4, 8, 16, 32, 64 fF, times the drive `_x<N>` of the cell.
Internal power: supply energy per output edge minus C_load x VDD^2 on a rising output. A falling
output of an inverter can show a small negative value: the rising input pushes gate charge of the
pfet back into VPWR; the pair of edges is what counts.
Input capacitance: charge from the input source over an edge and its settling, / VDD.

| corner | ngspice wall time (s) | arcs | grid points per arc | arcs per minute |
|---|---|---|---|---|
| tt_025C_1v80 | 748.9 | 84 | 49 | 6.7 |
| ss_100C_1v60 | 648.7 | 84 | 49 | 7.8 |
| ff_n40C_1v95 | 814.8 | 84 | 49 | 6.2 |

## tt_025C_1v80, at input slew 0.1224745 ns and load 8 fF x drive

| cell | area (um^2) | Cin (fF) | tpLH (ps) | tpHL (ps) | rise/fall tr (ps) | leakage (nW) |
|---|---|---|---|---|---|---|
| unro12t_inv_x1 | 5.630 | 3.09 | 83.7 | 83.0 | 64.6/57.1 | 0.299 |
| unro12t_inv_x1_fl | 5.630 | 3.09 | 83.7 | 83.0 | 64.6/57.1 | 0.299 |
| unro12t_inv_x2 | 5.630 | 6.06 | 81.6 | 80.7 | 63.0/55.7 | 0.598 |
| unro12t_inv_x2_fl | 5.630 | 6.06 | 81.6 | 80.7 | 63.0/55.7 | 0.598 |
| unro12t_inv_x4 | 9.384 | 12.05 | 81.7 | 80.8 | 63.0/55.7 | 1.2 |
| unro12t_inv_x4_fl | 9.384 | 12.05 | 81.7 | 80.8 | 63.0/55.7 | 1.2 |
| unro12t_inv_x8 | 16.891 | 24.03 | 81.7 | 80.8 | 63.0/55.7 | 2.39 |
| unro12t_inv_x8_fl | 16.891 | 24.03 | 81.7 | 80.8 | 63.0/55.7 | 2.39 |
| unro12t_buf_x2 | 7.507 | 3.27 | 124.5 | 132.5 | 49.8/46.6 | 0.897 |
| unro12t_buf_x2_fl | 7.507 | 3.27 | 124.5 | 132.5 | 49.8/46.6 | 0.897 |
| unro12t_buf_x4 | 11.261 | 3.27 | 155.2 | 164.9 | 54.7/52.1 | 1.5 |
| unro12t_buf_x4_fl | 11.261 | 3.27 | 155.2 | 164.9 | 54.7/52.1 | 1.5 |
| unro12t_tiehi | 5.630 | - | - | - | - | 3.12e-09 |
| unro12t_tiehi_fl | 5.630 | - | - | - | - | 2.5e-08 |
| unro12t_tielo | 5.630 | - | - | - | - | 0 |
| unro12t_tielo_fl | 5.630 | - | - | - | - | 3.43e-08 |
| unro12t_fill_x1 | 1.877 | - | - | - | - | - |
| unro12t_decap_x4 | 9.384 | - | - | - | - | 7.49e-08 |
| unro12t_decap_x4_fl | 9.384 | - | - | - | - | 0 |
| unro12t_decap_x8 | 16.891 | - | - | - | - | 0 |
| unro12t_decap_x8_fl | 16.891 | - | - | - | - | 0 |
| unro12t_tap | 3.754 | - | - | - | - | - |
| unro12t_vdly_fast | 7.507 | 3.27 | 109.6 | 116.5 | 31.8/30.0 | 0.897 |
| unro12t_vdly_fast_fl | 7.507 | 3.27 | 109.6 | 116.5 | 31.8/30.0 | 0.897 |
| unro12t_vdly_slow | 7.507 | 2.43 | 123.0 | 130.9 | 69.4/64.3 | 0.521 |
| unro12t_vdly_slow_fl | 7.507 | 2.43 | 123.0 | 130.9 | 69.4/64.3 | 0.521 |
| unro12t_nand2_x1 | 13.138 | 3.61 | 128.6 | 121.9 | 120.7/103.0 | 0.299 |
| unro12t_nand2_x1_fl | 13.138 | 3.61 | 128.6 | 121.9 | 120.7/103.0 | 0.299 |
| unro12t_dly_x1 | 9.384 | 3.13 | 117.9 | 115.3 | 109.1/88.6 | 0.0757 |
| unro12t_dly_x1_fl | 9.384 | 3.13 | 117.9 | 115.3 | 109.1/88.6 | 0.0757 |
| unro12t_dly_x2 | 15.014 | 6.08 | 118.1 | 115.6 | 108.6/88.8 | 0.151 |
| unro12t_dly_x2_fl | 15.014 | 6.08 | 118.1 | 115.6 | 108.6/88.8 | 0.151 |
| unro12t_csdly_x1 | 52.550 | 2.99 | 136.6 | 130.5 | 137.4/118.5 | 1.15 |
| unro12t_csdly_x1_fl | 52.550 | 2.99 | 136.6 | 130.5 | 137.4/118.5 | 1.15 |
| unro12t_dco_x1 | 33.782 | 2.64 | 120.1 | 117.3 | 110.3/90.9 | 0.792 |
| unro12t_dco_x1_fl | 33.782 | 2.64 | 120.1 | 117.3 | 110.3/90.9 | 0.792 |
| unro12t_mux2_x1 | 16.891 | 3.18 | 174.5 | 182.0 | 59.6/66.9 | 0.96 |
| unro12t_mux2_x1_fl | 16.891 | 3.18 | 174.5 | 182.0 | 59.6/66.9 | 0.96 |
| unro12t_tdcff_x1 | 54.427 | 2.47 | 440.2 | 402.9 | 97.2/98.5 | 1.83 |
| unro12t_tdcff_x1_fl | 54.427 | 2.47 | 440.2 | 403.0 | 97.2/98.5 | 1.83 |
| unro12t_rlat_x1 | 39.413 | 3.22 | 434.2 | 377.3 | 79.0/72.9 | 1.17 |
| unro12t_rlat_x1_fl | 39.413 | 3.22 | 434.3 | 377.3 | 79.0/72.9 | 1.17 |
| unro12t_diode | 5.630 | - | - | - | - | 0.299 |
| unro12t_diode_fl | 5.630 | - | - | - | - | 0.299 |

FO4 of unro12t_inv_x1 at tt: load 12.38 fF, self-consistent input slew 69.9 ps, mean delay 79.9 ps.

## Sequential cells: clock to output, setup, hold and the metastability window

Constraint tables: 3 x 3, clock (or enable) slew x data (or clear) slew, both 0.01, 0.1224745, 1.5 ns (the kit's `vio_3_3_1`); load 8 fF. Setup and hold: the smallest data offset at which the cell stores the new value (setup) or keeps the old one (hold), bisected to 1 ps; flip-flop against the rising CLK, latch against the falling G. The flip-flop: its clock-to-output delay at most 1.1 x the settled delay of that output edge at that clock slew. The latch's setup: its D-to-Q delay at most 1.1 x the transparent one; its hold: the output, which already shows the kept value, moves toward the other rail by less than 10% of VDD (this puts the latch's hold at its flip point). Rise and fall name the data pin's own edge (a hold's rise: D rises after the edge, leaving the 0 it stored), as the Liberty files them. The metastability window is the aperture around the edge inside which a data change is not stored cleanly: the larger setup plus the larger hold. A negative hold means the data may change that long before the edge. Recovery and removal: how long before the closing edge the latch's clear R must be released for the latch to store a 1, and how long after it R must stay high for the latch to keep its 0 (the latch's hold criteria, D high). Minimum pulse width: the narrowest pulse (mid to mid, at the pin's slew) after which the output is right on time and stays so; a pulse no narrower than its own ramp (the kit's floor at slow slews). The table below is at the middle slews (0.1224745 ns).

| corner | cell | to Q rise/fall (ps) | setup rise/fall (ps) | hold rise/fall (ps) | window (ps) | recovery/removal (ps) | min pulse width (ps) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | unro12t_tdcff_x1 | 440/403 | 67.0/65.0 | -48.2/31.5 | 98.5 | - | CLK 222.0/204.8 |
| tt_025C_1v80 | unro12t_tdcff_x1_fl | 440/403 | 67.0/65.0 | -48.2/31.5 | 98.5 | - | CLK 222.0/204.8 |
| tt_025C_1v80 | unro12t_rlat_x1 | 426/433 | 198.9/105.4 | -185.1/-94.5 | 104.4 | 14.8/-11.8 | G 204.8; R 204.8 |
| tt_025C_1v80 | unro12t_rlat_x1_fl | 426/433 | 198.9/105.4 | -185.1/-94.5 | 104.4 | 14.8/-11.8 | G 204.8; R 204.8 |
| ss_100C_1v60 | unro12t_tdcff_x1 | 701/608 | 127.0/85.7 | -96.5/66.0 | 193.0 | - | CLK 391.3/278.9 |
| ss_100C_1v60 | unro12t_tdcff_x1_fl | 701/608 | 127.0/85.7 | -96.5/66.0 | 193.0 | - | CLK 391.3/278.9 |
| ss_100C_1v60 | unro12t_rlat_x1 | 668/662 | 314.1/149.7 | -293.4/-131.0 | 183.1 | 16.7/-12.8 | G 306.6; R 267.8 |
| ss_100C_1v60 | unro12t_rlat_x1_fl | 668/662 | 314.1/149.7 | -293.4/-131.0 | 183.1 | 16.7/-12.8 | G 306.6; R 267.8 |
| ff_n40C_1v95 | unro12t_tdcff_x1 | 320/299 | 43.3/56.1 | -30.5/14.8 | 70.9 | - | CLK 204.8/204.8 |
| ff_n40C_1v95 | unro12t_tdcff_x1_fl | 320/299 | 43.3/56.1 | -30.5/14.8 | 70.9 | - | CLK 204.8/204.8 |
| ff_n40C_1v95 | unro12t_rlat_x1 | 312/315 | 142.8/82.7 | -132.9/-75.8 | 67.0 | 13.8/-11.8 | G 204.8; R 204.8 |
| ff_n40C_1v95 | unro12t_rlat_x1_fl | 312/315 | 142.8/82.7 | -132.9/-75.8 | 67.0 | 13.8/-11.8 | G 204.8; R 204.8 |

## Constraint order across corners

Every point of every setup, hold, recovery, removal table and every minimum pulse width, checked ss >= tt >= ff (to the bisection's resolution). Exceptions: 80.

| cell | constraint | data edge | clock slew (ns) | data slew (ns) | ss / tt / ff (ps) | why |
|---|---|---|---|---|---|---|
| unro12t_tdcff_x1 | setup | rise | 1.5 | 0.01 | -204.7 / -99.7 / -2.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | rise | 1.5 | 0.1224745 | -164.6 / -68.6 / 17.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | fall | 1.5 | 0.01 | -422.3 / -229.8 / -89.8 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | fall | 1.5 | 0.1224745 | -384.8 / -194.4 / -56.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | fall | 1.5 | 1.5 | -117.6 / 44.4 / 161.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | fall | 0.01 | 1.5 | -207.0 / -219.1 / -216.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | rise | 0.01 | 0.01 | -100.2 / -47.6 / -27.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | rise | 0.01 | 0.1224745 | -141.9 / -85.0 / -59.3 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | rise | 0.01 | 1.5 | -528.1 / -285.3 / -130.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | rise | 0.1224745 | 0.01 | -54.5 / -10.4 / -0.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | rise | 0.1224745 | 0.1224745 | -96.5 / -48.2 / -30.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | rise | 0.1224745 | 1.5 | -483.2 / -246.8 / -99.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | rise | 1.5 | 1.5 | -181.2 / -101.9 / -71.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | rise | 1.5 | 0.01 | -204.7 / -99.7 / -2.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | rise | 1.5 | 0.1224745 | -164.6 / -68.6 / 17.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | fall | 1.5 | 0.01 | -422.3 / -229.8 / -89.8 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | fall | 1.5 | 0.1224745 | -384.8 / -194.4 / -56.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | fall | 1.5 | 1.5 | -117.6 / 44.4 / 161.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | fall | 0.01 | 1.5 | -207.0 / -219.1 / -216.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | rise | 0.01 | 0.01 | -100.2 / -47.6 / -27.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | rise | 0.01 | 0.1224745 | -141.9 / -85.0 / -59.3 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | rise | 0.01 | 1.5 | -528.1 / -285.3 / -130.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | rise | 0.1224745 | 0.01 | -54.5 / -10.4 / -0.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | rise | 0.1224745 | 0.1224745 | -96.5 / -48.2 / -30.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | rise | 0.1224745 | 1.5 | -483.2 / -246.8 / -99.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | rise | 1.5 | 1.5 | -181.2 / -101.9 / -71.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 0.01 | 0.01 | -130.5 / -91.5 / -70.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | fall | 0.01 | 0.1224745 | -166.7 / -125.8 / -102.6 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | fall | 0.01 | 1.5 | -414.7 / -353.1 / -314.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 0.1224745 | 0.01 | -95.4 / -61.7 / -44.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | fall | 0.1224745 | 0.1224745 | -131.0 / -94.5 / -75.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | fall | 0.1224745 | 1.5 | -370.3 / -312.2 / -277.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 1.5 | 0.01 | -43.4 / 8.4 / 40.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 1.5 | 0.1224745 | -82.3 / -28.2 / 9.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 1.5 | 1.5 | -292.6 / -215.3 / -162.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 0.01 | 0.01 | -239.4 / -134.2 / -87.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | rise | 0.01 | 0.1224745 | -279.7 / -170.7 / -120.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | rise | 0.01 | 1.5 | -712.2 / -414.7 / -231.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 0.1224745 | 0.01 | -252.5 / -149.1 / -103.4 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | rise | 0.1224745 | 0.1224745 | -293.4 / -185.1 / -132.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | rise | 0.1224745 | 1.5 | -714.7 / -411.4 / -226.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 1.5 | 0.01 | -637.6 / -375.9 / -212.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 1.5 | 0.1224745 | -665.5 / -390.4 / -220.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 1.5 | 1.5 | -993.9 / -559.2 / -302.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | recovery | fall | 0.01 | 1.5 | 179.6 / 191.0 / 207.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | recovery | fall | 0.1224745 | 0.01 | -23.2 / -19.2 / -15.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | recovery | fall | 0.1224745 | 1.5 | 142.8 / 158.9 / 179.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | recovery | fall | 1.5 | 1.5 | 45.8 / 44.4 / 88.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | removal | fall | 0.01 | 0.01 | -11.1 / -9.3 / -9.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | removal | fall | 0.01 | 0.1224745 | -48.1 / -41.7 / -37.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | removal | fall | 1.5 | 0.01 | 97.4 / 118.7 / 141.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | removal | fall | 1.5 | 0.1224745 | 62.9 / 87.1 / 113.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | removal | fall | 1.5 | 1.5 | -43.8 / -38.3 / -34.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 0.01 | 0.01 | -130.5 / -91.5 / -70.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | fall | 0.01 | 0.1224745 | -166.7 / -125.8 / -102.6 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | fall | 0.01 | 1.5 | -414.7 / -353.1 / -314.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 0.1224745 | 0.01 | -95.4 / -61.7 / -44.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | fall | 0.1224745 | 0.1224745 | -131.0 / -94.5 / -75.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | fall | 0.1224745 | 1.5 | -370.3 / -312.2 / -277.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 1.5 | 0.01 | -43.4 / 8.4 / 40.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 1.5 | 0.1224745 | -82.3 / -28.2 / 9.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 1.5 | 1.5 | -292.6 / -215.3 / -162.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 0.01 | 0.01 | -239.4 / -134.2 / -87.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | rise | 0.01 | 0.1224745 | -279.7 / -170.7 / -120.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | rise | 0.01 | 1.5 | -712.2 / -414.7 / -231.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 0.1224745 | 0.01 | -252.5 / -149.1 / -103.4 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | rise | 0.1224745 | 0.1224745 | -293.4 / -185.1 / -132.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | rise | 0.1224745 | 1.5 | -714.7 / -411.4 / -226.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 1.5 | 0.01 | -637.6 / -375.9 / -212.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 1.5 | 0.1224745 | -665.5 / -390.4 / -220.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 1.5 | 1.5 | -993.9 / -559.2 / -302.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | recovery | fall | 0.01 | 1.5 | 179.6 / 191.0 / 207.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | recovery | fall | 0.1224745 | 0.01 | -23.2 / -19.2 / -15.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | recovery | fall | 0.1224745 | 1.5 | 143.6 / 158.9 / 179.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | recovery | fall | 1.5 | 1.5 | 45.8 / 44.4 / 88.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | removal | fall | 0.01 | 0.01 | -11.1 / -9.9 / -9.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | removal | fall | 0.01 | 0.1224745 | -48.1 / -41.7 / -37.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | removal | fall | 1.5 | 0.01 | 97.4 / 118.7 / 141.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | removal | fall | 1.5 | 0.1224745 | 62.9 / 87.1 / 113.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | removal | fall | 1.5 | 1.5 | -43.8 / -38.3 / -34.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |

## Balance over the whole tt table (extracted netlists)

Bound: tpLH/tpHL within 0.9..1.1 at every load, for input slews up to 0.29 ns. Beyond that (the 0.65 and 1.5 ns rows) the plain-Vt switching threshold below VDD/2 shows at light loads; reported, not bound.

| cell | ratio min..max, slew <= bound | within | ratio min..max, slower slews |
|---|---|---|---|
| unro12t_inv_x1 | 0.913..1.034 | yes | 1.017..1.244 |
| unro12t_inv_x1_fl | 0.913..1.034 | yes | 1.017..1.244 |
| unro12t_inv_x2 | 0.914..1.039 | yes | 1.017..1.310 |
| unro12t_inv_x2_fl | 0.914..1.039 | yes | 1.017..1.310 |
| unro12t_inv_x4 | 0.914..1.039 | yes | 1.017..1.310 |
| unro12t_inv_x4_fl | 0.914..1.039 | yes | 1.017..1.310 |
| unro12t_inv_x8 | 0.914..1.039 | yes | 1.017..1.309 |
| unro12t_inv_x8_fl | 0.914..1.039 | yes | 1.017..1.309 |
| unro12t_nand2_x1 | 0.989..1.083 | yes | 0.984..1.319 |
| unro12t_nand2_x1_fl | 0.989..1.083 | yes | 0.984..1.319 |
| unro12t_dly_x1 | 0.942..1.099 | yes | 1.001..1.057 |
| unro12t_dly_x1_fl | 0.942..1.099 | yes | 1.001..1.057 |
| unro12t_dly_x2 | 0.944..1.099 | yes | 0.998..1.057 |
| unro12t_dly_x2_fl | 0.944..1.099 | yes | 0.998..1.057 |
| unro12t_csdly_x1 | 0.992..1.070 | yes | 1.036..1.136 |
| unro12t_csdly_x1_fl | 0.992..1.070 | yes | 1.036..1.136 |
| unro12t_dco_x1 | 0.922..1.082 | yes | 0.992..1.052 |
| unro12t_dco_x1_fl | 0.922..1.082 | yes | 0.992..1.052 |
