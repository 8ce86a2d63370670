# Placer per cell: the stand-in or lclayout

Written by `python -m unro placers` (`unro.char.placer.py`), with `reports/placer.toml`, the
sign-off record of lclayout's layouts that `unro/layout/cell.py` reads at build time;
`tests/test_placer.py` requires both to equal a fresh run. Every cell with devices is laid out by
both placers, plain and flared, through the same post-pass (`unro.layout.finish`), flare and
checks as a shipped cell. The build ships lclayout's layout when it is strictly narrower than
the stand-in's and this record holds that very layout (by digest), and its flared twin's, as
clean; a tie or anything else keeps the stand-in. Where lclayout's lower bound (one device per
0.69 um column) is already no narrower than the stand-in, the build does not run it at all.

Shipped: 2 cells from lclayout, 40 from the stand-in (plain and flared counted apart).

Checks, per layout: Magic `drc(full)` / KLayout `sky130A_mr.drc` errors summed over the two
contexts (between taps, 3 x 2 array), netgen LVS against the CDL, row invariants broken, LEF
problems, and for inverting cells tpLH/tpHL min..max over the balance loads (bound 0.9..1.1);
**FAIL** marks a layout that fails any check. Delay: the cell's first timing arc (other inputs
at its side state), tpLH / tpHL in ps, 50 %-50 %, at tt, 25 C, 1.8 V, input slew 0.12 ns
(20-80 %), 8 fF per unit of drive, on the Magic-extracted netlist with
parasitic C, in ngspice with the kit's continuous models `libs.tech/combined/sky130.lib.spice`
(section tt): our sign-off set. `-`: no arc (tie, decap, diode, the flip-flop's clocked arc).

| cell | built by | stand-in um | lclayout um | stand-in checks | lclayout checks | stand-in delay ps | lclayout delay ps |
|---|---|---|---|---|---|---|---|
| unro12t_inv_x1 | stand-in | 1.38 | 1.38 | 0 / 0, match, 0, 0, 0.98..0.99 | 0 / 0, match, 0, 0, 0.98..0.99 | 83.0 / 82.2 | 83.9 / 83.3 |
| unro12t_inv_x1_fl | stand-in | 1.38 | 1.38 | 0 / 0, match, 0, 0, 0.98..0.99 | 0 / 0, match, 0, 0, 0.98..0.99 | 82.9 / 82.2 | 83.9 / 83.3 |
| unro12t_inv_x2 | stand-in | 1.38 | 2.30 | 0 / 0, match, 0, 0, 0.98..0.99 | 0 / 0, match, 0, 0, 0.98..0.99 | 80.9 / 80.0 | 83.9 / 83.2 |
| unro12t_inv_x2_fl | stand-in | 1.38 | 2.30 | 0 / 0, match, 0, 0, 0.98..0.99 | 0 / 0, match, 0, 0, 0.98..0.99 | 80.9 / 80.0 | 83.9 / 83.2 |
| unro12t_inv_x4 | stand-in | 2.30 | 3.68 | 0 / 0, match, 0, 0, 0.98..0.99 | 0 / 0, match, 0, 0, 0.98..0.99 | 80.9 / 80.1 | 82.8 / 82.1 |
| unro12t_inv_x4_fl | stand-in | 2.30 | 3.68 | 0 / 0, match, 0, 0, 0.98..0.99 | 0 / 0, match, 0, 0, 0.98..0.99 | 80.9 / 80.1 | 82.8 / 82.1 |
| unro12t_inv_x8 | stand-in | 4.14 | 6.44 | 0 / 0, match, 0, 0, 0.98..0.99 | 0 / 0, match, 0, 0, 0.98..0.99 | 80.9 / 80.1 | 82.0 / 81.2 |
| unro12t_inv_x8_fl | stand-in | 4.14 | 6.44 | 0 / 0, match, 0, 0, 0.98..0.99 | 0 / 0, match, 0, 0, 0.98..0.99 | 80.9 / 80.1 | 82.0 / 81.2 |
| unro12t_buf_x2 | stand-in | 1.84 | 2.76 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | 123.7 / 131.7 | 128.1 / 136.0 |
| unro12t_buf_x2_fl | stand-in | 1.84 | 2.76 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | 123.7 / 131.7 | 128.1 / 136.0 |
| unro12t_buf_x4 | stand-in | 2.76 | 4.14 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | 154.2 / 164.0 | 158.9 / 168.6 |
| unro12t_buf_x4_fl | stand-in | 2.76 | 4.14 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | 154.2 / 164.0 | 158.9 / 168.6 |
| unro12t_tiehi | stand-in | 1.38 | 1.38 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | - | - |
| unro12t_tiehi_fl | stand-in | 1.38 | 1.38 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | - | - |
| unro12t_tielo | stand-in | 1.38 | 1.38 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 1 **FAIL** | - | - |
| unro12t_tielo_fl | stand-in | 1.38 | 1.38 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 1 **FAIL** | - | - |
| unro12t_decap_x4 | stand-in | 2.30 | 3.68 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | - | - |
| unro12t_decap_x4_fl | stand-in | 2.30 | 3.68 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | - | - |
| unro12t_decap_x8 | stand-in | 4.14 | - | 0 / 0, match, 0, 0 | - | - | - |
| unro12t_decap_x8_fl | stand-in | 4.14 | - | 0 / 0, match, 0, 0 | - | - | - |
| unro12t_vdly_fast | stand-in | 1.84 | 2.76 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | 108.8 / 115.7 | 113.1 / 119.9 |
| unro12t_vdly_fast_fl | stand-in | 1.84 | 2.76 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | 108.8 / 115.7 | 113.1 / 119.9 |
| unro12t_vdly_slow | stand-in | 1.84 | 2.30 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | 122.3 / 130.2 | 130.4 / 138.3 |
| unro12t_vdly_slow_fl | stand-in | 1.84 | 2.30 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | 122.3 / 130.2 | 130.4 / 138.4 |
| unro12t_nand2_x1 | stand-in | 3.22 | - | 0 / 0, match, 0, 0, 1.02..1.06 | - | 127.8 / 121.2 | - |
| unro12t_nand2_x1_fl | stand-in | 3.22 | - | 0 / 0, match, 0, 0, 1.02..1.06 | - | 127.8 / 121.2 | - |
| unro12t_dly_x1 | **lclayout** | 2.76 | 2.30 | 0 / 0, match, 0, 0, 0.97..1.08 | 0 / 0, match, 0, 0, 0.98..1.08 | 116.2 / 114.0 | 117.0 / 114.4 |
| unro12t_dly_x1_fl | **lclayout** | 2.76 | 2.30 | 0 / 0, match, 0, 0, 0.97..1.08 | 0 / 0, match, 0, 0, 0.98..1.08 | 116.2 / 114.0 | 117.0 / 114.4 |
| unro12t_dly_x2 | stand-in | 3.68 | - | 0 / 0, match, 0, 0, 0.98..1.08 | - | 117.3 / 114.7 | - |
| unro12t_dly_x2_fl | stand-in | 3.68 | - | 0 / 0, match, 0, 0, 0.98..1.08 | - | 117.3 / 114.7 | - |
| unro12t_csdly_x1 | stand-in | 12.88 | - | 0 / 0, match, 0, 0, 1.02..1.05 | - | 135.7 / 129.6 | - |
| unro12t_csdly_x1_fl | stand-in | 12.88 | - | 0 / 0, match, 0, 0, 1.02..1.05 | - | 135.7 / 129.6 | - |
| unro12t_dco_x1 | stand-in | 8.28 | - | 0 / 0, match, 0, 0, 0.99..1.06 | - | 119.1 / 116.4 | - |
| unro12t_dco_x1_fl | stand-in | 8.28 | - | 0 / 0, match, 0, 0, 0.99..1.06 | - | 119.1 / 116.4 | - |
| unro12t_mux2_x1 | stand-in | 4.14 | 5.06 | 0 / 0, match, 0, 0 | 28 / 2, match, 0, 0 **FAIL** | 173.7 / 181.4 | 167.8 / 174.7 |
| unro12t_mux2_x1_fl | stand-in | 4.14 | 5.06 | 0 / 0, match, 0, 0 | 28 / 2, match, 0, 0 **FAIL** | 173.7 / 181.4 | 167.8 / 174.7 |
| unro12t_tdcff_x1 | stand-in | 13.34 | - | 0 / 0, match, 0, 0 | - | - | - |
| unro12t_tdcff_x1_fl | stand-in | 13.34 | - | 0 / 0, match, 0, 0 | - | - | - |
| unro12t_rlat_x1 | stand-in | 9.66 | 7.82 | 0 / 0, match, 0, 0 | 168 / 12, match, 0, 1 **FAIL** | 433.4 / 376.4 | 365.7 / 320.6 |
| unro12t_rlat_x1_fl | stand-in | 9.66 | 7.82 | 0 / 0, match, 0, 0 | 168 / 12, match, 0, 1 **FAIL** | 433.4 / 376.4 | 365.7 / 320.6 |
| unro12t_diode | stand-in | 1.38 | 1.38 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | - | - |
| unro12t_diode_fl | stand-in | 1.38 | 1.38 | 0 / 0, match, 0, 0 | 0 / 0, match, 0, 0 | - | - |

## Why

| cell | reason |
|---|---|
| unro12t_inv_x1 | lclayout not narrower (1.38 um against 1.38 um) |
| unro12t_inv_x1_fl | lclayout not narrower (1.38 um against 1.38 um) |
| unro12t_inv_x2 | lclayout not run: it cannot be narrower than 1.84 um (one device per 0.69 um column) |
| unro12t_inv_x2_fl | lclayout not run: it cannot be narrower than 1.84 um (one device per 0.69 um column) |
| unro12t_inv_x4 | lclayout not run: it cannot be narrower than 3.22 um (one device per 0.69 um column) |
| unro12t_inv_x4_fl | lclayout not run: it cannot be narrower than 3.22 um (one device per 0.69 um column) |
| unro12t_inv_x8 | lclayout not run: it cannot be narrower than 5.98 um (one device per 0.69 um column) |
| unro12t_inv_x8_fl | lclayout not run: it cannot be narrower than 5.98 um (one device per 0.69 um column) |
| unro12t_buf_x2 | lclayout not run: it cannot be narrower than 2.30 um (one device per 0.69 um column) |
| unro12t_buf_x2_fl | lclayout not run: it cannot be narrower than 2.30 um (one device per 0.69 um column) |
| unro12t_buf_x4 | lclayout not run: it cannot be narrower than 3.68 um (one device per 0.69 um column) |
| unro12t_buf_x4_fl | lclayout not run: it cannot be narrower than 3.68 um (one device per 0.69 um column) |
| unro12t_tiehi | lclayout not narrower (1.38 um against 1.38 um) |
| unro12t_tiehi_fl | lclayout not narrower (1.38 um against 1.38 um) |
| unro12t_tielo | lclayout not narrower (1.38 um against 1.38 um) |
| unro12t_tielo_fl | lclayout not narrower (1.38 um against 1.38 um) |
| unro12t_decap_x4 | lclayout not run: it cannot be narrower than 3.22 um (one device per 0.69 um column) |
| unro12t_decap_x4_fl | lclayout not run: it cannot be narrower than 3.22 um (one device per 0.69 um column) |
| unro12t_decap_x8 | lclayout not run: it cannot be narrower than 5.98 um (one device per 0.69 um column) |
| unro12t_decap_x8_fl | lclayout not run: it cannot be narrower than 5.98 um (one device per 0.69 um column) |
| unro12t_vdly_fast | lclayout not run: it cannot be narrower than 2.30 um (one device per 0.69 um column) |
| unro12t_vdly_fast_fl | lclayout not run: it cannot be narrower than 2.30 um (one device per 0.69 um column) |
| unro12t_vdly_slow | lclayout not run: it cannot be narrower than 1.84 um (one device per 0.69 um column) |
| unro12t_vdly_slow_fl | lclayout not run: it cannot be narrower than 1.84 um (one device per 0.69 um column) |
| unro12t_nand2_x1 | lclayout not run: it cannot be narrower than 3.22 um (one device per 0.69 um column) |
| unro12t_nand2_x1_fl | lclayout not run: it cannot be narrower than 3.22 um (one device per 0.69 um column) |
| unro12t_dly_x1 | lclayout narrower (2.30 um against 2.76 um) and signed off |
| unro12t_dly_x1_fl | lclayout narrower (2.30 um against 2.76 um) and signed off |
| unro12t_dly_x2 | lclayout's li1 of N1 runs on the VGND rail's track and would touch the rail's li1 |
| unro12t_dly_x2_fl | lclayout's li1 of N1 runs on the VGND rail's track and would touch the rail's li1 |
| unro12t_csdly_x1 | lclayout not run: meta picks HierarchicalPlacer: 4! x 6! sub-cell orders x 5000+^2 inner tours > 1e+06, and 26 devices > 16 for smt |
| unro12t_csdly_x1_fl | lclayout not run: meta picks HierarchicalPlacer: 4! x 6! sub-cell orders x 5000+^2 inner tours > 1e+06, and 26 devices > 16 for smt |
| unro12t_dco_x1 | lclayout not run: meta picks HierarchicalPlacer: 3! x 3! sub-cell orders x 5000+^2 inner tours > 1e+06, and 18 devices > 16 for smt |
| unro12t_dco_x1_fl | lclayout not run: meta picks HierarchicalPlacer: 3! x 3! sub-cell orders x 5000+^2 inner tours > 1e+06, and 18 devices > 16 for smt |
| unro12t_mux2_x1 | lclayout not run: it cannot be narrower than 4.60 um (one device per 0.69 um column) |
| unro12t_mux2_x1_fl | lclayout not run: it cannot be narrower than 4.60 um (one device per 0.69 um column) |
| unro12t_tdcff_x1 | lclayout not run: meta picks HierarchicalPlacer: 7! x 7! sub-cell orders x 2^2 inner tours > 1e+06, and 26 devices > 16 for smt |
| unro12t_tdcff_x1_fl | lclayout not run: meta picks HierarchicalPlacer: 7! x 7! sub-cell orders x 2^2 inner tours > 1e+06, and 26 devices > 16 for smt |
| unro12t_rlat_x1 | lclayout's unro12t_rlat_x1 failed sign-off: Magic DRC array: Local interconnect spacing < 0.17um (li.3) x120, Metal1 spacing < 0.14um (met1.2) x24; Magic DRC taps: Local interconnect spacing < 0.17um (li.3) x20, Metal1 spacing < 0.14um (met1.2) x4; KLayout DRC array: li.3 x5, m1.2 x1; KLayout DRC taps: li.3 x5, m1.2 x1; LEF: unro12t_rlat_x1.lef: cell unro12t_rlat_x1 pin R: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block |
| unro12t_rlat_x1_fl | lclayout's unro12t_rlat_x1 failed sign-off: Magic DRC array: Local interconnect spacing < 0.17um (li.3) x120, Metal1 spacing < 0.14um (met1.2) x24; Magic DRC taps: Local interconnect spacing < 0.17um (li.3) x20, Metal1 spacing < 0.14um (met1.2) x4; KLayout DRC array: li.3 x5, m1.2 x1; KLayout DRC taps: li.3 x5, m1.2 x1; LEF: unro12t_rlat_x1.lef: cell unro12t_rlat_x1 pin R: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block |
| unro12t_diode | lclayout not narrower (1.38 um against 1.38 um) |
| unro12t_diode_fl | lclayout not narrower (1.38 um against 1.38 um) |

## lclayout runs

Placer: what `unro.layout.lclayout.plan` ran, from counting what lclayout's `meta` placer would
search (a search over 1e6 is not started; `smt` is tried instead up to 16 devices). Shift: the
whole layout moved right so that pins meet li1 tracks (`pins_to_tracks`). Straps: pins that
needed an li1 strap to their track. li.5 / li.6: li1 added past licons / to small pieces by
`prepare`.

| cell | placer | result | shift | straps | li.5 / li.6 repairs |
|---|---|---|---|---|---|
| unro12t_inv_x1 | --placer meta; meta picks EulerPlacer: 2 x 2 row tours | built | - | Y | 5 / 0 |
| unro12t_inv_x2 | --placer meta; meta picks EulerPlacer: 2 x 2 row tours | built | - | - | 7 / 0 |
| unro12t_inv_x4 | --placer meta; meta picks EulerPlacer: 24 x 24 row tours | built | - | - | 10 / 0 |
| unro12t_inv_x8 | --placer smt; meta picks EulerPlacer: 5000+ x 5000+ row tours > 1e+06; smt instead (16 devices) | built | - | - | 14 / 0 |
| unro12t_buf_x2 | --placer meta; meta picks EulerPlacer: 4 x 4 row tours | built | - | Y | 11 / 0 |
| unro12t_buf_x4 | --placer meta; meta picks EulerPlacer: 48 x 48 row tours | built | - | - | 14 / 0 |
| unro12t_tiehi | --placer meta; meta picks EulerPlacer: 2 x 2 row tours | built | - | HI | 6 / 0 |
| unro12t_tielo | --placer meta; meta picks EulerPlacer: 2 x 2 row tours | built | - | LO | 6 / 0 |
| unro12t_decap_x4 | --placer meta; meta picks EulerPlacer: 24 x 24 row tours | built | - | - | 9 / 0 |
| unro12t_decap_x8 | - | not run: meta picks EulerPlacer: 5000+ x 5000+ row tours > 1e+06; smt would need 16 columns (gates facing only the same net), not started | - | - | 0 / 0 |
| unro12t_vdly_fast | --placer meta; meta picks EulerPlacer: 4 x 4 row tours | built | - | Y | 11 / 0 |
| unro12t_vdly_slow | --placer meta; meta picks EulerPlacer: 2 x 2 row tours | built | - | Y | 9 / 0 |
| unro12t_nand2_x1 | --placer meta; meta picks EulerPlacer: 8 x 2 row tours | lclayout's li1 of N1 runs on the VGND rail's track and would touch the rail's li1 | - | - | 10 / 0 |
| unro12t_dly_x1 | --placer meta; meta picks EulerPlacer: 2 x 2 row tours | built | - | A, Y | 7 / 0 |
| unro12t_dly_x2 | --placer meta; meta picks EulerPlacer: 8 x 8 row tours | lclayout's li1 of N1 runs on the VGND rail's track and would touch the rail's li1 | - | - | 11 / 0 |
| unro12t_csdly_x1 | - | not run: meta picks HierarchicalPlacer: 4! x 6! sub-cell orders x 5000+^2 inner tours > 1e+06, and 26 devices > 16 for smt | - | - | 0 / 0 |
| unro12t_dco_x1 | - | not run: meta picks HierarchicalPlacer: 3! x 3! sub-cell orders x 5000+^2 inner tours > 1e+06, and 18 devices > 16 for smt | - | - | 0 / 0 |
| unro12t_mux2_x1 | --placer meta; meta picks EulerPlacer: 4 x 4 row tours | built | - | Y | 16 / 0 |
| unro12t_tdcff_x1 | - | not run: meta picks HierarchicalPlacer: 7! x 7! sub-cell orders x 2^2 inner tours > 1e+06, and 26 devices > 16 for smt | - | - | 0 / 0 |
| unro12t_rlat_x1 | --placer meta; meta picks EulerPlacer: 576 x 96 row tours | built | shifted right by 0.23 um | Q | 27 / 0 |
| unro12t_diode | --placer meta; meta picks EulerPlacer: 2 x 2 row tours | built | - | DIODE | 4 / 0 |

## The vernier pair

vdly_slow and vdly_fast are checked together too: their stated resolution (slow - fast, 10 ps +- 25 % at tt,
`unro.char.vernier`'s bench) is measured on the pair as it would ship wherever lclayout would
build either; a layout of lclayout that breaks it fails here.

lclayout builds neither: the pair is the stand-in's, as `reports/codes.md` measures it.

## lclayout layouts that fail a check

- unro12t_tielo: LEF: unro12t_tielo.lef: cell unro12t_tielo pin LO: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block
- unro12t_tielo_fl: LEF: unro12t_tielo_fl.lef: cell unro12t_tielo_fl pin LO: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block
- unro12t_mux2_x1: Magic DRC array: Core local interconnect spacing < 0.14um (li.c2) x12, Local interconnect spacing < 0.17um (li.3) x12; Magic DRC taps: Core local interconnect spacing < 0.14um (li.c2) x2, Local interconnect spacing < 0.17um (li.3) x2; KLayout DRC array: li.3 x1; KLayout DRC taps: li.3 x1
- unro12t_mux2_x1_fl: Magic DRC array: Core local interconnect spacing < 0.14um (li.c2) x12, Local interconnect spacing < 0.17um (li.3) x12; Magic DRC taps: Core local interconnect spacing < 0.14um (li.c2) x2, Local interconnect spacing < 0.17um (li.3) x2; KLayout DRC array: li.3 x1; KLayout DRC taps: li.3 x1
- unro12t_rlat_x1: Magic DRC array: Local interconnect spacing < 0.17um (li.3) x120, Metal1 spacing < 0.14um (met1.2) x24; Magic DRC taps: Local interconnect spacing < 0.17um (li.3) x20, Metal1 spacing < 0.14um (met1.2) x4; KLayout DRC array: li.3 x5, m1.2 x1; KLayout DRC taps: li.3 x5, m1.2 x1; LEF: unro12t_rlat_x1.lef: cell unro12t_rlat_x1 pin R: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block
- unro12t_rlat_x1_fl: Magic DRC array: Local interconnect spacing < 0.17um (li.3) x120, Metal1 spacing < 0.14um (met1.2) x24; Magic DRC taps: Local interconnect spacing < 0.17um (li.3) x20, Metal1 spacing < 0.14um (met1.2) x4; KLayout DRC array: li.3 x5, m1.2 x1; KLayout DRC taps: li.3 x5, m1.2 x1; LEF: unro12t_rlat_x1_fl.lef: cell unro12t_rlat_x1_fl pin R: no via landing on its li1 keeps met1.2 and mcon.2 to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block
