"""Pin access (unro.layout.access): the geometry OpenROAD's pin access was seen to need, on the pad
that stopped a block with DRT-0073, and the check on every committed LEF (tests/test_cells.py runs it
on the built ones through check_cell, in `make check`)."""
from __future__ import annotations

import pytest

from unro import ROOT
from unro.layout.access import access
from unro.signoff.pinaccess import check
from unro.source.library import cells

# dly_x1's EN pad of a dense layout that did not route (um): its li1, and the met1 of input A
# around it, below (a bar), right (a pad), left (a pad) and above (a pad), and the rails
PAD = [(0.595, 1.025, 0.775, 1.275), (0.595, 1.275, 0.765, 1.355), (0.605, 0.935, 0.775, 1.025)]
RAILS = [(0.0, -0.24, 1.84, 0.24), (0.0, 3.84, 1.84, 4.32)]
BELOW, RIGHT, LEFT, ABOVE = (0.16, 0.61, 1.08, 0.75), (1.005, 0.905, 1.295, 1.135), \
    (0.085, 0.905, 0.375, 1.135), (0.545, 1.585, 0.835, 1.815)


def test_boxed_in_pad_has_no_access():
    assert access(PAD, [], RAILS + [BELOW, RIGHT, LEFT, ABOVE], []) == 0


@pytest.mark.parametrize("freed", ["below", "right", "above"])
def test_one_side_freed_gives_access(freed):
    """As OpenROAD found: with any one of the three met1 shapes gone, the pad had an access point."""
    others = {"below": BELOW, "right": RIGHT, "above": ABOVE}
    kept = [b for k, b in others.items() if k != freed]
    assert access(PAD, [], RAILS + [LEFT] + kept, []) > 0


def test_met1_over_the_pad_or_a_cut_beside_it_blocks():
    assert access(PAD, [], RAILS, []) > 0
    assert access(PAD, [], RAILS + [(0.5, 0.9, 0.9, 1.4)], []) == 0
    # another net's mcon 0.10 um beside the pad: mcon.2 (0.19) leaves no cut position in it
    assert access(PAD, [], RAILS, [(0.875, 0.935, 1.045, 1.355)]) == 0


@pytest.mark.parametrize("name", list(cells()))
def test_committed_lef_pins_are_reachable(name):
    assert check(ROOT / "views" / "lef" / f"{name}.lef", name) == []
