"""Placement contexts the checks run on: a cell between two taps, and abutment arrays.

A lone cell always fails the kit's tap and latch-up rules (nwell.4, LU.2, LU.3); we take no
waivers, so every cell is checked where those rules are really met: between taps, and in a
3 x 2 array whose second row is mirrored to share VPWR and whose columns alternate in x.
"""
from __future__ import annotations

import math
from pathlib import Path

import gdstk

from unro.geom import GDS_TIMESTAMP
from unro.row import HEIGHT, TAP_SPACING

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


def library_row(cells: list[str], gds_dir: Path, out_dir: Path) -> tuple[Path, str]:
    """Every cell abutting every other kind once: two rows of the whole library, the second
    mirrored in y and reversed, so different cells meet on both sides and across the rail. The
    second row starts with as many one-site fills as keep its taps TAP_STAGGER_MIN from the
    first row's (the placement rule the block's tapcell honours)."""
    top = "ctx_library"
    width = widths([*cells, TAP, FILL], gds_dir)
    row = tapped([(c, False) for c in cells], gds_dir)
    ones = tap_xs(row, width)
    for pad in range(0, 40):
        back = [(FILL, False)] * pad + tapped([(c, True) for c in reversed(cells)], gds_dir)
        if staggered(tap_xs(back, width), ones):
            break
    return compose(top, [row, back], gds_dir, out_dir / f"{top}.gds"), top
