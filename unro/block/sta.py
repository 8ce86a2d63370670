"""Timing of a routed block: OpenROAD extracts the routed wires (the RC corner of the Liberty corner,
RC_CORNER), OpenSTA
reads our Liberty at a corner and the block's SDC (flow/block/sta.tcl) and writes the block's SDF.
For the DCO the ring is cut at the start gate (set_disable_timing in the SDC); the period the
Liberty implies is the delay once around the loop for a rising plus a falling edge at its input."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from unro import ROOT
from unro.block.platform import platform_files
from unro.tools import openroad

SCRIPT = ROOT / "flow" / "block" / "sta.tcl"

#: the RC corner each Liberty corner is timed with: the kit's own OpenRCX rules (the sets OpenLane
#: uses, from Calibre-extracted patterns), nominal wires with tt, the slowest (largest R and C) with
#: ss, the fastest with ff. ss is the setup corner: slow devices on slow wires. (The platform's
#: rcx_patterns.rules, sky130hs's, stays for ORFS's own steps.)
RC_CORNER = {"tt_025C_1v80": "nom", "ss_100C_1v60": "max", "ff_n40C_1v95": "min"}


def rc_rules(corner: str) -> Path:
    """The kit's OpenRCX rules file of ``corner``'s RC corner."""
    from unro.tools import PDK, PDK_ROOT
    if corner not in RC_CORNER:
        raise KeyError(f"{corner}: no RC corner stated (unro.block.sta.RC_CORNER)")
    p = PDK_ROOT / PDK / "libs.tech" / "openlane" / f"rules.openrcx.{PDK}.{RC_CORNER[corner]}.calibre"
    if not p.is_file():
        raise FileNotFoundError(f"{p}: the kit's {RC_CORNER[corner]} RC rules are missing")
    return p


@dataclass
class Timing:
    corner: str
    wns: float                 # ns, setup
    whs: float                 # ns, hold
    tns: float
    setup_report: Path
    hold_report: Path
    ring_ns: dict[str, float]  # 'rise'/'fall' -> ns once around the cut loop (start -> last stage)
    seconds: float
    worst_setup: str = ""      # "startpoint -> endpoint" of the worst setup path
    worst_hold: str = ""
    sampling: dict = field(default_factory=dict)   # setup/hold -> (path, slack ns) to the sample pins
    sdf: Path | None = None    # the block's SDF at this corner (cell and interconnect delays, checks)
    power: dict = field(default_factory=dict)      # group -> {internal, switching, leakage, total} W (report_power)
    limit_violations: dict = field(default_factory=dict)   # 'max_slew' / 'max_capacitance' -> count

    @property
    def ring_mhz(self) -> float | None:
        if set(self.ring_ns) != {"rise", "fall"}:
            return None
        return 1e3 / (self.ring_ns["rise"] + self.ring_ns["fall"])


def _loop_delay(report: Path, last: str) -> float:
    """ns from the ring's input port to the output pin ``last`` (the last stage) in a full path report."""
    for ln in report.read_text().splitlines():
        f = ln.split()
        if len(f) >= 4 and f[3] == last:
            return float(f[1])
    raise ValueError(f"{report}: no pin {last} on the path")


def timing(odb: Path, liberty: Path, sdc: Path, platform: Path, work: Path, corner: str, *,
           ring: tuple[str, str, str] | None = None, sample_pins: str | None = None) -> Timing:
    """``ring`` = (input port, output port, pin of the loop's last stage), for the implied frequency;
    ``sample_pins`` a pattern of the sampling flip-flops' data pins (the TDC's own worst paths)."""
    import time
    files = platform_files(platform)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = {"UNRO_TECH_LEF": str(files["tech_lef"]), "UNRO_CELL_LEF": str(files["cell_lef"]),
           "UNRO_ODB": str(odb), "UNRO_LIBERTY": str(liberty), "UNRO_SDC": str(sdc),
           "UNRO_RCX": str(rc_rules(corner)), "UNRO_OUT": str(work)}
    if ring:
        env |= {"UNRO_RING_FROM": ring[0], "UNRO_RING_TO": ring[1]}
    if sample_pins:
        env["UNRO_SAMPLE_PINS"] = sample_pins
    t0 = time.monotonic()
    text = openroad.run(SCRIPT, work, env, f"sta_{corner}", n_threads=1)
    dt = time.monotonic() - t0
    get = lambda k: float(re.search(rf"^UNRO_{k} (\S+)", text, re.M)[1])
    loop = {e: _loop_delay(work / f"ring_{e}.rpt", ring[2]) for e in ("rise", "fall")} if ring else {}
    sampling = {k: (_worst(work / f"sample_{k}.rpt"), _slack(work / f"sample_{k}.rpt"))
                for k in ("setup", "hold")} if sample_pins else {}
    return Timing(corner, get("WNS"), get("WHS"), get("TNS"), work / "setup.rpt", work / "hold.rpt", loop, dt,
                  _worst(work / "setup.rpt"), _worst(work / "hold.rpt"), sampling, work / "block.sdf",
                  power(work / "power.rpt"),
                  {"max_slew": int(get("MAX_SLEW_VIOLATIONS")), "max_capacitance": int(get("MAX_CAP_VIOLATIONS"))})


def power(report: Path) -> dict[str, dict[str, float]]:
    """{group: {internal, switching, leakage, total}} in W from OpenSTA's report_power (groups
    Sequential, Combinational, Clock, Macro, Pad, Total)."""
    out = {}
    for ln in report.read_text().splitlines():
        f = ln.split()
        if len(f) >= 5 and f[0] in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"):
            try:
                out[f[0].lower()] = dict(zip(("internal", "switching", "leakage", "total"), map(float, f[1:5])))
            except ValueError:
                continue
    if "total" not in out:
        raise ValueError(f"{report}: no power groups")
    inst = report.with_name("power_sample.rpt")
    if inst.is_file():      # report_power -instances: internal switching leakage total name
        rows = [ln.split() for ln in inst.read_text().splitlines()]
        rows = [list(map(float, f[:4])) for f in rows if len(f) == 5 and re.fullmatch(r"[-+\d.e]+", f[0])]
        if not rows:
            raise ValueError(f"{inst}: no instances")
        out["sampling"] = {k: sum(r[i] for r in rows) for i, k in enumerate(("internal", "switching", "leakage", "total"))}
        out["sampling"]["instances"] = len(rows)
    return out



def _paths(report: Path) -> list[tuple[str, float]]:
    """('startpoint -> endpoint', slack ns) of every path in a report_checks report."""
    out = []
    for block in re.split(r"^(?=Startpoint: )", report.read_text(), flags=re.M)[1:]:
        s, e = re.search(r"^Startpoint: (\S+)", block, re.M), re.search(r"^Endpoint: (\S+)", block, re.M)
        m = re.search(r"^\s*(-?[\d.]+)\s+slack", block, re.M)
        if s and e and m:
            out.append((f"{s[1]} -> {e[1]}", float(m[1])))
    return out


def _worst(report: Path) -> str:
    """The path of least slack over every path group of a report."""
    paths = _paths(report)
    return min(paths, key=lambda p: p[1])[0] if paths else ""


def _slack(report: Path) -> float:
    """The least slack (ns) in a report_checks report."""
    paths = _paths(report)
    if not paths:
        raise ValueError(f"{report}: no path with a slack")
    return min(p[1] for p in paths)
