"""Sign-off of a merged block GDS: Magic drc(full) and the kit's KLayout deck on the whole
layout, and netgen LVS of the Magic-extracted block against the routed Verilog with our cells'
CDL as the reference below it (a schematic that was never derived from the layout)."""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from unro.block.platform import platform_files
from unro.tools import klayout_drc, magic, netgen
from unro.tools.magic import ToolError, run_logged


@dataclass
class Signoff:
    magic: dict[str, int]      # rule -> error boxes
    klayout: dict[str, int]    # category -> items
    lvs: str                   # netgen's final line
    lvs_match: bool
    seconds: dict[str, float]

    @property
    def clean(self) -> bool:
        return not self.magic and not self.klayout and self.lvs_match


def lvs(gds: Path, top: str, verilog: Path, cdl: Path, work: Path) -> netgen.LvsResult:
    """Hierarchical Magic extraction of ``top``; netgen reads our CDL, then the routed Verilog
    into the same netlist, and compares (fill and tap cells are empty subcircuits, as in the kit)."""
    work = Path(work).resolve()
    layout = magic.extract_lvs(gds, top, work)
    report = work / f"netgen_{top}.txt"
    if report.exists():
        report.unlink()
    script = work / "lvs.tcl"
    script.write_text(
        "# written by unro.block.signoff\n"
        f"set l [readnet spice {layout}]\n"
        f"set s [readnet spice {Path(cdl).resolve()}]\n"
        f"readnet verilog {Path(verilog).resolve()} $s\n"
        f'lvs "$l {top}" "$s {top}" {netgen.SETUP} {report}\n'
        "quit\n")
    log = work / f"netgen_{top}.log"
    rc = run_logged(["netgen", "-batch", "source", str(script)], work, log, "netgen.block")
    if not report.is_file():
        raise ToolError(f"netgen block lvs: no report (exit {rc})", log)
    return netgen.parse_report(report)


def signoff(gds: Path, top: str, verilog: Path, platform: Path, work: Path) -> Signoff:
    """DRC (both decks) and LVS, side by side."""
    work = Path(work).resolve()
    cdl = platform_files(platform)["cdl"]
    secs: dict[str, float] = {}

    def timed(name, f, *a):
        t0 = time.monotonic()
        try:
            return f(*a)
        finally:
            secs[name] = time.monotonic() - t0

    with ThreadPoolExecutor(3) as ex:
        m = ex.submit(timed, "magic_drc", magic.drc, gds, top, work / "magic_drc")
        k = ex.submit(timed, "klayout_drc", klayout_drc.run, gds, top, work / "klayout_drc")
        v = ex.submit(timed, "lvs", lvs, gds, top, verilog, cdl, work / "lvs")
        r = v.result()
        return Signoff(m.result(), k.result(), r.final_line, r.match, secs)
