"""lclayout as a placer for our cells: the CDL mapped to its netlist, its raw GDS read back and
repaired for what it cannot express, then the common post-pass.

lclayout reads a SPICE netlist whose device models start with n/p and whose subcircuit ports are
the signal pins plus VPWR/VGND, so the CDL (the LVS reference, with sky130_fd_pr__nfet_01v8/
pfet_01v8 and bulks VNB/VPB) is mapped: models to NMOS/PMOS, VNB to VGND and VPB to VPWR. The
result of unro.tools.lclayout is the raw lclayout GDS (no wells beyond its own, no implants, no
taps); :func:`to_layout` turns it into a :class:`unro.layout.geom.Layout`, :func:`prepare` repairs
it and :func:`unro.layout.finish.finish` finishes it.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from unro import BUILD
from unro.layout.geom import Layout, box
from unro.source import cdl
from unro.tech import layers as Ly
from unro.tools import lclayout as tool

OUT = BUILD / "lclayout"

#: what :func:`prepare` repaired, per cell
REPAIRS: dict[str, list[str]] = {}


def netlist(sub: cdl.Subckt, out: Path) -> Path:
    """Write ``sub`` in lclayout's form: M devices NMOS/PMOS, bulks folded onto the rails."""
    fold = {"VNB": "VGND", "VPB": "VPWR"}
    ports = [p for p in sub.ports if p not in fold]
    lines = [f"* {sub.name} for lclayout, from {sub.path.name if sub.path else 'CDL'}",
             f".subckt {sub.name} {' '.join(ports)}"]
    for i, d in enumerate(sub.devices):
        model = "NMOS" if d.is_n else "PMOS"
        nets = [fold.get(n, n) for n in (d.drain, d.gate, d.source, d.bulk)]
        lines.append(f"M{i} {' '.join(nets)} {model} W={d.w:g}u L={d.l:g}u")
    lines.append(".ends")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def run(cell_cdl: Path, *, out_root: Path = OUT, tech: Path = tool.TECH, placer: str = "meta",
        timeout: float = 600, extra: list[str] | None = None) -> Path:
    """Place and route one cell with lclayout; return the raw GDS path (lclayout LVS must pass)."""
    sub = cdl.read(Path(cell_cdl))
    work = out_root / sub.name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    net = netlist(sub, work / f"{sub.name}.sp")
    wmax = {k: max([d.w for d in sub.devices if d.is_n == (k == "N")], default=0.0) for k in "NP"}
    return tool.run(sub.name, net, work, wmax=wmax, tech=tech, placer=placer, timeout=timeout, extra=extra)


#: raw lclayout GDS layers kept when converting for unro.layout.finish (it redraws wells, implants,
#: rails' li1, boundary)
_KEEP = {tuple(l): l for l in (Ly.DIFF, Ly.POLY, Ly.LICON1, Ly.LI1, Ly.MCON, Ly.MET1)}
_PINS = {tuple(Ly.LI1_LABEL): Ly.LI1}


