"""Characterisation of every cell of the registry from its Magic-extracted netlist (parasitic C).

Why one ngspice process per corner: loading the kit's model library costs seconds, a transient of a
few dozen small cells costs milliseconds, so the whole library goes into one deck. Each timing arc
gets its own copy of its cell, fed from one shared ideal ramp through a 0 V ammeter (its input
charge) and from its own supply source (its energy), with its own load capacitor. The `.control`
loop then visits the 7 x 7 (slew, load) grid with `alter` (no reset, no re-parse) and one `tran`
each; a rising and a falling input edge per tran give both output edges. Leakage copies (one per
cell and input state, inputs at DC) sit in the same deck and are read from the operating point.
The three corners run as three ngspice processes at once.

Conventions (those of the kit's Liberty): slews 20-80 % without derate, delays 50 %-50 %,
time ns, capacitance pF, energy pJ (pF x V^2), leakage nW. Loads scale with the drive `_x<N>`.
Internal energy: supply energy of the arc's copy over the edge's window, minus C_load x VDD^2 for
a rising output (the energy that ends in and later leaves the load, which STA books as switching
power, 1/2 C V^2 per edge), nothing subtracted for a falling output. Input capacitance: charge
delivered by the input source over a whole window (the input edge and the settling after it)
divided by VDD, per edge, taken at the middle of the grid.

    python -m unro.char [--corner C ...] [--gds DIR]   -> views/lib/*.lib, reports/char.md
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from itertools import product
from pathlib import Path

from unro import BUILD, ROOT
from unro.library import CellDef, cells
from unro.tools import magic, ngspice

CORNERS = {"tt_025C_1v80": ("tt", 25.0, 1.80), "ss_100C_1v60": ("ss", 100.0, 1.60),
           "ff_n40C_1v95": ("ff", -40.0, 1.95)}
SLEWS = [round(0.01 * 150 ** (k / 6), 7) for k in range(7)]      # ns, 20-80 %: 0.01 .. 1.5
LOADS_X1 = [0.001 * 2 ** k for k in range(7)]                     # pF per unit drive: 1 .. 64 fF
MID = 3                                                           # grid point for input caps
T0 = 0.05                                                         # ns before the first edge
R_X1 = {"tt": 4.0, "ss": 8.0, "ff": 3.0}                          # kohm, x1 output resistance estimate
SETTLE = 0.98                                                     # output must reach 98 % by window end
STEP_RAMP, STEP_EDGE = 4, 10                                      # max step: ramp / 4, output edge / 10


def drive(name: str) -> int:
    m = re.search(r"_x(\d+)", name)
    return int(m.group(1)) if m else 1


# --- Boolean functions in Liberty syntax: ! ' & * | + ^ ( ) 0 1 and juxtaposition as AND ---------
def evaluate(func: str, values: dict[str, bool]) -> bool:
    """Evaluate a Liberty `function` string (precedence: ! and ' > & > ^ > |)."""
    toks = re.findall(r"[A-Za-z_][\w\[\]]*|[01!'&*|+^()]", func)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            return not atom()
        if t == "(":
            v = expr_or()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {func!r}")
        elif t in ("0", "1"):
            v = t == "1"
        elif t is not None and re.match(r"[A-Za-z_]", t):
            v = values[t]
        else:
            raise ValueError(f"bad token {t!r} in {func!r}")
        while peek() == "'":
            take()
            v = not v
        return v

    def term():
        v = atom()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            v = atom() and v
        return v

    def expr_xor():
        v = term()
        while peek() == "^":
            take()
            v = term() != v
        return v

    def expr_or():
        v = expr_xor()
        while peek() in ("|", "+"):
            take()
            v = expr_xor() or v
        return v

    v = expr_or()
    if pos != len(toks):
        raise ValueError(f"trailing tokens in {func!r}")
    return v


@dataclass(frozen=True)
class Arc:
    """One timing arc: `pin` -> `out`, other inputs held at `side`; `sense` as Liberty's."""
    cell: str
    pin: str
    out: str
    side: tuple[tuple[str, bool], ...]
    sense: str                      # positive_unate | negative_unate | non_unate
    when: str | None                # Liberty condition when the pin is binate, else None
    timing_type: str = "combinational"   # or rising_edge, clear (unro.seqchar), three_state_* (unro.tristate)


def arcs(c: CellDef) -> list[Arc]:
    """Arcs of a combinational cell: for each input, the side values that let it through.

    A unate input gets one arc (the first sensitising side state in binary order, i.e. side inputs
    at non-controlling values); a binate one (mux select, xor) one conditional arc per sense.
    """
    if c.kind == "seq" and not c.clock:      # a latch while open: data to output, like a buffer
        side = ((c.enable, True),) + (((c.clear, False),) if c.clear else ())
        return [Arc(c.name, c.next_state, o, side, "positive_unate", None) for o in c.outputs]
    if c.kind != "logic" or not c.function:
        return []
    out = []
    for p in c.inputs:
        others = [q for q in c.inputs if q != p]
        found: dict[str, tuple] = {}
        for vals in product((False, True), repeat=len(others)):
            side = dict(zip(others, vals))
            if c.enable and not evaluate(c.enable, {**side, p: False}):
                continue           # a tri-state output that does not drive in this state
            lo, hi = (evaluate(c.function, {**side, p: b}) for b in (False, True))
            if lo != hi:
                found.setdefault("positive_unate" if hi else "negative_unate", tuple(side.items()))
        binate = len(found) > 1
        for sense, side in found.items():
            when = "&".join(q if v else f"!{q}" for q, v in side) if binate and side else None
            out += [Arc(c.name, p, o, side, sense, when) for o in c.outputs]
    return out


def leak_states(c: CellDef) -> list[tuple[tuple[str, bool], ...]]:
    return [tuple(zip(c.inputs, v)) for v in product((False, True), repeat=len(c.inputs))]


def when_of(state) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state)


