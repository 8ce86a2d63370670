# Source-side diffusion flare

Method: Jeong et al., IEICE Electron. Express 8(21), 2011 (../shared/references): the source diffusion beside the gate is widened at both width ends. unro draws it only on diffusion contacted to the rail of its type (found from the layout's connectivity), poly.4 from the gate edge, as far as the gate's endcap (poly.8) where the rules leave room.

**What the models can see.** The SKY130 models take W from the gate edge, so ngspice sees a flare only as a larger source area and perimeter (AS/PS) in the extracted netlist. The extracted delays below therefore move only through junction capacitance. The estimator's Ion/Ioff shifts (slicing, edge-weighted width, fitted on the kit's own Id-W sweeps; see reports/estimator_fit.md) are comparisons, never pass marks.

The paper claims under 4 % area for equal drive; here the flares fit inside the same cell outline, so the area change is 0 %.

| cell | area um2 plain -> fl | flares drawn / source ends | n AS um2 plain -> fl | p AS um2 plain -> fl | tpHL / tpLH change at mid load (extracted, tt) | leakage nW plain -> fl (Liberty, tt) | est. dIon n / p % | est. dIoff n / p % |
|---|---|---|---|---|---|---|---|---|
| unro12t_inv_x1_fl | 5.63 -> 5.63 (+0 %) | 2 / 4 | 0.183 -> 0.212 | 0.480 -> 0.498 | -0.000 % / -0.000 % | 0.3022884 -> 0.3022884 | +3.15 / +0.97 | +0.00 / +0.00 |
| unro12t_inv_x2_fl | 7.51 -> 7.51 (+0 %) | 5 / 8 | 0.366 -> 0.441 | 0.960 -> 0.996 | -0.000 % / +0.000 % | 0.6045742 -> 0.6045742 | +4.09 / +0.97 | +0.00 / +0.00 |
| unro12t_inv_x4_fl | 11.26 -> 11.26 (+0 %) | 8 / 12 | 0.555 -> 0.657 | 1.456 -> 1.505 | +0.000 % / +0.000 % | 1.209145 -> 1.209145 | +3.86 / +0.92 | +0.00 / +0.00 |
| unro12t_inv_x8_fl | 18.77 -> 18.77 (+0 %) | 14 / 20 | 0.933 -> 1.079 | 2.448 -> 2.522 | +0.000 % / +0.000 % | 2.418298 -> 2.418298 | +3.62 / +0.89 | +0.00 / +0.00 |
| unro12t_buf_x2_fl | 13.14 -> 13.14 (+0 %) | 7 / 12 | 0.549 -> 0.654 | 1.440 -> 1.494 | +0.000 % / +0.000 % | 0.9068625 -> 0.9068625 | +3.77 / +0.97 | +0.00 / +0.00 |
| unro12t_buf_x4_fl | 16.89 -> 16.89 (+0 %) | 10 / 16 | 0.738 -> 0.869 | 1.936 -> 2.003 | +0.000 % / +0.000 % | 1.511434 -> 1.511434 | +3.72 / +0.93 | +0.00 / +0.00 |
| unro12t_tiehi_fl | 5.63 -> 5.63 (+0 %) | 2 / 4 | 0.183 -> 0.212 | 0.480 -> 0.498 | - | 3.43476e-08 -> 2.498004e-08 | +3.15 / +0.97 | +0.00 / +0.00 |
| unro12t_tielo_fl | 5.63 -> 5.63 (+0 %) | 2 / 4 | 0.183 -> 0.212 | 0.480 -> 0.498 | - | 2.498004e-08 -> 3.747006e-08 | +3.15 / +0.97 | +0.00 / +0.00 |
| unro12t_decap_x4_fl | 11.26 -> 11.26 (+0 %) | 14 / 20 | 0.933 -> 1.100 | 2.448 -> 2.522 | - | 7.494012e-08 -> 1.498801e-07 | +4.38 / +0.92 | +0.00 / +0.00 |
| unro12t_decap_x8_fl | 18.77 -> 18.77 (+0 %) | 26 / 36 | 1.690 -> 1.941 | 4.432 -> 4.558 | - | 0 -> 0 | +3.72 / +0.89 | +0.00 / +0.00 |
| unro12t_vdly_fast_fl | 13.14 -> 13.14 (+0 %) | 7 / 12 | 0.549 -> 0.654 | 1.440 -> 1.494 | +0.000 % / +0.000 % | 0.9068625 -> 0.9068625 | +3.77 / +0.97 | +0.00 / +0.00 |
| unro12t_vdly_slow_fl | 11.26 -> 11.26 (+0 %) | 4 / 8 | 0.252 -> 0.310 | 0.660 -> 0.719 | -0.000 % / +0.000 % | 0.5270526 -> 0.5270526 | +4.84 / +2.24 | +0.00 / +0.00 |
| unro12t_nand2_x1_fl | 28.15 -> 28.15 (+0 %) | 4 / 8 | 0.159 -> 0.188 | 1.380 -> 1.445 | -0.000 % / -0.000 % | 0.3467669 -> 0.3467669 | +3.69 / +1.32 | +0.00 / +0.00 |
| unro12t_dly_x1_fl | 11.26 -> 11.26 (+0 %) | 2 / 4 | 0.171 -> 0.200 | 0.480 -> 0.498 | -0.000 % / -0.000 % | 0.07975091 -> 0.0797509 | +3.40 / +0.97 | +0.00 / +0.00 |
| unro12t_dly_x2_fl | 16.89 -> 16.89 (+0 %) | 5 / 8 | 0.342 -> 0.430 | 0.960 -> 0.996 | -0.000 % / -0.000 % | 0.1595001 -> 0.1595001 | +5.10 / +0.97 | +0.00 / +0.00 |
| unro12t_csdly_x1_fl | 52.55 -> 52.55 (+0 %) | 16 / 28 | 1.163 -> 1.427 | 13.536 -> 14.057 | -0.002 % / -0.000 % | 1.162151 -> 1.162152 | +5.21 / +1.04 | +0.00 / +0.00 |
| unro12t_dco_x1_fl | 33.78 -> 33.78 (+0 %) | 11 / 16 | 0.521 -> 0.621 | 3.039 -> 3.302 | -0.000 % / -0.000 % | 0.8042706 -> 0.8042706 | +5.27 / +2.24 | +0.00 / +0.00 |
| unro12t_mux2_x1_fl | 24.40 -> 24.40 (+0 %) | 4 / 8 | 0.659 -> 0.760 | 1.728 -> 1.790 | - | 0.975312 -> 0.9753124 | +3.16 / +0.97 | +0.00 / +0.00 |
| unro12t_tdcff_x1_fl | 54.43 -> 54.43 (+0 %) | 12 / 20 | 1.033 -> 1.276 | 3.212 -> 3.504 | - | 1.858738 -> 1.858738 | +5.40 / +2.35 | +0.00 / +0.00 |
| unro12t_rlat_x1_fl | 39.41 -> 39.41 (+0 %) | 7 / 14 | 0.903 -> 1.114 | 2.035 -> 2.217 | - | 1.187563 -> 1.187563 | +5.00 / +2.32 | +0.00 / +0.00 |
| unro12t_diode_fl | 7.51 -> 7.51 (+0 %) | 2 / 4 | 0.183 -> 0.212 | 0.480 -> 0.498 | - | 0.3005793 -> 0.3005793 | +3.15 / +0.97 | +0.00 / +0.00 |

