"""Layout connectivity for the flare pass and its check: which diffusion islands are sources tied
to a rail, found from the shapes (diffusion, contacts, li1, mcon, met1 and the rail labels), not
from names or positions.

Works on any GDS cell through klayout.db, so the check reads a finished layout with no help from
the generator. Integer database units (1 nm).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from unro.layout.nets import labels
from unro.tech import layers as Ly


@dataclass
class Island:
    """A source/drain region: diffusion minus poly, one polygon."""
    poly: kdb.Polygon
    kind: str              # 'n' or 'p'
    rail: str | None       # 'VGND' / 'VPWR' when contacted to that rail, else None


@dataclass
class Gate:
    box: kdb.Box           # poly over diffusion
    kind: str
    left: Island | None
    right: Island | None


def region(layout: kdb.Layout, cell: kdb.Cell, l: Ly.L) -> kdb.Region:
    li = layout.find_layer(l.layer, l.datatype)
    return kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()


def _rail_met1(layout, cell) -> dict[str, kdb.Region]:
    """met1 shapes carrying a VPWR/VGND label (on the met1 pin or label layer)."""
    met1 = region(layout, cell, Ly.MET1)
    out = {"VPWR": kdb.Region(), "VGND": kdb.Region()}
    for name, p in labels(layout, cell, Ly.MET1):
        if name in out:
            out[name] += met1.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    return out


def islands_and_gates(layout: kdb.Layout, cell: kdb.Cell) -> tuple[list[Island], list[Gate]]:
    diff = region(layout, cell, Ly.DIFF)
    poly = region(layout, cell, Ly.POLY)
    nsdm, psdm = region(layout, cell, Ly.NSDM), region(layout, cell, Ly.PSDM)
    licon, li1 = region(layout, cell, Ly.LICON1), region(layout, cell, Ly.LI1)
    mcon = region(layout, cell, Ly.MCON)
    rails = _rail_met1(layout, cell)
    # li1 polygons on a rail: through an mcon onto the labelled met1
    li_rail = {net: li1.interacting(mcon.interacting(m)) for net, m in rails.items()}
    sd = (diff - poly).merged()
    islands = []
    for p in sd.each():
        r = kdb.Region(p)
        kind = "n" if not (r & nsdm).is_empty() else "p" if not (r & psdm).is_empty() else "?"
        cts = licon.interacting(r)
        rail = next((net for net, lr in li_rail.items() if not cts.interacting(lr).is_empty()), None)
        islands.append(Island(p, kind, rail))
    gates = []
    for g in (diff & poly).merged().each():
        b = g.bbox()
        left = right = None
        for isl in islands:
            ib = isl.poly.bbox()
            if ib.right == b.left and ib.top > b.bottom and ib.bottom < b.top:
                left = isl
            if ib.left == b.right and ib.top > b.bottom and ib.bottom < b.top:
                right = isl
        kind = (left or right).kind if (left or right) else "?"
        gates.append(Gate(b, kind, left, right))
    return islands, gates


def is_source(isl: Island) -> bool:
    """A source in the sense of the flare: tied to the rail of its type (n to VGND, p to VPWR)."""
    return (isl.kind, isl.rail) in (("n", "VGND"), ("p", "VPWR"))