# --- deck ----------------------------------------------------------------------------------------
def _inst(name: str, pins: list[str], cell: str, net: dict[str, str]) -> str:
    return f"{name} {' '.join(net.get(p, f'{name}_{p}') for p in pins)} {cell}"


def window(corner: str, slew: float, cmax_x1: float, settle: float = 1.0) -> float:
    """ns from an input edge to the next: the full ramp plus generous settling of the largest load
    (the settling ``settle`` times longer for cells the registry marks as slow, e.g. a starved stage)."""
    return slew / 0.6 + settle * (0.3 + 6 * R_X1[CORNERS[corner][0]] * cmax_x1)


def edge(corner: str, c_x1: float) -> float:
    """ns, a rough lower estimate of the fastest output edge at this load (sets the time step)."""
    return 0.008 + 0.8 * R_X1[CORNERS[corner][0]] * c_x1


def deck(corner: str, arc_list: list[Arc], netlists: dict[str, Path], leak: list[tuple[str, tuple]],
         grid: list[tuple[float, float]], settle: float = 1.0) -> str:
    """The whole corner in one deck. `grid` = [(slew ns, load per unit drive pF)], measured in order.

    Leakage is read from operating points of the arc copies themselves (inputs set by `alter`),
    so that no idle copies slow down the transients; only cells without arcs get copies of their own.
    """
    lib, temp, vdd = CORNERS[corner]
    pins = {n: ngspice.subckt_ports(p, n) for n, p in netlists.items()}
    ls = [f"* unro characterisation, corner {corner}", f".lib {ngspice.MODELS} {lib}"]
    ls += [f".include {p}" for p in netlists.values()]
    ls += [f".temp {temp}", ".option nomod nopage", "vr ramp 0 pwl(0 0 1 0)"]
    for k, a in enumerate(arc_list):
        net = {"VPWR": f"p{k}", "VPB": f"p{k}", "VGND": "0", "VNB": "0", a.pin: f"a{k}", a.out: f"y{k}"}
        net.update({q: f"s{k}_{q}" for q, _ in a.side})
        ls += [f"vdd{k} p{k} 0 {vdd}", f"vin{k} a{k} ramp 0", _inst(f"x{k}", pins[a.cell], a.cell, net),
               f"cl{k} y{k} 0 1f"] + [f"vs{k}_{q} s{k}_{q} 0 {vdd * v}" for q, v in a.side]
    home = {}
    for k, a in enumerate(arc_list):
        home.setdefault(a.cell, k)
    own = [(j, c, st) for j, (c, st) in enumerate(leak) if c not in home]
    for j, cell, state in own:
        net = {"VPWR": f"lp{j}", "VPB": f"lp{j}", "VGND": "0", "VNB": "0"}
        net.update({q: "lh" if v else "0" for q, v in state})
        ls += [f"vl{j} lp{j} 0 {vdd}", _inst(f"xl{j}", pins[cell], cell, net)]
    if any(v for _, _, st in own for _, v in st):
        ls += [f"vlh lh 0 {vdd}"]
    ls += [".control", "set noaskquit", "op"]
    for j, _, _ in own:
        ls += [f"let lk = i(vl{j})", f"echo @@LEAK {j} $&lk"]
    index = {(c, tuple(st)): j for j, (c, st) in enumerate(leak)}
    nside = max([len(arc_list[k].side) for k in home.values()] + [0])
    for rv in (0, 1):
        ls += [f"alter @vr[pwl] = [ 0 {vdd * rv} 1 {vdd * rv} ]"]
        for m in range(2 ** nside):
            live = []
            for cell, k in home.items():
                a = arc_list[k]
                if m >= 2 ** len(a.side):
                    continue
                val = {q: bool(m >> b & 1) for b, (q, _) in enumerate(a.side)} | {a.pin: bool(rv)}
                ls += [f"alter vs{k}_{q} = {vdd * v}" for q, v in val.items() if q != a.pin]
                key = (cell, tuple((q, val[q]) for q in cells()[cell].inputs))
                if key in index:      # (a sequential cell's leakage comes from unro.seqchar)
                    live.append((k, index[key]))
            ls += ["op"]
            for k, j in live:
                ls += [f"let lk = i(vdd{k})", f"echo @@LEAK {j} $&lk"]
    ls += [f"alter vs{k}_{q} = {vdd * v}" for k, a in enumerate(arc_list) for q, v in a.side]
    for i, (s, c) in enumerate(grid):
        ls += _point(corner, arc_list, i, s, c, vdd, settle)
    return "\n".join(ls + [".endc", ".end"]) + "\n"


