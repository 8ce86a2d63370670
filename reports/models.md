# The two model sets of the kit

Our sign-off set is the continuous one, `libs.tech/combined/sky130.lib.spice`: every Liberty, report and datasheet figure stands on it.
The kit also ships the micro-binned set, `libs.tech/ngspice/sky130.lib.spice`, accurate only at the widths and lengths it was binned at.
Here the same extracted netlists (parasitic C) run on both at tt (25 C, 1.80 V), through the same
benches as sign-off and characterisation (`python -m unro models`, unro.views.models).

## Balance (tpLH/tpHL, 53 ps input slew, the sign-off loads; bound 0.9..1.1)

| cell | continuous | within | micro-binned | within |
|---|---|---|---|---|
| unro12t_inv_x1 | 0.981..0.992 | yes | 0.988..1.014 | yes |
| unro12t_inv_x2 | 0.982..0.994 | yes | 0.989..1.019 | yes |
| unro12t_inv_x4 | 0.982..0.994 | yes | 0.988..1.019 | yes |
| unro12t_inv_x8 | 0.982..0.994 | yes | 0.988..1.019 | yes |
| unro12t_nand2_x1 | 1.022..1.063 | yes | 1.016..1.039 | yes |
| unro12t_dly_x1 | 0.980..1.077 | yes | 1.009..1.110 | NO |
| unro12t_dly_x2 | 0.980..1.077 | yes | 1.010..1.110 | NO |
| unro12t_csdly_x1 | 1.022..1.052 | yes | 1.028..1.049 | yes |
| unro12t_dco_x1 | 0.989..1.063 | yes | 1.003..1.066 | yes |

## Codes (mean of rise and fall delay, ps) and the vernier pair

| figure | continuous | micro-binned | apart |
|---|---|---|---|
| csdly_x1 code 0 | 81.0 | 75.7 | -6.5 % |
| csdly_x1 code 1 | 72.8 | 68.3 | -6.1 % |
| csdly_x1 code 2 | 69.5 | 65.4 | -5.9 % |
| csdly_x1 code 3 | 67.8 | 63.9 | -5.7 % |
| csdly_x1 code 4 | 66.7 | 62.9 | -5.6 % |
| csdly_x1 code 5 | 65.9 | 62.3 | -5.5 % |
| csdly_x1 code 6 | 65.4 | 61.8 | -5.4 % |
| csdly_x1 code 7 | 65.0 | 61.5 | -5.4 % |
| dco_x1 (CE, FE) (0, 0) | 70.8 | 66.7 | -5.8 % |
| dco_x1 (CE, FE) (0, 1) | 66.5 | 62.9 | -5.4 % |
| dco_x1 (CE, FE) (1, 0) | 62.9 | 59.8 | -5.1 % |
| dco_x1 (CE, FE) (1, 1) | 62.1 | 59.0 | -5.0 % |
| codes monotonic, continuous | yes | | |
| codes monotonic, micro-binned | yes | | |
| vernier slow - fast (stated 10 ps +- 25 %) | 11.7 | 13.3 | +13.5 % |

## The tt Liberty against each set (one arc per cell, off-grid point of `unro.views.resim`)

| set | table values | more than 5 % off | more than 10 % off | worst |
|---|---|---|---|---|
| continuous | 60 | 0 | 0 | 3.0 % (unro12t_inv_x2 cell_rise) |
| micro-binned | 60 | 49 | 21 | 15.7 % (unro12t_dly_x2 fall_transition) |

## What we chose

Cells whose micro-binned delay is more than 5 % from the Liberty: buf_x2, buf_x4, csdly_x1, dco_x1, dly_x1, dly_x2, inv_x1, inv_x2, inv_x4, inv_x8, mux2_x1, nand2_x1, rlat_x1, vdly_fast, vdly_slow.
The cells keep the widths their balance was sized at on the continuous set (nfet 0.61 um and pfet 1.60 um
per finger; 0.42 / 1.10 um in the minimum stages), which lie between the micro-binned set's bins. A user's
bench on that set sees the cells up to the worst figure above off the Liberty, and the stages the balance
table marks NO outside the bound. Widths on the bins would make both sets agree but change every cell's
layout and its balance sizing: not done; the claims of this library stand on the continuous set, and this
page says which of them also hold on the other.
