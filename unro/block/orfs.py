"""Run OpenROAD-flow-scripts on a design with the assembled unro12t platform.

ORFS is driven through its own Makefile, one top-level target per step, so that each step's wall
time is measured here and a failure names the step. WORK_HOME puts every ORFS output under
``work`` (ORFS writes ``$WORK_HOME/{results,logs,reports,objects}/$PLATFORM/$DESIGN_NICKNAME/base``),
which the caller keeps under build/. The platform is passed by PLATFORM_DIR, so nothing is
installed into the flow.

    python -m unro.block.orfs [DESIGN_CONFIG] [UNTIL]     # default flow/counter/config.mk, finish
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from unro import BUILD, ROOT

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
FLOW_VARIANT = "base"


class OrfsError(RuntimeError):
    """An ORFS step failed; ``step`` is the make target and ``log`` the log it last wrote."""

    def __init__(self, step: str, log: Path | None, detail: str = ""):
        super().__init__(f"ORFS step '{step}' failed" + (f": {detail}" if detail else "")
                         + f" (log: {log})")
        self.step, self.log = step, log


@dataclass
class OrfsResult:
    work: Path
    results: Path
    logs: Path
    reports: Path
    gds: Path | None = None              # 6_final.gds (cells merged by KLayout)
    verilog: Path | None = None          # 6_final.v
    def_path: Path | None = None         # 6_final.def
    odb: Path | None = None              # 6_final.odb
    route_drc: int | None = None         # detailed-route violations (5_route_drc.rpt)
    antenna: int | None = None           # nets with antenna violations after routing
    step_seconds: dict[str, float] = field(default_factory=dict)   # wall time per make target
    substep_seconds: dict[str, float] = field(default_factory=dict)  # per ORFS log, as it reports


def _read_make_var(config: Path, name: str) -> str:
    m = re.search(rf"^\s*export\s+{name}\s*[:?]?=\s*(\S+)", config.read_text(), re.M)
    if not m:
        raise ValueError(f"{config}: no {name}")
    return m.group(1)


def count_route_drc(rpt: Path) -> int:
    """Violations in ORFS's detailed-route report (``5_route_drc.rpt``), read as
    unro.tools.openroad reads our own flow's: a missing report or a line it cannot read raises."""
    from unro.tools.openroad import count_drc_report
    return count_drc_report(rpt)


def count_antenna(log: Path) -> int:
    """Net violations from the last ``check_antennas`` summary (ANT-0002, "Found N net violations")
    in a route log. A log that is not there, or holds no such summary, raises: the check did not
    run (or its output changed), which is never 0 violations."""
    log = Path(log)
    if not log.is_file():
        raise OrfsError("route", log, "no route log: the antenna check's result is unknown")
    hits = re.findall(r"Found (\d+) net violations", log.read_text(errors="replace"))
    if not hits:
        raise OrfsError("route", log, "no check_antennas summary ('Found N net violations') in the route log")
    return int(hits[-1])


_ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)")


def log_seconds(log_dir: Path) -> dict[str, float]:
    """Elapsed time of every ORFS sub-step, read from the ``Elapsed time`` line of its log."""
    out = {}
    for log in sorted(log_dir.glob("*.log")):
        m = None
        for m in _ELAPSED.finditer(log.read_text(errors="replace")):
            pass
        if m:
            h, mi, s = m.groups()
            out[log.stem] = int(h or 0) * 3600 + int(mi) * 60 + float(s)
    return out


def _newest_log(log_dir: Path) -> Path | None:
    logs = sorted(log_dir.glob("*.log"), key=lambda p: p.stat().st_mtime)
    return logs[-1] if logs else None


def run(design_config: Path, platform_dir: Path, work: Path, until: str = "finish") -> OrfsResult:
    """Run ORFS steps synth .. ``until`` for ``design_config`` on ``platform_dir`` under ``work``.

    Each step is ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=.. PLATFORM_DIR=.. FLOW_HOME=..
    WORK_HOME=work <step>``; its output goes to ``work/make_<step>.log``. Raises
    :class:`OrfsError` naming the step and the ORFS log it last wrote.
    """
    if until not in STEPS:
        raise ValueError(f"until must be one of {STEPS}")
    design_config, platform_dir, work = (Path(p).resolve() for p in (design_config, platform_dir, work))
    platform = _read_make_var(design_config, "PLATFORM")
    nickname = _read_make_var(design_config, "DESIGN_NAME")
    sub = Path(platform) / nickname / FLOW_VARIANT
    res = OrfsResult(work=work, results=work / "results" / sub, logs=work / "logs" / sub,
                     reports=work / "reports" / sub)
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME))
    env.pop("MAKEFLAGS", None)
    base = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={design_config}",
            f"PLATFORM_DIR={platform_dir}", f"FLOW_HOME={FLOW_HOME}", f"WORK_HOME={work}"]
    for step in STEPS[:STEPS.index(until) + 1]:
        mlog = work / f"make_{step}.log"
        t0 = time.monotonic()
        with open(mlog, "w") as fh:         # no time limit: a step ends with make's own status
            p = subprocess.run(base + [step], cwd=FLOW_HOME, env=env, stdin=subprocess.DEVNULL,
                               stdout=fh, stderr=subprocess.STDOUT)
        res.step_seconds[step] = time.monotonic() - t0
        if p.returncode != 0:
            tail = [ln for ln in mlog.read_text(errors="replace").splitlines() if "ERROR" in ln]
            raise OrfsError(step, _newest_log(res.logs) or mlog,
                            (tail[-1] if tail else f"make exit {p.returncode}") + f"; make log {mlog}")

    res.substep_seconds = log_seconds(res.logs)
    if STEPS.index(until) >= STEPS.index("route"):
        res.route_drc = count_route_drc(res.reports / "5_route_drc.rpt")
        res.antenna = count_antenna(res.logs / "5_2_route.log")
    if until == "finish":
        for attr, name in (("gds", "6_final.gds"), ("verilog", "6_final.v"),
                           ("def_path", "6_final.def"), ("odb", "6_final.odb")):
            path = res.results / name
            if not path.is_file():
                raise OrfsError("finish", _newest_log(res.logs), f"no {path}")
            setattr(res, attr, path)
    return res


def main(argv: list[str]) -> int:
    from unro.block.platform import assemble
    config = Path(argv[0]) if argv else ROOT / "flow" / "counter" / "config.mk"
    until = argv[1] if len(argv) > 1 else "finish"
    plat = assemble()
    r = run(config, plat, BUILD / "orfs" / config.parent.name, until)
    for k, v in r.step_seconds.items():
        print(f"step {k:10s} {v:8.1f} s")
    print(f"route DRC {r.route_drc}, antenna nets {r.antenna}")
    print(f"GDS {r.gds}\nV {r.verilog}\nDEF {r.def_path}\nODB {r.odb}")
    return 0 if (until != "finish" or r.route_drc == 0) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
