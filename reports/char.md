# Characterisation (`python -m unro lib`)

One ngspice process per corner measures every arc of every cell on its Magic-extracted netlist
(parasitic C); the corners run in parallel. Slews 20-80 %, delays 50 %-50 %, as the kit's Liberty.
Input slews (ns): 0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5.
Loads: 1, 2, 4, 8, 16, 32, 64 fF, times the drive `_x<N>` of the cell.
Internal power: supply energy per output edge minus C_load x VDD^2 on a rising output. A falling
output of an inverter can show a small negative value: the rising input pushes gate charge of the
pfet back into VPWR; the pair of edges is what counts.
Input capacitance: charge from the input source over an edge and its settling, / VDD.

Wall time of this run (extraction + corners in parallel): 318.3 s.

| corner | ngspice wall time (s) | arcs | grid points per arc | arcs per minute |
|---|---|---|---|---|
| tt_025C_1v80 | 130.4 | 84 | 49 | 38.7 |
| ss_100C_1v60 | 106.0 | 84 | 49 | 47.6 |
| ff_n40C_1v95 | 109.8 | 84 | 49 | 45.9 |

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
| unro12t_tiehi | 5.630 | - | - | - | - | 1.25e-08 |
| unro12t_tiehi_fl | 5.630 | - | - | - | - | 2.5e-08 |
| unro12t_tielo | 5.630 | - | - | - | - | 1.25e-08 |
| unro12t_tielo_fl | 5.630 | - | - | - | - | 2.5e-08 |
| unro12t_fill_x1 | 1.877 | - | - | - | - | - |
| unro12t_decap_x4 | 9.384 | - | - | - | - | 2.47e-07 |
| unro12t_decap_x4_fl | 9.384 | - | - | - | - | 3.12e-08 |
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
| unro12t_dly_x2 | 15.014 | 6.08 | 118.1 | 115.6 | 108.6/88.9 | 0.151 |
| unro12t_dly_x2_fl | 15.014 | 6.08 | 118.1 | 115.6 | 108.6/88.9 | 0.151 |
| unro12t_csdly_x1 | 52.550 | 2.99 | 136.6 | 130.5 | 137.5/118.6 | 1.15 |
| unro12t_csdly_x1_fl | 52.550 | 2.99 | 136.6 | 130.5 | 137.5/118.6 | 1.15 |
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
| tt_025C_1v80 | unro12t_tdcff_x1 | 440/403 | 67.0/65.0 | -48.2/31.5 | 98.4 | - | CLK 222.1/205.0 |
| tt_025C_1v80 | unro12t_tdcff_x1_fl | 440/403 | 66.5/65.0 | -48.7/31.0 | 97.4 | - | CLK 222.1/204.9 |
| tt_025C_1v80 | unro12t_rlat_x1 | 426/433 | 198.0/105.3 | -185.1/-94.5 | 103.5 | 14.8/-11.8 | G 205.0; R 205.0 |
| tt_025C_1v80 | unro12t_rlat_x1_fl | 426/433 | 198.0/105.3 | -185.6/-95.0 | 103.0 | 14.3/-11.8 | G 204.9; R 204.9 |
| ss_100C_1v60 | unro12t_tdcff_x1 | 701/608 | 127.1/85.6 | -96.5/66.0 | 193.0 | - | CLK 391.3/279.2 |
| ss_100C_1v60 | unro12t_tdcff_x1_fl | 701/608 | 127.1/85.6 | -97.0/66.0 | 193.0 | - | CLK 391.3/279.2 |
| ss_100C_1v60 | unro12t_rlat_x1 | 668/662 | 314.1/149.7 | -293.4/-131.0 | 183.2 | 15.8/-12.8 | G 307.1; R 267.9 |
| ss_100C_1v60 | unro12t_rlat_x1_fl | 668/662 | 313.6/149.2 | -293.4/-131.0 | 182.7 | 16.3/-12.8 | G 306.6; R 267.9 |
| ff_n40C_1v95 | unro12t_tdcff_x1 | 320/299 | 43.3/56.1 | -30.6/14.7 | 70.8 | - | CLK 205.0/205.0 |
| ff_n40C_1v95 | unro12t_tdcff_x1_fl | 320/299 | 43.3/55.6 | -30.6/14.7 | 70.3 | - | CLK 204.9/204.9 |
| ff_n40C_1v95 | unro12t_rlat_x1 | 312/315 | 142.8/82.7 | -133.0/-75.8 | 67.0 | 13.8/-11.8 | G 205.0; R 205.0 |
| ff_n40C_1v95 | unro12t_rlat_x1_fl | 312/315 | 142.8/82.7 | -133.5/-75.8 | 67.0 | 13.8/-11.8 | G 204.9; R 204.9 |

