"""LEF against layout: every PORT rectangle of a signal pin lies on the li1 that the GDS labels with
that pin's name, and every rail rectangle on the met1 labelled with the rail's name.

Why: the LEF is all the router sees. A PORT moved off its drawn shape (by hand, or by a writer bug)
still reads as a valid LEF, and the block would route a wire to li1 that is not there, or to
another net's li1; neither DRC nor LVS of the cell can see it.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from unro import layers as Ly

#: LEF layer -> (drawing layer, label layer) in the GDS
LAYERS = {"li1": (Ly.LI1, Ly.LI1_LABEL), "met1": (Ly.MET1, Ly.MET1_LABEL)}


def ports(lef: Path, cell: str) -> dict[str, list[tuple[str, tuple[float, float, float, float]]]]:
    """pin -> [(LEF layer, rect um)] of MACRO ``cell``."""
    text = Path(lef).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise ValueError(f"{lef}: no MACRO {cell}")
    out: dict[str, list] = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", m.group(1), re.M | re.S):
        layer = None
        for ln in pm.group(2).splitlines():
            if lm := re.match(r"\s*LAYER (\S+) ;", ln):
                layer = lm.group(1)
            elif rm := re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", ln):
                out.setdefault(pm.group(1), []).append((layer, tuple(float(x) for x in rm.groups())))
    return out


def check(lef: Path, gds: Path, cell: str) -> list[str]:
    """Errors, each naming the file, the cell, the pin and the rectangle; [] when the LEF agrees."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    um = 1 / ly.dbu
    errors = []
    nets: dict[tuple[str, str], db.Region] = {}
    for lname, (draw, label) in LAYERS.items():
        shapes = db.Region(top.begin_shapes_rec(ly.layer(*draw))).merged()
        for s in top.shapes(ly.layer(*label)).each():
            if s.is_text():
                p = s.text.trans.disp
                hit = shapes.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                nets[(lname, s.text.string)] = nets.get((lname, s.text.string), db.Region()) + hit
    for pin, rects in ports(lef, cell).items():
        for layer, r in rects:
            if layer not in LAYERS:
                continue                      # nwell / pwell body pins: no routing shape
            net = nets.get((layer, pin))
            where = f"{lef}: cell {cell} pin {pin} {layer} RECT {' '.join(f'{v:.3f}' for v in r)}"
            if net is None or net.is_empty():
                errors.append(f"{where}: no {layer} labelled {pin} in {gds.name}")
                continue
            box = db.Region(db.Box(round(r[0] * um), round(r[1] * um), round(r[2] * um), round(r[3] * um)))
            if not (box - net).is_empty():
                errors.append(f"{where}: not on the {layer} of {pin} in {gds.name}")
    return errors
