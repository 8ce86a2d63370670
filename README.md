# unro12t

A 12-track SKY130 standard-cell library for digitally controlled delay lines, DCOs and TDCs,
generated in Python from hand-written CDL schematics and signed off with the kit's own tools.

## Two commands

```sh
make         # set up .venv (pinned packages), build every cell, sign it off -> views/, reports/
make test    # `make` where it is not up to date, then the test suite (pytest) on what it built
```

Each stage leaves a stamp in `build/stamp/` when it has run on every cell, and make runs it again
only when a source (`unro/`, `cells/`, `tech/`, `flow/`, `pyproject.toml`, `reports/placer.toml`)
is newer than its stamp: `make test` after `make` builds nothing twice, and the tests read the
files `make` wrote (`build/gds`, `views/lef`, `build/checks`, `build/ext`, `build/char`,
`build/block`). A test run on a build that is missing or older than the sources fails, naming the
stage (`make -q build/stamp/<stage>`); it never tests stale files. `make cells CELLS=...` (some
cells) always runs and removes the stamp, so the next `make` runs the stage on every cell.

Needs what the `chip` machine has: `magic`, `netgen`, `ngspice`, `klayout`, `openroad`, `sta`,
`yosys`, `iverilog`, Python 3.11, the kit in `$PDK_ROOT` (`$PDK` = sky130A) and ORFS in
`$FLOW_HOME`. A missing tool or kit file stops `make` and `make test` at once with each one named;
nothing is skipped. `make` runs the stages in order; `make help` lists them:

| target | subpackage | what |
|---|---|---|
| `cells` | `unro.layout` (on `unro.tech`, `unro.source`) | CDL -> GDS (`build/gds`), Magic `.mag` (`build/mag`), LEF (`views/lef`) |
| `check` | `unro.signoff` | Magic/KLayout DRC between taps and in arrays, LVS, invariants, XOR against the kit, balance -> `reports/cells.md`, `reports/estimator_fit.md` |
| `lib` | `unro.char` -> `unro.views` | ngspice on the extracted netlists, many runs a corner side by side (see *Characterisation*) -> `views/lib/unro12t_<corner>.lib`, `reports/char.md` |
| `verilog` | `unro.views` | `views/verilog/unro12t.v`: a specify path for every Liberty arc, delays from the tt tables (see *Verilog models*) |
| `docs` | `unro.views` | `views/doc/<cell>.md` one-page datasheets (layout with layer legend, scale bar and width; pins with capacitance; timing, setup/hold per corner; delay and transition plots per arc; code tables of csdly/dco; the models), `reports/compare.md`, `reports/flare.md`, `reports/codes.md` (the code bench runs once for both), `reports/models.md` (both model sets) |
| `block` | `unro.block` | the ORFS platform (`build/platform/unro12t`), the DCO/TDC block plain and flared, an RTL counter through ORFS; each routed, merged and signed off on its merged GDS -> `reports/block.md` (see *Blocks*) |
| `mutations` | `unro.proof` | damaged copies of the built cells, LEF, Liberty and netlists, each must be caught -> `reports/mutations.md` (also run by `make test`) |
| `unmet` | `unro.proof` | print `reports/unmet.md`, the one list of stated figures not yet met |
| `release` | `unro.proof` | tag `v<version>`; refuses, naming each row, while `reports/unmet.md` holds one |

Each Makefile target is one `python -m unro <stage>`. Imports run one way, `unro.tools` (the only
place that starts a process) and `unro.tech`, `unro.source` <- `unro.layout` <- `unro.signoff` <-
`unro.char` <- `unro.views` <- `unro.block` <- `unro.proof`, with no circle (`tests/test_imports.py`).

CI (`.ci/run`, in a fresh clone with `../shared` beside it) runs the two commands stage by stage
and prints one line per stage (build, sign-off, characterisation, views, block, tests) with its
wall time and its CPU time (user + system of every process under make, from bash's `time`), then
`reports/unmet.md`, then pytest's summary line.

**How long CI takes: 46 to 55 minutes on 2 cores of the faster machines of this kind, 105 on the
slowest seen; the 60-minute limit is not met on every machine CI may have.** It held on 2 cores
of the machines these runs were made on 2026-12-18 and 2026-12-19, each with the machine to
itself; it did not hold in a run reported from another 2-core machine of this kind (89.7 min,
for more work) nor on 2 cores of this workplace's machine on 2026-12-20 (105.4 min for the same
work as 2efda24, with about twice its CPU time in every stage). That is listed in `reports/unmet.md`. Measured:
`taskset -c 0,1 bash .ci/run`, 2 cores of an 8-core machine, each in a clean clone with `../shared`
beside it and an empty HOME (wall / CPU seconds, CPU = user + system of every process under
make, as `.ci/run` prints them):

| stage | 1532119 (2026-12-18) | 94346e6 (2026-12-18) | 7fea9d9, another machine (reported) | 2efda24 (2026-12-19) | 0771712 (2026-12-20) |
|---|---|---|---|---|---|
| build (`make cells`) | 122 / 206 | 96 / 161 | 164 / 281 | 101 / 167 | 207 / 359 |
| sign-off (`make check`) | 196 / 376 | 178 / 344 | 233 / 453 | 182 / 352 | 335 / 653 |
| characterisation (`make lib`) | 1526 / 3049 | 1341 / 2680 | 2191 / 4379 | 1270 / 2536 | 2599 / 5183 |
| views (`make verilog docs`) | 80 / 132 | 73 / 120 | 152 / 244 | 93 / 153 | 239 / 398 |
| block (`make block`) | 227 / 444 | 208 / 408 | 368 / 710 | 251 / 480 | 588 / 1108 |
| tests (`make test`) | 1159 / 2015 (1424 passed) | 884 / 1567 (1424 passed) | 2275 / 3629 (1424 passed; beside other work) | 1321 / 2350 (1443 passed) | 2358 / 4236 (1443 passed) |
| all | 3310 (55.2 min) / 6222 | 2780 (46.3 min) / 5280 | 5383 (89.7 min) / 9696 | 3218 (53.6 min) / 6038 | 6326 (105.4 min) / 11937 |

1532119 and 94346e6 ran the same work (README-only changes between them) and took 46.3 and 55.2
minutes. 2efda24 ran with less characterisation work than they did (a flared twin's constraint
search starts from its plain cell's answer: 2472 CPU seconds of ngspice in `make lib` against
3085 for the code before, both on 8 cores of this machine back to back on 2026-12-19, each deck
timed by a wrapper around ngspice) and with the tests' constraint bench that applies the README's
criteria (*The cells*); on that day the stages it did not change (views, block) took about 20 %
longer than on 2026-12-18, and the whole run 53.6 minutes. The 7fea9d9 run was reported from
another machine of the same kind, not run here: its stages up to the tests took 1.3 to 2.1 times
as long as 94346e6's here (3108 s wall against 1896, 1.64 times), and its tests ran beside other
work. Scaled by that 1.64, less the 20 % by which this machine itself was slower on 2026-12-19,
2efda24 would take about 70 to 75 minutes there. 0771712 ran the same work as 2efda24 (only the
README and a docstring changed) on 2026-12-20, green, on a machine of this workplace that took 1.8
to 2.6 times the CPU time per stage (1.98 in all): 105.4 minutes. CI's work is about 6000 CPU
seconds on the faster machines, and 2 cores finish it within 60 minutes only on a machine about
that fast. On all 8 cores the clean run took 1402 s (23 min) at commit 1bc3d03.
Of what is left, the characterisation is the larger part: in the profile of 2026-12-19 (`python -m
unro lib` on 8 cores, ngspice's user + system time per deck, in a copy) the sequential cells'
constraint searches took 892 CPU seconds over the three corners, their edge decks 590, the coded
cells' arc decks 370, the other arc decks 315, pin power 148, tri-state 141 and leakage 14; the
tests' independent benches (the constraint bench, the Liberty bench, the placers run, the damaged
copies) most of the rest.
What was cut, 2026-12-18:
- each stage runs once: before, `make lib`, `make verilog docs` and `make block` each built every
  cell again, and `make block` wrote every datasheet again;
- the tests read what `make` made instead of building, signing off, extracting and measuring it
  all again under `build/test`;
- a deck loads one section of the kit's model library: 0.3 s a start instead of 6.7 s, with the
  same results (`unro.tools.ngspice.section_lib`; several hundred decks a CI run);
