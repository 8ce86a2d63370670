"""Grid router for a cell's internal nets on li1 and met1 (mcon between them).

Nodes sit on a 0.23 x 0.17 um grid (half the li1 x track pitch by half the y track pitch). A node
may carry a net on a layer only if the shape it would add keeps the layer's spacing (li.3,
met1.2, mcon.2) to every shape of every other net already drawn: pads, contact strips, rails and
earlier routes. So every route is clean by construction, and a net that cannot be routed is an
error naming the cell and the net, never a shape that Magic has to find.

Nets are routed one at a time (fewest terminals first, then by name, so the result never depends
on set order); each net grows a tree from its first terminal to the nearest unconnected terminal
by Dijkstra, vias costing more than wire.
"""
from __future__ import annotations

import heapq
import math
from dataclasses import dataclass, field

from unro.layout.geom import Box, Layout, box, centred
from unro.tech import layers as Ly
from unro.tech.row import HEIGHT, rules, snap

DX, DY = 0.23, 0.17
LI, M1 = 0, 1
VIA_COST, BEND_COST = 4, 1
#: cost of one grid step per layer, (across, along) its preferred direction: li1 runs vertically
#: (it is resistive and the contact strips are vertical), met1 horizontally
STEP = {0: (4, 1), 1: (1, 3)}
MAX_RIPS = 30        # rip-up-and-reroute rounds per attempt before the net is reported unroutable


class RouteError(Exception):
    """A net the router could not connect; names the cell and the net."""


def _gap(a: Box, b: Box) -> float:
    """Euclidean distance between two rectangles (0 if they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


@dataclass
class Grid:
    name: str
    width: float
    shapes: dict[int, list[tuple[str, Box]]] = field(default_factory=lambda: {LI: [], M1: []})
    mcons: list[tuple[str, Box]] = field(default_factory=list)
    #: grid rows on which met1 may not run sideways (kept for the vias onto a row of gate pads)
    m1_rows_kept: frozenset = frozenset()

    def __post_init__(self):
        r = rules()
        self.nx = int(round(self.width / DX))
        self.ny = int(round(HEIGHT / DY))
        self.li_half = r.li_w / 2
        self.m1_half = r.m1_w / 2                    # met1.1
        self.pad = (r.mcon / 2 + r.m1_mcon_1d, r.mcon / 2 + r.m1_mcon)   # met1 around an mcon (x, y)
        self.sp = {LI: r.li_sp, M1: r.m1_sp}         # li.3, met1.2
        self.mcon_sp = r.mcon_sp
        self.wmin = {LI: r.li_w, M1: r.m1_w}
        self.buckets: dict = {}
        for layer, lst in self.shapes.items():
            for net, b in list(lst):
                for key in self._keys(b, 0.0):
                    self.buckets.setdefault((layer, key), []).append((net, b))

    # geometry of a node -------------------------------------------------------------------
    def xy(self, i: int, j: int) -> tuple[float, float]:
        return snap(i * DX), snap(j * DY)

    def node_box(self, layer: int, i: int, j: int) -> Box:
        x, y = self.xy(i, j)
        h = self.li_half if layer == LI else self.m1_half
        return centred(x, y, 2 * h, 2 * h)

    def via_boxes(self, i: int, j: int) -> tuple[Box, Box]:
        x, y = self.xy(i, j)
        r = rules()
        return centred(x, y, r.mcon, r.mcon), centred(x, y, 2 * self.pad[0], 2 * self.pad[1])

    # legality ------------------------------------------------------------------------------
    def add(self, layer: int, net: str, b: Box) -> tuple[str, Box]:
        entry = (net, b)
        self.shapes[layer].append(entry)
        for key in self._keys(b, 0.0):
            self.buckets.setdefault((layer, key), []).append(entry)
        return entry

    def remove(self, entries: set[int]) -> None:
        """Drop shapes (by identity of their entries) and rebuild the buckets."""
        for layer in self.shapes:
            self.shapes[layer] = [e for e in self.shapes[layer] if id(e) not in entries]
        self.mcons = [e for e in self.mcons if id(e) not in entries]
        self.buckets = {}
        for layer, lst in self.shapes.items():
            for e in lst:
                for key in self._keys(e[1], 0.0):
                    self.buckets.setdefault((layer, key), []).append(e)

    @staticmethod
    def _keys(b: Box, grow: float):
        for kx in range(int((b[0] - grow) // 1), int((b[2] + grow) // 1) + 1):
            for ky in range(int((b[1] - grow) // 1), int((b[3] + grow) // 1) + 1):
                yield kx, ky

    def _clear(self, layer: int, net: str, b: Box) -> bool:
        """Other nets' shapes at least a spacing away; the net's own either touching, as far, or
        across a straight gap at least a wire wide (close_gaps bridges it afterwards)."""
        sp = self.sp[layer] - 1e-9
        seen = set()
        for key in self._keys(b, sp):
            for n, s in self.buckets.get((layer, key), ()):
                if id(s) in seen:
                    continue
                seen.add(id(s))
                g = _gap(b, s)
                if g >= sp:
                    continue
                if n != net:
                    return False
                if g > 1e-9:     # own shape: only a straight gap, which the closing bridges full width
                    ox = min(b[2], s[2]) - max(b[0], s[0])
                    oy = min(b[3], s[3]) - max(b[1], s[1])
                    if max(ox, oy) < self.wmin[layer] - 1e-9:
                        return False
        return True

    def inside(self, i: int, j: int) -> bool:
        """Keep every routed shape half a spacing inside the cell's left and right edges."""
        x, _ = self.xy(i, j)
        return self.pad[0] + self.sp[M1] / 2 <= x <= self.width - self.pad[0] - self.sp[M1] / 2

    def ok(self, layer: int, net: str, i: int, j: int) -> bool:
        return self.inside(i, j) and self._clear(layer, net, self.node_box(layer, i, j))

    def seg(self, layer: int, a: tuple[int, int], b: tuple[int, int]) -> Box:
        ba, bb = self.node_box(layer, *a), self.node_box(layer, *b)
        return box(min(ba[0], bb[0]), min(ba[1], bb[1]), max(ba[2], bb[2]), max(ba[3], bb[3]))

    def step_ok(self, layer: int, net: str, a: tuple[int, int], b: tuple[int, int]) -> bool:
        return self.inside(*b) and self._clear(layer, net, self.seg(layer, a, b))

    def via_ok(self, net: str, i: int, j: int) -> bool:
        if not (self.ok(LI, net, i, j) and self.inside(i, j)):
            return False
        cut, pad = self.via_boxes(i, j)
        if not self._clear(M1, net, pad):
            return False
        return all(_gap(cut, c) >= self.mcon_sp - 1e-9 or c == cut for _, c in self.mcons)

    def touches(self, layer: int, i: int, j: int, b: Box) -> bool:
        nb = self.node_box(layer, i, j)
        return nb[0] < b[2] - 1e-9 and b[0] < nb[2] - 1e-9 and nb[1] < b[3] - 1e-9 and b[1] < nb[3] - 1e-9


