# Corners

15 corners: the release three (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95; `make lib`, regenerated in full in CI) and 12 more (tt_n40C_1v80, tt_085C_1v80, tt_125C_1v80, ss_n40C_1v60, ss_025C_1v60, ss_085C_1v60, ss_125C_1v60, ff_025C_1v95, ff_085C_1v95, ff_125C_1v95, sf_025C_1v80, fs_025C_1v80; `make corners`, committed, a sample of their tables re-simulated in CI, `tests/test_corners.py`). Each is the kit's continuous model set (`libs.tech/combined/sky130.lib.spice`, sections tt, ss, ff, sf, fs) at the corner's temperature and supply, on the Magic-extracted netlists (parasitic C), with the code path of `make lib`: one ngspice session per corner (its decks side by side), the corners in parallel.

Not in `views/lib` yet (their balance rows are missing below; the code and vernier benches, which need no Liberty, ran at every corner): ss_085C_1v60, ff_085C_1v95, sf_025C_1v80, fs_025C_1v80.

Run time. `make corners` runs the twelve corners three at a time (`--at-once`): four waves. Here, a
wave of three (sf_025C_1v80, ss_125C_1v60, ff_125C_1v95, started 00:21 on 8 cores shared with other
jobs, load average 11 to 50) finished ss_125C_1v60 in 739 s and ff_125C_1v95 in 771 s, about 1400 s
of CPU a corner; so about 50 minutes for all twelve on 8 otherwise idle cores (the release corners:
three in 692 s, `reports/char.md`). The whole set was not run to the end here: the machine was
shared with three other jobs (load average 50 to 100, free memory down to 0.3 GB), and the first run
lost its corners when the kernel's out-of-memory killer stopped flip-flop constraint benches (about
1.8 GB each, up to three per corner; `characterise` now lets a failed corner stop only itself).

sf_025C_1v80 and fs_025C_1v80 are not characterised: their runs stop in ngspice (`Timestep too small`,
transient aborted) at the end of the slowest input ramp (1.5 ns): every deck of sf, deck0 of fs. The
failure follows the bench's edge times, not the skewed models: the same table point (the inverter
and buffer deck at 1.5 ns and 2 fF, reproduced alone in 10 s) also fails at tt when the settling
window is computed with 5.0 kohm (the estimate given to sf and fs, `unro.char.grid.R_X1`) instead of
tt's 4.0, and passes at sf with 6.0. They need edge times that do not trip ngspice, chosen by a rule
rather than by trying values.

