"""lclayout as a placer for our cells: the CDL mapped to its netlist, its raw GDS read back and
repaired for what it cannot express, then the common post-pass.

lclayout reads a SPICE netlist whose device models start with n/p and whose subcircuit ports are
the signal pins plus VPWR/VGND, so the CDL (the LVS reference, with sky130_fd_pr__nfet_01v8/
pfet_01v8 and bulks VNB/VPB) is mapped: models to NMOS/PMOS, VNB to VGND and VPB to VPWR. The
result of unro.tools.lclayout is the raw lclayout GDS (no wells beyond its own, no implants, no
taps); :func:`to_layout` turns it into a :class:`unro.layout.geom.Layout`, :func:`prepare` repairs
it, :func:`pins_to_tracks` puts its pins on our li1 tracks and :func:`unro.layout.finish.finish`
finishes it (:func:`layout` does all of it). :func:`plan` picks lclayout's placer by counting its
search; :func:`lower_bound` says how narrow it could ever be, so the build need not run it where
it cannot win (unro.layout.cell chooses).

The netlist is written in the CDL's device order, one M line per device, named M0, M1, ... in that
order: lclayout's input is the same text in every run.
"""
from __future__ import annotations

import os
import shutil
from functools import lru_cache
from pathlib import Path

from unro import BUILD, ROOT
from unro.layout.geom import Layout, box
from unro.source import cdl
from unro.tech import layers as Ly
from unro.tools import lclayout as tool

OUT = BUILD / "lclayout"
#: finished lclayout runs by the key of their inputs (see :func:`run`)
CACHE = OUT / "cache"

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


#: the largest placement search we start (see :func:`plan`): about a minute of lclayout here
SEARCH_MAX = 10**6
#: Euler tours are counted up to this many per row (a row with more is over :data:`SEARCH_MAX`)
TOUR_LIMIT = 5000
#: lclayout's SMT placer (z3) is tried, when its own choice is over the bound, up to this many
#: devices (16: inv_x8 and decap_x8 place in about 20 s; 18 and more ran over 10 min here)
SMT_MAX_DEVICES = 16


def plan(net: Path, name: str) -> tuple[str | None, str]:
    """Which of lclayout's placers to run on its netlist ``net``, and why; None when its search is
    too large to start. Decided by counting, with lclayout's own functions, what its placers would
    enumerate, so the same netlist always gets the same answer (no time limit decides it).

    ``meta`` picks the EulerPlacer (every pair of optimal n-row and p-row Euler tours) or the
    HierarchicalPlacer (every order of the sub-cells on both rows, and every pair of internal
    placements of sub-cells that face each other). Over :data:`SEARCH_MAX` pairs, ``smt`` is run
    instead if the cell has at most :data:`SMT_MAX_DEVICES` devices.
    """
    import math

    from lccommon.net_util import load_transistor_netlist
    from lclayout.data_types import ChannelType
    from lclayout.place import euler_placer, eulertours, meta_placer, partition

    ts, _ = load_transistor_netlist(str(net), name)
    rows = [[t for t in ts if t.channel_type == k] for k in (ChannelType.NMOS, ChannelType.PMOS)]
    graphs = [euler_placer._transistors2graph(r) for r in rows]

    def tours(g) -> int:
        return sum(len(eulertours.find_all_euler_tours(e, limit=TOUR_LIMIT))
                   for e in eulertours.construct_even_degree_graphs(g))

    engine = type(meta_placer.MetaTransistorPlacer().get_placer(ts)).__name__
    if engine == "EulerPlacer":
        tn, tp = (tours(g) for g in graphs)
        size = TOUR_LIMIT ** 2 if TOUR_LIMIT in (tn, tp) else tn * tp
        what = f"meta picks EulerPlacer: {tn}{'+' * (tn == TOUR_LIMIT)} x {tp}{'+' * (tp == TOUR_LIMIT)} row tours"
    else:
        parts = [partition.partition(g) for g in graphs]
        inner = max(tours(g) for ps in parts for g in ps)
        size = math.factorial(len(parts[0])) * math.factorial(len(parts[1])) * inner * inner
        what = (f"meta picks HierarchicalPlacer: {len(parts[0])}! x {len(parts[1])}! sub-cell orders x "
                f"{inner}{'+' * (inner == TOUR_LIMIT)}^2 inner tours")
    if size <= SEARCH_MAX:
        return "meta", what
    what = f"{what} > {SEARCH_MAX:.0e}"
    if len(ts) > SMT_MAX_DEVICES:
        return None, f"{what}, and {len(ts)} devices > {SMT_MAX_DEVICES} for smt"
    # smt lets an n and a p gate share a column only on the same net, and tries widths from
    # max(n, p) up, proving each narrower one impossible first (minutes each): it is started only
    # where the gate nets pair up so that its first width can hold a placement
    from collections import Counter
    gn, gp = (Counter(t.gate_net for t in r) for r in rows)
    cols = len(rows[0]) + len(rows[1]) - sum((gn & gp).values())
    if cols > max(len(rows[0]), len(rows[1])):
        return None, f"{what}; smt would need {cols} columns (gates facing only the same net), not started"
    return "smt", f"{what}; smt instead ({len(ts)} devices)"


