"""Gate-matrix placer for cells with series stacks (NAND, tri-state, starved and clocked stages).

The n devices form one row of diffusion, the p devices another, each chained so that devices
sharing a net share a contact column (a new diffusion island where none is shared). Gates are
split between the rows: every n gate is contacted in a pad row just above the n diffusion and
every p gate in a pad row just below the p diffusion, so an n and a p gate on the same column can
carry different nets (EN/ENB) with no poly crossing the channel. Two gates of different nets are
never closer than two sites in a row, so their pads keep poly.2. The row is lower on the n side
than in the stage placer (place.py): the pad rows need the room.

Each contact column is a li1 strip; strips on VGND/VPWR run to the rail. Everything else (drains,
stack nodes, gate pads, pins) is connected by the grid router (route.py) on li1 and met1.
Vertical positions follow from the rule table and the row template only.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from unro.layout.geom import Layout, box, centred
from unro.layout.place import PlaceError, contacts
from unro.layout.route import DX, LI, Grid, RouteError, Terminal, _access, _draw, close_gaps, find, route
from unro.source.cdl import Device, Subckt
from unro.tech import layers as Ly
from unro.tech.row import HEIGHT, MID, SITE_W, rules, snap, track_x

RAILS = {True: "VGND", False: "VPWR"}
X0 = SITE_W + SITE_W / 2      # first contact column: columns sit on li1 tracks (0.23 + 0.46k)


@dataclass(frozen=True)
class Plan:
    """Vertical plan of the gate-matrix row, from the rules."""
    n_pad: float        # licon centre of the n gate pads
    p_pad: float        # licon centre of the p gate pads
    ndiff_top: float
    pdiff_bot: float
    pdiff_max: float
    n_li_top: float     # highest li1 of an n contact strip (keeps li.3 to the n pads)
    p_li_bot: float
    li_bot: float       # lowest li1 of a strip not on VGND (li.3 to the li1 rail)
    li_top: float


def plan() -> Plan:
    r = rules()
    pdiff_bot = snap(MID + r.nwell_pdiff)
    p_pad = math.floor((pdiff_bot - r.pc_pdiff - r.licon / 2) / 0.17 + 1e-9) * 0.17
    p_poly_bot = p_pad - r.licon / 2 - r.poly_licon_1d
    n_pad_max = p_poly_bot - r.poly_sp - r.poly_licon_1d - r.licon / 2
    n_pad = math.floor(n_pad_max / 0.17 + 1e-9) * 0.17
    ndiff_top = snap(min(n_pad - r.licon / 2 - r.pc_diff,
                         n_pad - r.licon / 2 - r.poly_licon_1d - r.poly_diff))
    n_li_pad_bot = n_pad - r.licon / 2 - r.li_licon_1d
    p_li_pad_top = p_pad + r.licon / 2 + r.li_licon_1d
    return Plan(n_pad=snap(n_pad), p_pad=snap(p_pad), ndiff_top=ndiff_top, pdiff_bot=pdiff_bot,
                pdiff_max=snap(HEIGHT - r.nwell_pdiff),
                n_li_top=snap(n_li_pad_bot - r.li_sp), p_li_bot=snap(p_li_pad_top + r.li_sp),
                li_bot=snap(r.li_w / 2 + r.li_sp), li_top=snap(HEIGHT - r.li_w / 2 - r.li_sp))


@dataclass
class Col:
    kind: str            # "c" contact column, "g" gate, "s" uncontacted spacer (pads two sites apart)
    net: str             # contact net or gate net
    dev: Device | None = None


def _flip(d: Device) -> Device:
    return Device(d.name, d.source, d.gate, d.drain, d.bulk, d.model, d.w, d.l, d.line)


def chain(devs: list[Device], rail: str, fingers_first: bool = False) -> list[list[Col]]:
    """Chain devices into diffusion islands, each next device sharing the net at an island end.

    An island starts from the first unplaced device (in CDL order) with a rail terminal, the rail
    on the left; it grows to the right, preferring a device on the same gate (fingers), then in
    CDL order, and then to the left; only devices of the island's width join it. The next device
    is one that lets the chain go on (its far net has devices left), else (or, with ``fingers_first``, before that) one on the same gate. Between gates of different nets goes an uncontacted spacer
    column, so that their pads are two sites apart.
    """
    left = list(devs)
    islands: list[list[Col]] = []
    while left:
        d = next((x for x in left if rail in (x.source, x.drain)), left[0])
        left.remove(d)
        if d.drain == rail:
            d = _flip(d)
        cols = [Col("c", d.source), Col("g", d.gate, d), Col("c", d.drain)]
        for side in (1, -1):
            while True:
                end, gate = (cols[-1].net, cols[-2].net) if side == 1 else (cols[0].net, cols[1].net)
                # one width per island (a diffusion is one rectangle): a device of another width
                # starts an island of its own, joined to this one by the router
                cand = [x for x in left if end in (x.source, x.drain) and x.w == d.w]
                if not cand:
                    break
                def far(x):          # the net the chain would continue on
                    return x.drain if x.source == end else x.source
                onward = [x for x in cand if any(far(x) in (y.source, y.drain) for y in left if y is not x)]
                same = [x for x in cand if x.gate == gate]
                pick = (same, onward) if fingers_first else (onward, same)
                nxt = ([x for x in same if x in onward] or pick[0] or pick[1] or cand)[0]
                left.remove(nxt)
                if nxt.source != end:
                    nxt = _flip(nxt)
                add = [Col("g", nxt.gate, nxt), Col("c", nxt.drain)]
                if nxt.gate != gate:
                    add.insert(0, Col("s", end))
                cols = cols + add if side == 1 else add[::-1] + cols
        islands.append(cols)
    return islands


def _pad_site(cols, xs, run, rail, pad_y, net, row_poly, where):
    """Where a run of gates gets its poly contact: over a neighbouring rail column or spacer (no
    li1 of its own in the channel, and on an li1 track), else over a gate; the first site whose
    poly keeps poly.2 to every other net's poly in the row."""
    from unro.layout.route import _gap
    r = rules()
    sites = []
    for i in (run[0] - 1, run[-1] + 1):
        if 0 <= i < len(cols) and (cols[i].kind == "s" or (cols[i].kind == "c" and cols[i].net == rail)):
            sites.append(xs[i])
    sites += [xs[i] for i in run]
    g0, g1 = xs[run[0]], xs[run[-1]]
    hx, hy = r.licon / 2 + r.poly_licon, r.licon / 2 + r.poly_licon_1d
    for px in sites:
        bar = box(min(px - hx, g0 - r.poly_w / 2), pad_y - hy, max(px + hx, g1 + r.poly_w / 2), pad_y + hy)
        if all(n == net or _gap(bar, b) >= r.poly_sp - 1e-9 for n, b in row_poly):
            return px, bar
    raise PlaceError(f"{where}: gate {net}: no room for its poly contact (poly.2)")


