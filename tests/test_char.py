"""Liberty per corner (views/lib): tools read it, it covers the registry, its tables are monotonic in
load, and one arc a cell re-simulated now, at a point between grid points, agrees within 10 %."""
from __future__ import annotations

import subprocess

import pytest

from unro import ROOT
from unro.char import CORNERS, LOADS_X1, SLEWS, arcs, drive, evaluate, extract, interp, simulate
from unro.seqchar import edge_arcs
from unro.library import CellDef, cells
from unro.liberty import read_liberty, table

from conftest import committed

LIBS = {c: ROOT / "views" / "lib" / f"unro12t_{c}.lib" for c in CORNERS}
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
#: off-grid check point: slew between grid points 2 and 3, load between 3 and 4 (per unit drive)
SLEW, LOAD_X1 = (SLEWS[2] * SLEWS[3]) ** 0.5, 1.5 * LOADS_X1[2]


@pytest.fixture(scope="session")
def libs():
    return {c: read_liberty(p) for c, p in LIBS.items()}


def _cells(lib) -> dict:
    return {g.args[0]: g for g in lib.find("cell")}


def _timing(cell) -> dict:
    """(related pin, output pin, when) -> timing group, of the output pins (delay arcs)."""
    return {(t["related_pin"], p.args[0], t.get("when")): t for p in cell.find("pin")
            if p.get("direction") == "output" for t in p.find("timing")}


def _constraints(cell) -> dict:
    """(related pin, input pin, timing_type) -> timing group, of the input pins."""
    return {(t["related_pin"], p.args[0], t["timing_type"]): t for p in cell.find("pin")
            if p.get("direction") == "input" for t in p.find("timing")}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads(corner, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {LIBS[corner]}\nputs UNRO_READ_OK\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=120)
    out = p.stdout + p.stderr
    assert "UNRO_READ_OK" in out and "Error" not in out and "Warning" not in out, out


@pytest.mark.parametrize("corner", list(CORNERS))
def test_yosys_reads(corner):
    p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {LIBS[corner]}"], capture_output=True,
                       text=True, timeout=120)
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
def resim(built, test_build):
    """Every logic cell rebuilt from source, extracted and simulated at one off-grid point at tt,
    in one ngspice run."""
    names = [n for n, c in cells().items() if c.kind == "logic" and built[n] is None]
    netlists = extract(names, test_build / "gds", test_build / "char_ext")
    arc_list, pts, _, _ = simulate("tt_025C_1v80", names, netlists, test_build / "char", [(SLEW, LOAD_X1)])
    return arc_list, pts


def test_one_arc_per_cell_resimulates_within_10pct(resim, libs):
    arc_list, pts = resim
    lib = _cells(libs["tt_025C_1v80"])
    seen, bad = set(), []
    for a, row in zip(arc_list, pts):
        if a.cell in seen:
            continue
        seen.add(a.cell)
        t = _timing(lib[a.cell])[(a.pin, a.out, a.when)]
        for kind in TIMING:
            sim = row[0][kind]
            tab = interp(*table(t.find(kind)[0]), SLEW, LOAD_X1 * drive(a.cell))
            if abs(tab / sim - 1) > 0.10:
                bad.append(f"{a.cell} {kind}: table {tab:.4g} ns, simulated {sim:.4g} ns")
    assert seen == {n for n, c in cells().items() if c.kind == "logic"}
    assert not bad, "\n".join(bad)


def test_committed_liberty_equals_regenerated(built, test_build, tmp_path):
    """Every cell rebuilt from source, extracted and characterised at all corners: the Liberty
    text equals the committed file."""
    from unro.char import characterise, reuse
    from unro.liberty import liberty_text
    # `make` has usually just characterised these very cells: its results are reused when their
    # fingerprint (every GDS rebuilt here from source, the registry, the bench code) is equal
    res = reuse(list(CORNERS), test_build / "gds") or characterise(
        list(CORNERS), gds_dir=test_build / "gds", workdir=tmp_path / "char", ext_dir=tmp_path / "ext")
    for corner, path in LIBS.items():
        assert liberty_text(res[corner], test_build / "lef").encode() == committed(path), \
            f"{path} at HEAD differs from the regenerated Liberty: run make and commit"


INVERTING = [n for n, c in cells().items() if c.kind == "logic" and (c.function or "").startswith("!")]


@pytest.mark.parametrize("name", INVERTING)
def test_balance_over_whole_load_range(name):
    """tt tables (extracted netlists): tpLH/tpHL within BALANCE at every load of the table, for every
    input slew up to BALANCE_MAX_SLEW."""
    from unro.balance import BALANCE, BALANCE_MAX_SLEW, liberty_ratios
    pts = [(s, l, r) for s, l, r in liberty_ratios(LIBS["tt_025C_1v80"], name) if s <= BALANCE_MAX_SLEW]
    assert len(pts) == 5 * 7 * len(arcs(cells()[name]))      # every arc (both inputs of a NAND)
    bad = [(s, l, round(r, 3)) for s, l, r in pts if not BALANCE[0] <= r <= BALANCE[1]]
    assert not bad, bad


def _scalar(g) -> float:
    v = g["values"]
    return float((v[0] if isinstance(v, list) else v).strip('"'))


def test_sequential_cells_have_clock_to_q_setup_and_hold(libs):
    """Every sequential cell: its clock (enable) to Q arc and, on its data pin, setup and hold
    against that edge, both data edges; the aperture setup + hold is positive (a real window)."""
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
                vals[test] = [_scalar(t.find(k)[0]) for k in ("rise_constraint", "fall_constraint")]
            assert max(vals["setup"]) + max(vals["hold"]) > 0, (corner, name, vals)
            assert float(next(p for p in have[name].find("pin") if p.args[0] == clock)["capacitance"]) > 0