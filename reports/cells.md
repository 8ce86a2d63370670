# unro12t cells

Built by `make`; checked by `python -m unro check` (the same checks the tests run).
DRC counts are *between taps / in the 3x2 abutment array*: Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid). Devices: type count x W/L um (gate net).
Kit area is the `sky130_fd_sc_hd` cell of the same function (9-track, 2.72 um rows): a comparison, not a target; our rows are 12 tracks (4.08 um) for wide, balanced devices.

| cell | width um | area um2 | devices | Magic DRC | KLayout DRC | LVS | build s | check s | kit cell | kit area um2 | area ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| unro12t_inv_x1 | 1.38 | 5.63 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 1.4 | 27.3 | inv_1 | 3.75 | 1.50 |
| unro12t_inv_x1_fl | 1.38 | 5.63 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 1.5 | 27.3 | inv_1 | 3.75 | 1.50 |
| unro12t_inv_x2 | 1.38 | 5.63 | N 2x0.61/0.15 (A), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 1.6 | 27.3 | inv_2 | 3.75 | 1.50 |
| unro12t_inv_x2_fl | 1.38 | 5.63 | N 2x0.61/0.15 (A), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 1.6 | 27.9 | inv_2 | 3.75 | 1.50 |
| unro12t_inv_x4 | 2.30 | 9.38 | N 4x0.61/0.15 (A), P 4x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 1.6 | 28.6 | inv_4 | 6.26 | 1.50 |
| unro12t_inv_x4_fl | 2.30 | 9.38 | N 4x0.61/0.15 (A), P 4x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 1.6 | 28.4 | inv_4 | 6.26 | 1.50 |
| unro12t_inv_x8 | 4.14 | 16.89 | N 8x0.61/0.15 (A), P 8x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 1.4 | 28.7 | inv_8 | 11.26 | 1.50 |
| unro12t_inv_x8_fl | 4.14 | 16.89 | N 8x0.61/0.15 (A), P 8x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 1.5 | 28.7 | inv_8 | 11.26 | 1.50 |
| unro12t_buf_x2 | 1.84 | 7.51 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 1.0 | 26.8 | buf_2 | 5.00 | 1.50 |
| unro12t_buf_x2_fl | 1.84 | 7.51 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 1.1 | 27.2 | buf_2 | 5.00 | 1.50 |
| unro12t_buf_x4 | 2.76 | 11.26 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 4x0.61/0.15 (n1), P 4x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 1.0 | 28.8 | buf_4 | 7.51 | 1.50 |
| unro12t_buf_x4_fl | 2.76 | 11.26 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 4x0.61/0.15 (n1), P 4x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 1.0 | 27.0 | buf_4 | 7.51 | 1.50 |
| unro12t_tiehi | 1.38 | 5.63 | N 1x0.61/0.15 (lo), P 1x1.6/0.15 (lo) | 0 / 0 | 0 / 0 | match | 1.0 | 18.4 | conb_1 | 3.75 | 1.50 |
| unro12t_tiehi_fl | 1.38 | 5.63 | N 1x0.61/0.15 (lo), P 1x1.6/0.15 (lo) | 0 / 0 | 0 / 0 | match | 1.0 | 18.6 | conb_1 | 3.75 | 1.50 |
| unro12t_tielo | 1.38 | 5.63 | N 1x0.61/0.15 (hi), P 1x1.6/0.15 (hi) | 0 / 0 | 0 / 0 | match | 1.0 | 18.1 | conb_1 | 3.75 | 1.50 |
| unro12t_tielo_fl | 1.38 | 5.63 | N 1x0.61/0.15 (hi), P 1x1.6/0.15 (hi) | 0 / 0 | 0 / 0 | match | 1.1 | 18.8 | conb_1 | 3.75 | 1.50 |
| unro12t_fill_x1 | 0.46 | 1.88 | - | 0 / 0 | 0 / 0 | - | 0.9 | 16.9 | fill_1 | 1.25 | 1.50 |
| unro12t_decap_x4 | 2.30 | 9.38 | N 4x0.61/0.15 (VPWR), P 4x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.9 | 18.4 | decap_4 | 5.00 | 1.87 |
| unro12t_decap_x4_fl | 2.30 | 9.38 | N 4x0.61/0.15 (VPWR), P 4x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.9 | 18.9 | decap_4 | 5.00 | 1.87 |
| unro12t_decap_x8 | 4.14 | 16.89 | N 8x0.61/0.15 (VPWR), P 8x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 1.2 | 18.1 | decap_8 | 10.01 | 1.69 |
| unro12t_decap_x8_fl | 4.14 | 16.89 | N 8x0.61/0.15 (VPWR), P 8x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 1.1 | 16.4 | decap_8 | 10.01 | 1.69 |
| unro12t_tap | 0.92 | 3.75 | - | 0 / 0 | 0 / 0 | - | 0.9 | 16.6 | tapvpwrvgnd_1 | 1.25 | 3.00 |
| unro12t_vdly_fast | 1.84 | 7.51 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.9 | 26.2 | buf_2 | 5.00 | 1.50 |
| unro12t_vdly_fast_fl | 1.84 | 7.51 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 1.0 | 24.8 | buf_2 | 5.00 | 1.50 |
| unro12t_vdly_slow | 1.84 | 7.51 | N 1x0.42/0.15 (A), P 1x1.1/0.15 (A), N 1x0.42/0.15 (n1), P 1x1.1/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.9 | 23.4 | dlygate4sd1_1 | 8.76 | 0.86 |
| unro12t_vdly_slow_fl | 1.84 | 7.51 | N 1x0.42/0.15 (A), P 1x1.1/0.15 (A), N 1x0.42/0.15 (n1), P 1x1.1/0.15 (n1) | 0 / 0 | 0 / 0 | match | 1.0 | 22.8 | dlygate4sd1_1 | 8.76 | 0.86 |
| unro12t_nand2_x1 | 3.22 | 13.14 | N 1x0.42/0.15 (B), N 2x0.42/0.15 (A), P 1x1.6/0.15 (A), P 2x1.6/0.15 (VGND), P 1x1.6/0.15 (B) | 0 / 0 | 0 / 0 | match | 11.7 | 23.2 | nand2_1 | 3.75 | 3.50 |
| unro12t_nand2_x1_fl | 3.22 | 13.14 | N 1x0.42/0.15 (B), N 2x0.42/0.15 (A), P 1x1.6/0.15 (A), P 2x1.6/0.15 (VGND), P 1x1.6/0.15 (B) | 0 / 0 | 0 / 0 | match | 12.8 | 24.0 | nand2_1 | 3.75 | 3.50 |
| unro12t_dly_x1 | 2.30 | 9.38 | N 1x0.57/0.15 (EN), N 1x0.57/0.15 (A), P 1x1.6/0.15 (ENB), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 2.3 | 23.3 | einvp_1 | 6.26 | 1.50 |
| unro12t_dly_x1_fl | 2.30 | 9.38 | N 1x0.57/0.15 (EN), N 1x0.57/0.15 (A), P 1x1.6/0.15 (ENB), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 2.5 | 21.9 | einvp_1 | 6.26 | 1.50 |
| unro12t_dly_x2 | 3.68 | 15.01 | N 2x0.57/0.15 (EN), N 2x0.57/0.15 (A), P 2x1.6/0.15 (ENB), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 5.3 | 28.0 | einvp_2 | 8.76 | 1.71 |
| unro12t_dly_x2_fl | 3.68 | 15.01 | N 2x0.57/0.15 (EN), N 2x0.57/0.15 (A), P 2x1.6/0.15 (ENB), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 5.8 | 30.4 | einvp_2 | 8.76 | 1.71 |
| unro12t_csdly_x1 | 12.88 | 52.55 | N 2x0.42/0.15 (S0), P 1x1.6/0.15 (S0), N 3x0.42/0.15 (S1), P 1x1.6/0.15 (S1), N 5x0.42/0.15 (S2), P 1x1.6/0.15 (S2), N 1x0.42/0.15 (A), P 1x1/0.15 (A), N 1x0.42/0.15 (VPWR), P 1x1.6/0.15 (VGND), P 1x1.6/0.15 (s0b), P 2x1.6/0.15 (s1b), P 4x1.6/0.15 (s2b), P 2x1.6/0.15 (ns) | 0 / 0 | 0 / 0 | match | 6.0 | 40.0 | einvp_1 | 6.26 | 8.40 |
| unro12t_csdly_x1_fl | 12.88 | 52.55 | N 2x0.42/0.15 (S0), P 1x1.6/0.15 (S0), N 3x0.42/0.15 (S1), P 1x1.6/0.15 (S1), N 5x0.42/0.15 (S2), P 1x1.6/0.15 (S2), N 1x0.42/0.15 (A), P 1x1/0.15 (A), N 1x0.42/0.15 (VPWR), P 1x1.6/0.15 (VGND), P 1x1.6/0.15 (s0b), P 2x1.6/0.15 (s1b), P 4x1.6/0.15 (s2b), P 2x1.6/0.15 (ns) | 0 / 0 | 0 / 0 | match | 6.1 | 40.5 | einvp_1 | 6.26 | 8.40 |
| unro12t_dco_x1 | 8.28 | 33.78 | N 2x0.42/0.15 (FE), P 1x1.16/0.15 (FE), N 4x0.42/0.15 (CE), P 1x1.16/0.15 (CE), N 1x0.42/0.15 (A), P 1x1.12/0.15 (A), N 2x0.42/0.15 (VPWR), P 2x1.16/0.15 (VGND), P 1x1.16/0.15 (feb), P 3x1.16/0.15 (ceb) | 0 / 0 | 0 / 0 | match | 4.7 | 40.8 | einvp_1 | 6.26 | 5.40 |
| unro12t_dco_x1_fl | 8.28 | 33.78 | N 2x0.42/0.15 (FE), P 1x1.16/0.15 (FE), N 4x0.42/0.15 (CE), P 1x1.16/0.15 (CE), N 1x0.42/0.15 (A), P 1x1.12/0.15 (A), N 2x0.42/0.15 (VPWR), P 2x1.16/0.15 (VGND), P 1x1.16/0.15 (feb), P 3x1.16/0.15 (ceb) | 0 / 0 | 0 / 0 | match | 5.0 | 39.6 | einvp_1 | 6.26 | 5.40 |
| unro12t_mux2_x1 | 4.14 | 16.89 | N 2x0.61/0.15 (S), P 2x1.6/0.15 (S), N 1x0.61/0.15 (sb), N 1x0.61/0.15 (A0), P 1x1.6/0.15 (A0), N 1x0.61/0.15 (A1), P 1x1.6/0.15 (sb), P 1x1.6/0.15 (A1), N 1x0.61/0.15 (m), P 1x1.6/0.15 (m) | 0 / 0 | 0 / 0 | match | 30.6 | 25.6 | mux2_1 | 11.26 | 1.50 |
| unro12t_mux2_x1_fl | 4.14 | 16.89 | N 2x0.61/0.15 (S), P 2x1.6/0.15 (S), N 1x0.61/0.15 (sb), N 1x0.61/0.15 (A0), P 1x1.6/0.15 (A0), N 1x0.61/0.15 (A1), P 1x1.6/0.15 (sb), P 1x1.6/0.15 (A1), N 1x0.61/0.15 (m), P 1x1.6/0.15 (m) | 0 / 0 | 0 / 0 | match | 30.9 | 27.8 | mux2_1 | 11.26 | 1.50 |
| unro12t_tdcff_x1 | 13.34 | 54.43 | N 1x0.42/0.15 (CLK), P 1x1.1/0.15 (CLK), N 3x0.42/0.15 (ckb), P 3x1.1/0.15 (ckb), N 1x0.42/0.15 (D), P 2x1.1/0.15 (ck), P 1x1.1/0.15 (D), N 1x0.42/0.15 (m1), P 1x1.1/0.15 (m1), N 2x0.42/0.15 (ck), N 2x0.42/0.15 (m2), P 2x1.1/0.15 (m2), N 2x0.42/0.15 (s1), P 2x1.1/0.15 (s1), N 1x0.42/0.15 (sq), P 1x1.1/0.15 (sq) | 0 / 0 | 0 / 0 | match | 51.4 | 29.3 | dfxtp_1 | 20.02 | 2.72 |
| unro12t_tdcff_x1_fl | 13.34 | 54.43 | N 1x0.42/0.15 (CLK), P 1x1.1/0.15 (CLK), N 3x0.42/0.15 (ckb), P 3x1.1/0.15 (ckb), N 1x0.42/0.15 (D), P 2x1.1/0.15 (ck), P 1x1.1/0.15 (D), N 1x0.42/0.15 (m1), P 1x1.1/0.15 (m1), N 2x0.42/0.15 (ck), N 2x0.42/0.15 (m2), P 2x1.1/0.15 (m2), N 2x0.42/0.15 (s1), P 2x1.1/0.15 (s1), N 1x0.42/0.15 (sq), P 1x1.1/0.15 (sq) | 0 / 0 | 0 / 0 | match | 55.1 | 30.0 | dfxtp_1 | 20.02 | 2.72 |
| unro12t_rlat_x1 | 9.66 | 39.41 | N 2x0.42/0.15 (G), P 2x1.1/0.15 (G), N 1x0.42/0.15 (D), P 1x1.1/0.15 (gb), P 1x1.1/0.15 (D), N 1x0.42/0.15 (m), N 1x0.42/0.15 (R), P 1x1.1/0.15 (R), P 1x1.1/0.15 (m), N 1x0.42/0.15 (gb), N 2x0.42/0.15 (qi), P 2x1.1/0.15 (qi), N 1x0.42/0.15 (qb), P 1x1.1/0.15 (qb) | 0 / 0 | 0 / 0 | match | 8.4 | 31.0 | dlrtp_1 | 16.27 | 2.42 |
| unro12t_rlat_x1_fl | 9.66 | 39.41 | N 2x0.42/0.15 (G), P 2x1.1/0.15 (G), N 1x0.42/0.15 (D), P 1x1.1/0.15 (gb), P 1x1.1/0.15 (D), N 1x0.42/0.15 (m), N 1x0.42/0.15 (R), P 1x1.1/0.15 (R), P 1x1.1/0.15 (m), N 1x0.42/0.15 (gb), N 2x0.42/0.15 (qi), P 2x1.1/0.15 (qi), N 1x0.42/0.15 (qb), P 1x1.1/0.15 (qb) | 0 / 0 | 0 / 0 | match | 8.4 | 30.0 | dlrtp_1 | 16.27 | 2.42 |
| unro12t_diode | 1.38 | 5.63 | N 1x0.61/0.15 (VGND), P 1x1.6/0.15 (VPWR) | 0 / 0 | 0 / 0 | match | 1.3 | 28.6 | diode_2 | 2.50 | 2.25 |
| unro12t_diode_fl | 1.38 | 5.63 | N 1x0.61/0.15 (VGND), P 1x1.6/0.15 (VPWR) | 0 / 0 | 0 / 0 | match | 1.1 | 28.7 | diode_2 | 2.50 | 2.25 |

