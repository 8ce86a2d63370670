"""The vernier pair meets its stated resolution at tt, and the slow element is slower at every corner."""
from __future__ import annotations

import pytest

from unro.char import vernier

from conftest import GDS


@pytest.fixture(scope="session")
def measured(built):
    return vernier.run(GDS)


def test_resolution_at_tt_as_stated(measured):
    d = measured["tt_025C_1v80"]["diff"]
    assert abs(d / vernier.TARGET - 1) <= vernier.TARGET_TOL, f"slow - fast = {d * 1e12:.1f} ps"


def test_slow_is_slower_at_every_corner(measured):
    for corner, r in measured.items():
        assert r["diff"] > 0, corner
