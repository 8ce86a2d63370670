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
| unro12t_tiehi_fl | 5.63 -> 5.63 (+0 %) | 2 / 4 | 0.183 -> 0.212 | 0.480 -> 0.498 | - | 3.43476e-08 -> 1.561252e-08 | +3.15 / +0.97 | +0.00 / +0.00 |
| unro12t_tielo_fl | 5.63 -> 5.63 (+0 %) | 2 / 4 | 0.183 -> 0.212 | 0.480 -> 0.498 | - | 3.747006e-08 -> 1.249e-08 | +3.15 / +0.97 | +0.00 / +0.00 |
| unro12t_decap_x4_fl | 11.26 -> 11.26 (+0 %) | 14 / 20 | 0.933 -> 1.100 | 2.448 -> 2.522 | - | 9.05526e-08 -> 1.998396e-07 | +4.38 / +0.92 | +0.00 / +0.00 |
| unro12t_decap_x8_fl | 18.77 -> 18.77 (+0 %) | 26 / 36 | 1.690 -> 1.941 | 4.432 -> 4.558 | - | 0 -> 0 | +3.72 / +0.89 | +0.00 / +0.00 |
| unro12t_vdly_fast_fl | 13.14 -> 13.14 (+0 %) | 7 / 12 | 0.549 -> 0.654 | 1.440 -> 1.494 | +0.000 % / +0.000 % | 0.9068625 -> 0.9068625 | +3.77 / +0.97 | +0.00 / +0.00 |
| unro12t_vdly_slow_fl | 11.26 -> 11.26 (+0 %) | 4 / 8 | 0.252 -> 0.310 | 0.660 -> 0.719 | -0.000 % / +0.000 % | 0.5270526 -> 0.5270526 | +4.84 / +2.24 | +0.00 / +0.00 |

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
