"""OpenROAD wrapper: place and route a structural netlist of unro12t cells on LEF alone.

:func:`route` writes run-time copies of its inputs into ``workdir`` (the kit's tech LEF, our
site and cell LEFs, the netlist and the script; nothing of the kit is copied into the
repository), then runs

    openroad -exit -no_init -threads N script.tcl

with ``cwd=workdir``, stdin closed and the inputs passed as ``UNRO_*`` environment variables
(see flow/smoke/smoke.tcl). The script prints ``UNRO_SUMMARY ...`` and ``UNRO_OK`` at its end;
a non-zero exit, a missing ``UNRO_OK`` or a missing output raises :class:`ToolError`.

No Liberty is read: ``link_design`` links a structural netlist against LEF masters, and the
placement and routing steps used are not timing-driven.
"""
from __future__ import annotations

import os
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from unro.tools.magic import ToolError, run_logged

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
#: the sky130hd platform's tech LEF (layers, vias, rules; no cells)
TECH_LEF = FLOW_HOME / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef"


@dataclass
class RouteResult:
    """Outcome of one OpenROAD place-and-route run."""
    violations: int              # detailed-route DRC violations (from the DRC report)
    instances: int               # instances in the block (netlist + taps)
    placed: int                  # of which placed
    signal_nets: int             # signal nets with two or more terminals
    unrouted: list[str]          # signal nets without wires after detailed routing
    seconds: float               # wall time of the OpenROAD run
    def_path: Path
    odb_path: Path
    drc_report: Path
    log: Path
    workdir: Path
    router_violations: int | None = None   # the router's own final count, from the log
    warnings: list[str] = field(default_factory=list)


def threads() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def count_drc_report(path: Path) -> int:
    """Number of violations in a detailed_route ``-output_drc`` report (one
    ``violation type:`` line each; an empty or absent-violation report is 0)."""
    if not path.exists():
        return 0
    return sum(1 for ln in path.read_text().splitlines() if ln.strip().startswith("violation type"))


def route(verilog: Path, top: str, cell_lefs: list[Path], site_lef: Path, script: Path,
          workdir: Path, *, tap_cell: str, tap_distance: float, n_threads: int | None = None,
          tech_lef: Path = TECH_LEF, timeout: float = 900) -> RouteResult:
    """Place and route ``verilog`` (module ``top``) with ``script``; results under ``workdir``."""
    workdir = Path(workdir).resolve()
    if workdir.exists():
        shutil.rmtree(workdir)
    inp = workdir / "in"
    inp.mkdir(parents=True)
    for p in [verilog, site_lef, script, tech_lef, *cell_lefs]:
        if not Path(p).is_file():
            raise ToolError(f"openroad: no such input {p}")
    # run-time copies: the run reads only files under workdir
    tlef = Path(shutil.copy(tech_lef, inp / Path(tech_lef).name))
    slef = Path(shutil.copy(site_lef, inp / Path(site_lef).name))
    clefs = [Path(shutil.copy(p, inp / Path(p).name)) for p in cell_lefs]
    v = Path(shutil.copy(verilog, inp / Path(verilog).name))
    tcl = Path(shutil.copy(script, inp / Path(script).name))
    out = workdir / "out"
    out.mkdir()
    n = n_threads or threads()
    env = {
        "UNRO_TECH_LEF": str(tlef), "UNRO_SITE_LEF": str(slef),
        "UNRO_CELL_LEFS": " ".join(str(p) for p in clefs), "UNRO_VERILOG": str(v),
        "UNRO_TOP": top, "UNRO_TAP_CELL": tap_cell, "UNRO_TAP_DISTANCE": f"{tap_distance:g}",
        "UNRO_THREADS": str(n), "UNRO_OUT": str(out),
    }
    log = workdir / "openroad.log"
    old = {k: os.environ.get(k) for k in env}
    os.environ.update(env)          # run_logged passes os.environ (via tool_env) to the child
    t0 = time.monotonic()
    try:
        rc = run_logged(["openroad", "-exit", "-no_init", "-threads", str(n), str(tcl)],
                        workdir, log, "openroad_route", timeout)
    finally:
        for k, val in old.items():
            if val is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = val
    dt = time.monotonic() - t0
    text = log.read_text(errors="replace")
    if rc != 0 or "UNRO_OK" not in text:
        errs = [ln for ln in text.splitlines() if "[ERROR" in ln or ln.startswith("Error")]
        raise ToolError(f"openroad: failed (exit {rc}){': ' + errs[-1] if errs else ''}", log)
    m = re.search(r"UNRO_SUMMARY instances (\d+) placed (\d+) signal_nets (\d+) unrouted (\d+)", text)
    if not m:
        raise ToolError("openroad: no summary line", log)
    drc = out / "route_drc.rpt"
    res = RouteResult(
        violations=count_drc_report(drc), instances=int(m[1]), placed=int(m[2]),
        signal_nets=int(m[3]), unrouted=re.findall(r"^UNRO_UNROUTED (\S+)", text, re.M),
        seconds=dt, def_path=out / f"{top}.def", odb_path=out / f"{top}.odb", drc_report=drc,
        log=log, workdir=workdir,
        warnings=sorted(set(re.findall(r"\[WARNING [A-Z]+-\d+\][^\n]*", text))))
    counts = re.findall(r"[Nn]umber of violations = (\d+)", text)
    if counts:
        res.router_violations = int(counts[-1])
    for p in (res.def_path, res.odb_path):
        if not p.is_file():
            raise ToolError(f"openroad: {p} not written", log)
    return res
