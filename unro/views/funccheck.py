"""Function check: every logic and sequential cell's extracted netlist against its Verilog model.

Why: LVS proves the layout is the schematic, and the characterisation measures delays on arcs the
registry names, but nothing else proves that the schematic, and so the layout, computes what
the Verilog model (views/verilog/unro12t.v, what a user's simulation believes) says, on every
input state, the unusual ones included (a tri-state cell's EN and ENB both high or both low).

Bench: the Magic-extracted netlists with parasitic C (as unro.char) of every cell of kind logic
or seq, plain and flared, one copy each, in ONE ngspice deck per corner (tt_025C_1v80 and
ss_100C_1v60, unro.tech.corners.CORNERS; the kit's continuous model set unro.tools.ngspice.MODELS, our
sign-off set). Each copy steps through its input vectors, one per PERIOD, inputs switching at the
start of a period with EDGE ramps. Combinational cells get all 2^n input states; sequential cells
a clocked sequence in which one input changes per vector (never data and clock together):
capture of 0 and 1, hold while the clock is high and while it is low; for the latch, clear,
transparency, R released while G is low, and R over G. The same vectors run in Icarus on the
Verilog models; the circuit's output state must equal the model's, vector for vector.

High impedance is seen as a held node: every output carries LOAD and a weak PULL_R to a source
that is low for the first half of each period and high for the second. Each half's end is
sampled: both within MARGIN of VDD -> 1, both within MARGIN of 0 -> 0, low then high (the node
followed the pull) -> z, anything else -> x, which no model value matches. The margin is also the
drive test: PULL_R moves the weakest driver (csdly_x1 at code 0, ss) by less than 1 % of VDD, so
an output the pull moves by 10 % is not driving. PERIOD is set by the pull's RC: a disabled dly_x2
output (11.5 fF with LOAD) has tau = 11.5 ns at ss, and each half (50 ns) is over 4 tau.

The sequential cells' first vectors, before their first capture or clear, are not compared: the
model starts at X (it has no initial value), the circuit wherever its operating point put it (the
latch's starts metastable: its first sample even moves with the time step). One input changes per
vector, 100 ns apart, so no data edge comes near a clock edge: a simulator that runs the models'
timing checks finds no violation here and no notifier makes X (Icarus ignores timing checks, and
this bench runs without specify blocks).

    python -m unro.views.funccheck [--gds DIR]      -> prints per corner cells, vectors, samples, mismatches
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from unro import BUILD, ROOT
from unro.char.nldm import extract
from unro.source.library import CellDef, cells
from unro.tech.corners import CORNERS
from unro.tools import icarus, ngspice

CHECKED = ("tt_025C_1v80", "ss_100C_1v60")
PULL_R = 1e6          # ohm, output to the pull source
LOAD = 2e-15          # F, on every output
PERIOD = 100.0        # ns per vector: two halves of over 4 pull time constants each
EDGE = 0.1            # ns, input and pull ramps
SAMPLE = 1.0          # ns before the end of each half
MARGIN = 0.1          # of VDD: a sample is a level only this close to its rail
WORK = BUILD / "func"
VERILOG = ROOT / "views" / "verilog" / "unro12t.v"

# Sequential sequences, one (role, value) change per vector from all inputs low. Roles: "data"
# (next_state), "clock" (flip-flop), "gate" (latch enable), "clear". Steps of a role the cell has
# not are dropped.
FLOP_STEPS = [("data", 1), ("clock", 1),                   # capture 1
              ("data", 0), ("clock", 0),                   # hold while high, while low
              ("clock", 1),                                # capture 0
              ("data", 1), ("clock", 0), ("data", 0), ("data", 1),   # hold while high, low
              ("clock", 1), ("clock", 0), ("data", 0),     # capture 1, hold while low
              ("clock", 1), ("clock", 0)]                  # capture 0
LATCH_STEPS = [("clear", 1), ("clear", 0),                 # clear, released while G low
               ("data", 1), ("gate", 1),                   # hold while low, transparent: 1
               ("data", 0), ("data", 1),                   # transparency
               ("gate", 0), ("data", 0),                   # hold 1 while low
               ("gate", 1), ("gate", 0), ("data", 1),      # capture 0, hold it while low
               ("gate", 1), ("clear", 1), ("clear", 0),    # R over G (G high), released: D again
               ("gate", 0), ("clear", 1), ("clear", 0),    # clear while low; released, D high
               ("clear", 1), ("gate", 1), ("clear", 0),    # G opens under R: R over G; released
               ("gate", 0)]


def checked_cells() -> list[str]:
    return [n for n, c in cells().items() if c.kind in ("logic", "seq")]


@dataclass(frozen=True)
class Vectors:
    """A cell's input rows (values in `pins` order), compared from row `first` on."""
    cell: str
    pins: tuple[str, ...]
    rows: tuple[tuple[int, ...], ...]
    first: int = 0


