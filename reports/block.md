# Blocks on unro12t

Routed by OpenROAD on our LEF alone, merged with our cells' GDS (ORFS's `def2stream.py`), and signed off on the merged GDS: Magic `drc(full)`, the kit's KLayout deck `sky130A_mr.drc` (feol, beol, offgrid), netgen LVS of the Magic-extracted block against the routed Verilog with our CDL below it. Timing: OpenSTA on our Liberty with OpenROAD's extraction of the routed wires. Models: SKY130 continuous models `libs.tech/combined/sky130.lib.spice` (our sign-off set); Liberty from our own ngspice runs on the same models.

| block | die um | core um | utilisation | instances | route viol. | antenna viol. | Magic DRC | KLayout DRC | LVS | WNS tt / ss ns | WHS tt / ss ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcotdc | 68.3 x 68.3 | 59.8 x 57.1 | 42% | 343 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 0.880 / 0.063 | 0.039 / 0.044 |
| dcotdc_fl | 68.3 x 68.3 | 59.8 x 57.1 | 42% | 343 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 0.880 / 0.063 | 0.039 / 0.045 |
| counter | 73.7 x 73.7 | 70.8 x 65.3 | 42% | 629 | 0 | 0 | 0 | 0 | Circuits match uniquely. | 1.565 / 0.301 | 0.709 / 1.087 |

dcotdc and dcotdc_fl: the hand-written DCO/TDC block (`flow/dcotdc`) on the plain and on the flared cells. counter: RTL (`flow/counter`) synthesised by Yosys and taken through ORFS on the unro12t platform.

Utilisation counts the logic cells (taps, fill and decaps excluded) over the core area.

Worst paths (OpenSTA, routed wires extracted by OpenROAD with the corner's RC rules, `unro.block.sta.RC_CORNER`; the Liberty's max_transition and max_capacitance violators):

| block | corner | RC corner | worst setup path | WNS ns | worst hold path | WHS ns | max slew / max cap violators |
|---|---|---|---|---|---|---|---|
| dcotdc | tt_025C_1v80 | nom | hit -> u_lat | 0.880 | clr -> u_lat | 0.039 | 0 / 0 |
| dcotdc | ss_100C_1v60 | max | hit -> u_lat | 0.063 | clr -> u_lat | 0.044 | 0 / 0 |
| dcotdc_fl | tt_025C_1v80 | nom | hit -> u_lat | 0.880 | clr -> u_lat | 0.039 | 0 / 0 |
| dcotdc_fl | ss_100C_1v60 | max | hit -> u_lat | 0.063 | clr -> u_lat | 0.045 | 0 / 0 |
| counter | tt_025C_1v80 | nom | up -> count[5]$_SDFFE_PP0P_ | 1.565 | count[1]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 0.709 | 0 / 0 |
| counter | ss_100C_1v60 | max | count[5]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 0.301 | count[1]$_SDFFE_PP0P_ -> count[1]$_SDFFE_PP0P_ | 1.087 | 0 / 0 |

The TDC sampling paths (the line into the 16 `tdcff_x1` data pins) on their own:

| block | corner | worst setup path | slack ns | worst hold path | slack ns |
|---|---|---|---|---|---|
| dcotdc | tt_025C_1v80 | hit -> u_ff15 | 3.422 | hit -> u_ff0 | 0.179 |
| dcotdc | ss_100C_1v60 | hit -> u_ff15 | 2.617 | hit -> u_ff0 | 0.241 |
| dcotdc_fl | tt_025C_1v80 | hit -> u_ff15 | 3.422 | hit -> u_ff0 | 0.179 |
| dcotdc_fl | ss_100C_1v60 | hit -> u_ff15 | 2.617 | hit -> u_ff0 | 0.241 |

