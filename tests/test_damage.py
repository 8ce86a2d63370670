"""Damaged copies of good cells must be caught: the checks would go red if they stopped seeing.

Every class the mission names, each on at least three cells (unro.proof.mutate, reports/mutations.md),
plus a schematic with two nets swapped and a lone cell without taps. Each damages a copy of a
freshly built cell (never the original) and runs the same check functions the sign-off uses.
"""
from __future__ import annotations

import dataclasses
from collections import defaultdict

import pytest

from unro.proof import mutate
from unro.signoff.checks import check_cell
from unro.source.library import cells

from conftest import GDS, LEF, SCRATCH, committed

PLAN = mutate.plan()


@pytest.fixture(scope="session")
def mutated(built) -> dict[mutate.Mutation, mutate.Outcome]:
    """Every damaged copy of the plan, on copies of the cells and LEFs `make` built."""
    from unro.__main__ import jobs
    out = mutate.run(GDS, LEF, work=SCRATCH / "mutations", jobs=jobs())
    return {o.mutation: o for o in out}


@pytest.mark.parametrize("m", PLAN, ids=[f"{m.op}-{m.cell.removeprefix('unro12t_')}-{'-'.join(m.arg)}" for m in PLAN])
def test_damaged_copy_is_caught(mutated, m):
    """A copy past a limit is caught; a copy just inside one passes."""
    o = mutated[m]
    if m.expect == "caught":
        assert o.ok, f"{m.kind} on {m.cell} not caught by {o.check}: {o.change}"
    else:
        assert o.ok, f"{m.kind} on {m.cell}: {o.check} found {o.findings} in a copy inside its limit: {o.change}"


def test_every_limit_has_copies_on_both_sides():
    """The spacing rules on each layer, the LEF pin and the Liberty bound each have a copy just past
    the limit (must be caught) and, where the limit has an inside, one just inside (must pass); the
    Liberty on each side of its bound."""
    by = defaultdict(set)
    for m in PLAN:
        by[(m.op, m.expect)].add(m.arg)
    assert {a[0] for a in by[("spacing", "caught")] if a[1:] == ("step",)} == set(mutate.SPACING)
    assert {a[0] for a in by[("spacing", "passes")] if a[1:] == ("at",)} == set(mutate.SPACING)
    assert any(a[1:] == ("0.005",) for a in by[("lef_pin_moved", "caught")])
    past = {float(a[0]) for a in by[("liberty_scaled", "caught")]}
    inside = {float(a[0]) for a in by[("liberty_scaled", "passes")]}
    assert min(past) < 0.9 < max(inside) and min(inside) < 1.0 < 1.1 < max(past)
    assert all(abs(abs(x - 1) - 0.10) <= 0.0101 for x in past | inside)


def test_every_class_on_three_cells():
    """The mission's classes, each on at least three cells; the spacing class on at
    least two layers."""
    by_kind = defaultdict(set)
    for m in PLAN:
        by_kind[m.kind].add(m.cell)
    assert set(by_kind) >= {"spacing cut below rule", "only contact of a node removed", "two inputs swapped",
                            "LEF pin moved off its shape", "LEF OBS shape dropped", "Liberty delay halved",
                            "flare drawn on a drain", "code enables swapped", "pfet narrowed by one finger"}
    assert all(len(c) >= 3 for c in by_kind.values()), by_kind
    assert len({m.arg[0] for m in PLAN if m.op == "spacing"}) >= 2


def test_report_equals_committed(mutated):
    text = mutate.report([mutated[m] for m in PLAN])
    assert text.encode() == committed(mutate.REPORT), "run `make mutations` and commit reports/mutations.md"


def test_swapped_inputs_of_asymmetric_cell_fail_lvs(built, tmp_path):
    """tiehi's schematic with its two devices' gate and drain nets exchanged is another circuit."""
    name = "unro12t_tiehi"
    cdl_dir = tmp_path / "cdl"
    cdl_dir.mkdir()
    src = cells()[name].cdl.read_text()
    swapped = src.replace("XMN0 lo lo VGND", "XMN0 lo HI VGND").replace("XMP0 HI lo VPWR", "XMP0 HI HI VPWR")
    assert swapped != src
    (cdl_dir / f"{name}.cdl").write_text(swapped)
    bad = dataclasses.replace(cells()[name], cdl_dir=cdl_dir)
    res = check_cell(bad, GDS, tmp_path / "checks")
    assert res.lvs_match is False, res.lvs


def test_lone_cell_fails_tap_rules(built, tmp_path):
    """Proof that DRC runs in full style: without taps the kit's latch-up rules fire."""
    from unro.tools import magic
    name = "unro12t_inv_x1"
    res = magic.drc(GDS / f"{name}.gds", name, tmp_path / "lone")
    ids = " ".join(res)
    assert "nwell.4" in ids and "LU.2" in ids and "LU.3" in ids, res


def test_every_lef_states_antenna_areas(built):
    """Every signal input carries ANTENNAGATEAREA (the diode's DIODE: ANTENNADIFFAREA), every output
    ANTENNADIFFAREA, and the diode is the LEF's antenna cell."""
    from unro.signoff.lefcheck import antenna
    for name, c in cells().items():
        a = antenna(LEF / f"{name}.lef", name)
        for p in c.inputs:
            key = "ANTENNADIFFAREA" if c.kind == "diode" else "ANTENNAGATEAREA"
            assert a[p].get(key, 0) > 0, (name, p, a[p])
        for p in c.outputs:
            assert a[p].get("ANTENNADIFFAREA", 0) > 0, (name, p, a[p])
        if c.kind == "diode":
            assert "CLASS CORE ANTENNACELL ;" in (LEF / f"{name}.lef").read_text()
