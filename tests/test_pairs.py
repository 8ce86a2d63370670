"""Every pair of cells abutted: the all-pairs array (`unro.signoff.arrays.all_pairs`).

Every ordered pair (A, B) of cells, the tap left out, plain and flared, fill and decap included,
a cell with itself too, sits side by side in all four mirrorings (A and B each mirrored in x or
not, so both sides of each cell meet both sides of the other), in rows mirrored in y that share
their rails, taps at most TAP_SPACING apart and staggered between rows; every cell also meets a
tap on either side. Magic `drc(full)` and the kit's KLayout deck must both find nothing on it, and
a copy with one neighbour 0.05 um off must fail both, at that cell only.

Pairs that cannot abut: two cells wider together than one tap-free stretch (14 um) can never
share one in a legal row. With today's widths (43 cells, 1849 ordered pairs, 336 of them
unplaceable) these are csdly_x1 (12.88 um) and tdcff_x1 (13.34 um), plain and flared, beside
anything but fill_x1 (320 pairs); rlat_x1 (9.66 um) beside rlat_x1 and dco_x1, and dco_x1
(8.28 um) beside dco_x1 (16 pairs, plain and flared, both orders). The generator writes the exact list with the widths beside the array
(`ctx_pairs.txt`); the tests check that the pairs covered and those unplaceable together make up
every ordered pair.
"""
from __future__ import annotations

import math
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor

import gdstk
import pytest

from unro import ROOT

from unro.layout.lef import size
from unro.signoff import arrays
from unro.signoff.arrays import FILL, TAP, TAP_STAGGER_MIN
from unro.tech.row import HEIGHT, TAP_SPACING
from unro.tools import klayout_drc, magic

from conftest import GDS, NAMES

CELLS = [n for n in NAMES if n != TAP]
SHIFT = 0.05          # um: the damaged copy's one neighbour, this far off its shared edge


def _lef_widths() -> dict[str, float]:
    """Widths from the committed LEF: the pure cover is tested without building anything."""
    return {n: size(n, ROOT / "views" / "lef")[0] for n in NAMES}


def _stretches(row):
    """The tap-free stretches of a row (between consecutive taps)."""
    out, cur = [], []
    for p in row[1:]:
        if p[0] == TAP:
            out.append(cur)
            cur = []
        else:
            cur.append(p)
    return out


def _check_rows(rows, width, length):
    """Taps at both row ends, every stretch non-empty and within TAP_SPACING, rows within
    `length`, adjacent rows' taps sharing x or TAP_STAGGER_MIN apart."""
    for row in rows:
        assert row[0][0] == TAP and row[-1][0] == TAP
        for seg in _stretches(row):
            assert seg, "two taps side by side"
            assert sum(width[n] for n, _ in seg) <= TAP_SPACING + 1e-6, seg
        assert sum(width[n] for n, _ in row) <= length + 1e-6 or len(_stretches(row)) == 1
    for a, b in zip(rows, rows[1:]):
        for x in arrays.tap_xs(a, width):
            for y in arrays.tap_xs(b, width):
                assert abs(x - y) < 1e-6 or abs(x - y) >= TAP_STAGGER_MIN - 1e-6, (x, y)


def test_cover_shows_every_placeable_pair_in_every_mirroring():
    width = _lef_widths()
    cells = {n: width[n] for n in CELLS}
    segments = arrays.pair_cover(cells)
    rows = arrays.pack(segments, width)
    _check_rows(rows, width, arrays.ROW_LENGTH)
    every = {(a, b) for a in CELLS for b in CELLS}
    never = arrays.unplaceable_pairs(cells)
    fit = {(a, b) for a, b in every if width[a] + width[b] <= TAP_SPACING + 1e-9}
    assert set(never) == every - fit
    assert all(w == round(width[a] + width[b], 3) > TAP_SPACING for (a, b), w in never.items())
    assert arrays.covered_pairs(rows) == fit
    assert arrays.wanted_meetings(width) <= arrays.meetings(rows)
    # each side of every cell meets a tap, mirrored and not
    assert {(n, s) for n in CELLS for s in "LR"} <= {
        side for m in arrays.meetings(rows) if (TAP, "R") in m or (TAP, "L") in m for side in m}
    # the widest cells meet only the one-site fill, and their own pairs are unplaceable
    for wide in ("unro12t_csdly_x1", "unro12t_tdcff_x1_fl"):
        assert {b for a, b in fit if a == wide} == {FILL}
    assert len(fit) + len(never) == len(CELLS) ** 2
    # the same widths, in any order, give the same stretches
    assert arrays.pair_cover(dict(reversed(cells.items()))) == segments


