# Delay codes and the vernier pair

Code tables of the current-starved stage and the DCO stage come with those cells (not yet in the library).

## Vernier pair (vdly_slow, vdly_fast)

Stated resolution at tt: slow - fast = 10 ps +- 25 % per element, each element third in a line of four of its kind, every output also loaded by 2 fF (the sampling flip-flop), extracted netlists with parasitic C, mean of rise and fall.

| corner | slow ps | fast ps | slow - fast ps | vs tt |
|---|---|---|---|---|
| tt_025C_1v80 | 83.6 | 72.6 | 11.0 | +0.0 % |
| ss_100C_1v60 | 130.4 | 107.1 | 23.4 | +112.4 % |
| ff_n40C_1v95 | 61.7 | 53.7 | 8.0 | -27.7 % |
