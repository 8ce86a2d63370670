"""The sequential cells' setup, hold, recovery, removal and pulse-width tables against what the cells do.

Two checks, neither of which runs unro.char (which wrote the tables):
1. The known-answer cases of `shared/cases/c-seq-hold` (a transistor-level bench's verdicts on
   the extracted cells), each timed by OpenSTA on the committed tt Liberty as a designer would:
   a case the cell loses must be a hold VIOLATION for its data edge; a case the cell holds may be
   called a violation by no more than the hold MARGIN.
2. Every entry of those tables at every corner against an independent bench (tests/seqbench.py:
   its own decks, stimulus and verdicts, on Magic's extraction of the built cells) that applies the
   README's criteria (10 % push-out and the rest, *The cells*): each setup, hold, recovery and
   removal entry within LIMIT_ABS or LIMIT_REL of it, whichever is larger, of the bench's point
   (the criterion passes with the pin moved that far beyond the entry and fails that far short of
   it), and on the safe side of the flip point (the cell ends right with the pin moved TOL beyond);
   each minimum pulse width such that a pulse TOL wider works and one PULSE_MARGIN narrower does
   not (a pulse that works at its own ramp, the narrowest the stimulus can draw, must be stated as
   that ramp).
Damaged copies (a data edge filed under the other edge; one entry of each test doubled, halved,
or set 10 % of its limit past it on either side; the latch's hold and removal moved to the unsafe
side; pulse widths halved, doubled or wider than the margin), each simulated by the same bench,
must fail the same checks.
"""
from __future__ import annotations

import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from unro import ROOT
from unro.tech.corners import CORNERS
import libread
import seqbench

CASES = ROOT.parent / "shared" / "cases" / "c-seq-hold"
LIB = {c: ROOT / "views" / "lib" / f"unro12t_{c}.lib" for c in CORNERS}
SEQ = {"unro12t_tdcff_x1": "ff", "unro12t_rlat_x1": "latch"}
TOL = 0.001        # ns: the Liberty's bisection resolution (the two benches' time steps differ)
#: an entry within 5 ps or 5 % of the bench's point by the README's criterion, whichever is larger
#: (README, *The cells*; the limit of shared/cases/c-constraint-points)
LIMIT_ABS, LIMIT_REL = 0.005, 0.05
#: ns: a pulse width at most 40 ps wider than the narrowest pulse that works (README, *The cells*;
#: 28 ps seen: the flip-flop's high pulse at ss)
PULSE_MARGIN = 0.040
#: hold MARGIN of the c-seq-hold cases (OpenSTA's verdict on a held case)
MARGIN = {"hold": 0.040}
TESTS = libread.CONSTRAINT_TESTS


# --- 1. the known-answer cases, through OpenSTA ---------------------------------------------------
def load_cases(folder: Path = CASES) -> list[dict]:
    f = folder / "cases.toml"
    if not f.is_file():
        raise FileNotFoundError(f"{f}: the c-seq-hold cases are missing (shared/ must sit beside the clone)")
    cases = tomllib.loads(f.read_text()).get("case")
    if not cases:
        raise ValueError(f"{f}: no [[case]]")
    return cases