def vectors(c: CellDef) -> Vectors:
    if c.kind != "seq":
        return Vectors(c.name, c.inputs, tuple(product((0, 1), repeat=len(c.inputs))))
    roles = {"data": c.next_state, "clock": c.clock, "gate": None if c.clock else c.enable, "clear": c.clear}
    for role, pin in roles.items():
        if pin is not None and pin not in c.inputs:
            raise ValueError(f"{c.name}: {role} {pin!r} is not an input pin (a sequence needs pins)")
    state = dict.fromkeys(c.inputs, 0)
    rows = [tuple(state.values())]
    for role, v in FLOP_STEPS if c.clock else LATCH_STEPS:
        if roles[role] is not None:
            state[roles[role]] = v
            rows.append(tuple(state.values()))
    control = [c.inputs.index(p) for p in (c.clock, roles["gate"], c.clear) if p]
    first = next(k for k, r in enumerate(rows) if any(r[i] for i in control))
    return Vectors(c.name, c.inputs, tuple(rows), first)


@dataclass(frozen=True)
class Sample:
    """One compared output state: the model's value and the circuit's, with the two sampled
    levels as fractions of VDD (end of the pull's low half, end of its high half)."""
    cell: str
    row: int
    vector: tuple[tuple[str, int], ...]
    output: str
    expected: str
    got: str
    levels: tuple[float, float]

    def __str__(self) -> str:
        v = " ".join(f"{p}={x}" for p, x in self.vector)
        return (f"{self.cell} vector {self.row} ({v}): {self.output} expected {self.expected}, got {self.got} "
                f"(levels {self.levels[0]:.3f}, {self.levels[1]:.3f} of VDD)")


@dataclass
class CornerCheck:
    corner: str
    seconds: float
    samples: list[Sample]

    def mismatches(self) -> dict[str, list[Sample]]:
        """cell -> the samples where circuit and model differ (every checked cell has a key)."""
        out: dict[str, list[Sample]] = {}
        for s in self.samples:
            out.setdefault(s.cell, [])
            if s.got != s.expected:
                out[s.cell].append(s)
        return out

    def compared(self, cell: str | None = None) -> int:
        return sum(1 for s in self.samples if cell in (None, s.cell))

    def weakest(self) -> tuple[float, Sample | None]:
        """The driven sample that sits furthest from its rail against the pull (fraction of VDD)."""
        gap = lambda s: 1 - min(s.levels) if s.got == "1" else max(s.levels)   # noqa: E731
        driven = [s for s in self.samples if s.got in ("0", "1")]
        worst = max(driven, key=gap, default=None)
        return (gap(worst) if worst else 0.0), worst


def _times(j: int) -> tuple[float, float]:
    """ns: the two sample times of vector j."""
    return j * PERIOD + PERIOD / 2 - SAMPLE, (j + 1) * PERIOD - SAMPLE


def _wave(column: list[int], vdd: float) -> str:
    pts = [(0.0, column[0])]
    for j in range(1, len(column)):
        if column[j] != column[j - 1]:
            pts += [(j * PERIOD, column[j - 1]), (j * PERIOD + EDGE, column[j])]
    return "pwl(" + " ".join(f"{t:.4f}n {v * vdd:g}" for t, v in pts) + ")"


def deck(corner: str, vecs: list[Vectors], netlists: dict[str, Path]) -> str:
    """Every cell of `vecs` once, its inputs from PWL sources (equal waveforms share one), each
    output with LOAD and PULL_R to the pull; `.meas` of every output at both sample times of
    every compared vector. Max step 1 ns: compared samples moved by under 3 mV at 0.2 ns."""
    lib, temp, vdd = CORNERS[corner]
    n = max(len(v.rows) for v in vecs)
    ls = [f"* unro function check, corner {corner}", ngspice.lib_line(lib),
          *[f".include {Path(netlists[v.cell]).resolve()}" for v in vecs], f".temp {temp}", ".option nomod nopage",
          f"vdd vdd 0 {vdd}",
          f"vpull pull 0 pulse(0 {vdd} {PERIOD / 2}n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE}n {PERIOD}n)"]
    sources: dict[str, str] = {}
    for k, v in enumerate(vecs):
        net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        for i, p in enumerate(v.pins):
            net[p] = sources.setdefault(_wave([r[i] for r in v.rows], vdd), f"in{len(sources)}")
        for m, o in enumerate(cells()[v.cell].outputs):
            y = net[o] = f"y{k}_{m}"
            ls += [f"rp{k}_{m} {y} pull {PULL_R:g}", f"cl{k}_{m} {y} 0 {LOAD:g}"]
            for j in range(v.first, len(v.rows)):
                ls += [f".meas tran s{k}_{m}_{j}_{h} find v({y}) at={t}n" for h, t in enumerate(_times(j))]
        ls.append(f"x{k} {' '.join(net[p] for p in ngspice.subckt_ports(netlists[v.cell], v.cell))} {v.cell}")
    ls += [f"v{name} {name} 0 {wave}" for wave, name in sources.items()]
    return "\n".join(ls + [f".tran 0.1n {n * PERIOD}n 0 1n", ".end"]) + "\n"


