# Blocks on unro12t

Routed by OpenROAD on our LEF alone, merged with our cells' GDS (ORFS's `def2stream.py`), and signed off on the merged GDS: Magic `drc(full)`, the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid), netgen LVS of the Magic-extracted block against the routed Verilog with our CDL below it. Timing: OpenSTA on our Liberty with OpenROAD's extraction of the routed wires. Models: SKY130 continuous models `libs.tech/combined/sky130.lib.spice` (our sign-off set); Liberty from our own ngspice runs on the same models.

| block | die um | core um | utilisation | instances | route viol. | antenna viol. | Magic DRC | KLayout DRC | LVS | WNS tt / ss ns | WHS tt / ss ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcotdc | 69.9 x 69.9 | 61.6 x 61.2 | 40% | 433 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 0.881 / 0.098 | 0.010 / 0.010 |
| dcotdc_fl | 69.9 x 69.9 | 61.6 x 61.2 | 40% | 433 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 0.881 / 0.098 | 0.010 / 0.010 |
| counter | 93.4 x 93.4 | 90.6 x 85.7 | 41% | 922 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 1.540 / 0.548 | 0.703 / 1.115 |

dcotdc and dcotdc_fl: the hand-written DCO/TDC block (`flow/dcotdc`) on the plain and on the flared cells. counter: RTL (`flow/counter`) synthesised by Yosys and taken through ORFS on the unro12t platform.

Utilisation counts the logic cells (taps, fill and decaps excluded) over the core area.

Worst paths (OpenSTA, routed wires extracted by OpenROAD):

| block | corner | worst setup path | WNS ns | worst hold path | WHS ns |
|---|---|---|---|---|---|
| dcotdc | tt_025C_1v80 | hit -> u_lat | 0.881 | clr -> u_lat | 0.010 |
| dcotdc | ss_100C_1v60 | hit -> u_lat | 0.098 | clr -> u_lat | 0.010 |
| dcotdc_fl | tt_025C_1v80 | hit -> u_lat | 0.881 | clr -> u_lat | 0.010 |
| dcotdc_fl | ss_100C_1v60 | hit -> u_lat | 0.098 | clr -> u_lat | 0.010 |
| counter | tt_025C_1v80 | up -> count[3]$_SDFFE_PP0P_ | 1.540 | count[1]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 0.703 |
| counter | ss_100C_1v60 | count[5]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 0.548 | count[1]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 1.115 |

The TDC sampling paths (the line into the 16 `tdcff_x1` data pins) on their own:

| block | corner | worst setup path | slack ns | worst hold path | slack ns |
|---|---|---|---|---|---|
| dcotdc | tt_025C_1v80 | hit -> u_ff15 | 3.446 | hit -> u_ff0 | 0.142 |
| dcotdc | ss_100C_1v60 | hit -> u_ff15 | 2.668 | hit -> u_ff0 | 0.172 |
| dcotdc_fl | tt_025C_1v80 | hit -> u_ff15 | 3.446 | hit -> u_ff0 | 0.142 |
| dcotdc_fl | ss_100C_1v60 | hit -> u_ff15 | 2.668 | hit -> u_ff0 | 0.172 |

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
| unro12t_decap_x4 | 10 | 0 | 38 |
| unro12t_decap_x4_fl | 0 | 10 | 0 |
| unro12t_decap_x8 | 74 | 0 | 145 |
| unro12t_decap_x8_fl | 0 | 74 | 0 |
| unro12t_diode | 1 | 0 | 0 |
| unro12t_diode_fl | 0 | 1 | 0 |
| unro12t_dly_x1 | 2 | 0 | 0 |
| unro12t_dly_x1_fl | 0 | 2 | 0 |
| unro12t_dly_x2 | 2 | 0 | 0 |
| unro12t_dly_x2_fl | 0 | 2 | 0 |
| unro12t_fill_x1 | 202 | 202 | 401 |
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
| unro12t_tap | 98 | 98 | 180 |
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
| place and route | 17.3 | 17.3 | - |
| merge | 2.3 | 2.3 | - |
| magic_drc | 2.7 | 2.9 | 4.9 |
| klayout_drc | 5.9 | 6.0 | 12.7 |
| lvs | 22.6 | 24.2 | 43.6 |
| sta tt_025C_1v80 | 0.4 | 0.4 | - |
| sta ss_100C_1v60 | 0.3 | 0.4 | - |
| extracted ring (ngspice) | 79.0 | - | - |
| total | 121.3 | 43.8 | - |
| ORFS synth | - | - | 6.6 |
| ORFS floorplan | - | - | 9.3 |
| ORFS place | - | - | 12.8 |
| ORFS cts | - | - | 5.4 |
| ORFS route | - | - | 29.1 |
| ORFS finish | - | - | 25.4 |

## The extracted ring

The routed DCO of the first block (8 `dco_x1` stages closed by `nand2_x1`), extracted flat by Magic with R (`extresist`) and C, cut to the ring, in ngspice: frequency at `dco_out` (buffered, 5 fF) for every coarse code at fine 0 and every fine code at coarse 4. Codes are thermometer: code k sets bits 0..k-1. The Liberty column is the period OpenSTA implies (once around the cut loop, rising plus falling, on the routed wires); it uses the stage's default arc (CE = FE = 0), so it is one figure for every code. The Liberty is made from cell netlists with C only; in-cell R (mostly single-contact sources of the starved devices) slows the ring, which is why the two differ (`reports/unmet.md`).

| code | tt_025C_1v80 MHz | ss_100C_1v60 MHz |
|---|---|---|
| coarse 0, fine 0 | 501.6 | 324.7 |
| coarse 1, fine 0 | 509.2 | 329.8 |
| coarse 2, fine 0 | 516.9 | 335.2 |
| coarse 3, fine 0 | 525.8 | 341.3 |
| coarse 4, fine 0 | 537.0 | 349.0 |
| coarse 5, fine 0 | 547.5 | 356.3 |
| coarse 6, fine 0 | 558.7 | 364.0 |
| coarse 7, fine 0 | 571.4 | 372.9 |
| coarse 8, fine 0 | 585.3 | 382.3 |
| coarse 4, fine 0 | 537.0 | 349.0 |
| coarse 4, fine 1 | 537.9 | 349.7 |
| coarse 4, fine 2 | 538.9 | 350.3 |
| coarse 4, fine 3 | 539.9 | 351.1 |
| coarse 4, fine 4 | 541.2 | 352.0 |
| coarse 4, fine 5 | 547.1 | 356.0 |
| coarse 4, fine 6 | 553.3 | 360.3 |
| coarse 4, fine 7 | 560.3 | 365.1 |
| coarse 4, fine 8 | 567.6 | 370.1 |

| corner | coarse range MHz | coarse step min / max | fine range MHz | fine step min / max | monotonic (coarse, fine) | OpenSTA from Liberty MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 501.6 .. 585.3 | 7.57 / 13.85 | 537.0 .. 567.6 | 0.95 / 7.37 | yes, yes | 779.2 |
| ss_100C_1v60 | 324.7 .. 382.3 | 5.14 / 9.41 | 349.0 .. 370.1 | 0.66 / 4.97 | yes, yes | 505.9 |

![dcotdc, routed](block.png)

