"""Source-side diffusion flare (Jeong et al., IEICE Electron. Express 8(21), 2011, in
../shared/references): widen the source diffusion beside the gate at both width ends.

Which side is the source is read from the layout's connectivity (unro.layout.connect): only a
diffusion island contacted to the rail of its type is flared, so never a drain and never the inner
node of a series stack. Each flare starts poly.4 from the gate edge (the paper's gate-to-bend
distance; the gate's endcap is poly over field, so poly.4 is the rule that binds) and aims to reach
as far as the gate's endcap (poly.8), the paper's "protrusion at both sides of the source area".
It is cut back wherever a rule leaves less room: diff/tap.3 to other diffusion and across the
cell edge, poly.4 to any poly, licon.14 / licon.9 + psdm.5a to poly contacts, diff/tap.9 (n) and
diff/tap.8 (p) to the nwell edge. A flare with less room than MIN_FLARE is not drawn; the
records say why.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from unro.layout.connect import is_source, islands_and_gates
from unro.layout.geom import Layout, box
from unro.tech import layers as Ly
from unro.tech.row import GRID, HEIGHT, MID, rules

DBU = 0.001
MIN_FLARE = 4 * GRID      # below four grid steps a flare is not worth a mask edge


@dataclass
class FlareRecord:
    kind: str                # 'n' / 'p'
    end: str                 # 'top' / 'bottom' (width end)
    x0: float
    x1: float
    h: float                 # drawn protrusion (0 when absent)
    target: float
    limit: str               # what bounded it ('endcap' when the full target fits)
    gates: tuple[float, ...]  # x centres of the gates this source island serves
    offset: float             # from the gate edge


def to_kdb(lay: Layout) -> tuple[kdb.Layout, kdb.Cell]:
    """Our drawn shapes as a klayout.db cell (1 nm), with the rail labels."""
    kl = kdb.Layout()
    kl.dbu = DBU
    cell = kl.create_cell(lay.name)
    n = lambda v: int(round(v / DBU))
    for l, (x0, y0, x1, y1) in lay.rects:
        cell.shapes(kl.layer(l.layer, l.datatype)).insert(kdb.Box(n(x0), n(y0), n(x1), n(y1)))
    for net, shapes in lay.pins.items():
        for l, (x0, y0, x1, y1) in shapes:
            if l == Ly.MET1:
                cell.shapes(kl.layer(*Ly.MET1)).insert(kdb.Box(n(x0), n(y0), n(x1), n(y1)))
                cell.shapes(kl.layer(*Ly.MET1_LABEL)).insert(kdb.Text(net, n((x0 + x1) / 2), n((y0 + y1) / 2)))
    return kl, cell


def _room(edge: float, up: bool, x0: float, x1: float, obstacles) -> tuple[float, str]:
    """Free distance beyond a horizontal edge at y=edge, over [x0, x1], to the nearest obstacle
    (rect, spacing, name) whose x-span comes within its spacing."""
    best, why = float("inf"), ""
    for (ox0, oy0, ox1, oy1), sp, name in obstacles:
        if ox1 <= x0 - sp or ox0 >= x1 + sp:
            continue
        d = (oy0 - edge - sp) if up else (edge - oy1 - sp)
        if (up and oy0 >= edge) or (not up and oy1 <= edge):
            if d < best:
                best, why = d, name
    return best, why


def flare(lay: Layout) -> list[FlareRecord]:
    """Add source-side flares to a finished cell in place; return one record per width end."""
    r = rules()
    kl, cell = to_kdb(lay)
    islands, gates = islands_and_gates(kl, cell)
    um = lambda v: v * DBU
    n = lambda b: kdb.Box(*(int(round(c / DBU)) for c in b))
    poly = [b for l, b in lay.rects if l == Ly.POLY]
    # a poly contact is a licon inside the poly, which may be drawn as several rectangles
    poly_reg = kdb.Region()
    for q in poly:
        poly_reg.insert(n(q))
    poly_reg.merge()
    pcs = [b for l, b in lay.rects if l == Ly.LICON1 and (kdb.Region(n(b)) - poly_reg).is_empty()]
    diffs = [b for l, b in lay.rects if l in (Ly.DIFF, Ly.TAP)]
    records = []
    added: list[tuple] = []
    for isl in islands:
        if not is_source(isl):
            continue
        ib = isl.poly.bbox()
        touching = [g for g in gates if g.left is isl or g.right is isl]
        if not touching:
            continue
        x0, x1 = um(ib.left), um(ib.right)
        gx = tuple(sorted(round(um(g.box.center().x), 3) for g in touching))
        if any(g.right is isl for g in touching):
            x0 += r.poly_diff
        if any(g.left is isl for g in touching):
            x1 -= r.poly_diff
        own = kdb.Region(isl.poly)
        others = [b for b in diffs if kdb.Region(n(b)).interacting(own).is_empty()]
        pc_sp = r.pc_diff if isl.kind == "n" else max(r.pc_diff, r.pc_pdiff)
        obstacles = ([(b, r.diff_sp, "diff/tap.3") for b in others + added] +
                     [(b, r.poly_diff, "poly.4") for b in poly] +
                     [(b, pc_sp, "licon.14" if isl.kind == "n" else "licon.9 + psdm.5a") for b in pcs])
        if isl.kind == "n":
            ylim_top, top_rule = MID - r.ndiff_nwell, "diff/tap.9"
            ylim_bot, bot_rule = r.diff_sp / 2, "diff/tap.3 (cell edge)"
        else:
            ylim_top, top_rule = min(HEIGHT - r.nwell_pdiff, HEIGHT - r.diff_sp / 2), "diff/tap.8"
            ylim_bot, bot_rule = MID + r.nwell_pdiff, "diff/tap.8"
        for end, edge, up in (("bottom", um(ib.bottom), False), ("top", um(ib.top), True)):
            room, why = _room(edge, up, x0, x1, obstacles)
            lim = (ylim_top - edge) if up else (edge - ylim_bot)
            if lim < room:
                room, why = lim, top_rule if up else bot_rule
            h = round(min(r.poly_ext, room) / GRID) * GRID
            h = round(h, 4)
            limit = "endcap" if r.poly_ext <= room else why
            if h < MIN_FLARE:
                records.append(FlareRecord(isl.kind, end, x0, x1, 0.0, r.poly_ext, limit, gx, r.poly_diff))
                continue
            b = box(x0, edge, x1, edge + h) if up else box(x0, edge - h, x1, edge)
            lay.add(Ly.DIFF, b)
            added.append(b)
            records.append(FlareRecord(isl.kind, end, x0, x1, h, r.poly_ext, limit, gx, r.poly_diff))
    return records


def save_records(name: str, records: list, gds_dir: Path) -> Path:
    """The flare records of a built cell beside its GDS (``<name>.flares.json``), so that the flare
    report and the datasheets read what the build drew instead of placing and routing the cell
    again (up to 46 s a cell: tdcff_x1_fl)."""
    import json
    from dataclasses import asdict
    path = gds_dir / f"{name}.flares.json"
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(json.dumps([asdict(r) for r in records], indent=0))
    tmp.replace(path)
    return path


def load_records(name: str, gds_dir: Path | None = None) -> tuple[FlareRecord, ...]:
    """The flare records save_records wrote for cell ``name`` (default: under build/gds); raises
    naming the file when the build has not saved them."""
    import json
    from unro import BUILD
    path = (gds_dir or BUILD / "gds") / f"{name}.flares.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no flare records of {name} (run make cells)")
    return tuple(FlareRecord(**(d | {"gates": tuple(d["gates"])})) for d in json.loads(path.read_text()))
