"""lclayout run as a process: its netlist in, a placed and routed GDS out (its own LVS must pass).

Its output is made repeatable here. lclayout keeps Transistor objects, and tuples holding None
(the diffusion gaps of its Euler tours), in sets and iterates over them while it places and
routes; on CPython 3.11 ``hash(None)`` is the address of the None object, and with address
space layout randomisation that address changes from one process to the next, so the set order,
and with it the choice among equally good placements and routes, changed between runs even with
``PYTHONHASHSEED`` fixed (a second run flipped tiehi's nfet). CPython 3.12 made ``hash(None)``
constant; we are on 3.11. So lclayout runs under ``setarch <arch> -R`` (personality
ADDR_NO_RANDOMIZE, for that process only) with ``PYTHONHASHSEED=0``: every hash is then the
same in every run on the same Python build, and so is the layout. Heap addresses do not enter
it: runs with a different environment size, output path and ``PYTHONMALLOC=malloc`` gave the
same shapes. Every option that steers it is passed explicitly (:data:`OPTIONS`).

On any failure :class:`LclayoutError` carries the log path and tail. What goes in (the CDL mapped
to its netlist form) and what is made of its output is unro.layout.lclayout's job.
"""
from __future__ import annotations

import os
import platform
import shutil
import subprocess
import sys
import time
from pathlib import Path

from unro import ROOT

TECH = ROOT / "tech" / "lclayout_unro12t.py"

#: seconds of the last run per cell
TIMINGS: dict[str, float] = {}

#: lclayout's options besides the placer, all at the values we rely on (its defaults today), so
#: that a new default cannot change a layout silently: Dijkstra signal router, PathFinder at most
#: 1000 iterations, one placement candidate (a placement that does not route fails the cell)
OPTIONS = ["--signal-router", "dijkstra", "--route-max-iter", "1000", "--place-max-candidates", "1"]
#: the placers we use by name (lclayout's --placer choices)
PLACERS = ("meta", "smt")


def no_aslr() -> list[str]:
    """The prefix that runs a command with address space randomisation off (see the module)."""
    return ["setarch", platform.machine(), "-R"]


class LclayoutError(RuntimeError):
    def __init__(self, msg: str, log: Path | None = None):
        tail = ""
        if log and log.exists():
            tail = "\n" + "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        super().__init__(f"{msg} (log: {log}){tail}" if log else msg)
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
        extra: list[str] | None = None) -> Path:
    """Place and route cell ``name`` from lclayout's netlist ``net`` in ``work``; return the GDS
    path (lclayout's LVS must pass). ``wmax``: the widest n and p device (um), read by our tech file."""
    env = dict(os.environ, PYTHONHASHSEED="0", UNRO_ROOT=str(ROOT),
               UNRO_LCL_WMAX_N=f"{wmax['N']:g}", UNRO_LCL_WMAX_P=f"{wmax['P']:g}")
    env["PYTHONPATH"] = os.pathsep.join([str(ROOT)] + [p for p in [env.get("PYTHONPATH")] if p])
    if placer not in PLACERS:
        raise ValueError(f"lclayout placer {placer!r}: we use {', '.join(PLACERS)}")
    work, net = Path(work).resolve(), Path(net).resolve()
    log = work / "lclayout.log"
    log.unlink(missing_ok=True)        # lclayout appends to its log
    cmd = no_aslr() + _exe() + ["--cell", name, "--netlist", str(net), "--tech", str(tech),
                                "--output-dir", str(work), "--placer", placer, "--log", str(log)] + OPTIONS + (extra or [])
    t0 = time.monotonic()
    try:        # no time limit: what lclayout may search is bounded by count (unro.layout.lclayout.plan)
        p = subprocess.run(cmd, cwd=work, env=env, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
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