- the constraint bisections run in two passes (*The cells* below): 5 transients at the
  0.01 ns step instead of 11 to 14, the tables within 1 ps of the one-pass search; (2026-12-19) a
  flared twin's search starts from its plain cell's answer, 3 fine transients and no coarse ones;
- at most one ngspice process per core (`unro.tools.ngspice.SLOTS`): four decks sharing one core
  took 26 % more CPU time than the same four one after another, and about 70 at once held 10 GB;
- KLU instead of ngspice's default Sparse solver (7 to 10 % less CPU time a deck);
- the arc decks and the tests' Liberty bench keep only the vectors their measures read (8 % and
  23 % less CPU time a deck, the same results);
- the flare report and the datasheets read the flare records the build saved instead of placing
  and routing each flared cell three times again;
- a cell's sign-off runs the kit's KLayout deck on both of its contexts in one KLayout process
  (`unro/tools/klayout_drc_many.rb`, a DRC engine per layout): KLayout's start-up, about 2 s of
  CPU, was a third of a cell's check (inv_x1: 9.5 CPU-s before, 6.6 after; the markers of every
  layout the same as a run of its own, `tests/test_tools.py`);
- each code of the extracted ring ends its transient once its edges are measured (ngspice's
  `autostop`) instead of always running 30 ns: 41 % less CPU time at tt (two codes, 19.9 -> 11.7
  s), the same frequencies to the last digit;
- the tests judge the build's choice of placer on the layouts of the placers run they make anyway,
  instead of running lclayout again on every cell one after another (88 s);
- where every arc of a deck is a single stage (the inverters, the starved stages, dly_x2), the
  time step follows the input ramp as well as the output edge (*Characterisation*): the coded
  cells' decks 33 to 45 % less CPU time, their tables within 0.31 % of a step four times finer;
- the tests' serial stretches run side by side where they are independent: the four whole-file
  model decks of the one-section check, and the window test's two searches;
- no tool has a time limit: on a loaded machine a limit in seconds is decided by the machine.

Memory: with one ngspice process per core, the whole machine used at most 2.2 GB during and after
the characterisation of the run of 0f26f89 (`free`, every 30 s); before, `make lib` alone used about
10 GB on 2 cores, and two CI runs at once on one 24 GB machine ran out of it.

## The cells

| cell | what |
|---|---|
| `inv_x1` `inv_x2` `inv_x4` `inv_x8` | balanced inverters, one to eight fingers |
| `buf_x2` `buf_x4` | buffers (x1 stage into x2 / x4) |
| `vdly_slow` `vdly_fast` | the vernier pair: 11 ps apart at tt (stated 10 ps +- 25 %), `reports/codes.md` |
| `tiehi` `tielo` | tie cells |
| `decap_x4` `decap_x8` `fill_x1` | decaps and fill (CLASS CORE SPACER) |
| `tap` | well and substrate tap |
| `diode` | antenna diode (LEF `CLASS CORE ANTENNACELL`): an off nfet and an off pfet whose drains are DIODE clamp it to both rails; nfet/pfet only, no diode device |
| `nand2_x1` | NAND2, the start gate that closes a DCO ring; each pull-up pfet sits under an always-on pfet (see *Balance rule*) |
| `dly_x1` `dly_x2` | delay units: tri-state inverters (EN high and ENB low drive Y = !A) |
| `csdly_x1` | current-starved delay stage, 3-bit binary code S2..S0 (1, 2, 4 starving fingers plus one always on, on each rail); code 0 slowest; two pfets gated by the n stack node `ns` |
| `dco_x1` | DCO stage: FE adds a fine step, CE a coarse one (1 and 3 starving fingers over 2 always on) |
| `mux2_x1` | 2:1 delay-tap mux, Y = S ? A1 : A0 |
| `tdcff_x1` | TDC sampling flip-flop, rising CLK (clocked-inverter master/slave) |
| `rlat_x1` | reset latch: transparent while G is high, R high clears Q; Q is the loop node through two inverters |

Every cell with devices also comes flared, `<cell>_fl`: 44 cells in all (23 plain, 21 flared).
`reports/codes.md` holds the code tables of `csdly_x1` (8 codes) and `dco_x1` (4 CE/FE states) at
every corner from extracted netlists (a check fails on any reversal, and on a DCO whose FE step is
not smaller than its CE step; a copy with CE and FE swapped fails it), and the weakest csdly code's
swing (stated: at least 95 % of VDD at 500 MHz into 10 fF, tt and ss).

Coded cells (a pin the function does not name: csdly S0..S2, dco CE/FE, and their `_fl` twins):
one A->Y arc per code with `when` and `sdf_cond` (8 on csdly, 4 on dco), each its own 7 x 7 tables
and internal power, besides the default arc (code 0, the slowest, no `when`: what STA uses when the
code is unknown). The code pins carry their measured capacitance (charge of a 0 -> VDD and a
VDD -> 0 ramp, the other inputs low). The code arcs run in decks of two codes each
(`unro.char.nldm.groups`), so that no one deck sets the corner's wall time.

Sequential cells (`unro/char/seqchar.py`): clock-to-Q of the flip-flop and enable-to-Q of the latch
(`rising_edge`, 7 x 7 NLDM), the latch's clear arc (R to Q) and its transparent D-to-Q arc, each
with internal power (the supply energy of the event that moves the output, less that of the same
event that does not, less C_load x VDD^2 on a rising output), and the input pins' own internal
power per slew (CLK, G, R, D: their edges while the output stays). Setup and hold of the data pin
and recovery and removal of the latch's R against its closing G edge (D high: released that long
before the edge the latch stores the 1, released that long after it keeps the 0) are 3 x 3 tables
over clock slew x data slew (the kit's `vio_3_3_1`, slews 0.01, 0.12, 1.5 ns), both data edges,
each filed under the data pin's own edge as Liberty and OpenSTA read it: `rise_constraint` of a
hold is D rising after the edge (leaving the 0 the edge stored), `fall_constraint` D falling. The
criteria, each bisected to 1 ps: the flip-flop's setup and hold, a 10 % push-out of the
clock-to-output delay against the settled delay of that output edge at that clock slew; the
latch's setup, a 10 % push-out of its D-to-Q delay against the transparent D-to-Q delay (D
reaches Q through the open latch, not from the closing edge); the latch's hold and removal, and
its recovery, the output right 1.1 x the settled G-to-Q delay after the closing edge and at the
end, and for hold and removal, the output that already shows the kept value moving toward the
other rail by less than 10 % of VDD. Two ngspice sessions per cell, corner and clock slew run
every table point and test at once, one copy each, halving every bracket per transient in their
`.control` loop, and each runs twice (`unro.char.seqchar.search`): first with a 0.05 ns largest
step until every bracket is 8 ps wide, then with 0.01 ns from that bracket widened by 12 ps on
each side down to 1 ps (at 0.05 ns the latch's flip point moved by up to 5 ps at a 2.5 ns data
ramp; at 0.01 ns it stays within 1 ps of a run at 0.005 ns). A quantity whose flip point at
0.01 ns lies outside the widened bracket is bisected again from its whole bracket, alone in a
session of its own (the latch's setup at the 1.5 ns enable ramp: 21 ps from the coarse flip point). The coarse
session costs about a third of a fine transient per halving, so the search runs 5 fine
transients instead of 11 to 14. A flared twin skips the coarse session: its fine one starts from
its plain cell's answer widened by 4 ps on each side (3 transients), and a quantity whose flip
point lies outside that is bisected again from its whole bracket, as above (the twins' entries lay
within 1 ps of their plain cells' at every corner in the build of 2026-12-18; with this start,
within 1 ps as well). Each entry lies within 5 ps or 5 % of its value (whichever is larger) of the
point an independent bench finds by these same criteria, and on the safe side of the cell's flip
point (the offset at which the cell stops storing, or starts keeping, the value; to 1 ps), at every
corner. `tests/test_seq_constraints.py` runs that bench (`tests/seqbench.py`: its own decks,
stimulus, reference delays and verdicts, a 0.005 ns largest step, on Magic's extraction of the built
cells, the netlists `make lib` characterised): per corner, cell and pair of clock and data slews,
one transient in which each entry's pin moves the limit beyond the entry (the criterion must pass),
the limit short of it (it must fail) and 1 ps beyond it (the cell must end with the value the edge
stores). Copies with one entry of each test doubled, one with it halved, one with the hold edges
swapped and one with the latch's hold and removal entries moved 6 ps to the unsafe side (where their
criterion is the flip point itself) each fail, simulated by the same bench; so does an entry whose
limit ends 10 % of the limit short of (beyond) the bench's point on the optimistic (pessimistic)
side, the point found first to 0.1 ps, while 10 % inside passes. In the build of 2026-12-19 the same
bench, bisecting each point to 0.5 ps, put every tt entry of both cells within 1.2 ps of its point
(`tests/seqbench.py` as first written, run by hand). `shared/cases/c-constraint-points` holds 72
entries of tt, ss and ff by the same criteria from a bench outside this project: every committed
entry lies within its limit of its answer (at most 1.9 ps away; `tests/test_constraint_points.py`),
and a copy with any one of them doubled or halved fails, except three entries under 10 ps whose
double or half still lies within 5 ps of the answer (listed in `reports/unmet.md`). The push-out
criterion reaches well beyond the flip point: the flip-flop's setup of a falling D lay 54 to 107 ps
beyond it at tt, the latch's setup at a 1.5 ns enable ramp up to 357 ps at tt and 411 ps at ff; the
latch's hold and removal sat at it (-0.4 to +1.1 ps; figures of 2026-12-18, from the flip-point
bisection the bench then ran, which no test runs now). The test also runs the known-answer cases of
`shared/cases/c-seq-hold` through OpenSTA on the committed tt Liberty (a case the cell loses must be
a hold violation; a case it holds may be called one by at most 40 ps).
Minimum pulse widths: CLK high and low, G high, R high (per slew, no narrower than the ramp). The
same bench checks every width of every corner, one transient per corner, cell and slew: a pulse
1 ps wider stores (clears), one 40 ps narrower (no narrower than its ramp) does not, and a width whose pulse works at its own ramp must
be stated as that ramp; copies with the widths halved, doubled or 42 ps wider fail.
Leakage per input state (operating point steered to the stored state). The metastability window
(setup + hold), the recovery/removal pair, the pulse widths, and every table point not ordered
ss >= tt >= ff with its reason, are in `reports/char.md`.

