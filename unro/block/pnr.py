"""Place and route a structural netlist of our cells with OpenROAD (flow/block/pnr.tcl), on the
assembled platform: its tech LEF, merged cell LEF and the platform's tracks, taps and power grid,
so a hand-written block and an ORFS run share one floorplan recipe."""
from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from unro import ROOT
from unro.block.platform import platform_files
from unro.tools import openroad

SCRIPT = ROOT / "flow" / "block" / "pnr.tcl"
FILL = ("unro12t_decap_x8", "unro12t_decap_x4", "unro12t_fill_x1")   # largest first
DIODE = "unro12t_diode"
TAP = "unro12t_tap"


@dataclass
class Routed:
    top: str
    verilog: Path            # routed netlist with power pins (the LVS reference's top level)
    def_path: Path
    odb: Path
    masters: dict[str, int]  # instances per master, taps and fillers included
    route_violations: int    # detailed-route DRC report
    antenna_violations: int  # check_antennas after detailed routing
    unrouted: list[str]
    die: tuple[float, float]
    core: tuple[float, float]
    seconds: float
    log: Path
    warnings: list[str] = field(default_factory=list)


def place_and_route(netlist: Path, top: str, platform: Path, work: Path, *, utilisation: float = 40,
                    density: float = 0.6, fill: tuple[str, ...] = FILL) -> Routed:
    """Route ``top`` of ``netlist``; everything under ``work`` (removed first). ``fill``: the filler
    masters, largest first."""
    work = Path(work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    (work / "out").mkdir(parents=True)
    files = platform_files(platform)
    v = Path(shutil.copy(netlist, work / Path(netlist).name))
    env = {"UNRO_TECH_LEF": str(files["tech_lef"]), "UNRO_CELL_LEF": str(files["cell_lef"]),
           "UNRO_PLATFORM": str(platform), "UNRO_VERILOG": str(v), "UNRO_TOP": top,
           "UNRO_UTIL": f"{utilisation:g}", "UNRO_DENSITY": f"{density:g}",
           "UNRO_FILL": " ".join(fill), "UNRO_DIODE": DIODE, "UNRO_OUT": str(work / "out"),
           "TAP_CELL_NAME": TAP}
    t0 = time.monotonic()
    text = openroad.run(SCRIPT, work, env, "pnr")
    dt = time.monotonic() - t0
    out = work / "out"
    area = re.search(r"^UNRO_AREA die (\S+) (\S+) core (\S+) (\S+)", text, re.M)
    ant = re.search(r"^UNRO_ANTENNA (\d+)", text, re.M)
    if not area or not ant:
        raise openroad.ToolError("openroad pnr: no summary lines", work / "pnr.log")
    r = Routed(top, out / f"{top}.v", out / f"{top}.def", out / f"{top}.odb",
               {m: int(n) for m, n in re.findall(r"^UNRO_MASTER (\S+) (\d+)", text, re.M)},
               openroad.count_drc_report(out / "route_drc.rpt"), int(ant[1]),
               re.findall(r"^UNRO_UNROUTED (\S+)", text, re.M),
               (float(area[1]), float(area[2])), (float(area[3]), float(area[4])), dt, work / "pnr.log",
               sorted(set(re.findall(r"\[WARNING [A-Z]+-\d+\][^\n]*", text))))
    for p in (r.verilog, r.def_path, r.odb):
        if not p.is_file():
            raise openroad.ToolError(f"openroad pnr: {p} not written", r.log)
    return r
