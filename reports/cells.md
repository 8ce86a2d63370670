# unro12t cells

Built by `make`; checked by `python -m unro check` (the same checks the tests run).
DRC counts are *between taps / in the 3x2 abutment array*: Magic `drc(full)` and the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid). Devices: type count x W/L um (gate net).
Kit area is the `sky130_fd_sc_hd` cell of the same function (9-track, 2.72 um rows): a comparison, not a target; our rows are 12 tracks (4.08 um) for wide, balanced devices.

| cell | width um | area um2 | devices | Magic DRC | KLayout DRC | LVS | build s | check s | kit cell | kit area um2 | area ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| unro12t_inv_x1 | 1.38 | 5.63 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 19.0 | inv_1 | 3.75 | 1.50 |
| unro12t_inv_x1_fl | 1.38 | 5.63 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 19.0 | inv_1 | 3.75 | 1.50 |
| unro12t_inv_x2 | 1.84 | 7.51 | N 2x0.61/0.15 (A), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 19.2 | inv_2 | 3.75 | 2.00 |
| unro12t_inv_x2_fl | 1.84 | 7.51 | N 2x0.61/0.15 (A), P 2x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 19.2 | inv_2 | 3.75 | 2.00 |
| unro12t_inv_x4 | 2.76 | 11.26 | N 4x0.61/0.15 (A), P 4x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 19.4 | inv_4 | 6.26 | 1.80 |
| unro12t_inv_x4_fl | 2.76 | 11.26 | N 4x0.61/0.15 (A), P 4x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 19.6 | inv_4 | 6.26 | 1.80 |
| unro12t_inv_x8 | 4.60 | 18.77 | N 8x0.61/0.15 (A), P 8x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 20.3 | inv_8 | 11.26 | 1.67 |
| unro12t_inv_x8_fl | 4.60 | 18.77 | N 8x0.61/0.15 (A), P 8x1.6/0.15 (A) | 0 / 0 | 0 / 0 | match | 0.7 | 20.2 | inv_8 | 11.26 | 1.67 |
| unro12t_buf_x2 | 3.22 | 13.14 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 19.7 | buf_2 | 5.00 | 2.62 |
| unro12t_buf_x2_fl | 3.22 | 13.14 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 19.7 | buf_2 | 5.00 | 2.62 |
| unro12t_buf_x4 | 4.14 | 16.89 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 4x0.61/0.15 (n1), P 4x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 20.0 | buf_4 | 7.51 | 2.25 |
| unro12t_buf_x4_fl | 4.14 | 16.89 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 4x0.61/0.15 (n1), P 4x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 19.9 | buf_4 | 7.51 | 2.25 |
| unro12t_tiehi | 1.38 | 5.63 | N 1x0.61/0.15 (lo), P 1x1.6/0.15 (lo) | 0 / 0 | 0 / 0 | match | 0.5 | 13.0 | conb_1 | 3.75 | 1.50 |
| unro12t_tiehi_fl | 1.38 | 5.63 | N 1x0.61/0.15 (lo), P 1x1.6/0.15 (lo) | 0 / 0 | 0 / 0 | match | 0.5 | 13.2 | conb_1 | 3.75 | 1.50 |
| unro12t_tielo | 1.38 | 5.63 | N 1x0.61/0.15 (hi), P 1x1.6/0.15 (hi) | 0 / 0 | 0 / 0 | match | 0.5 | 13.4 | conb_1 | 3.75 | 1.50 |
| unro12t_tielo_fl | 1.38 | 5.63 | N 1x0.61/0.15 (hi), P 1x1.6/0.15 (hi) | 0 / 0 | 0 / 0 | match | 0.5 | 13.3 | conb_1 | 3.75 | 1.50 |
| unro12t_fill_x1 | 0.46 | 1.88 | - | 0 / 0 | 0 / 0 | - | 0.5 | 12.2 | fill_1 | 1.25 | 1.50 |
| unro12t_decap_x4 | 2.76 | 11.26 | N 4x0.61/0.15 (VPWR), P 4x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.5 | 13.1 | decap_4 | 5.00 | 2.25 |
| unro12t_decap_x4_fl | 2.76 | 11.26 | N 4x0.61/0.15 (VPWR), P 4x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.5 | 13.0 | decap_4 | 5.00 | 2.25 |
| unro12t_decap_x8 | 4.60 | 18.77 | N 8x0.61/0.15 (VPWR), P 8x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.5 | 13.1 | decap_8 | 10.01 | 1.87 |
| unro12t_decap_x8_fl | 4.60 | 18.77 | N 8x0.61/0.15 (VPWR), P 8x1.6/0.15 (VGND) | 0 / 0 | 0 / 0 | match | 0.5 | 12.2 | decap_8 | 10.01 | 1.87 |
| unro12t_tap | 0.92 | 3.75 | - | 0 / 0 | 0 / 0 | - | 0.5 | 11.4 | tapvpwrvgnd_1 | 1.25 | 3.00 |
| unro12t_vdly_fast | 3.22 | 13.14 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 17.8 | buf_2 | 5.00 | 2.62 |
| unro12t_vdly_fast_fl | 3.22 | 13.14 | N 1x0.61/0.15 (A), P 1x1.6/0.15 (A), N 2x0.61/0.15 (n1), P 2x1.6/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 17.8 | buf_2 | 5.00 | 2.62 |
| unro12t_vdly_slow | 2.76 | 11.26 | N 1x0.42/0.15 (A), P 1x1.1/0.15 (A), N 1x0.42/0.15 (n1), P 1x1.1/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 17.0 | dlygate4sd1_1 | 8.76 | 1.29 |
| unro12t_vdly_slow_fl | 2.76 | 11.26 | N 1x0.42/0.15 (A), P 1x1.1/0.15 (A), N 1x0.42/0.15 (n1), P 1x1.1/0.15 (n1) | 0 / 0 | 0 / 0 | match | 0.5 | 17.0 | dlygate4sd1_1 | 8.76 | 1.29 |

