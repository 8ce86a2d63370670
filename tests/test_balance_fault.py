"""Planted fault: an inverter whose pfet is narrowed by one finger must fail the balance check."""
from __future__ import annotations

from unro import layers as Ly
from unro.balance import BALANCE, measure
from unro.layout import make_layout, write_gds
from unro.library import cells
from unro.place import channel


def test_pfet_one_finger_short_fails_balance(tmp_path):
    lay = make_layout(cells()["unro12t_inv_x4"])
    mid = channel().yc
    pdiff = [b for l, b in lay.rects if l == Ly.DIFF and b[1] > mid]
    assert len(pdiff) == 1
    x0, y0, x1, y1 = pdiff[0]
    cut = x1 - 0.46                      # one finger pitch shorter: the last pfet finger is gone
    lay.rects = [(l, b) for l, b in lay.rects
                 if not (l == Ly.LICON1 and b[0] > cut and b[1] > mid + 0.2)]   # its contacts too
    lay.rects = [(l, (x0, y0, cut, y1) if (l, b) == (Ly.DIFF, pdiff[0]) else b) for l, b in lay.rects]
    gds = write_gds(lay, tmp_path / "unro12t_inv_x4.gds")
    good = measure(write_gds(make_layout(cells()["unro12t_inv_x4"]), tmp_path / "good" / "unro12t_inv_x4.gds"),
                   "unro12t_inv_x4", "A", "Y", tmp_path / "good")
    bad = measure(gds, "unro12t_inv_x4", "A", "Y", tmp_path / "bad")
    assert good.ok, good.ratios
    assert not bad.ok, bad.ratios
    assert max(bad.ratios) > BALANCE[1]