Read with care across rows: the three release files on `main` were written before the chain placer
and lclayout re-laid out the inverters, buffers, vernier pair and dly_x1 (a re-simulation of the tt
file's sample differs by up to 2 % on those cells, `README.md` *Corners*); the extra corners are from
the current layouts. `make lib` regenerates the release three.

## Balance: tpLH/tpHL of every inverting stage, per corner

Over every point of the cell's Liberty table (loads 1 to 64 fF per unit of drive) at input slews up to 0.29 ns (min..max). The bound 0.9..1.1 applies at tt_025C_1v80 only; at the other corners the spread is stated. The kit's `sky130_fd_sc_hd__inv_2` beside it, over its own Liberty table of the same corner (loads 0.5 to 331 fF, the same slews), where the kit ships that corner; it ships none at 85 or 125 C, nor at sf or fs. The last columns: the slower slews (0.65 and 1.5 ns), reported, never bound; there a light load's output can cross 50 % before its input does (a delay of zero or less, counted in the last column, left out of the ratios).

| corner | all our inverting stages | worst stage | within the tt bound | kit inv_2 | ours at slower slews | kit inv_2 at slower slews | delays <= 0 (ours, kit) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.913..1.100 | dly_x2_fl 0.918..1.100 | yes (bound) | 1.462..2.843 | 0.973..1.306 | 1.538..7.342 | 0, 2 |
| ss_100C_1v60 | 0.694..0.888 | dco_x1_fl 0.694..0.819 | no | 1.188..1.651 | 0.339..0.889 | 1.025..1.565 | 0, 0 |
| ff_n40C_1v95 | 1.091..2.374 | inv_x4 1.091..2.374 | no | 1.593..10.427 | 1.232..43.629 | 1.851..8.188 | 18, 9 |
| tt_n40C_1v80 | 1.048..1.498 | inv_x2 1.049..1.498 | no | no kit Liberty | 1.153..4.630 | no kit Liberty | 0, - |
| tt_085C_1v80 | 0.655..0.928 | inv_x2 0.655..0.903 | no | no kit Liberty | 0.210..0.928 | no kit Liberty | 0, - |
| tt_125C_1v80 | 0.449..0.855 | inv_x2 0.449..0.837 | no | no kit Liberty | 0.034..0.843 | no kit Liberty | 10, - |
| ss_n40C_1v60 | 1.115..1.483 | dly_x1_fl 1.212..1.483 | no | 1.579..2.899 | 1.153..1.759 | 1.588..2.565 | 0, 0 |
| ss_025C_1v60 | 0.886..1.120 | dly_x1_fl 0.985..1.120 | no | no kit Liberty | 0.836..1.145 | no kit Liberty | 0, - |
| ss_125C_1v60 | 0.592..0.842 | inv_x2 0.592..0.842 | no | no kit Liberty | 0.134..0.847 | no kit Liberty | 0, - |
| ff_025C_1v95 | 0.945..1.266 | inv_x2 0.971..1.266 | no | no kit Liberty | 1.071..3.942 | no kit Liberty | 0, - |
| ff_125C_1v95 | 0.427..0.930 | inv_x2 0.427..0.897 | no | no kit Liberty | 0.042..0.908 | no kit Liberty | 20, - |

Per stage, at slews up to 0.29 ns (flared twins equal their plain cells to the third decimal and are left out):

| corner | inv_x1 | inv_x2 | inv_x4 | inv_x8 | nand2_x1 | dly_x1 | dly_x2 | csdly_x1 | dco_x1 |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.913..1.033 | 0.914..1.039 | 0.914..1.039 | 0.914..1.039 | 0.923..1.060 | 0.931..1.099 | 0.918..1.100 | 1.002..1.054 | 0.914..1.056 |
| ss_100C_1v60 | 0.742..0.887 | 0.712..0.888 | 0.711..0.888 | 0.711..0.888 | 0.735..0.875 | 0.740..0.868 | 0.713..0.868 | 0.755..0.848 | 0.694..0.819 |
| ff_n40C_1v95 | 1.096..2.069 | 1.091..2.369 | 1.091..2.374 | 1.091..2.371 | 1.144..1.539 | 1.132..1.644 | 1.120..1.764 | 1.248..1.608 | 1.140..1.616 |
| tt_n40C_1v80 | 1.052..1.441 | 1.049..1.498 | 1.049..1.498 | 1.048..1.498 | 1.140..1.306 | 1.135..1.368 | 1.111..1.368 | 1.164..1.302 | 1.091..1.278 |
| tt_085C_1v80 | 0.685..0.903 | 0.655..0.903 | 0.655..0.903 | 0.655..0.903 | 0.773..0.918 | 0.704..0.928 | 0.668..0.928 | 0.814..0.924 | 0.727..0.909 |
| tt_125C_1v80 | 0.495..0.837 | 0.449..0.837 | 0.449..0.837 | 0.450..0.837 | 0.696..0.843 | 0.547..0.841 | 0.497..0.841 | 0.677..0.855 | 0.581..0.837 |
| ss_n40C_1v60 | 1.144..1.351 | 1.137..1.377 | 1.137..1.377 | 1.137..1.376 | 1.189..1.421 | 1.212..1.483 | 1.194..1.482 | 1.154..1.276 | 1.115..1.298 |
| ss_025C_1v60 | 0.946..1.075 | 0.946..1.080 | 0.946..1.080 | 0.946..1.080 | 0.955..1.068 | 0.985..1.120 | 0.963..1.120 | 0.955..1.000 | 0.886..1.001 |
| ss_125C_1v60 | 0.629..0.842 | 0.592..0.842 | 0.592..0.842 | 0.592..0.842 | 0.680..0.824 | 0.655..0.815 | 0.614..0.816 | 0.689..0.801 | 0.614..0.769 |
| ff_025C_1v95 | 0.971..1.218 | 0.971..1.266 | 0.971..1.266 | 0.971..1.265 | 0.945..1.149 | 0.976..1.182 | 0.954..1.182 | 1.091..1.192 | 0.983..1.154 |
| ff_125C_1v95 | 0.478..0.896 | 0.427..0.897 | 0.427..0.897 | 0.428..0.897 | 0.674..0.876 | 0.516..0.930 | 0.463..0.930 | 0.717..0.926 | 0.622..0.926 |

## Codes at every corner

The code bench of `reports/codes.md` (`unro.char.codes`) at every corner: csdly_x1's delay must fall strictly with its code S2..S0 (8 codes), dco_x1's with (CE, FE) = 00, 01, 10, 11, FE the fine step and CE the coarse one. A reversal at any corner fails `make corners` and `tests/test_corners.py`. Result: no reversal at any of the 15 corners.

### Current-starved stage (csdly_x1): delay per code S2..S0

Input ramp 50 ps (20-80 %), load 5 fF, extracted netlist with parasitic C, mean of rise and fall 50 %-50 %. The delay must fall strictly with the code at every corner.

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | monotonic |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 81.0 | 72.8 | 69.5 | 67.8 | 66.7 | 65.9 | 65.4 | 65.0 | yes |
| ss_100C_1v60 | 117.7 | 103.6 | 98.0 | 95.0 | 93.1 | 91.8 | 90.8 | 90.1 | yes |
| ff_n40C_1v95 | 64.0 | 58.2 | 55.9 | 54.7 | 53.9 | 53.4 | 53.1 | 52.8 | yes |
| tt_n40C_1v80 | 82.1 | 73.6 | 70.4 | 68.6 | 67.6 | 66.8 | 66.3 | 65.9 | yes |
| tt_085C_1v80 | 80.4 | 72.3 | 69.0 | 67.3 | 66.1 | 65.4 | 64.8 | 64.4 | yes |
| tt_125C_1v80 | 80.2 | 72.1 | 68.8 | 67.0 | 65.9 | 65.1 | 64.6 | 64.1 | yes |
| ss_n40C_1v60 | 125.0 | 109.1 | 103.1 | 99.9 | 97.9 | 96.6 | 95.6 | 94.9 | yes |
| ss_025C_1v60 | 120.8 | 105.9 | 100.1 | 97.1 | 95.1 | 93.8 | 92.9 | 92.2 | yes |
| ss_085C_1v60 | 118.2 | 104.0 | 98.3 | 95.3 | 93.4 | 92.1 | 91.2 | 90.4 | yes |
| ss_125C_1v60 | 117.0 | 103.1 | 97.5 | 94.5 | 92.6 | 91.3 | 90.3 | 89.6 | yes |
| ff_025C_1v95 | 63.5 | 57.6 | 55.3 | 54.1 | 53.3 | 52.8 | 52.4 | 52.1 | yes |
| ff_085C_1v95 | 63.3 | 57.4 | 55.1 | 53.8 | 53.0 | 52.5 | 52.1 | 51.8 | yes |
| ff_125C_1v95 | 63.3 | 57.4 | 55.0 | 53.7 | 52.9 | 52.4 | 51.9 | 51.6 | yes |
| sf_025C_1v80 | 81.0 | 72.7 | 69.4 | 67.6 | 66.5 | 65.8 | 65.2 | 64.8 | yes |
| fs_025C_1v80 | 84.4 | 75.5 | 72.0 | 70.1 | 69.0 | 68.2 | 67.6 | 67.1 | yes |

### DCO stage (dco_x1): delay per (CE, FE)

Same bench. FE must give the fine step and CE the coarse one (each from CE = FE = 0); the swapped row is the planted fault (CE and FE pins swapped at the instance), which the check must reject.

| corner | 00 | 01 | 10 | 11 | FE step | CE step | check | swapped: FE step | CE step | check |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 70.7 | 66.3 | 62.7 | 61.8 | 4.4 | 7.9 | pass | 7.9 | 4.4 | fails, as it must |
| ss_100C_1v60 | 101.4 | 94.0 | 87.9 | 86.3 | 7.5 | 13.6 | pass | 13.6 | 7.5 | fails, as it must |
| ff_n40C_1v95 | 55.7 | 52.7 | 50.3 | 49.6 | 3.0 | 5.5 | pass | 5.5 | 3.0 | fails, as it must |
| tt_n40C_1v80 | 71.3 | 67.0 | 63.4 | 62.5 | 4.4 | 8.0 | pass | 8.0 | 4.4 | fails, as it must |
| tt_085C_1v80 | 70.4 | 66.0 | 62.4 | 61.4 | 4.4 | 8.0 | pass | 8.0 | 4.4 | fails, as it must |
| tt_125C_1v80 | 70.3 | 65.9 | 62.2 | 61.3 | 4.4 | 8.1 | pass | 8.1 | 4.4 | fails, as it must |
| ss_n40C_1v60 | 106.4 | 98.4 | 91.9 | 90.2 | 8.0 | 14.6 | pass | 14.6 | 8.0 | fails, as it must |
| ss_025C_1v60 | 103.4 | 95.8 | 89.5 | 88.0 | 7.7 | 13.9 | pass | 13.9 | 7.7 | fails, as it must |
| ss_085C_1v60 | 101.7 | 94.3 | 88.1 | 86.6 | 7.5 | 13.6 | pass | 13.6 | 7.5 | fails, as it must |
| ss_125C_1v60 | 101.0 | 93.6 | 87.5 | 85.9 | 7.4 | 13.5 | pass | 13.5 | 7.4 | fails, as it must |
| ff_025C_1v95 | 55.5 | 52.4 | 49.9 | 49.3 | 3.1 | 5.6 | pass | 5.6 | 3.1 | fails, as it must |
| ff_085C_1v95 | 55.5 | 52.4 | 49.8 | 49.2 | 3.1 | 5.7 | pass | 5.7 | 3.1 | fails, as it must |
| ff_125C_1v95 | 55.7 | 52.5 | 49.9 | 49.2 | 3.2 | 5.8 | pass | 5.8 | 3.2 | fails, as it must |
| sf_025C_1v80 | 70.3 | 65.8 | 62.2 | 61.2 | 4.5 | 8.1 | pass | 8.1 | 4.5 | fails, as it must |
| fs_025C_1v80 | 73.6 | 69.0 | 65.2 | 64.3 | 4.6 | 8.3 | pass | 8.3 | 4.6 | fails, as it must |

### Swing of the current-starved stage at its weakest code

Stated: at tt and ss, code 0, a square wave at 500 MHz into 10 fF, the output swings at least 95 % of VDD.

| corner | swing / VDD |
|---|---|
| tt_025C_1v80 | 1.050 |
| ss_100C_1v60 | 1.055 |
| ff_n40C_1v95 | 1.044 |
| tt_n40C_1v80 | 1.054 |
| tt_085C_1v80 | 1.047 |
| tt_125C_1v80 | 1.045 |
| ss_n40C_1v60 | 1.061 |
| ss_025C_1v60 | 1.060 |
| ss_085C_1v60 | 1.057 |
| ss_125C_1v60 | 1.053 |
| ff_025C_1v95 | 1.041 |
| ff_085C_1v95 | 1.038 |
| ff_125C_1v95 | 1.036 |
| sf_025C_1v80 | 1.048 |
| fs_025C_1v80 | 1.053 |

## What a calibration must cover

| across the corners | min (ps) | at | max (ps) | at |
|---|---|---|---|---|
| DCO FE (fine) step | 3.0 | ff_n40C_1v95 | 8.0 | ss_n40C_1v60 |
| DCO CE (coarse) step | 5.5 | ff_n40C_1v95 | 14.6 | ss_n40C_1v60 |
| DCO stage delay at 00 (slowest) | 55.5 | ff_025C_1v95 | 106.4 | ss_n40C_1v60 |
| DCO stage delay at 11 (fastest) | 49.2 | ff_085C_1v95 | 90.2 | ss_n40C_1v60 |
| csdly_x1 delay, code 0 | 63.3 | ff_085C_1v95 | 125.0 | ss_n40C_1v60 |
| csdly_x1 delay, code 7 | 51.6 | ff_125C_1v95 | 94.9 | ss_n40C_1v60 |
| vernier slow - fast | 6.0 | ff_125C_1v95 | 26.7 | ss_n40C_1v60 |

### Vernier pair (vdly_slow, vdly_fast)

Stated resolution at tt: slow - fast = 10 ps +- 25 % per element, each element third in a line of four of its kind, every output also loaded by 2 fF (the sampling flip-flop), extracted netlists with parasitic C, mean of rise and fall.

| corner | slow ps | fast ps | slow - fast ps | vs tt |
|---|---|---|---|---|
| tt_025C_1v80 | 84.2 | 72.5 | 11.7 | +0.0 % |
| ss_100C_1v60 | 131.2 | 106.8 | 24.4 | +108.5 % |
| ff_n40C_1v95 | 62.2 | 53.7 | 8.5 | -27.3 % |
| tt_n40C_1v80 | 83.1 | 70.4 | 12.7 | +8.6 % |
| tt_085C_1v80 | 85.0 | 74.3 | 10.8 | -7.9 % |
| tt_125C_1v80 | 85.5 | 75.4 | 10.1 | -13.3 % |
| ss_n40C_1v60 | 134.7 | 107.9 | 26.7 | +128.7 % |
| ss_025C_1v60 | 132.7 | 107.1 | 25.7 | +119.3 % |
| ss_085C_1v60 | 131.5 | 106.8 | 24.6 | +110.7 % |
| ss_125C_1v60 | 130.7 | 106.8 | 23.9 | +104.7 % |
| ff_025C_1v95 | 63.3 | 55.7 | 7.5 | -35.8 % |
| ff_085C_1v95 | 64.2 | 57.6 | 6.6 | -43.5 % |
| ff_125C_1v95 | 64.9 | 58.9 | 6.0 | -48.6 % |
| sf_025C_1v80 | 81.9 | 71.9 | 10.0 | -14.5 % |
| fs_025C_1v80 | 88.8 | 74.4 | 14.4 | +23.4 % |