## Rise/fall balance (extracted netlist with parasitic C, tt 25 C 1.8 V, 53 ps input slew)

Rule: every inverting stage keeps tpLH/tpHL within 0.9..1.1 at every load of its range (2, 4, 8, 16, 32 fF per unit of drive). P/N sizing: one finger is nfet_01v8 W 0.61 + pfet_01v8 W 1.60 (Wp/Wn 2.62), from an ngspice sweep in which the plain-Vt pfet balanced at Wp/Wn 2.6-3.0. Buffers are listed for information (their ratio is not bound). The kit's inv_2 (hvt pfet) is at 1.70.

| cell | loads fF | tpLH ps (min load .. max) | tpHL ps (min load .. max) | tpLH/tpHL min..max | within bound |
|---|---|---|---|---|---|
| unro12t_inv_x1 | 2..32 | 36.1 .. 140.3 | 36.4 .. 143.1 | 0.981..0.992 | yes |
| unro12t_inv_x1_fl | 2..32 | 36.1 .. 140.3 | 36.4 .. 143.1 | 0.981..0.992 | yes |
| unro12t_inv_x2 | 4..64 | 33.5 .. 138.5 | 33.8 .. 141.1 | 0.982..0.994 | yes |
| unro12t_inv_x2_fl | 4..64 | 33.5 .. 138.5 | 33.8 .. 141.1 | 0.982..0.994 | yes |
| unro12t_inv_x4 | 8..128 | 33.5 .. 138.5 | 33.7 .. 141.1 | 0.982..0.994 | yes |
| unro12t_inv_x4_fl | 8..128 | 33.5 .. 138.5 | 33.7 .. 141.1 | 0.982..0.994 | yes |
| unro12t_inv_x8 | 16..256 | 33.5 .. 138.5 | 33.8 .. 141.1 | 0.982..0.994 | yes |
| unro12t_inv_x8_fl | 16..256 | 33.5 .. 138.5 | 33.8 .. 141.1 | 0.982..0.994 | yes |
| unro12t_buf_x2 | 4..64 | 77.4 .. 183.5 | 81.7 .. 191.9 | 0.943..0.956 | - |
| unro12t_buf_x2_fl | 4..64 | 77.4 .. 183.5 | 81.7 .. 191.9 | 0.943..0.956 | - |
| unro12t_buf_x4 | 8..128 | 103.0 .. 214.3 | 109.2 .. 225.6 | 0.941..0.950 | - |
| unro12t_buf_x4_fl | 8..128 | 103.0 .. 214.3 | 109.2 .. 225.6 | 0.941..0.950 | - |
| unro12t_vdly_fast | 2..32 | 72.5 .. 128.7 | 76.4 .. 135.9 | 0.943..0.949 | - |
| unro12t_vdly_fast_fl | 2..32 | 72.5 .. 128.7 | 76.4 .. 135.9 | 0.943..0.949 | - |
| unro12t_vdly_slow | 2..32 | 71.4 .. 222.7 | 75.7 .. 232.4 | 0.941..0.958 | - |
| unro12t_vdly_slow_fl | 2..32 | 71.4 .. 222.7 | 75.7 .. 232.4 | 0.941..0.958 | - |