def test_cover_of_a_small_library():
    """Three made-up cells: a (1 site), b (13.34 um, meets only a), c (7.36 um, not beside
    itself), in rows of one stretch up to the full row length."""
    width = {"a": 0.46, "b": 13.34, "c": 7.36, TAP: 0.92, FILL: 0.46}
    cells = {n: width[n] for n in "abc"}
    assert set(arrays.unplaceable_pairs(cells)) == {("b", "b"), ("b", "c"), ("c", "b"), ("c", "c")}
    for length in (16.0, 30.0, arrays.ROW_LENGTH):
        rows = arrays.pack(arrays.pair_cover(cells), width, length)
        _check_rows(rows, width, length)
        assert arrays.covered_pairs(rows) == {("a", "a"), ("a", "b"), ("b", "a"), ("a", "c"), ("c", "a")}
        assert arrays.wanted_meetings(cells) <= arrays.meetings(rows)


def test_pack_keeps_the_stagger_with_fills():
    """Rows of one stretch whose two stretches would end 0.46 um apart: the second row gets a
    stretch of fills alone, which moves its tap clear of the first row's."""
    width = {"x": 2.3, "y": 2.76, TAP: 0.92, FILL: 0.46}
    rows = arrays.pack([[("x", False)], [("y", False)]], width, 5.0)
    _check_rows(rows, width, 5.0)
    assert [("x", False)] in [s for r in rows for s in _stretches(r)]
    assert [("y", False)] in [s for r in rows for s in _stretches(r)]
    assert any(s and all(n == FILL for n, _ in s) for r in rows for s in _stretches(r))
    # no fill to move a tap with, and a stretch whose tap clashes below every time: an error, not
    # an endless row of taps
    with pytest.raises(ValueError, match="fit no row"):
        arrays.pack([[("x", False)], [("y", False)]], {"x": 2.3, "y": 0.2, TAP: 0.92, FILL: 20.0}, 5.0)


def test_stagger_rule_rejects_taps_corner_to_corner():
    assert arrays.staggered([0.0, 14.72], [0.0, 16.1])
    assert not arrays.staggered([14.72], [15.64])          # one tap width apart: corners touch
    assert not arrays.staggered([14.72], [14.72 + 0.46])   # one site apart: the taps overlap
    assert arrays.staggered([0.0], [TAP_STAGGER_MIN]) and not arrays.staggered([0.0], [TAP_STAGGER_MIN - 0.05])


# --- the real array ------------------------------------------------------------------------------

def _placed_rows(gds, top):
    """Rows of (name, mirrored in x) read back from the array's GDS, checking on the way that
    each row's cells abut exactly (no gap, no overlap)."""
    lib = gdstk.read_gds(gds)
    cell = next(c for c in lib.cells if c.name == top)
    rows: dict[int, list] = {}
    for ref in cell.references:
        (x0, y0), (x1, y1) = ref.bounding_box()
        r = round((y0 + y1) / 2 / HEIGHT - 0.5)
        rows.setdefault(r, []).append((round(x0, 3), round(x1, 3), ref.cell.name, math.cos(ref.rotation) < 0))
    out = []
    for r in range(len(rows)):
        row = sorted(rows[r])
        assert row[0][0] == 0.0
        for a, b in zip(row, row[1:]):
            assert abs(a[1] - b[0]) < 1e-6, (r, a, b)
        out.append([(n, f) for _, _, n, f in row])
    return out


def _damaged(gds, top, out):
    """A copy of the array with the right cell of the first pair of device-carrying neighbours
    in row 0 moved SHIFT um right: a gap on its left, an overlap on its right. Returns the copy
    and the moved cell's box."""
    lib = gdstk.read_gds(gds)
    cell = next(c for c in lib.cells if c.name == top)
    row0 = sorted((r for r in cell.references if r.bounding_box()[0][1] < 0), key=lambda r: r.bounding_box()[0][0])
    victim = next(b for a, b in zip(row0, row0[1:])
                  if a.cell.name not in (TAP, FILL) and b.cell.name not in (TAP, FILL))
    victim.origin = (victim.origin[0] + SHIFT, victim.origin[1])
    lib.write_gds(out)
    (x0, y0), (x1, y1) = victim.bounding_box()
    return out, (x0, y0, x1, y1)


