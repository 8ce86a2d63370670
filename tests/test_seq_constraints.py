"""The sequential cells' setup, hold, recovery, removal and pulse-width tables against what the cells do.

Two checks, neither of which runs unro.char (which wrote the tables):
1. The known-answer cases of `shared/cases/c-seq-hold` (a transistor-level bench's verdicts on
   the extracted cells), each timed by OpenSTA on the committed tt Liberty as a designer would:
   a case the cell loses must be a hold VIOLATION for its data edge; a case the cell holds may be
   called a violation by no more than the hold MARGIN.
2. Every entry of those tables at every corner against the flip point of its own pin edge, clock
   slew and data slew, found by an independent bench (tests/seqbench.py: its own deck and verdict,
   Magic's extraction of the built cells): each entry lies on the safe side of its flip
   point (within TOL) and no more than its MARGIN beyond it; every minimum pulse width likewise
   against the narrowest pulse the bench finds to work (a pulse that works at its own ramp, the
   narrowest the stimulus can draw, must be stated as that ramp).
Damaged copies of the Liberty (a data edge filed under the other edge, setups halved, every entry
made 2 ps more pessimistic than its MARGIN) must fail the same checks.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from unro import ROOT
from unro.tech.corners import CORNERS
from unro.views.liberty import read_liberty, table

import seqbench

CASES = ROOT.parent / "shared" / "cases" / "c-seq-hold"
LIB = {c: ROOT / "views" / "lib" / f"unro12t_{c}.lib" for c in CORNERS}
SEQ = {"unro12t_tdcff_x1": "ff", "unro12t_rlat_x1": "latch"}
TOL = 0.001        # ns: the Liberty's bisection resolution (the two benches' time steps differ)
#: ns, the most an entry may lie beyond its flip point (README, *The cells*): a hold or removal at
#: most 40 ps; a setup or recovery, whose push-out criterion reaches further (the latch at a 1.5 ns
#: enable ramp: 357 ps at tt, 411 ps at ff), at most 450 ps; a pulse width at most 40 ps wider than
#: the narrowest pulse that works (28 ps seen: the flip-flop's high pulse at ss)
MARGIN = {"hold": 0.040, "removal": 0.040, "setup": 0.450, "recovery": 0.450, "pulse": 0.040}
TESTS = ("setup", "hold", "recovery", "removal")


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


# --- 2. every entry against the independent bench's flip points -----------------------------------
def _cell(lib: Path, cell: str):
    grp = next((g for g in read_liberty(lib).find("cell") if g.args[0] == cell), None)
    if grp is None:
        raise KeyError(f"{cell}: not in the Liberty")
    return grp


def constraint_entries(lib: Path, cell: str) -> list[tuple[str, str, str, float, float, float]]:
    """(test, pin, edge, clock slew, data slew, ns) of every setup, hold, recovery and removal entry
    of ``cell``; raises when the cell has none."""
    out = []
    for pin in _cell(lib, cell).find("pin"):
        for t in pin.find("timing"):
            test = t.get("timing_type", "").split("_")[0]
            if test not in TESTS:
                continue
            for edge in ("rise", "fall"):
                for g in t.find(f"{edge}_constraint"):
                    i1, i2, z = table(g)
                    out += [(test, pin.args[0], edge, i1[i], i2[j], z[i][j]) for i in range(len(i1)) for j in range(len(i2))]
    if not out:
        raise ValueError(f"{cell}: no constraint tables")
    return out


def entry_problems(entries, flips: dict) -> list[str]:
    """Each entry on the unsafe side of its flip point (beyond TOL), or more than its MARGIN beyond it.
    Hold and removal: the pin may move `entry` after the edge, so entry >= flip; setup and
    recovery: `entry` before it, so -entry <= flip."""
    bad = []
    for test, pin, edge, cs, ds, v in entries:
        key = seqbench.Probe(pin, edge, ds, cs)
        if key not in flips:
            bad.append(f"{test} {pin} {edge} (clock {cs}, data {ds}): no flip point measured")
            continue
        a, b = flips[key]
        flip = (a + b) / 2
        beyond = v - flip if test in ("hold", "removal") else v + flip
        where = f"{test} {pin} {edge} (clock slew {cs}, data slew {ds}): {v * 1e3:+.1f} ps, flip point {flip * 1e3:+.1f} ps"
        if beyond < -TOL:
            bad.append(f"{where}: {-beyond * 1e3:.1f} ps on the side where the cell fails")
        elif beyond > MARGIN[test]:
            bad.append(f"{where}: {beyond * 1e3:.1f} ps beyond it (MARGIN {MARGIN[test] * 1e3:g} ps)")
    return bad


def pulse_entries(lib: Path, cell: str) -> list[tuple[str, str, float, float]]:
    """(pin, 'high' | 'low', pin slew, ns) of every min_pulse_width entry of ``cell``."""
    out = []
    for pin in _cell(lib, cell).find("pin"):
        for t in pin.find("timing"):
            if t.get("timing_type") != "min_pulse_width":
                continue
            for k, side in (("rise_constraint", "high"), ("fall_constraint", "low")):
                for g in t.find(k):
                    i1, _, z = table(g)
                    out += [(pin.args[0], side, s, v) for s, v in zip(i1, z[0])]
    if not out:
        raise ValueError(f"{cell}: no min_pulse_width tables")
    return out


def pulse_problems(entries, flips: dict) -> list[str]:
    """Each pulse width narrower than the narrowest pulse that works (beyond TOL), or wider than
    it by more than MARGIN['pulse']; a pulse that works at its own ramp (the floor) must be stated
    as that floor."""
    bad = []
    for pin, side, slew, v in entries:
        key = seqbench.Probe(pin, side, slew, slew)
        where = f"{pin} {side} pulse at slew {slew}: {v * 1e3:.1f} ps"
        if key not in flips:
            bad.append(f"{where}: no flip point measured")
            continue
        a, b = flips[key]
        floor = key.span(0)[0]
        if a <= floor + 1e-6:                     # works at the floor
            if abs(v - floor) > TOL:
                bad.append(f"{where}: the pulse works at its floor {floor * 1e3:.1f} ps")
            continue
        flip = (a + b) / 2
        if v < flip - TOL:
            bad.append(f"{where}: narrower than the narrowest that works, {flip * 1e3:.1f} ps")
        elif v > flip + MARGIN["pulse"]:
            bad.append(f"{where}: {(v - flip) * 1e3:.1f} ps wider than the narrowest that works, "
                       f"{flip * 1e3:.1f} ps (MARGIN {MARGIN['pulse'] * 1e3:g} ps)")
    return bad


PAD = 0.002        # ns: a search window's margin beyond its entries' limits


def search_windows(ents, pulses) -> dict:
    """Probe -> (lo, hi), ns: where the bench looks first for each flip point. The flip points at
    which every entry on the probe passes: a hold or removal ``v`` asks for one in v - MARGIN ..
    v + TOL, a setup or recovery in -v - TOL .. -v + MARGIN, a pulse width in v - MARGIN .. v + TOL;
    the window is where all of them overlap (where none overlap, the span of them all), widened by
    PAD. It only saves transients: seqbench.flip_points bisects a probe again over its whole span
    when the flip point lies outside its window, and entry_problems judges the flip points."""
    lim: dict = {}
    for test, pin, edge, cs, ds, v in ents:
        lim.setdefault(seqbench.Probe(pin, edge, ds, cs), []).append(
            (v - MARGIN[test], v + TOL) if test in ("hold", "removal") else (-v - TOL, -v + MARGIN[test]))
    for pin, side, slew, v in pulses:
        lim.setdefault(seqbench.Probe(pin, side, slew, slew), []).append((v - MARGIN["pulse"], v + TOL))
    out = {}
    for p, ls in lim.items():
        lo, hi = max(a for a, _ in ls), min(b for _, b in ls)
        if lo > hi:                            # no flip point passes them all: look over them all
            lo, hi = min(a for a, _ in ls), max(b for _, b in ls)
        out[p] = (lo - PAD, hi + PAD)
    return out


@pytest.fixture(scope="session")
def flips(extracted, scratch) -> dict:
    """(corner, cell) -> {Probe: (a, b)}: the independent bench on the built cells, one
    session per (corner, cell, clock slew), at the slews of the committed tables, each probe
    looked for first in its search window."""
    nets = {n: extracted[n] for n in SEQ}
    jobs = []
    for corner, lib in LIB.items():
        for cell, kind in SEQ.items():
            ents, pulses = constraint_entries(lib, cell), pulse_entries(lib, cell)
            probes = {seqbench.Probe(p, e, ds, cs) for _, p, e, cs, ds, _ in ents}
            probes |= {seqbench.Probe(p, side, s, s) for p, side, s, _ in pulses}
            probes = sorted(probes, key=lambda p: (p.ref_slew, p.pin, p.edge, p.slew))
            look = search_windows(ents, pulses)
            for cs in sorted({p.ref_slew for p in probes}):
                jobs.append((corner, cell, kind, [p for p in probes if p.ref_slew == cs], look))
    with ThreadPoolExecutor(len(jobs)) as ex:
        runs = list(ex.map(lambda j: ((j[0], j[1]), seqbench.flip_points(
            j[1], j[2], nets[j[1]], j[0], j[3], scratch / "seqbench" / j[0], f"flip_{j[3][0].ref_slew:g}",
            windows=j[4])), jobs))
    out: dict = {}
    for key, got in runs:
        out.setdefault(key, {}).update(got)
    return out


@pytest.mark.parametrize("corner", list(LIB))
@pytest.mark.parametrize("cell", list(SEQ))
def test_every_constraint_entry_against_independent_bench(flips, corner, cell):
    ents = constraint_entries(LIB[corner], cell)
    want = {("setup", "D"), ("hold", "D")} | ({("recovery", "R"), ("removal", "R")} if SEQ[cell] == "latch" else set())
    assert {(t, p) for t, p, *_ in ents} == want
    assert not entry_problems(ents, flips[(corner, cell)])


@pytest.mark.parametrize("corner", list(LIB))
@pytest.mark.parametrize("cell", list(SEQ))
def test_every_pulse_width_against_independent_bench(flips, corner, cell):
    ents = pulse_entries(LIB[corner], cell)
    want = {("CLK", "high"), ("CLK", "low")} if SEQ[cell] == "ff" else {("G", "high"), ("R", "high")}
    assert {(p, s) for p, s, *_ in ents} == want
    assert not pulse_problems(ents, flips[(corner, cell)])


@pytest.mark.parametrize("damage", ["halved", "doubled", "margin exceeded"])
def test_damaged_pulse_widths_fail_the_bench(flips, damage):
    """Deliberate test faults on copies of the tt pulse widths: each must be found, in each cell."""
    corner = "tt_025C_1v80"
    for cell in SEQ:
        ents = pulse_entries(LIB[corner], cell)
        f = {"halved": lambda v: v / 2, "doubled": lambda v: 2 * v,
             "margin exceeded": lambda v: v + MARGIN["pulse"] + 0.002}[damage]
        assert pulse_problems([(p, s, sl, f(v)) for p, s, sl, v in ents], flips[(corner, cell)]), (cell, damage)


@pytest.mark.parametrize("damage", ["swapped hold edges", "setup halved", "margin exceeded"])
def test_damaged_constraints_fail_the_bench(flips, damage, tmp_path):
    """Deliberate test faults, each on a copy of the tt entries: every one must be found."""
    corner = "tt_025C_1v80"
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(swapped_hold(LIB[corner].read_text()))
    for cell in SEQ:
        ents = constraint_entries(LIB[corner], cell)
        if damage == "swapped hold edges":
            ents = constraint_entries(swapped, cell)
        elif damage == "setup halved":
            ents = [(t, p, e, cs, ds, v / 2 if t == "setup" else v) for t, p, e, cs, ds, v in ents]
        else:
            ents = [(t, p, e, cs, ds, v + MARGIN[t] + 0.002) for t, p, e, cs, ds, v in ents]
        assert entry_problems(ents, flips[(corner, cell)]), f"{cell}: {damage} passed"


def test_bench_check_fails_on_missing_input(tmp_path):
    """A Liberty without the cell or without constraint tables, an entry with no flip point, and a
    netlist that is not there are errors or findings, never a pass."""
    empty = tmp_path / "empty.lib"
    empty.write_text("library (nokit) {\n}\n")
    with pytest.raises(KeyError):
        constraint_entries(empty, "unro12t_tdcff_x1")
    with pytest.raises(ValueError, match="no constraint tables"):
        constraint_entries(LIB["tt_025C_1v80"], "unro12t_inv_x1")
    ents = constraint_entries(LIB["tt_025C_1v80"], "unro12t_tdcff_x1")
    assert len(entry_problems(ents, {})) == len(ents)
    with pytest.raises((FileNotFoundError, ValueError)):
        seqbench.flip_points("unro12t_tdcff_x1", "ff", tmp_path / "gone.spice", "tt_025C_1v80",
                             [seqbench.Probe("D", "rise", 0.01, 0.01)], tmp_path / "run")


def test_search_window_is_where_every_entry_on_the_probe_passes():
    """The window of a probe is the overlap of its entries' limits (a hold and a setup on one D
    edge), whatever their order; with no overlap, the span of them all; a pulse's from its width."""
    p = seqbench.Probe("D", "rise", 0.01, 0.01)
    hold = ("hold", "D", "rise", 0.01, 0.01, 0.030)          # flip point in -10 .. 31 ps
    setup = ("setup", "D", "rise", 0.01, 0.01, 0.020)        # flip point in -21 .. 430 ps
    for ents in ([hold, setup], [setup, hold]):
        lo, hi = search_windows(ents, [])[p]
        assert (lo, hi) == pytest.approx((-0.010 - PAD, 0.031 + PAD))
    apart = ("setup", "D", "rise", 0.01, 0.01, 0.500)        # flip point in -501 .. -50 ps: no overlap
    for ents in ([hold, apart], [apart, hold]):
        assert search_windows(ents, [])[p] == pytest.approx((-0.501 - PAD, 0.031 + PAD))
    pulse = search_windows([], [("CLK", "high", 0.01, 0.200)])[seqbench.Probe("CLK", "high", 0.01, 0.01)]
    assert pulse == pytest.approx((0.160 - PAD, 0.201 + PAD))