def to_layout(gds: Path, name: str | None = None) -> Layout:
    """Read a raw lclayout GDS into a Layout: polygons split into rectangles per kept layer,
    li1 labels become li1 pins on the li1 rectangle under them. Power labels are dropped
    (finish draws the rails and their pins)."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell() if name is None else ly.cell(name)
    lay = Layout(top.name)
    dbu = ly.dbu
    li_rects = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key not in _KEEP:
            continue
        reg = kdb.Region(top.begin_shapes_rec(li))
        reg.merge()
        for poly in reg.each():
            for sub in _rects(poly):
                b = box(sub.left * dbu, sub.bottom * dbu, sub.right * dbu, sub.top * dbu)
                lay.add(_KEEP[key], b)
                if _KEEP[key] == Ly.LI1:
                    li_rects.append(b)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) not in _PINS:
            continue
        for sh in top.shapes(li).each():
            if not sh.is_text():
                continue
            t = sh.text
            if t.string in ("VPWR", "VGND", "VDD", "GND"):
                continue
            x, y = t.x * dbu, t.y * dbu
            for b in li_rects:
                if b[0] <= x <= b[2] and b[1] <= y <= b[3]:
                    lay.pin(t.string, Ly.LI1, b)
                    break
    return lay


def _rects(poly):
    """Rectangles exactly covering a Manhattan polygon (horizontal slabs)."""
    import klayout.db as kdb
    if poly.is_box():
        return [poly.bbox()]
    slabs = kdb.Region(poly).decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    return [p.bbox() for p in slabs.each()]


def prepare(lay: Layout) -> Layout:
    """Make a raw lclayout Layout ready for :func:`unro.layout.finish.finish`.

    - drops lclayout's met1 rails and the mcons on them (finish draws the row's own rails and
      mcons on the site grid; keeping both would overlap mcons);
    - adds li1 past each licon by li.5 in one direction (lclayout draws square pads only);
    - fills the same-net notch where a source's li1 meets a rail's li1 strip (li.3);
    - grows each li1 piece smaller than li.6 along its longer side (lclayout's own min-area fixer
      is off, see the tech file);
    - adds NPC around every licon on poly, grown as Magic grows it (``cif.NPC``).
    """
    import klayout.db as kdb

    from unro.tech.row import HEIGHT, RAIL_W, rules

    r = rules()
    out = Layout(lay.name, width=lay.width, pins=dict(lay.pins))
    notes = REPAIRS[lay.name] = []

    def on_rail(b):
        """Touches a rail band (lclayout's rails, their bumps and the mcons in them)."""
        return any(b[1] <= y + RAIL_W / 2 and b[3] >= y - RAIL_W / 2 for y in (0.0, HEIGHT))

    polys = [b for l, b in lay.rects if l == Ly.POLY]
    li = []  # li1 rects, merged and repaired below
    for l, b in lay.rects:
        if l in (Ly.MET1, Ly.MCON) and on_rail(b):
            continue
        if l == Ly.LI1:
            li.append(b)
            continue
        out.add(l, b)
        if l == Ly.LICON1 and any(p[0] <= b[0] and b[2] <= p[2] and p[1] <= b[1] and b[3] <= p[3]
                                  for p in polys):
            g = r.npc_grow
            out.add(Ly.NPC, box(b[0] - g, b[1] - g, b[2] + g, b[3] + g))
    db = 1000

    def kbox(b):
        return kdb.Box(*(round(v * db) for v in b))

    li_reg = kdb.Region()
    for b in li:
        li_reg.insert(kbox(b))
    li_reg.merge()
    sp = round(r.li_sp * db)
    # li.5: li1 past each licon by li_licon_1d on two opposite sides (one direction). Take the
    # direction already covered, else the one whose extension keeps li.3 to other li1 pieces.
    e = round(r.li_licon_1d * db)
    for l, b in lay.rects:
        if l != Ly.LICON1:
            continue
        c = kbox(b)
        opts = [kdb.Box(c.left, c.bottom - e, c.right, c.top + e),
                kdb.Box(c.left - e, c.bottom, c.right + e, c.top)]
        if any((kdb.Region(o) - li_reg).is_empty() for o in opts):
            continue
        own = li_reg.interacting(kdb.Region(c))
        others = li_reg - own
        best = min(opts, key=lambda o: (not (kdb.Region(o).sized(sp - 1) & others).is_empty(),
                                        opts.index(o)))
        li_reg.insert(best)
        li_reg.merge()
        notes.append(f"li.5: li1 {best} added at licon {c}")
    # Rails: li1 that reaches a rail's li1 strip (finish draws it li_w wide at y=0 and HEIGHT)
    # is widened down to it over its whole width, so no same-net notch is left (li.3).
    half = round(r.li_w / 2 * db)
    for y in (0, round(HEIGHT * db)):
        band = kdb.Region(kdb.Box(-10**6, y - half - sp, 10**7, y + half + sp))
        rail = kdb.Region(kdb.Box(-10**6, y - half - 1, 10**7, y + half + 1))
        fill = []
        for poly in list(li_reg.each()):
            pr = kdb.Region(poly)
            if (pr & rail).is_empty():
                continue
            for piece in (pr & band).each():
                bb = piece.bbox()
                lo, hi = (y, max(bb.top, y)) if y == 0 else (min(bb.bottom, y), y)
                fill.append(kdb.Box(bb.left, lo, bb.right, hi))
        for f in fill:
            li_reg.insert(f)
        li_reg.merge()
    # li.6 on merged li1 pieces (lclayout's min-area fixer is off, see the tech file)
    need = r.li_area * db * db
    for poly in li_reg.each():
        pieces = _rects(poly)
        a = poly.area()
        if a < need:
            bb = poly.bbox()
            if bb.height() >= bb.width():
                grow = -(-(need - a) // (2 * bb.width()))
                pieces.append(kdb.Box(bb.left, bb.bottom - grow, bb.right, bb.top + grow))
            else:
                grow = -(-(need - a) // (2 * bb.height()))
                pieces.append(kdb.Box(bb.left - grow, bb.bottom, bb.right + grow, bb.top))
            notes.append(f"li.6: grew li1 piece at {bb} by {int(grow)} nm each side")
        for p in pieces:
            b = p if isinstance(p, kdb.Box) else p.bbox()
            out.add(Ly.LI1, box(b.left / db, b.bottom / db, b.right / db, b.top / db))
    return out


def finished(cell_cdl: Path, **kw) -> tuple[Path, Layout]:
    """lclayout + :func:`prepare` + :func:`unro.layout.finish.finish`; writes ``<cell>_fin.gds`` beside
    the raw GDS and returns (path, layout)."""
    from unro.layout.finish import finish
    from unro.layout.cell import write_gds

    raw = run(cell_cdl, **kw)
    lay = finish(prepare(to_layout(raw)))
    return write_gds(lay, raw.with_name(f"{lay.name}_fin.gds")), lay