@dataclass(frozen=True)
class Terminal:
    net: str
    layer: int
    shape: Box
    group: str = ""      # terminals of one net and group are already connected (a rail and its strips)


def route(lay: Layout, grid: Grid, terminals: list[Terminal], order: str = "few"
          ) -> dict[str, set[tuple[int, int, int]]]:
    """Connect the terminals of every net; draw the routes into ``lay``; return each net's nodes.

    ``order`` "few" routes nets with the fewest terminals first, "many" the most first, an int
    in a shuffle seeded by it."""
    by_net: dict[str, list[Terminal]] = {}
    for t in terminals:
        by_net.setdefault(t.net, []).append(t)
    done: dict[str, set[tuple[int, int, int]]] = {}
    if isinstance(order, int):       # a fixed shuffle: deterministic, for a retry
        import random
        nets = sorted(by_net)
        random.Random(order).shuffle(nets)
    else:
        sign = 1 if order == "few" else -1
        nets = sorted(by_net, key=lambda n: (sign * len(by_net[n]), n))
    journals: dict[str, list] = {}
    queue, rips = list(nets), 0
    while queue:
        net = queue.pop(0)
        journal: list = []
        try:
            done[net] = _route_net(lay, grid, net, by_net[net], journal)
            journals[net] = journal
        except RouteError:
            _unroute(lay, grid, journal)
            # rip up the nets routed through this net's region, route it first, then them again
            x0 = min(t.shape[0] for t in by_net[net]) - 0.5
            x1 = max(t.shape[2] for t in by_net[net]) + 0.5
            victims = [n for n, jl in journals.items()
                       if any(isinstance(e, tuple) and len(e) == 2 and isinstance(e[1], tuple)
                              and e[1][0] < x1 and e[1][2] > x0 for e in jl)]
            if rips >= MAX_RIPS or not victims:
                raise
            rips += 1
            for v in victims:
                _unroute(lay, grid, journals.pop(v))
                done.pop(v)
            queue = [net] + sorted(victims, key=nets.index) + queue
    return done


