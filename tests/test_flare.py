"""Flared variants: flares only on rail-tied sources, at least one per source where rules allow,
abutting plain cells; a flare drawn on a drain must fail the source-side check."""
from __future__ import annotations

import gdstk
import pytest

from unro import layers as Ly
from unro.library import cells
from unro.sourcecheck import check, find_flares

from conftest import NAMES

FLARED = [n for n in NAMES if cells()[n].flared]
PLAIN_WITH_DEVICES = [n for n in NAMES if cells()[n].has_devices and not cells()[n].flared]


def test_every_plain_cell_with_devices_has_a_flared_twin():
    assert PLAIN_WITH_DEVICES and {n + "_fl" for n in PLAIN_WITH_DEVICES} == set(FLARED)


@pytest.mark.parametrize("name", PLAIN_WITH_DEVICES)
def test_plain_cells_have_no_flare(built, test_build, name):
    assert find_flares(test_build / "gds" / f"{name}.gds", name) == []


@pytest.mark.parametrize("name", FLARED)
def test_flares_only_on_rail_sources(checked, name):
    assert checked[name].flare_problems == []
    assert checked[name].flares >= 2      # at least one n and one p source widened


@pytest.mark.parametrize("name", FLARED)
def test_every_source_has_a_flare_where_rules_allow(built, name):
    from unro.layout import make_layout
    recs = make_layout(cells()[name]).flares
    for kind in ("n", "p"):
        drawn = [r for r in recs if r.kind == kind and r.h > 0]
        assert drawn, f"{name}: no {kind} flare drawn"
    for r in recs:
        assert r.h > 0 or r.limit != "endcap", r      # absent only when a rule left no room


def test_drain_flare_fails_source_check(built, test_build, tmp_path):
    """Planted fault: the inverter's drain widened like a source."""
    name = "unro12t_inv_x1_fl"
    lib = gdstk.read_gds(test_build / "gds" / f"{name}.gds")
    cell = next(c for c in lib.cells if c.name == name)
    found = find_flares(test_build / "gds" / f"{name}.gds", name)
    n_src = next(f for f in found if f.kind == "n" and f.box[1] < 1.0)
    # the n drain island is the one right of the gate: mirror the source flare across the gate
    gate = next(p for p in cell.polygons if (p.layer, p.datatype) == Ly.POLY and
                p.bounding_box()[0][0] > n_src.box[2] and p.bounding_box()[1][1] - p.bounding_box()[0][1] > 1.0)
    gx1 = gate.bounding_box()[1][0]
    off = gate.bounding_box()[0][0] - n_src.box[2]
    cell.add(gdstk.rectangle((gx1 + off, n_src.box[1]), (gx1 + off + 0.2, n_src.box[3]),
                             layer=Ly.DIFF.layer, datatype=Ly.DIFF.datatype))
    bad = tmp_path / f"{name}.gds"
    lib.write_gds(bad)
    assert check(test_build / "gds" / f"{name}.gds", name) == []
    problems = check(bad, name)
    assert len(problems) == 1 and "not a source" in problems[0], problems


def test_library_rows_abut_clean(built, test_build, tmp_path):
    """Every cell, plain and flared, next to every other in two rows (the second mirrored)."""
    from unro import arrays
    from unro.tools import klayout_drc, magic
    row = [n for n in NAMES if n != arrays.TAP]
    gds, top = arrays.library_row(row, test_build / "gds", tmp_path)
    assert magic.drc(gds, top, tmp_path / "magic") == {}
    assert klayout_drc.run(gds, top, tmp_path / "klayout") == {}
