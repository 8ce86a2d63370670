"""A fixed sample of the committed extra corners' tables, re-simulated and compared to the printed
digits (the tests run it in CI; `make corners` regenerates the files in full).

Why equality and not a tolerance: the characterisation is deterministic (ngspice single-threaded,
the extracted netlists written in a fixed order, every deck fixed by the registry), and a table
point depends only on its own deck's cells, not on the other points of the grid (each point is a
`tran` of its own). So one point re-simulated in the deck that made it gives the committed number
digit for digit; anything else is a file that no longer is what the code makes.

The sample is picked from the Liberty file, not from the code's arc list: per corner, every cell with
an output timing group gets one of its groups, (related_pin, output, when, timing_type) taken in
turn over the groups present, and one table point (slew index, load index), both turning with the
corner and the cell, so that over the corners every group and the whole table is visited. Cells of
one schematic (a cell and its flared twin) share the point, as they share a deck. The picked group is
re-simulated with the char code's own arc definitions: a combinational arc in its production deck
(unro.char.nldm.groups) at the points picked for that deck's cells; an edge arc of a sequential cell
(unro.char.seqchar) and a tri-state enable or disable arc (unro.char.tristate) in their own benches, the
picked slew's row. Every value the re-simulation gives of a group in the file is compared (timing
tables, and the internal_power tables of the same related_pin and when).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from unro.char.grid import ArcTables
from unro.source.library import cells
from unro.source.logic import Arc
from unro.tech.corners import ALL_CORNERS, EXTRA, LOADS_X1, SLEWS
from unro.views.liberty import Group, _n, table

SEQ_TYPES = ("rising_edge", "falling_edge", "clear", "preset")


@dataclass(frozen=True)
class Pick:
    cell: str
    key: tuple            # (related_pin, output, when, timing_type) of a timing group in the file
    si: int               # slew index
    li: int               # load index


def groups_of(cell: Group) -> dict[tuple, Group]:
    """(related_pin, output, when, timing_type) -> timing group, over the output pins, file order."""
    return {(t["related_pin"], p.args[0], t.get("when"), t.get("timing_type", "combinational")): t
            for p in cell.find("pin") if p.get("direction") == "output" for t in p.find("timing")}


def power_of(cell: Group, pin: str, out: str, when) -> Group | None:
    """The internal_power group of output ``out`` with this related_pin and when, if any."""
    for p in cell.find("pin"):
        if p.args[0] == out:
            for g in p.find("internal_power"):
                if g.get("related_pin") == pin and g.get("when") == when:
                    return g
    return None


def picks(lib: Group, corner: str) -> list[Pick]:
    """The sample of one corner's Liberty: one timing group and one table point per cell."""
    j = list(ALL_CORNERS).index(corner)
    schem = {}
    out = []
    for cell in lib.find("cell"):
        name = cell.args[0]
        keys = list(groups_of(cell))
        if not keys:
            continue
        pair = cells()[name].schematic
        if pair not in schem:
            k = len(schem)
            schem[pair] = (k, (j + k) % len(SLEWS), (3 * j + 2 * k + 1) % len(LOADS_X1))
        k, si, li = schem[pair]
        out.append(Pick(name, keys[(j + k) % len(keys)], si, li))
    return out


def _kind(key: tuple) -> str:
    tt = key[3]
    if tt.startswith("three_state"):
        return "tristate"
    if tt in SEQ_TYPES:
        return "seq"
    return "comb"


Result = list[tuple[Arc, dict[str, dict[tuple[int, int], float]]]]   # arc -> kind -> (row, col) -> value


def _from_tables(t: ArcTables, rows: list[int]) -> tuple[Arc, dict]:
    """The values of the simulated rows of an ArcTables (a 1-D table: its one row, every slew)."""
    vals = {}
    for k, z in t.tables.items():
        if t.loads:
            vals[k] = {(si, li): z[si][li] for si in rows for li in range(len(z[si]))}
        else:
            vals[k] = {(0, si): v for si, v in enumerate(z[0])}
    return t.arc, vals


