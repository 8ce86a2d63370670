"""KLayout DRC wrapper: the kit's full deck ``libs.tech/klayout/drc/sky130A_mr.drc``.

Runs the ``klayout`` binary on PATH (0.30.x), not the Python module:

    klayout -b -r sky130A_mr.drc -rd input=X.gds -rd top_cell=TOP -rd report=X.lyrdb
            -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=N

All paths are passed absolute (the deck resolves a relative report path against the input
GDS's directory). The deck checks FEOL/BEOL widths, spacings, enclosures and implants
(npc, nsdm/psdm), which Magic derives itself; it does not check taps or latch-up (Magic does).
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


def run(gds: Path, top: str, workdir: Path, *, threads: int | None = None) -> dict[str, int]:
    """Run the deck on ``top`` in ``gds``; return ``{category: item count}`` (empty = clean).

    Writes ``workdir/klayout_<top>.lyrdb``, ``.log`` and ``.sh`` (the command line).
    """
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"klayout drc: no such GDS {gds}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"klayout_{top}.lyrdb"
    log = workdir / f"klayout_{top}.log"
    if report.exists():
        report.unlink()
    thr = threads or cores(8)
    cmd = ["klayout", "-b", "-r", str(DECK),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={thr}"]
    (workdir / f"klayout_{top}.sh").write_text(
        "# written by unro.tools.klayout_drc\n" + " ".join(f"'{c}'" for c in cmd) + "\n")
    rc = run_logged(cmd, workdir, log, "klayout_drc.run")
    if rc != 0 or not report.is_file():
        raise ToolError(f"klayout drc: failed (exit {rc}, report {'missing' if not report.is_file() else 'present'})", log)
    try:
        return parse_lyrdb(report)
    except ET.ParseError as e:
        raise ToolError(f"klayout drc: unreadable report {report}: {e}", log) from e
