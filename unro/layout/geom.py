"""A cell's drawn shapes before they become GDS: rectangles on kit layers, pins and labels."""
from __future__ import annotations

import datetime
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from unro.tech import layers as Ly
from unro.tech.row import snap

Box = tuple[float, float, float, float]   # x0, y0, x1, y1 in um

#: the time stamp written into every GDS we make, so that the same shapes give the same bytes
GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)


def box(x0: float, y0: float, x1: float, y1: float) -> Box:
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def centred(x: float, y: float, w: float, h: float) -> Box:
    return box(x - w / 2, y - h / 2, x + w / 2, y + h / 2)


@dataclass
class Layout:
    name: str
    width: float = 0.0
    rects: list[tuple[Ly.L, Box]] = field(default_factory=list)
    pins: dict[str, list[tuple[Ly.L, Box]]] = field(default_factory=dict)
    flares: list = field(default_factory=list)     # unro.layout.flare.FlareRecord, for the report

    def add(self, layer: Ly.L, b: Box) -> Box:
        self.rects.append((layer, b))
        return b

    def pin(self, net: str, layer: Ly.L, b: Box) -> None:
        self.pins.setdefault(net, []).append((layer, b))

    def extent(self, *wanted: Ly.L) -> float:
        """Rightmost edge over the given layers."""
        return max((b[2] for l, b in self.rects if l in wanted), default=0.0)

    def to_gds(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for l, (x0, y0, x1, y1) in self.rects:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l.layer, datatype=l.datatype))
        pin_layer = {Ly.LI1: (Ly.LI1_PIN, Ly.LI1_LABEL), Ly.MET1: (Ly.MET1_PIN, Ly.MET1_LABEL),
                     Ly.NWELL: (Ly.NWELL_PIN, Ly.NWELL_LABEL),
                     Ly.PWELL_PIN: (Ly.PWELL_PIN, Ly.PWELL_LABEL)}
        for net, shapes in self.pins.items():
            for l, (x0, y0, x1, y1) in shapes:
                pl, tl = pin_layer[l]
                cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pl.layer, datatype=pl.datatype))
                cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=tl.layer, texttype=tl.datatype))
        return cell


def write_gds(lay: Layout, path: Path | str) -> Path:
    """One cell in its own GDS library, with the fixed time stamp (same shapes, same bytes)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("unro12t", unit=1e-6, precision=1e-9)
    lib.add(lay.to_gds())
    tmp = path.with_suffix(".tmp")
    lib.write_gds(tmp, timestamp=GDS_TIMESTAMP)
    tmp.replace(path)          # a failed build never leaves a half-written GDS
    return path