def _align(islands: list[list[Col]], ng: dict, gap: int) -> list[list[Col]]:
    """Order (and turn) the p islands so their gates sit over the n gates of the same nets: sort
    by the mean x of those n gates, then turn each island the way that matches better, then keep
    the whole row or its mirror image, whichever matches better."""
    def key(cols):
        xs = [x for c in cols if c.kind == "g" for x in ng.get(c.net, [])]
        return sum(xs) / len(xs) if xs else 1e9
    order = sorted(islands, key=key)
    for k in range(len(order)):
        turned = order[:k] + [order[k][::-1]] + order[k + 1:]
        if _mismatch(ng, _gate_x(turned, _xs(turned, X0, gap))) < _mismatch(ng, _gate_x(order, _xs(order, X0, gap))):
            order = turned
    cands = [islands, [c[::-1] for c in islands[::-1]], order]
    return min(cands, key=lambda isl: _mismatch(ng, _gate_x(isl, _xs(isl, X0, gap))))


def _mismatch(a: dict, b: dict) -> float:
    return sum(min(abs(x - y) for y in b[n]) for n in a for x in a[n] if n in b)


def _gate_x(islands, xss) -> dict:
    out: dict = {}
    for cols, xs in zip(islands, xss):
        for c, x in zip(cols, xs):
            if c.kind == "g":
                out.setdefault(c.net, []).append(x)
    return out


def _xs(islands: list[list[Col]], x0: float, gap: int = 2) -> list[list[float]]:
    """x of every column: one site a column, islands ``gap`` sites apart (two keep diff/tap.3 and
    the pad spacing; more leave room for routes)."""
    out, x = [], x0
    for cols in islands:
        xs = [x]
        for a, b in zip(cols, cols[1:]):
            xs.append(snap(xs[-1] + (SITE_W if "g" not in (a.kind, b.kind) else SITE_W / 2)))
        out.append(xs)
        x = snap(xs[-1] + gap * SITE_W)
    return out


#: tried in turn until the router connects every net: (chain rule, sites between islands, net order)
ATTEMPTS = [(ff, gap, order) for ff in (False, True) for gap in (2, 3, 4)
            for order in ("few", "many", 1, 2, 3, 4, 5, 6)]


def place_matrix(name: str, sub: Subckt, inputs: list[str], outputs: list[str]) -> Layout:
    """Place and route; where the router fails, spread the islands and try again (deterministic)."""
    err = None
    for ff, gap, order in ATTEMPTS:
        try:
            return _build(name, sub, inputs, outputs, gap, order, ff)
        except RouteError as e:
            err = e
    raise PlaceError(f"{sub.path}: cell {name}: {err}")


