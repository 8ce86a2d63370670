"""Placement contexts the checks run on: a cell between two taps, abutment arrays, and the
all-pairs array.

A lone cell always fails the kit's tap and latch-up rules (nwell.4, LU.2, LU.3); we take no
waivers, so every cell is checked where those rules are really met: between taps, and in a
3 x 2 array whose second row is mirrored to share VPWR and whose columns alternate in x. The
all-pairs array (:func:`all_pairs`) puts every cell beside every other that can share a tap-free
stretch with it, in both orders and every mirroring.
"""
from __future__ import annotations

import math
from pathlib import Path

import gdstk

from unro.layout.geom import GDS_TIMESTAMP
from unro.tech.row import HEIGHT, TAP_SPACING

TAP = "unro12t_tap"


FILL = "unro12t_fill_x1"

#: a placed cell: (name, mirrored in x)
Placed = tuple[str, bool]


def _width(cell: gdstk.Cell) -> float:
    (x0, _), (x1, _) = cell.bounding_box()
    return round(math.ceil(round((x1 - x0) / 0.46, 6)) * 0.46, 3)


def widths(names, gds_dir: Path) -> dict[str, float]:
    """Width of each named cell (whole sites), read once from its GDS in `gds_dir`."""
    return {n: _width(next(c for c in gdstk.read_gds(gds_dir / f"{n}.gds").cells if c.name == n))
            for n in sorted(set(names))}


def compose(top: str, rows: list[list[tuple[str, bool]]], gds_dir: Path, out: Path) -> Path:
    """Write `out` with top cell `top`: rows of (cell, mirrored-in-x); odd rows mirrored in y."""
    lib = gdstk.Library("unro12t_ctx", unit=1e-6, precision=1e-9)
    cells: dict[str, gdstk.Cell] = {}
    for name in sorted({n for row in rows for n, _ in row}):
        src = gdstk.read_gds(gds_dir / f"{name}.gds")
        cells[name] = next(c for c in src.cells if c.name == name)
        lib.add(cells[name])
    topc = gdstk.Cell(top)
    for r, row in enumerate(rows):
        x = 0.0
        for name, flip in row:
            c = cells[name]
            w = _width(c)
            # mirror in y (odd rows) about the shared rail; mirror in x about the cell's own middle
            y = 2 * HEIGHT * ((r + 1) // 2) if r % 2 else HEIGHT * r
            if r % 2 and flip:
                ref = gdstk.Reference(c, (x + w, y), rotation=math.pi)
            elif r % 2:
                ref = gdstk.Reference(c, (x, y), x_reflection=True)
            elif flip:
                ref = gdstk.Reference(c, (x + w, y), rotation=math.pi, x_reflection=True)
            else:
                ref = gdstk.Reference(c, (x, y))
            topc.add(ref)
            x = round(x + w, 3)
    lib.add(topc)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out, timestamp=GDS_TIMESTAMP)
    return out


def between_taps(cell: str, gds_dir: Path, out_dir: Path) -> tuple[Path, str]:
    top = f"ctx_taps_{cell}"
    return compose(top, [[(TAP, False), (cell, False), (TAP, False)]], gds_dir, out_dir / f"{top}.gds"), top


def array(cell: str, gds_dir: Path, out_dir: Path) -> tuple[Path, str]:
    """3 columns x 2 rows, neighbours mirrored in x, second row mirrored in y, taps at the row ends
    and, for wide cells, between them at the stated tap spacing (as the block's tapcell places them)."""
    top = f"ctx_array_{cell}"
    row = tapped([(cell, False), (cell, True), (cell, False)], gds_dir)
    return compose(top, [row, row], gds_dir, out_dir / f"{top}.gds"), top


def fits(stretch: float) -> bool:
    """True if a tap-free stretch this long (um) keeps the stated tap spacing."""
    return stretch <= TAP_SPACING + 1e-6


def stretches(row: list[Placed], width: dict[str, float]) -> list[list[Placed]]:
    """The row cut greedily into tap-free stretches, each as long as `fits` allows."""
    out: list[list[Placed]] = [[]]
    run = 0.0
    for name, flip in row:
        if not fits(run + width[name]):
            out.append([])
            run = 0.0
        out[-1].append((name, flip))
        run += width[name]
    return out


def join_taps(segments: list[list[Placed]]) -> list[Placed]:
    """One row: a tap, then each tap-free stretch followed by a tap."""
    out = [(TAP, False)]
    for seg in segments:
        out += list(seg) + [(TAP, False)]
    return out


def tapped(row: list[Placed], gds_dir: Path) -> list[Placed]:
    """The row with taps at both ends and wherever the stretch since the last tap would pass
    TAP_SPACING, the project's stated tap spacing."""
    return join_taps(stretches(row, widths({n for n, _ in row}, gds_dir)))


#: taps in adjacent rows share x or keep this far apart (um): the tap cell carries no select
#: implant of the neighbours' kind at the shared rail, so two taps diagonally across a rail would
#: leave the neighbours' implants meeting corner to corner (psdm/nsdm .1/.2). OpenROAD's tapcell
#: staggers adjacent rows by half the tap spacing, far more than this.
TAP_STAGGER_MIN = 0.92 + 0.38


