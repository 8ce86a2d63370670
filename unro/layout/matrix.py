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

from unro.layout.access import access
from unro.layout.geom import Layout, box, centred
from unro.layout.place import PlaceError, contacts
from unro.layout.route import DX, DY, LI, M1, Grid, RouteError, Terminal, _access, _draw, _gap, close_gaps, find, route
from unro.source.cdl import Device, Subckt
from unro.tech import layers as Ly
from unro.tech.row import HEIGHT, MID, SITE_W, rules, snap, track_x
from unro.tech.vias import pin_via

RAILS = {True: "VGND", False: "VPWR"}
X0 = SITE_W + SITE_W / 2      # first contact column: columns sit on li1 tracks (0.23 + 0.46k)
X0_DENSE = SITE_W             # dense rows: contact columns between tracks, so gates sit on tracks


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


def chain(devs: list[Device], rail: str, fingers_first: bool = False, dense: bool = False) -> list[list[Col]]:
    """Chain devices into diffusion islands, each next device sharing the net at an island end.

    An island starts from the first unplaced device (in CDL order) with a rail terminal, the rail
    on the left; it grows to the right, preferring a device on the same gate (fingers), then in
    CDL order, and then to the left; only devices of the island's width join it. The next device
    is one that lets the chain go on (its far net has devices left), else (or, with ``fingers_first``, before that) one on the same gate. Between gates of different nets goes an uncontacted spacer
    column, so that their pads are two sites apart; ``dense`` leaves the spacers out (the pads
    are then staggered and nudged apart, :func:`_pads`).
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
                if nxt.gate != gate and not dense:
                    add.insert(0, Col("s", end))
                cols = cols + add if side == 1 else add[::-1] + cols
        islands.append(cols)
    return islands


def chain_sample(devs: list[Device], rail: str, rng) -> list[list[Col]]:
    """One chaining of ``devs`` into islands (no spacers) with every free choice drawn from
    ``rng``: the device an island starts from, which way it is turned, which device joins next
    (one that lets the chain go on is preferred)."""
    left = list(devs)
    islands: list[list[Col]] = []
    while left:
        starts = [x for x in left if rail in (x.source, x.drain)] or left
        d = starts[rng.randrange(len(starts))]
        left.remove(d)
        if d.drain == rail or (rail not in (d.source, d.drain) and rng.random() < 0.5):
            d = _flip(d)
        cols = [Col("c", d.source), Col("g", d.gate, d), Col("c", d.drain)]
        for side in (1, -1):
            while True:
                end = cols[-1].net if side == 1 else cols[0].net
                cand = [x for x in left if end in (x.source, x.drain) and x.w == d.w]
                if not cand:
                    break

                def far(x):
                    return x.drain if x.source == end else x.source
                onward = [x for x in cand if any(far(x) in (y.source, y.drain) for y in left if y is not x)]
                pool = onward if onward and rng.random() < 0.8 else cand
                nxt = pool[rng.randrange(len(pool))]
                left.remove(nxt)
                if nxt.source != end:
                    nxt = _flip(nxt)
                add = [Col("g", nxt.gate, nxt), Col("c", nxt.drain)]
                cols = cols + add if side == 1 else add[::-1] + cols
        islands.append(cols)
    return islands


_DENSE: dict = {}


def dense_rows(n_devs: list[Device], p_devs: list[Device], gap: int, samples: int = 400, keep: int = 4):
    key = (tuple(n_devs), tuple(p_devs), gap, samples, keep)
    if key not in _DENSE:
        _DENSE[key] = _dense_rows(n_devs, p_devs, gap, samples, keep)
    return _DENSE[key]


def _dense_rows(n_devs: list[Device], p_devs: list[Device], gap: int, samples: int, keep: int):
    """The best few pairs of (n islands, p islands) for a dense row: a deterministic sample of
    chainings of each row, the p row aligned to the n row (:func:`_align`); ranked by the row's
    length, then by the fewest gate columns whose n and p gates differ in net (each such column
    needs two poly contacts, which block the channel), then by the fewest contact columns of one
    net that are not above each other."""
    import random
    rng = random.Random(12)

    def distinct(devs, rail):
        seen, out = set(), []
        for _ in range(samples):
            isl = chain_sample(devs, rail, rng)
            key = tuple(tuple((c.kind, c.net) for c in cols) for cols in isl)
            rkey = tuple(tuple((c.kind, c.net) for c in cols[::-1]) for cols in isl[::-1])
            if key in seen or rkey in seen:
                continue
            seen.add(key)
            out.append(isl)
        return out

    def shortest(isls, cap=60):      # the fewest islands (breaks cost two sites each) first
        return sorted(isls, key=len)[:cap]

    ns = shortest(distinct(n_devs, "VGND")) if n_devs else [[]]
    ps = shortest(distinct(p_devs, "VPWR")) if p_devs else [[]]
    scored = []
    for a, n_isl in enumerate(ns):
        ng = _gate_x(n_isl, _xs(n_isl, X0_DENSE, gap)) if n_isl else {}
        for b, p_isl in enumerate(ps):
            if n_isl and p_isl:
                p_isl = _align(p_isl, ng, gap)
            ln = _xs(n_isl, X0_DENSE, gap)[-1][-1] if n_isl else X0_DENSE
            lp = _xs(p_isl, X0_DENSE, gap)[-1][-1] if p_isl else X0_DENSE
            # the shorter row may start whole sites later, under the gates it matches best
            shift_n = [k * SITE_W for k in range(round((lp - ln) / SITE_W) + 1)] if lp > ln else [0.0]
            shift_p = [k * SITE_W for k in range(round((ln - lp) / SITE_W) + 1)] if ln > lp else [0.0]
            for dn in shift_n:
                for dp in shift_p:
                    x0n, x0p = snap(X0_DENSE + dn), snap(X0_DENSE + dp)
                    nxs = _xs(n_isl, x0n, gap) if n_isl else []
                    pxs = _xs(p_isl, x0p, gap) if p_isl else []
                    scored.append((_score(n_isl, p_isl, nxs, pxs) + (a, b, dn, dp), n_isl, p_isl, x0n, x0p))
    scored.sort(key=lambda t: t[0])
    out, seen = [], set()
    for _, n, p, x0n, x0p in scored:
        key = (tuple(tuple((c.kind, c.net) for c in cols) for isl in (n, p) for cols in isl), x0n, x0p)
        if key not in seen:
            seen.add(key)
            out.append((n, p, x0n, x0p))
        if len(out) == keep:
            break
    return out


def _crossings(rows: dict) -> list[float]:
    """Dense rows: contact columns where a net must cross the channel between its n and p
    contacts (it has no contact at an island's end, where the li1 could pass beside the
    diffusion). The pads of the gates on both sides of such a column leave no room for li1 there,
    so the row is opened one site to the column's right: li1 then crosses one track to the right
    of the contact, clear of every pad. One column per net: where its n and p contacts are above
    each other, else its first p contact."""
    ends, at = set(), {True: {}, False: {}}
    for is_n, (islands, xss) in rows.items():
        for cols, xs in zip(islands, xss):
            ends |= {cols[0].net, cols[-1].net}
            for c, x in zip(cols, xs):
                if c.kind == "c":
                    at[is_n].setdefault(c.net, []).append(snap(x))
    out = []
    for net in sorted(set(at[True]) & set(at[False]) - set(RAILS.values()) - ends):
        both = sorted(set(at[True][net]) & set(at[False][net]))
        out.append((both or at[False][net])[0])
    return out


def _score(n_isl, p_isl, nxs, pxs) -> tuple:
    """Rank of a dense row (smaller is better): its length; the nets that must cross the channel
    but have no contact at an island's end; gate columns with two pads or one gate; contact
    columns whose n and p nets differ."""
    length = max([xs[-1] for xs in nxs + pxs])
    at: dict = {}
    for isl, xss, row in ((n_isl, nxs, True), (p_isl, pxs, False)):
        for cols, xs in zip(isl, xss):
            for c, x in zip(cols, xs):
                at.setdefault(snap(x), {})[row] = c
    split = sum(1 for v in at.values() if len(v) == 2 and v[True].kind == "g" and v[True].net != v[False].net)
    single = sum(1 for v in at.values() if len(v) == 1 and next(iter(v.values())).kind == "g")
    apart = sum(1 for v in at.values() if len(v) == 2 and v[True].kind == "c" and v[True].net != v[False].net
                and v[True].net not in RAILS.values())
    # nets joining an n and a p contact cross the channel; between two gates the pads leave no
    # room for that, so such a net wants a contact at an island's end
    ends, n_nets, p_nets = set(), set(), set()
    for isl, nets in ((n_isl, n_nets), (p_isl, p_nets)):
        for cols in isl:
            ends |= {cols[0].net, cols[-1].net}
            nets |= {c.net for c in cols if c.kind == "c"}
    trapped = sum(1 for net in (n_nets & p_nets) - set(RAILS.values()) if net not in ends)
    return (round(length + trapped * SITE_W, 3), split + single, apart)     # a trapped net costs a site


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


#: tried in turn until the router connects every net: (dense, chain rule, sites between islands,
#: sites added at the right end, net order, sites opened where nets cross the channel). Dense rows (no spacer columns, staggered pads) first,
#: from the narrowest; the spaced rows of the first gate-matrix placer last.
ATTEMPTS = ([(True, k, 2, 0, order, False) for k in range(3) for order in ("few", "many")]
            + [(True, k, 2, 0, order, True) for k in range(3) for order in ("few", "many")]
            + [(True, k, 2, 1, order, cross) for cross in (False, True) for k in range(2) for order in ("few", "many")]
            + [(True, k, 3, 0, order, True) for k in range(2) for order in ("few", "many")]
            + [(False, ff, gap, 0, order, False) for ff in (False, True) for gap in (2, 3, 4)
               for order in ("few", "many", 1, 2, 3, 4, 5, 6)])


#: dense rows are tried for cells of up to this many devices. Between two gates a dense row has
#: no room for li1 across the channel, so every net joining n and p contacts needs an island end
#: or an opened site; in the larger cells (rlat_x1, tdcff_x1, csdly_x1, dco_x1) no dense attempt
#: routed, and trying them all cost minutes a cell.
DENSE_MAX_DEVICES = 12


def place_matrix(name: str, sub: Subckt, inputs: list[str], outputs: list[str]) -> Layout:
    """Place and route; where the router fails, spread the islands and try again (deterministic).
    The first attempt that routes is kept; dense attempts run narrowest first."""
    err = None
    for dense, ff, gap, extra, order, cross in ATTEMPTS:     # ff: dense, which of dense_rows' candidates
        if dense and len(sub.devices) > DENSE_MAX_DEVICES:
            continue
        try:
            return _build(name, sub, inputs, outputs, gap, order, ff, dense, extra, cross)
        except RouteError as e:
            err = e
        except PlaceError as e:
            if not dense:
                raise
            err = e
    raise PlaceError(f"{sub.path}: cell {name}: {err}")


def _build(name: str, sub: Subckt, inputs: list[str], outputs: list[str], gap: int, order,
           fingers_first: bool = False, dense: bool = False, extra: int = 0, cross: bool = False) -> Layout:
    r, pl = rules(), plan()
    where = f"{sub.path}: cell {name}"
    lay = Layout(name)
    ext = r.licon / 2 + r.diff_licon_1d
    terms: list[Terminal] = []
    pads: dict[str, list] = {}
    widths = []
    rows = {}
    for d in sub.devices:
        if d.l != r.poly_w:
            raise PlaceError(f"{where}: device {d.name} l={d.l} differs from poly.1a={r.poly_w}")
    if dense:
        pick = dense_rows([d for d in sub.devices if d.is_n], [d for d in sub.devices if not d.is_n], gap)
        if fingers_first >= len(pick):
            raise RouteError(f"{where}: no dense row left to try")
        n_isl, p_isl, x0n, x0p = pick[fingers_first]
        fixed = {True: (n_isl, x0n), False: (p_isl, x0p)}
    for is_n in (True, False):
        devs = [d for d in sub.devices if d.is_n == is_n]
        if not devs:
            continue
        if dense:
            islands, x0 = fixed[is_n]
            rows[is_n] = (islands, _xs(islands, x0, gap))
            continue
        islands = chain(devs, RAILS[is_n], fingers_first, dense)
        if not is_n and True in rows:      # the p row in the order that puts gates over their n twins
            ng = _gate_x(*rows[True])
            islands = _align(islands, ng, gap)
        rows[is_n] = (islands, _xs(islands, X0_DENSE if dense else X0, gap))
        widths.append(rows[is_n][1][-1][-1])
    if dense and cross:
        for xc in sorted(_crossings(rows), reverse=True):
            for is_n, (islands, xss) in rows.items():
                rows[is_n] = (islands, [[snap(x + SITE_W) if x > xc + 1e-6 else x for x in xs] for xs in xss])
    if dense:
        widths = [xss[-1][-1] for _, xss in rows.values()]
    if dense:      # the last column's diffusion end and half the diff/tap.3 spacing, in whole sites
        width = snap((math.ceil((max(widths) + ext + r.diff_sp / 2) / SITE_W - 1e-9) + extra) * SITE_W)
    else:
        width = snap(math.ceil((max(widths) + SITE_W) / SITE_W - 1e-9) * SITE_W + SITE_W)
    gates: dict[float, dict[bool, tuple[str, float]]] = {}     # dense: x -> row -> (net, diff edge)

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
            if dense:
                for c, x in zip(cols, xs):
                    if c.kind == "g":
                        gates.setdefault(snap(x), {})[is_n] = (c.net, lo if is_n else hi)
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
            if dense:
                runs = []        # drawn for both rows at once below (_pads)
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

    dropped = []          # pads of gates on a rail joined to that rail by a straight li1 drop
    if dense:
        strips = list(terms)
        new = _pads(lay, gates, pl, where)
        for net, li in new:
            terms.append(Terminal(net, LI, li))
            pads.setdefault(net, []).append(li)
        for net, li in new:
            if net not in RAILS.values():
                continue
            drop = box(li[0], 0.0, li[2], li[1]) if net == "VGND" else box(li[0], li[3], li[2], HEIGHT)
            if all(n == net or _gap(drop, b) >= r.li_sp - 1e-9 for n, b in
                   [(t.net, t.shape) for t in strips] + new):
                lay.add(Ly.LI1, drop)
                terms.append(Terminal(net, LI, drop))
                dropped += [li, drop]

    # the router: fixed shapes are every li1 drawn so far plus the rails
    grid = Grid(name, width, m1_rows_kept=frozenset(round(y / DY) for y in (pl.n_pad, pl.p_pad)) if dense else frozenset())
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
        needs += [t for t in terms if t.net == net and t.shape in pad_shapes and t.shape not in dropped]
        needs += [Terminal(net, LI, t.shape, "rail") for t in terms
                  if t.net == net and (t.shape not in pad_shapes or t.shape in dropped)]
        y = 0.0 if net == "VGND" else HEIGHT
        needs.append(Terminal(net, LI, box(0, y - r.li_w / 2, width, y + r.li_w / 2), "rail"))
    nets = {}
    for t in needs:
        nets.setdefault(t.net, []).append(t)
    # dense rows: every input keeps room for the block router's via on one of its pads, a landing
    # of its own net there, which other nets' met1 keeps met1.2 from while routing (not drawn).
    # (The spaced rows leave room by themselves; holding it there too only made tdcff_x1 and
    # rlat_x1 one site wider.)
    held = [grid.add(M1, net, land) for net in inputs if dense and (land := _landing(pads.get(net, [])))]
    # outputs get a pin terminal reached by the router when no strip or pad is on a track
    nodes = route(lay, grid, [t for ts in nets.values() for t in ts if len(ts) > 1], order)
    grid.remove({id(e) for e in held})
    for net in inputs:
        if not pads.get(net):
            raise PlaceError(f"{where}: input {net} drives no gate")
    for net in list(inputs) + list(outputs):
        lay.pin(net, Ly.LI1, _pin(lay, grid, net, nodes.get(net, set()), terms, where))
    close_gaps(lay, grid)
    blocked = [net for net in list(inputs) + list(outputs) if not _reachable(grid, net)]
    if blocked:
        raise RouteError(f"{where}: pin(s) {' '.join(blocked)}: no via landing for the block router "
                         "(met1.2 / mcon.2 to another net)")
    lay.width = width
    return lay


def _landing(pads: list) -> tuple | None:
    """The router's via landing (unro.tech.vias, the orientation along the pad) centred on the
    first pad on an li1 track, else on the first pad; None without pads."""
    if not pads:
        return None
    on = [p for p in pads if _on_track(round((p[0] + p[2]) / 2 / DX)) and abs((p[0] + p[2]) / 2 - round((p[0] + p[2]) / 2 / DX) * DX) < 1e-6]
    p = (on or pads)[0]
    _, lands = pin_via()
    land = max(lands, key=lambda l: (l[3] - l[1]) if p[3] - p[1] >= p[2] - p[0] else (l[2] - l[0]))
    cx, cy = (p[0] + p[2]) / 2, (p[1] + p[3]) / 2
    return box(cx + land[0], cy + land[1], cx + land[2], cy + land[3])


def _reachable(grid: Grid, net: str) -> bool:
    """Whether the net's li1 offers the block router a via (unro.layout.access), every other net's
    met1 and mcon as drawn (rails included)."""
    return access([b for n, b in grid.shapes[LI] if n == net], [b for n, b in grid.mcons if n == net],
                  [b for n, b in grid.shapes[M1] if n != net], [b for n, b in grid.mcons if n != net]) > 0


def _pads(lay: Layout, gates: dict, pl: Plan, where: str) -> list[tuple[str, tuple]]:
    """Dense rows: the gate poly of every column and one poly contact per gate net and column.

    Where the n and the p gate of a column carry one net (or the column has one gate only), the
    poly takes one pad, in the n pad row (``pl.n_pad``) or the p pad row (``pl.p_pad``), whichever
    has fewer pads of other nets next to it (a gate on a rail: the row beside that rail), the
    poly crossing the channel as far as it needs; otherwise the n gate is contacted in the n pad
    row and the p gate in the p pad row. Pads one site apart in one row keep poly.2 only if nudged apart: in a
    run of such pads each is moved off its gate by half the shortfall more than its left
    neighbour (the pad still covers its gate); pads of one net next to each other share a bar.
    The NPC of a run is one rectangle (npc.2). Returns each pad's li1 (net, box)."""
    r = rules()
    hx, hy = r.licon / 2 + r.poly_licon, r.licon / 2 + r.poly_licon_1d
    hw = r.poly_w / 2
    xs = sorted(gates)
    level = {True: pl.n_pad, False: pl.p_pad}
    want: dict[bool, dict[float, str]] = {True: {}, False: {}}      # pad row (n?) -> x -> net
    poly = []                                                       # (net, box)
    free = []                     # columns whose one net may take its pad in either row
    for x in xs:
        g = gates[x]
        if True in g and False in g and g[True][0] != g[False][0]:
            poly.append((g[True][0], box(x - hw, g[True][1] - r.poly_ext, x + hw, pl.n_pad + hy)))
            want[True][x] = g[True][0]
            poly.append((g[False][0], box(x - hw, pl.p_pad - hy, x + hw, g[False][1] + r.poly_ext)))
            want[False][x] = g[False][0]
        else:
            free.append(x)
    step = SITE_W

    def near(row, x, net):
        cost = 0
        for nx in (snap(x - step), snap(x + step)):
            if nx in want[row]:
                cost += -1 if want[row][nx] == net else 1
        if net == RAILS[row]:      # a gate on a rail: its pad beside that rail's row
            cost -= 2
        return cost

    for x in free:
        g = gates[x]
        net = (g.get(True) or g.get(False))[0]
        ncost, pcost = near(True, x, net), near(False, x, net)
        row = True if ncost <= pcost else False
        want[row][x] = net
        y0 = g[True][1] - r.poly_ext if True in g else (pl.n_pad - hy if row else pl.p_pad - hy)
        y1 = g[False][1] + r.poly_ext if False in g else (pl.n_pad + hy if row else pl.p_pad + hy)
        poly.append((net, box(x - hw, y0, x + hw, y1)))
    shortfall = snap(r.poly_sp - (step - 2 * hx))        # pads one site apart: this much too close
    out = []
    for row in (True, False):
        y = level[row]
        pts = sorted(want[row].items())
        units: list[list] = []           # [net, [x...]]: same-net neighbours share a bar
        for x, net in pts:
            if units and units[-1][0] == net and abs(x - units[-1][1][-1] - step) < 1e-6:
                units[-1][1].append(x)
            else:
                units.append([net, [x]])
        runs: list[list] = []
        for u in units:
            if runs and abs(u[1][0] - runs[-1][-1][1][-1] - step) < 1e-6:
                runs[-1].append(u)
            else:
                runs.append([u])
        for run in runs:
            m = len(run)
            shifts = [snap(max(shortfall, 0.0) * (i - (m - 1) / 2)) for i in range(m)]
            if max(abs(v) for v in shifts) > hx - hw + 1e-9:
                raise RouteError(f"{where}: {m} gate pads of different nets side by side in one pad row")
            npc = []
            for (net, gx), sft in zip(run, shifts):
                px = snap(gx[0] + sft)
                bar = box(min(px - hx, gx[0] - hw), y - hy, max(px + hx, gx[-1] + hw), y + hy)
                poly.append((net, bar))
                lay.add(Ly.LICON1, centred(px, y, r.licon, r.licon))
                npc.append(centred(px, y, r.licon + 2 * r.npc_grow, r.licon + 2 * r.npc_grow))
                li = box(px - r.li_w / 2, y - r.licon / 2 - r.li_licon_1d, px + r.li_w / 2, y + r.licon / 2 + r.li_licon_1d)
                lay.add(Ly.LI1, li)
                out.append((net, li))
            lay.add(Ly.NPC, box(min(b[0] for b in npc), npc[0][1], max(b[2] for b in npc), npc[0][3]))
    from unro.layout.route import _gap
    for i, (na, a) in enumerate(poly):
        for nb, b in poly[i + 1:]:
            if na != nb and _gap(a, b) < r.poly_sp - 1e-9:
                raise RouteError(f"{where}: poly of {na} and {nb} closer than poly.2 at {a}, {b}")
    for _, b in poly:
        lay.add(Ly.POLY, b)
    return out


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
        b = grid.node_box(LI, on[0][1], on[0][2])
        # a node the route only touches (beside a pad nudged off its track) is not drawn yet: the
        # pin must lie on drawn li1 (the node is clear of other nets: the router took it)
        if not any(l == Ly.LI1 and r[0] <= b[0] + 1e-9 and r[1] <= b[1] + 1e-9 and b[2] <= r[2] + 1e-9
                   and b[3] <= r[3] + 1e-9 for l, r in lay.rects):
            lay.add(Ly.LI1, b)
            grid.add(LI, net, b)
        return b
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