def sta_slack(lib: Path, case: dict, work: Path) -> float:
    """OpenSTA's hold slack (ns) of one case: the cell wrapped by the case's own top_*.v, both slews
    as the case states, the data edge `t` ns after the reference edge. Raises when OpenSTA finds no
    hold check or prints no slack."""
    ref = {"CLK rising": ("top_ff", "clk", ""), "G falling": ("top_lat", "g", " -clock_fall")}
    where = f"{CASES / 'cases.toml'}: {case.get('cell')}"
    if case.get("ref") not in ref:
        raise ValueError(f"{where}: reference edge {case.get('ref')!r}, not one of {sorted(ref)}")
    top, clk, edge = ref[case["ref"]]
    wrapper = CASES / f"{top}.v"
    if case["cell"] not in wrapper.read_text():
        raise ValueError(f"{wrapper}: does not instantiate {case['cell']}")
    pin, _, way = str(case.get("data")).partition(" ")
    if pin not in ("D", "R") or way not in ("rising", "falling"):
        raise ValueError(f"{where}: data edge {case.get('data')!r}, not 'D rising' and the like")
    ports = {"top_ff": "clk d", "top_lat": "g d r"}[top]
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / "case.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {lib}", f"read_verilog {wrapper}", f"link_design {top}",
        f"create_clock -name clk -period 10 [get_ports {clk}]",
        f"set_input_transition {case['ref_slew']} [get_ports {clk}]",
        f"set_clock_transition {case['ref_slew']} [get_clocks clk]",      # an ideal clock's slew is this one
        f"set_input_transition {case['data_slew']} [get_ports {{{' '.join(p for p in ports.split() if p != clk)}}}]",
        f"set_input_delay {case['t']} -clock clk{edge} [get_ports {pin.lower()}]",
        f"report_checks -path_delay min -{ {'falling': 'fall', 'rising': 'rise'}[way]}_from [get_ports {pin.lower()}] -digits 4",
        ""]))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       cwd=work)
    out = p.stdout + p.stderr
    (work / "case.log").write_text(out)
    if p.returncode != 0 or "library hold time" not in out:
        raise RuntimeError(f"{case['cell']} {case['data']} t={case['t']}: OpenSTA found no hold check "
                           f"(exit {p.returncode}); see {work / 'case.log'}")
    m = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", out, re.M)
    if not m:
        raise RuntimeError(f"{case['cell']} {case['data']} t={case['t']}: no slack line; see {work / 'case.log'}")
    return float(m[1])


def case_problems(lib: Path, cases: list[dict], work: Path) -> list[str]:
    """Every case OpenSTA gets wrong on ``lib``: a lost case not VIOLATED, a held one VIOLATED by
    more than the hold MARGIN."""
    bad = []
    for k, case in enumerate(cases):
        s = sta_slack(lib, case, work / f"case{k}")
        what = f"{case['cell']} {case['data']} {case['t'] * 1e3:+.0f} ps after {case['ref']}"
        if not case["holds"] and s >= 0:
            bad.append(f"{what}: the cell loses the value, OpenSTA's hold slack is {s * 1e3:+.1f} ps (MET)")
        if case["holds"] and s < -MARGIN["hold"]:
            bad.append(f"{what}: the cell holds, OpenSTA's hold slack is {s * 1e3:+.1f} ps")
    return bad


def swapped_hold(text: str) -> str:
    """A deliberate test fault, applied to a copy: every hold table's rise and fall constraint
    exchanged (a data edge filed under the other edge)."""
    def swap(m):
        g = m.group(0)
        return g.replace("rise_constraint", "@@").replace("fall_constraint", "rise_constraint").replace("@@", "fall_constraint")
    return re.sub(r"timing_type : hold_\w+;.*?\n      \}", swap, text, flags=re.S)


def test_seq_hold_cases_on_committed_liberty(tmp_path):
    assert not case_problems(LIB["tt_025C_1v80"], load_cases(), tmp_path)


def test_seq_hold_cases_catch_swapped_edges(tmp_path):
    bad = tmp_path / "swapped.lib"
    bad.write_text(swapped_hold(LIB["tt_025C_1v80"].read_text()))
    assert bad.read_text() != LIB["tt_025C_1v80"].read_text()
    assert case_problems(bad, load_cases(), tmp_path / "run"), "a Liberty with hold edges swapped passed"


def test_seq_hold_cases_fail_on_bad_input(tmp_path):
    """A missing or garbled case file, a Liberty without the cell (OpenSTA reports no check), and a
    case whose reference or data edge cannot be read are errors naming the file, never a pass."""
    with pytest.raises(FileNotFoundError):
        load_cases(tmp_path)
    (tmp_path / "cases.toml").write_text("[[cas]]\ncell = 1\n")
    with pytest.raises(ValueError, match="no \\[\\[case\\]\\]"):
        load_cases(tmp_path)
    case = load_cases()[0]
    empty = tmp_path / "empty.lib"
    empty.write_text("library (nokit) {\n}\n")
    with pytest.raises(RuntimeError):
        sta_slack(empty, case, tmp_path / "empty")
    for odd in ({"ref": "CLK sideways"}, {"data": "D"}, {"data": "Q rising"}):
        with pytest.raises(ValueError, match="cases.toml"):
            sta_slack(LIB["tt_025C_1v80"], case | odd, tmp_path / "odd")


