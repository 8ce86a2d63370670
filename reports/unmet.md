# Figures not yet met

One list; CI prints it (`make unmet`), and `make release` refuses while it holds a row.

| figure | stated | measured | where | what it needs |
|---|---|---|---|---|
| Liberty of the starved stages against extraction with R | the Liberty's delays are those of the extracted cell | a ring of 8 bare `dco_x1` + `nand2_x1` (with the earlier 6.90 um nand2_x1): 949 MHz on C-only netlists (what the Liberty is made from), 742 MHz with R and C (tt); the routed block's ring 452 MHz extracted against 755 MHz from OpenSTA on the Liberty (tt, coarse 0) | `reports/block.md` | characterise on netlists with R (Magic `extresist`), at least for the starved stages, and compare the ring again |
| cell width against the kit's cell of the same function and drive | <= 1.00 (nand2 <= 2.00) | met by inv_x1..x8, buf_x2, buf_x4, tie, vdly, dly_x1 and mux2_x1 (4.14, mux2_1; 5.98 before the dense rows) (1.00 or less); over: tdcff_x1 1.81 (dfxtp_1), rlat_x1 1.62 (dlrtp_1), diode 1.50 (diode_2, a diode device; ours is an off nfet and an off pfet), nand2_x1 2.33 (3.22 um; 6.90 before), dly_x2 1.14 (3.68 um, einvp_2; 4.14 before) | `reports/cells.md` | tdcff and rlat: channel room for their crossing nets (no dense attempt routes them); nand2 and dly_x2: one site fewer in a dense row that still leaves every input pad a via landing (`unro.layout.access`) |
| lclayout builds the cells where it is narrower | the mission's placer | ships dly_x1 (plain and flared; repeatable, pins on our tracks: 2.30 against the stand-in's 2.76); cannot be narrower than the stand-in (one device per 0.69 um column), not run: inv_x2..x8, buf_x2, buf_x4, decaps, the vernier pair, nand2_x1, mux2_x1; as narrow, so the stand-in ships: inv_x1, ties, diode; fails: dly_x2 (signal li1 on a rail track), rlat_x1 (li.3, met1.2, and pin R without a via landing); not started: csdly_x1, dco_x1, tdcff_x1 (its placement search) | `reports/placer.md`, README *Placer* | a gate pitch of 0.46 um (it routes at 0.69 only), an li1 rail lclayout respects without dropping source contacts, a search that finishes on the large cells |
| RTL mapped onto unro12t alone | <= 1.5 x the kit's hd area (the height ratio) | `flow/counter` (8-bit up/down, saturating), Yosys `synth` + `dfflibmap` + `abc` on each tt Liberty: 2042 um2 against the kit's 523 um2 (3.9 x; it was 3489 um2, 6.7 x, with the 6.90 um nand2_x1), 94 of its 158 cells NAND2; no cell for a flip-flop with asynchronous reset | `flow/counter` (no report holds this figure) | nor2, and2, or2, aoi21, oai21, xor2, xnor2, dfr, icg, clock buffers |
| csdly_x1 code linearity | \|DNL\| <= 0.5 LSB, \|INL\| <= 1 LSB over 8 codes at tt after extraction | monotonic but binary-weighted: steps 8.2, 3.3, 1.7, 1.1, 0.8, 0.5, 0.4 ps at tt | `reports/codes.md` | starving devices sized for equal delay steps |
| Liberty corners -40 to 125 C | phase 2: tt, ss, ff at -40, 25, 85, 125 C and sf, fs at 25 C (14 corners) | 3 corners (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95); `python -m unro corners`, the sample re-simulation and 8 extra corners exist in history (branch recorded, not applied, in the merge be36c4b) but predate the per-code Liberty; sf/fs stop with 'timestep too small' at the 1.5 ns ramp | `views/lib/` | apply that branch, fix the slowest ramp's edge timing at sf/fs, run make corners (about 50 min on 8 idle cores) |
| low-supply family (pfet_01v8_lvt) | phase 2: a family balanced at 1.20 V | not built | - | a pfet_01v8_lvt cell family sized and balanced at 1.20 V, and its corners |
| vernier TDC cell `vtdc8` and mismatch figures | phase 2: 8 taps pitch-matched, DNL/INL; sigma per stage from the kit's mismatch models | not built, not measured | - | the 8-tap cell drawn pitch-matched, and a mismatch bench on the kit's mismatch models |
| a factor of 2 in the smallest setup and hold entries | `shared/cases/c-constraint-points`: a copy of the Liberty with any one of its 72 entries doubled or halved fails (limit: 5 ps or 5 % of the answer, whichever is larger) | 70 of 72 doubled and 69 of 72 halved fail; not caught (`tests/test_constraint_points.py`, by the limit's arithmetic): answers.csv line 52 (ff, tdcff_x1 setup, D rise, 1.5 / 0.01 ns: -2.8 ps) doubled and halved, line 72 (ff, rlat_x1 setup, D fall, 1.5 / 0.01 ns: -3.9 ps) doubled and halved, line 60 (ff, tdcff_x1 hold, D rise, 1.5 / 0.01 ns: 10.0 ps) halved: each damaged value lies within 5 ps of its answer | `tests/test_constraint_points.py` | a limit under about 1.4 ps for entries under 10 ps, which needs the benches to agree better than they do (the committed entries lie up to 1.9 ps from the case's answers) |
| CI within 60 minutes on 2 cores | `.ci/run` ends within 60 minutes on the machine CI has, which may have 2 cores (the mission) | 2 cores of the faster machines here, idle: 53.6 min at 2efda24 (2026-12-19), 46.3 and 55.2 min for the work before (2026-12-18); 2 cores of the machine here on 2026-12-20, idle but for seconds of a check on other cores: 105.4 min at 0771712 (the same work as 2efda24, 11937 CPU seconds against 6038); another machine of this kind, as reported (7fea9d9): 89.7 min, its stages up to the tests 1.64 times as long as on 2026-12-18 (its tests beside other work) | README *How long CI takes* | about half the CPU time (CI's work is about 6000 CPU seconds on the faster machines, 11900 on the slowest seen; the characterisation about 43 % of it, the tests' independent benches most of the tests' 35 %), or a CI machine as fast as the faster ones |