def _build(name: str, sub: Subckt, inputs: list[str], outputs: list[str], gap: int, order,
           fingers_first: bool = False) -> Layout:
    r, pl = rules(), plan()
    where = f"{sub.path}: cell {name}"
    lay = Layout(name)
    ext = r.licon / 2 + r.diff_licon_1d
    terms: list[Terminal] = []
    pads: dict[str, list] = {}
    widths = []
    rows = {}
    for is_n in (True, False):
        devs = [d for d in sub.devices if d.is_n == is_n]
        if not devs:
            continue
        for d in devs:
            if d.l != r.poly_w:
                raise PlaceError(f"{where}: device {d.name} l={d.l} differs from poly.1a={r.poly_w}")
        islands = chain(devs, RAILS[is_n], fingers_first)
        if not is_n and True in rows:      # the p row in the order that puts gates over their n twins
            ng = _gate_x(*rows[True])
            islands = _align(islands, ng, gap)
        rows[is_n] = (islands, _xs(islands, X0, gap))
        widths.append(rows[is_n][1][-1][-1])
    width = snap(math.ceil((max(widths) + SITE_W) / SITE_W - 1e-9) * SITE_W + SITE_W)

    for is_n, (islands, xss) in rows.items():
        rail = RAILS[is_n]
        row_poly: list = []
        pad_y = pl.n_pad if is_n else pl.p_pad
        for cols, xs in zip(islands, xss):
            ws = {c.dev.w for c in cols if c.dev}
            w = max(ws)
            if is_n:
                lo, hi = snap(pl.ndiff_top - w), pl.ndiff_top
                if lo < r.diff_sp / 2:
                    raise PlaceError(f"{where}: nfet w={w} too wide for the gate-matrix row "
                                     f"(max {pl.ndiff_top - r.diff_sp / 2:.3f}, diff/tap.3)")
            else:
                lo, hi = pl.pdiff_bot, snap(pl.pdiff_bot + w)
                if hi > pl.pdiff_max:
                    raise PlaceError(f"{where}: pfet w={w} leaves the nwell (diff/tap.8)")
            if len(ws) > 1:
                raise PlaceError(f"{where}: devices of one diffusion island differ in width {sorted(ws)}; "
                                 "give series and finger devices one width per row")
            lay.add(Ly.DIFF, box(xs[0] - ext, lo, xs[-1] + ext, hi))
            # gates and their pads; a run of gates on one net shares one pad and a poly bar
            runs, k = [], 0
            while k < len(cols):
                if cols[k].kind != "g":
                    k += 1
                    continue
                run = [k]
                while (run[-1] + 2 < len(cols) and cols[run[-1] + 1].kind == "c"
                       and cols[run[-1] + 2].kind == "g" and cols[run[-1] + 2].net == cols[k].net):
                    run.append(run[-1] + 2)
                runs.append(run)
                k = run[-1] + 1
            y0 = lo - r.poly_ext if is_n else pad_y - r.licon / 2 - r.poly_licon_1d
            y1 = pad_y + r.licon / 2 + r.poly_licon_1d if is_n else hi + r.poly_ext
            for run in runs:
                for i in run:
                    g = lay.add(Ly.POLY, box(xs[i] - r.poly_w / 2, y0, xs[i] + r.poly_w / 2, y1))
                    row_poly.append((cols[i].net, g))
            for run in runs:
                net = cols[run[0]].net
                px, bar = _pad_site(cols, xs, run, rail, pad_y, net, row_poly, where)
                row_poly.append((net, bar))
                lay.add(Ly.POLY, bar)
                lay.add(Ly.LICON1, centred(px, pad_y, r.licon, r.licon))
                lay.add(Ly.NPC, centred(px, pad_y, r.licon + 2 * r.npc_grow, r.licon + 2 * r.npc_grow))
                li = box(px - r.li_w / 2, pad_y - r.licon / 2 - r.li_licon_1d,
                         px + r.li_w / 2, pad_y + r.licon / 2 + r.li_licon_1d)
                lay.add(Ly.LI1, li)
                terms.append(Terminal(net, LI, li))
                pads.setdefault(net, []).append(li)
            # contact columns
            for c, x in zip(cols, xs):
                if c.kind != "c":
                    continue
                on_rail = c.net == rail
                if is_n:
                    ys = contacts(lo + r.diff_licon, min(hi - r.diff_licon, pl.n_li_top - r.li_licon_1d)
                                  ) if on_rail else contacts(max(lo + r.diff_licon, pl.li_bot + r.li_licon_1d),
                                                             min(hi - r.diff_licon, pl.n_li_top - r.li_licon_1d))
                else:
                    ys = contacts(max(lo + r.diff_licon, pl.p_li_bot + r.li_licon_1d), hi - r.diff_licon
                                  ) if on_rail else contacts(max(lo + r.diff_licon, pl.p_li_bot + r.li_licon_1d),
                                                             min(hi - r.diff_licon, pl.li_top - r.li_licon_1d))
                if not ys:
                    raise PlaceError(f"{where}: no room for a diffusion contact at x={x} "
                                     "(licon.1, licon.5a, li.3): widen the device")
                for y in ys:
                    lay.add(Ly.LICON1, centred(x, y, r.licon, r.licon))
                y0, y1 = ys[0] - r.licon / 2 - r.li_licon_1d, ys[-1] + r.licon / 2 + r.li_licon_1d
                if on_rail:
                    y0, y1 = (0.0, y1) if is_n else (y0, HEIGHT)
                strip = lay.add(Ly.LI1, box(x - r.li_w / 2, y0, x + r.li_w / 2, y1))
                terms.append(Terminal(c.net, LI, strip))

    # the router: fixed shapes are every li1 drawn so far plus the rails
    grid = Grid(name, width)
    for t in terms:
        grid.add(LI, t.net, t.shape)
    for y, net in ((0.0, "VGND"), (HEIGHT, "VPWR")):
        grid.add(LI, net, box(0, y - r.li_w / 2, width, y + r.li_w / 2))
        grid.add(1, net, box(0, y - 0.24, width, y + 0.24))
        for k in range(round(width / SITE_W)):
            grid.mcons.append((net, centred(track_x(k), y, r.mcon, r.mcon)))
    needs = [t for t in terms if t.net not in RAILS.values()]
    pad_shapes = [p for ps in pads.values() for p in ps]
    for net in sorted({t.net for t in terms if t.net in RAILS.values() and t.shape in pad_shapes}):
        # a gate tied to a rail: its pads route to the nearest strip of that rail, or the rail
        needs += [t for t in terms if t.net == net and t.shape in pad_shapes]
        needs += [Terminal(net, LI, t.shape, "rail") for t in terms if t.net == net and t.shape not in pad_shapes]
        y = 0.0 if net == "VGND" else HEIGHT
        needs.append(Terminal(net, LI, box(0, y - r.li_w / 2, width, y + r.li_w / 2), "rail"))
    nets = {}
    for t in needs:
        nets.setdefault(t.net, []).append(t)
    # outputs get a pin terminal reached by the router when no strip or pad is on a track
    nodes = route(lay, grid, [t for ts in nets.values() for t in ts if len(ts) > 1], order)
    for net in inputs:
        if not pads.get(net):
            raise PlaceError(f"{where}: input {net} drives no gate")
    for net in list(inputs) + list(outputs):
        lay.pin(net, Ly.LI1, _pin(lay, grid, net, nodes.get(net, set()), terms, where))
    close_gaps(lay, grid)
    lay.width = width
    return lay


