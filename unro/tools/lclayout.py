"""lclayout run as a process: its netlist in, a placed and routed GDS out (its own LVS must pass).

lclayout (PyPI ``lclayout``) runs in a subprocess with ``PYTHONHASHSEED=0`` (its output depends on
set order otherwise) and writes under ``<work>``. On any failure :class:`LclayoutError` carries the
log path and tail. What goes in (the CDL mapped to its netlist form) and what is made of its output
is unro.layout.lclayout's job.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from unro import ROOT

TECH = ROOT / "tech" / "lclayout_unro12t.py"

#: seconds of the last run per cell
TIMINGS: dict[str, float] = {}


class LclayoutError(RuntimeError):
    def __init__(self, msg: str, log: Path | None = None):
        tail = ""
        if log and log.exists():
            tail = "\n" + "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        super().__init__(f"{msg} (log: {log}){tail}")
        self.log = log


def _exe() -> list[str]:
    found = Path(sys.executable).with_name("lclayout")
    if found.exists():
        return [str(found)]
    which = shutil.which("lclayout")
    if which:
        return [which]
    return [sys.executable, "-c", "from lclayout.standalone import main; main()"]


def run(name: str, net: Path, work: Path, *, wmax: dict[str, float], tech: Path = TECH, placer: str = "meta",
        timeout: float = 600, extra: list[str] | None = None) -> Path:
    """Place and route cell ``name`` from lclayout's netlist ``net`` in ``work``; return the GDS
    path (lclayout's LVS must pass). ``wmax``: the widest n and p device (um), read by our tech file."""
    log = work / "lclayout.log"
    env = dict(os.environ, PYTHONHASHSEED="0", UNRO_ROOT=str(ROOT),
               UNRO_LCL_WMAX_N=f"{wmax['N']:g}", UNRO_LCL_WMAX_P=f"{wmax['P']:g}")
    env["PYTHONPATH"] = os.pathsep.join([str(ROOT)] + [p for p in [env.get("PYTHONPATH")] if p])
    cmd = _exe() + ["--cell", name, "--netlist", str(net), "--tech", str(tech),
                    "--output-dir", str(work), "--placer", placer, "--log", str(log)] + (extra or [])
    t0 = time.monotonic()
    try:
        p = subprocess.run(cmd, cwd=work, env=env, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise LclayoutError(f"lclayout {name}: timed out after {timeout} s", log) from e
    finally:
        TIMINGS[name] = time.monotonic() - t0
    with open(log, "a") as fh:
        fh.write(p.stdout.decode(errors="replace"))
    gds = work / f"{name}.gds"
    if p.returncode != 0 or not gds.exists():
        raise LclayoutError(f"lclayout {name}: exit {p.returncode}, no GDS or LVS failed", log)
    text = log.read_text(errors="replace")
    if "LVS result: SUCCESS" not in text:
        raise LclayoutError(f"lclayout {name}: its LVS did not report SUCCESS", log)
    return gds