def _point(corner, arc_list, i, slew, c_x1, vdd, settle=1.0) -> list[str]:
    r, h = slew / 0.6, window(corner, slew, c_x1, settle)
    t1, t2, t3 = T0, T0 + h, T0 + 2 * h
    tstep = min(r / STEP_RAMP, edge(corner, c_x1) / STEP_EDGE)
    ls = [f"alter @vr[pwl] = [ 0 0 {t1}n 0 {t1 + r}n {vdd} {t2}n {vdd} {t2 + r}n 0 ]"]
    ls += [f"alter cl{k} = {c_x1 * drive(a.cell)}p" for k, a in enumerate(arc_list)]
    ls += [f"tran {tstep}n {t3}n", f"echo @@POINT {i}"]
    lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    for k, a in enumerate(arc_list):
        o1, o2 = ("rise", "fall") if a.sense == "positive_unate" else ("fall", "rise")
        y = f"v(y{k})"
        ls += [f"meas tran d1_{k} trig v(a{k}) val={mid} rise=1 targ {y} val={mid} {o1}=1",
               f"meas tran d2_{k} trig v(a{k}) val={mid} fall=1 targ {y} val={mid} {o2}=1",
               f"meas tran sr_{k} trig {y} val={lo} rise=1 targ {y} val={hi} rise=1",
               f"meas tran sf_{k} trig {y} val={hi} fall=1 targ {y} val={lo} fall=1",
               f"meas tran e1_{k} integ i(vdd{k}) from={t1}n to={t2}n",
               f"meas tran e2_{k} integ i(vdd{k}) from={t2}n to={t3}n",
               f"meas tran q1_{k} integ i(vin{k}) from={t1}n to={t2}n",
               f"meas tran q2_{k} integ i(vin{k}) from={t2}n to={t3}n",
               f"meas tran v1_{k} find {y} at={t2 - 0.001}n",
               f"meas tran v2_{k} find {y} at={t3 - 0.001}n"]
    return ls


