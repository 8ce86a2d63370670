"""Liberty per corner (views/lib): tools read it, it covers the registry, its tables are monotonic in
load, it equals a fresh characterisation. Its values against an independent simulation:
tests/test_liberty_bench.py and tests/test_seq_constraints.py."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from unro import ROOT

from unro.char.seqchar import edge_arcs
from unro.source.library import CellDef, cells
from unro.source.logic import arcs, evaluate
from unro.tech.corners import CORNERS
from unro.views import resim
from unro.views.liberty import read_liberty, table

from conftest import GDS, LEF, committed

LIBS = {c: ROOT / "views" / "lib" / f"unro12t_{c}.lib" for c in CORNERS}


@pytest.fixture(scope="session")
def libs():
    return {c: read_liberty(p) for c, p in LIBS.items()}


def _cells(lib) -> dict:
    return {g.args[0]: g for g in lib.find("cell")}


_timing = resim.delay_arcs
TIMING = resim.TIMING


def _tristate(cell) -> dict:
    """(related pin, output pin, timing_type) -> timing group of the enable and disable arcs."""
    return {(t["related_pin"], p.args[0], t["timing_type"]): t for p in cell.find("pin")
            if p.get("direction") == "output" for t in p.find("timing")
            if t.get("timing_type", "").startswith("three_state")}


def _constraints(cell) -> dict:
    """(related pin, input pin, timing_type) -> timing group, of the input pins."""
    return {(t["related_pin"], p.args[0], t["timing_type"]): t for p in cell.find("pin")
            if p.get("direction") == "input" for t in p.find("timing")}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads(corner, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {LIBS[corner]}\nputs UNRO_READ_OK\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert "UNRO_READ_OK" in out and "Error" not in out and "Warning" not in out, out


@pytest.mark.parametrize("corner", list(CORNERS))
def test_yosys_reads(corner):
    p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {LIBS[corner]}"], capture_output=True,
                       text=True)
    assert p.returncode == 0 and "arning" not in p.stdout + p.stderr, p.stdout + p.stderr


def test_every_cell_in_every_corner(libs):
    for corner, lib in libs.items():
        have = _cells(lib)
        assert lib["default_operating_conditions"] == corner
        for name, c in cells().items():
            assert name in have, f"{name} missing from {corner}"
            pins = {p.args[0]: p for p in have[name].find("pin")}
            assert set(pins) == set(c.pins), name
            for o in c.outputs:
                if c.function:
                    assert pins[o]["function"] == c.function, name
            expected = {(a.pin, a.out, a.when) for a in arcs(c)}
            expected |= {(e.pin, o, None) for e in edge_arcs(c) for o in c.outputs}
            assert set(_timing(have[name])) == expected, f"{corner} {name}: arcs"
            assert float(have[name]["area"]) > 0


def test_tables_monotonic_in_load(libs):
    for corner, lib in libs.items():
        for name, cell in _cells(lib).items():
            for key, t in _timing(cell).items():
                for kind in (k for k in TIMING if t.find(k)):
                    _, loads, z = table(t.find(kind)[0])
                    assert loads == sorted(loads)
                    for row in z:
                        assert all(b > a for a, b in zip(row, row[1:])), f"{corner} {name} {key} {kind}: {row}"


def test_single_stage_arcs_are_the_ones_whose_input_gates_the_output():
    """The arcs whose time step follows their input's ramp (unro.char.nldm): an inverter's, a
    starved stage's, NAND2's top input; never through a second stage (a buffer, a mux, the
    latch's D) nor from the bottom of a stack."""
    from unro.char.nldm import single_stage
    from unro.source.logic import sim_arcs
    got = {(a.cell, a.pin) for n in cells() for a in sim_arcs(arcs(cells()[n])) if single_stage(a)}
    for cell, pin in [("inv_x1", "A"), ("inv_x8", "A"), ("csdly_x1", "A"), ("dco_x1", "A"), ("nand2_x1", "A"),
                      ("dly_x2", "A"), ("inv_x1_fl", "A")]:
        assert (f"unro12t_{cell}", pin) in got, cell
    for cell, pin in [("buf_x2", "A"), ("vdly_fast", "A"), ("mux2_x1", "S"), ("mux2_x1", "A0"), ("rlat_x1", "D"),
                      ("nand2_x1", "B")]:
        assert (f"unro12t_{cell}", pin) not in got, cell


def _single_stage_pins() -> dict:
    from unro.char.nldm import single_stage
    from unro.source.logic import sim_arcs
    single = {}
    for n, c in cells().items():
        for a in sim_arcs(arcs(c)):
            single[n, a.pin] = single.get((n, a.pin), True) and single_stage(a)
    return single


def follow_problems(lib) -> tuple[int, list[str]]:
    """(rows read, rows whose least transition is below FOLLOW x the full ramp) of the single-stage
    arcs of a Liberty."""
    from unro.char.grid import FOLLOW
    single = _single_stage_pins()
    seen, bad = 0, []
    for name, cell in _cells(lib).items():
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                if not single.get((name, t.get("related_pin"))) or t.get("timing_type", "combinational") != "combinational":
                    continue
                for kind in ("rise_transition", "fall_transition"):
                    for g in t.find(kind):
                        slews, _, z = table(g)
                        for si, s in enumerate(slews):
                            seen += 1
                            if min(z[si]) < FOLLOW * s / 0.6:
                                bad.append(f"{name} {t.get('related_pin')} {kind} at slew {s}: {min(z[si])} ns")
    return seen, bad


@pytest.mark.parametrize("corner", list(CORNERS))
def test_single_stage_edges_follow_the_ramp_as_the_time_step_assumes(libs, corner):
    """Where every arc of a deck is a single stage, its time step assumes an output transition of
    at least FOLLOW x the input's full ramp (unro.char.grid.edge). Every such arc's Liberty
    transition at every slew and load holds that: a cell that broke it would get too coarse a step."""
    seen, bad = follow_problems(libs[corner])
    assert seen > 100 and not bad, bad


def test_follow_check_finds_a_fast_single_stage_edge(tmp_path):
    """A deliberate test fault on a copy of the tt Liberty: csdly_x1's transitions at the slowest
    slew (each table's last row) cut to a tenth, faster than FOLLOW allows, must be found; a
    Liberty without the cells reads no row."""
    lines = LIBS["tt_025C_1v80"].read_text().splitlines()
    inside, kind = False, False
    for i, ln in enumerate(lines):
        if ln.startswith("  cell ("):
            inside = ln.startswith("  cell (unro12t_csdly_x1)")
        if inside and re.match(r"\s+(rise|fall)_transition \(", ln):
            kind = True
        if inside and kind and ln.lstrip().startswith('"') and ln.rstrip().endswith('");'):
            lines[i] = re.sub(r"-?\d+\.?\d*(?:e[-+]?\d+)?", lambda m: f"{float(m[0]) / 10:.6g}", ln)
            kind = False
    bad = tmp_path / "bad.lib"
    bad.write_text("\n".join(lines) + "\n")
    _, found = follow_problems(read_liberty(bad))
    assert found and all(f.startswith("unro12t_csdly_x1 A ") and "slew 1.5" in f for f in found), found
    empty = tmp_path / "empty.lib"
    empty.write_text("library (nokit) {\n}\n")
    assert follow_problems(read_liberty(empty)) == (0, [])


def test_function_and_arcs_generic():
    """The arc finder on functions the registry will hold: side inputs at non-controlling values,
    binate inputs (mux select) as one conditional arc per sense."""
    assert evaluate("!(A&B)", {"A": True, "B": True}) is False
    assert evaluate("A B + !A C", {"A": False, "B": True, "C": True}) is True
    assert evaluate("A^B'", {"A": True, "B": False}) is False
    nand = CellDef("t_nand2_x1", "logic", ("A", "B"), ("Y",), "!(A&B)", "")
    assert [(a.pin, a.side, a.sense, a.when) for a in arcs(nand)] == [
        ("A", (("B", True),), "negative_unate", None), ("B", (("A", True),), "negative_unate", None)]
    mux = CellDef("t_mux2_x1", "logic", ("A0", "A1", "S"), ("Y",), "(A0&!S)|(A1&S)", "")
    s_arcs = [a for a in arcs(mux) if a.pin == "S"]
    assert {(a.sense, a.when) for a in s_arcs} == {("negative_unate", "A0&!A1"), ("positive_unate", "!A0&A1")}


@pytest.fixture(scope="session")
def characterised(built):
    """(results per corner, the folder their decks and logs are in): `make lib`'s characterisation of
    the built cells at all corners, read back only if its saved fingerprint (every GDS, the registry,
    the bench code) is that of build/gds and the code here; otherwise this fails."""
    from unro import BUILD
    from unro.char.nldm import reuse
    from conftest import made
    made("lib")
    res = reuse(list(CORNERS), GDS)
    if res is None:
        pytest.fail("build/char holds no characterisation of build/gds with this bench code: run `make test`")
    return res, BUILD / "char"


def test_committed_liberty_equals_regenerated(characterised):
    """The Liberty text of a fresh characterisation equals the committed file."""
    from unro.views.liberty import liberty_text
    res, _ = characterised
    for corner, path in LIBS.items():
        assert liberty_text(res[corner], LEF).encode() == committed(path), \
            f"{path} at HEAD differs from the regenerated Liberty: run make and commit"


#: the README's statement of the runs that measure a corner (*The cells*, Characterisation)
RUNS = re.compile(r"each corner is (\d+) ngspice runs side by side[^:]*: (\d+) arc decks .*?, (\d+) input-pin power "
                  r"decks .*?, (\d+) sequential runs .*? and (\d+) tri-state runs", re.S)


def stated_runs(readme: Path) -> dict[str, int]:
    m = RUNS.search(re.sub(r"\s+", " ", readme.read_text()).lower())
    if not m:
        raise ValueError(f"{readme}: no statement 'each corner is N ngspice runs side by side: ...'")
    total, arcs_, pins, seq, tri = map(int, m.groups())
    return {"total": total, "arc": arcs_, "pinpower": pins, "seq": seq, "tristate": tri}


def counted_runs(work: Path, corner: str) -> dict[str, int]:
    """ngspice runs of ``corner`` under a characterisation folder: a deck (.sp) and its log each,
    by bench: the arc decks in <work>/<corner>, the others in <work>/<bench>/<corner>; 'whole': the
    constraint sessions run again from the whole bracket (unro.char.seqchar.search), not in 'seq'
    or 'total'."""
    out = {}
    for bench, folder in (("arc", work / corner), ("pinpower", work / "pinpower" / corner),
                          ("seq", work / "seq" / corner), ("tristate", work / "tristate" / corner)):
        decks = sorted(folder.rglob("*.sp")) if bench != "arc" else sorted(folder.glob("*.sp"))
        logs = {p.with_suffix(".log") for p in decks if p.with_suffix(".log").is_file()}
        if len(logs) != len(decks):
            raise AssertionError(f"{folder}: {len(decks)} decks, {len(logs)} logs")
        again = [p for p in decks if bench == "seq" and p.stem.endswith("_whole")]
        out[bench] = len(decks) - len(again)
        if bench == "seq":
            out["whole"] = len(again)
    out["total"] = sum(v for k, v in out.items() if k != "whole")
    return out


@pytest.mark.parametrize("corner", list(CORNERS))
def test_runs_per_corner_as_the_readme_states(characterised, corner):
    """The ngspice runs that measured each corner (decks and logs the characterisation left)
    number what the README states, bench by bench; no claim of one session per corner remains."""
    _, work = characterised
    stated = stated_runs(ROOT / "README.md")
    counted = counted_runs(work, corner)
    counted.pop("whole")
    assert counted == stated
    for f in (ROOT / "README.md", ROOT / "Makefile", ROOT / "unro" / "__main__.py"):
        assert "session per corner" not in f.read_text(), f
    for f in (ROOT / "Makefile", ROOT / "unro" / "__main__.py"):      # the help texts' count
        assert f"{stated['total']} runs a corner" in f.read_text(), f


def test_run_count_fails_on_missing_or_odd_input(tmp_path):
    """A README without the statement, and a folder with a deck but no log, fail."""
    (tmp_path / "README.md").write_text("# unro12t\none ngspice session per corner\n")
    with pytest.raises(ValueError, match="no statement"):
        stated_runs(tmp_path / "README.md")
    (tmp_path / "tt_025C_1v80").mkdir()
    (tmp_path / "tt_025C_1v80" / "deck0.sp").write_text("* deck\n")
    with pytest.raises(AssertionError, match="1 decks, 0 logs"):
        counted_runs(tmp_path, "tt_025C_1v80")
    assert counted_runs(tmp_path, "ff_n40C_1v95")["total"] == 0
    seq = tmp_path / "seq" / "ss_100C_1v60" / "unro12t_tdcff_x1"     # a session run again counts apart
    seq.mkdir(parents=True)
    for stem in ("c_0_0_coarse", "c_0_0", "c_0_0_whole"):
        (seq / f"{stem}.sp").write_text("* deck\n")
        (seq / f"{stem}.log").write_text("log\n")
    assert counted_runs(tmp_path, "ss_100C_1v60") | {"arc": 0} == {"arc": 0, "pinpower": 0, "seq": 2, "whole": 1,
                                                                  "tristate": 0, "total": 2}


INVERTING = [n for n, c in cells().items() if c.kind == "logic" and (c.function or "").startswith("!")]


@pytest.mark.parametrize("name", INVERTING)
def test_balance_over_whole_load_range(name):
    """tt tables (extracted netlists): tpLH/tpHL within BALANCE at every load of the table, for every
    input slew up to BALANCE_MAX_SLEW."""
    from unro.signoff.balance import BALANCE, BALANCE_MAX_SLEW
    from unro.views.liberty import liberty_ratios
    pts = [(s, l, r) for s, l, r in liberty_ratios(LIBS["tt_025C_1v80"], name) if s <= BALANCE_MAX_SLEW]
    assert len(pts) == 5 * 7 * len(arcs(cells()[name]))      # every arc (both inputs of a NAND)
    bad = [(s, l, round(r, 3)) for s, l, r in pts if not BALANCE[0] <= r <= BALANCE[1]]
    assert not bad, bad


def _middle(g) -> float:
    """The middle point of a constraint table (clock slew x data slew, 3 x 3)."""
    _, _, z = table(g)
    return z[len(z) // 2][len(z[0]) // 2]


def test_sequential_cells_have_clock_to_q_setup_and_hold(libs):
    """Every sequential cell: its clock (enable) to Q arc and, on its data pin, setup and hold
    against that edge, both data edges; the aperture setup + hold at the tables' middle is positive
    (a real window)."""
    seq = [n for n, c in cells().items() if c.kind == "seq"]
    assert seq
    for corner, lib in libs.items():
        have = _cells(lib)
        for name in seq:
            c = cells()[name]
            clock = c.clock or c.enable
            edge = "rising" if c.clock else "falling"
            assert (clock, c.outputs[0], None) in _timing(have[name]), (corner, name)
            cons = _constraints(have[name])
            vals = {}
            for test in ("setup", "hold"):
                t = cons[(clock, c.next_state, f"{test}_{edge}")]
                vals[test] = [_middle(t.find(k)[0]) for k in ("rise_constraint", "fall_constraint")]
            assert max(vals["setup"]) + max(vals["hold"]) > 0, (corner, name, vals)
            if c.clear:       # recovery/removal of the clear's releasing (falling) edge
                rec, rem = (_middle(cons[(clock, c.clear, f"{t}_{edge}")].find("fall_constraint")[0])
                            for t in ("recovery", "removal"))
                assert rec + rem > 0, (corner, name, rec, rem)
            assert float(next(p for p in have[name].find("pin") if p.args[0] == clock)["capacitance"]) > 0


def test_tristate_cells_have_enable_and_disable_arcs(libs):
    """Every tri-state cell: from each pin of its enable pair, a three_state_enable arc (7 x 7,
    delays growing with load) and a three_state_disable arc (over slew), both inside the physical
    bounds below; the enable pins carry their measured capacitance."""
    from unro.char.tristate import pair
    tri = [n for n, c in cells().items() if c.three_state]
    assert tri
    for corner, lib in libs.items():
        have = _cells(lib)
        for name in tri:
            c = cells()[name]
            arcs_ = _tristate(have[name])
            pins = {p.args[0]: p for p in have[name].find("pin")}
            for pin, on in zip(pair(c), ("positive_unate", "negative_unate")):
                en = arcs_[(pin, c.outputs[0], "three_state_enable")]
                dis = arcs_[(pin, c.outputs[0], "three_state_disable")]
                assert en["timing_sense"] == on and dis["timing_sense"] != on, (corner, name, pin)
                # nothing moves before the enable pair starts its ramp (a delay at a slow ramp may
                # be negative: the output crosses mid-supply before the pair does), and the driver
                # lets go of the output within 0.2 ns of the ramp's end
                for kind in TIMING:
                    slews, loads, z = table(en.find(kind)[0])
                    assert len(loads) == 7, (corner, name, pin, kind)
                    for s, row in zip(slews, z):
                        assert all(b > a for a, b in zip(row, row[1:])), (corner, name, pin, kind, row)
                        lo = 0 if kind.endswith("transition") else -s / 1.2
                        assert all(v > lo for v in row), (corner, name, pin, kind, s, row)
                for kind in ("cell_rise", "cell_fall"):
                    slews, loads, z = table(dis.find(kind)[0])
                    assert len(slews) == 7 and not loads, (corner, name, pin, kind)
                    for s, v in zip(slews, z[0]):
                        assert -s / 1.2 < v < s / 1.2 + 0.2, (corner, name, pin, kind, s, v)
                assert float(pins[pin]["capacitance"]) > 0, (corner, name, pin)