## Rise/fall balance (extracted netlist with parasitic C, tt 25 C 1.8 V, 53 ps input slew)

Rule: every inverting stage keeps tpLH/tpHL within 0.9..1.1 at every load of its range (2, 4, 8, 16, 32 fF per unit of drive). P/N sizing: one finger is nfet_01v8 W 0.61 + pfet_01v8 W 1.60 (Wp/Wn 2.62), from an ngspice sweep in which the plain-Vt pfet balanced at Wp/Wn 2.6-3.0. Buffers are listed for information (their ratio is not bound). The kit's inv_2 (hvt pfet) is at 1.70.

| cell | loads fF | tpLH ps (min load .. max) | tpHL ps (min load .. max) | tpLH/tpHL min..max | within bound |
|---|---|---|---|---|---|
| unro12t_inv_x1 | 2..32 | 35.7 .. 140.1 | 36.0 .. 142.8 | 0.981..0.992 | yes |
| unro12t_inv_x1_fl | 2..32 | 35.7 .. 140.1 | 36.0 .. 142.8 | 0.981..0.992 | yes |
| unro12t_inv_x2 | 4..64 | 33.3 .. 138.4 | 33.6 .. 141.0 | 0.982..0.994 | yes |
| unro12t_inv_x2_fl | 4..64 | 33.3 .. 138.4 | 33.6 .. 141.0 | 0.982..0.994 | yes |
| unro12t_inv_x4 | 8..128 | 33.4 .. 138.5 | 33.6 .. 141.0 | 0.982..0.994 | yes |
| unro12t_inv_x4_fl | 8..128 | 33.4 .. 138.5 | 33.6 .. 141.0 | 0.982..0.994 | yes |
| unro12t_inv_x8 | 16..256 | 33.4 .. 138.5 | 33.6 .. 141.1 | 0.982..0.994 | yes |
| unro12t_inv_x8_fl | 16..256 | 33.4 .. 138.5 | 33.6 .. 141.1 | 0.982..0.994 | yes |
| unro12t_buf_x2 | 4..64 | 76.9 .. 183.0 | 81.3 .. 191.3 | 0.943..0.956 | - |
| unro12t_buf_x2_fl | 4..64 | 76.9 .. 183.0 | 81.3 .. 191.3 | 0.943..0.956 | - |
| unro12t_buf_x4 | 8..128 | 102.5 .. 213.7 | 108.6 .. 225.0 | 0.941..0.950 | - |
| unro12t_buf_x4_fl | 8..128 | 102.5 .. 213.7 | 108.6 .. 225.0 | 0.941..0.950 | - |
| unro12t_vdly_fast | 2..32 | 72.0 .. 128.2 | 76.0 .. 135.3 | 0.943..0.948 | - |
| unro12t_vdly_fast_fl | 2..32 | 72.0 .. 128.2 | 76.0 .. 135.3 | 0.943..0.948 | - |
| unro12t_vdly_slow | 2..32 | 71.0 .. 222.3 | 75.3 .. 232.0 | 0.941..0.958 | - |
| unro12t_vdly_slow_fl | 2..32 | 71.0 .. 222.3 | 75.3 .. 232.0 | 0.941..0.958 | - |
| unro12t_nand2_x1 | 2..32 | 61.4 .. 276.4 | 60.0 .. 260.1 | 1.022..1.063 | yes |
| unro12t_nand2_x1_fl | 2..32 | 61.4 .. 276.4 | 60.0 .. 260.1 | 1.022..1.063 | yes |
| unro12t_dly_x1 | 2..32 | 50.5 .. 265.2 | 51.6 .. 246.1 | 0.980..1.077 | yes |
| unro12t_dly_x1_fl | 2..32 | 50.5 .. 265.2 | 51.6 .. 246.1 | 0.980..1.077 | yes |
| unro12t_dly_x2 | 4..64 | 50.9 .. 265.4 | 51.9 .. 246.5 | 0.980..1.077 | yes |
| unro12t_dly_x2_fl | 4..64 | 50.9 .. 265.4 | 51.9 .. 246.5 | 0.980..1.077 | yes |
| unro12t_csdly_x1 | 2..32 | 57.0 .. 321.6 | 55.3 .. 314.8 | 1.022..1.052 | yes |
| unro12t_csdly_x1_fl | 2..32 | 57.0 .. 321.6 | 55.3 .. 314.8 | 1.022..1.052 | yes |
| unro12t_dco_x1 | 2..32 | 49.8 .. 271.8 | 50.3 .. 255.8 | 0.989..1.063 | yes |
| unro12t_dco_x1_fl | 2..32 | 49.8 .. 271.8 | 50.3 .. 255.8 | 0.989..1.063 | yes |

