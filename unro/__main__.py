"""Command line: `python -m unro <stage>`; the Makefile calls these, one stage each.

  cells   CDL -> GDS (build/gds), Magic .mag (build/mag), LEF (views/lef)
  check   DRC between taps and in arrays, LVS, invariants -> build/checks, reports/cells.md

A cell that fails stops only itself: its earlier outputs stay as they were, the other cells go on,
and the stage exits non-zero naming it.
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor

from unro import BUILD, ROOT
from unro.library import cells

VIEWS = ROOT / "views"


def build_cell(cell, gds_dir, mag_dir, lef_dir, work_dir) -> None:
    """CDL -> GDS -> .mag -> LEF for one cell. Each output is replaced only when it is complete."""
    from unro.layout import make_layout, write_gds
    from unro.lef import write_lef
    from unro.tools import magic

    lay = make_layout(cell)
    gds = write_gds(lay, gds_dir / f"{cell.name}.gds")
    magic.gds_to_mag(gds, cell.name, mag_dir, work_dir / cell.name)
    write_lef(cell, lay, lef_dir)


def _build_one(args) -> tuple[str, float, str | None]:
    from unro.errors import CellError
    cell, dirs = args
    t0 = time.monotonic()
    try:
        build_cell(cell, *dirs)
    except CellError as e:
        return cell.name, time.monotonic() - t0, str(e)
    return cell.name, time.monotonic() - t0, None


def jobs() -> int:
    return max(1, min(len(os.sched_getaffinity(0)), 8))


def build_all(defs, gds_dir, mag_dir, lef_dir, work_dir, echo=print) -> dict[str, tuple[float, str | None]]:
    """Build cells in parallel; a failing cell is reported and the others go on."""
    out = {}
    dirs = (gds_dir, mag_dir, lef_dir, work_dir)
    with ProcessPoolExecutor(jobs()) as ex:
        for name, dt, err in ex.map(_build_one, [(c, dirs) for c in defs]):
            out[name] = (dt, err)
            echo(f"FAIL {name}: {err}" if err else f"ok   {name} ({dt:.1f} s)")
    return out


def stage_cells(names: list[str]) -> int:
    from unro.lef import write_site
    write_site(VIEWS / "lef")
    res = build_all([cells()[n] for n in names], BUILD / "gds", BUILD / "mag", VIEWS / "lef", BUILD / "work",
                    echo=lambda m: print(m, flush=True))
    (BUILD / "build_times.txt").write_text("".join(f"{n} {t:.2f}\n" for n, (t, _) in sorted(res.items())))
    failed = [n for n, (_, e) in res.items() if e]
    if failed:
        print(f"{len(failed)} cell(s) failed: {' '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


def _check_one(name: str):
    from unro.checks import check_cell
    try:
        return check_cell(cells()[name]), None
    except Exception as e:     # a tool failure in one cell must not hide the others' results
        return None, f"{name}: {e}"


def stage_check(names: list[str]) -> int:
    from unro.report import write_cells_report
    results, bad = [], []
    with ProcessPoolExecutor(jobs()) as ex:
        for res, err in ex.map(_check_one, names):
            if err:
                bad.append(err)
                print(f"FAIL {err}", flush=True)
                continue
            results.append(res)
            state = "ok  " if res.ok else "FAIL"
            print(f"{state} {res.cell}: DRC {res.drc_total}, LVS {res.lvs or '-'}, "
                  f"invariants {len(res.invariants)} ({res.seconds} s)", flush=True)
            if not res.ok:
                bad.append(res.cell)
    if set(names) == set(cells()):     # a partial run must not shrink the committed reports
        from unro import estimator
        write_cells_report(results, ROOT / "reports" / "cells.md")
        estimator.report([estimator.fit(c) for c in estimator.CORNERS], ROOT / "reports" / "estimator_fit.md")
    return 1 if bad else 0


def stage_verilog(names: list[str]) -> int:
    from unro import verilog
    print(f"wrote {verilog.write()}")
    return 0


def stage_docs(names: list[str]) -> int:
    from unro import compare, datasheet, flare_report, vernier
    print(f"wrote {vernier.write()}")
    print(f"wrote {flare_report.write(ROOT / 'reports' / 'flare.md')}")   # needs the checks and the Liberty
    for n in names:
        print(f"wrote {datasheet.write(n)}", flush=True)
    print(f"wrote {compare.write()}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m unro")
    ap.add_argument("stage", choices=["cells", "check", "verilog", "docs"])
    ap.add_argument("cells", nargs="*", help="cell names (default: every cell in cells/library.toml)")
    a = ap.parse_args(argv)
    from unro.tools import missing
    if gone := missing():
        print("unro needs what the chip machine has; missing here:\n  " + "\n  ".join(gone), file=sys.stderr)
        return 3
    names = a.cells or list(cells())
    unknown = [n for n in names if n not in cells()]
    if unknown:
        print(f"unknown cell(s): {' '.join(unknown)} (not in cells/library.toml)", file=sys.stderr)
        return 2
    return {"cells": stage_cells, "check": stage_check, "verilog": stage_verilog, "docs": stage_docs}[a.stage](names)


if __name__ == "__main__":
    sys.exit(main())