# --- 2. every entry against the independent bench ---------------------------------------------
TT = "tt_025C_1v80"


def limit(v: float) -> float:
    """ns: how far the bench's point may lie from an entry ``v``, either way."""
    return max(LIMIT_ABS, LIMIT_REL * abs(v))


def entry(t: tuple) -> seqbench.Entry:
    test, pin, edge, cs, ds, _ = t
    return seqbench.Entry(test, pin, edge, ds, cs)


def where(t: tuple) -> str:
    return f"{t[0]} {t[1]} {t[2]} (clock slew {t[3]}, data slew {t[4]}): {t[5] * 1e3:+.1f} ps"


def entry_exps(t: tuple) -> tuple[seqbench.Exp, seqbench.Exp, seqbench.Exp]:
    """An entry's experiments: the criterion with the pin moved the limit beyond the entry (must
    pass) and the limit short of it (must fail); the end value with the pin TOL beyond (must be
    right: the safe side of the flip point)."""
    e, v = entry(t), t[5]
    return (seqbench.Exp(e, v + limit(v)), seqbench.Exp(e, v - limit(v)), seqbench.Exp(e, v + TOL, "end"))


def pulse_exps(t: tuple) -> list[seqbench.Exp]:
    """A pulse width's experiments: TOL wider (must work); unless the width is its floor, the one
    PULSE_MARGIN narrower, no narrower than the floor (must not)."""
    pin, side, slew, v = t
    p = seqbench.Pulse(pin, side, slew)
    return [seqbench.Exp(p, v + TOL, "end")] + ([seqbench.Exp(p, max(p.floor, v - PULSE_MARGIN), "end")]
                                               if v > p.floor + TOL else [])


def criterion_problems(entries, verdicts: dict) -> list[str]:
    """Each entry whose bench point lies farther than its limit from it (or not measured)."""
    bad = []
    for t in entries:
        up, down, _ = entry_exps(t)
        if up not in verdicts or down not in verdicts:
            bad.append(f"{where(t)}: not measured")
        elif not verdicts[up]:
            bad.append(f"{where(t)}: the criterion fails {limit(t[5]) * 1e3:.1f} ps beyond it (too optimistic)")
        elif verdicts[down]:
            bad.append(f"{where(t)}: the criterion holds {limit(t[5]) * 1e3:.1f} ps short of it (too pessimistic)")
    return bad


def safety_problems(entries, verdicts: dict) -> list[str]:
    """Each entry with which the cell does not end right, its pin moved TOL beyond it."""
    bad = []
    for t in entries:
        e = entry_exps(t)[2]
        if e not in verdicts:
            bad.append(f"{where(t)}: not measured")
        elif not verdicts[e]:
            bad.append(f"{where(t)}: the cell does not end with the value the edge stores at {e.x * 1e3:+.1f} ps")
    return bad


def pulse_problems(pulses, verdicts: dict) -> list[str]:
    bad = []
    for t in pulses:
        exps = pulse_exps(t)
        w = f"{t[0]} {t[1]} pulse at slew {t[2]}: {t[3] * 1e3:.1f} ps"
        if any(e not in verdicts for e in exps):
            bad.append(f"{w}: not measured")
            continue
        if not verdicts[exps[0]]:
            bad.append(f"{w}: a pulse {TOL * 1e3:g} ps wider does not work")
        if len(exps) > 1 and verdicts[exps[1]]:
            floor = exps[1].x == exps[1].what.floor
            bad.append(f"{w}: a pulse of {exps[1].x * 1e3:.1f} ps works "
                       + ("(its floor: the entry must be the floor)" if floor else f"(more than {PULSE_MARGIN * 1e3:g} ps narrower)"))
    return bad


