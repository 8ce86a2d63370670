"""Characterisation of every cell of the registry from its Magic-extracted netlist (parasitic C).

Why decks of many cells: loading the kit's model library costs seconds, a transient of a few dozen
small cells costs milliseconds, so each deck carries many cells; but one deck of the whole library
would last as long as its slowest copy, so a corner's arcs run in a few decks side by side
(``groups``; with the sequential, tri-state and pin-power benches, 132 runs a corner). Each timing arc
gets its own copy of its cell, fed from one shared ideal ramp through a 0 V ammeter (its input
charge) and from its own supply source (its energy), with its own load capacitor. The `.control`
loop then visits the 7 x 7 (slew, load) grid with `alter` (no reset, no re-parse) and one `tran`
each; a rising and a falling input edge per tran give both output edges. Leakage copies (one per
cell and input state, inputs at DC) sit in the same deck and are read from the operating point,
with ngspice's gmin lowered to LEAK_GMIN for it (grid.py; the default is restored for the transients).
The three corners run at once, each in its own runs.

Conventions (those of the kit's Liberty): slews 20-80 % without derate, delays 50 %-50 %,
time ns, capacitance pF, energy pJ (pF x V^2), leakage nW. Loads scale with the drive `_x<N>`.
Internal energy: supply energy of the arc's copy over the edge's window, minus C_load x VDD^2 for
a rising output (the energy that ends in and later leaves the load, which STA books as switching
power, 1/2 C V^2 per edge), nothing subtracted for a falling output. Input capacitance: charge
delivered by the input source over a whole window (the input edge and the settling after it)
divided by VDD, per edge, taken at the middle of the grid.

    python -m unro lib [--corner C ...] [--gds DIR]   -> views/lib/*.lib, reports/char.md
"""
from __future__ import annotations

import re
import time
from concurrent.futures import ThreadPoolExecutor
from functools import cache
from pathlib import Path

from unro import BUILD, ROOT
from unro.char.grid import (GMIN, LEAK_GMIN, MID, SETTLE, STEP_EDGE, STEP_RAMP, T0, ArcTables, CornerResult, edge,
                            window)
from unro.source.library import cells
from unro.source.logic import Arc, arcs, code_pins, leak_states, sim_arcs
from unro.tech.corners import CORNERS, LOADS_X1, SLEWS, drive
from unro.tools import magic, ngspice


# --- deck ----------------------------------------------------------------------------------------
def _inst(name: str, pins: list[str], cell: str, net: dict[str, str]) -> str:
    return f"{name} {' '.join(net.get(p, f'{name}_{p}') for p in pins)} {cell}"


def deck(corner: str, arc_list: list[Arc], netlists: dict[str, Path], leak: list[tuple[str, tuple]],
         grid: list[tuple[float, float]], settle: float = 1.0) -> str:
    """The whole corner in one deck. `grid` = [(slew ns, load per unit drive pF)], measured in order.

    Leakage is read from operating points of the arc copies themselves (inputs set by `alter`),
    so that no idle copies slow down the transients; only cells without arcs get copies of their own.
    """
    lib, temp, vdd = CORNERS[corner]
    pins = {n: ngspice.subckt_ports(p, n) for n, p in netlists.items()}
    ls = [f"* unro characterisation, corner {corner}", ngspice.lib_line(lib)]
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
    # only what the measures and leakage reads use: the transients' other vectors cost time to store
    keep = [f"a{k} y{k} vdd{k}#branch vin{k}#branch" for k in range(len(arc_list))]
    keep += [f"vl{j}#branch" for j, _, _ in own]
    ls += [".control", "set noaskquit", f"save {' '.join(keep)}", f"option gmin={LEAK_GMIN:g}", "op"]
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
                if key in index:      # (a sequential cell's leakage comes from unro.char.seqchar)
                    live.append((k, index[key]))
            ls += ["op"]
            for k, j in live:
                ls += [f"let lk = i(vdd{k})", f"echo @@LEAK {j} $&lk"]
    ls += [f"option gmin={GMIN:g}"]
    ls += [f"alter vs{k}_{q} = {vdd * v}" for k, a in enumerate(arc_list) for q, v in a.side]
    for i, (s, c) in enumerate(grid):
        ls += _point(corner, arc_list, i, s, c, vdd, settle)
    return "\n".join(ls + [".endc", ".end"]) + "\n"