# --- results -------------------------------------------------------------------------------------
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def leakage(text: str, leak, corner: str) -> dict:
    """nW per (cell, input state), from the `@@LEAK` lines of the log. A cell with no path
    between the rails (a decap) reads as solver noise around zero, either sign: a current
    flowing into VPWR is no leakage, so it is written as 0."""
    vdd = CORNERS[corner][2]
    return {leak[int(m.group(1))]: max(0.0, -float(m.group(2)) * vdd * 1e9)
            for m in re.finditer(r"^@@LEAK (\d+) (\S+)", text, re.M)}


def points(text: str, arc_list: list[Arc], grid, corner: str) -> list[list[dict[str, float]]]:
    """Per arc, per grid point: the QUANTITIES (ns, pJ) and the input caps cin_rise/cin_fall (pF)."""
    vdd = CORNERS[corner][2]
    blocks = re.split(r"^@@POINT (\d+)\s*$", text, flags=re.M)
    per_point = {int(blocks[j]): ngspice.measures(blocks[j + 1]) for j in range(1, len(blocks), 2)}
    if len(per_point) != len(grid):
        raise RuntimeError(f"{corner}: {len(per_point)} of {len(grid)} grid points in the log")
    res = []
    for k, a in enumerate(arc_list):
        pos, row = a.sense == "positive_unate", []
        for i, (s, c) in enumerate(grid):
            try:
                v = {q: per_point[i][f"{q}_{k}"] for q in ("d1", "d2", "sr", "sf", "e1", "e2", "q1", "q2", "v1", "v2")}
            except KeyError as e:
                raise RuntimeError(f"{corner} {a}: measure {e} missing at point {i}") from None
            final1, final2 = (vdd, 0.0) if pos else (0.0, vdd)
            if abs(v["v1"] - final1) > (1 - SETTLE) * vdd or abs(v["v2"] - final2) > (1 - SETTLE) * vdd:
                raise RuntimeError(f"{corner} {a}: output not settled at slew {s} load {c}")
            e1, e2 = -v["e1"] * vdd * 1e12, -v["e2"] * vdd * 1e12           # pJ from the supply
            rise_e, fall_e = (e1, e2) if pos else (e2, e1)
            row.append({"cell_rise": (v["d1"] if pos else v["d2"]) * 1e9,
                        "cell_fall": (v["d2"] if pos else v["d1"]) * 1e9,
                        "rise_transition": v["sr"] * 1e9, "fall_transition": v["sf"] * 1e9,
                        "rise_power": rise_e - c * drive(a.cell) * vdd ** 2, "fall_power": fall_e,
                        "cin_rise": -v["q1"] / vdd * 1e12, "cin_fall": v["q2"] / vdd * 1e12})
        res.append(row)
    return res


@dataclass
class ArcTables:
    arc: Arc
    slews: list[float]
    loads: list[float]                                             # pF, already x drive
    tables: dict[str, list[list[float]]] = field(default_factory=dict)   # name -> [slew][load]
    pin_cap: tuple[float, float] = (0.0, 0.0)                      # pF, (rise, fall)


def tables(arc_list: list[Arc], pts, grid) -> list[ArcTables]:
    """NLDM tables from the points of the full SLEWS x LOADS_X1 grid."""
    out = []
    for a, row in zip(arc_list, pts):
        t = ArcTables(a, SLEWS, [c * drive(a.cell) for c in LOADS_X1])
        t.tables = {q: [[0.0] * len(LOADS_X1) for _ in SLEWS] for q in QUANTITIES}
        for (s, c), p in zip(grid, row):
            si, li = SLEWS.index(s), LOADS_X1.index(c)
            for q in QUANTITIES:
                t.tables[q][si][li] = p[q]
            if si == MID and li == MID:
                t.pin_cap = (p["cin_rise"], p["cin_fall"])
        out.append(t)
    return out