Tri-state cells (`unro/char/tristate.py`, dly_x1/x2): besides the data arcs and `three_state`, the
enable pair's `three_state_enable` arcs (7 x 7; the output held at the opposite rail by an ideal
switch that opens as the pair starts to switch, since a floating 1 fF node drifted 0.5 V; internal
power from the enabling edge's supply energy) and `three_state_disable` arcs (over input slew
only: the output held at VDD/2, the time until the current the cell drives into it falls to 10 %),
each under EN and under ENB (driven as a true/complement pair); the enable arcs' energy is net of the
same enabling edge's energy when Y does not move, which the pins carry (below). The Verilog models carry them as
six-delay specify paths, and the sequential cells' constraints as `$setuphold`, `$recrem` and
`$width` with a notifier. Every output pin states `max_capacitance` and `max_transition`: the
largest load and slew of the tables.

Input pins' own internal power (`unro/char/pinpower.py`): every input edge that leaves the output
where it is, found from the registry's function and enable (never listed by hand): a code pin
(csdly S0..S2, dco CE/FE) while A rests, a NAND input behind a 0 on the other, an unselected mux
input or the select under equal inputs, a tri-state cell's A while disabled, and its EN/ENB pair
turning the driver off and on again while Y holds. Each such pin gets one `internal_power` group per
state of its cell's other inputs, with `when` (OpenSTA weighs a group by the time its `when` holds),
rise and fall energy per input slew: the supply energy of that edge on the extracted netlist, one
copy per (cell, pin, state) on its own supply, a `.control` loop over the slews, decks of about 160
device copies. EN and ENB switch as one event, so each carries half of it and report_power, which
books a toggle of either pin, counts the event once. At tt and 53 ps (fJ, rise / fall, over the
states): nand2_x1 A -4.2 / 6.6 (the kit's nand2_1 A: -3.9 / 4.8), dly_x1 EN 2.3..2.8 / -2.7..-2.3
per pin of the pair, csdly_x1 S0 4.2..4.5 / 11.6..11.9 and S2 23.0..24.5 / 11.3..12.8, dco_x1 CE
11.6 / 9.9..10.0 and FE 3.9..4.0 / 9.4..9.6, mux2_x1 S -1.5..-1.0 / 20.9. A copy whose driven output moves by more than 10 % of VDD stops the run
(not a quiet event).

**Checked against a bench of its own.** `tests/test_liberty_bench.py` compares every entry type
of the committed Liberty, at every corner, with a transistor-level bench that shares no code with
`unro.char` or `unro.views` (`tests/libbench.py`: its own decks, one copy of the cell per
experiment with its own sources, supply and load, its own stimulus, windows and measurements;
`tests/libread.py`: its own Liberty reader; `tests/libplan.py`: which experiment checks which
entry), on Magic's extraction of the built cells (the netlists `make lib` characterised): every delay arc (combinational
and coded, clock-to-Q and enable-to-Q, the clear, the tri-state enable and disable arcs) with its
`timing_sense` (read from the simulation, not assumed), cell_rise, cell_fall and both transitions,
its internal power, and every input pin's own internal power and capacitance. Each arc is checked at
one table point per corner and each pin's power at one of its states and slews, chosen by a fixed
rule so that the three corners see different points (about 730 entries a corner). Bounds: times
within 2 % + 1 ps, energies within 5 % + 1 % of C_load x VDD^2 + 0.1 fJ, capacitances within
3 % + 0.01 fF, senses equal. The largest differences at tt / ss / ff: times 1.0 / 2.2 / 1.3 ps
(at most 0.83 of the bound), energies 1.0 / 0.7 / 2.2 fJ (0.62 of it), capacitances 0.11 / 0.09 /
0.07 fF (0.67 of it) (its comparison run on 2026-12-17 on the tables committed with it). Copies of the tt Liberty with one
table doubled or halved (a delay, a transition, a clock-to-Q, the clear, a disable time, a rise and
a fall power, a clock pin's power, a pin capacitance), one arc's sense flipped, rise and fall
exchanged, every table shifted one load step (what a bench that loads each output with half its
stated load writes) and the ss file in the tt file's place each fail, a fault in one cell in that
cell only. The points of `shared/cases/c-lib-points` (66 delays and transitions, tt and ss, with
known answers from a separate bench) are run the same way: the committed Liberty holds each within
the mission's 10 %, this bench each within 2 % + 1 ps, and the case's damaged copies (factor 2, rise
and fall exchanged, ss tables in the tt file) each miss a point. The bench found the sequential
edge benches' step too coarse at ss (a 17 ps ramp between 12 ps steps: the latch's D, G and R pin
energies at the fastest slews up to 26 % off, and moving with the step's fifth digit); they now
step at most a quarter of the input ramp. Leakage: every `leakage_power` state and every
`cell_leakage_power` (their mean) of every corner within 20 % of the bench's own operating points
(or 0.05 pW where it reads below 0.25 pW; a flip-flop or latch first stores its state in a
transient, then its operating point starts from there), and the 10 states of
`shared/cases/c-leakage` (known answers without gmin) likewise; copies with one state doubled, a
cell's states halved and the values of the default gmin each fail. Every output's `max_capacitance` and `max_transition` are the largest load and slew of
its tables (a copy with one set to the smallest fails).

**Runs per corner.** A corner is not measured by one ngspice session: each run carries many copies
of the cells, but one deck of everything would last as long as its slowest copy, step at its
fastest edge and hold every transient's vectors. Each corner is 144 ngspice runs side by side (and
the three corners at once; at most one process per core runs at a time, `unro.tools.ngspice.SLOTS`): 14 arc decks (`deck0..3`, about 80 device copies each; `code0..5`, the
coded cells' codes two at a time; `slow0..1`, the starved cells' longer windows; `static`, the
leakage of cells without arcs; `caps`, the pins no arc starts from), 12 input-pin power decks (about
160 device copies each), 86 sequential runs (a flip-flop 21: one edge deck per slew, six constraint
sessions each run coarse and then fine, two leakage decks; a latch 28: the enable's and the clear's
edge decks per slew, six sessions twice, two leakage decks; their flared twins 15 and 22, the fine
sessions only) and 32 tri-state runs
(a cell 8: an enable deck per slew and a disable deck). The split is fixed by the registry and the
CDLs, never by the machine. One more run (`*_whole`) follows a fine session in which a quantity's
flip point lay outside the bracket the coarse one (or, for a twin, its plain cell's answer) gave:
in the build of 2026-12-19 (`python -m unro lib`, 8 cores), one for the latch at each corner (its
setup of a rising D at the 1.5 ns enable ramp), none for the twins.
`tests/test_char.py` counts the decks and logs each corner's run left and holds them to these
numbers (the `*_whole` runs apart); `make lib` clears a corner's old decks before it runs.

**Leakage without ngspice's gmin.** Every leakage operating point runs with ngspice's gmin lowered
to 1e-15 S (`unro.char.grid.LEAK_GMIN`; the transients keep the default 1e-12 S). The default put a
conductance across every junction that was most of an off nfet's leakage: inv_x1 with A low read
3.418 pW with it, 0.181 pW at 1e-15 S and 0.178 pW at 1e-16 S (the kit's `sky130_fd_sc_hd__inv_1`,
nfet W 0.65 against our 0.61: 0.196 pW); nand2_x1 with both inputs low 6.550 against 0.014 pW.
States with a pfet off (hundreds of pW) moved by 1-3 %. The bench's 1e-15 and 1e-16 S agree within
2 % in every tt state above 1 pW and within 0.02 pW below it (`tests/test_liberty_bench.py`,
2026-12-17), less than half the comparison's 0.05 pW.

Characterisation: 7 x 7 NLDM (slews 0.01 to 1.5 ns, 20-80 %; loads 1 to 64 fF per unit of drive),
delays 50 %-50 %, as the kit's Liberty; Magic extraction with parasitic capacitance (no resistance:
our cells are small and li1 runs are short; but see *Blocks*: with R, a ring of `dco_x1` stages
runs 22 % slower, so the starved stages' tables are optimistic, `reports/unmet.md`). ngspice runs single-threaded and the extracted
capacitors are written in a fixed order, so a rebuild reproduces the Liberty files byte for byte.
The largest time step of a grid point is a quarter of the input ramp or a tenth of a low estimate
of the output edge (`unro.char.grid.edge`). Where every arc of a deck is a single stage (its input
gates only devices on its output: the inverters, the starved stages, dly_x2), the output edge is
taken to last at least 0.05 of the input's full ramp: the least seen in every such table at the
three corners is 0.062 (inv_x2, fall, 1 fF, 1.5 ns, tt), and `tests/test_char.py` holds every
single-stage table to it. Measured on three decks of the build of commit 1be0e79 (`code1` and
`code4`, csdly_x1 and dco_x1 codes; `slow0`, csdly_x1) at tt, ss and ff, each run as written, with
this step, and with every step divided by four (2026-12-18): 33 to 45 % less CPU time; against the
finest run every delay and transition within 0.31 % (0.26 % before), every energy within 0.17 % of
the arc's largest (0.16 % before), the input charge within 1.7 % (2.2 % before). The committed
tables of those cells moved by at most 0.17 % (transitions), 0.17 ps (delays; 1.8 % of a 1.6 ps
delay at the slowest slew, ff) and 5 % of a table's largest internal energy (csdly_x1's falling-output energy at ss, 0.3 fJ: a run at the
finer step puts it 0.05 fJ below the new value and 0.08 fJ below the old).

