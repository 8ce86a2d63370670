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
| tt_025C_1v80 | 2469.4 | 84 | 49 | 2.0 |
| ss_100C_1v60 | 2254.0 | 84 | 49 | 2.2 |
| ff_n40C_1v95 | 2536.8 | 84 | 49 | 2.0 |

## tt_025C_1v80, at input slew 0.1224745 ns and load 8 fF x drive

| cell | area (um^2) | Cin (fF) | tpLH (ps) | tpHL (ps) | rise/fall tr (ps) | leakage (nW) |
|---|---|---|---|---|---|---|
| unro12t_inv_x1 | 5.630 | 3.09 | 83.7 | 83.0 | 64.6/57.1 | 0.302 |
| unro12t_inv_x1_fl | 5.630 | 3.09 | 83.7 | 83.0 | 64.6/57.1 | 0.302 |
| unro12t_inv_x2 | 5.630 | 6.06 | 81.6 | 80.7 | 63.0/55.7 | 0.605 |
| unro12t_inv_x2_fl | 5.630 | 6.06 | 81.6 | 80.7 | 63.0/55.7 | 0.605 |
| unro12t_inv_x4 | 9.384 | 12.05 | 81.7 | 80.8 | 63.0/55.7 | 1.21 |
| unro12t_inv_x4_fl | 9.384 | 12.05 | 81.7 | 80.8 | 63.0/55.7 | 1.21 |
| unro12t_inv_x8 | 16.891 | 24.03 | 81.7 | 80.8 | 63.0/55.7 | 2.42 |
| unro12t_inv_x8_fl | 16.891 | 24.03 | 81.7 | 80.8 | 63.0/55.7 | 2.42 |
| unro12t_buf_x2 | 7.507 | 3.27 | 124.5 | 132.5 | 49.8/46.6 | 0.907 |
| unro12t_buf_x2_fl | 7.507 | 3.27 | 124.5 | 132.5 | 49.8/46.6 | 0.907 |
| unro12t_buf_x4 | 11.261 | 3.27 | 155.2 | 164.9 | 54.7/52.1 | 1.51 |
| unro12t_buf_x4_fl | 11.261 | 3.27 | 155.2 | 164.9 | 54.7/52.1 | 1.51 |
| unro12t_tiehi | 5.630 | - | - | - | - | 9.37e-09 |
| unro12t_tiehi_fl | 5.630 | - | - | - | - | 1.25e-08 |
| unro12t_tielo | 5.630 | - | - | - | - | 1.25e-08 |
| unro12t_tielo_fl | 5.630 | - | - | - | - | 9.37e-09 |
| unro12t_fill_x1 | 1.877 | - | - | - | - | - |
| unro12t_decap_x4 | 9.384 | - | - | - | - | 7.49e-08 |
| unro12t_decap_x4_fl | 9.384 | - | - | - | - | 2.87e-07 |
| unro12t_decap_x8 | 16.891 | - | - | - | - | 0 |
| unro12t_decap_x8_fl | 16.891 | - | - | - | - | 0 |
| unro12t_tap | 3.754 | - | - | - | - | - |
| unro12t_vdly_fast | 7.507 | 3.27 | 109.6 | 116.5 | 31.8/30.0 | 0.907 |
| unro12t_vdly_fast_fl | 7.507 | 3.27 | 109.6 | 116.5 | 31.8/30.0 | 0.907 |
| unro12t_vdly_slow | 7.507 | 2.43 | 123.0 | 130.9 | 69.4/64.3 | 0.527 |
| unro12t_vdly_slow_fl | 7.507 | 2.43 | 123.0 | 130.9 | 69.4/64.3 | 0.527 |
| unro12t_nand2_x1 | 13.138 | 3.61 | 128.6 | 121.9 | 120.7/103.0 | 0.307 |
| unro12t_nand2_x1_fl | 13.138 | 3.61 | 128.6 | 121.9 | 120.7/103.0 | 0.307 |
| unro12t_dly_x1 | 9.384 | 3.13 | 117.9 | 115.3 | 109.1/88.6 | 0.0798 |
| unro12t_dly_x1_fl | 9.384 | 3.13 | 117.9 | 115.3 | 109.1/88.6 | 0.0798 |
| unro12t_dly_x2 | 15.014 | 6.08 | 118.1 | 115.6 | 108.6/88.8 | 0.16 |
| unro12t_dly_x2_fl | 15.014 | 6.08 | 118.1 | 115.6 | 108.6/88.8 | 0.16 |
| unro12t_csdly_x1 | 52.550 | 2.99 | 136.6 | 130.5 | 137.4/118.5 | 1.16 |
| unro12t_csdly_x1_fl | 52.550 | 2.99 | 136.6 | 130.5 | 137.4/118.5 | 1.16 |
| unro12t_dco_x1 | 33.782 | 2.64 | 120.1 | 117.3 | 110.3/90.9 | 0.801 |
| unro12t_dco_x1_fl | 33.782 | 2.64 | 120.1 | 117.3 | 110.3/90.9 | 0.801 |
| unro12t_mux2_x1 | 16.891 | 3.18 | 174.5 | 182.0 | 59.6/66.9 | 0.975 |
| unro12t_mux2_x1_fl | 16.891 | 3.18 | 174.5 | 182.0 | 59.6/66.9 | 0.975 |
| unro12t_tdcff_x1 | 54.427 | 2.47 | 440.2 | 402.9 | 97.2/98.5 | 1.86 |
| unro12t_tdcff_x1_fl | 54.427 | 2.47 | 440.2 | 403.0 | 97.2/98.5 | 1.86 |
| unro12t_rlat_x1 | 39.413 | 3.22 | 434.2 | 377.3 | 79.0/72.9 | 1.19 |
| unro12t_rlat_x1_fl | 39.413 | 3.22 | 434.3 | 377.3 | 79.0/72.9 | 1.19 |
| unro12t_diode | 5.630 | - | - | - | - | 0.301 |
| unro12t_diode_fl | 5.630 | - | - | - | - | 0.301 |

