# Blocks on unro12t

Routed by OpenROAD on our LEF alone, merged with our cells' GDS (ORFS's `def2stream.py`), and signed off on the merged GDS: Magic `drc(full)`, the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid), netgen LVS of the Magic-extracted block against the routed Verilog with our CDL below it. Timing: OpenSTA on our Liberty with OpenROAD's extraction of the routed wires. Models: SKY130 continuous models `libs.tech/combined/sky130.lib.spice` (our sign-off set); Liberty from our own ngspice runs on the same models.

| block | die um | core um | utilisation | instances | route viol. | antenna viol. | Magic DRC | KLayout DRC | LVS | WNS tt / ss ns | WHS tt / ss ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcotdc | 68.8 x 68.8 | 60.3 x 57.1 | 43% | 359 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 0.884 / 0.097 | 0.039 / 0.044 |
| dcotdc_fl | 68.8 x 68.8 | 60.3 x 57.1 | 43% | 359 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 0.884 / 0.097 | 0.039 / 0.044 |
| counter | 93.0 x 93.0 | 90.6 x 85.7 | 39% | 905 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 1.537 / 0.365 | 0.734 / 1.171 |

dcotdc and dcotdc_fl: the hand-written DCO/TDC block (`flow/dcotdc`) on the plain and on the flared cells. counter: RTL (`flow/counter`) synthesised by Yosys and taken through ORFS on the unro12t platform.

Utilisation counts the logic cells (taps, fill and decaps excluded) over the core area.

Worst paths (OpenSTA, routed wires extracted by OpenROAD):

| block | corner | worst setup path | WNS ns | worst hold path | WHS ns |
|---|---|---|---|---|---|
| dcotdc | ss_100C_1v60 | hit -> u_lat | 0.097 | clr -> u_lat | 0.044 |
| dcotdc | tt_025C_1v80 | hit -> u_lat | 0.884 | clr -> u_lat | 0.039 |
| dcotdc_fl | ss_100C_1v60 | hit -> u_lat | 0.097 | clr -> u_lat | 0.044 |
| dcotdc_fl | tt_025C_1v80 | hit -> u_lat | 0.884 | clr -> u_lat | 0.039 |
| counter | tt_025C_1v80 | up -> count[6]$_SDFFE_PP0P_ | 1.537 | count[1]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 0.734 |
| counter | ss_100C_1v60 | count[5]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 0.365 | count[1]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 1.171 |

The TDC sampling paths (the line into the 16 `tdcff_x1` data pins) on their own:

| block | corner | worst setup path | slack ns | worst hold path | slack ns |
|---|---|---|---|---|---|
| dcotdc | ss_100C_1v60 | hit -> u_ff15 | 2.660 | hit -> u_ff0 | 0.225 |
| dcotdc | tt_025C_1v80 | hit -> u_ff15 | 3.428 | hit -> u_ff0 | 0.172 |
| dcotdc_fl | ss_100C_1v60 | hit -> u_ff15 | 2.660 | hit -> u_ff0 | 0.225 |
| dcotdc_fl | tt_025C_1v80 | hit -> u_ff15 | 3.428 | hit -> u_ff0 | 0.172 |

