"""Command line: `python -m unro <stage>`; the Makefile calls these, one stage each, in the flow's
order (each stage's subpackage in brackets).

  cells      CDL -> GDS (build/gds), Magic .mag (build/mag), LEF (views/lef)          [layout]
  placers    both placers on every cell, checked -> reports/placer.md, placer.toml  [char]
  check      DRC between taps and in arrays, LVS, invariants -> reports/cells.md     [signoff]
  lib        ngspice, 144 runs a corner side by side -> views/lib, reports/char.md   [char, views]
  verilog    views/verilog/unro12t.v                                                 [views]
  docs       datasheets, kit comparison, flare, code and model-set reports           [views]
  block      the ORFS platform and the blocks, signed off on their merged GDS        [block]
  mutations  damaged copies, each must be caught -> reports/mutations.md             [proof]
  unmet      print reports/unmet.md; with --release, refuse while it holds a row     [proof]

A cell that fails stops only itself: its earlier outputs stay as they were, the other cells go on,
and the stage exits non-zero naming it.
"""
from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from unro import BUILD, ROOT
from unro.source.library import cells

VIEWS = ROOT / "views"


def build_cell(cell, gds_dir, mag_dir, lef_dir, work_dir) -> None:
    """CDL -> GDS -> .mag -> LEF for one cell. Each output is replaced only when it is complete."""
    from unro.layout.cell import make_layout, write_gds
    from unro.layout.lef import write_lef
    from unro.tools import magic
    from unro.layout.flare import save_records

    lay = make_layout(cell, work_dir / "lclayout")
    gds = write_gds(lay, gds_dir / f"{cell.name}.gds")
    save_records(cell.name, lay.flares, gds_dir)
    magic.gds_to_mag(gds, cell.name, mag_dir, work_dir / cell.name)
    write_lef(cell, lay, lef_dir)


def _build_one(args) -> tuple[str, float, str | None]:
    from unro.layout.errors import CellError
    cell, dirs = args
    t0 = time.monotonic()
    try:
        build_cell(cell, *dirs)
    except CellError as e:
        return cell.name, time.monotonic() - t0, str(e)
    return cell.name, time.monotonic() - t0, None