### Protection and grouping

The registry (`cells/library.toml`: `footprint`, `dont_use`, `dont_touch`; `unro/source/library.py`)
says which cells a tool may pick or swap; every Liberty corner and the platform carry it:

| cells | `cell_footprint` | `dont_use` | `dont_touch` |
|---|---|---|---|
| inv_x1, inv_x2, inv_x4, inv_x8 | `unro12t_inv` | | |
| buf_x2, buf_x4 | `unro12t_buf` | | |
| nand2_x1, mux2_x1, tdcff_x1, rlat_x1, tiehi, tielo | one family each (`unro12t_nand2` ...) | | |
| decap_x4, decap_x8 | `unro12t_decap` | yes | |
| vdly_slow, vdly_fast, dly_x1, dly_x2, csdly_x1, dco_x1 | its own name | yes | yes |
| every flared twin `<cell>_fl` | its own name | yes | yes |
| tap, fill_x1, diode | none | | |

A cell whose delay is the design gets a footprint of its own rather than none: OpenROAD counts
cells without a footprint as one family (before this, `report_equiv_cells -match_cell_footprint
unro12t_vdly_slow` offered buf_x2, buf_x4 and vdly_fast). A flared twin has its plain cell's
function but not its footprint, so resizing never swaps plain for flared or back, one vernier
element for the other, or a delay unit for its other size. OpenROAD on our LEF and tt Liberty
(`tests/test_protect.py`, with and without `-match_cell_footprint` and `-all`):
`report_equiv_cells unro12t_buf_x2` lists buf_x2 and buf_x4 only, inv_x1 only inverters (inv_x1,
x2, x4; OpenROAD's own area and leakage limits leave out x8), and every delay-line cell and flared
twin only itself. OpenROAD reads no Liberty `dont_touch`, and `dont_use` only keeps a cell from
being chosen: `remove_buffers`, which ORFS runs in floorplan and global placement, took a
hand-placed vdly_slow out of a line. The platform therefore marks every instance of a dont_touch
cell with `set_dont_touch` (*Blocks*), and such instances stay.

### Verilog models and back-annotation

`views/verilog/unro12t.v` (`unro/views/verilog.py`, from the tt Liberty; `make verilog`): one module
per cell, its function from the registry, and a specify path for every Liberty delay arc, with
the delays of the middle table point: `(A => Y)` for an arc without condition; `if (A0==1'b1&&A1==1'b0)
(S => Y)` for a state-dependent arc, the text of its `sdf_cond`; `ifnone` for the default arc of
pins that also have state-dependent ones; `(posedge CLK => (Q +: D))` for clock and enable arcs;
the latch's clear `(R => Q)`; six delays on a tri-state enable path. Constraints become `$setuphold`
and `$recrem` (`$width` and `$period` where the Liberty has `min_pulse_width` or
`minimum_period`), each with a notifier; a notifier change makes the state X, after any capture
of the same instant. `tests/test_verilog_delays.py` reads the Verilog's specify blocks and the tt
Liberty with readers of its own (not `unro.views`) and holds every path's delays and every check's
limits to the Liberty's middle points, within the file's rounding (half of the 4th decimal); every
Liberty arc and check must have its path, every cell its module. The rise-and-fall-exchanged model
of `shared/cases/c-verilog-delays` fails it (78 paths), as do copies with one delay 1.2 x the
rounding from the Liberty's own value on either side (0.8 x passes; both limit cases are built
from the Liberty's value, so the verdict does not hang on how it rounds), setup and hold exchanged in a `$setuphold`, a `$width` of the other edge, or a cell's module left
out. The flip-flop and the latch have no initial value: X until the first capture
or clear (the function check compares from there on, and still finds 0 mismatches).

`sdf_cond` is written `A0==1'b1&&A1==1'b0`, not as its `when` (`A0&!A1`): OpenSTA copies it into
the SDF's COND, and Icarus's SDF reader takes only ports, constants, `==`, `!=`, `===`, `!==`,
`&&` and `||` there; `A0&!A1` was a syntax error after which it dropped the rest of the file.
OpenSTA leaves preset/clear arcs untimed unless `sta_preset_clear_arcs_enabled` is set, and then
writes R -> Q as 0: the block flow sets it before `write_sdf`.

Gate-level simulation with Icarus 13 (`unro.tools.icarus`, `sdf=True`): compile with `-gspecify
-ginterconnect -Tmax` (OpenSTA writes `(min::max)` with no typical value; without `-Tmax` Icarus
takes the empty typical and annotates nothing, silently; without `-ginterconnect` no INTERCONNECT
finds its ports) and run `vvp -sdf-warn`. Icarus runs no timing checks (their notifiers never
fire there) and skips, each with a fixed notice, every TIMINGCHECK block (printed even without
`-sdf-warn`) and every COND path (whose `if` path keeps the model's delay). No SDF with
flip-flops in it therefore loads in Icarus without an SDF line in the log; the tests require that
every SDF line Icarus prints is one of those two notices, pointing at a TIMINGCHECK or COND line of
the file, and nothing else (an unmatched path or port, a syntax error, an undefined value fails).
`tests/test_sdf.py` runs the routed DCO/TDC block under OpenSTA's tt SDF (cell arcs and the routed
wires): 0 SDF errors, 0 other warnings, 17 TIMINGCHECK and 2 COND notices; the hit edge reaches
the 16 flip-flops' D pins 0.177 to 1.429 ns after it enters, within Icarus's 1 ps rounding of the
SDF's sum (2.2 ps at most); the flip-flops start at X, and with the clock edge placed between
successive taps' arrivals they read thermometer codes 0, 1, ..., 16.

## The row

| what | value |
|---|---|
| row height | 4.08 um = 12 met1 tracks of 0.34 um |
| SITE | `unro12t`, 0.46 x 4.08 um (`views/lef/unro12t_site.lef`) |
| rails | met1, 0.48 um, VGND at y = 0, VPWR at y = 4.08, with li1 rails and mcons on every track |
| nwell | from mid-height (2.04 um) up; nsdm below, psdm above |
| pins | li1, 0.17 um wide, centred on li1 tracks x = 0.23 + 0.46k |
| devices | `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` only, L = 0.15 um |
| taps | separate cell `unro12t_tap` (0.92 um); at most **14 um** between taps in a row |
| every cell | `areaid.standardc` and `prBoundary` over its whole box |

Tap spacing: the kit's latch-up rules (LU.2, LU.3, read from the Magic tech file) ask every
diffusion to be within 15 um of a tap. Taps every 14 um leave any diffusion at most 7 um plus
one cell from a tap. Taps in adjacent rows either share x or sit at least 1.30 um (tap width plus
the implant spacing) apart: the tap carries no PSDM/NSDM at its rails, so two taps corner to corner
across a shared rail would leave their neighbours' implants touching at a corner. In blocks,
OpenROAD's tapcell staggers adjacent rows (a tap every 14.92 um in a row, 14 um tap-free stretches,
so the widest cell, tdcff_x1 at 13.34 um, fits) and the tap is also the endcap at both row ends
(tapcell starts odd rows at two distances, which alone would leave 14.72 um at the row start); the
check contexts (`unro/signoff/arrays.py`) keep the same rule.