## XOR against the kit (diff+tap, poly, li1, met1)

No unro cell may equal a kit cell. Candidates are every `sky130_fd_sc_hd` cell with the same outline; XOR area against the same-function kit cell is shown for scale.

| cell | kit cells with the same outline | equal to a kit cell | XOR um2 vs kit twin (diff+tap / poly / li1 / met1) |
|---|---|---|---|
| unro12t_inv_x1 | none | none | 2.22 / 0.90 / 2.33 / 1.32 |
| unro12t_inv_x1_fl | none | none | 2.26 / 0.90 / 2.33 / 1.32 |
| unro12t_inv_x2 | none | none | 3.37 / 1.01 / 2.01 / 1.32 |
| unro12t_inv_x2_fl | none | none | 3.44 / 1.01 / 2.01 / 1.32 |
| unro12t_inv_x4 | none | none | 6.02 / 2.20 / 3.65 / 2.21 |
| unro12t_inv_x4_fl | none | none | 6.11 / 2.20 / 3.65 / 2.21 |
| unro12t_inv_x8 | none | none | 11.34 / 5.62 / 7.81 / 3.97 |
| unro12t_inv_x8_fl | none | none | 11.48 / 5.62 / 7.81 / 3.97 |
| unro12t_buf_x2 | none | none | 4.67 / 1.36 / 2.88 / 1.77 |
| unro12t_buf_x2_fl | none | none | 4.73 / 1.36 / 2.88 / 1.77 |
| unro12t_buf_x4 | none | none | 7.37 / 2.79 / 4.66 / 2.65 |
| unro12t_buf_x4_fl | none | none | 7.46 / 2.79 / 4.66 / 2.65 |
| unro12t_tiehi | none | none | 1.50 / 2.28 / 2.85 / 1.32 |
| unro12t_tiehi_fl | none | none | 1.54 / 2.28 / 2.85 / 1.32 |
| unro12t_tielo | none | none | 1.50 / 2.28 / 2.85 / 1.32 |
| unro12t_tielo_fl | none | none | 1.54 / 2.28 / 2.85 / 1.32 |
| unro12t_fill_x1 | none | none | 0.00 / 0.00 / 0.16 / 0.44 |
| unro12t_decap_x4 | none | none | 4.91 / 2.96 / 5.11 / 2.21 |
| unro12t_decap_x4_fl | none | none | 4.96 / 2.96 / 5.11 / 2.21 |
| unro12t_decap_x8 | none | none | 9.38 / 6.40 / 10.01 / 3.97 |
| unro12t_decap_x8_fl | none | none | 9.42 / 6.40 / 10.01 / 3.97 |
| unro12t_tap | none | none | 0.48 / 0.00 / 1.06 / 0.88 |
| unro12t_vdly_fast | none | none | 4.67 / 1.36 / 2.88 / 1.77 |
| unro12t_vdly_fast_fl | none | none | 4.73 / 1.36 / 2.88 / 1.77 |
| unro12t_vdly_slow | none | none | 3.56 / 1.65 / 4.34 / 3.09 |
| unro12t_vdly_slow_fl | none | none | 3.60 / 1.65 / 4.34 / 3.09 |
| unro12t_nand2_x1 | none | none | 5.98 / 3.09 / 4.49 / 4.43 |
| unro12t_nand2_x1_fl | none | none | 5.98 / 3.09 / 4.49 / 4.43 |
| unro12t_dly_x1 | none | none | 3.94 / 2.22 / 4.07 / 2.21 |
| unro12t_dly_x1_fl | none | none | 4.02 / 2.22 / 4.07 / 2.21 |
| unro12t_dly_x2 | none | none | 6.10 / 4.25 / 7.03 / 4.06 |
| unro12t_dly_x2_fl | none | none | 6.13 / 4.25 / 7.03 / 4.06 |
| unro12t_csdly_x1 | none | none | 20.13 / 9.31 / 15.98 / 21.81 |
| unro12t_csdly_x1_fl | none | none | 20.60 / 9.31 / 15.98 / 21.81 |
| unro12t_dco_x1 | none | none | 10.82 / 5.61 / 10.62 / 12.71 |
| unro12t_dco_x1_fl | none | none | 11.10 / 5.61 / 10.62 / 12.71 |
| unro12t_mux2_x1 | none | none | 8.04 / 4.31 / 7.01 / 6.00 |
| unro12t_mux2_x1_fl | none | none | 8.06 / 4.31 / 7.01 / 6.00 |
| unro12t_tdcff_x1 | none | none | 17.71 / 10.26 / 17.59 / 24.13 |
| unro12t_tdcff_x1_fl | none | none | 18.16 / 10.26 / 17.59 / 24.13 |
| unro12t_rlat_x1 | none | none | 12.66 / 6.66 / 12.46 / 15.96 |
| unro12t_rlat_x1_fl | none | none | 12.80 / 6.66 / 12.46 / 15.96 |
| unro12t_diode | none | none | 1.55 / 0.59 / 2.39 / 1.97 |
| unro12t_diode_fl | none | none | 1.54 / 0.59 / 2.39 / 1.97 |

Invariants broken: 0.

LEF problems (a shape missing or off its drawn, labelled shape; an antenna area; a pin without a via landing for the router): 0.