def lower_bound(sub: cdl.Subckt, tech: Path = tool.TECH) -> float:
    """No lclayout layout of ``sub`` is narrower than this (um): it puts one device per column
    and row, the first gate one pitch from the left edge, so the last of max(n, p) gates is
    centred at max(n, p) gate pitches; its poly is half a gate length wider, and finish keeps half
    a poly.2 to the cell edge. In whole sites."""
    import math

    from unro.tech.row import SITE_W, rules, snap

    r = rules()
    cols = max(sum(d.is_n for d in sub.devices), sum(not d.is_n for d in sub.devices))
    need = cols * gate_pitch(tech) + r.poly_w / 2 + r.poly_sp / 2
    return snap(math.ceil(need / SITE_W - 1e-9) * SITE_W)


@lru_cache(maxsize=None)
def gate_pitch(tech: Path = tool.TECH) -> float:
    """lclayout's gate pitch (its unit cell width) from our tech file, um."""
    from lclayout import tech_util
    os.environ.setdefault("UNRO_ROOT", str(ROOT))
    return tech_util.load_tech_file(str(tech)).unit_cell_width / 1000


def run(cell_cdl: Path, *, out_root: Path = OUT, work_name: str | None = None, tech: Path = tool.TECH,
        placer: str | None = None, extra: list[str] | None = None,
        cache: Path | None = CACHE) -> Path:
    """Place and route one cell with lclayout in ``out_root/<work_name or its name>``; return the
    raw GDS path (lclayout's LVS must pass). ``placer`` None: :func:`plan` chooses, and
    :class:`unro.tools.lclayout.LclayoutError` says why when it runs none.

    lclayout's output is a function of its inputs (unro.tools.lclayout), so a run is kept in
    ``cache`` under a key of everything it reads: the netlist text, every value of the evaluated
    tech file, the options, the versions of lclayout and klayout. A later run with the same key
    copies the kept GDS and log instead of running again. ``cache=None`` always runs."""
    sub = cdl.read(Path(cell_cdl))
    work = Path(out_root) / (work_name or sub.name)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    net = netlist(sub, work / f"{sub.name}.sp")
    why = "asked"
    if placer is None:
        placer, why = plan(net, sub.name)
        if placer is None:
            raise tool.LclayoutError(f"not run: {why}")
    (work / "plan.txt").write_text(f"--placer {placer}; {why}\n")
    wmax = {k: max([d.w for d in sub.devices if d.is_n == (k == "N")], default=0.0) for k in "NP"}
    gds, log = work / f"{sub.name}.gds", work / "lclayout.log"
    kept = None
    if cache is not None:
        kept = Path(cache) / _key(net.read_text(), tech, wmax, placer, extra)
        if (kept / gds.name).exists():
            shutil.copyfile(kept / log.name, log)
            shutil.copyfile(kept / gds.name, gds)
            return gds
    tool.run(sub.name, net, work, wmax=wmax, tech=tech, placer=placer, extra=extra)
    if kept is not None:             # written aside, then renamed: a reader sees all of it or none
        tmp = kept.with_name(f"{kept.name}.{os.getpid()}")
        shutil.rmtree(tmp, ignore_errors=True)
        tmp.mkdir(parents=True)
        shutil.copyfile(log, tmp / log.name)
        shutil.copyfile(gds, tmp / gds.name)
        try:
            tmp.rename(kept)
        except OSError:              # another process kept the same run first
            shutil.rmtree(tmp, ignore_errors=True)
    return gds


