# Source-side diffusion flare

Method: Jeong et al., IEICE Electron. Express 8(21), 2011 (../shared/references): the source diffusion beside the gate is widened at both width ends. unro draws it only on diffusion contacted to the rail of its type (found from the layout's connectivity), poly.4 from the gate edge, as far as the gate's endcap (poly.8) where the rules leave room.

**What the models can see.** The SKY130 models take W from the gate edge, so ngspice sees a flare only as a larger source area and perimeter (AS/PS) in the extracted netlist. The extracted delays below therefore move only through junction capacitance. The estimator's Ion/Ioff shifts (slicing, edge-weighted width, fitted on the kit's own Id-W sweeps; see reports/estimator_fit.md) are comparisons, never pass marks.

The paper claims under 4 % area for equal drive; here the flares fit inside the same cell outline, so the area change is 0 %.

| cell | area um2 plain -> fl | flares drawn / source ends | n AS um2 plain -> fl | p AS um2 plain -> fl | tpHL / tpLH change at mid load (extracted, tt) | leakage nW plain -> fl (Liberty, tt) | est. dIon n / p % | est. dIoff n / p % |
|---|---|---|---|---|---|---|---|---|
| unro12t_inv_x1_fl | 5.63 -> 5.63 (+0 %) | 2 / 4 | 0.162 -> 0.186 | 0.424 -> 0.439 | -0.000 % / -0.000 % | 0.2990517 -> 0.2990517 | +3.00 / +0.92 | +0.00 / +0.00 |
| unro12t_inv_x2_fl | 5.63 -> 5.63 (+0 %) | 5 / 8 | 0.323 -> 0.387 | 0.848 -> 0.878 | -0.000 % / +0.000 % | 0.5981009 -> 0.598101 | +3.90 / +0.92 | +0.00 / +0.00 |
| unro12t_inv_x4_fl | 9.38 -> 9.38 (+0 %) | 8 / 12 | 0.506 -> 0.595 | 1.328 -> 1.370 | +0.000 % / +0.000 % | 1.1962 -> 1.1962 | +3.72 / +0.89 | +0.00 / +0.00 |
| unro12t_inv_x8_fl | 16.89 -> 16.89 (+0 %) | 14 / 20 | 0.872 -> 1.010 | 2.288 -> 2.354 | +0.000 % / +0.000 % | 2.3924 -> 2.3924 | +3.63 / +0.87 | +0.00 / +0.00 |
| unro12t_buf_x2_fl | 7.51 -> 7.51 (+0 %) | 5 / 8 | 0.345 -> 0.403 | 0.904 -> 0.931 | +0.000 % / +0.000 % | 0.8971524 -> 0.8971524 | +3.44 / +0.87 | +0.00 / +0.00 |
| unro12t_buf_x4_fl | 11.26 -> 11.26 (+0 %) | 8 / 12 | 0.528 -> 0.611 | 1.384 -> 1.423 | +0.000 % / +0.000 % | 1.495251 -> 1.495251 | +3.48 / +0.86 | +0.00 / +0.00 |
| unro12t_tiehi_fl | 5.63 -> 5.63 (+0 %) | 2 / 4 | 0.162 -> 0.186 | 0.424 -> 0.439 | - | 1.249e-08 -> 2.498004e-08 | +3.00 / +0.92 | +0.00 / +0.00 |
| unro12t_tielo_fl | 5.63 -> 5.63 (+0 %) | 2 / 4 | 0.162 -> 0.186 | 0.424 -> 0.439 | - | 1.249e-08 -> 2.498004e-08 | +3.00 / +0.92 | +0.00 / +0.00 |
| unro12t_decap_x4_fl | 9.38 -> 9.38 (+0 %) | 14 / 20 | 0.872 -> 1.021 | 2.288 -> 2.354 | - | 2.466774e-07 -> 3.122496e-08 | +4.22 / +0.89 | +0.00 / +0.00 |
| unro12t_decap_x8_fl | 16.89 -> 16.89 (+0 %) | 26 / 36 | 1.604 -> 1.852 | 4.208 -> 4.322 | - | 0 -> 0 | +3.88 / +0.87 | +0.00 / +0.00 |
| unro12t_vdly_fast_fl | 7.51 -> 7.51 (+0 %) | 5 / 8 | 0.345 -> 0.403 | 0.904 -> 0.931 | +0.000 % / +0.000 % | 0.8971524 -> 0.8971524 | +3.44 / +0.87 | +0.00 / +0.00 |
| unro12t_vdly_slow_fl | 7.51 -> 7.51 (+0 %) | 2 / 4 | 0.126 -> 0.145 | 0.330 -> 0.349 | -0.000 % / -0.000 % | 0.520578 -> 0.520578 | +4.24 / +1.96 | +0.00 / +0.00 |
| unro12t_nand2_x1_fl | 13.14 -> 13.14 (+0 %) | 3 / 6 | 0.126 -> 0.155 | 0.960 -> 0.996 | -0.000 % / -0.000 % | 0.2990008 -> 0.2990008 | +4.84 / +0.97 | +0.00 / +0.00 |
| unro12t_dly_x1_fl | 9.38 -> 9.38 (+0 %) | 3 / 4 | 0.237 -> 0.308 | 0.664 -> 0.691 | -0.000 % / -0.000 % | 0.07568352 -> 0.07568357 | +5.97 / +1.04 | +0.00 / +0.00 |
| unro12t_dly_x2_fl | 15.01 -> 15.01 (+0 %) | 5 / 8 | 0.342 -> 0.430 | 0.960 -> 0.996 | +0.001 % / +0.001 % | 0.151366 -> 0.1513661 | +5.10 / +0.97 | +0.00 / +0.00 |
| unro12t_csdly_x1_fl | 52.55 -> 52.55 (+0 %) | 16 / 28 | 1.163 -> 1.427 | 13.536 -> 14.057 | -0.002 % / -0.000 % | 1.149205 -> 1.149205 | +5.21 / +1.04 | +0.00 / +0.00 |
| unro12t_dco_x1_fl | 33.78 -> 33.78 (+0 %) | 11 / 16 | 0.521 -> 0.621 | 3.039 -> 3.302 | -0.000 % / -0.000 % | 0.7915294 -> 0.7915294 | +5.27 / +2.24 | +0.00 / +0.00 |
| unro12t_mux2_x1_fl | 16.89 -> 16.89 (+0 %) | 4 / 8 | 0.378 -> 0.420 | 0.992 -> 1.018 | - | 0.9597998 -> 0.9598001 | +2.83 / +0.87 | +0.00 / +0.00 |
| unro12t_tdcff_x1_fl | 54.43 -> 54.43 (+0 %) | 12 / 20 | 1.033 -> 1.276 | 3.212 -> 3.504 | - | 1.8291 -> 1.8291 | +5.40 / +2.35 | +0.00 / +0.00 |
| unro12t_rlat_x1_fl | 39.41 -> 39.41 (+0 %) | 7 / 14 | 0.903 -> 1.114 | 2.035 -> 2.217 | - | 1.165241 -> 1.165241 | +5.00 / +2.32 | +0.00 / +0.00 |
| unro12t_diode_fl | 5.63 -> 5.63 (+0 %) | 2 / 4 | 0.183 -> 0.212 | 0.480 -> 0.498 | - | 0.2989611 -> 0.2989611 | +3.15 / +0.97 | +0.00 / +0.00 |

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
| unro12t_inv_x8_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 3 |
| unro12t_inv_x8_fl | n | top | 0.075 | 0.130 | 0.075 | diff/tap.9 | 1 |
| unro12t_inv_x8_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 5 |
| unro12t_inv_x8_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 5 |
| unro12t_buf_x2_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 2 |
| unro12t_buf_x2_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_buf_x2_fl | n | top | 0.075 | 0.130 | 0.075 | diff/tap.9 | 1 |
| unro12t_buf_x2_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_buf_x2_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_buf_x4_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 3 |
| unro12t_buf_x4_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_buf_x4_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 1 |
| unro12t_buf_x4_fl | n | top | 0.075 | 0.130 | 0.075 | diff/tap.9 | 1 |
| unro12t_buf_x4_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 3 |
| unro12t_buf_x4_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 3 |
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
| unro12t_decap_x8_fl | n | top | 0.035 | 0.130 | 0.075 | poly.4 | 7 |
| unro12t_decap_x8_fl | n | top | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_decap_x8_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 9 |
| unro12t_decap_x8_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 9 |
| unro12t_vdly_fast_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 2 |
| unro12t_vdly_fast_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_vdly_fast_fl | n | top | 0.075 | 0.130 | 0.075 | diff/tap.9 | 1 |
| unro12t_vdly_fast_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_vdly_fast_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_vdly_slow_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_vdly_slow_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_vdly_slow_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 1 |
| unro12t_vdly_slow_fl | p | top | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_nand2_x1_fl | n | bottom | 0.130 | 0.130 | 0.075 | endcap | 1 |
| unro12t_nand2_x1_fl | n | top | 0.000 (absent) | 0.130 | 0.075 | licon.14 | 1 |
| unro12t_nand2_x1_fl | p | bottom | 0.000 (absent) | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_nand2_x1_fl | p | top | 0.080 | 0.130 | 0.075 | diff/tap.8 | 2 |
| unro12t_dly_x1_fl | n | bottom | 0.125 | 0.130 | 0.075 | diff/tap.3 (cell edge) | 1 |
| unro12t_dly_x1_fl | n | top | 0.085 | 0.130 | 0.075 | licon.14 | 1 |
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
| unro12t_inv_x1_fl | n0 | 0.1616 -> 0.1863 | 1.75 -> 2.01 |
| unro12t_inv_x1_fl | p1 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_inv_x2_fl | n0 | 0.1616 -> 0.1863 | 1.75 -> 2.01 |
| unro12t_inv_x2_fl | n1 | 0.1616 -> 0.2006 | 1.75 -> 2.16 |
| unro12t_inv_x2_fl | p2 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_inv_x2_fl | p3 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_inv_x4_fl | n0 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_inv_x4_fl | n1 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_inv_x4_fl | n2 | 0.1616 -> 0.1863 | 1.75 -> 2.01 |
| unro12t_inv_x4_fl | n3 | 0.1616 -> 0.2006 | 1.75 -> 2.16 |
| unro12t_inv_x4_fl | p4 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_inv_x4_fl | p5 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_inv_x4_fl | p6 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_inv_x4_fl | p7 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_inv_x8_fl | n0 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_inv_x8_fl | n1 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_inv_x8_fl | n2 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_inv_x8_fl | n3 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_inv_x8_fl | n4 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_inv_x8_fl | n5 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_inv_x8_fl | n6 | 0.1616 -> 0.1863 | 1.75 -> 2.01 |
| unro12t_inv_x8_fl | n7 | 0.1616 -> 0.2006 | 1.75 -> 2.16 |
| unro12t_inv_x8_fl | p8 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_inv_x8_fl | p9 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_inv_x8_fl | p10 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_inv_x8_fl | p11 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_inv_x8_fl | p12 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_inv_x8_fl | p13 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_inv_x8_fl | p14 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_inv_x8_fl | p15 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_buf_x2_fl | n0 | 0.0915 -> 0.1013 | 0.91 -> 1.04 |
| unro12t_buf_x2_fl | n1 | 0.0915 -> 0.1013 | 0.91 -> 1.04 |
| unro12t_buf_x2_fl | n2 | 0.1616 -> 0.2006 | 1.75 -> 2.16 |
| unro12t_buf_x2_fl | p3 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_buf_x2_fl | p4 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_buf_x2_fl | p5 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_buf_x4_fl | n0 | 0.0915 -> 0.1013 | 0.91 -> 1.04 |
| unro12t_buf_x4_fl | n1 | 0.0915 -> 0.1013 | 0.91 -> 1.04 |
| unro12t_buf_x4_fl | n2 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_buf_x4_fl | n3 | 0.0915 -> 0.1039 | 0.91 -> 1.07 |
| unro12t_buf_x4_fl | n4 | 0.1616 -> 0.2006 | 1.75 -> 2.16 |
| unro12t_buf_x4_fl | p5 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_buf_x4_fl | p6 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_buf_x4_fl | p7 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_buf_x4_fl | p8 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_buf_x4_fl | p9 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_tiehi_fl | n0 | 0.1616 -> 0.1863 | 1.75 -> 2.01 |
| unro12t_tiehi_fl | p1 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_tielo_fl | n0 | 0.1616 -> 0.1863 | 1.75 -> 2.01 |
| unro12t_tielo_fl | p1 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_decap_x4_fl | n0 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | n1 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | n2 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | n3 | 0.8723 -> 1.0207 | 8.96 -> 10.73 |
| unro12t_decap_x4_fl | p4 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | p5 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | p6 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x4_fl | p7 | 2.2880 -> 2.3544 | 18.86 -> 19.66 |
| unro12t_decap_x8_fl | n0 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n1 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n2 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n3 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n4 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n5 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n6 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | n7 | 1.6043 -> 1.8517 | 16.24 -> 19.33 |
| unro12t_decap_x8_fl | p8 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p9 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p10 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p11 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p12 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p13 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p14 | 0.0000 -> 0.0000 | 0.00 -> 0.00 |
| unro12t_decap_x8_fl | p15 | 4.2080 -> 4.3224 | 34.06 -> 35.50 |
| unro12t_vdly_fast_fl | n0 | 0.0915 -> 0.1013 | 0.91 -> 1.04 |
| unro12t_vdly_fast_fl | n1 | 0.0915 -> 0.1013 | 0.91 -> 1.04 |
| unro12t_vdly_fast_fl | n2 | 0.1616 -> 0.2006 | 1.75 -> 2.16 |
| unro12t_vdly_fast_fl | p3 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_vdly_fast_fl | p4 | 0.2400 -> 0.2460 | 1.90 -> 1.98 |
| unro12t_vdly_fast_fl | p5 | 0.4240 -> 0.4392 | 3.73 -> 3.89 |
| unro12t_vdly_slow_fl | n0 | 0.0630 -> 0.0727 | 0.72 -> 0.85 |
| unro12t_vdly_slow_fl | n1 | 0.0630 -> 0.0727 | 0.72 -> 0.85 |
| unro12t_vdly_slow_fl | p2 | 0.1650 -> 0.1747 | 1.40 -> 1.53 |
| unro12t_vdly_slow_fl | p3 | 0.1650 -> 0.1747 | 1.40 -> 1.53 |
| unro12t_nand2_x1_fl | n0 | 0.1260 -> 0.1552 | 1.44 -> 1.70 |
| unro12t_nand2_x1_fl | p1 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_nand2_x1_fl | p2 | 0.4800 -> 0.4980 | 3.80 -> 3.96 |
| unro12t_dly_x1_fl | n0 | 0.2366 -> 0.3080 | 1.97 -> 2.39 |
| unro12t_dly_x1_fl | p1 | 0.6640 -> 0.6912 | 4.03 -> 4.19 |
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
| unro12t_mux2_x1_fl | n2 | 0.0945 -> 0.1050 | 0.92 -> 1.05 |
| unro12t_mux2_x1_fl | n3 | 0.0945 -> 0.1050 | 0.92 -> 1.05 |
| unro12t_mux2_x1_fl | p4 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_mux2_x1_fl | p5 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_mux2_x1_fl | p6 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
| unro12t_mux2_x1_fl | p7 | 0.2480 -> 0.2544 | 1.91 -> 1.99 |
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
