# unro12t cells

Built by `make`; checked by `python -m unro check` (the same checks the tests run).
DRC counts are *between taps / in the 3x2 abutment array*: Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid). Devices: type count x W/L um (gate net).
Kit area is the `sky130_fd_sc_hd` cell of the same function (9-track, 2.72 um rows): a comparison, not a target; our rows are 12 tracks (4.08 um) for wide, balanced devices.

| cell | width um | area um2 | devices | Magic DRC | KLayout DRC | LVS | build s | check s | kit cell | kit area um2 | area ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| unro12t_inv_x1 | 1.38 | 5.63 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.8 | 229.9 | inv_1 | 3.75 | 1.50 |
| unro12t_inv_x1_fl | 1.38 | 5.63 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.8 | 230.7 | inv_1 | 3.75 | 1.50 |
| unro12t_inv_x2 | 1.38 | 5.63 | N 2x0.61/0.15 (A), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.8 | 229.8 | inv_2 | 3.75 | 1.50 |
| unro12t_inv_x2_fl | 1.38 | 5.63 | N 2x0.61/0.15 (A), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.8 | 229.9 | inv_2 | 3.75 | 1.50 |
| unro12t_inv_x4 | 2.30 | 9.38 | N 4x0.61/0.15 (A), P 4x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.8 | 237.7 | inv_4 | 6.26 | 1.50 |
| unro12t_inv_x4_fl | 2.30 | 9.38 | N 4x0.61/0.15 (A), P 4x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.8 | 232.4 | inv_4 | 6.26 | 1.50 |
| unro12t_inv_x8 | 4.14 | 16.89 | N 8x0.61/0.15 (A), P 8x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.8 | 246.3 | inv_8 | 11.26 | 1.50 |
| unro12t_inv_x8_fl | 4.14 | 16.89 | N 8x0.61/0.15 (A), P 8x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.8 | 250.1 | inv_8 | 11.26 | 1.50 |
| unro12t_buf_x2 | 1.84 | 7.51 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 264.3 | buf_2 | 5.00 | 1.50 |
| unro12t_buf_x2_fl | 1.84 | 7.51 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 263.1 | buf_2 | 5.00 | 1.50 |
| unro12t_buf_x4 | 2.76 | 11.26 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 4x0.61/0.15 (n1), P 4x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 267.5 | buf_4 | 7.51 | 1.50 |
| unro12t_buf_x4_fl | 2.76 | 11.26 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 4x0.61/0.15 (n1), P 4x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 265.3 | buf_4 | 7.51 | 1.50 |
| unro12t_tiehi | 1.38 | 5.63 | N 1x0.61/0.15 (lo), P 1x1.6/0.15 (lo) | 0 / 0 | 0 / 0 | match | 0.6 | 189.2 | conb_1 | 3.75 | 1.50 |
| unro12t_tiehi_fl | 1.38 | 5.63 | N 1x0.61/0.15 (lo), P 1x1.6/0.15 (lo) | 0 / 0 | 0 / 0 | match | 0.5 | 187.4 | conb_1 | 3.75 | 1.50 |
| unro12t_tielo | 1.38 | 5.63 | N 1x0.61/0.15 (hi), P 1x1.6/0.15 (hi) | 0 / 0 | 0 / 0 | match | 0.6 | 185.2 | conb_1 | 3.75 | 1.50 |
| unro12t_tielo_fl | 1.38 | 5.63 | N 1x0.61/0.15 (hi), P 1x1.6/0.15 (hi) | 0 / 0 | 0 / 0 | match | 0.5 | 186.2 | conb_1 | 3.75 | 1.50 |
| unro12t_fill_x1 | 0.46 | 1.88 | - | 0 / 0 | 0 / 0 | - | 0.5 | 122.7 | fill_1 | 1.25 | 1.50 |
| unro12t_decap_x4 | 2.30 | 9.38 | N 4x0.61/0.15 (VPWR), P 4x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.5 | 128.3 | decap_4 | 5.00 | 1.87 |
| unro12t_decap_x4_fl | 2.30 | 9.38 | N 4x0.61/0.15 (VPWR), P 4x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.6 | 126.9 | decap_4 | 5.00 | 1.87 |
| unro12t_decap_x8 | 4.14 | 16.89 | N 8x0.61/0.15 (VPWR), P 8x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.6 | 130.7 | decap_8 | 10.01 | 1.69 |
| unro12t_decap_x8_fl | 4.14 | 16.89 | N 8x0.61/0.15 (VPWR), P 8x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.5 | 124.9 | decap_8 | 10.01 | 1.69 |
| unro12t_tap | 0.92 | 3.75 | - | 0 / 0 | 0 / 0 | - | 0.5 | 109.1 | tapvpwrvgnd_1 | 1.25 | 3.00 |
| unro12t_vdly_fast | 1.84 | 7.51 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 189.6 | buf_2 | 5.00 | 1.50 |
| unro12t_vdly_fast_fl | 1.84 | 7.51 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.6 | 188.0 | buf_2 | 5.00 | 1.50 |
| unro12t_vdly_slow | 1.84 | 7.51 | N 1x0.42/0.15 (A), P 1x1.1/0.15 (A), N 1x0.42/0.15 (n1), P 1x1.1/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.4 | 193.6 | dlygate4sd1_1 | 8.76 | 0.86 |
| unro12t_vdly_slow_fl | 1.84 | 7.51 | N 1x0.42/0.15 (A), P 1x1.1/0.15 (A), N 1x0.42/0.15 (n1), P 1x1.1/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 192.1 | dlygate4sd1_1 | 8.76 | 0.86 |
| unro12t_nand2_x1 | 6.90 | 28.15 | N 1x0.53/0.15 (B), N 1x0.53/0.15 (A), P 1x1/0.15 (A), P 2x1.6/0.15 (VGND), P 2x0.9/0.15 (B), P 1x1.4/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 1.1 | 191.5 | nand2_1 | 3.75 | 7.50 |
| unro12t_nand2_x1_fl | 6.90 | 28.15 | N 1x0.53/0.15 (B), N 1x0.53/0.15 (A), P 1x1/0.15 (A), P 2x1.6/0.15 (VGND), P 2x0.9/0.15 (B), P 1x1.4/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 1.2 | 190.9 | nand2_1 | 3.75 | 7.50 |
| unro12t_dly_x1 | 2.30 | 9.38 | N 1x0.57/0.15 (EN), N 1x0.57/0.15 (A), P 1x1.6/0.15 (ENB), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.5 | 180.6 | einvp_1 | 6.26 | 1.50 |
| unro12t_dly_x1_fl | 2.30 | 9.38 | N 1x0.57/0.15 (EN), N 1x0.57/0.15 (A), P 1x1.6/0.15 (ENB), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.6 | 178.4 | einvp_1 | 6.26 | 1.50 |
| unro12t_dly_x2 | 4.14 | 16.89 | N 2x0.57/0.15 (EN), N 2x0.57/0.15 (A), P 2x1.6/0.15 (ENB), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 175.4 | einvp_2 | 8.76 | 1.93 |
| unro12t_dly_x2_fl | 4.14 | 16.89 | N 2x0.57/0.15 (EN), N 2x0.57/0.15 (A), P 2x1.6/0.15 (ENB), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 181.4 | einvp_2 | 8.76 | 1.93 |
| unro12t_csdly_x1 | 12.88 | 52.55 | N 2x0.42/0.15 (S0), P 1x1.6/0.15 (S0), N 3x0.42/0.15 (S1), P 1x1.6/0.15 (S1), N 5x0.42/0.15 (S2), P 1x1.6/0.15 (S2), N 1x0.42/0.15 (A), P 1x1/0.15 (A), N 1x0.42/0.15 (VPWR), P 1x1.6/0.15 (VGND), P 1x1.6/0.15 (s0b), P 2x1.6/0.15 (s1b), P 4x1.6/0.15 (s2b), P 2x1.6/0.15 (ns) | 0 / 0 | 0 / 0 | match | 2.4 | 215.8 | einvp_1 | 6.26 | 8.40 |
| unro12t_csdly_x1_fl | 12.88 | 52.55 | N 2x0.42/0.15 (S0), P 1x1.6/0.15 (S0), N 3x0.42/0.15 (S1), P 1x1.6/0.15 (S1), N 5x0.42/0.15 (S2), P 1x1.6/0.15 (S2), N 1x0.42/0.15 (A), P 1x1/0.15 (A), N 1x0.42/0.15 (VPWR), P 1x1.6/0.15 (VGND), P 1x1.6/0.15 (s0b), P 2x1.6/0.15 (s1b), P 4x1.6/0.15 (s2b), P 2x1.6/0.15 (ns) | 0 / 0 | 0 / 0 | match | 2.6 | 218.5 | einvp_1 | 6.26 | 8.40 |
| unro12t_dco_x1 | 8.28 | 33.78 | N 2x0.42/0.15 (FE), P 1x1.16/0.15 (FE), N 4x0.42/0.15 (CE), P 1x1.16/0.15 (CE), N 1x0.42/0.15 (A), P 1x1.12/0.15 (A), N 2x0.42/0.15 (VPWR), P 2x1.16/0.15 (VGND), P 1x1.16/0.15 (feb), P 3x1.16/0.15 (ceb) | 0 / 0 | 0 / 0 | match | 2.1 | 212.5 | einvp_1 | 6.26 | 5.40 |
| unro12t_dco_x1_fl | 8.28 | 33.78 | N 2x0.42/0.15 (FE), P 1x1.16/0.15 (FE), N 4x0.42/0.15 (CE), P 1x1.16/0.15 (CE), N 1x0.42/0.15 (A), P 1x1.12/0.15 (A), N 2x0.42/0.15 (VPWR), P 2x1.16/0.15 (VGND), P 1x1.16/0.15 (feb), P 3x1.16/0.15 (ceb) | 0 / 0 | 0 / 0 | match | 2.2 | 213.5 | einvp_1 | 6.26 | 5.40 |
| unro12t_mux2_x1 | 5.98 | 24.40 | N 2x0.61/0.15 (S), P 2x1.6/0.15 (S), N 1x0.61/0.15 (sb), N 1x0.61/0.15 (A0), P 1x1.6/0.15 (A0), N 1x0.61/0.15 (A1), P 1x1.6/0.15 (sb), P 1x1.6/0.15 (A1), N 1x0.61/0.15 (m), P 1x1.6/0.15 (m) | 0 / 0 | 0 / 0 | match | 0.9 | 142.1 | mux2_1 | 11.26 | 2.17 |
| unro12t_mux2_x1_fl | 5.98 | 24.40 | N 2x0.61/0.15 (S), P 2x1.6/0.15 (S), N 1x0.61/0.15 (sb), N 1x0.61/0.15 (A0), P 1x1.6/0.15 (A0), N 1x0.61/0.15 (A1), P 1x1.6/0.15 (sb), P 1x1.6/0.15 (A1), N 1x0.61/0.15 (m), P 1x1.6/0.15 (m) | 0 / 0 | 0 / 0 | match | 0.9 | 142.2 | mux2_1 | 11.26 | 2.17 |
| unro12t_tdcff_x1 | 13.34 | 54.43 | N 1x0.42/0.15 (CLK), P 1x1.1/0.15 (CLK), N 3x0.42/0.15 (ckb), P 3x1.1/0.15 (ckb), N 1x0.42/0.15 (D), P 2x1.1/0.15 (ck), P 1x1.1/0.15 (D), N 1x0.42/0.15 (m1), P 1x1.1/0.15 (m1), N 2x0.42/0.15 (ck), N 2x0.42/0.15 (m2), P 2x1.1/0.15 (m2), N 2x0.42/0.15 (s1), P 2x1.1/0.15 (s1), N 1x0.42/0.15 (sq), P 1x1.1/0.15 (sq) | 0 / 0 | 0 / 0 | match | 25.0 | 123.2 | dfxtp_1 | 20.02 | 2.72 |
| unro12t_tdcff_x1_fl | 13.34 | 54.43 | N 1x0.42/0.15 (CLK), P 1x1.1/0.15 (CLK), N 3x0.42/0.15 (ckb), P 3x1.1/0.15 (ckb), N 1x0.42/0.15 (D), P 2x1.1/0.15 (ck), P 1x1.1/0.15 (D), N 1x0.42/0.15 (m1), P 1x1.1/0.15 (m1), N 2x0.42/0.15 (ck), N 2x0.42/0.15 (m2), P 2x1.1/0.15 (m2), N 2x0.42/0.15 (s1), P 2x1.1/0.15 (s1), N 1x0.42/0.15 (sq), P 1x1.1/0.15 (sq) | 0 / 0 | 0 / 0 | match | 25.2 | 119.0 | dfxtp_1 | 20.02 | 2.72 |
| unro12t_rlat_x1 | 9.66 | 39.41 | N 2x0.42/0.15 (G), P 2x1.1/0.15 (G), N 1x0.42/0.15 (D), P 1x1.1/0.15 (gb), P 1x1.1/0.15 (D), N 1x0.42/0.15 (m), N 1x0.42/0.15 (R), P 1x1.1/0.15 (R), P 1x1.1/0.15 (m), N 1x0.42/0.15 (gb), N 2x0.42/0.15 (qi), P 2x1.1/0.15 (qi), N 1x0.42/0.15 (qb), P 1x1.1/0.15 (qb) | 0 / 0 | 0 / 0 | match | 4.1 | 74.9 | dlrtp_1 | 16.27 | 2.42 |
| unro12t_rlat_x1_fl | 9.66 | 39.41 | N 2x0.42/0.15 (G), P 2x1.1/0.15 (G), N 1x0.42/0.15 (D), P 1x1.1/0.15 (gb), P 1x1.1/0.15 (D), N 1x0.42/0.15 (m), N 1x0.42/0.15 (R), P 1x1.1/0.15 (R), P 1x1.1/0.15 (m), N 1x0.42/0.15 (gb), N 2x0.42/0.15 (qi), P 2x1.1/0.15 (qi), N 1x0.42/0.15 (qb), P 1x1.1/0.15 (qb) | 0 / 0 | 0 / 0 | match | 3.6 | 64.3 | dlrtp_1 | 16.27 | 2.42 |
| unro12t_diode | 1.38 | 5.63 | N 1x0.61/0.15 (VGND), P 1x1.6/0.15 (VPWR) | 0 / 0 | 0 / 0 | match | 0.6 | 50.5 | diode_2 | 2.50 | 2.25 |
| unro12t_diode_fl | 1.38 | 5.63 | N 1x0.61/0.15 (VGND), P 1x1.6/0.15 (VPWR) | 0 / 0 | 0 / 0 | match | 0.5 | 42.5 | diode_2 | 2.50 | 2.25 |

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
| unro12t_nand2_x1 | 2..32 | 63.3 .. 281.1 | 63.5 .. 272.4 | 0.997..1.032 | yes |
| unro12t_nand2_x1_fl | 2..32 | 63.3 .. 281.1 | 63.5 .. 272.4 | 0.997..1.032 | yes |
| unro12t_dly_x1 | 2..32 | 50.5 .. 265.2 | 51.6 .. 246.1 | 0.980..1.077 | yes |
| unro12t_dly_x1_fl | 2..32 | 50.5 .. 265.2 | 51.6 .. 246.1 | 0.980..1.077 | yes |
| unro12t_dly_x2 | 4..64 | 46.0 .. 260.7 | 47.1 .. 242.1 | 0.978..1.077 | yes |
| unro12t_dly_x2_fl | 4..64 | 46.0 .. 260.7 | 47.1 .. 242.1 | 0.978..1.077 | yes |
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
| unro12t_nand2_x1 | none | none | 6.44 / 3.03 / 7.08 / 8.53 |
| unro12t_nand2_x1_fl | none | none | 6.47 / 3.03 / 7.08 / 8.53 |
| unro12t_dly_x1 | none | none | 3.94 / 2.22 / 4.07 / 2.21 |
| unro12t_dly_x1_fl | none | none | 4.02 / 2.22 / 4.07 / 2.21 |
| unro12t_dly_x2 | none | none | 7.01 / 3.64 / 6.05 / 5.36 |
| unro12t_dly_x2_fl | none | none | 7.09 / 3.64 / 6.05 / 5.36 |
| unro12t_csdly_x1 | none | none | 20.13 / 9.31 / 15.98 / 21.81 |
| unro12t_csdly_x1_fl | none | none | 20.60 / 9.31 / 15.98 / 21.81 |
| unro12t_dco_x1 | none | none | 10.82 / 5.61 / 10.62 / 12.71 |
| unro12t_dco_x1_fl | none | none | 11.10 / 5.61 / 10.62 / 12.71 |
| unro12t_mux2_x1 | none | none | 11.48 / 5.73 / 8.81 / 7.62 |
| unro12t_mux2_x1_fl | none | none | 11.56 / 5.73 / 8.81 / 7.62 |
| unro12t_tdcff_x1 | none | none | 17.71 / 10.26 / 17.59 / 24.13 |
| unro12t_tdcff_x1_fl | none | none | 18.16 / 10.26 / 17.59 / 24.13 |
| unro12t_rlat_x1 | none | none | 12.66 / 6.66 / 12.46 / 15.96 |
| unro12t_rlat_x1_fl | none | none | 12.80 / 6.66 / 12.46 / 15.96 |
| unro12t_diode | none | none | 1.89 / 0.64 / 2.21 / 1.32 |
| unro12t_diode_fl | none | none | 1.92 / 0.64 / 2.21 / 1.32 |

Invariants broken: 0.

LEF PORT rectangles off their drawn, labelled shapes: 0.
