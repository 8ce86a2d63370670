"""Pin access: where the block router can land a via on a li1 pin.

Why: a cell can be clean and its LEF true shape for shape, and still leave a pin the router cannot
reach. Signals route from met1 up (li1 is not a routing layer of the platform), so every pin needs
at least one place for the router's via: its mcon inside the pin's li1, its met1 landing (the
router's L1M1 and M1M2 vias' met1 together, in one of their two orientations, from the tech LEF)
at least met1.2 from every met1 of another net or of OBS, its mcon at least mcon.2 from every
other mcon (or exactly on one of the pin's own), and a way out: a met1 wire from the via, one met1
track pitch beyond its landing, in one of the four directions, as clear. (Seen in a block: OpenROAD's
pin access took no point on a pad whose via fits but whose met1 is boxed in on all four sides within
0.43 um, DRT-0073; freeing any one side gave it one. Every pin that routed in the blocks so far
has such a way out, and the boxed-in pad has none.) A li1 pad beside another net's met1 has none, and
OpenROAD's detailed router then stops with DRT-0073 in the block. The placer rejects such a layout
(unro.layout.matrix) and the sign-off checks every LEF (unro.signoff.pinaccess).
"""
from __future__ import annotations

import klayout.db as kdb

from unro.tech.row import TRACK_PITCH, rules
from unro.tech.vias import pin_via

Rect = tuple[float, float, float, float]
DBU = 0.001


def _n(v: float) -> int:
    return int(round(v / DBU))


def _region(rects) -> kdb.Region:
    r = kdb.Region()
    for b in rects:
        r.insert(kdb.Box(*(_n(v) for v in b)))
    return r.merged()


def _near(rects: list[Rect], land: Rect, gap: int) -> list[tuple[int, int, int, int]]:
    """Open boxes of the centres at which a ``land`` shape comes closer than ``gap`` (nm) to one of
    ``rects``; a gap of exactly ``gap`` is legal."""
    return [(_n(b[0]) - gap - _n(land[2]), _n(b[1]) - gap - _n(land[3]),
             _n(b[2]) + gap - _n(land[0]), _n(b[3]) + gap - _n(land[1])) for b in rects]


def _open(boxes) -> kdb.Region:
    reg = kdb.Region()
    for b in boxes:
        if b[2] - b[0] > 2 and b[3] - b[1] > 2:
            reg.insert(kdb.Box(b[0] + 1, b[1] + 1, b[2] - 1, b[3] - 1))
    return reg.merged()


def access(pin_li1: list[Rect], own_mcon: list[Rect], other_met1: list[Rect], other_mcon: list[Rect]) -> int:
    """How many via landings a pin offers (regions of legal via centres, and the pin's own mcons
    whose landing is clear); 0 when it has none. pin_li1 the pin's li1, own_mcon its own mcons,
    other_met1 every met1 that is not the pin's net (other pins, OBS, rails), other_mcon every mcon
    that is not the pin's own."""
    r = rules()
    cut, lands = pin_via()
    hx, hy = _n((cut[2] - cut[0]) / 2), _n((cut[3] - cut[1]) / 2)
    sp, m1sp = _n(r.mcon_sp), _n(r.m1_sp)
    # the cut inside the li1, and mcon.2 from every mcon; a cut exactly on one of the pin's own is
    # no second cut: those centres are counted apart
    cuts = _near(other_mcon + own_mcon, cut, sp)
    # (shrunk 1 nm less, so that a cut exactly as wide as its li1 keeps a 2 nm strip of centres)
    inside = _region(pin_li1).sized(1 - hx, 1 - hy) - _open(cuts)
    own = [((_n(b[0]) + _n(b[2])) // 2, (_n(b[1]) + _n(b[3])) // 2) for b in own_mcon]
    far = lambda x, y, boxes: not any(b[0] < x < b[2] and b[1] < y < b[3] for b in boxes)   # noqa: E731
    # and a way out on met1: a wire of met1.1 width from the centre, one met1 track pitch beyond the
    # landing, in one of the four directions (the router takes no point boxed in on every side)
    w, p = r.m1_w / 2, TRACK_PITCH
    count = 0
    for land in lands:
        wires = [(-w, -w, land[2] + p, w), (land[0] - p, -w, w, w), (-w, -w, w, land[3] + p), (-w, land[1] - p, w, w)]
        for wire in wires:
            blocked = _near(other_met1, land, m1sp) + _near(other_met1, wire, m1sp)
            count += (inside - _open(blocked)).count()
            count += sum(1 for x, y in own if far(x, y, blocked) and far(x, y, _near(other_mcon, cut, sp)))
    return count