Power (OpenSTA `report_power` on the routed wires, our Liberty's internal, switching and leakage power): the clock nets toggle twice a period of the SDC's clock, every other input at OpenSTA's default activity. Clock: the instances that drive clock nets only (dcotdc: the inverter that makes the latch's enable); the flip-flops, their clock pins' internal power included, are Sequential. Sampling flip-flops: the TDC's 16 `tdcff_x1` on their own, internal power (mostly their clock pins': CLK toggles twice a period, D and Q at the default activity).

| block | corner | clock group uW (internal / switching / total) | sampling flip-flops internal uW | sequential internal uW | total uW |
|---|---|---|---|---|---|
| dcotdc | tt_025C_1v80 | 1.697 / 3.848 / 5.546 | 233.935 | 238.841 | 266.769 |
| dcotdc | ss_100C_1v60 | 1.429 / 3.085 / 4.518 | 187.462 | 191.491 | 214.550 |
| dcotdc_fl | tt_025C_1v80 | 1.697 / 3.848 / 5.546 | 233.957 | 238.863 | 266.791 |
| dcotdc_fl | ss_100C_1v60 | 1.429 / 3.085 / 4.518 | 187.478 | 191.507 | 214.565 |
| counter | tt_025C_1v80 | 51.651 / 43.767 / 95.422 | - | 166.830 | 442.419 |
| counter | ss_100C_1v60 | 41.551 / 35.692 / 77.265 | - | 133.763 | 356.427 |

## Instances per cell

| cell | dcotdc | dcotdc_fl | counter |
|---|---|---|---|
| unro12t_buf_x2 | 2 | 0 | 19 |
| unro12t_buf_x2_fl | 0 | 2 | 0 |
| unro12t_buf_x4 | 2 | 0 | 3 |
| unro12t_buf_x4_fl | 0 | 2 | 0 |
| unro12t_csdly_x1 | 1 | 0 | 0 |
| unro12t_csdly_x1_fl | 0 | 1 | 0 |
| unro12t_dco_x1 | 8 | 0 | 0 |
| unro12t_dco_x1_fl | 0 | 8 | 0 |
| unro12t_decap_x4 | 36 | 0 | 50 |
| unro12t_decap_x4_fl | 0 | 36 | 0 |
| unro12t_decap_x8 | 66 | 0 | 80 |
| unro12t_decap_x8_fl | 0 | 66 | 0 |
| unro12t_diode | 1 | 0 | 0 |
| unro12t_diode_fl | 0 | 1 | 0 |
| unro12t_dly_x1 | 2 | 0 | 0 |
| unro12t_dly_x1_fl | 0 | 2 | 0 |
| unro12t_dly_x2 | 2 | 0 | 0 |
| unro12t_dly_x2_fl | 0 | 2 | 0 |
| unro12t_fill_x1 | 108 | 108 | 228 |
| unro12t_inv_x1 | 3 | 0 | 45 |
| unro12t_inv_x1_fl | 0 | 3 | 0 |
| unro12t_inv_x2 | 1 | 0 | 4 |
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
| unro12t_tap | 84 | 84 | 113 |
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
| place and route | 14.2 | 14.8 | - |
| merge | 2.2 | 2.2 | - |
| magic_drc | 2.4 | 2.7 | 2.7 |
| klayout_drc | 6.1 | 5.6 | 5.9 |
| lvs | 17.9 | 21.6 | 35.1 |
| sta tt_025C_1v80 | 0.3 | 0.3 | - |
| sta ss_100C_1v60 | 0.3 | 0.2 | - |
| extracted ring (ngspice) | 48.6 | - | - |
| total | 82.9 | 38.6 | - |
| ORFS synth | - | - | 7.7 |
| ORFS floorplan | - | - | 12.4 |
| ORFS place | - | - | 16.6 |
| ORFS cts | - | - | 8.6 |
| ORFS route | - | - | 32.2 |
| ORFS finish | - | - | 19.7 |

## The extracted ring

The routed DCO of the first block (8 `dco_x1` stages closed by `nand2_x1`), extracted flat by Magic with R (`extresist`) and C, cut to the ring, in ngspice: frequency at `dco_out` (buffered, 5 fF) for every coarse code at fine 0 and every fine code at coarse 4. Codes are thermometer: code k sets bits 0..k-1. The Liberty column is the period OpenSTA implies (once around the cut loop, rising plus falling, on the routed wires); it uses the stage's default arc (CE = FE = 0), so it is one figure for every code. The Liberty is made from cell netlists with C only; in-cell R (mostly single-contact sources of the starved devices) slows the ring, which is why the two differ (`reports/unmet.md`).

| code | tt_025C_1v80 MHz | ss_100C_1v60 MHz |
|---|---|---|
| coarse 0, fine 0 | 451.9 | 291.3 |
| coarse 1, fine 0 | 458.7 | 295.8 |
| coarse 2, fine 0 | 466.4 | 301.1 |
| coarse 3, fine 0 | 474.6 | 306.7 |
| coarse 4, fine 0 | 481.8 | 311.6 |
| coarse 5, fine 0 | 492.8 | 319.1 |
| coarse 6, fine 0 | 503.2 | 326.2 |
| coarse 7, fine 0 | 514.2 | 333.8 |
| coarse 8, fine 0 | 525.9 | 341.7 |
| coarse 4, fine 0 | 481.8 | 311.6 |
| coarse 4, fine 1 | 482.7 | 312.2 |
| coarse 4, fine 2 | 483.6 | 312.8 |
| coarse 4, fine 3 | 484.6 | 313.5 |
| coarse 4, fine 4 | 485.4 | 314.0 |
| coarse 4, fine 5 | 491.6 | 318.3 |
| coarse 4, fine 6 | 497.3 | 322.2 |
| coarse 4, fine 7 | 503.3 | 326.2 |
| coarse 4, fine 8 | 509.5 | 330.4 |

| corner | coarse range MHz | coarse step min / max | fine range MHz | fine step min / max | monotonic (coarse, fine) | OpenSTA from Liberty MHz |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 451.9 .. 525.9 | 6.79 / 11.70 | 481.8 .. 509.5 | 0.83 / 6.22 | yes, yes | 753.9 |
| ss_100C_1v60 | 291.3 .. 341.7 | 4.55 / 7.92 | 311.6 .. 330.4 | 0.56 / 4.25 | yes, yes | 474.2 |

![dcotdc, routed](block.png)