## Flare geometry (per source width end, um)

| cell | type | end | height | target (poly.8) | offset from gate (poly.4) | limited by | count |
|---|---|---|---|---|---|---|---|
| unro12t_inv_x1_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_inv_x1_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_inv_x1_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_inv_x1_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_inv_x2_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 2 |
| unro12t_inv_x2_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_inv_x2_fl | n | top | 0.075 | 0.130 | 0.075 | diff/tap.9 | 1 |
| unro12t_inv_x2_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_inv_x2_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_inv_x4_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 3 |
| unro12t_inv_x4_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_inv_x4_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 1 |
| unro12t_inv_x4_fl | n | top | 0.075 | 0.130 | 0.075 | diff/tap.9 | 1 |
| unro12t_inv_x4_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 3 |
| unro12t_inv_x4_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 3 |
| unro12t_inv_x8_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 5 |
| unro12t_inv_x8_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_inv_x8_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 4 |
| unro12t_inv_x8_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 5 |
| unro12t_inv_x8_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 5 |
| unro12t_buf_x2_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 3 |
| unro12t_buf_x2_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 2 |
| unro12t_buf_x2_fl | n | top | 0.075 | 0.130 | 0.075 | diff/tap.9 | 1 |
| unro12t_buf_x2_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 3 |
| unro12t_buf_x2_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 3 |
| unro12t_buf_x4_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 4 |
| unro12t_buf_x4_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 2 |
| unro12t_buf_x4_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 1 |
| unro12t_buf_x4_fl | n | top | 0.075 | 0.130 | 0.075 | diff/tap.9 | 1 |
| unro12t_buf_x4_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 4 |
| unro12t_buf_x4_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 4 |
| unro12t_tiehi_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_tiehi_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_tiehi_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_tiehi_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_tielo_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_tielo_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_tielo_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_tielo_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_decap_x4_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 5 |
| unro12t_decap_x4_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_decap_x4_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 3 |
| unro12t_decap_x4_fl | n | top | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_decap_x4_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 5 |
| unro12t_decap_x4_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 5 |
| unro12t_decap_x8_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 9 |
| unro12t_decap_x8_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_decap_x8_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 8 |
| unro12t_decap_x8_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 9 |
| unro12t_decap_x8_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 9 |
| unro12t_vdly_fast_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 3 |
| unro12t_vdly_fast_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 2 |
| unro12t_vdly_fast_fl | n | top | 0.075 | 0.130 | 0.075 | diff/tap.9 | 1 |
| unro12t_vdly_fast_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 3 |
| unro12t_vdly_fast_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 3 |
| unro12t_vdly_slow_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 2 |
| unro12t_vdly_slow_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 2 |
| unro12t_vdly_slow_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_vdly_slow_fl | p | top | 0.130 | 0.130 | 0.075 | endcap | 2 |
| unro12t_nand2_x1_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_nand2_x1_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_nand2_x1_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 3 |
| unro12t_nand2_x1_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_nand2_x1_fl | p | top | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_dly_x1_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_dly_x1_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_dly_x1_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_dly_x1_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_dly_x2_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 2 |
| unro12t_dly_x2_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_dly_x2_fl | n | top | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_dly_x2_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_dly_x2_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_csdly_x1_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 6 |
| unro12t_csdly_x1_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 4 |
| unro12t_csdly_x1_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 2 |
| unro12t_csdly_x1_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 8 |
| unro12t_csdly_x1_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 8 |
| unro12t_dco_x1_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 4 |
| unro12t_dco_x1_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_dco_x1_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 3 |
| unro12t_dco_x1_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 4 |
| unro12t_dco_x1_fl | p | top | 0.130 | 0.130 | 0.075 | endcap | 4 |
| unro12t_mux2_x1_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 2 |
| unro12t_mux2_x1_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 2 |
| unro12t_mux2_x1_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_mux2_x1_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_tdcff_x1_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 5 |
| unro12t_tdcff_x1_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 3 |
| unro12t_tdcff_x1_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 2 |
| unro12t_tdcff_x1_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 5 |
| unro12t_tdcff_x1_fl | p | top | 0.130 | 0.130 | 0.075 | endcap | 5 |
| unro12t_rlat_x1_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 4 |
| unro12t_rlat_x1_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 4 |
| unro12t_rlat_x1_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 3 |
| unro12t_rlat_x1_fl | p | top | 0.130 | 0.130 | 0.075 | endcap | 3 |
| unro12t_diode_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_diode_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_diode_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_diode_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 1 |

