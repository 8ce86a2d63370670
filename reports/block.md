# Blocks on unro12t

Routed by OpenROAD on our LEF alone, merged with our cells' GDS (ORFS's `def2stream.py`), and signed off on the merged GDS: Magic `drc(full)`, the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid), netgen LVS of the Magic-extracted block against the routed Verilog with our CDL below it. Timing: OpenSTA on our Liberty with OpenROAD's extraction of the routed wires. Models: SKY130 continuous models `libs.tech/combined/sky130.lib.spice` (our sign-off set); Liberty from our own ngspice runs on the same models.

| block | die um | core um | utilisation | instances | route viol. | antenna viol. | Magic DRC | KLayout DRC | LVS | WNS tt / ss ns | WHS tt / ss ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcotdc | 68.8 x 68.8 | 60.3 x 57.1 | 43% | 363 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 0.880 / 0.092 | 0.010 / 0.010 |
| dcotdc_fl | 68.8 x 68.8 | 60.3 x 57.1 | 43% | 363 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 0.880 / 0.092 | 0.010 / 0.010 |
| counter | 93.0 x 93.0 | 90.6 x 85.7 | 39% | 889 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 1.505 / 0.461 | 0.711 / 1.127 |

dcotdc and dcotdc_fl: the hand-written DCO/TDC block (`flow/dcotdc`) on the plain and on the flared cells. counter: RTL (`flow/counter`) synthesised by Yosys and taken through ORFS on the unro12t platform.

Utilisation counts the logic cells (taps, fill and decaps excluded) over the core area.

Worst paths (OpenSTA, routed wires extracted by OpenROAD):

| block | corner | worst setup path | WNS ns | worst hold path | WHS ns |
|---|---|---|---|---|---|
| dcotdc | tt_025C_1v80 | hit -> u_lat | 0.880 | clr -> u_lat | 0.010 |
| dcotdc | ss_100C_1v60 | hit -> u_lat | 0.092 | clr -> u_lat | 0.010 |
| dcotdc_fl | tt_025C_1v80 | hit -> u_lat | 0.880 | clr -> u_lat | 0.010 |
| dcotdc_fl | ss_100C_1v60 | hit -> u_lat | 0.092 | clr -> u_lat | 0.010 |
| counter | tt_025C_1v80 | up -> count[6]$_SDFFE_PP0P_ | 1.505 | count[1]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 0.711 |
| counter | ss_100C_1v60 | count[5]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 0.461 | count[6]$_SDFFE_PP0P_ -> count[6]$_SDFFE_PP0P_ | 1.127 |

The TDC sampling paths (the line into the 16 `tdcff_x1` data pins) on their own:

| block | corner | worst setup path | slack ns | worst hold path | slack ns |
|---|---|---|---|---|---|
| dcotdc | tt_025C_1v80 | hit -> u_ff15 | 3.448 | hit -> u_ff0 | 0.140 |
| dcotdc | ss_100C_1v60 | hit -> u_ff15 | 2.668 | hit -> u_ff0 | 0.169 |
| dcotdc_fl | tt_025C_1v80 | hit -> u_ff15 | 3.448 | hit -> u_ff0 | 0.140 |
| dcotdc_fl | ss_100C_1v60 | hit -> u_ff15 | 2.668 | hit -> u_ff0 | 0.169 |

## Instances per cell

| cell | dcotdc | dcotdc_fl | counter |
|---|---|---|---|
| unro12t_buf_x2 | 2 | 0 | 18 |
| unro12t_buf_x2_fl | 0 | 2 | 0 |
| unro12t_buf_x4 | 2 | 0 | 4 |
| unro12t_buf_x4_fl | 0 | 2 | 0 |
| unro12t_csdly_x1 | 1 | 0 | 0 |
| unro12t_csdly_x1_fl | 0 | 1 | 0 |
| unro12t_dco_x1 | 8 | 0 | 0 |
| unro12t_dco_x1_fl | 0 | 8 | 0 |
| unro12t_decap_x4 | 29 | 0 | 71 |
| unro12t_decap_x4_fl | 0 | 29 | 0 |
| unro12t_decap_x8 | 66 | 0 | 164 |
| unro12t_decap_x8_fl | 0 | 66 | 0 |
| unro12t_diode | 1 | 0 | 0 |
| unro12t_diode_fl | 0 | 1 | 0 |
| unro12t_dly_x1 | 2 | 0 | 0 |
| unro12t_dly_x1_fl | 0 | 2 | 0 |
| unro12t_dly_x2 | 2 | 0 | 0 |
| unro12t_dly_x2_fl | 0 | 2 | 0 |
| unro12t_fill_x1 | 127 | 127 | 316 |
| unro12t_inv_x1 | 3 | 0 | 47 |
| unro12t_inv_x1_fl | 0 | 3 | 0 |
| unro12t_inv_x2 | 1 | 0 | 2 |
| unro12t_inv_x2_fl | 0 | 1 | 0 |
| unro12t_inv_x4 | 1 | 0 | 0 |
| unro12t_inv_x4_fl | 0 | 1 | 0 |
| unro12t_inv_x8 | 1 | 0 | 0 |
| unro12t_inv_x8_fl | 0 | 1 | 0 |
| unro12t_mux2_x1 | 1 | 0 | 9 |
| unro12t_mux2_x1_fl | 0 | 1 | 0 |
| unro12t_nand2_x1 | 1 | 0 | 69 |
| unro12t_nand2_x1_fl | 0 | 1 | 0 |
| unro12t_rlat_x1 | 1 | 0 | 0 |
| unro12t_rlat_x1_fl | 0 | 1 | 0 |
| unro12t_tap | 92 | 92 | 180 |
| unro12t_tdcff_x1 | 16 | 0 | 8 |
| unro12t_tdcff_x1_fl | 0 | 16 | 0 |
| unro12t_tiehi | 1 | 0 | 1 |
| unro12t_tiehi_fl | 0 | 1 | 0 |
| unro12t_tielo | 1 | 0 | 0 |
| unro12t_tielo_fl | 0 | 1 | 0 |
| unro12t_vdly_fast | 2 | 0 | 0 |
| unro12t_vdly_fast_fl | 0 | 2 | 0 |
| unro12t_vdly_slow | 2 | 0 | 0 |
| unro12t_vdly_slow_fl | 0 | 2 | 0 |

