"""Row invariants read back from a finished GDS, not from the generator's intentions."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk

from unro.tech import layers as Ly
from unro.tech.row import HEIGHT, LI_X0, MID, RAIL_W, SITE_W

TOL = 1e-4
ALLOWED_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def _on(v: float, step: float, offset: float = 0.0) -> bool:
    k = (v - offset) / step
    return abs(k - round(k)) * step < TOL


def _boxes(cell: gdstk.Cell, l: Ly.L) -> list[tuple[float, float, float, float]]:
    out = []
    for p in cell.get_polygons(layer=l.layer, datatype=l.datatype):
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((x0, y0, x1, y1))
    return out


def check_gds(gds: Path, name: str, signal_pins: tuple[str, ...]) -> list[str]:
    """Return the list of broken invariants (empty when the cell is a proper unro12t row cell)."""
    lib = gdstk.read_gds(gds)
    cell = next((c for c in lib.cells if c.name == name), None)
    if cell is None:
        return [f"{gds}: no cell {name}"]
    bad = []
    bnd = _boxes(cell, Ly.PR_BOUNDARY)
    if len(bnd) != 1:
        return [f"{name}: expected one prBoundary, found {len(bnd)}"]
    x0, y0, w, h = bnd[0][0], bnd[0][1], bnd[0][2] - bnd[0][0], bnd[0][3] - bnd[0][1]
    if abs(x0) > TOL or abs(y0) > TOL:
        bad.append(f"{name}: boundary origin ({x0}, {y0}) is not (0, 0)")
    if abs(h - HEIGHT) > TOL:
        bad.append(f"{name}: height {h:.3f} != {HEIGHT}")
    if not _on(w, SITE_W) or w < SITE_W - TOL:
        bad.append(f"{name}: width {w:.3f} is not a whole number of {SITE_W} um sites")
    for y, rail in ((0.0, "VGND"), (HEIGHT, "VPWR")):
        ok = any(abs(b[0]) < TOL and abs(b[2] - w) < TOL and abs(b[1] - (y - RAIL_W / 2)) < TOL
                 and abs(b[3] - (y + RAIL_W / 2)) < TOL for b in _boxes(cell, Ly.MET1))
        if not ok:
            bad.append(f"{name}: no full-width met1 {rail} rail {RAIL_W} um wide centred at y={y}")
    nw = _boxes(cell, Ly.NWELL)
    if not nw or abs(min(b[1] for b in nw) - MID) > TOL:
        bad.append(f"{name}: nwell lower edge is not at mid-height {MID}")
    if not any(b[0] <= TOL and b[1] <= TOL and b[2] >= w - TOL and b[3] >= HEIGHT - TOL
               for b in _boxes(cell, Ly.AREAID_SC)):
        bad.append(f"{name}: areaid.standardc does not cover the cell")
    labels = {lb.text: lb.origin for lb in cell.labels if (lb.layer, lb.texttype) == Ly.LI1_LABEL}
    pins = _boxes(cell, Ly.LI1_PIN)
    for p in signal_pins:
        if p not in labels:
            bad.append(f"{name}: signal pin {p} has no li1 label")
            continue
        x, y = labels[p]
        under = [b for b in pins if b[0] - TOL <= x <= b[2] + TOL and b[1] - TOL <= y <= b[3] + TOL]
        if not under:
            bad.append(f"{name}: pin {p} label is not on an li1 pin shape")
        for b in under:
            cx = (b[0] + b[2]) / 2
            if not _on(cx, SITE_W, LI_X0):
                bad.append(f"{name}: pin {p} centred at x={cx:.3f}, not on an li1 track (0.23 + 0.46k)")
    return bad


def device_models(spice: Path) -> set[str]:
    """Device models in an extracted netlist (X or M lines)."""
    models = set()
    for line in spice.read_text().splitlines():
        if re.match(r"^[XxMm]\S*\s", line):
            toks = [t for t in line.split() if "=" not in t]
            models.add(toks[-1])
    return models