def lib_of(corner: str):
    return libread.read(LIB[corner])


def simulate(bench: dict, cell: str, corner: str, exps, spice: Path, work: Path, tag: str) -> dict:
    """The verdicts of ``exps``: those the bench has, and the others simulated, one session per
    pair of slews (small sessions, as the bench's own)."""
    have = bench["verdicts"][(corner, cell)]
    todo = list(dict.fromkeys(e for e in exps if e not in have))
    groups: dict = {}
    for e in todo:
        groups.setdefault((getattr(e.what, "ref_slew", 0.0), e.what.slew), []).append(e)

    def one(kv):
        (cs, ds), some = kv
        return dict(zip(some, seqbench.run(cell, SEQ[cell], spice, corner, some, work, f"{tag}_{cs:g}_{ds:g}")))
    got = dict(have)
    with ThreadPoolExecutor(max(1, len(groups))) as ex:
        for part in ex.map(one, groups.items()):
            got |= part
    return got


@pytest.fixture(scope="session")
def bench(extracted, scratch) -> dict:
    """{"entries": (corner, cell) -> Liberty entries, "pulses": ..., "verdicts": (corner, cell) ->
    {Exp: bool}}: the independent bench on the built cells at the committed entries, one session
    per corner, cell, clock slew and data slew (and one for the pulse widths of each clock slew)."""
    jobs, out = [], {"entries": {}, "pulses": {}, "verdicts": {}}
    for corner in LIB:
        lib = lib_of(corner)
        for cell in SEQ:
            ents, pulses = libread.constraint_entries(lib, cell), libread.pulse_entries(lib, cell)
            out["entries"][(corner, cell)], out["pulses"][(corner, cell)] = ents, pulses
            out["verdicts"][(corner, cell)] = {}
            for cs, ds in sorted({(t[3], t[4]) for t in ents}):
                jobs.append((corner, cell, f"{cs:g}_{ds:g}",
                             [x for t in ents if (t[3], t[4]) == (cs, ds) for x in entry_exps(t)]))
            for s in sorted({t[2] for t in pulses}):
                jobs.append((corner, cell, f"pulse_{s:g}", [x for t in pulses if t[2] == s for x in pulse_exps(t)]))

    def one(j):
        corner, cell, tag, exps = j
        return j, seqbench.run(cell, SEQ[cell], extracted[cell], corner, exps, scratch / "seqbench" / corner,
                               f"bench_{tag}")
    with ThreadPoolExecutor(len(jobs)) as ex:
        for (corner, cell, _, exps), got in ex.map(one, jobs):
            out["verdicts"][(corner, cell)] |= dict(zip(exps, got))
    return out


@pytest.mark.parametrize("corner", list(LIB))
@pytest.mark.parametrize("cell", list(SEQ))
def test_every_constraint_entry_against_independent_bench(bench, corner, cell):
    ents = bench["entries"][(corner, cell)]
    want = {("setup", "D"), ("hold", "D")} | ({("recovery", "R"), ("removal", "R")} if SEQ[cell] == "latch" else set())
    assert {(t, p) for t, p, *_ in ents} == want
    assert len(ents) == 36 + (18 if SEQ[cell] == "latch" else 0)      # 3 x 3 per test and edge
    assert not criterion_problems(ents, bench["verdicts"][(corner, cell)])
    assert not safety_problems(ents, bench["verdicts"][(corner, cell)])


@pytest.mark.parametrize("corner", list(LIB))
@pytest.mark.parametrize("cell", list(SEQ))
def test_every_pulse_width_against_independent_bench(bench, corner, cell):
    pulses = bench["pulses"][(corner, cell)]
    want = {("CLK", "high"), ("CLK", "low")} if SEQ[cell] == "ff" else {("G", "high"), ("R", "high")}
    assert {(p, s) for p, s, *_ in pulses} == want
    assert not pulse_problems(pulses, bench["verdicts"][(corner, cell)])


def _one(ents, k: int, value: float) -> list[tuple]:
    """A copy of ``ents`` with entry ``k``'s value replaced."""
    return [t if i != k else t[:5] + (value,) for i, t in enumerate(ents)]