## Extracted AS / PS of each rail-side terminal, plain -> flared

| cell | device | AS um2 | PS um |
|---|---|---|---|
| unro12t_inv_x1_fl | n0 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_inv_x1_fl | p1 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_inv_x2_fl | n0 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_inv_x2_fl | n1 | 0.1830 -> 0.2291 | 1.82 -> 2.23 |
| unro12t_inv_x2_fl | p2 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_inv_x2_fl | p3 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_inv_x4_fl | n0 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_inv_x4_fl | n1 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_inv_x4_fl | n2 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_inv_x4_fl | n3 | 0.1830 -> 0.2291 | 1.82 -> 2.23 |
| unro12t_inv_x4_fl | p4 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_inv_x4_fl | p5 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_inv_x4_fl | p6 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_inv_x4_fl | p7 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_inv_x8_fl | n0 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_inv_x8_fl | n1 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_inv_x8_fl | n2 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_inv_x8_fl | n3 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_inv_x8_fl | n4 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_inv_x8_fl | n5 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_inv_x8_fl | n6 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_inv_x8_fl | n7 | 0.1830 -> 0.2201 | 1.82 -> 2.15 |
| unro12t_inv_x8_fl | p8 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_inv_x8_fl | p9 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_inv_x8_fl | p10 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_inv_x8_fl | p11 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_inv_x8_fl | p12 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_inv_x8_fl | p13 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_inv_x8_fl | p14 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_inv_x8_fl | p15 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_buf_x2_fl | n0 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_buf_x2_fl | n1 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_buf_x2_fl | n2 | 0.1830 -> 0.2291 | 1.82 -> 2.23 |
| unro12t_buf_x2_fl | p3 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_buf_x2_fl | p4 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_buf_x2_fl | p5 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_buf_x4_fl | n0 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_buf_x4_fl | n1 | 0.0945 -> 0.1077 | 0.92 -> 1.08 |
| unro12t_buf_x4_fl | n2 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_buf_x4_fl | n3 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_buf_x4_fl | n4 | 0.1830 -> 0.2291 | 1.82 -> 2.23 |
| unro12t_buf_x4_fl | p5 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_buf_x4_fl | p6 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_buf_x4_fl | p7 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_buf_x4_fl | p8 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_buf_x4_fl | p9 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_tiehi_fl | n0 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_tiehi_fl | p1 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_tielo_fl | n0 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_tielo_fl | p1 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_decap_x4_fl | n0 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | n1 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | n2 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | n3 | 0.9333 -> 1.1002 | 9.16 -> 10.93 |
| unro12t_decap_x4_fl | p4 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | p5 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | p6 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | p7 | 2.4480 -> 2.5224 | 19.06 -> 19.86 |
| unro12t_decap_x8_fl | n0 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n1 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n2 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n3 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n4 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n5 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n6 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n7 | 1.6897 -> 1.9409 | 16.52 -> 19.42 |
| unro12t_decap_x8_fl | p8 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p9 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p10 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p11 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p12 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p13 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p14 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p15 | 4.4320 -> 4.5576 | 34.34 -> 35.78 |
| unro12t_vdly_fast_fl | n0 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_vdly_fast_fl | n1 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_vdly_fast_fl | n2 | 0.1830 -> 0.2291 | 1.82 -> 2.23 |
| unro12t_vdly_fast_fl | p3 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_vdly_fast_fl | p4 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_vdly_fast_fl | p5 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_vdly_slow_fl | n0 | 0.1260 -> 0.1552 | 1.44 -> 1.70 |
| unro12t_vdly_slow_fl | n1 | 0.1260 -> 0.1552 | 1.44 -> 1.70 |
| unro12t_vdly_slow_fl | p2 | 0.3300 -> 0.3593 | 2.80 -> 3.06 |
| unro12t_vdly_slow_fl | p3 | 0.3300 -> 0.3593 | 2.80 -> 3.06 |
| unro12t_nand2_x1_fl | n0 | 0.1590 -> 0.1883 | 1.66 -> 1.92 |
| unro12t_nand2_x1_fl | p1 | 0.4200 -> 0.4492 | 3.40 -> 3.66 |
| unro12t_nand2_x1_fl | p2 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_nand2_x1_fl | p3 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_dly_x1_fl | n0 | 0.1710 -> 0.2003 | 1.74 -> 2.00 |
| unro12t_dly_x1_fl | p1 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_dly_x2_fl | n0 | 0.1710 -> 0.2003 | 1.74 -> 2.00 |
| unro12t_dly_x2_fl | n1 | 0.1710 -> 0.2295 | 1.74 -> 2.26 |
| unro12t_dly_x2_fl | p2 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_dly_x2_fl | p3 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_csdly_x1_fl | n0 | 0.0651 -> 0.0755 | 0.73 -> 0.86 |
| unro12t_csdly_x1_fl | n1 | 0.0651 -> 0.0755 | 0.73 -> 0.86 |
| unro12t_csdly_x1_fl | n2 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_csdly_x1_fl | n3 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_csdly_x1_fl | n4 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_csdly_x1_fl | n5 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_csdly_x1_fl | n6 | 0.1260 -> 0.1552 | 1.44 -> 1.70 |
| unro12t_csdly_x1_fl | n7 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_csdly_x1_fl | n8 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_csdly_x1_fl | n9 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_csdly_x1_fl | n10 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_csdly_x1_fl | p11 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_csdly_x1_fl | p12 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_csdly_x1_fl | p13 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_csdly_x1_fl | p14 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_csdly_x1_fl | p15 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_csdly_x1_fl | p16 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_csdly_x1_fl | p17 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_csdly_x1_fl | p18 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_csdly_x1_fl | p19 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_csdly_x1_fl | p20 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_csdly_x1_fl | p21 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_csdly_x1_fl | p22 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_csdly_x1_fl | p23 | 7.6320 -> 7.9236 | 35.14 -> 36.42 |
| unro12t_dco_x1_fl | n0 | 0.0651 -> 0.0755 | 0.73 -> 0.86 |
| unro12t_dco_x1_fl | n1 | 0.0651 -> 0.0755 | 0.73 -> 0.86 |
| unro12t_dco_x1_fl | n2 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_dco_x1_fl | n3 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_dco_x1_fl | n4 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_dco_x1_fl | n5 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_dco_x1_fl | n6 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_dco_x1_fl | n7 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_dco_x1_fl | p8 | 0.1798 -> 0.1902 | 1.47 -> 1.60 |
| unro12t_dco_x1_fl | p9 | 0.1798 -> 0.1902 | 1.47 -> 1.60 |
| unro12t_dco_x1_fl | p10 | 0.4466 -> 0.4869 | 1.93 -> 2.06 |
| unro12t_dco_x1_fl | p11 | 0.4466 -> 0.4869 | 1.93 -> 2.06 |
| unro12t_dco_x1_fl | p12 | 0.4466 -> 0.4869 | 1.93 -> 2.06 |
| unro12t_dco_x1_fl | p13 | 0.4466 -> 0.4869 | 1.93 -> 2.06 |
| unro12t_dco_x1_fl | p14 | 0.4466 -> 0.4869 | 1.93 -> 2.06 |
| unro12t_dco_x1_fl | p15 | 0.4466 -> 0.4869 | 1.93 -> 2.06 |
| unro12t_mux2_x1_fl | n0 | 0.0945 -> 0.1050 | 0.92 -> 1.05 |
| unro12t_mux2_x1_fl | n1 | 0.0945 -> 0.1050 | 0.92 -> 1.05 |
| unro12t_mux2_x1_fl | n2 | 0.2349 -> 0.2752 | 1.38 -> 1.51 |
| unro12t_mux2_x1_fl | n3 | 0.2349 -> 0.2752 | 1.38 -> 1.51 |
| unro12t_mux2_x1_fl | p4 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_mux2_x1_fl | p5 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_mux2_x1_fl | p6 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_mux2_x1_fl | p7 | 0.6160 -> 0.6408 | 2.37 -> 2.45 |
| unro12t_tdcff_x1_fl | n0 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_tdcff_x1_fl | n1 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_tdcff_x1_fl | n2 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_tdcff_x1_fl | n3 | 0.0651 -> 0.0783 | 0.73 -> 0.90 |
| unro12t_tdcff_x1_fl | n4 | 0.1260 -> 0.1552 | 1.44 -> 1.70 |
| unro12t_tdcff_x1_fl | n5 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_tdcff_x1_fl | n6 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_tdcff_x1_fl | n7 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_tdcff_x1_fl | n8 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_tdcff_x1_fl | p9 | 0.1705 -> 0.1809 | 1.41 -> 1.54 |
| unro12t_tdcff_x1_fl | p10 | 0.1705 -> 0.1809 | 1.41 -> 1.54 |
| unro12t_tdcff_x1_fl | p11 | 0.3300 -> 0.3593 | 2.80 -> 3.06 |
| unro12t_tdcff_x1_fl | p12 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_tdcff_x1_fl | p13 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_tdcff_x1_fl | p14 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_tdcff_x1_fl | p15 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_tdcff_x1_fl | p16 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_tdcff_x1_fl | p17 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_rlat_x1_fl | n0 | 0.0651 -> 0.0755 | 0.73 -> 0.86 |
| unro12t_rlat_x1_fl | n1 | 0.0651 -> 0.0755 | 0.73 -> 0.86 |
| unro12t_rlat_x1_fl | n2 | 0.1260 -> 0.1552 | 1.44 -> 1.70 |
| unro12t_rlat_x1_fl | n3 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_rlat_x1_fl | n4 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_rlat_x1_fl | n5 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_rlat_x1_fl | n6 | 0.1617 -> 0.2020 | 1.19 -> 1.32 |
| unro12t_rlat_x1_fl | p7 | 0.1705 -> 0.1809 | 1.41 -> 1.54 |
| unro12t_rlat_x1_fl | p8 | 0.1705 -> 0.1809 | 1.41 -> 1.54 |
| unro12t_rlat_x1_fl | p9 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_rlat_x1_fl | p10 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_rlat_x1_fl | p11 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_rlat_x1_fl | p12 | 0.4235 -> 0.4638 | 1.87 -> 2.00 |
| unro12t_diode_fl | n0 | 0.1830 -> 0.2122 | 1.82 -> 2.08 |
| unro12t_diode_fl | p1 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
