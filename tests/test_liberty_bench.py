"""Every entry type of the committed Liberty against a simulation that shares no code with the
characterisation (tests/libbench.py: its own decks, stimulus and measurements; tests/libplan.py:
which experiment checks which entry; tests/libread.py: its own Liberty reader), at every corner:
delay arcs (combinational and coded, clock-to-Q and enable-to-Q, the clear, the tri-state enable
and disable arcs) with their timing sense, transitions and internal power, every input pin's own
internal power and its capacitance. Besides: the known-answer points of shared/cases/c-lib-points,
each output's limits against its tables, and deliberate faults on copies that must be found.

The constraint tables and pulse widths are checked against their own bench
(tests/test_seq_constraints.py); leakage is not compared here.
"""
from __future__ import annotations

import csv
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from unro import ROOT
from unro.__main__ import jobs
from unro.tech.corners import CORNERS

import libbench
import libplan
import libread as lr
from libbench import Exp

LIBS = {c: ROOT / "views" / "lib" / f"unro12t_{c}.lib" for c in CORNERS}
CASE = ROOT.parent / "shared" / "cases" / "c-lib-points"
MISSION = 0.10                  # the mission's bound: a table value within 10 % of the cell
PER_DECK = 25                   # experiments per ngspice run


def vdd(corner: str) -> float:
    from seqbench import corner_of
    return corner_of(corner)[2]


# --- the case's points ---------------------------------------------------------------------------
def case_rows(name: str, folder: Path = CASE) -> list[dict]:
    path = folder / name
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the case file is missing")
    with open(path) as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def _levels(text: str, where: str) -> dict[str, int]:
    if text.strip() == "-":
        return {}
    out = {}
    for term in text.split():
        m = re.fullmatch(r"(\w+)=([01])", term)
        if not m:
            raise ValueError(f"{where}: side input {term!r} is not PIN=0|1")
        out[m[1]] = int(m[2])
    return out


def case_exps(folder: Path = CASE) -> list[tuple[str, Exp, dict]]:
    """(corner, experiment, row) of every point of points.csv and clkq.csv."""
    out = []
    for row in case_rows("points.csv", folder):
        lv = _levels(row["side_inputs"], f"points.csv {row['cell']}")
        out.append((row["corner"], Exp("comb", row["cell"], row["pin"], row["out"], tuple(sorted(lv.items())),
                                       float(row["input_slew_ns_20_80"]), float(row["load_fF"]) / 1e3), row))
    for row in case_rows("clkq.csv", folder):
        latch = row["related_pin"] == "G"
        out.append((row["corner"], Exp("edge", row["cell"], row["related_pin"], "Q", (("R", 0),) if latch else (),
                                       float(row["related_slew_ns_20_80"]), float(row["load_fF"]) / 1e3, data="D"),
                    row))
    return out


def case_liberty(lib: lr.Group, e: Exp, row: dict) -> dict[str, float]:
    """ns: the Liberty's entries at the case point: the arc whose when equals the side inputs, or
    the unconditional one."""
    cell = lr.cells(lib).get(e.cell)
    if cell is None:
        raise lr.LibertyError(f"{e.cell}: not in the Liberty")
    groups = [t for t in lr.pin(cell, e.out).all("timing") if t.attrs.get("related_pin") == e.pin]
    if e.kind == "edge":
        groups = [t for t in groups if t.attrs.get("timing_type") == "rising_edge"]
    else:
        lv = dict(e.levels)
        exact = [t for t in groups if "when" in t.attrs and libplan.when_levels(t.attrs["when"]) == lv]
        groups = exact or [t for t in groups if "when" not in t.attrs]
    if len(groups) != 1:
        raise lr.LibertyError(f"{e.cell} {e.pin}->{e.out} at {dict(e.levels)}: {len(groups)} arcs")
    t = groups[0]
    return {k: lr.at(t.one(k), e.slew, e.load) for k in ("cell_rise", "cell_fall", "rise_transition",
                                                         "fall_transition") if t.all(k)}


