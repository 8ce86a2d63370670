"""Source-side check: find every flare in a finished layout and fail unless the diffusion it widens
is a source tied to the rail of its type. Reads the GDS only, so it also judges hand edits.

A flare is any part of a source/drain island outside the width span of the gates it touches.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from unro.layout.connect import is_source, islands_and_gates


@dataclass
class FoundFlare:
    box: tuple[float, float, float, float]   # um
    kind: str
    rail: str | None
    on_source: bool


def find_flares(gds: Path, name: str) -> list[FoundFlare]:
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {name}")
    islands, gates = islands_and_gates(layout, cell)
    out = []
    for isl in islands:
        spans = [g.box for g in gates if g.left is isl or g.right is isl]
        if not spans:
            continue
        ib = isl.poly.bbox()
        lo, hi = min(b.bottom for b in spans), max(b.top for b in spans)
        extra = kdb.Region(isl.poly) - kdb.Region(kdb.Box(ib.left, lo, ib.right, hi))
        for p in extra.each():
            b = p.bbox()
            d = layout.dbu
            out.append(FoundFlare((b.left * d, b.bottom * d, b.right * d, b.top * d), isl.kind, isl.rail,
                                  is_source(isl)))
    return out


def check(gds: Path, name: str) -> list[str]:
    """Problems found (empty when every flare widens a rail-tied source)."""
    return [f"{name}: flare at {tuple(round(v, 3) for v in f.box)} widens a {f.kind} diffusion tied to "
            f"{f.rail or 'no rail'}: not a source" for f in find_flares(gds, name) if not f.on_source]