def tap_xs(row: list[Placed], width: dict[str, float]) -> list[float]:
    """Left edges (um) of the taps in a row."""
    xs, x = [], 0.0
    for name, _ in row:
        if name == TAP:
            xs.append(x)
        x = round(x + width[name], 3)
    return xs


def staggered(xs: list[float], ys: list[float]) -> bool:
    """True if every tap at `xs` shares x with, or keeps TAP_STAGGER_MIN from, every tap at `ys`
    (the taps of two adjacent rows)."""
    return all(abs(a - b) < 1e-6 or abs(a - b) >= TAP_STAGGER_MIN - 1e-6 for a in xs for b in ys)


# --- every pair of cells abutted -------------------------------------------------------------
#
# When cell b abuts cell a on its right, one drawn side of a (its right side, or its left side if
# a is mirrored in x) touches one drawn side of b. Which two sides touch is all that matters at
# the shared edge: the same two sides seen mirrored are the same abutment. So an ordered pair
# (A, B) in its four mirrorings gives four "meetings" of sides, and (B, A) gives the same four:
# covering every meeting covers every ordered pair, in both orders, each cell mirrored or not.

#: a drawn side of a cell: (name, "L" or "R")
Side = tuple[str, str]
#: two sides that touch at a shared edge, sorted
Meeting = tuple[Side, Side]

#: the all-pairs array's rows are at most this long (um)
ROW_LENGTH = 200.0


def faces(p: Placed) -> tuple[Side, Side]:
    """(the side facing left, the side facing right) of a placed cell."""
    name, flip = p
    return ((name, "R"), (name, "L")) if flip else ((name, "L"), (name, "R"))


def _other(s: Side) -> Side:
    return (s[0], "L" if s[1] == "R" else "R")


def meeting(a: Placed, b: Placed) -> Meeting:
    """The two drawn sides that touch when `b` abuts `a` on its right."""
    return tuple(sorted((faces(a)[1], faces(b)[0])))


def meetings(rows: list[list[Placed]]) -> set[Meeting]:
    """Every meeting of neighbours in the rows (taps and fills included)."""
    return {meeting(a, b) for row in rows for a, b in zip(row, row[1:])}


def unplaceable_pairs(width: dict[str, float]) -> dict[tuple[str, str], float]:
    """Ordered pairs of cells (no tap) that can never abut in a legal row: together they are
    wider than one tap-free stretch. Value: their summed width (um)."""
    names = [n for n in width if n != TAP]
    return {(a, b): round(width[a] + width[b], 3) for a in names for b in names
            if not fits(width[a] + width[b])}


def wanted_meetings(width: dict[str, float]) -> set[Meeting]:
    """What the all-pairs array must show: every ordered pair of cells (a cell with itself too)
    that fits one tap-free stretch, each cell mirrored in x or not; and every cell beside a tap on
    either side, mirrored or not."""
    names = [n for n in width if n != TAP and fits(width[n])]
    out = {meeting((a, fa), (b, fb)) for a in names for b in names if fits(width[a] + width[b])
           for fa in (False, True) for fb in (False, True)}
    for n in names:
        for f in (False, True):
            out |= {meeting((TAP, False), (n, f)), meeting((n, f), (TAP, False))}
    return out


def covered_pairs(rows: list[list[Placed]]) -> set[tuple[str, str]]:
    """Ordered pairs (A, B) of cells (no tap) whose four mirrorings all abut somewhere in `rows`."""
    seen = meetings(rows)
    names = sorted({n for row in rows for n, _ in row} - {TAP})
    return {(a, b) for a in names for b in names
            if all(meeting((a, fa), (b, fb)) in seen for fa in (False, True) for fb in (False, True))}