def testbench(vecs: list[Vectors]) -> str:
    """The same vectors on the Verilog models: each output printed at the end of each vector."""
    n = max(len(v.rows) for v in vecs)
    ls = ["`timescale 1ns / 1ps", "module unro_funccheck;"]
    for k, v in enumerate(vecs):
        c = cells()[v.cell]
        ls += [f"  reg u{k}_{p};" for p in v.pins] + [f"  wire u{k}_{o};" for o in c.outputs]
        ls.append(f"  {v.cell} u{k} ({', '.join(f'.{p}(u{k}_{p})' for p in c.inputs + c.outputs)});")
    ls.append("  initial begin")
    for j in range(n):
        ls += [f"    u{k}_{p} = 1'b{v.rows[j][i]};" for k, v in enumerate(vecs) if j < len(v.rows)
               for i, p in enumerate(v.pins)]
        ls.append(f"    #{PERIOD - SAMPLE:g};")
        ls += [f'    $display("@@V {k} {m} {j} %b", u{k}_{o});' for k, v in enumerate(vecs) if j < len(v.rows)
               for m, o in enumerate(cells()[v.cell].outputs)]
        ls.append(f"    #{SAMPLE:g};")
    return "\n".join(ls + ["    $finish;", "  end", "endmodule"]) + "\n"


def model(vecs: list[Vectors], workdir: Path, verilog: Path = VERILOG) -> dict[tuple[int, int, int], str]:
    """(copy, output, vector) -> the model's value (0, 1, z or x)."""
    tb = Path(workdir) / "funccheck_tb.v"
    tb.parent.mkdir(parents=True, exist_ok=True)
    tb.write_text(testbench(vecs))
    text = icarus.run([verilog, tb], "funccheck", workdir)
    return {(int(k), int(m), int(j)): v.lower()
            for k, m, j, v in re.findall(r"^@@V (\d+) (\d+) (\d+) (\S+)$", text, re.M)}


def state(levels: tuple[float, float]) -> str:
    """The circuit's output state from its two samples (fractions of VDD, pull low then high)."""
    lv = ["1" if x >= 1 - MARGIN else "0" if x <= MARGIN else "-" for x in levels]
    return {("1", "1"): "1", ("0", "0"): "0", ("0", "1"): "z"}.get(tuple(lv), "x")


def simulate(corner: str, vecs: list[Vectors], netlists: dict[str, Path], expect: dict,
             workdir: Path) -> CornerCheck:
    vdd = CORNERS[corner][2]
    t0 = time.monotonic()
    m = ngspice.measures(ngspice.run(deck(corner, vecs, netlists), f"func_{corner}", Path(workdir) / corner))
    seconds = time.monotonic() - t0
    out = []
    for k, v in enumerate(vecs):
        for mi, o in enumerate(cells()[v.cell].outputs):
            for j in range(v.first, len(v.rows)):
                try:
                    lv = tuple(m[f"s{k}_{mi}_{j}_{h}"] / vdd for h in (0, 1))
                    want = expect[(k, mi, j)]
                except KeyError as e:
                    raise RuntimeError(f"{corner} {v.cell}: no sample {e} of vector {j} in the logs") from None
                out.append(Sample(v.cell, j, tuple(zip(v.pins, v.rows[j])), o, want, state(lv), lv))
    return CornerCheck(corner, seconds, out)


def run(gds_dir: Path = BUILD / "gds", workdir: Path = WORK, names: list[str] | None = None,
        corners: tuple[str, ...] = CHECKED, netlists: dict[str, Path] | None = None) -> dict[str, CornerCheck]:
    """Extract (unless `netlists` are given), run the models once and one deck per corner (the
    corners in parallel); corner -> its compared samples."""
    names = names or checked_cells()
    netlists = netlists or extract(names, Path(gds_dir), Path(workdir) / "ext")
    vecs = [vectors(cells()[n]) for n in names]
    expect = model(vecs, Path(workdir) / "verilog")
    with ThreadPoolExecutor(len(corners)) as ex:
        return dict(zip(corners, ex.map(lambda c: simulate(c, vecs, netlists, expect, workdir), corners)))


def summary(res: dict[str, CornerCheck]) -> list[str]:
    out = []
    for corner, r in res.items():
        gap, worst = r.weakest()
        bad = [s for ss in r.mismatches().values() for s in ss]
        out.append(f"{corner}: {len(r.mismatches())} cells, {r.compared()} compared output states "
                   f"({2 * r.compared()} samples), {len(bad)} mismatches, weakest driven level "
                   f"{gap * 100:.2f} % of VDD from its rail ({worst.cell if worst else '-'}), {r.seconds:.1f} s")
        out += [f"  {s}" for s in bad]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m unro.views.funccheck", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", type=Path, default=BUILD / "gds", help="GDS directory (build/gds)")
    a = ap.parse_args(argv)
    res = run(a.gds)
    print("\n".join(summary(res)))
    return 1 if any(s for r in res.values() for ss in r.mismatches().values() for s in ss) else 0


if __name__ == "__main__":
    sys.exit(main())
