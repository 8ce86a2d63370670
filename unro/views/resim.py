"""One arc a cell re-simulated now, at a point between the table's grid points, against the Liberty.

Why off-grid: a table that is merely copied from the last run agrees at its grid points whatever
the cell does now; between them the interpolation must also hold. 10 % is the mission's bound.
"""
from __future__ import annotations

from pathlib import Path

from unro.tech.corners import LOADS_X1, SLEWS, drive

from unro.char.nldm import extract, simulate

from unro.char.grid import interp
from unro.views.liberty import table

CORNER = "tt_025C_1v80"
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
#: off-grid point: slew between grid points 2 and 3, load between 3 and 4 (per unit drive)
SLEW, LOAD_X1 = (SLEWS[2] * SLEWS[3]) ** 0.5, 1.5 * LOADS_X1[2]
TOLERANCE = 0.10


def resimulate(names: list[str], gds_dir: Path, work: Path) -> tuple[list, list]:
    """(arcs, points): every arc of `names` extracted from `gds_dir` and simulated at the off-grid
    point at tt, in one ngspice run."""
    netlists = extract(names, Path(gds_dir), Path(work) / "ext")
    arc_list, pts, _, _ = simulate(CORNER, names, netlists, Path(work) / "char", [(SLEW, LOAD_X1)])
    return arc_list, pts


def delay_arcs(cell) -> dict:
    """(related pin, output pin, when) -> timing group of a Liberty cell's output delay arcs (a
    tri-state cell's enable and disable arcs excluded)."""
    return {(t["related_pin"], p.args[0], t.get("when")): t for p in cell.find("pin")
            if p.get("direction") == "output" for t in p.find("timing")
            if not t.get("timing_type", "").startswith("three_state")}


def compared(lib, arc_list, pts) -> list[tuple[str, str, float, float]]:
    """(cell, table kind, Liberty value, simulated) for the first arc of every cell, its tables
    interpolated at the off-grid point."""
    lib_cells = {g.args[0]: g for g in lib.find("cell")}
    seen, out = set(), []
    for a, row in zip(arc_list, pts):
        if a.cell in seen:
            continue
        seen.add(a.cell)
        t = delay_arcs(lib_cells[a.cell])[(a.pin, a.out, a.when)]
        for kind in TIMING:
            tab = interp(*table(t.find(kind)[0]), SLEW, LOAD_X1 * drive(a.cell))
            out.append((a.cell, kind, tab, row[0][kind]))
    return out


def mismatches(lib, arc_list, pts) -> tuple[set[str], list[str]]:
    """(cells seen, mismatches): compared() beyond TOLERANCE."""
    rows = compared(lib, arc_list, pts)
    return {c for c, _, _, _ in rows}, [f"{c} {k}: table {tab:.3g} ns, simulated {sim:.3g} ns"
                                         for c, k, tab, sim in rows if abs(tab / sim - 1) > TOLERANCE]
