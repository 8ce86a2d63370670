"""KLayout DRC wrapper: the kit's full deck ``libs.tech/klayout/drc/sky130A_mr.drc``.

Runs the ``klayout`` binary on PATH (0.30.x), not the Python module, on the deck as if by

    klayout -b -r sky130A_mr.drc -rd input=X.gds -rd top_cell=TOP -rd report=X.lyrdb
            -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=N

through a driver that runs it on each layout of a list (see :func:`run_many`).

All paths are passed absolute (the deck resolves a relative report path against the input
GDS's directory). The deck checks FEOL/BEOL widths, spacings, enclosures and implants
(npc, nsdm/psdm), which Magic derives itself; it does not check taps or latch-up (Magic does).

:func:`run_many` runs the same deck on several layouts in one KLayout process
(``klayout_drc_many.rb``, each layout in a DRC engine of its own): KLayout's start-up, about 2 s
of CPU, is more than the deck takes on a standard cell, and a cell's sign-off runs it in two
contexts.
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from pathlib import Path

from . import cores
from .magic import PDK, PDK_ROOT, TIMINGS, ToolError, run_logged  # noqa: F401 (re-export)

DECK = PDK_ROOT / PDK / "libs.tech" / "klayout" / "drc" / f"{PDK}_mr.drc"


def parse_lyrdb(lyrdb: Path) -> dict[str, int]:
    """Count ``<item>`` entries per category (quotes stripped, e.g. ``poly.1a``)."""
    root = ET.parse(lyrdb).getroot()
    out: dict[str, int] = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip()
        cat = ".".join(p.strip("'") for p in cat.split("'.'")) if "'.'" in cat else cat.strip("'")
        out[cat] = out.get(cat, 0) + 1
    return out


DRIVER = Path(__file__).with_name("klayout_drc_many.rb")


def run(gds: Path, top: str, workdir: Path, *, threads: int | None = None) -> dict[str, int]:
    """Run the deck on ``top`` in ``gds``; return ``{category: item count}`` (empty = clean).

    Writes ``workdir/klayout_<top>.lyrdb``, ``.log`` and ``.sh`` (the command line).
    """
    return run_many([(gds, top)], workdir, threads=threads)[0]


def run_many(jobs: list[tuple[Path, str]], workdir: Path, *, threads: int | None = None) -> list[dict[str, int]]:
    """Run the deck on each ``(gds, top)`` of ``jobs`` in one KLayout process; per job, in order,
    ``{category: item count}``. Writes ``workdir/klayout_<top>.lyrdb`` per job, and one ``.jobs``
    (a line "gds|top|report" per job), ``.log`` and ``.sh`` (the command line) named after the
    first job's top cell. A job whose report is
    missing or unreadable, or a failed run, raises ToolError naming the job and the log."""
    if not jobs:
        return []
    gdss = [Path(g).resolve() for g, _ in jobs]
    for g in gdss:
        if not g.is_file():
            raise ToolError(f"klayout drc: no such GDS {g}")
    tops = [t for _, t in jobs]
    if len(set(tops)) != len(tops) or any(c in t for t in tops for c in "|\n"):
        raise ValueError(f"klayout drc: top cells must be distinct names without '|': {tops}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    reports = [workdir / f"klayout_{t}.lyrdb" for t in tops]
    log = workdir / f"klayout_{tops[0]}.log"
    for r in reports:
        r.unlink(missing_ok=True)
    thr = threads or cores(8)
    spec = workdir / f"klayout_{tops[0]}.jobs"
    spec.write_text("".join(f"{g}|{t}|{r}\n" for g, t, r in zip(gdss, tops, reports)))
    cmd = ["klayout", "-b", "-r", str(DRIVER), "-rd", f"deck={DECK}", "-rd", f"jobs={spec}", "-rd", f"thr={thr}"]
    (workdir / f"klayout_{tops[0]}.sh").write_text(
        "# written by unro.tools.klayout_drc\n" + " ".join(f"'{c}'" for c in cmd) + "\n")
    rc = run_logged(cmd, workdir, log, "klayout_drc.run")
    out = []
    for t, r in zip(tops, reports):
        if rc != 0 or not r.is_file():
            raise ToolError(f"klayout drc: failed on {t} (exit {rc}, report {'missing' if not r.is_file() else 'present'})", log)
        try:
            out.append(parse_lyrdb(r))
        except ET.ParseError as e:
            raise ToolError(f"klayout drc: unreadable report {r}: {e}", log) from e
    return out