FO4 of unro12t_inv_x1 at tt: load 12.38 fF, self-consistent input slew 69.9 ps, mean delay 79.9 ps.

## Sequential cells: clock to output, setup, hold and the metastability window

Constraint tables: 3 x 3, clock (or enable) slew x data (or clear) slew, both 0.01, 0.1224745, 1.5 ns (the kit's `vio_3_3_1`); load 8 fF. Setup and hold: the smallest data offset at which the cell stores the new value (setup) or keeps the old one (hold) with its delay at most 1.1 x the settled delay of that output edge at that clock slew, bisected to 1 ps; flip-flop against the rising CLK, latch against the falling G. The metastability window is the aperture around the edge inside which a data change is not stored cleanly: the larger setup plus the larger hold. A negative hold means the data may change that long before the edge. Recovery and removal: how long before the closing edge the latch's clear R must be released for the latch to store a 1, and how long after it R must stay high for the latch to keep its 0 (same bisection and criterion, D high). Minimum pulse width: the narrowest pulse (mid to mid, at the pin's slew) after which the output is right on time and stays so; a pulse no narrower than its own ramp (the kit's floor at slow slews). The table below is at the middle slews (0.1224745 ns).

| corner | cell | to Q rise/fall (ps) | setup rise/fall (ps) | hold rise/fall (ps) | window (ps) | recovery/removal (ps) | min pulse width (ps) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | unro12t_tdcff_x1 | 440/403 | 67.0/67.0 | 33.5/-48.2 | 100.4 | - | CLK 223.3/204.8 |
| tt_025C_1v80 | unro12t_tdcff_x1_fl | 440/403 | 67.0/67.0 | 33.5/-48.2 | 100.4 | - | CLK 223.3/204.8 |
| tt_025C_1v80 | unro12t_rlat_x1 | 426/433 | 187.1/96.5 | -95.5/-185.1 | 91.6 | 13.8/-10.8 | G 204.8; R 204.8 |
| tt_025C_1v80 | unro12t_rlat_x1_fl | 426/433 | 187.1/96.5 | -95.5/-185.1 | 91.6 | 13.8/-10.8 | G 204.8; R 204.8 |
| ss_100C_1v60 | unro12t_tdcff_x1 | 701/608 | 126.0/87.6 | 67.0/-96.5 | 193.0 | - | CLK 392.1/279.7 |
| ss_100C_1v60 | unro12t_tdcff_x1_fl | 701/608 | 126.0/87.6 | 67.0/-96.5 | 193.0 | - | CLK 392.1/279.7 |
| ss_100C_1v60 | unro12t_rlat_x1 | 668/662 | 293.4/131.9 | -131.0/-292.4 | 162.5 | 15.8/-12.8 | G 308.4; R 264.7 |
| ss_100C_1v60 | unro12t_rlat_x1_fl | 668/662 | 293.4/131.9 | -131.0/-292.4 | 162.5 | 15.8/-12.8 | G 308.4; R 264.8 |
| ff_n40C_1v95 | unro12t_tdcff_x1 | 320/299 | 44.3/56.1 | 17.7/-29.5 | 73.8 | - | CLK 204.8/204.8 |
| ff_n40C_1v95 | unro12t_tdcff_x1_fl | 320/299 | 44.3/56.1 | 17.7/-29.5 | 73.8 | - | CLK 204.8/204.8 |
| ff_n40C_1v95 | unro12t_rlat_x1 | 312/315 | 133.9/76.8 | -75.8/-132.9 | 58.1 | 13.8/-11.8 | G 204.8; R 204.8 |
| ff_n40C_1v95 | unro12t_rlat_x1_fl | 312/315 | 133.9/76.8 | -75.8/-132.9 | 58.1 | 13.8/-11.8 | G 204.8; R 204.8 |

## Constraint order across corners

Every point of every setup, hold, recovery, removal table and every minimum pulse width, checked ss >= tt >= ff (to the bisection's resolution). Exceptions: 80.

| cell | constraint | value | clock slew (ns) | data slew (ns) | ss / tt / ff (ps) | why |
|---|---|---|---|---|---|---|
| unro12t_tdcff_x1 | setup | 1 | 1.5 | 0.01 | -204.7 / -99.7 / -2.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | 1 | 1.5 | 0.1224745 | -165.4 / -70.2 / 17.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | 0 | 1.5 | 0.01 | -420.8 / -227.5 / -86.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | 0 | 1.5 | 0.1224745 | -384.0 / -192.0 / -54.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | setup | 0 | 1.5 | 1.5 | -116.2 / 46.5 / 162.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | 0 | 0.01 | 0.01 | -99.6 / -47.0 / -26.6 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | 0 | 0.01 | 0.1224745 | -141.1 / -85.0 / -57.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | 0 | 0.01 | 1.5 | -529.6 / -283.8 / -127.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | 0 | 0.1224745 | 0.01 | -54.5 / -10.4 / 0.0 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | 0 | 0.1224745 | 0.1224745 | -96.5 / -48.2 / -29.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1 | hold | 0 | 0.1224745 | 1.5 | -485.6 / -254.1 / -110.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1 | hold | 0 | 1.5 | 1.5 | -183.2 / -103.9 / -74.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | 1 | 1.5 | 0.01 | -204.7 / -99.7 / -2.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | 1 | 1.5 | 0.1224745 | -165.4 / -70.2 / 17.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | 0 | 1.5 | 0.01 | -420.8 / -227.5 / -86.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | 0 | 1.5 | 0.1224745 | -384.0 / -192.0 / -54.0 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | setup | 0 | 1.5 | 1.5 | -116.2 / 45.8 / 162.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | 0 | 0.01 | 0.01 | -99.6 / -47.0 / -26.6 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | 0 | 0.01 | 0.1224745 | -141.1 / -85.0 / -57.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | 0 | 0.01 | 1.5 | -529.6 / -283.8 / -127.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | 0 | 0.1224745 | 0.01 | -54.5 / -10.4 / 0.0 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | 0 | 0.1224745 | 0.1224745 | -96.5 / -48.2 / -29.5 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_tdcff_x1_fl | hold | 0 | 0.1224745 | 1.5 | -485.6 / -254.1 / -110.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_tdcff_x1_fl | hold | 0 | 1.5 | 1.5 | -183.2 / -103.9 / -74.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 1 | 0.01 | 0.01 | -130.5 / -90.9 / -68.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | 1 | 0.01 | 0.1224745 | -166.7 / -125.8 / -101.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | 1 | 0.01 | 1.5 | -410.9 / -351.5 / -311.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 1 | 0.1224745 | 0.01 | -95.4 / -61.7 / -44.1 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | 1 | 0.1224745 | 0.1224745 | -131.0 / -95.5 / -75.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | 1 | 0.1224745 | 1.5 | -376.7 / -317.8 / -275.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 1 | 1.5 | 0.01 | -43.4 / 8.4 / 39.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 1 | 1.5 | 0.1224745 | -80.7 / -27.4 / 8.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 1 | 1.5 | 1.5 | -294.6 / -217.4 / -164.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 0 | 0.01 | 0.01 | -238.7 / -133.6 / -87.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | 0 | 0.01 | 0.1224745 | -278.9 / -169.9 / -119.4 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | 0 | 0.01 | 1.5 | -711.4 / -413.2 / -230.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 0 | 0.1224745 | 0.01 | -252.5 / -148.3 / -103.4 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | 0 | 0.1224745 | 0.1224745 | -292.4 / -185.1 / -132.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | hold | 0 | 0.1224745 | 1.5 | -715.5 / -413.8 / -228.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 0 | 1.5 | 0.01 | -637.6 / -376.6 / -212.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 0 | 1.5 | 0.1224745 | -664.7 / -390.4 / -219.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | hold | 0 | 1.5 | 1.5 | -994.6 / -559.9 / -302.8 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | recovery | 0 | 0.01 | 1.5 | 180.3 / 191.7 / 207.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | recovery | 0 | 0.1224745 | 0.01 | -23.2 / -20.0 / -15.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | recovery | 0 | 0.1224745 | 1.5 | 142.8 / 159.7 / 179.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | recovery | 0 | 1.5 | 1.5 | 45.8 / 44.4 / 89.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | removal | 0 | 0.01 | 0.01 | -11.1 / -9.9 / -9.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | removal | 0 | 0.01 | 0.1224745 | -48.1 / -42.5 / -37.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | removal | 0 | 0.1224745 | 0.1224745 | -12.8 / -10.8 / -11.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1 | removal | 0 | 1.5 | 0.01 | 98.2 / 118.7 / 141.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | removal | 0 | 1.5 | 0.1224745 | 63.7 / 87.1 / 114.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1 | removal | 0 | 1.5 | 1.5 | -43.8 / -38.3 / -34.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 1 | 0.01 | 0.01 | -130.5 / -90.9 / -68.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | 1 | 0.01 | 0.1224745 | -166.7 / -125.8 / -101.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | 1 | 0.01 | 1.5 | -410.9 / -351.5 / -311.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 1 | 0.1224745 | 0.01 | -95.4 / -61.7 / -44.1 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | 1 | 0.1224745 | 0.1224745 | -131.0 / -95.5 / -75.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | 1 | 0.1224745 | 1.5 | -376.7 / -317.8 / -275.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 1 | 1.5 | 0.01 | -43.4 / 8.4 / 39.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 1 | 1.5 | 0.1224745 | -81.5 / -27.4 / 8.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 1 | 1.5 | 1.5 | -294.6 / -217.4 / -164.1 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 0 | 0.01 | 0.01 | -238.7 / -133.6 / -87.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | 0 | 0.01 | 0.1224745 | -278.9 / -169.9 / -119.4 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | 0 | 0.01 | 1.5 | -711.4 / -413.2 / -230.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 0 | 0.1224745 | 0.01 | -252.5 / -148.3 / -103.4 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | 0 | 0.1224745 | 0.1224745 | -292.4 / -185.1 / -132.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | hold | 0 | 0.1224745 | 1.5 | -715.5 / -413.8 / -228.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 0 | 1.5 | 0.01 | -637.6 / -376.6 / -212.3 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 0 | 1.5 | 0.1224745 | -664.7 / -390.4 / -219.4 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | hold | 0 | 1.5 | 1.5 | -994.6 / -559.9 / -302.8 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | recovery | 0 | 0.01 | 1.5 | 180.3 / 191.7 / 207.7 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | recovery | 0 | 0.1224745 | 0.01 | -23.2 / -20.0 / -15.2 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | recovery | 0 | 0.1224745 | 1.5 | 142.8 / 159.7 / 179.9 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | recovery | 0 | 1.5 | 1.5 | 45.8 / 44.4 / 89.6 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | removal | 0 | 0.01 | 0.01 | -11.1 / -9.9 / -9.9 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | removal | 0 | 0.01 | 0.1224745 | -48.1 / -42.5 / -37.7 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | removal | 0 | 0.1224745 | 0.1224745 | -12.8 / -10.8 / -11.8 | at or below 0 at ss: a negative constraint (the data or clear may move on the far side of the edge) scales with the cell's internal delays like every other figure, so it is larger in magnitude, i.e. more negative, at the slow corner: the order by value reverses, and no corner is at risk |
| unro12t_rlat_x1_fl | removal | 0 | 1.5 | 0.01 | 98.2 / 118.7 / 141.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | removal | 0 | 1.5 | 0.1224745 | 62.9 / 87.1 / 114.5 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |
| unro12t_rlat_x1_fl | removal | 0 | 1.5 | 1.5 | -43.8 / -38.3 / -34.2 | a 1.5 ns slew (a 2.5 ns ramp) on the clock or on the constrained pin: the cell switches when that ramp reaches the switching voltage of the devices it drives, a corner-dependent fraction of VDD (threshold over supply: larger at ss, 1.60 V and 100 C, than at ff, 1.95 V and -40 C), so within the same ramp the ss cell samples (or releases) at another instant than the ff cell, hundreds of ps apart at this ramp, and the constraint counted from the ramp's 50 % point moves by more than the cell's delays differ |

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