def _route_net(lay: Layout, grid: Grid, net: str, terms: list[Terminal], journal: list) -> set:
    """Grow the net's tree from its first terminal group to all the others."""
    groups, merged = [], {}
    for t in terms:
        g = _access(grid, net, t)
        if not g and not t.group:
            raise RouteError(f"{grid.name}: net {net}: no legal access to its terminal at {t.shape}")
        if t.group:
            if t.group not in merged:
                merged[t.group] = []
                groups.append(merged[t.group])
            merged[t.group].extend(g)
        else:
            groups.append(g)
    tree = set(groups[0])
    rest = [set(g) for g in groups[1:]]
    while rest:
        path = find(grid, net, tree, set().union(*rest))
        if path is None:
            raise RouteError(f"{grid.name}: net {net}: cannot connect {len(rest)} terminal(s); "
                             "no free li1/met1 path (li.3, met1.2, mcon.2)")
        _draw(lay, grid, net, path, journal)
        tree |= set(path)
        hit = [g for g in rest if g & set(path)]
        for g in hit:
            tree |= g
            rest.remove(g)
    return tree


def _access(grid: Grid, net: str, t: Terminal) -> list[tuple[int, int, int]]:
    x0, y0, x1, y1 = t.shape
    out = []
    for i in range(max(0, int(x0 / DX) - 1), min(grid.nx, int(x1 / DX) + 2) + 1):
        for j in range(max(0, int(y0 / DY) - 1), min(grid.ny, int(y1 / DY) + 2) + 1):
            if grid.touches(t.layer, i, j, t.shape) and grid.ok(t.layer, net, i, j):
                out.append((t.layer, i, j))
    return out


def _search(grid: Grid, net: str, src: set, dst: set, banned: frozenset = frozenset()) -> list | None:
    """Cheapest path from ``src`` to ``dst``; a bend costs a little, so routes run straight."""
    ok_cache: dict = {}

    def ok(a, m):
        key = (a, m) if a < m else (m, a)
        if key not in ok_cache:
            layer, i, j = m
            ok_cache[key] = (0 <= i <= grid.nx and 0 <= j <= grid.ny
                             and grid.step_ok(layer, net, (a[1], a[2]), (i, j)))
        return ok_cache[key]

    via_cache: dict = {}

    def via(i, j):
        if (i, j) not in via_cache:
            via_cache[(i, j)] = (i, j) not in banned and grid.via_ok(net, i, j)
        return via_cache[(i, j)]

    start = [(n, (0, 0)) for n in sorted(src)]
    dist = {s: 0 for s in start}
    prev: dict = {}
    heap = [(0, s) for s in start]
    heapq.heapify(heap)
    while heap:
        d, st = heapq.heappop(heap)
        if d > dist.get(st, 1e18):
            continue
        n, came = st
        if n in dst:
            path = [st]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return [p[0] for p in path[::-1]]
        layer, i, j = n
        # preferred directions, as in any two-layer router: li1 vertical, met1 horizontal
        nbrs = [((layer, i + di, j + dj), (di, dj), STEP[layer][di == 0])
                for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1))]
        if via(i, j):
            nbrs.append(((1 - layer, i, j), (0, 0), VIA_COST))
        for m, dirn, c in nbrs:
            if m[0] == M1 and n[0] == M1 and dirn[0] != 0 and j in grid.m1_rows_kept:
                continue
            if m[0] == n[0] and not ok(n, m):
                continue
            if dirn != (0, 0) and came != (0, 0) and dirn != came:
                c += BEND_COST
            ms = (m, dirn)
            nd = d + c
            if nd < dist.get(ms, 1e18):
                dist[ms] = nd
                prev[ms] = st
                heapq.heappush(heap, (nd, ms))
    return None