def single_stage(a: Arc) -> bool:
    """Whether the arc's input gates only devices with a channel on its output (an inverter, a
    starved stage): its output edge then follows the input's ramp (grid.edge)."""
    gated = [d for d in _devices(a.cell) if d.gate == a.pin]
    return bool(gated) and all(a.out in (d.drain, d.source) for d in gated)


@cache
def _devices(cell: str):
    from unro.source.cdl import read
    return read(cells()[cell].cdl).devices


def _point(corner, arc_list, i, slew, c_x1, vdd, settle=1.0) -> list[str]:
    r, h = slew / 0.6, window(corner, slew, c_x1, settle)
    t1, t2, t3 = T0, T0 + h, T0 + 2 * h
    # the step resolves the fastest output edge of the deck: where every arc is a single stage,
    # that edge is no faster than its input's ramp allows (a third to a half of the steps of the
    # coded cells' decks; their tables within 0.3 % of a step four times finer, as before)
    follow = all(single_stage(a) for a in arc_list)
    tstep = min(r / STEP_RAMP, edge(corner, c_x1, r if follow else 0.0) / STEP_EDGE)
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
    # the measures are in the log: free the transient's vectors, or a deck of 49 points holds
    # them all (a coded cell's slow deck grew past 3 GB, and several at once ran out of memory)
    return ls + ["destroy all"]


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


# --- running -------------------------------------------------------------------------------------
def extract(names: list[str], gds_dir: Path, ext_dir: Path) -> dict[str, Path]:
    """Parasitic-C netlists of the cells with devices, in parallel (Magic is a subprocess)."""
    with_dev = [n for n in names if cells()[n].has_devices]
    with ThreadPoolExecutor(8) as ex:
        paths = ex.map(lambda n: magic.extract_pex(gds_dir / f"{n}.gds", n, ext_dir / n), with_dev)
        return dict(zip(with_dev, paths))


BUDGET = 80    # device copies per transient deck (devices x arcs): a deck's cost grows with it
CODED_COPIES = 4   # copies per deck of a coded cell's code arcs (slow, settle windows): 2 codes of a pair


