"""Every registered cell as `make` built it from source: DRC clean between taps and in arrays, LVS match,
row invariants, committed LEF equal to the regenerated one. A new cell needs no new test code."""
from __future__ import annotations

import pytest

from unro import ROOT
from unro.signoff.balance import BALANCE
from unro.signoff.invariants import ALLOWED_DEVICES
from unro.source.library import cells

from conftest import DEVICE_CELLS, GDS, LEF, NAMES, committed


@pytest.mark.parametrize("name", NAMES)
def test_builds(built, name):
    assert built[name] is None, built[name]


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("ctx", ["taps", "array"])
def test_magic_drc_full_clean(checked, name, ctx):
    assert checked[name].magic[ctx] == {}


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("ctx", ["taps", "array"])
def test_klayout_deck_clean(checked, name, ctx):
    assert checked[name].klayout[ctx] == {}


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_lvs_matches_cdl(checked, name):
    r = checked[name]
    assert r.lvs_match is True and r.lvs == "Circuits match uniquely.", r.lvs


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_only_allowed_devices(checked, name):
    assert checked[name].devices and set(checked[name].devices) <= ALLOWED_DEVICES


@pytest.mark.parametrize("name", NAMES)
def test_invariants(checked, name):
    assert checked[name].invariants == []


@pytest.mark.parametrize("name", NAMES)
def test_lef_pins_on_drawn_shapes(checked, name):
    """Every PORT rectangle of the regenerated LEF lies on the li1 (met1 for rails) that the GDS
    labels with that pin."""
    assert checked[name].lef == []


@pytest.mark.parametrize("name", NAMES)
def test_committed_lef_equals_regenerated(built, name):
    fresh = (LEF / f"{name}.lef").read_bytes()
    path = ROOT / "views" / "lef" / f"{name}.lef"
    assert committed(path) == fresh, f"{path} at HEAD differs from the regenerated LEF: run make and commit"


def test_lef_deterministic(built, tmp_path):
    """Building again (every cell, side by side as `make cells` does) gives byte-identical LEF, GDS
    and flare records, whichever placer built the cell (lclayout's own runs are compared uncached
    in tests/test_lclayout.py)."""
    from unro.__main__ import build_all
    again = build_all([cells()[n] for n in NAMES], tmp_path / "gds", tmp_path / "mag", tmp_path / "lef",
                      tmp_path / "work", echo=lambda m: None)
    assert {n: e for n, (_, e) in again.items() if e} == {}
    for name in NAMES:
        assert (tmp_path / "lef" / f"{name}.lef").read_bytes() == (LEF / f"{name}.lef").read_bytes(), name
        assert (tmp_path / "gds" / f"{name}.gds").read_bytes() == (GDS / f"{name}.gds").read_bytes(), name
        flares = f"{name}.flares.json"
        assert (tmp_path / "gds" / flares).read_bytes() == (GDS / flares).read_bytes(), name


INVERTING = [n for n, c in cells().items() if c.kind == "logic" and (c.function or "").startswith("!")]


@pytest.mark.parametrize("name", INVERTING)
def test_inverting_stage_balanced(checked, name):
    """tpLH/tpHL within BALANCE at every load, on the extracted netlist, tt."""
    b = checked[name].balance
    ratios = [a / h for a, h in zip(b["tplh"], b["tphl"])]
    assert len(ratios) == 5
    assert all(BALANCE[0] <= r <= BALANCE[1] for r in ratios), ratios


@pytest.mark.parametrize("name", NAMES)
def test_no_cell_equals_a_kit_cell(checked, name):
    r = checked[name]
    assert r.kit_equal == []
    assert sum(r.kit_twin_xor.values()) > 0, "no XOR against the same-function kit cell was measured"