def interp(xs: list[float], ys: list[float], z: list[list[float]], x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation outside), as OpenSTA reads an NLDM table."""
    def bracket(vs, v):
        i = max(0, min(len(vs) - 2, sum(1 for w in vs if w <= v) - 1))
        return i, (v - vs[i]) / (vs[i + 1] - vs[i])
    i, u = bracket(xs, x)
    j, v = bracket(ys, y)
    return ((1 - u) * (1 - v) * z[i][j] + u * (1 - v) * z[i + 1][j] + (1 - u) * v * z[i][j + 1]
            + u * v * z[i + 1][j + 1])


def lookup(t: ArcTables, kind: str, slew: float, load: float) -> float:
    return interp(t.slews, t.loads, t.tables[kind], slew, load)


@dataclass
class CornerResult:
    corner: str
    seconds: float
    arcs: list[ArcTables]
    leakage: dict                      # (cell, state) -> nW
    cells: list[str]
    constraints: dict = field(default_factory=dict)   # cell -> {"setup"|"hold": {1|0: ns}} (seqchar)

    def to_json(self) -> str:
        return json.dumps({"corner": self.corner, "seconds": self.seconds, "cells": self.cells,
                           "constraints": self.constraints,
                           "arcs": [asdict(a) for a in self.arcs],
                           "leakage": [[c, [list(x) for x in s], v] for (c, s), v in self.leakage.items()]},
                          indent=1)

    @classmethod
    def from_json(cls, text: str) -> "CornerResult":
        d = json.loads(text)
        arcs_ = []
        for a in d["arcs"]:
            arc = a["arc"]
            arc = Arc(arc["cell"], arc["pin"], arc["out"], tuple(tuple(x) for x in arc["side"]),
                      arc["sense"], arc["when"], arc.get("timing_type", "combinational"))
            arcs_.append(ArcTables(arc, a["slews"], a["loads"], a["tables"], tuple(a["pin_cap"])))
        leak = {(c, tuple(tuple(x) for x in s)): v for c, s, v in d["leakage"]}
        cons = {c: {k: (d2 if k == "cap" else {int(v): x for v, x in d2.items()}) for k, d2 in t.items()}
                for c, t in d.get("constraints", {}).items()}
        return cls(d["corner"], d["seconds"], arcs_, leak, d["cells"], cons)


# --- running -------------------------------------------------------------------------------------
def extract(names: list[str], gds_dir: Path, ext_dir: Path) -> dict[str, Path]:
    """Parasitic-C netlists of the cells with devices, in parallel (Magic is a subprocess)."""
    with_dev = [n for n in names if cells()[n].has_devices]
    with ThreadPoolExecutor(8) as ex:
        paths = ex.map(lambda n: magic.extract_pex(gds_dir / f"{n}.gds", n, ext_dir / n), with_dev)
        return dict(zip(with_dev, paths))


BUDGET = 80    # device copies per transient deck (devices x arcs): a deck's cost grows with it


def groups(names: list[str]) -> dict[str, list[str]]:
    """The cells of one corner split into decks that run as parallel ngspice processes.

    The split is fixed by the registry and the CDLs, never by the machine: a copy's numbers depend
    a little on the other copies that share its transient's time steps, and the Liberty files must
    come out the same everywhere. A cell and its flared twin always share a deck (same time steps,
    so their tables differ only by their layouts). "static": cells without delay arcs (leakage
    only, no transient); "slow<k>": cells marked settle > 1 (longer windows); "deck<k>": the rest
    in registry order, about BUDGET device copies a deck."""
    from unro.cdl import read
    out: dict[str, list[str]] = {}
    fill = {"slow": 0, "deck": 0}
    count = {"slow": 0, "deck": 0}
    pairs: dict[str, list[str]] = {}
    for n in names:
        pairs.setdefault(cells()[n].schematic, []).append(n)
    for members in pairs.values():
        c = cells()[members[0]]
        a = len(arcs(c))
        if not a:
            out.setdefault("static", []).extend(members)
            continue
        kind = "slow" if c.settle > 1 else "deck"
        cost = a * len(read(c.cdl).devices) * len(members)
        if fill[kind] and fill[kind] + cost > BUDGET:
            count[kind] += 1
            fill[kind] = 0
        fill[kind] += cost
        out.setdefault(f"{kind}{count[kind]}", []).extend(members)
    return out


def simulate(corner: str, names: list[str], netlists: dict[str, Path], workdir: Path,
             grid: list[tuple[float, float]], tag: str = "") -> tuple[list[Arc], list, dict, float]:
    """One ngspice process for all arcs of `names` at the (slew ns, load pF per drive) `grid`:
    (arcs, points per arc, leakage, seconds)."""
    defs = [cells()[n] for n in names]
    settle = max([c.settle for c in defs] + [1.0])
    arc_list = [a for c in defs for a in arcs(c)]
    # sequential cells: leakage in unro.seqchar, after a clock pulse has stored a known state (an
    # idle latch copy at its metastable operating point would also slow every transient here)
    leak = [(c.name, s) for c in defs if c.has_devices and c.kind != "seq" for s in leak_states(c)]
    t0 = time.monotonic()
    text = ngspice.run(deck(corner, arc_list, netlists, leak, grid, settle), f"char_{corner}{tag}",
                       Path(workdir) / corner)
    seconds = time.monotonic() - t0
    return arc_list, points(text, arc_list, grid, corner), leakage(text, leak, corner), seconds


def static_caps(corner: str, names: list[str], netlists: dict[str, Path], workdir: Path) -> dict:
    """Input capacitance of the pins of combinational cells with no arc (the antenna diode): the
    charge drawn by a 0 -> VDD ramp (the middle slew) and the settling after it, over VDD.
    {cell: {"cap": {pin: pF}}}."""
    todo = [(n, p) for n in names for p in cells()[n].inputs
            if not arcs(cells()[n]) and cells()[n].kind != "seq"]     # sequential pins: unro.seqchar
    if not todo:
        return {}
    lib, temp, vdd = CORNERS[corner]
    r = SLEWS[MID] / 0.6
    ls = [f"* unro input capacitance of arc-less cells, corner {corner}", f".lib {ngspice.MODELS} {lib}"]
    ls += [f".include {netlists[n]}" for n in dict.fromkeys(n for n, _ in todo)]
    ls += [f".temp {temp}", ".option nomod nopage", f"vdd p 0 {vdd}",
           f"vr ramp 0 pwl(0 0 {T0}n 0 {T0 + r}n {vdd})"]
    for k, (n, pin) in enumerate(todo):
        net = {"VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0", pin: f"a{k}"}
        ls += [f"vin{k} a{k} ramp 0", _inst(f"x{k}", ngspice.subckt_ports(netlists[n], n), n, net)]
    t3 = T0 + r + 1.0
    ls += [".control", "set noaskquit", f"tran {r / STEP_RAMP}n {t3}n"]
    ls += [f"meas tran q_{k} integ i(vin{k}) from=0 to={t3}n" for k in range(len(todo))]
    text = ngspice.run("\n".join(ls + [".endc", ".end"]) + "\n", f"caps_{corner}", Path(workdir) / corner)
    m = ngspice.measures(text)
    out: dict = {}
    for k, (n, pin) in enumerate(todo):
        out.setdefault(n, {"cap": {}})["cap"][pin] = -m[f"q_{k}"] / vdd * 1e12
    return out


def run_corner(corner: str, names: list[str], netlists: dict[str, Path], workdir: Path) -> CornerResult:
    """The full 7 x 7 grid of one corner, in one ngspice process; the sequential cells' edge
    arcs, constraints and leakage (unro.seqchar) and the tri-state cells' enable and disable arcs
    (unro.tristate) alongside, in a few small processes."""
    from unro import seqchar, tristate
    grid = [(s, c) for s in SLEWS for c in LOADS_X1]
    seq = [n for n in names if cells()[n].kind == "seq"]
    tri = [n for n in names if cells()[n].three_state]
    parts = groups(names)
    with ThreadPoolExecutor(len(parts) + 3) as ex:
        later = ex.submit(seqchar.run_corner, corner, seq, netlists, workdir)
        caps = ex.submit(static_caps, corner, names, netlists, workdir)
        t_later = ex.submit(tristate.run_corner, corner, tri, netlists, workdir)
        runs = list(ex.map(lambda kv: simulate(corner, kv[1], netlists, workdir,
                                               [] if kv[0] == "static" else grid, f"_{kv[0]}"), parts.items()))
        s_arcs, s_cons, s_leak = later.result()
        s_arcs = s_arcs + t_later.result()
    # arcs and leakage back in registry order, whatever deck they ran in
    order = {n: k for k, n in enumerate(names)}
    got = sorted(((a, p) for arc_list, pts, _, _ in runs for a, p in zip(arc_list, pts)),
                 key=lambda ap: order[ap[0].cell])
    leak = {}
    for _, _, lk, _ in runs:
        leak |= lk
    leak |= s_leak
    leak = dict(sorted(leak.items(), key=lambda kv: order[kv[0][0]]))
    seconds = max(r[3] for r in runs)
    arc_list, pts = [a for a, _ in got], [p for _, p in got]
    return CornerResult(corner, seconds, tables(arc_list, pts, grid) + s_arcs, leak, names, s_cons | caps.result())


def fingerprint(names: list[str], gds_dir: Path) -> str:
    """What a characterisation result depends on: the GDS of every cell, the registry, and the
    benches' code. Equal fingerprints give equal results (extraction and ngspice runs are
    deterministic here), so a result can be reused instead of rerun."""
    import hashlib
    h = hashlib.sha256()
    for f in [ROOT / "cells" / "library.toml", Path(__file__), Path(__file__).with_name("seqchar.py"),
              Path(__file__).with_name("tristate.py"),
              Path(__file__).parent / "tools" / "ngspice.py", Path(__file__).parent / "tools" / "magic.py"]:
        h.update(f.read_bytes())
    for n in names:
        g = Path(gds_dir) / f"{n}.gds"
        h.update(n.encode() + (g.read_bytes() if g.is_file() else b"-"))
    return h.hexdigest()


def characterise(corners: list[str], names: list[str] | None = None, gds_dir: Path = BUILD / "gds",
                 workdir: Path = BUILD / "char", ext_dir: Path = BUILD / "ext") -> dict[str, CornerResult]:
    """Extract once, then the corners as parallel ngspice processes; results also saved as JSON
    (with the fingerprint of their inputs, in result.fingerprint)."""
    names = names or list(cells())
    netlists = extract(names, Path(gds_dir), Path(ext_dir))
    with ThreadPoolExecutor(len(corners)) as ex:
        res = dict(zip(corners, ex.map(lambda c: run_corner(c, names, netlists, Path(workdir)), corners)))
    fp = fingerprint(names, Path(gds_dir))
    for c, r in res.items():
        (Path(workdir) / c / "result.json").write_text(r.to_json())
        (Path(workdir) / c / "result.fingerprint").write_text(fp + "\n")
    return res


def reuse(corners: list[str], gds_dir: Path, workdir: Path = BUILD / "char") -> dict[str, CornerResult] | None:
    """The saved results of every corner, if each was made from inputs with the fingerprint of
    ``gds_dir`` and the current code; else None."""
    names = list(cells())
    fp = fingerprint(names, Path(gds_dir))
    out = {}
    for c in corners:
        d = Path(workdir) / c
        if not (d / "result.fingerprint").is_file() or (d / "result.fingerprint").read_text().strip() != fp:
            return None
        out[c] = CornerResult.from_json((d / "result.json").read_text())
        if out[c].cells != names:
            return None
    return out


def main(argv=None) -> int:
    from unro.liberty import write_liberty, write_report
    ap = argparse.ArgumentParser(prog="python -m unro.char", description=__doc__.split("\n")[0])
    ap.add_argument("--corner", action="append", choices=list(CORNERS), help="default: all three")
    ap.add_argument("--gds", type=Path, default=BUILD / "gds", help="GDS directory (build/gds)")
    ap.add_argument("--force", action="store_true", help="simulate even if saved results match their inputs")
    a = ap.parse_args(argv)
    corners = a.corner or list(CORNERS)
    t0 = time.monotonic()
    # saved results of the same GDS, registry and bench code are what a rerun would give (the runs
    # are deterministic): reuse them, so that a change to a writer costs seconds, not a quarter hour
    res = None if a.force or a.gds != BUILD / "gds" else reuse(corners, a.gds)
    reused = res is not None
    res = res or characterise(corners, gds_dir=a.gds)
    for c, r in res.items():
        path = write_liberty(r, ROOT / "views" / "lib")
        print(f"{c}: {sum(1 for _ in r.arcs)} arcs in {r.seconds:.1f} s{' (saved results)' if reused else ''} "
              f"-> {path.relative_to(ROOT)}")
    write_report(res, ROOT / "reports" / "char.md", wall=None if reused else time.monotonic() - t0)
    if "tt_025C_1v80" in res:
        from unro.balance import balance_section
        with open(ROOT / "reports" / "char.md", "a") as fh:
            fh.write(balance_section(ROOT / "views" / "lib" / "unro12t_tt_025C_1v80.lib"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