def _too_close(grid: Grid, path: list) -> set:
    """Via nodes of one path whose mcons or met1 pads would break mcon.2 or met1.2 between them."""
    vias = [(a[1], a[2]) for a, b in zip(path, path[1:]) if a[0] != b[0]]
    bad = set()
    for k, u in enumerate(vias):
        for v in vias[k + 1:]:
            cu, pu = grid.via_boxes(*u)
            cv, pv = grid.via_boxes(*v)
            if u != v and (_gap(cu, cv) < grid.mcon_sp - 1e-9 or 1e-9 < _gap(pu, pv) < grid.sp[M1] - 1e-9):
                bad.add(v)
    return bad


def find(grid: Grid, net: str, src: set, dst: set) -> list | None:
    """A path whose own vias keep their spacing: vias that clash are banned and the search rerun."""
    banned: set = set()
    for _ in range(20):
        path = _search(grid, net, src, dst, frozenset(banned))
        if path is None:
            return None
        bad = _too_close(grid, path)
        if not bad:
            return path
        banned |= bad
    return None


def _draw(lay: Layout, grid: Grid, net: str, path: list, journal: list | None = None) -> None:
    """Draw a path into the layout and the grid; ``journal`` collects what was added (rip-up)."""
    journal = [] if journal is None else journal

    def put(layer_l, glayer, b):
        lay.add(layer_l, b)
        journal.append(lay.rects[-1])
        if glayer is not None:
            journal.append(grid.add(glayer, net, b))

    for a, b in zip(path, path[1:]):
        if a[0] != b[0]:                 # a via
            cut, pad = grid.via_boxes(a[1], a[2])
            put(Ly.MCON, None, cut)
            entry = (net, cut)
            grid.mcons.append(entry)
            journal.append(entry)
            put(Ly.MET1, M1, pad)
            put(Ly.LI1, LI, grid.node_box(LI, a[1], a[2]))
            continue
        layer = a[0]
        put(Ly.LI1 if layer == LI else Ly.MET1, layer, grid.seg(layer, (a[1], a[2]), (b[1], b[2])))
    if len(path) == 1:
        layer, i, j = path[0]
        put(Ly.LI1 if layer == LI else Ly.MET1, layer, grid.node_box(layer, i, j))


def _unroute(lay: Layout, grid: Grid, journal: list) -> None:
    ids = {id(e) for e in journal}
    lay.rects = [r for r in lay.rects if id(r) not in ids]
    grid.remove(ids)


def close_gaps(lay: Layout, grid: Grid) -> None:
    """Fill every gap or notch narrower than the spacing between shapes of one net (li.3, met1.2).

    Routes are checked only against other nets, so a route may pass its own pad or strip closer
    than the spacing; a morphological closing by half the spacing fills such gaps, and each
    filled piece is checked against the other nets before it is drawn.
    """
    import klayout.db as kdb

    def region(shapes):
        reg = kdb.Region()
        for b in shapes:
            reg.insert(kdb.Box(*(round(v * 1000) for v in b)))
        return reg.merged()

    def fill(layer, gl, net, b):
        if not grid._clear(layer, net, b):
            raise RouteError(f"{grid.name}: net {net}: a gap or neck in its own "
                             f"{'li1' if layer == LI else 'met1'} at {b} cannot be filled "
                             "without breaking the spacing to another net")
        lay.add(gl, b)
        grid.add(layer, net, b)

    widths = {LI: rules().li_w, M1: rules().m1_w}
    for layer, gl in ((LI, Ly.LI1), (M1, Ly.MET1)):
        half = round(grid.sp[layer] * 1000 / 2)
        for net in sorted({n for n, _ in grid.shapes[layer]}):
            for _ in range(6):
                own = region(b for n, b in grid.shapes[layer] if n == net)
                closed = own.sized(half, half, 2).sized(-half, -half, 2)
                added = False
                for poly in (closed - own).each():
                    for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                        bb = t.bbox()
                        fill(layer, gl, net, box(bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000))
                        added = True
                # a neck narrower than the width rule where two of the net's shapes overlap
                wmin = widths[layer]
                for ep in closed.width_check(round(wmin * 1000)).each():
                    bb = ep.bbox()
                    x0, y0, x1, y1 = bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000
                    if x1 - x0 < wmin:
                        x0, x1 = (x0 + x1 - wmin) / 2, (x0 + x1 + wmin) / 2
                    if y1 - y0 < wmin:
                        y0, y1 = (y0 + y1 - wmin) / 2, (y0 + y1 + wmin) / 2
                    fill(layer, gl, net, box(x0, y0, x1, y1))
                    added = True
                if not added:
                    break