@pytest.fixture(scope="session")
def damaged(bench, extracted, scratch) -> dict:
    """Deliberate test faults on copies of the tt entries, simulated by the bench: per cell, one
    entry of each test (its largest) doubled and halved, and every hold table with its rise and
    fall constraints exchanged. {(cell, name): (entries, verdicts)}."""
    swapped = libread.parse(swapped_hold(LIB[TT].read_text()), "swapped")

    def one(cell):
        ents = bench["entries"][(TT, cell)]
        copies = {}
        for test in TESTS:
            mine = [i for i, t in enumerate(ents) if t[0] == test]
            if mine:
                k = max(mine, key=lambda i: abs(ents[i][5]))
                copies[(cell, f"{test} doubled")] = _one(ents, k, 2 * ents[k][5])
                copies[(cell, f"{test} halved")] = _one(ents, k, ents[k][5] / 2)
        copies[(cell, "hold edges swapped")] = libread.constraint_entries(swapped, cell)
        exps = [x for c in copies.values() for t in c for x in entry_exps(t)]
        got = simulate(bench, cell, TT, exps, extracted[cell], scratch / "seqbench_damaged" / TT, "damaged")
        return {k: (c, got) for k, c in copies.items()}
    out = {}
    with ThreadPoolExecutor(len(SEQ)) as ex:
        for part in ex.map(one, SEQ):
            out |= part
    return out


@pytest.mark.parametrize("test", TESTS)
@pytest.mark.parametrize("damage", ["doubled", "halved"])
def test_one_entry_doubled_or_halved_fails(damaged, test, damage):
    """In each cell with ``test``, a copy with its largest tt entry doubled (halved): that entry,
    and only it, fails."""
    for cell in SEQ:
        if (cell, f"{test} {damage}") not in damaged:
            continue
        ents, verdicts = damaged[(cell, f"{test} {damage}")]
        bad = criterion_problems(ents, verdicts)
        assert len(bad) == 1 and bad[0].startswith(f"{test} "), (cell, bad)


def test_swapped_hold_edges_fail_the_bench(damaged):
    for cell in SEQ:
        ents, verdicts = damaged[(cell, "hold edges swapped")]
        assert criterion_problems(ents, verdicts), cell


def _solve(f, target: float, lo: float, hi: float) -> float:
    """x in (lo, hi) with f(x) = target, f increasing."""
    for _ in range(80):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) < target else (lo, mid)
    return (lo + hi) / 2


@pytest.mark.parametrize("test", TESTS)
def test_an_entry_just_past_its_limit_fails_on_either_side(bench, extracted, scratch, test):
    """For one tt entry of ``test`` per cell (both slews 0.01 ns): its bench point p found to
    0.1 ps, then copies of the entry placed so that the limit ends 10 % of the limit past p (too
    optimistic: the entry plus its limit short of p; too pessimistic: the entry less its limit
    beyond p) fail, and 10 % inside p pass; the entry's others unchanged."""
    def one(cell):
        ents = bench["entries"][(TT, cell)]
        k = next((i for i, t in enumerate(ents) if t[0] == test and t[3] == t[4] == 0.01), None)
        if k is None:
            return []
        t = ents[k]
        work = scratch / "seqbench_limit" / TT
        ((a, b),) = seqbench.bisect(cell, SEQ[cell], extracted[cell], TT, [seqbench.Exp(entry(t), 0.0)],
                                    [(t[5] - limit(t[5]) - 0.002, t[5] + limit(t[5]) + 0.002)], work,
                                    f"limit_{test}", resolution=0.0001)
        p = (a + b) / 2
        d = 0.1 * limit(p)
        lo, hi = p - 1.0, p + 1.0
        cases = {"optimistic past": _solve(lambda v: v + limit(v), p - d, lo, hi),
                 "optimistic inside": _solve(lambda v: v + limit(v), p + d, lo, hi),
                 "pessimistic past": _solve(lambda v: v - limit(v), p + d, lo, hi),
                 "pessimistic inside": _solve(lambda v: v - limit(v), p - d, lo, hi)}
        exps = [x for v in cases.values() for x in entry_exps(t[:5] + (v,))[:2]]
        got = dict(zip(exps, seqbench.run(cell, SEQ[cell], extracted[cell], TT, exps, work, f"limit_{test}_cases")))
        return [(cell, name, p, v, criterion_problems([t[:5] + (v,)], got)) for name, v in cases.items()]
    with ThreadPoolExecutor(len(SEQ)) as ex:
        results = [r for rs in ex.map(one, SEQ) for r in rs]
    assert results
    for cell, name, p, v, bad in results:
        assert bool(bad) == name.endswith("past"), (cell, test, name, p, v, bad)