def resimulate(corner: str, sample: list[Pick], netlists: dict[str, Path], work: Path) -> Result:
    """Re-simulate the picks of one corner with the char code (see the module's doc)."""
    from unro.char import nldm, seqchar, tristate
    work = Path(work)
    out: Result = []
    by_cell = {p.cell: p for p in sample}
    jobs = []
    for deck, names in nldm.groups(list(cells())).items():
        pts = sorted({(by_cell[n].si, by_cell[n].li) for n in names if n in by_cell and _kind(by_cell[n].key) == "comb"})
        if deck != "static" and pts:
            jobs.append(("comb", deck, names, pts))
    for p in sample:
        if _kind(p.key) != "comb":
            jobs.append((_kind(p.key), p.cell, p, None))

    def run(job):
        kind, tag, x, pts = job
        if kind == "comb":
            grid = [(SLEWS[si], LOADS_X1[li]) for si, li in pts]
            arc_list, res, _, _ = nldm.simulate(corner, x, netlists, work / "char", grid, f"_{tag}")
            return [(a, {q: {pt: row[i][q] for i, pt in enumerate(pts)} for q in nldm.QUANTITIES})
                    for a, row in zip(arc_list, res)]
        c = cells()[x.cell]
        if kind == "seq":
            e = next(e for e in seqchar.edge_arcs(c) if (e.pin, e.timing_type) == (x.key[0], x.key[3]))
            t = seqchar.edge_tables(corner, c, netlists[c.name], e, work / "seq", rows=[x.si])
            return [_from_tables(t, [x.si])]
        tabs = tristate.run_cell(corner, c, netlists[c.name], work / "tristate", rows=[x.si])
        return [_from_tables(t, [x.si]) for t in tabs if (t.arc.pin, t.arc.out, t.arc.timing_type) ==
                (x.key[0], x.key[1], x.key[3])]

    with ThreadPoolExecutor(len(jobs)) as ex:
        for r in ex.map(run, jobs):
            out += r
    return out


def compare(lib: Group, result: Result) -> tuple[int, list[str]]:
    """(values compared, mismatches): every re-simulated value of a group present in the file
    against its printed digits."""
    cellg = {g.args[0]: g for g in lib.find("cell")}
    n, bad = 0, []
    for a, vals in result:
        cell = cellg[a.cell]
        t = groups_of(cell).get((a.pin, a.out, a.when, a.timing_type))
        if t is None:
            continue               # an arc the file does not carry (the other arcs of a deck)
        pw = power_of(cell, a.pin, a.out, a.when)
        for kind, pts in vals.items():
            g = (t.find(kind) or (pw.find(kind) if pw is not None else []) or [None])[0]
            if g is None or "index_1" not in g:
                continue           # not a table in the file (a scalar 0 transition of a disable arc)
            _, _, z = table(g)
            for (r, c), v in pts.items():
                n += 1
                if _n(z[r][c]) != _n(v):
                    bad.append(f"{a.cell} {a.pin}->{a.out} {a.when or ''} {a.timing_type} {kind}[{r}][{c}]: "
                               f"file {_n(z[r][c])}, simulated {_n(v)}")
    return n, bad


def covered(lib: Group, result: Result) -> set[str]:
    """The cells of the file one of whose groups the re-simulation compared."""
    cellg = {g.args[0]: g for g in lib.find("cell")}
    return {a.cell for a, _ in result if a.cell in cellg and (a.pin, a.out, a.when, a.timing_type) in groups_of(cellg[a.cell])}


def run_all(libs: dict[str, Group], gds_dir: Path, work: Path, corners: list[str] | None = None,
            at_once: int = 4) -> dict[str, Result]:
    """Every extra corner's sample, ``at_once`` corners in parallel (each runs its decks side by
    side; netlists extracted once)."""
    from unro.char.nldm import extract
    corners = corners or list(EXTRA)
    netlists = extract(list(cells()), Path(gds_dir), Path(work) / "ext")
    with ThreadPoolExecutor(at_once) as ex:
        res = ex.map(lambda c: resimulate(c, picks(libs[c], c), netlists, Path(work)), corners)
        return dict(zip(corners, res))