## Constraint order across corners

Every point of every setup, hold, recovery, removal table and every minimum pulse width, checked ss >= tt >= ff (to the bisection's resolution). Exceptions: 79.

| cell | constraint | data edge | clock slew (ns) | data slew (ns) | ss / tt / ff (ps) | why |
|---|---|---|---|---|---|---|
| unro12t_tdcff_x1 | setup | rise | 1.5 | 0.01 | -204.9 / -99.5 / -2.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | rise | 1.5 | 0.1224745 | -164.6 / -68.7 / 18.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | fall | 1.5 | 0.01 | -422.1 / -230.2 / -89.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | fall | 1.5 | 0.1224745 | -384.9 / -194.2 / -56.8 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | fall | 1.5 | 1.5 | -117.6 / 44.6 / 161.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | fall | 0.01 | 1.5 | -206.2 / -218.9 / -217.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | rise | 0.01 | 0.01 | -99.6 / -47.0 / -27.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | rise | 0.01 | 0.1224745 | -142.4 / -84.7 / -59.0 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | rise | 0.01 | 1.5 | -527.9 / -284.9 / -130.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | rise | 0.1224745 | 0.01 | -53.6 / -10.6 / -0.4 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | rise | 0.1224745 | 0.1224745 | -96.5 / -48.2 / -30.6 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | rise | 0.1224745 | 1.5 | -483.4 / -246.3 / -98.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | rise | 1.5 | 1.5 | -181.4 / -102.0 / -71.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | rise | 1.5 | 0.01 | -204.9 / -99.5 / -2.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | rise | 1.5 | 0.1224745 | -165.1 / -68.7 / 17.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | fall | 1.5 | 0.01 | -422.6 / -230.2 / -89.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | fall | 1.5 | 0.1224745 | -385.4 / -194.7 / -56.8 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | fall | 1.5 | 1.5 | -118.1 / 44.6 / 161.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | fall | 0.01 | 1.5 | -206.7 / -219.4 / -217.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | rise | 0.01 | 0.01 | -100.1 / -47.5 / -27.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | rise | 0.01 | 0.1224745 | -142.4 / -85.2 / -59.0 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | rise | 0.01 | 1.5 | -527.9 / -285.4 / -130.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | rise | 0.1224745 | 0.01 | -54.6 / -10.6 / -0.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | rise | 0.1224745 | 0.1224745 | -97.0 / -48.7 / -30.6 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | rise | 0.1224745 | 1.5 | -483.4 / -246.8 / -99.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | rise | 1.5 | 1.5 | -181.4 / -102.0 / -71.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 0.01 | 0.01 | -130.2 / -91.5 / -69.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | fall | 0.01 | 0.1224745 | -166.1 / -126.0 / -103.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | fall | 0.01 | 1.5 | -414.6 / -352.8 / -314.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 0.1224745 | 0.01 | -94.9 / -60.9 / -44.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | fall | 0.1224745 | 0.1224745 | -131.0 / -94.5 / -75.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | fall | 0.1224745 | 1.5 | -370.9 / -312.8 / -277.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 1.5 | 0.01 | -43.8 / 8.2 / 40.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 1.5 | 0.1224745 | -82.6 / -28.1 / 9.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | fall | 1.5 | 1.5 | -292.6 / -215.1 / -162.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 0.01 | 0.01 | -239.1 / -134.3 / -87.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | rise | 0.01 | 0.1224745 | -279.9 / -170.9 / -119.6 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | rise | 0.01 | 1.5 | -712.0 / -415.1 / -230.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 0.1224745 | 0.01 | -252.3 / -148.8 / -103.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | rise | 0.1224745 | 0.1224745 | -293.4 / -185.1 / -133.0 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | rise | 0.1224745 | 1.5 | -714.0 / -411.5 / -226.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 1.5 | 0.01 | -638.0 / -376.2 / -212.8 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 1.5 | 0.1224745 | -665.1 / -390.4 / -220.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | rise | 1.5 | 1.5 | -993.5 / -558.7 / -301.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | recovery | fall | 0.01 | 1.5 | 179.6 / 191.7 / 207.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | recovery | fall | 0.1224745 | 0.01 | -22.4 / -19.6 / -15.1 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | recovery | fall | 0.1224745 | 1.5 | 143.3 / 159.1 / 179.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | recovery | fall | 1.5 | 1.5 | 46.5 / 44.6 / 88.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | removal | fall | 0.01 | 0.1224745 | -48.1 / -41.7 / -38.1 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | removal | fall | 1.5 | 0.01 | 98.1 / 118.7 / 142.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | removal | fall | 1.5 | 0.1224745 | 63.2 / 87.1 / 113.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | removal | fall | 1.5 | 1.5 | -43.7 / -38.3 / -33.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 0.01 | 0.01 | -130.2 / -91.5 / -70.0 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | fall | 0.01 | 0.1224745 | -166.6 / -126.5 / -103.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | fall | 0.01 | 1.5 | -414.6 / -353.3 / -314.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 0.1224745 | 0.01 | -95.4 / -61.4 / -45.0 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | fall | 0.1224745 | 0.1224745 | -131.0 / -95.0 / -75.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | fall | 0.1224745 | 1.5 | -370.9 / -312.8 / -277.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 1.5 | 0.01 | -43.8 / 8.2 / 40.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 1.5 | 0.1224745 | -82.6 / -28.1 / 9.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | fall | 1.5 | 1.5 | -293.1 / -215.6 / -162.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 0.01 | 0.01 | -239.1 / -134.3 / -87.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | rise | 0.01 | 0.1224745 | -279.9 / -170.9 / -120.1 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | rise | 0.01 | 1.5 | -712.0 / -415.1 / -231.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 0.1224745 | 0.01 | -252.8 / -148.8 / -103.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | rise | 0.1224745 | 0.1224745 | -293.4 / -185.6 / -133.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | rise | 0.1224745 | 1.5 | -714.5 / -412.0 / -226.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 1.5 | 0.01 | -638.0 / -376.2 / -212.8 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 1.5 | 0.1224745 | -665.6 / -390.4 / -220.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | rise | 1.5 | 1.5 | -994.0 / -559.2 / -302.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | recovery | fall | 0.01 | 1.5 | 179.6 / 191.2 / 206.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | recovery | fall | 0.1224745 | 0.01 | -22.9 / -19.6 / -15.1 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | recovery | fall | 0.1224745 | 1.5 | 143.3 / 159.1 / 179.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | recovery | fall | 1.5 | 1.5 | 46.0 / 44.6 / 87.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | removal | fall | 0.01 | 0.01 | -11.1 / -9.7 / -9.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | removal | fall | 0.01 | 0.1224745 | -48.6 / -42.2 / -38.1 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | removal | fall | 1.5 | 0.01 | 97.1 / 118.2 / 141.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | removal | fall | 1.5 | 0.1224745 | 62.7 / 86.6 / 113.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | removal | fall | 1.5 | 1.5 | -44.2 / -38.8 / -34.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |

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
| unro12t_csdly_x1 | 0.992..1.070 | yes | 1.037..1.136 |
| unro12t_csdly_x1_fl | 0.992..1.070 | yes | 1.037..1.136 |
| unro12t_dco_x1 | 0.922..1.082 | yes | 0.992..1.052 |
| unro12t_dco_x1_fl | 0.922..1.082 | yes | 0.992..1.052 |