def groups(names: list[str]) -> dict[str, list[str]]:
    """The cells of one corner split into decks that run as parallel ngspice processes.

    The split is fixed by the registry and the CDLs, never by the machine: a copy's numbers depend
    a little on the other copies that share its transient's time steps, and the Liberty files must
    come out the same everywhere. A cell and its flared twin always share a deck (same time steps,
    so their tables differ only by their layouts). "static": cells without delay arcs (leakage
    only, no transient); "code<k>": a coded pair's arcs of codes 1.., CODED_COPIES copies a deck,
    named "<cell>@<part>/<parts>" (its default arc, "<cell>@base", packs as any other cell's); "slow<k>": cells marked settle > 1 (longer windows); "deck<k>": the
    rest in registry order, about BUDGET device copies a deck."""
    from unro.source.cdl import read
    out: dict[str, list[str]] = {}
    fill = {"slow": 0, "deck": 0}
    count = {"slow": 0, "deck": 0}
    pairs: dict[str, list[str]] = {}
    for n in names:
        pairs.setdefault(cells()[n].schematic, []).append(n)
    for members in pairs.values():
        c = cells()[members[0]]
        a = len(sim_arcs(arcs(c)))
        if not a:
            out.setdefault("static", []).extend(members)
            continue
        kind = "slow" if c.settle > 1 else "deck"
        if code_pins(c) and a > 1:
            # a coded cell: its default arc (code 0) packed with the other cells as before; codes
            # 1.. in decks of their own, a few each (code k in part (k - 1) % n): one deck of all
            # of them would set the corner's wall time alone
            n = -(-(a - 1) * len(members) // CODED_COPIES)
            for k in range(n):
                out[f"code{len([t for t in out if t.startswith('code')])}"] = [f"{m}@{k}/{n}" for m in members]
            members, a = [f"{m}@base" for m in members], 1
        cost = a * len(read(c.cdl).devices) * len(members)
        if fill[kind] and fill[kind] + cost > BUDGET:
            count[kind] += 1
            fill[kind] = 0
        fill[kind] += cost
        out.setdefault(f"{kind}{count[kind]}", []).extend(members)
    return out


def _in_part(a: Arc, part: tuple[int, int] | None) -> bool:
    """Whether arc ``a`` runs in ``part`` of its cell: (k, n) holds code c >= 1 when
    (c - 1) % n == k; the base part (None, 0) the default arc and code 0; every arc when the
    cell is not split (part None)."""
    if part is None:
        return True
    code = [v for q, v in a.side if q in code_pins(cells()[a.cell])]
    c = sum(int(v) << i for i, v in enumerate(code))
    return c == 0 if part[0] is None else c > 0 and (c - 1) % part[1] == part[0]


def _part(spec: str) -> tuple[int | None, int]:
    return (None, 0) if spec == "base" else tuple(map(int, spec.split("/")))


def simulate(corner: str, names: list[str], netlists: dict[str, Path], workdir: Path,
             grid: list[tuple[float, float]], tag: str = "") -> tuple[list[Arc], list, dict, float]:
    """One ngspice process for all arcs of `names` at the (slew ns, load pF per drive) `grid`:
    (arcs, points per arc, leakage, seconds)."""
    part = {n.split("@")[0]: _part(n.split("@")[1]) for n in names if "@" in n}
    defs = [cells()[n.split("@")[0]] for n in names]
    settle = max([c.settle for c in defs] + [1.0])
    arc_list = [a for c in defs for a in arcs(c) if _in_part(a, part.get(c.name))]
    sim = sim_arcs(arc_list)            # a default arc is simulated once, as its code 0 arc
    # sequential cells: leakage in unro.char.seqchar, after a clock pulse has stored a known state (an
    # idle latch copy at its metastable operating point would also slow every transient here); a
    # coded cell's leakage in its part 0
    leak = [(c.name, s) for c in defs if c.has_devices and c.kind != "seq" and part.get(c.name, (None, 0))[0] is None
            for s in leak_states(c)]
    t0 = time.monotonic()
    text = ngspice.run(deck(corner, sim, netlists, leak, grid, settle), f"char_{corner}{tag}",
                       Path(workdir) / corner)
    seconds = time.monotonic() - t0
    got = dict(zip(((a.cell, a.pin, a.out, a.side, a.sense) for a in sim), points(text, sim, grid, corner)))
    pts = [got[(a.cell, a.pin, a.out, a.side, a.sense)] for a in arc_list]
    return arc_list, pts, leakage(text, leak, corner), seconds


def static_caps(corner: str, names: list[str], netlists: dict[str, Path], workdir: Path) -> dict:
    """Input capacitance of the pins no delay arc starts from: the pins of combinational cells
    with no arc (the antenna diode) and the code pins of coded cells (csdly S0..S2, dco CE/FE).
    The charge drawn by a 0 -> VDD ramp (the middle slew) and the settling after it, over VDD, and
    likewise for the VDD -> 0 ramp after it; the cell's other inputs low.
    {cell: {"cap": {pin: (rise pF, fall pF)}}}."""
    todo = [(n, p) for n in names for p in cells()[n].inputs
            if cells()[n].kind != "seq" and cells()[n].has_devices      # sequential pins: unro.char.seqchar
            and (not arcs(cells()[n]) or p in code_pins(cells()[n]))]
    if not todo:
        return {}
    lib, temp, vdd = CORNERS[corner]
    r = SLEWS[MID] / 0.6
    t2 = T0 + r + 1.0
    ls = [f"* unro input capacitance of pins without a delay arc, corner {corner}", ngspice.lib_line(lib)]
    ls += [f".include {netlists[n]}" for n in dict.fromkeys(n for n, _ in todo)]
    ls += [f".temp {temp}", ".option nomod nopage", f"vdd p 0 {vdd}",
           f"vr ramp 0 pwl(0 0 {T0}n 0 {T0 + r}n {vdd} {t2}n {vdd} {t2 + r}n 0)"]
    for k, (n, pin) in enumerate(todo):
        net = {"VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0", pin: f"a{k}"}
        net |= {q: "0" for q in cells()[n].inputs if q != pin}
        ls += [f"vin{k} a{k} ramp 0", _inst(f"x{k}", ngspice.subckt_ports(netlists[n], n), n, net)]
    t3 = t2 + r + 1.0
    ls += [".control", "set noaskquit", f"tran {r / STEP_RAMP}n {t3}n"]
    ls += [f"meas tran q_{k} integ i(vin{k}) from=0 to={t2}n" for k in range(len(todo))]
    ls += [f"meas tran qf_{k} integ i(vin{k}) from={t2}n to={t3}n" for k in range(len(todo))]
    text = ngspice.run("\n".join(ls + [".endc", ".end"]) + "\n", f"caps_{corner}", Path(workdir) / corner)
    m = ngspice.measures(text)
    out: dict = {}
    for k, (n, pin) in enumerate(todo):
        out.setdefault(n, {"cap": {}})["cap"][pin] = (-m[f"q_{k}"] / vdd * 1e12, m[f"qf_{k}"] / vdd * 1e12)
    return out


def run_corner(corner: str, names: list[str], netlists: dict[str, Path], workdir: Path) -> CornerResult:
    """The full 7 x 7 grid of one corner, in the decks of ``groups`` side by side; the sequential
    cells' edge arcs, constraints and leakage (unro.char.seqchar), the tri-state cells' enable and
    disable arcs (unro.char.tristate) and the input pins' own internal power (unro.char.pinpower)
    alongside, each in runs of its own."""
    from unro.char import pinpower, seqchar, tristate
    grid = [(s, c) for s in SLEWS for c in LOADS_X1]
    seq = [n for n in names if cells()[n].kind == "seq"]
    tri = [n for n in names if cells()[n].three_state]
    parts = groups(names)
    with ThreadPoolExecutor(len(parts) + 3) as ex:
        later = ex.submit(seqchar.run_corner, corner, seq, netlists, workdir)
        caps = ex.submit(static_caps, corner, names, netlists, workdir)
        t_later = ex.submit(tristate.run_corner, corner, tri, netlists, workdir)
        quiet = ex.submit(pinpower.run_corner, corner, names, netlists, workdir)
        runs = list(ex.map(lambda kv: simulate(corner, kv[1], netlists, workdir,
                                               [] if kv[0] == "static" else grid, f"_{kv[0]}"), parts.items()))
        s_arcs, s_cons, s_leak = later.result()
        s_arcs = s_arcs + pinpower.net_of_quiet(t_later.result(), quiet.result())
    # arcs and leakage back in registry order, whatever deck they ran in
    order = {n: k for k, n in enumerate(names)}
    rank = {n: {a: i for i, a in enumerate(arcs(cells()[n]))} for n in names}
    got = sorted(((a, p) for arc_list, pts, _, _ in runs for a, p in zip(arc_list, pts)),
                 key=lambda ap: (order[ap[0].cell], rank[ap[0].cell][ap[0]]))
    leak = {}
    for _, _, lk, _ in runs:
        leak |= lk
    leak |= s_leak
    leak = dict(sorted(leak.items(), key=lambda kv: order[kv[0][0]]))
    seconds = max(r[3] for r in runs)
    arc_list, pts = [a for a, _ in got], [p for _, p in got]
    cons = s_cons
    for more in (caps.result(), quiet.result()):
        for n, d in more.items():
            cons[n] = cons.get(n, {}) | d
    return CornerResult(corner, seconds, tables(arc_list, pts, grid) + s_arcs, leak, names, cons)


def fingerprint(names: list[str], gds_dir: Path) -> str:
    """What a characterisation result depends on: the GDS of every cell, the registry, and the
    benches' code. Equal fingerprints give equal results (extraction and ngspice runs are
    deterministic here), so a result can be reused instead of rerun."""
    import hashlib
    h = hashlib.sha256()
    here, pkg = Path(__file__).parent, Path(__file__).parents[1]
    for f in [ROOT / "cells" / "library.toml", *(here / f for f in ("nldm.py", "grid.py", "seqchar.py", "tristate.py", "pinpower.py")),
              pkg / "source" / "logic.py", pkg / "tech" / "corners.py",
              pkg / "tools" / "ngspice.py", pkg / "tools" / "magic.py"]:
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