def _items(lyrdb):
    """(category, bounding box) of every item in a KLayout report."""
    import re
    out = []
    for item in ET.parse(lyrdb).getroot().iter("item"):
        nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?", " ".join(v.text or "" for v in item.iter("value")))]
        xs, ys = nums[0::2], nums[1::2]
        out.append((item.findtext("category").strip("'"), (min(xs), min(ys), max(xs), max(ys))))
    return out


@pytest.fixture(scope="module")
def pairs(built, tmp_path_factory):
    """The array from the freshly built cells, a second build of it, its damaged copy, and both
    decks on the array and on the copy, the four runs side by side."""
    import time
    work = tmp_path_factory.mktemp("pairs")
    gds, top, covered, never = arrays.all_pairs(CELLS, GDS, work / "a")
    again = arrays.all_pairs(list(reversed(CELLS)), GDS, work / "b")
    bad, box = _damaged(gds, top, work / "damaged.gds")

    def timed(f, *args):
        t0 = time.monotonic()
        return f(*args), round(time.monotonic() - t0, 1)

    with ThreadPoolExecutor(4) as ex:
        runs = {k: ex.submit(timed, f, g, top, work / k) for k, f, g in (
            ("magic", magic.drc, gds), ("klayout", klayout_drc.run, gds),
            ("magic_bad", magic.drc, bad), ("klayout_bad", klayout_drc.run, bad))}
        res = {k: f.result() for k, f in runs.items()}
    print("all-pairs array:", (work / "a" / f"{top}.txt").read_text().split("\n\n")[0],
          {k: s for k, (_, s) in res.items()}, sep="\n")
    return dict(gds=gds, top=top, covered=covered, never=never, again=again, box=box, work=work,
                **{k: r for k, (r, _) in res.items()})


def test_all_pairs_array_is_drc_clean(pairs):
    assert pairs["magic"] == {}
    assert pairs["klayout"] == {}


def test_all_pairs_array_holds_every_placeable_pair(pairs):
    width = arrays.widths([*NAMES, FILL], GDS)
    cells = {n: width[n] for n in CELLS}
    rows = _placed_rows(pairs["gds"], pairs["top"])
    _check_rows(rows, width, arrays.ROW_LENGTH)
    assert arrays.wanted_meetings(width) <= arrays.meetings(rows)
    assert arrays.covered_pairs(rows) == pairs["covered"]
    assert set(pairs["covered"]) | set(pairs["never"]) == {(a, b) for a in CELLS for b in CELLS}
    assert pairs["never"] == arrays.unplaceable_pairs(cells)
    listed = (pairs["gds"].parent / f"{pairs['top']}.txt").read_text()
    assert all(f"{a} {b} " in listed for a, b in pairs["never"])


def test_all_pairs_array_is_deterministic(pairs):
    gds, top, covered, never = pairs["again"]
    assert gds.read_bytes() == pairs["gds"].read_bytes()
    assert (covered, never) == (pairs["covered"], pairs["never"])


def test_one_neighbour_off_its_edge_fails_both_decks_there(pairs):
    """The array check sees the shared edges: 0.05 um between two neighbours (and 0.05 um of
    overlap on the moved cell's other side) is found by Magic and by KLayout, and KLayout's
    findings all lie at the moved cell, one of them across the gap."""
    assert any("spacing" in rule for rule in pairs["magic_bad"]), pairs["magic_bad"]
    assert pairs["klayout_bad"]
    x0, y0, x1, y1 = pairs["box"]
    items = _items(pairs["work"] / "klayout_bad" / f"klayout_{pairs['top']}.lyrdb")
    assert sum(pairs["klayout_bad"].values()) == len(items)
    for cat, (a, b, c, d) in items:
        assert x0 - 0.5 <= a and c <= x1 + 0.5 and y0 - 0.5 <= b and d <= y1 + 0.5, (cat, (a, b, c, d))
    assert any(abs(a - (x0 - SHIFT)) < 1e-6 and abs(c - x0) < 1e-6 for _, (a, _, c, _) in items)