def test_bench_window_changes_the_time_not_the_answer(extracted, scratch):
    """Windows that miss the flip point (above it for one probe, below it for the other) give the
    flip points of the whole span, searched again over it; windows around them give the same
    within the bisection's resolution, without that second search."""
    cell, corner = "unro12t_tdcff_x1", "tt_025C_1v80"
    work = scratch / "seqbench_window"
    shutil.rmtree(work, ignore_errors=True)          # no deck of an earlier run may answer for this one
    probes = [seqbench.Probe("D", "rise", 0.01, 0.01), seqbench.Probe("D", "fall", 0.01, 0.01)]
    whole = seqbench.flip_points(cell, "ff", extracted[cell], corner, probes, work, "whole")
    (_, rb), (fa, _) = whole[probes[0]], whole[probes[1]]
    around = {p: (a - 0.010, b + 0.010) for p, (a, b) in whole.items()}
    wins = {"missed": {probes[0]: (rb + 0.020, rb + 0.050), probes[1]: (fa - 0.050, fa - 0.020)}, "hit": around}
    with ThreadPoolExecutor(2) as ex:          # the two searches side by side
        missed, hit = ex.map(lambda t: seqbench.flip_points(cell, "ff", extracted[cell], corner, probes, work, t,
                                                            windows=wins[t]), ("missed", "hit"))
    assert (work / f"{cell}_{corner}_missed_whole.sp").is_file()
    assert not (work / f"{cell}_{corner}_hit_whole.sp").exists()
    for p in probes:
        assert missed[p] == pytest.approx(whole[p], abs=1e-9)
        assert sum(hit[p]) / 2 == pytest.approx(sum(whole[p]) / 2, abs=seqbench.RESOLUTION)