def case_answers(e: Exp, row: dict) -> dict[str, float]:
    """ns: the case's known answers."""
    if e.kind == "edge":
        return {"cell_rise" if row["q_edge"] == "rise" else "cell_fall": float(row["delay_ps"]) / 1e3}
    return {k: float(row[f"{k}_ps"]) / 1e3 for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def case_problems(libs: dict[str, Path], points) -> list[str]:
    """Each case point the Liberty misses by more than the mission's 10 %."""
    read = {c: lr.read(p) for c, p in libs.items()}
    bad = []
    for corner, e, row in points:
        have = case_liberty(read[corner], e, row)
        for k, want in case_answers(e, row).items():
            if abs(have[k] - want) > MISSION * want:
                bad.append(f"{corner} {e.cell} {e.pin}->{e.out} {dict(e.levels)} slew {e.slew:g} load "
                           f"{e.load * 1e3:g} fF {k}: Liberty {have[k] * 1e3:.1f} ps, known {want * 1e3:.1f} ps")
    return bad


# --- running the bench ---------------------------------------------------------------------------
def run_all(jobs_: list[tuple[str, list[Exp]]], nets: dict, work: Path) -> list[list[dict]]:
    """Every (corner, experiments) job split into decks of PER_DECK (by length, so that short
    experiments do not wait for long ones), run side by side; results in the jobs' order."""
    decks = []
    for n, (corner, exps) in enumerate(jobs_):
        order = sorted(range(len(exps)), key=lambda j: exps[j].duration())
        decks += [(n, corner, order[k:k + PER_DECK]) for k in range(0, len(order), PER_DECK)]
    out = [[None] * len(exps) for _, exps in jobs_]

    def one(d):
        n, corner, idx = d
        exps = jobs_[n][1]
        return d, libbench.run(corner, [exps[j] for j in idx], nets, work / corner, f"{n}_{idx[0]}")
    with ThreadPoolExecutor(jobs()) as ex:
        for (n, _, idx), res in ex.map(one, decks):
            for j, r in zip(idx, res):
                out[n][j] = r
    return out


@pytest.fixture(scope="session")
def bench(extracted, scratch):
    """corner -> (experiments, checks, results) of the committed Liberty, and the case points with
    their results, from one set of runs."""
    plans = {c: libplan.plan(lr.read(p), i) for i, (c, p) in enumerate(LIBS.items())}
    points = case_exps()
    jobs_ = [(c, exps) for c, (exps, _) in plans.items()] + [("case " + c, [e for cc, e, _ in points if cc == c])
                                                            for c in dict.fromkeys(c for c, _, _ in points)]
    res = run_all([(c.removeprefix("case "), exps) for c, exps in jobs_], extracted, scratch / "libbench")
    got = dict(zip((c for c, _ in jobs_), res))
    case_res = {}
    for c in dict.fromkeys(c for c, _, _ in points):
        mine = [(e, row) for cc, e, row in points if cc == c]
        case_res |= {(c, k): (e, row, r) for k, ((e, row), r) in enumerate(zip(mine, got["case " + c]))}
    return {c: (exps, checks, got[c]) for c, (exps, checks) in plans.items()}, case_res


# --- 1. every entry against the bench ------------------------------------------------------------
@pytest.mark.parametrize("corner", list(LIBS))
def test_every_liberty_entry_against_independent_bench(bench, corner):
    exps, checks, res = bench[0][corner]
    bad = libplan.problems(checks, res, vdd(corner))
    assert not bad, f"{len(bad)} of {len(checks)} entries:\n" + "\n".join(bad)


@pytest.mark.parametrize("corner", list(LIBS))
def test_every_arc_pin_and_entry_type_is_checked(bench, corner):
    """The checks reach every delay arc of every cell, every input pin's capacitance and own power,
    and every entry type the file holds; counted from the Liberty here, not from the plan."""
    _, checks, _ = bench[0][corner]
    lib = lr.read(LIBS[corner])
    want_types, arcs, pins = set(), set(), set()
    for cell in lib.all("cell"):
        for p in cell.all("pin"):
            if p.attrs.get("direction") == "input":
                pins.add((cell.name, p.name))
                want_types |= {f"pin {a}" for a in ("rise_capacitance", "fall_capacitance") if a in p.attrs}
                for g in p.all("internal_power"):
                    want_types |= {f"pin internal_power {k.kind}" for k in g.groups}
            if p.attrs.get("direction") != "output":
                continue
            kinds = {}
            for t in p.all("timing"):
                kind = t.attrs.get("timing_type", "combinational")
                arcs.add((cell.name, t.attrs["related_pin"], p.name, kind, t.attrs.get("when")))
                want_types |= {f"{kind} {g.kind}" for g in t.groups if g.kind in libplan_tables(kind)}
                want_types |= {"combinational timing_sense"} if kind == "combinational" else set()
                if kind != "three_state_disable":
                    kinds[t.attrs["related_pin"]] = kind
            for g in p.all("internal_power"):
                want_types |= {f"{kinds[g.attrs['related_pin']]} internal_power {k.kind}" for k in g.groups}
    have_types = {c.entry for c in checks}
    assert want_types - have_types == set()
    checked_arcs = {tuple(re.match(r"(\S+) (\S+)->(\S+) (\S+)(?: when (\S+))? slew", c.where).groups())
                    for c in checks if c.kind in ("time", "sense")}
    assert checked_arcs == arcs
    assert {tuple(c.where.split()[:3:2]) for c in checks if c.entry == "pin rise_capacitance"} == pins
    for kind in ("combinational", "rising_edge", "clear", "three_state_enable"):
        assert any(c.entry.startswith(f"{kind} internal_power") for c in checks), kind


def libplan_tables(kind: str) -> tuple[str, ...]:
    """The tables of a timing group that carry values of the cell (not a scalar 0)."""
    if kind == "three_state_disable":
        return ("cell_rise", "cell_fall")
    return ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# --- 2. the case's known answers -----------------------------------------------------------------
def test_case_points_committed_liberty_within_mission_bound():
    """shared/cases/c-lib-points: every point of the committed tt and ss Liberty within 10 % of its
    known answer."""
    pts = case_exps()
    assert len(pts) == 66
    bad = case_problems(LIBS, pts)
    assert not bad, "\n".join(bad)


def test_case_points_bench_agrees_with_known_answers(bench):
    """The bench itself on the case's points: within 2 % + 1 ps of every known answer (the case's
    own bench shares nothing with this one either)."""
    bad = []
    for (c, _), (e, row, r) in bench[1].items():
        for k, want in case_answers(e, row).items():
            if abs(r[k] - want) > libplan.REL_T * want + libplan.ABS_NS:
                bad.append(f"{c} {e.cell} {e.pin} {dict(e.levels)} {e.slew:g} {e.load * 1e3:g} fF {k}: "
                           f"bench {r[k] * 1e3:.1f} ps, known {want * 1e3:.1f} ps")
    assert len(bench[1]) == 66 and not bad, "\n".join(bad)


def _damaged(tmp_path: Path, corner: str, fn, name: str) -> Path:
    p = tmp_path / name
    p.write_text(fn(LIBS[corner].read_text()))
    return p


def _tables(text: str, kinds: tuple[str, ...], fn, cell: str | None = None) -> str:
    """``fn`` applied to the values of every table of ``kinds`` (in ``cell`` only, if given)."""
    def sub(block: str) -> str:
        def one(m):
            rows = [[fn(float(x)) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', m[2])]
            return m[1] + 'values ("' + '", "'.join(", ".join(f"{x:.7g}" for x in r) for r in rows) + '")'
        pat = rf"((?:{'|'.join(kinds)}) \([^)]*\) \{{(?:\s*index_\d \([^)]*\);)*\s*)values \(([^;]*)\)"
        return re.sub(pat, one, block)
    if cell is None:
        return sub(text)
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    return text[:start] + sub(text[start:end]) + text[end:]


def _swap_rise_fall(text: str) -> str:
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        text = text.replace(a, "@@").replace(b, a).replace("@@", b)
    return text


CASE_DAMAGE = {
    "delays x2": lambda t: _tables(t, ("cell_rise", "cell_fall"), lambda v: 2 * v),
    "rise and fall exchanged": _swap_rise_fall,
}


@pytest.mark.parametrize("damage", list(CASE_DAMAGE) + ["ss tables in the tt file"])
def test_case_points_catch_damaged_liberty(damage, tmp_path):
    """Deliberate test faults on copies of the committed Liberty, each must miss a case point."""
    libs = dict(LIBS)
    if damage == "ss tables in the tt file":
        libs["tt_025C_1v80"] = LIBS["ss_100C_1v60"]
    else:
        for c in ("tt_025C_1v80", "ss_100C_1v60"):
            libs[c] = _damaged(tmp_path, c, CASE_DAMAGE[damage], f"{c}.lib")
    assert case_problems(libs, case_exps()), damage


def test_case_input_missing_or_garbled_fails(tmp_path):
    """A missing case file, a side input that is not PIN=0|1, and a Liberty without the cell each
    stop the check with the file or cell named."""
    with pytest.raises(FileNotFoundError, match="points.csv"):
        case_exps(tmp_path)
    (tmp_path / "points.csv").write_text((CASE / "points.csv").read_text().replace("S0=0 S1=0", "S0:0 S1=0", 1))
    (tmp_path / "clkq.csv").write_text((CASE / "clkq.csv").read_text())
    with pytest.raises(ValueError, match="S0:0"):
        case_exps(tmp_path)
    empty = tmp_path / "empty.lib"
    empty.write_text("library (nokit) {\n}\n")
    with pytest.raises(lr.LibertyError, match="not in the Liberty"):
        case_problems({c: empty for c in LIBS}, case_exps()[:1])


# --- 3. deliberate faults the bench comparison must find ------------------------------------------
TT = "tt_025C_1v80"


def _shift_loads(text: str) -> str:
    """Every 7 x 7 table of a delay arc holds at each load the value of the load one step smaller:
    what a bench that loaded each output with half its stated load writes (loads double per step)."""
    def one(m):
        rows = [r.split(",") for r in re.findall(r'"([^"]*)"', m[2])]
        if len(rows) != 7 or len(rows[0]) != 7:
            return m[0]
        rows = [[r[0]] + r[:-1] for r in rows]
        return m[1] + 'values ("' + '", "'.join(",".join(r) for r in rows) + '")'
    pat = r"((?:cell_rise|cell_fall|rise_transition|fall_transition) \(del_1_7_7\) \{(?:\s*index_\d \([^)]*\);)*\s*)values \(([^;]*)\)"
    return re.sub(pat, one, text)


DAMAGE = {
    # a single item wrong, the rest right
    "inv_x1 cell_rise x2": lambda t: _tables(t, ("cell_rise",), lambda v: 2 * v, "unro12t_inv_x1"),
    "nand2_x1 fall_transition x0.5": lambda t: _tables(t, ("fall_transition",), lambda v: v / 2, "unro12t_nand2_x1"),
    "tdcff_x1 clock-to-Q x2": lambda t: _tables(t, ("cell_rise", "cell_fall"), lambda v: 2 * v, "unro12t_tdcff_x1"),
    "rlat_x1 clear x0.5": lambda t: _tables(t, ("cell_fall",), lambda v: v / 2, "unro12t_rlat_x1"),
    "dly_x1 disable x2": lambda t: _tables(t, ("cell_rise",), lambda v: 2 * v, "unro12t_dly_x1"),
    "csdly_x1 rise_power x2": lambda t: _tables(t, ("rise_power",), lambda v: 2 * v, "unro12t_csdly_x1"),
    "buf_x4 fall_power x0.5": lambda t: _tables(t, ("fall_power",), lambda v: v / 2, "unro12t_buf_x4"),
    "tdcff_x1 pin power x2": lambda t: _tables(t, ("rise_power", "fall_power"), lambda v: 2 * v, "unro12t_tdcff_x1"),
    "mux2_x1 sense flipped": lambda t: _cellsub(t, "unro12t_mux2_x1", "timing_sense : positive_unate",
                                                "timing_sense : negative_unate"),
    "dco_x1 CE capacitance x2": lambda t: _pincap(t, "unro12t_dco_x1", "CE", 2.0),
    "inv_x4 capacitance x0.5": lambda t: _pincap(t, "unro12t_inv_x4", "A", 0.5),
    # the whole file
    "rise and fall exchanged": _swap_rise_fall,
    "loads halved": _shift_loads,
}


def _cellsub(text: str, cell: str, old: str, new: str) -> str:
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[:start] + text[start:end].replace(old, new) + text[end:]


def _pincap(text: str, cell: str, pin: str, f: float) -> str:
    start = text.index(f"cell ({cell})")
    p = text.index(f"pin ({pin})", start)
    end = text.index("max_transition", p)
    block = re.sub(r"(capacitance : )([\d.e-]+)", lambda m: f"{m[1]}{float(m[2]) * f:.7g}", text[p:end])
    return text[:p] + block + text[end:]


def _least_cap(checks, res) -> float:
    """mux2_x1's S: the bench's least over the pin's two arcs over its greatest (the Liberty states
    the greatest)."""
    c = next(c for c in checks if c.where == "unro12t_mux2_x1 pin S rise_capacitance")
    vals = [res[int(j)][k] for j, k in (x.split(":") for x in c.key.split("|"))]
    assert len(vals) == 2 and min(vals) < 0.95 * max(vals), vals
    return min(vals) / max(vals)


@pytest.mark.parametrize("damage", list(DAMAGE) + ["ss Liberty as tt", "mux2_x1 S capacitance the least"])
def test_damaged_liberty_fails_bench(bench, damage, tmp_path):
    """Deliberate test faults, each on a copy of the tt Liberty, compared with the same runs of
    the bench: each must be found; a fault in one cell is found in that cell only. The least of a
    pin's arc capacitances in place of the greatest: mux2_x1's S, whose two arcs differ most."""
    exps, checks, res = bench[0][TT]
    if damage == "ss Liberty as tt":
        lib = LIBS["ss_100C_1v60"]
    elif damage == "mux2_x1 S capacitance the least":
        f = _least_cap(checks, res)
        lib = _damaged(tmp_path, TT, lambda t: _pincap(t, "unro12t_mux2_x1", "S", f), "d.lib")
    else:
        lib = _damaged(tmp_path, TT, DAMAGE[damage], "d.lib")
    exps2, checks2 = libplan.plan(lr.read(lib), 0)
    assert exps2 == exps, "the damage changed what the bench runs"
    bad = libplan.problems(checks2, res, vdd(TT))
    assert bad, damage
    m = re.match(r"(\w+) ", damage)
    if m and f"unro12t_{m[1]}" in lr.cells(lr.read(LIBS[TT])):
        assert all(b.startswith(f"unro12t_{m[1]} ") for b in bad), bad


@pytest.mark.parametrize("kind", ["time", "energy", "cap"])
def test_tolerance_edges(bench, kind):
    """Each kind of entry: a value just past its tolerance fails on either side (1 % past it), just
    inside (1 % within) passes; one such entry among the rest of the file, which pass."""
    exps, checks, res = bench[0][TT]
    c = next(c for c in checks if c.kind == kind)
    sim = libplan.bench_value(c, res)
    tol = libplan.tolerance(c, sim, vdd(TT))
    rest = [x for x in checks if x is not c]
    from dataclasses import replace
    for side in (1, -1):
        assert libplan.problems(rest + [replace(c, lib=sim + side * 1.01 * tol)], res, vdd(TT)) != []
        assert libplan.problems(rest + [replace(c, lib=sim + side * 0.99 * tol)], res, vdd(TT)) == []
    s = next(c for c in checks if c.kind == "sense")
    assert libplan.problems(rest + [replace(s, lib=-s.lib)], res, vdd(TT))


def test_bench_fails_on_bad_input(extracted, tmp_path):
    """A missing Liberty, a garbled one, a timing type the plan has no experiment for, a cell
    without a netlist, a missing measure: each an error naming it, never a pass."""
    with pytest.raises(lr.LibertyError, match="no such Liberty"):
        lr.read(tmp_path / "gone.lib")
    garbled = _damaged(tmp_path, TT, lambda t: t.replace("timing () {", "timing () {{", 1), "g.lib")
    with pytest.raises(lr.LibertyError, match="g.lib:"):
        lr.read(garbled)
    odd = _damaged(tmp_path, TT, lambda t: t.replace("timing_type : clear;", "timing_type : preset;", 1), "o.lib")
    with pytest.raises(lr.LibertyError, match="preset has no experiment"):
        libplan.plan(lr.read(odd), 0)
    e = Exp("comb", "unro12t_inv_x1", "A", "Y", (), 0.01, 0.001)
    with pytest.raises(libbench.BenchError, match="no extracted netlist"):
        libbench.run(TT, [e], {}, tmp_path / "run", "x")
    with pytest.raises(libbench.BenchError, match="measure .* missing"):
        libbench.result(e, 0, {}, 1.8)


# --- 4. the output limits against the tables -----------------------------------------------------
def limit_problems(lib: Path) -> list[str]:
    """Each output pin's max_capacitance must be the largest load of its delay tables and its
    max_transition the largest slew; each input pin's max_transition the largest slew."""
    bad = []
    for cell in lr.read(lib).all("cell"):
        for p in cell.all("pin"):
            tabs = [g for t in p.all("timing") for g in t.groups if g.kind in ("cell_rise", "cell_fall")]
            slews = [x for g in tabs for x in lr.grid(g)[0]]
            loads = [x for g in tabs for x in lr.grid(g)[1]]
            if p.attrs.get("direction") == "output" and loads:
                for attr, want in (("max_capacitance", max(loads)), ("max_transition", max(slews))):
                    if abs(float(p.attrs.get(attr, "nan")) - want) > 1e-9:
                        bad.append(f"{cell.name} {p.name} {attr} {p.attrs.get(attr)}, tables reach {want}")
    return bad


def test_output_limits_equal_the_tables():
    for lib in LIBS.values():
        assert not limit_problems(lib)


def test_output_limits_damaged_fail(tmp_path):
    """Deliberate test fault: one output's max_capacitance set to the smallest load (min for max)."""
    lib = _damaged(tmp_path, TT, lambda t: _cellsub(t, "unro12t_inv_x2", "max_capacitance : 0.128;",
                                                    "max_capacitance : 0.002;"), "l.lib")
    assert limit_problems(lib) == ["unro12t_inv_x2 Y max_capacitance 0.002, tables reach 0.128"]


# --- 5. leakage ----------------------------------------------------------------------------------
LEAK_CASE = ROOT.parent / "shared" / "cases" / "c-leakage" / "leakage_tt.csv"


@pytest.fixture(scope="session")
def leak_bench(extracted, scratch):
    """corner -> (states, checks, nW at LEAK_GMIN); and the tt states at LEAK_CHECK_GMIN."""
    plans = {c: libplan.leak_plan(lr.read(p)) for c, p in LIBS.items()}
    runs = [(c, items, libbench.LEAK_GMIN) for c, (items, _) in plans.items()]
    runs.append((TT, plans[TT][0], libbench.LEAK_CHECK_GMIN))
    parts = [(n, idx) for n, (_, items, _) in enumerate(runs) for idx in libbench.chunks(items)]

    def one(part):
        n, idx = part
        corner, items, gmin = runs[n]
        return part, libbench.leakage(corner, [items[k] for k in idx], extracted,
                                      scratch / "leakbench" / corner, f"{gmin:g}_{idx[0]}", gmin=gmin)
    got = [[0.0] * len(items) for _, items, _ in runs]
    with ThreadPoolExecutor(jobs()) as ex:
        for (n, idx), nw in ex.map(one, parts):
            for k, v in zip(idx, nw):
                got[n][k] = v
    out = {c: (items, checks, nw) for (c, (items, checks)), nw in zip(plans.items(), got)}
    return out, got[-1]


@pytest.mark.parametrize("corner", list(LIBS))
def test_every_leakage_entry_against_independent_bench(leak_bench, corner):
    """Every leakage_power state and every cell_leakage_power (the mean of the states) within 20 %
    of the bench, or 0.05 pW where the bench reads below 0.25 pW."""
    items, checks, nw = leak_bench[0][corner]
    assert {c.entry for c in checks} == {"leakage_power", "cell_leakage_power"}
    bad = libplan.leak_problems(checks, nw)
    assert not bad, f"{len(bad)} of {len(checks)}:\n" + "\n".join(bad)


def test_leakage_bench_stops_moving_with_gmin(leak_bench):
    """The bench's gmin is low enough: 10 times lower changes no state by more than 2 %, or by more
    than 0.02 pW (less than half the comparison's 0.05 pW) where it reads below 1 pW."""
    items, _, nw = leak_bench[0][TT]
    low = leak_bench[1]
    bad = [f"{items[i]}: {a * 1e3:.4g} pW, at 1e-16 S {b * 1e3:.4g} pW" for i, (a, b) in enumerate(zip(nw, low))
           if abs(a - b) > (0.02 * abs(b) if abs(b) >= 1e-3 else 0.02e-3)]
    assert not bad, "\n".join(bad)


def leak_case_rows() -> list[dict]:
    if not LEAK_CASE.is_file():
        raise FileNotFoundError(f"{LEAK_CASE}: the case file is missing")
    rows = list(csv.DictReader(open(LEAK_CASE)))
    if not rows:
        raise ValueError(f"{LEAK_CASE}: no rows")
    return rows


def leak_case_problems(lib: Path, rows: list[dict]) -> list[str]:
    """shared/cases/c-leakage: each state of the Liberty within 20 % of the case's value without
    gmin, or 0.05 pW where that is below 0.25 pW."""
    cells_ = lr.cells(lr.read(lib))
    bad = []
    for row in rows:
        want = _levels(row["state"], f"{LEAK_CASE.name} {row['cell']}")
        cell = cells_.get(row["cell"])
        if cell is None:
            raise lr.LibertyError(f"{row['cell']}: not in {lib}")
        g = [x for x in cell.all("leakage_power") if libplan.when_levels(x.attrs.get("when", "")) == want
             or (not want and "when" not in x.attrs)] if want else cell.all("leakage_power")
        if len(g) != 1:
            raise lr.LibertyError(f"{row['cell']} {row['state']}: {len(g)} leakage groups in {lib}")
        have, sim = float(g[0].attrs["value"]), float(row["leakage_pW_no_gmin"]) * 1e-3
        if abs(have - sim) > libplan.leak_tolerance(sim):
            bad.append(f"{row['cell']} {row['state']}: Liberty {have * 1e3:.4g} pW, without gmin {sim * 1e3:.4g} pW")
    return bad


def test_leakage_case_on_committed_liberty():
    assert not leak_case_problems(LIBS[TT], leak_case_rows())


def test_leakage_case_against_bench(leak_bench):
    """The bench on the case's states agrees with the case's values without gmin (20 % / 0.05 pW)."""
    items, _, nw = leak_bench[0][TT]
    got = {(i.cell, i.levels): v for i, v in zip(items, nw)}
    bad = []
    for row in leak_case_rows():
        key = (row["cell"], tuple(sorted(_levels(row["state"], LEAK_CASE.name).items())))
        sim, want = got[key], float(row["leakage_pW_no_gmin"]) * 1e-3
        if abs(sim - want) > libplan.leak_tolerance(want):
            bad.append(f"{key}: bench {sim * 1e3:.4g} pW, case {want * 1e3:.4g} pW")
    assert not bad, bad


def _leak_scaled(text: str, cell: str, f: float, first_only: bool) -> str:
    """The copy's leakage of ``cell`` times ``f``: its first state, or every state."""
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    block = re.sub(r"(leakage_power \(\) \{\s*(?:when : \"[^\"]*\";\s*)?value : )([-\d.e]+)",
                   lambda m: f"{m[1]}{float(m[2]) * f:.7g}", text[start:end], count=1 if first_only else 0)
    return text[:start] + block + text[end:]


def _set_leak(text: str, cell: str, levels: dict[str, int], nw: float) -> str:
    """The copy's leakage of ``cell`` in the state ``levels`` set to ``nw``."""
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)

    def one(m):
        return f"{m[1]}{nw:.7g}" if libplan.when_levels(m[2]) == levels else m[0]
    block = re.sub(r'(leakage_power \(\) \{\s*when : "([^"]*)";\s*value : )([-\d.e]+)', one, text[start:end])
    assert block != text[start:end], (cell, levels)
    return text[:start] + block + text[end:]


@pytest.mark.parametrize("damage", ["inv_x1 first state x2", "nand2_x1 every state x0.5", "gmin-era values"])
def test_damaged_leakage_fails(leak_bench, damage, tmp_path):
    """Deliberate test faults on copies of the tt Liberty: one state doubled, one cell's states
    halved (found in that cell only), and the leakage of the Liberty committed before gmin was
    lowered (the case's values with gmin 1e-12 S):
    each must fail the bench, and the case where it applies."""
    items, _, nw = leak_bench[0][TT]
    text = LIBS[TT].read_text()
    if damage == "gmin-era values":
        for row in leak_case_rows():
            text = _set_leak(text, row["cell"], _levels(row["state"], LEAK_CASE.name),
                             float(row["leakage_pW_gmin_1e-12"]) * 1e-3)
        lib = tmp_path / "gmin.lib"
        lib.write_text(text)
        assert leak_case_problems(lib, leak_case_rows())
    else:
        cell, f = ("unro12t_inv_x1", 2.0) if "inv_x1" in damage else ("unro12t_nand2_x1", 0.5)
        lib = tmp_path / "d.lib"
        lib.write_text(_leak_scaled(text, cell, f, first_only="first" in damage))
    items2, checks2 = libplan.leak_plan(lr.read(lib))
    assert items2 == items
    bad = libplan.leak_problems(checks2, nw)
    assert bad, damage
    if damage != "gmin-era values":
        assert all(b.startswith(cell + " ") for b in bad), bad
