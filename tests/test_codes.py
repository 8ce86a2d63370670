"""Delay codes after extraction: csdly_x1 over its 8 codes and dco_x1 over (CE, FE) fall strictly
at every corner; each DCO enable gives the step the cell states; a DCO stage with CE and FE
swapped fails that check; the weakest csdly code keeps its stated swing at tt and ss."""
from __future__ import annotations

import pytest

from unro.char import codes


@pytest.fixture(scope="session")
def measured(code_bench):
    return code_bench


def test_csdly_codes_monotonic_at_every_corner(measured):
    for corner, r in measured.items():
        t = codes.csdly_table(r)
        assert len(t) == 8
        assert codes.reversals(t) == [], (corner, [round(v * 1e12, 1) for v in t])


def test_dco_codes_monotonic_and_steps_as_stated(measured):
    assert codes.check(measured) == []
    for corner, r in measured.items():
        fine, coarse = codes.dco_steps(r)
        assert 0 < fine < coarse, corner


def test_swapped_enables_fail_the_check(measured):
    bad = codes.check(measured, "swp")
    assert len(bad) >= len(measured)          # at least one failure per corner
    assert all("swapped" in b for b in bad)


def test_reversal_is_caught():
    assert codes.reversals([3.0, 2.0, 2.5, 1.0]) == [1]
    assert codes.reversals([3.0, 3.0]) == [0]      # equal is not strictly faster


def test_weakest_code_swing_as_stated(measured):
    """At tt and at ss (slower devices, higher temperature: where a starved stage loses swing)."""
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        assert measured[corner]["swing"] >= codes.SWING_MIN, (corner, measured[corner]["swing"])