def jobs() -> int:
    from unro.tools import cores
    return cores(8)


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
    from unro.layout.lef import write_site
    write_site(VIEWS / "lef")
    res = build_all([cells()[n] for n in names], BUILD / "gds", BUILD / "mag", VIEWS / "lef", BUILD / "work",
                    echo=lambda m: print(m, flush=True))
    (BUILD / "build_times.txt").write_text("".join(f"{n} {t:.2f}\n" for n, (t, _) in sorted(res.items())))
    failed = [n for n, (_, e) in res.items() if e]
    if failed:
        print(f"{len(failed)} cell(s) failed: {' '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


def _check_one(name: str):
    from unro.signoff.checks import check_cell
    try:
        return check_cell(cells()[name]), None
    except Exception as e:     # a tool failure in one cell must not hide the others' results
        return None, f"{name}: {e}"


def stage_check(names: list[str]) -> int:
    from unro.signoff.report import write_cells_report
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
        from unro.char import estimator
        write_cells_report(results, ROOT / "reports" / "cells.md")
        estimator.report([estimator.fit(c) for c in estimator.CORNERS], ROOT / "reports" / "estimator_fit.md")
    return 1 if bad else 0


def stage_verilog(names: list[str]) -> int:
    from unro.views import verilog
    print(f"wrote {verilog.write()}")
    return 0


def stage_docs(names: list[str]) -> int:
    from unro.views import compare, datasheet, flare_report, models
    from unro.char import codes, vernier
    bench = codes.run()             # once: reports/codes.md and the coded cells' datasheets
    print(f"wrote {vernier.write(cres=bench)}")
    print(f"wrote {flare_report.write(ROOT / 'reports' / 'flare.md')}")   # needs the checks and the Liberty
    for n in names:
        print(f"wrote {datasheet.write(n, bench)}", flush=True)
    print(f"wrote {compare.write()}")
    print(f"wrote {models.write()}")
    return 0


def stage_lib(argv: list[str]) -> int:
    """Characterise (char) and write the Liberty files and reports/char.md (views)."""
    from unro.char.nldm import characterise, reuse
    from unro.tech.corners import CORNERS
    from unro.views.liberty import balance_section, write_liberty, write_report
    ap = argparse.ArgumentParser(prog="python -m unro lib", description=stage_lib.__doc__)
    ap.add_argument("--corner", action="append", choices=list(CORNERS), help="default: all three")
    ap.add_argument("--gds", type=Path, default=BUILD / "gds", help="GDS directory (build/gds)")
    ap.add_argument("--force", action="store_true", help="simulate even if saved results match their inputs")
    a = ap.parse_args(argv)
    corners = a.corner or list(CORNERS)
    t0 = time.monotonic()
    # saved results of the same GDS, registry and bench code are what a rerun would give (the runs
    # are deterministic): reuse them, so that a change to a writer costs seconds, not a quarter hour
    res = None if a.force or a.gds != BUILD / "gds" else reuse(corners, a.gds)
    reused = res is not None
    if not reused:        # a corner's old decks and logs go first: what is left is this run's
        import shutil
        for c in corners:
            for d in (BUILD / "char" / c, *(BUILD / "char" / b / c for b in ("pinpower", "seq", "tristate"))):
                shutil.rmtree(d, ignore_errors=True)
    res = res or characterise(corners, gds_dir=a.gds)
    for c, r in res.items():
        path = write_liberty(r, ROOT / "views" / "lib")
        print(f"{c}: {sum(1 for _ in r.arcs)} arcs in {r.seconds:.1f} s{' (saved results)' if reused else ''} "
              f"-> {path.relative_to(ROOT)}")
    write_report(res, ROOT / "reports" / "char.md", wall=None if reused else time.monotonic() - t0)
    if "tt_025C_1v80" in res:
        with open(ROOT / "reports" / "char.md", "a") as fh:
            fh.write(balance_section(ROOT / "views" / "lib" / "unro12t_tt_025C_1v80.lib"))
    return 0


def _per_cell(stage):
    """A stage over cell names (default: every cell of the registry)."""
    def run(argv: list[str]) -> int:
        names = argv or list(cells())
        unknown = [n for n in names if n not in cells()]
        if unknown:
            print(f"unknown cell(s): {' '.join(unknown)} (not in cells/library.toml)", file=sys.stderr)
            return 2
        return stage(names)
    return run


def stage_placers(argv: list[str]) -> int:
    """Stand-in and lclayout on every cell, each signed off; the record the cells stage chooses by."""
    from unro.char.placer import main as placers
    if argv:
        print("python -m unro placers takes no arguments: it runs every cell", file=sys.stderr)
        return 2
    return placers(jobs())


def stage_block(argv: list[str]) -> int:
    from unro.block.__main__ import main as block
    return block(argv)


def stage_mutations(argv: list[str]) -> int:
    from unro.proof.mutate import main as mutations
    return mutations(argv)


def stage_unmet(argv: list[str]) -> int:
    from unro.proof.unmet import main as unmet
    return unmet(argv)


STAGES = {"cells": _per_cell(stage_cells), "placers": stage_placers, "check": _per_cell(stage_check), "lib": stage_lib,
          "verilog": _per_cell(stage_verilog), "docs": _per_cell(stage_docs), "block": stage_block,
          "mutations": stage_mutations, "unmet": stage_unmet}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv or argv[0] not in STAGES:
        print(__doc__, file=sys.stderr)
        return 2
    stage, rest = argv[0], argv[1:]
    from unro.tools import missing
    if stage != "unmet" and (gone := missing()):
        print("unro needs what the chip machine has; missing here:\n  " + "\n  ".join(gone), file=sys.stderr)
        return 3
    return STAGES[stage](rest)


if __name__ == "__main__":
    sys.exit(main())