def pair_cover(width: dict[str, float]) -> list[list[Placed]]:
    """Tap-free stretches (each `fits`) whose neighbours show every wanted meeting (see
    :func:`wanted_meetings`) of the cells in `width`; a pure function of the widths.

    A greedy walk: a stretch starts with the side that has the most meetings still to show
    facing right; each next cell is the one whose drawn side meets the exposed side in a meeting
    not yet shown, preferring one after which the walk can go on within the stretch, then the
    wider cell, then the one whose far side has more meetings left. The walk ends a stretch when
    nothing it still needs fits. Cells beside the taps at the stretch ends show the tap meetings;
    any left over get a stretch of their own cell."""
    width = {n: w for n, w in width.items() if n != TAP}
    todo = wanted_meetings({**width, TAP: 0.0})
    sides = sorted((n, s) for n in width if fits(width[n]) for s in "LR")
    partners: dict[Side, set[Side]] = {s: set() for s in sides}
    for a, b in todo:
        if a[0] != TAP and b[0] != TAP:
            partners[a].add(b)
            partners[b].add(a)

    def show(a: Placed, b: Placed) -> None:
        m = meeting(a, b)
        todo.discard(m)
        if m[0] in partners and m[1] in partners:
            partners[m[0]].discard(m[1])
            partners[m[1]].discard(m[0])

    def placed(left: Side) -> Placed:       # the cell placed so that `left` faces left
        return (left[0], left[1] == "R")

    segments: list[list[Placed]] = []
    while any(partners.values()):
        right = max((s for s in sides if partners[s]),
                    key=lambda s: (len(partners[s]), meeting((TAP, False), placed(_other(s))) in todo))
        seg = [placed(_other(right))]
        used = width[right[0]]
        show((TAP, False), seg[0])
        while True:
            nxt = sorted(s for s in partners[right] if fits(used + width[s[0]]))
            if not nxt:
                break

            def goes_on(s: Side) -> bool:
                return any(fits(used + width[s[0]] + width[t[0]]) for t in partners[_other(s)] if t != s)

            left = max(nxt, key=lambda s: (goes_on(s), width[s[0]], len(partners[_other(s)])))
            seg.append(placed(left))
            show(seg[-2], seg[-1])
            used += width[left[0]]
            right = _other(left)
        show(seg[-1], (TAP, False))
        segments.append(seg)
    for m in sorted(todo):              # tap meetings no stretch end showed
        if m in todo:
            side = m[0] if m[1][0] == TAP else m[1]
            seg = [placed(side) if (TAP, "R") in m else placed(_other(side))]
            show((TAP, False), seg[0])
            show(seg[0], (TAP, False))
            segments.append(seg)
    return segments


def pack(segments: list[list[Placed]], width: dict[str, float], length: float = ROW_LENGTH) -> list[list[Placed]]:
    """Rows of tap-free stretches, each row at most `length` um (or one stretch), taps at both
    ends and between the stretches; the rows stack as `compose` mirrors them, sharing rails.
    Each tap keeps to the stagger rule against the row below: the next stretch is the first one
    left that ends where a tap may stand; if none does, a stretch of one-site fills alone moves
    the next tap to where it may (so no stretch loses a meeting)."""
    todo = [list(s) for s in segments]
    rows: list[list[Placed]] = []
    below: list[float] = []
    fills = [[(FILL, False)] * k for k in range(1, int(TAP_SPACING / width[FILL]) + 1)]
    idle = False                    # the last row took no stretch
    while todo:
        chosen, x = [], width[TAP]          # the row's stretches; x: where the next one starts

        def ends(seg: list[Placed]) -> float:        # x of the tap after `seg`
            return round(x + sum(width[n] for n, _ in seg), 3)

        def room(seg: list[Placed]) -> bool:
            return not chosen or ends(seg) + width[TAP] <= length + 1e-6

        def choose() -> list[Placed] | None:
            for i, seg in enumerate(todo):
                if room(seg) and staggered([ends(seg)], below):
                    return todo.pop(i)
            if any(room(seg) for seg in todo):
                return next((f for f in fills if room(f) and staggered([ends(f)], below)), None)
            return None

        left = len(todo)
        while todo and (seg := choose()) is not None:
            chosen.append(seg)
            x = ends(seg) + width[TAP]
        if len(todo) == left and idle:
            raise ValueError(f"pack: {left} stretches fit no row of {length} um")
        idle = len(todo) == left
        rows.append(join_taps(chosen))
        below = tap_xs(rows[-1], width)
    return rows


def all_pairs(cells: list[str], gds_dir: Path, out_dir: Path, *, length: float = ROW_LENGTH
              ) -> tuple[Path, str, set[tuple[str, str]], dict[tuple[str, str], float]]:
    """The all-pairs array of `cells` (the tap left out): the :func:`pair_cover` stretches in rows
    of :func:`pack`, odd rows mirrored in y to share rails. Every ordered pair of cells that fits
    one tap-free stretch abuts in all four mirrorings, and every cell meets a tap on both sides.
    Returns (gds, top cell, the ordered pairs covered, the pairs that cannot abut with their
    summed widths); `out_dir/<top>.txt` sums it up. The same cells give the same GDS."""
    top = "ctx_pairs"
    names = [c for c in cells if c != TAP]
    width = widths([*names, TAP, FILL], gds_dir)
    rows = pack(pair_cover({n: width[n] for n in names}), width, length)
    gds = compose(top, rows, gds_dir, out_dir / f"{top}.gds")
    covered = covered_pairs(rows)
    never = unplaceable_pairs({n: width[n] for n in names})
    long = max(sum(width[n] for n, _ in row) for row in rows)
    text = [f"{top}: {len(names)} cells, {len(covered)} ordered pairs abutted in all four mirrorings, "
            f"{len(never)} that cannot abut (wider together than a {TAP_SPACING:g} um tap-free stretch)",
            f"{len(rows)} rows, {sum(len(r) for r in rows)} instances, {long:.2f} x {len(rows) * HEIGHT:.2f} um "
            f"= {long * len(rows) * HEIGHT:.0f} um2",
            "", "pairs that cannot abut (A B wA+wB um):"]
    text += [f"{a} {b} {width[a]:.2f}+{width[b]:.2f}={w:.2f}" for (a, b), w in sorted(never.items())]
    (out_dir / f"{top}.txt").write_text("\n".join(text) + "\n")
    return gds, top, covered, never