## XOR against the kit (diff+tap, poly, li1, met1)

No unro cell may equal a kit cell. Candidates are every `sky130_fd_sc_hd` cell with the same outline; XOR area against the same-function kit cell is shown for scale.

| cell | kit cells with the same outline | equal to a kit cell | XOR um2 vs kit twin (diff+tap / poly / li1 / met1) |
|---|---|---|---|
| unro12t_inv_x1 | none | none | 2.22 / 0.55 / 1.56 / 1.32 |
| unro12t_inv_x1_fl | none | none | 2.27 / 0.55 / 1.56 / 1.32 |
| unro12t_inv_x2 | none | none | 3.73 / 1.76 / 3.41 / 1.77 |
| unro12t_inv_x2_fl | none | none | 3.84 / 1.76 / 3.41 / 1.77 |
| unro12t_inv_x4 | none | none | 6.43 / 3.43 / 5.20 / 2.65 |
| unro12t_inv_x4_fl | none | none | 6.57 / 3.43 / 5.20 / 2.65 |
| unro12t_inv_x8 | none | none | 11.82 / 6.23 / 8.86 / 4.42 |
| unro12t_inv_x8_fl | none | none | 12.01 / 6.23 / 8.86 / 4.42 |
| unro12t_buf_x2 | none | none | 5.94 / 2.90 / 4.72 / 3.09 |
| unro12t_buf_x2_fl | none | none | 6.10 / 2.90 / 4.72 / 3.09 |
| unro12t_buf_x4 | none | none | 8.81 / 4.50 / 6.75 / 3.97 |
| unro12t_buf_x4_fl | none | none | 9.00 / 4.50 / 6.75 / 3.97 |
| unro12t_tiehi | none | none | 1.66 / 2.79 / 2.44 / 1.32 |
| unro12t_tiehi_fl | none | none | 1.71 / 2.79 / 2.44 / 1.32 |
| unro12t_tielo | none | none | 1.66 / 2.79 / 2.43 / 1.32 |
| unro12t_tielo_fl | none | none | 1.71 / 2.79 / 2.43 / 1.32 |
| unro12t_fill_x1 | none | none | 0.00 / 0.00 / 0.16 / 0.44 |
| unro12t_decap_x4 | none | none | 5.34 / 3.50 / 5.76 / 2.65 |
| unro12t_decap_x4_fl | none | none | 5.44 / 3.50 / 5.76 / 2.65 |
| unro12t_decap_x8 | none | none | 9.90 / 6.96 / 10.67 / 4.42 |
| unro12t_decap_x8_fl | none | none | 9.97 / 6.96 / 10.67 / 4.42 |
| unro12t_tap | none | none | 0.48 / 0.00 / 1.06 / 0.88 |
| unro12t_vdly_fast | none | none | 5.94 / 2.90 / 4.72 / 3.09 |
| unro12t_vdly_fast_fl | none | none | 6.10 / 2.90 / 4.72 / 3.09 |
| unro12t_vdly_slow | none | none | 4.12 / 2.11 / 4.91 / 3.09 |
| unro12t_vdly_slow_fl | none | none | 4.24 / 2.11 / 4.91 / 3.09 |

Invariants broken: 0.