def test_an_entry_on_the_unsafe_side_of_its_flip_point_fails(bench, extracted, scratch):
    """A deliberate test fault, simulated: of the latch's tt hold and removal entries at equal
    slews (their criterion is the flip point itself), the first of each made 6 ps less; the cell
    does not end right at those two plus TOL, and at the others it does."""
    cell = "unro12t_rlat_x1"
    ents = [t for t in bench["entries"][(TT, cell)] if t[0] in ("hold", "removal") and t[3] == t[4]]
    hit = {next(i for i, t in enumerate(ents) if t[0] == test) for test in ("hold", "removal")}
    bad = [t[:5] + (t[5] - 0.006,) if i in hit else t for i, t in enumerate(ents)]
    got = simulate(bench, cell, TT, [entry_exps(t)[2] for t in bad], extracted[cell],
                   scratch / "seqbench_damaged" / TT, "unsafe")
    found = safety_problems(bad, got)
    assert len(found) == 2 and {f.split()[0] for f in found} == {"hold", "removal"}, found


@pytest.mark.parametrize("damage", ["halved", "doubled", "margin exceeded"])
def test_damaged_pulse_widths_fail_the_bench(bench, extracted, scratch, damage):
    """Deliberate test faults, simulated: the tt pulse widths of each cell halved, doubled, or made
    2 ps wider than PULSE_MARGIN allows; each copy fails."""
    f = {"halved": lambda v: v / 2, "doubled": lambda v: 2 * v,
         "margin exceeded": lambda v: v + PULSE_MARGIN + 0.002}[damage]
    for cell in SEQ:
        pulses = [(p, s, sl, f(v)) for p, s, sl, v in bench["pulses"][(TT, cell)]]
        got = simulate(bench, cell, TT, [x for t in pulses for x in pulse_exps(t)], extracted[cell],
                       scratch / "seqbench_damaged" / TT, f"pulse_{damage.replace(' ', '_')}")
        assert pulse_problems(pulses, got), (cell, damage)


def test_bench_check_fails_on_missing_input(tmp_path):
    """A Liberty without the cell or without constraint tables, an entry not measured, verdicts
    that say too optimistic or too pessimistic, and a netlist that is not there are errors or
    findings, never a pass."""
    empty = libread.parse("library (nokit) {\n}\n", "empty.lib")
    with pytest.raises(libread.LibertyError, match="not in the Liberty"):
        libread.constraint_entries(empty, "unro12t_tdcff_x1")
    with pytest.raises(libread.LibertyError, match="no constraint tables"):
        libread.constraint_entries(lib_of(TT), "unro12t_inv_x1")
    ents = libread.constraint_entries(lib_of(TT), "unro12t_tdcff_x1")
    assert len(criterion_problems(ents, {})) == len(ents) == len(safety_problems(ents, {}))
    t = ents[0]
    up, down, end = entry_exps(t)
    assert not criterion_problems([t], {up: True, down: False})
    assert "optimistic" in criterion_problems([t], {up: False, down: False})[0]
    assert "pessimistic" in criterion_problems([t], {up: True, down: True})[0]
    assert safety_problems([t], {end: False})
    with pytest.raises(FileNotFoundError):
        seqbench.run("unro12t_tdcff_x1", "ff", tmp_path / "gone.spice", TT, [up], tmp_path / "run", "gone")
    with pytest.raises(ValueError, match="corner name"):
        seqbench.corner_of("nokit_typical")
