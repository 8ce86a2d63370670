"""Flared variants: flares only on rail-tied sources, at least one per source where rules allow,
abutting plain cells. (A flare drawn on a drain: tests/test_damage.py.)"""
from __future__ import annotations

import pytest

from unro.layout.flare import load_records
from unro.signoff.sourcecheck import find_flares
from unro.source.library import cells

from conftest import GDS, NAMES

FLARED = [n for n in NAMES if cells()[n].flared]
PLAIN_WITH_DEVICES = [n for n in NAMES if cells()[n].has_devices and not cells()[n].flared]


def test_every_plain_cell_with_devices_has_a_flared_twin():
    assert PLAIN_WITH_DEVICES and {n + "_fl" for n in PLAIN_WITH_DEVICES} == set(FLARED)


@pytest.mark.parametrize("name", PLAIN_WITH_DEVICES)
def test_plain_cells_have_no_flare(built, name):
    assert find_flares(GDS / f"{name}.gds", name) == []


@pytest.mark.parametrize("name", FLARED)
def test_flares_only_on_rail_sources(checked, name):
    assert checked[name].flare_problems == []
    assert checked[name].flares >= 2      # at least one n and one p source widened


@pytest.mark.parametrize("name", FLARED)
def test_every_source_has_a_flare_where_rules_allow(built, name):
    """On the flare records the build saved beside the GDS (the flare report and datasheets read
    them; tests/test_cells.py holds a second build's records to be the same)."""
    recs = load_records(name, GDS)
    for kind in ("n", "p"):
        drawn = [r for r in recs if r.kind == kind and r.h > 0]
        assert drawn, f"{name}: no {kind} flare drawn"
    for r in recs:
        assert r.h > 0 or r.limit != "endcap", r      # absent only when a rule left no room



def test_missing_flare_records_are_an_error_naming_the_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="unro12t_inv_x1_fl.flares.json"):
        load_records("unro12t_inv_x1_fl", tmp_path)
