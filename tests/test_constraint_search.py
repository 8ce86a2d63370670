"""unro.char.seqchar.search, the constraint bisection's two passes (coarse step, then fine), on a
stand-in for ngspice: each quantity passes from its own flip point on, and that point moves with
the time step as a coarse step moves it. Whatever the coarse pass says, the answer must be the
fine flip point's bracket; a fine flip point outside the narrowed bracket, above or below it, must
be searched again from the whole bracket. A flared twin's search starts from its plain cell's
answer (the seed) with no coarse pass, and likewise searches again where that answer is too far
off. (make lib's results against independent benches: tests/test_seq_constraints.py.)"""
from __future__ import annotations

import math

import pytest

from unro.char import seqchar
from unro.char.seqchar import COARSE_MARGIN, COARSE_TMAX, RESOLUTION, TMAX, TWIN_MARGIN, search

WHOLE = (-3.0, 3.0)


def bench(fine: dict[str, float], coarse: dict[str, float], calls: list):
    """A run(brackets, tmax, resolution, tag) that bisects as one session does: every bracket
    halved the same number of times, the passing end the upper one."""
    def run(brackets, tmax, resolution, tag):
        calls.append((tag, dict(brackets)))
        flip = fine if tmax == TMAX else coarse
        steps = max(1, math.ceil(math.log2(max(hi - lo for lo, hi in brackets.values()) / resolution)))
        out = {}
        for k, (lo, hi) in brackets.items():
            for _ in range(steps):
                x = (lo + hi) / 2
                lo, hi = (lo, x) if x >= flip[k] else (x, hi)
            out[k] = (lo, hi)
        return out
    return run


def test_search_finds_the_fine_flip_point_in_two_passes():
    fine = {"a": 0.1234, "b": -0.5678}
    coarse = {k: v + 0.004 for k, v in fine.items()}        # the coarse step moves each by 4 ps
    calls = []
    got = search({k: WHOLE for k in fine}, bench(fine, coarse, calls))
    assert [t for t, _ in calls] == ["_coarse", ""]
    for k, f in fine.items():
        lo, hi = got[k]
        assert lo < f <= hi and hi - lo <= RESOLUTION
    # the fine pass starts from the coarse bracket widened by COARSE_MARGIN, not from the whole one
    assert all(hi - lo <= 2 * COARSE_MARGIN + seqchar.COARSE_WIDTH + 1e-12 for lo, hi in calls[1][1].values())


@pytest.mark.parametrize("shift", [3 * COARSE_MARGIN, -3 * COARSE_MARGIN])
def test_a_fine_flip_point_outside_the_coarse_bracket_is_searched_again(shift):
    """One quantity's coarse flip point is off by three margins (above, then below); the other two
    are not. Only that one is bisected again, alone, from its whole bracket, and every answer is
    right."""
    fine = {"in": 0.2, "out": -0.1, "also in": 1.0}
    coarse = dict(fine) | {"out": fine["out"] + shift}
    calls = []
    got = search({k: WHOLE for k in fine}, bench(fine, coarse, calls))
    assert [t for t, _ in calls] == ["_coarse", "", "_whole"]
    assert calls[2][1] == {"out": WHOLE}
    for k, f in fine.items():
        lo, hi = got[k]
        assert lo < f <= hi and hi - lo <= RESOLUTION, k


def test_a_flip_point_beyond_the_whole_bracket_stays_at_its_end():
    """No pass in the whole bracket: the answer keeps the whole bracket's passing end (which
    unro.char.seqchar.constraints refuses) and no search is run again."""
    fine = {"never": 5.0}
    calls = []
    got = search({"never": WHOLE}, bench(fine, dict(fine), calls))
    assert got["never"][1] == WHOLE[1]
    assert [t for t, _ in calls] == ["_coarse", ""]


def test_coarse_step_is_coarser_than_the_fine_one():
    assert COARSE_TMAX > TMAX and seqchar.COARSE_WIDTH > RESOLUTION


def test_a_seeded_search_runs_no_coarse_pass():
    """A twin seeded with its plain cell's brackets (its flip points 0.8 ps off them, either way):
    one fine session from the seed's passing end +- TWIN_MARGIN, and the twin's own flip points."""
    fine = {"a": 0.1234, "b": -0.5678}
    seed = {"a": (0.1226 - RESOLUTION, 0.1226), "b": (-0.5670 - RESOLUTION, -0.5670)}
    calls = []
    got = search({k: WHOLE for k in fine}, bench(fine, {}, calls), seed)
    assert [t for t, _ in calls] == [""]
    assert calls[0][1] == {k: pytest.approx((hi - TWIN_MARGIN, hi + TWIN_MARGIN)) for k, (_, hi) in seed.items()}
    for k, f in fine.items():
        lo, hi = got[k]
        assert lo < f <= hi and hi - lo <= RESOLUTION


@pytest.mark.parametrize("shift", [2 * TWIN_MARGIN, -2 * TWIN_MARGIN])
def test_a_twin_flip_point_outside_its_seeded_bracket_is_searched_again(shift):
    """One twin's flip point lies two margins from its plain cell's (above, then below): only it
    is bisected again, alone, from its whole bracket; every answer is the twin's own."""
    fine = {"in": 0.2, "out": -0.1}
    seed = {"in": (0.2 - RESOLUTION / 2, 0.2 + RESOLUTION / 2), "out": (-0.1 + shift - RESOLUTION, -0.1 + shift)}
    calls = []
    got = search({k: WHOLE for k in fine}, bench(fine, {}, calls), seed)
    assert [t for t, _ in calls] == ["", "_whole"]
    assert calls[1][1] == {"out": WHOLE}
    for k, f in fine.items():
        lo, hi = got[k]
        assert lo < f <= hi and hi - lo <= RESOLUTION, k