## Run time (s, 8 cores)

| step | dcotdc | dcotdc_fl | counter |
|---|---|---|---|
| place and route | 56.5 | 51.2 | - |
| merge | 6.5 | 3.8 | - |
| magic_drc | 13.5 | 11.9 | 27.3 |
| klayout_drc | 27.3 | 29.0 | 86.5 |
| lvs | 72.3 | 78.3 | 467.7 |
| sta tt_025C_1v80 | 1.4 | 0.5 | - |
| sta ss_100C_1v60 | 0.9 | 0.5 | - |
| extracted ring (ngspice) | 736.2 | - | - |
| total | 871.7 | 133.4 | - |
| ORFS synth | - | - | 29.7 |
| ORFS floorplan | - | - | 25.3 |
| ORFS place | - | - | 52.5 |
| ORFS cts | - | - | 16.2 |
| ORFS route | - | - | 137.2 |
| ORFS finish | - | - | 150.3 |

## The extracted ring

The routed DCO of the first block (8 `dco_x1` stages closed by `nand2_x1`), extracted flat by Magic with R (`extresist`) and C, cut to the ring, in ngspice: frequency at `dco_out` (buffered, 5 fF) for every coarse code at fine 0 and every fine code at coarse 4. Codes are thermometer: code k sets bits 0..k-1. The Liberty column is the period OpenSTA implies (once around the cut loop, rising plus falling, on the routed wires); it uses the stage's default arc (CE = FE = 0), so it is one figure for every code. The Liberty is made from cell netlists with C only; in-cell R (mostly single-contact sources of the starved devices) slows the ring, which is why the two differ (`reports/unmet.md`).

| code | tt_025C_1v80 MHz | ss_100C_1v60 MHz |
|---|---|---|
| coarse 0, fine 0 | 459.1 | 297.3 |
| coarse 1, fine 0 | 467.7 | 303.2 |
| coarse 2, fine 0 | 478.2 | 310.4 |
| coarse 3, fine 0 | 489.6 | 318.3 |
| coarse 4, fine 0 | 498.6 | 324.4 |
| coarse 5, fine 0 | 507.5 | 330.6 |
| coarse 6, fine 0 | 516.1 | 336.6 |
| coarse 7, fine 0 | 525.5 | 343.1 |
| coarse 8, fine 0 | 536.9 | 350.9 |
| coarse 4, fine 0 | 498.6 | 324.4 |
| coarse 4, fine 1 | 499.7 | 325.2 |
| coarse 4, fine 2 | 501.0 | 326.1 |
| coarse 4, fine 3 | 502.3 | 327.0 |
| coarse 4, fine 4 | 503.4 | 327.8 |
| coarse 4, fine 5 | 508.4 | 331.2 |
| coarse 4, fine 6 | 513.2 | 334.6 |
| coarse 4, fine 7 | 518.3 | 338.1 |
| coarse 4, fine 8 | 524.5 | 342.3 |

| corner | coarse range MHz | coarse step min / max | fine range MHz | fine step min / max | monotonic (coarse, fine) | OpenSTA from Liberty MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 459.1 .. 536.9 | 8.55 / 11.48 | 498.6 .. 524.5 | 1.04 / 6.19 | yes, yes | 744.5 |
| ss_100C_1v60 | 297.3 .. 350.9 | 5.81 / 7.86 | 324.4 .. 342.3 | 0.71 / 4.19 | yes, yes | 483.5 |

![dcotdc, routed](block.png)