def _key(net_text: str, tech: Path, wmax: dict[str, float], placer: str, extra: list[str] | None) -> str:
    """Everything a lclayout run reads, hashed: see :func:`run`."""
    import hashlib
    from importlib.metadata import version

    from lclayout import tech_util

    env = {"UNRO_ROOT": str(ROOT), "UNRO_LCL_WMAX_N": f"{wmax['N']:g}", "UNRO_LCL_WMAX_P": f"{wmax['P']:g}"}
    old = {k: os.environ.get(k) for k in env}
    os.environ.update(env)
    try:
        mod = tech_util.load_tech_file(str(tech))
    finally:
        for k, v in old.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
    values = [(k, repr(v)) for k, v in sorted(vars(mod).items())
              if not k.startswith("_") and isinstance(v, (int, float, str, list, tuple, dict)) and " at 0x" not in repr(v)]
    text = repr((net_text, values, placer, tool.OPTIONS, extra or [], version("lclayout"), version("klayout"), env["UNRO_LCL_WMAX_N"], env["UNRO_LCL_WMAX_P"]))
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def layout(cell_cdl: Path, name: str | None = None, **kw) -> Layout:
    """lclayout's layout of one cell, made a row cell: :func:`run`, :func:`to_layout`,
    :func:`prepare`, :func:`pins_to_tracks`, :func:`unro.layout.finish.finish`. ``name``: the
    cell's name in the layout (a flared twin has its plain twin's schematic)."""
    from unro.layout.finish import finish

    raw = run(cell_cdl, **kw)
    lay = finish(pins_to_tracks(prepare(to_layout(raw))))
    if name:
        lay.name = name
    return lay


def digest(lay: Layout) -> str:
    """A fingerprint of a layout's shapes, pins and width (what the sign-off record refers to)."""
    import hashlib
    text = repr((lay.name, lay.width, sorted(lay.rects), sorted((n, sorted(v)) for n, v in lay.pins.items())))
    return hashlib.sha256(text.encode()).hexdigest()[:16]