Balance rule: every inverting stage keeps **tpLH/tpHL within 0.9 .. 1.1** at tt (25 C, 1.8 V)
on its Magic-extracted netlist with parasitic capacitance, at every load of its characterised range
(1 to 64 fF per unit of drive, the Liberty tables) and every input slew up to 0.28 ns (20-80 %,
the slews delay-line stages hand each other); `python -m unro check` also measures it at 53 ps over
2 to 32 fF per unit of drive. At the tables' slower slews, 0.65 and 1.5 ns, light loads reach 1.11
and 1.31: the plain-Vt switching threshold sits below VDD/2. Those rows are reported in
`reports/char.md`, not bound. One finger is nfet W 0.61 um with pfet W 1.60 um
(Wp/Wn 2.62); the plain-Vt pfet needs that much, where the kit's hvt-pfet inv_2 sits at 1.70.
Measured figures are in `reports/cells.md`.

Two cells needed more than a P/N scale to meet the bound:

- `nand2_x1`. A plain NAND2 (two series nfets, two parallel pfets) measured 0.94..1.18 on A and
  1.00..1.36 on B: its ratio grows with input slew, whatever the sizes, because a series nfet stack
  is relatively stronger near the switching point than under a full step, and a lone pfet is not.
  Putting each switching pfet under an always-on pfet (gate on VGND) makes both networks stacks
  that move together. Every pfet is 1.6 um, so the four share one diffusion; the inputs differ in
  the nfet stack only: A (top) has two 0.42 um fingers, B (bottom) one, which brings A's ratio up to
  B's (with one finger each, B sat 0.1 above A and the two did not fit the bound together).
  Extracted, tt tables at every slew up to 0.28 ns and every load from 1 to 64 fF: A 1.00..1.09,
  B 0.99..1.07. The price: 3.22 um wide (the kit's nand2_1: 1.38), and a slower gate than the
  plain NAND. (Before, each input's pair was sized on its own, A 1.0 um under 2 x 1.6 um and B
  2 x 0.9 um under 1.4 um, in four diffusions: 6.90 um.)
- `csdly_x1`. At code 0 and 1 fF, rises were fast (0.86): the p stack node `ps` carries eight wide
  starving pfet drains, and its charge, shared onto Y the moment the inverter pfet turns on, lifts
  a light load past VDD/2 almost at once; the n stack node `ns` has far less. Two pfets gated by `ns`
  (sources and drains on VPWR, so on while `ns` is low) give `ns` a matching store. Extracted at
  code 0: 1.00..1.05 over the whole table; at 53 ps and 1 to 16 fF every code sits at 1.02..1.06.

## How a cell is made

1. `cells/<cell>.cdl`: the schematic, written by hand; it is the LVS reference.
   `cells/library.toml`: the registry (kind, pins, function) every stage and test reads.
2. `unro/tech/rules.py` parses the DRC section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`
   into a table keyed by the kit's rule ids (poly.4, diff/tap.3, licon.5a, li.3 ...), in um, plus
   the NPC/NSDM/PSDM grow amounts of its GDS output style and the LU.2/LU.3 reach. `unro/tech/row.py`
   takes every geometric value it needs from that table; only the row template (12 x 0.34 um,
   0.46 um site, 0.48 um rails) is ours.
3. `unro/layout/cell.py` lays the devices out with the stand-in placers or lclayout, the narrower clean one (see *Placer* below); `unro/layout/finish.py` is the post-pass:
   width in whole sites, met1/li1 rails and mcons, nwell from mid-height, implants,
   areaid.standardc, boundary, pin shapes and labels (VPB on nwell, VNB on the pwell pin layer).
4. Magic reads the GDS and writes `build/mag/<cell>.mag`; `unro/layout/lef.py` writes
   `views/lef/<cell>.lef` (CLASS CORE, SITE unro12t, SYMMETRY X Y). The LEF holds every li1,
   mcon and met1 shape of the cell: a pin's PORT is every shape its net carries (the li1 pin, and
   any met1 of the same net over it: left out, the router gets no access point), every other
   shape is OBS. Connectivity is traced by KLayout (`unro/layout/nets.py`). Input pins carry
   `ANTENNAGATEAREA` (poly over diffusion on the pin's net), outputs and the diode's pin
   `ANTENNADIFFAREA` (source/drain area on the net), both measured on the layout.
5. `python -m unro check`: Magic DRC `drc(full)` and the kit's KLayout deck `sky130A_mr.drc`
   (feol, beol, offgrid; both contexts in one KLayout process) on the cell between two taps and in a 3 x 2 abutment array (second row
   mirrored to share VPWR, neighbours mirrored in x, taps at the row ends); netgen LVS of the
   Magic-extracted netlist against the CDL (the kit's setup, W and L within 1 %), and the CDL's
   `.SUBCKT` line in the registry's pin order then VGND VNB VPB VPWR: netgen pairs pins by name,
   so it takes two exchanged ports for a match, but every positional instance of the cell
   connects by that order (`unro.signoff.checks.lvs`); row invariants read back from the GDS; the LEF
   against the GDS (`unro/signoff/lefcheck.py`): every routing-layer shape in the LEF, in its pin's PORT
   or in OBS, every PORT rectangle on its own net, the antenna areas as measured; pin access
   (`unro/signoff/pinaccess.py`, on the LEF alone as the router reads it): every signal pin takes
   the router's via somewhere on its li1 (the mcon of the tech LEF's L1M1_PR inside it, mcon.2 to
   every other mcon, the met1 of L1M1_PR and M1M2_PR met1.2 clear of every other net's and OBS met1)
   with a met1 way out one track pitch beyond the landing in one of four directions: a pad boxed in
   by other nets' met1 made OpenROAD stop with DRT-0073 in the block, which no cell-level check saw;
   rise/fall balance. No waivers: a lone cell fails nwell.4/LU.2/LU.3, so cells are checked where
   taps are. Between cells, the tests (`tests/test_pairs.py`) run both decks on the all-pairs
   array (`unro.signoff.arrays.all_pairs`): every ordered pair of cells, plain and flared, a cell with
   itself too, side by side in all four mirrorings, in y-mirrored rows sharing rails, taps at most
   14 um apart and staggered between rows; both must find 0. Two cells wider together than one
   tap-free stretch (14 um) can never abut in a legal row: they are left out and listed beside the
   array (`ctx_pairs.txt`; 336 of the 1849 ordered pairs today, each with csdly_x1, tdcff_x1,
   rlat_x1 or dco_x1, plain or flared, in it).

Function check (`unro/views/funccheck.py`, `python -m unro.views.funccheck`, `tests/test_function.py`): the
Magic-extracted netlist (parasitic C) of every logic and sequential cell, plain and flared (32
cells), against its Verilog model run in Icarus on the same vectors. Combinational cells get every
input state, the tri-state cells' non-complementary EN/ENB included; the flip-flop and the latch a
sequence changing one input per vector (capture of 0 and 1, hold with the clock high and low,
clear, transparency, R released while G is low, R over G), compared from their first capture or
clear on. One ngspice deck per corner holds every cell, at tt_025C_1v80 and ss_100C_1v60, on the
kit's continuous models (our sign-off set). Each output carries 2 fF and 1 MOhm to a pull source
that is low for the first half of each 100 ns vector and high for the second. The end of each half
is sampled: both within 10 % of VDD of the same rail give that level, low then high gives z (the
node followed the pull), and anything else fails. The weakest driver, csdly_x1 at code 0, stays
0.8 % of VDD from its rail at ss; a floating dly_x2 output (tau 11.5 ns at ss) gets within 2 % of
each rail in a half. Per corner, 204 output states (408 samples) are compared; both corners take
about 25 s on 8 cores. The check found that the tri-state model ignored ENB. The Verilog now models
those cells at switch level: EN gates the pull-down, ENB the pull-up.

Damaged copies the tests must catch (`unro/proof/mutate.py`, run by `tests/test_damage.py`; `make
mutations` writes `reports/mutations.md`, which the test requires to be current): every class the
mission names, each on at least three cells of different kinds, each copy run through the check the
sign-off uses, and a copy that is not caught fails CI: a spacing cut below its rule on li1, met1,
poly and diff (Magic and KLayout must both name the rule), the only poly contact of a node removed
(LVS), two input labels swapped in the GDS (LVS), a LEF pin moved one track off its shape, a LEF
OBS rectangle dropped and an ANTENNAGATEAREA halved (LEF check), a Liberty cell_rise table halved
(re-simulation), a flare drawn on a drain or an inner node (source-side check), code pins swapped
inside the extracted netlist of the DCO stage (CE/FE) and the starved stage (S0/S2) (code table
check), a pfet finger dropped from the schematic and the cell laid out again (balance). At each limit, on
each side: a spacing one grid step (0.005 um) below its rule on li1, met1, poly and diff (both decks
must name the rule) and one exactly at its rule (both decks must find nothing), a LEF pin moved one
grid step (LEF check), and the first cell_rise table scaled to 1.11 and 0.89 times the delay the
cell re-simulates at the check's point (caught) and to 1.09 and 0.91 (must pass); LVS alone: a
pfet's W or L 1.5 times netgen's tolerance off in a copy of the CDL (caught) and half of it off
(must match), the tolerance read from the kit's setup, and two ports exchanged in the `.SUBCKT`
line (caught), as the schematics of `shared/cases/c-lvs-sens` (`tests/test_lvs_sens.py`). Besides:
tiehi's gate and drain nets swapped in its schematic, a lone cell without taps, and one cell of
the all-pairs array moved 0.05 um off its neighbour (`tests/test_pairs.py`).

### Placer: lclayout and the stand-in, the narrower per cell

The mission names lclayout (PyPI 0.0.18, pinned in `pyproject.toml` with `klayout==0.28.17.post1`,
with which it runs). Our technology file for it, `tech/lclayout_unro12t.py`, takes every rule value
from the rule table (gate pitch 0.69 um, the 12 track centres as `grid_ys`, li1 as its first metal,
met1 as its second). `unro/layout/lclayout.py` maps a CDL to lclayout's netlist (the CDL's device
order, bulks folded onto the rails), runs it (`unro/tools/lclayout.py`), repairs what it cannot
express (`prepare`: li.5 in one direction, clear of other li1 and of the rails' li1; same-net
notches; li.6 by growing small pieces where they have room; NPC on every poly contact), puts the
pins on our tracks (`pins_to_tracks`), and hands the result to the common `unro/layout/finish.py`.

**Repeatable output.** Two runs of the same cell used to differ even with `PYTHONHASHSEED=0` (a
second run flipped tiehi's nfet; with a fixed placement file the routes still differed). The cause:
lclayout keeps its transistors (whose hash includes their threshold voltage, always None) and its
Euler tours (tuples with None for a diffusion gap) in sets, and takes the first of equally good
placements and routes in set order; on CPython 3.11 `hash(None)` is the address of the None object,
and address space randomisation moves it in every process (3.12 made it a constant). So
`unro/tools/lclayout.py` runs lclayout under `setarch <arch> -R` (no randomisation, for that process
only) with `PYTHONHASHSEED=0`, and passes every option that steers it (placer, signal router,
iterations, candidates) explicitly. Heap addresses do not enter the result: runs with a different
environment size, output path and `PYTHONMALLOC=malloc` gave the same shapes. Every cell laid out
twice, each run its own process and uncached, gives the same GDS bytes (`tests/test_lclayout.py`);
two builds give the same GDS and LEF (`tests/test_cells.py`). A run is kept under
`build/lclayout/cache` by a key of everything lclayout reads (netlist, every value of the evaluated
tech file, options, versions), so a rebuild costs nothing.

**Which of its placers.** No time limit decides anything: `unro.layout.lclayout.plan` counts, with
lclayout's own functions, what its `meta` placer would search (the Euler tours of each row, or the
HierarchicalPlacer's sub-cell orders times inner tours). Up to 1e6 pairs it runs `meta` (rlat_x1,
576 x 96 tours, places and routes in 10 to 25 s here); above that, `smt` if the cell has at most 16 devices and
its gate nets pair up (inv_x8: 20 s), else nothing: csdly_x1, dco_x1 and tdcff_x1 (dco_x1 took
5.5 min when tried; csdly_x1 and tdcff_x1 had not placed after 15 min with either placer) and
decap_x8 (smt lets an n and a p gate share a column only on the same net: 16 columns).

**Pins on our tracks.** lclayout's pins sit on its 0.345 um grid. `pins_to_tracks` takes, for each
pin, the li1 piece under its label; where the piece covers a track (x = 0.23 + 0.46k) over li.1 of
width and height, that column of it is the pin and nothing is drawn; otherwise an li1 strap li.1
high runs from the piece to the nearest reachable track, with li.3 to every other li1 shape and the
rails' li1 and no new notch, and the pin is its end. The whole layout is tried at four x shifts
(0, 0.115, 0.23, 0.345 um: its grid meets the tracks in one of four residues): the narrowest
result, then the fewest straps. lclayout knows only the met1 rail, so it may run a signal's li1 on
a rail's track, touching the rail's li1 that finish draws: `prepare` refuses such a layout (nand2_x1's
PA, dly_x2's N1) rather than short it. (Telling lclayout about an li1 rail instead made it leave
sources uncontacted while its own LVS, three-terminal devices, still passed.)

**The choice.** `unro/layout/cell.py` lays out every cell with the stand-in and, where lclayout could
be narrower at all (its lower bound: one device per 0.69 um column), with lclayout, and ships
lclayout's layout only when it is strictly narrower and `reports/placer.toml` holds that very
layout (by digest), and its flared twin's, as signed off clean; a tie, a failed check or a layout
that changed since keeps the stand-in. `python -m unro placers` (`make placers`, `unro.char.placer.py`)
lays out every cell with both placers, plain and flared, through the same post-pass, flare and
checks as a shipped cell (Magic `drc(full)` and the KLayout deck between taps and in arrays, netgen
LVS, invariants, LEF check, flares, balance where inverting), measures the first arc's delay of
each on the extracted netlist, and writes the record and `reports/placer.md`; the tests require
both to equal a fresh run. The choice is made at build time from sources only, so it follows the
stand-in's widths as they change.

The vernier pair is also checked as a pair: its stated resolution (slow - fast 10 ps +- 25 % at tt)
is measured on the two cells as they would ship, and a layout of lclayout that breaks it fails.

Which placer builds which cell, with both widths, both layouts' checks and delays, is in
`reports/placer.md` (regenerated by `make placers` whenever a placer changes).

The stand-in, `unro/layout/place.py`, is a gdstk row placer (the mission allows "Magic Tcl
placement with the same post-pass"; ours is gdstk Python, same post-pass). It draws chains of
complementary stages: sources strapped to the rails, drains joined in the mid-row channel, one
poly contact per stage. Its columns sit at the contacted-gate pitch the rules allow, not on the
site grid: a drain licon.11 from both its gates (0.43 um column to column), a source between two
gates as far as a flare of diff/tap.1 width between the poly.4 offsets needs (0.44 um), a strip's
outer column licon.5a from its end in x and licon.5c in y; pins still land on li1 tracks. Stages
share diffusion: a buffer is one strip, `n1 | A | rail | n1 | Y | n1 | rail ...`, the first stage
starting on its drain so that its source column is also the second stage's. That first stage's
gate contact sits under the n diffusion, left of its gate (the cell's left column has no other
li1 there); the second stage's juts from its first gate into the shared source gap, poly.2 from the
first stage's gate, and where its li1 comes within li.3 of the stage's first drain, that drain
crosses the channel one li1 width further right. inv_x2 is 1.38 um wide, inv_x4 2.30, inv_x8
4.14, buf_x2 1.84, buf_x4 2.76 (the kit's inv_2, inv_4, inv_8, buf_2, buf_4), vdly_slow and
vdly_fast 1.84.

Cells with series stacks (NAND, tri-state, starved, clocked stages) go to a second stand-in,
`unro/layout/matrix.py`, a gate-matrix placer: the nfets and the pfets are each chained into diffusion
islands (shared nets share a contact column), the gates are contacted in two pad rows in the
channel (an n gate and a p gate on one column may carry EN and ENB), and a grid router (`unro/layout/route.py`, li1 and met1 with mcon) connects everything else. The router checks
every shape it adds against the other nets' shapes (li.3, met1.2, mcon.2) and fills its own
narrow gaps afterwards, so its routes are clean by construction; where it cannot connect a net it
spreads the islands or reorders the nets and tries again, deterministically, and fails with the
cell and the net named. Its row keeps the n diffusion lower (top at 0.915 um) to make room for
the two pad rows, so nfet fingers are at most 0.78 um there.

It first tries *dense* rows (cells of up to 12 devices): a deterministic sample of chainings of
each row, ranked by length and by how many gate columns carry one net in both rows; contacts
and gates alternate every 0.23 um with no spacer column, so gates sit on the li1 tracks; where the
n and p gate of a column carry one net, one poly crosses the channel and takes one pad, in the
pad row with fewer pads of other nets beside it (a gate on a rail: the row beside that rail, with
a straight li1 drop to it where that is clear). Pads one site apart in one row would miss poly.2
by 0.02 um: a run of them is nudged apart, each 0.02 um further than its left neighbour (at most
five, so every pad still covers its gate), with one NPC over the run (npc.2). met1 may not run
along a pad row (it keeps the row for the vias onto pads). Between two gates the pads leave no
room for li1 across the channel, so a net joining an n and a p contact crosses at an island's or
the cell's end; where the plain dense rows do not route, a site is opened beside such a contact.
While a dense row is routed, every input holds room for the block router's via on one of its pads
(the met1 landing of the tech LEF's L1M1_PR and M1M2_PR, held for its own net, so other nets' met1
keeps met1.2 from it), and every attempt, dense or spaced, is rejected when a pin is left without
a via landing and a way out (`unro.layout.access`, the sign-off's pin access check). Dense rows
first shipped without this: mux2_x1 at 3.68, dly_x1 at 1.84 and nand2_x1 at 3.22 were clean cells
whose input pads other nets' met1 boxed in, and OpenROAD stopped the DCO/TDC block with DRT-0073;
that merge was reverted. With it: mux2_x1 4.14 um (5.98 with spacer columns; the kit's mux2_1
4.14), dly_x2 3.68 (4.14), nand2_x1 3.22 (6.90), diode 1.38 (as lclayout's; a tie keeps the
stand-in); dly_x1's dense rows leave EN boxed in, so lclayout's 2.30 ships. In rlat_x1,
tdcff_x1, csdly_x1 and dco_x1 no dense attempt routed (too many nets must cross the channel), so
they keep the spaced rows.

### Fill, decap and tie cells

`unro12t_fill_x1` is one site with no devices: the post-pass alone (rails, nwell, both implants,
areaid.standardc, boundary; `unro.layout.finish.fill_cell`). `unro12t_decap_x4` and `unro12t_decap_x8`
(`unro/layout/decap.py`) are four and eight fingers of the inverters' devices (nfet 0.61 um, pfet 1.60 um,
L 0.15) with the nfet gates on VPWR and the pfet gates on VGND, every source/drain on its own rail.
The poly is cut between n and p: the n gates share a poly bar just above the n diffusion, contacted
over the first column and tied by li1 to that column's VPWR strap, which comes down across the
mid-row channel; the p gates share a bar at the channel centre, contacted over the last column and
tied to its VGND strap. The columns are spaced as the stage placer's sources: 2.30 and 4.14 um
wide (the kit's decap_4 and decap_8: 1.84 and 3.68). Both are LEF `CLASS CORE SPACER`, as the
kit's fill and decap cells, so OpenROAD's filler placement can use them; their Liberty cells carry
pg_pins only.

Stated DC tests (`tests/test_nologic.py`, Magic-extracted netlists with parasitic C, tt, 25 C, 1.8 V):

| cell | test | bound | measured |
|---|---|---|---|
| decap_x4 | C VPWR-VGND, 1 MHz AC | 1.0 .. 1.6 x Cox W L (10.9 fF, toxe from the kit models) | 14.6 fF |
| decap_x8 | same | 1.0 .. 1.6 x 21.8 fF | 28.5 fF |
| decap_x4/x8 | DC current VPWR -> VGND | <= 1 pA | < 1 fA (the models have no gate tunnelling) |
| fill_x1 | no devices, C VPWR-VGND | < 1 fF | 0.23 fF |
| tiehi | HI, 100 kOhm to VGND | >= 1.7 V | 1.76 V |
| tielo | LO, 100 kOhm to VPWR | <= 0.1 V | 0.028 V |

The flared decaps measure the same C within 1 %; the x4 with its gate nets cut measures 2.2 fF and
would fail the bound.

## Model sets

Every figure of this library (Liberty, balance, codes, vernier, block ring, datasheets) stands on
the kit's continuous models, `libs.tech/combined/sky130.lib.spice`: our sign-off set. The kit also
ships the original micro-binned set, `libs.tech/ngspice/sky130.lib.spice`, accurate only at the
widths and lengths it was binned at. `reports/models.md` (`make docs`; `unro/views/models.py`)
runs the same benches on the same extracted netlists with each set at tt and states which claims
hold on which: on the micro-binned set nand2_x1 and dly_x1/x2 leave the balance bound and most
delays sit 5-20 % off the Liberty, while the codes stay monotonic and the vernier step within its
statement. Our widths (nfet 0.61, pfet 1.60 um per finger) lie between that set's bins; we keep
them (see the report).

## Flared variants and what the models can see

Every cell with devices has a twin `<cell>_fl` built by the same `make` and checked by the same
tests. `unro/layout/flare.py` widens the source diffusion beside each gate at both width ends (the
method of the first reference: diffusion rounding at the source side). Which side is the source
comes from the layout's connectivity (`unro/layout/connect.py`: diffusion contacted through li1 and mcon
to the labelled rail of its type), never from names or positions, so drains and inner nodes of
series stacks are never flared. Each flare starts poly.4 from the gate edge and reaches as far as
the gate's endcap (poly.8) where diff/tap.3, poly.4, licon.14, licon.9 + psdm.5a, diff/tap.8/.9
and the cell edge leave room; otherwise it is smaller or absent, and `reports/flare.md` says which
rule stopped it. `unro/signoff/sourcecheck.py` reads a finished GDS, finds every flare and fails unless it
widens a rail-tied source (a planted drain flare is a test).

**The SKY130 models take W from the gate edge.** ngspice therefore sees a flare only as a larger
source area and perimeter (AS/PS) in the Magic-extracted netlist. Because that source is on a rail
which is also the body, its junction is never charged and never biased: the extracted delay and
junction leakage of a flared cell equal the plain cell's (reports/flare.md shows the AS/PS before
and after, and the delay change to 0.001 %). What the flare would do to the channel is estimated
separately by `unro/char/estimator.py` (slicing and edge-weighted effective width, after the second and
third references), fitted on ngspice Id-versus-W sweeps of the kit's own nfet_01v8/pfet_01v8 at
three corners (`reports/estimator_fit.md`). Its Ion/Ioff shifts are printed beside the extracted
results as comparisons, never as pass marks.

## Blocks: the platform and the proof

`make block` (`python -m unro block`, part of `make`) proves the library where it counts: in
routed blocks whose merged GDS is signed off, not just their route. Results: `reports/block.md`.

1. **Platform.** `unro/block/platform.py` assembles an OpenROAD-flow-scripts platform under
   `build/platform/unro12t` from the sources in `flow/platform/unro12t/` (config.mk, tapcell, pdn,
   tracks, RC, fastroute, latch map) and run-time copies: the sky130hd tech LEF, one merged LEF of
   our cells, our Liberty, every cell's GDS, a merged CDL (flared twins renamed, empty tap and fill
   subcircuits), the KLayout tech and the RCX rules. Nothing of the flow or the kit is committed.
   Taps: `tapcell` at a distance derived from `TAP_SPACING` and the tap width (14 um tap-free
   stretches), the tap also as endcap, and no two taps of adjacent rows closer than 1.30 um. Synthesis and sizing never
   pick the delay-line cells (dly, csdly, dco, vdly), the flared twins or the decaps: assembly
   writes `DONT_USE_CELLS` (`dont_use.mk`, included by config.mk) from the registry's `dont_use`,
   the cells the Liberty marks `dont_use : true`; resizing swaps only within a footprint
   (`MATCH_CELL_FOOTPRINT = 1`), and `PRE_FLOORPLAN_TCL` (`dont_touch.tcl`, from the registry)
   puts `set_dont_touch` on every instance of a dont_touch cell, so a delay-line cell placed in
   RTL keeps its master and its nets (see *Protection and grouping*; a design with its own
   `PRE_FLOORPLAN_TCL` sources that file from it). The fillers are decap_x8, decap_x4, fill_x1;
   antenna repair inserts `unro12t_diode`.
2. **The DCO/TDC block** (`flow/dcotdc/dcotdc.v`): an 8-stage ring of `dco_x1` closed by
   `nand2_x1`, with an 8-bit coarse and an 8-bit fine thermometer word, buffered out; a 16-tap TDC
   line (vernier pair, tri-state delay units, `csdly_x1` with its code as block inputs, inverters,
   buffers) sampled by 16 `tdcff_x1`, one tap selected by `mux2_x1` and held in `rlat_x1`, ties, a
   diode; taps, decaps and fill added by the flow. Every plain cell of the library is in it; the
   flared block is the same netlist on the `_fl` twins. OpenROAD places and routes it
   (`flow/block/pnr.tcl`, not timing-driven); the route is clean when the router's DRC report
   holds no violation and the route's `check_antennas` summary counts 0 nets. The router writes
   that report on every run, empty when clean: a report that is not there, or holds a line the
   count cannot read, and a route log without the antenna summary each stop the block with the
   file (and line) named, never count as 0 (`tests/test_gate_inputs.py`, with the inputs of
   `shared/cases/c-gate-inputs`; one violation of either kind alone fails the block). ORFS's
   `def2stream.py` merges the DEF with our GDS, then Magic `drc(full)`, the kit's KLayout deck and netgen LVS (Magic-extracted block against
   the routed Verilog over our CDL) run on the merged GDS. OpenSTA times it on our Liberty at tt
   and ss with OpenROAD's extraction of the routed wires at that corner's RC corner (*Block
   constraints* below), the ring cut with `set_disable_timing`,
   and writes its SDF (`build/block/dcotdc/sta/<corner>/block.sdf`), which Icarus simulates on the
   routed netlist (see *Verilog models and back-annotation*). `report_power` on the routed wires
   (clock nets at the SDC's clock, other inputs at OpenSTA's default activity) goes into
   `reports/block.md`: the Clock group (the inverter that makes the latch's enable) and the 16
   sampling flip-flops' internal power, their clock pins' energy, which the Liberty now carries
   (on the unrouted netlist at tt: 234 uW for the 16, 0 before; Clock group 4.7 uW).
3. **The extracted ring.** Magic extracts the merged block flat with R and C; the DCO is cut out
   (every device and resistor reachable from its ports through signal nets) and ngspice measures
   the frequency for coarse codes 0..8 at fine 0 and fine codes 0..8 at coarse 4, at tt and ss
   (each code's transient ends at its eighth rising edge; one that has not reached it by 30 ns is
   an error naming the code). The
   table must rise strictly in both words. Beside it, the frequency OpenSTA implies from the Liberty.
   The two differ: the cells' Liberty comes from netlists with C only, and with R (mostly the
   single-contact sources of the starved devices) a ring of bare `dco_x1` cells runs 22 % slower
   (949 MHz with C, 742 MHz with R and C, tt); routed wires take it further. This is in
   `reports/unmet.md`.
4. **An RTL design through ORFS** (`flow/counter/`): the ring's control counter, synthesised by
   Yosys on our Liberty and taken through ORFS's own `make` to a merged GDS, signed off the same way.

### Block constraints

The values the blocks are timed with, stated here and nowhere else; `tests/test_block_constraints.py`
reads each block's SDC (`flow/dcotdc/dcotdc.sdc`, `flow/counter/counter.sdc`) and the flow's
settings (`unro.block.sta.RC_CORNER`, every `set_timing_derate` of the SDCs and `flow/block/*.tcl`)
and fails, naming the value and this table's, on any that differs or that the table does not hold
(the copies of `shared/cases/c-sdc-values`, a 50 ns clock and a 1.0 ns input transition, each fail).

| block | constraint | value |
|---|---|---|
| dcotdc | clock clk period | 5.0 ns |
| dcotdc | clock clk setup uncertainty | 0.05 ns |
| dcotdc | input transition, all inputs | 0.1 ns |
| dcotdc | load, all outputs | 0.005 pF |
| dcotdc | input delay of hit code[*] sel clr | 0.0 ns |
| dcotdc | output delay of q[*] tap_q | 0.0 ns |
| dcotdc | timing disabled | u_start B -> Y |
| counter | clock core_clock period | 4.0 ns |
| counter | input delay, all inputs but the clock | 0.8 ns |
| counter | output delay, all outputs | 0.8 ns |
| all | derates | none |
| all | max transition, max capacitance | the Liberty's (1.5 ns on every pin; 64 fF per unit of drive on every output); none in the SDC |
| all | RC corner of tt_025C_1v80 | nom |
| all | RC corner of ss_100C_1v60 | max |

The RC corners are the kit's own OpenRCX rules (`libs.tech/openlane/rules.openrcx.sky130A.<corner>.calibre`,
the sets OpenLane extracts with): ss, the setup corner, takes the slowest wires (max) with the
slowest devices, tt the nominal ones. Before, both corners used the sky130hs pattern rules that
ORFS's sky130hd platform links (still used by ORFS's own steps of the counter), so ss was timed with
nominal wires: the DCO/TDC block's ss WNS at 5 ns was 0.095 ns on them and is 0.063 ns with max
(2026-12-17, `reports/block.md`). No derate is set: the RC corner and the ss Liberty carry the
slow case, and the SDC's setup uncertainty the clock. OpenSTA counts the violators of the
Liberty's limits at each corner (`reports/block.md`); a block with one is not clean.

Run your own design on the platform:

```sh
make block                                  # or: .venv/bin/python -m unro.block.platform
make -C $FLOW_HOME DESIGN_CONFIG=$PWD/mydesign/config.mk \
     PLATFORM_DIR=$PWD/build/platform/unro12t WORK_HOME=$PWD/build/orfs/mydesign
```

with a `config.mk` like `flow/counter/config.mk` (`PLATFORM = unro12t`, `DESIGN_NAME`,
`VERILOG_FILES`, `SDC_FILE`, `CORE_UTILIZATION`). ORFS's `make lvs` fails as installed: sign the
merged GDS off with `unro.block.flow.run_orfs` (or `unro.block.signoff.signoff` on any GDS and a
power-pin netlist). A structural netlist of our cells goes through `unro.block.flow.run(name,
netlist, top, sdc, platform, work)`; the tests route `tests/cases/block_user/smoke.v` that way.

## Layout of the repository

| path | what |
|---|---|
| `cells/` | CDL schematics and `library.toml` |
| `tech/` | technology files derived from the rule table |
| `unro/` | the package, one subpackage a stage: `tools/` (magic, netgen, klayout, ngspice, openroad, icarus, lclayout: the only place that starts a process), `tech/` (rule table, layer map, row template, corners), `source/` (registry, CDL, logic and arcs), `layout/`, `signoff/`, `char/`, `views/`, `block/`, `proof/` (damaged copies, the unmet list); `__main__` the command line |
| `flow/platform/unro12t/` | the ORFS platform's sources (config.mk, tapcell, pdn, tracks, RC, route, latch map) |
| `flow/block/` | OpenROAD scripts of the block flow (place and route, timing, netlist) and the layout picture |
| `flow/dcotdc/` | the DCO/TDC block: structural Verilog and SDC |
| `flow/counter/` | an RTL design for the ORFS platform: the DCO's control counter |
| `views/lef/` | committed LEF (tests check they equal the regenerated ones) |
| `reports/` | short Markdown reports |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` inputs from elsewhere |
| `build/` | everything generated (GDS, .mag, extraction, logs); never committed |
