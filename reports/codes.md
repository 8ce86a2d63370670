# Delay codes and the vernier pair

## Current-starved stage (csdly_x1): delay per code S2..S0

Input ramp 50 ps (20-80 %), load 5 fF, extracted netlist with parasitic C, mean of rise and fall 50 %-50 %. The delay must fall strictly with the code at every corner.

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | monotonic |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 81.0 | 72.8 | 69.5 | 67.8 | 66.7 | 65.9 | 65.4 | 65.0 | yes |
| ss_100C_1v60 | 117.7 | 103.6 | 98.0 | 95.0 | 93.1 | 91.8 | 90.8 | 90.1 | yes |
| ff_n40C_1v95 | 64.0 | 58.2 | 55.9 | 54.7 | 53.9 | 53.4 | 53.1 | 52.8 | yes |

## DCO stage (dco_x1): delay per (CE, FE)

Same bench. FE must give the fine step and CE the coarse one (each from CE = FE = 0); the swapped row is the planted fault (CE and FE pins swapped at the instance), which the check must reject.

| corner | 00 | 01 | 10 | 11 | FE step | CE step | check | swapped: FE step | CE step | check |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 70.8 | 66.5 | 62.9 | 62.1 | 4.3 | 7.9 | pass | 7.9 | 4.3 | fails, as it must |
| ss_100C_1v60 | 101.5 | 94.1 | 88.1 | 86.5 | 7.4 | 13.4 | pass | 13.4 | 7.4 | fails, as it must |
| ff_n40C_1v95 | 56.0 | 53.0 | 50.6 | 50.0 | 3.0 | 5.4 | pass | 5.4 | 3.0 | fails, as it must |

## Swing of the current-starved stage at its weakest code

Stated: at tt and ss, code 0, a square wave at 500 MHz into 10 fF, the output swings at least 95 % of VDD.

| corner | swing / VDD |
|---|---|
| tt_025C_1v80 | 1.050 |
| ss_100C_1v60 | 1.055 |
| ff_n40C_1v95 | 1.044 |

## Vernier pair (vdly_slow, vdly_fast)

Stated resolution at tt: slow - fast = 10 ps +- 25 % per element, each element third in a line of four of its kind, every output also loaded by 2 fF (the sampling flip-flop), extracted netlists with parasitic C, mean of rise and fall.

| corner | slow ps | fast ps | slow - fast ps | vs tt |
|---|---|---|---|---|
| tt_025C_1v80 | 84.2 | 72.5 | 11.7 | +0.0 % |
| ss_100C_1v60 | 131.2 | 106.8 | 24.4 | +108.5 % |
| ff_n40C_1v95 | 62.2 | 53.7 | 8.5 | -27.3 % |