#: raw lclayout GDS layers kept when converting for unro.layout.finish (it redraws wells, implants,
#: rails' li1, boundary)
_KEEP = {tuple(l): l for l in (Ly.DIFF, Ly.POLY, Ly.LICON1, Ly.LI1, Ly.MCON, Ly.MET1)}
_PINS = {tuple(Ly.LI1_LABEL): Ly.LI1}
#: layers whose texts name the net of the li1 under them (lclayout labels every routed shape)
_NETS = {tuple(Ly.LI1), tuple(Ly.LI1_LABEL)}
#: per cell, lclayout's net texts on li1: (x nm, y nm, net)
NET_LABELS: dict[str, list[tuple[int, int, str]]] = {}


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
    NET_LABELS[top.name] = sorted(
        (round(sh.text.x * dbu * 1000), round(sh.text.y * dbu * 1000), sh.text.string)
        for li in ly.layer_indexes() if (ly.get_info(li).layer, ly.get_info(li).datatype) in _NETS
        for sh in top.shapes(li).each() if sh.is_text())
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
    - fills the same-net notch where a source's li1 meets a rail's li1 strip, and any other
      notch under li.3 that the additions left;
    - refuses (ValueError) a layout whose li1 of a signal net touches where a rail's li1 strip
      will be (lclayout knows only the met1 rail and may route a signal on the rail's track);
    - grows each li1 piece smaller than li.6 along its longer side, clear of other li1 (lclayout's
      own min-area fixer is off, see the tech file);
    - adds NPC around every licon on poly, grown as Magic grows it (``cif.NPC``).
    """
    import klayout.db as kdb

    from unro.tech.row import GRID, HEIGHT, RAIL_W, rules

    r = rules()
    out = Layout(lay.name, width=lay.width, pins=dict(lay.pins))
    notes = REPAIRS[lay.name] = []

    def on_rail(b):
        """Touches a rail band (lclayout's rails, their bumps and the mcons in them)."""
        return any(b[1] <= y + RAIL_W / 2 and b[3] >= y - RAIL_W / 2 for y in (0.0, HEIGHT))

    db = 1000

    def kbox(b):
        return kdb.Box(*(round(v * db) for v in b))

    # the poly as one region: a poly contact's pad and its gate are several rectangles here
    poly_reg = kdb.Region()
    for l, b in lay.rects:
        if l == Ly.POLY:
            poly_reg.insert(kbox(b))
    poly_reg.merge()
    li = []  # li1 rects, merged and repaired below
    for l, b in lay.rects:
        if l in (Ly.MET1, Ly.MCON) and on_rail(b):
            continue
        if l == Ly.LI1:
            li.append(b)
            continue
        out.add(l, b)
        if l == Ly.LICON1 and (kdb.Region(kbox(b)) - poly_reg).is_empty():
            g = r.npc_grow
            out.add(Ly.NPC, box(b[0] - g, b[1] - g, b[2] + g, b[3] + g))

    li_reg = kdb.Region()
    for b in li:
        li_reg.insert(kbox(b))
    li_reg.merge()
    sp = round(r.li_sp * db)
    half = round(r.li_w / 2 * db)
    # the rails' li1 strips that finish will draw (lclayout's rails are met1 only)
    strips = kdb.Region()
    for y in (0, round(HEIGHT * db)):
        strips.insert(kdb.Box(-10**6, y - half, 10**7, y + half))
    # li.5: li1 past each licon by li_licon_1d on two opposite sides (one direction). Take the
    # direction already covered, else the one whose extension keeps li.3 to other li1 pieces and
    # to the rails' li1 (unless the piece is on the rail's net, touching it).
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
        if own.interacting(strips).is_empty():
            others += strips
        # only what an option adds can come near another shape: the part already drawn is legal
        best = min(opts, key=lambda o: (not ((kdb.Region(o) - own).sized(sp - 1) & others).is_empty(),
                                        opts.index(o)))
        li_reg.insert(best)
        li_reg.merge()
        notes.append(f"li.5: li1 {best} added at licon {c}")
    # Rails: li1 that reaches a rail's li1 strip (finish draws it li_w wide at y=0 and HEIGHT)
    # is widened down to it over its whole width, so no same-net notch is left (li.3).
    labels = NET_LABELS.get(lay.name, [])
    for y, rail_net in ((0, "VGND"), (round(HEIGHT * db), "VPWR")):
        band = kdb.Region(kdb.Box(-10**6, y - half - sp, 10**7, y + half + sp))
        rail = kdb.Region(kdb.Box(-10**6, y - half - 1, 10**7, y + half + 1))
        fill = []
        for poly in list(li_reg.each()):
            pr = kdb.Region(poly)
            if (pr & rail).is_empty():
                continue
            # lclayout knows only the met1 rail: its li1 of another net may run on the rail's
            # track (0 or 11), touching the li1 strip finish draws; that would short them
            other = sorted({n for x, yy, n in labels if n != rail_net and poly.inside(kdb.Point(x, yy))})
            if other:
                raise ValueError(f"{lay.name}: lclayout's li1 of {', '.join(other)} runs on the {rail_net} "
                                 f"rail's track and would touch the rail's li1")
            for piece in (pr & band).each():
                bb = piece.bbox()
                lo, hi = (y, max(bb.top, y)) if y == 0 else (min(bb.bottom, y), y)
                fill.append(kdb.Box(bb.left, lo, bb.right, hi))
        for f in fill:
            li_reg.insert(f)
        li_reg.merge()
    # li.3 within a piece: a notch narrower than li.3 that the additions above left (an li.5
    # extension beside a rail strap, say) is filled; the fill lies inside the notch's own edges
    for _ in range(3):
        fill = kdb.Region()
        for poly in li_reg.each():
            fill += kdb.Region(poly).notch_check(sp).polygons()
        if fill.is_empty():
            break
        notes.append(f"li.3: filled {fill.count()} same-net notch(es)")
        li_reg += fill
        li_reg.merge()
    # li.6 on merged li1 pieces (lclayout's min-area fixer is off, see the tech file): a small
    # piece grows along its longer side by whole grid steps, split between its two ends so that
    # it keeps li.3 to every other piece and to the rails' li1 (the most even split that does)
    need = r.li_area * db * db
    step = round(GRID * db)
    pieces_all = [(poly, _rects(poly)) for poly in li_reg.each()]
    for poly, pieces in pieces_all:
        a = poly.area()
        if a < need:
            bb = poly.bbox()
            own = kdb.Region(poly)
            others = li_reg - own
            if own.interacting(strips).is_empty():
                others += strips
            grown = _grow(bb, need - a, step, sp, others)
            if grown is None:
                raise ValueError(f"{lay.name}: li1 piece at {bb} is under li.6 and has no room to grow")
            pieces.append(grown)
            notes.append(f"li.6: li1 piece at {bb} grown to {grown}")
        for p in pieces:
            b = p if isinstance(p, kdb.Box) else p.bbox()
            out.add(Ly.LI1, box(b.left / db, b.bottom / db, b.right / db, b.top / db))
    return out


def _grow(bb, short: float, step: int, sp: int, others):
    """``bb`` (nm) lengthened to add at least ``short`` nm2, along its longer side first, by whole
    ``step``s split between both ends, keeping ``sp`` to ``others``; None when it cannot."""
    import klayout.db as kdb
    for vertical in ((True, False) if bb.height() >= bb.width() else (False, True)):
        across = bb.width() if vertical else bb.height()
        total = -(-int(short) // (across * step)) * step        # whole steps
        n = total // step
        splits = sorted(range(n + 1), key=lambda k: (abs(2 * k - n), k))
        for k in splits:
            lo, hi = k * step, total - k * step
            g = (kdb.Box(bb.left, bb.bottom - lo, bb.right, bb.top + hi) if vertical
                 else kdb.Box(bb.left - lo, bb.bottom, bb.right + hi, bb.top))
            if (kdb.Region(g).sized(sp - 1) & others).is_empty():
                return g
    return None


#: x shifts of lclayout's whole layout tried by :func:`pins_to_tracks` (um): its routing grid
#: (0.345) meets the li1 tracks (0.23 + 0.46k) in one of four residues mod 0.46, one per shift
SHIFTS = (0.0, 0.115, 0.23, 0.345)


def pins_to_tracks(lay: Layout) -> Layout:
    """Put every signal pin on an li1 track (x = 0.23 + 0.46k), as the row wants it.

    lclayout's pins sit on its own 0.345 um routing grid. The whole layout is tried at each x
    shift of :data:`SHIFTS` (right only, so the left edge keeps its margin); the narrowest result
    wins, then the one with fewer straps, then the smaller shift. At each shift, every pin goes
    through :func:`_pins_at`. Raises ValueError when no shift places every pin.
    """
    from unro.layout.finish import site_width

    best, errors = None, []
    for dx in SHIFTS:
        moved = _shifted(lay, dx)
        try:
            out, straps = _pins_at(moved)
        except ValueError as e:
            errors.append(f"shift {dx}: {e}")
            continue
        key = (site_width(out), len(straps), dx)
        if best is None or key < best[0]:
            best = (key, out, straps)
    if best is None:
        raise ValueError(f"{lay.name}: no x shift puts every pin on a track: " + "; ".join(errors))
    (_, _, dx), out, straps = best
    REPAIRS.setdefault(lay.name, []).extend([f"shifted right by {dx} um"] * (dx > 0) + straps)
    return out


def _shifted(lay: Layout, dx: float) -> Layout:
    move = lambda b: box(b[0] + dx, b[1], b[2] + dx, b[3])
    return Layout(lay.name, width=lay.width, rects=[(l, move(b)) for l, b in lay.rects],
                  pins={n: [(l, move(b)) for l, b in v] for n, v in lay.pins.items()})


def _pins_at(lay: Layout) -> tuple[Layout, list[str]]:
    """Every signal pin of ``lay`` on a track: the li1 piece (merged polygon) under its label is
    searched for a track it covers over the full li.1 width for at least li.1 of height; the pin
    shape becomes that column of it, nothing is drawn. Where the piece covers no track, a
    horizontal li1 strap li.1 high is drawn from it to the nearest track it can reach with li.3
    kept to every other li1 shape (other nets, other pieces, the rails' li1 that finish draws) and
    no new notch in its own piece; the pin is the strap's end on the track. Only tracks inside
    the cell's site width are used. Returns the layout and a note per strap; raises ValueError
    naming the pin when neither works."""
    import klayout.db as kdb

    from unro.layout.finish import site_width
    from unro.tech.row import HEIGHT, SITE_W, TRACK_PITCH, TRACKS, rules, track_x

    r = rules()
    db = 1000
    h = round(r.li_w / 2 * db)          # half of li.1
    sp = round(r.li_sp * db)            # li.3
    hh = round(HEIGHT * db)
    w = round(site_width(lay) * db)
    tracks = [round(track_x(k) * db) for k in range(round(w / (SITE_W * db)))]
    notes = []

    def kbox(b):
        return kdb.Box(*(round(v * db) for v in b))

    def um(b):
        return box(b.left / db, b.bottom / db, b.right / db, b.top / db)

    li = kdb.Region()
    for l, b in lay.rects:
        if l == Ly.LI1:
            li.insert(kbox(b))
    li.merge()
    rails = kdb.Region()
    for y in (0, hh):
        rails.insert(kdb.Box(-10 * sp, y - h, w + 10 * sp, y + h))
    out = Layout(lay.name, width=lay.width, rects=list(lay.rects))
    for net in sorted(lay.pins):
        shapes = [b for l, b in lay.pins[net] if l == Ly.LI1]
        if not shapes:
            out.pins[net] = list(lay.pins[net])
            continue
        b = kbox(shapes[0])
        cx, cy = b.center().x, b.center().y
        own = li.interacting(kdb.Region(kdb.Box(cx - 1, cy - 1, cx + 1, cy + 1)))
        if own.is_empty():
            raise ValueError(f"{lay.name}: pin {net}: no li1 under its label")
        obst = (li - own) + rails
        pin = _covered_track(own, tracks, h, hh, (cx, cy))
        if pin is None:
            ys = [round((k + 0.5) * TRACK_PITCH * db) - h for k in range(TRACKS)]
            strap, pin = _strap(own, obst, tracks, h, sp, ys, (cx, cy), net, lay.name)
            out.add(Ly.LI1, um(strap))
            li.insert(strap)
            li.merge()
            notes.append(f"pin {net}: li1 strap {strap} to the track at x={pin.center().x / db:.3f}")
        out.pin(net, Ly.LI1, um(pin))
    return out, notes


def _covered_track(own, tracks: list[int], h: int, hh: int, near: tuple[int, int]):
    """The tallest column [t-h, t+h] x [y0, y1] (y1 - y0 >= 2h) that the li1 piece ``own`` covers
    on a track t (nm); ties go to the track nearest the label, then the lower x. None if none."""
    import klayout.db as kdb
    best = None
    for t in tracks:
        window = kdb.Region(kdb.Box(t - h, -hh, t + h, 2 * hh))
        on = own & window
        if on.is_empty():
            continue
        # a connected gap projects onto one y interval: the rows of the window it leaves uncovered
        gaps = sorted((g.bbox().bottom, g.bbox().top) for g in (window - own).each())
        lo, hi = on.bbox().bottom, on.bbox().top
        spans, y = [], lo
        for g0, g1 in gaps:
            if g1 <= y or g0 >= hi:
                continue
            if g0 > y:
                spans.append((y, g0))
            y = max(y, g1)
        if y < hi:
            spans.append((y, hi))
        for y0, y1 in spans:
            if y1 - y0 < 2 * h:
                continue
            key = (-(y1 - y0), abs(t - near[0]), t, y0)
            if best is None or key < best[0]:
                best = (key, kdb.Box(t - h, y0, t + h, y1))
    return None if best is None else best[1]


def _strap(own, obst, tracks: list[int], h: int, sp: int, ys: list[int], near, net: str, cell: str):
    """The shortest clean li1 strap (li.1 high) from a rectangle of ``own`` to a track: returns
    (strap, pin box on the track). Candidates: each rectangle of the piece, at its bottom, its top
    and each track row that fits in it, to the nearest track on either side."""
    import klayout.db as kdb
    base_notches = own.notch_check(sp).count()
    best = None
    for p in sorted((b for poly in own.each() for b in _rects(poly)), key=lambda b: (b.left, b.bottom)):
        if p.height() < 2 * h:
            continue
        y0s = sorted({p.bottom, p.top - 2 * h} | {y for y in ys if p.bottom <= y and y + 2 * h <= p.top})
        left = [t for t in tracks if t + h <= p.left]
        right = [t for t in tracks if t - h >= p.right]
        for t in ([left[-1]] if left else []) + ([right[0]] if right else []):
            for y0 in y0s:
                s = kdb.Box(min(p.left, t - h), y0, max(p.right, t + h), y0 + 2 * h)
                added = kdb.Region(s) - own
                if not (added.sized(sp - 1) & obst).is_empty():
                    continue                                    # li.3 to another shape
                if (own + kdb.Region(s)).merged().notch_check(sp).count() > base_notches:
                    continue                                    # a new same-net notch
                key = (added.area(), abs(y0 + h - near[1]), t, y0)
                if best is None or key < best[0]:
                    best = (key, s, kdb.Box(t - h, y0, t + h, y0 + 2 * h))
    if best is None:
        raise ValueError(f"{cell}: pin {net}: no li1 track on its piece and no clean strap to one")
    return best[1], best[2]


def finished(cell_cdl: Path, **kw) -> tuple[Path, Layout]:
    """:func:`layout`, written as ``<cell>_fin.gds`` beside the raw GDS; returns (path, layout)."""
    from unro.layout.geom import write_gds

    lay = layout(cell_cdl, **kw)
    raw = Path(kw.get("out_root", OUT)) / (kw.get("work_name") or lay.name)
    return write_gds(lay, raw / f"{lay.name}_fin.gds"), lay