Power (OpenSTA `report_power` on the routed wires, our Liberty's internal, switching and leakage power): the clock nets toggle twice a period of the SDC's clock, every other input at OpenSTA's default activity. Clock: the instances that drive clock nets only (dcotdc: the inverter that makes the latch's enable); the flip-flops, their clock pins' internal power included, are Sequential. Sampling flip-flops: the TDC's 16 `tdcff_x1` on their own, internal power (mostly their clock pins': CLK toggles twice a period, D and Q at the default activity).

| block | corner | clock group uW (internal / switching / total) | sampling flip-flops internal uW | sequential internal uW | total uW |
|---|---|---|---|---|---|
| dcotdc | ss_100C_1v60 | 1.431 / 3.293 / 4.727 | 187.734 | 191.551 | 211.539 |
| dcotdc | tt_025C_1v80 | 1.703 / 4.217 / 5.921 | 233.943 | 238.841 | 263.681 |
| dcotdc_fl | ss_100C_1v60 | 1.431 / 3.293 / 4.727 | 187.749 | 191.566 | 211.554 |
| dcotdc_fl | tt_025C_1v80 | 1.703 / 4.217 / 5.921 | 233.965 | 238.863 | 263.703 |
| counter | tt_025C_1v80 | 51.662 / 44.101 / 95.768 | - | 166.831 | 436.285 |
| counter | ss_100C_1v60 | 41.500 / 34.625 / 76.146 | - | 133.930 | 349.027 |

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
| unro12t_decap_x4 | 30 | 0 | 69 |
| unro12t_decap_x4_fl | 0 | 30 | 0 |
| unro12t_decap_x8 | 66 | 0 | 163 |
| unro12t_decap_x8_fl | 0 | 66 | 0 |
| unro12t_diode | 1 | 0 | 0 |
| unro12t_diode_fl | 0 | 1 | 0 |
| unro12t_dly_x1 | 2 | 0 | 0 |
| unro12t_dly_x1_fl | 0 | 2 | 0 |
| unro12t_dly_x2 | 2 | 0 | 0 |
| unro12t_dly_x2_fl | 0 | 2 | 0 |
| unro12t_fill_x1 | 122 | 122 | 335 |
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
| extracted ring (ngspice) | 1422.2 | - | - |
| klayout_drc | 17.4 | 16.0 | 6.2 |
| lvs | 56.5 | 69.7 | 35.2 |
| magic_drc | 6.8 | 7.1 | 3.4 |
| merge | 5.3 | 4.3 | - |
| place and route | 33.1 | 31.1 | - |
| sta ss_100C_1v60 | 0.5 | 0.5 | - |
| sta tt_025C_1v80 | 0.6 | 0.7 | - |
| total | 1517.1 | 105.2 | - |
| ORFS synth | - | - | 13.4 |
| ORFS floorplan | - | - | 11.4 |
| ORFS place | - | - | 23.0 |
| ORFS cts | - | - | 10.2 |
| ORFS route | - | - | 30.2 |
| ORFS finish | - | - | 16.8 |

## The extracted ring

The routed DCO of the first block (8 `dco_x1` stages closed by `nand2_x1`), extracted flat by Magic with R (`extresist`) and C, cut to the ring, in ngspice: frequency at `dco_out` (buffered, 5 fF) for every coarse code at fine 0 and every fine code at coarse 4. Codes are thermometer: code k sets bits 0..k-1. The Liberty column is the period OpenSTA implies (once around the cut loop, rising plus falling, on the routed wires); it uses the stage's default arc (CE = FE = 0), so it is one figure for every code. The Liberty is made from cell netlists with C only; in-cell R (mostly single-contact sources of the starved devices) slows the ring, which is why the two differ (`reports/unmet.md`).

| code | ss_100C_1v60 MHz | tt_025C_1v80 MHz |
|---|---|---|
| coarse 0, fine 0 | 308.2 | 475.7 |
| coarse 1, fine 0 | 314.6 | 485.1 |
| coarse 2, fine 0 | 321.3 | 494.9 |
| coarse 3, fine 0 | 328.3 | 505.1 |
| coarse 4, fine 0 | 334.8 | 514.3 |
| coarse 5, fine 0 | 340.7 | 522.9 |
| coarse 6, fine 0 | 347.9 | 533.2 |
| coarse 7, fine 0 | 354.6 | 542.9 |
| coarse 8, fine 0 | 362.7 | 554.8 |
| coarse 4, fine 0 | 334.8 | 514.3 |
| coarse 4, fine 1 | 335.6 | 515.5 |
| coarse 4, fine 2 | 336.4 | 516.7 |
| coarse 4, fine 3 | 337.3 | 517.9 |
| coarse 4, fine 4 | 338.0 | 519.0 |
| coarse 4, fine 5 | 341.3 | 523.8 |
| coarse 4, fine 6 | 345.3 | 529.6 |
| coarse 4, fine 7 | 349.0 | 534.9 |
| coarse 4, fine 8 | 353.3 | 541.3 |

| corner | coarse range MHz | coarse step min / max | fine range MHz | fine step min / max | monotonic (coarse, fine) | OpenSTA from Liberty MHz |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | 308.2 .. 362.7 | 5.94 / 8.12 | 334.8 .. 353.3 | 0.74 / 4.34 | yes, yes | 501.4 |
| tt_025C_1v80 | 475.7 .. 554.8 | 8.61 / 11.91 | 514.3 .. 541.3 | 1.07 / 6.40 | yes, yes | 771.4 |

![dcotdc, routed](block.png)