def _pin(lay: Layout, grid: Grid, net: str, nodes: set, terms: list[Terminal], where: str):
    """A li1 pin on an x track (0.23 + 0.46k): a pad or strip of the net there, a routed node
    there, else a stub routed to the nearest free track."""
    r = rules()
    for t in terms:
        cx = (t.shape[0] + t.shape[2]) / 2
        if t.net == net and abs(t.shape[2] - t.shape[0] - r.li_w) < 1e-6 and _on_track(round(cx / DX)) \
                and abs(cx - round(cx / DX) * DX) < 1e-6:
            return t.shape
    on = sorted((n for n in nodes if n[0] == LI and _on_track(n[1])), key=lambda n: (abs(n[2] * 0.17 - MID), n[1]))
    if on:
        return grid.node_box(LI, on[0][1], on[0][2])
    # no routed li1 node on a track: route the net on to the nearest free one
    src = {n for n in nodes if n[0] == LI} or {n for t in terms if t.net == net for n in _access(grid, net, t)}
    # a pin of two nodes (li.6 area) whose lower node the route reaches
    dst = {(LI, i, j) for i in range(grid.nx + 1) if _on_track(i)
           for j in range(grid.ny) if grid.ok(LI, net, i, j) and grid.step_ok(LI, net, (i, j), (i, j + 1))}
    path = find(grid, net, src, dst) if src and dst else None
    if path is not None:
        _, i, j = path[-1]
        _draw(lay, grid, net, path + [(LI, i, j + 1)])
        return grid.seg(LI, (i, j), (i, j + 1))
    raise RouteError(f"{where}: output {net}: no li1 track (x = 0.23 + 0.46k) can reach it")


def _on_track(i: int) -> bool:
    return round(i * DX / SITE_W - 0.5, 6).is_integer()
