"""Icarus Verilog wrapper: compile with ``iverilog -g2012``, simulate with ``vvp``.

Both run in the caller's ``workdir`` with their logs there (``<name>.compile.log``,
``<name>.log``); the simulation's output is returned as text.

Back-annotation (``sdf=True``): ``-gspecify`` keeps the models' specify blocks, ``-ginterconnect``
builds the ports' nets so that INTERCONNECT delays have a place to go, ``-Tmax`` takes the
last value of each SDF triple (OpenSTA writes ``(min::max)`` with no typical value, and Icarus's
default, typical, would then annotate nothing, silently), and ``vvp -sdf-warn`` prints every SDF
warning. What Icarus 13 does not support it reports and skips (vpi/sdf_parse.y): a TIMINGCHECK
block (always reported, even without -sdf-warn) and a COND path (reported under -sdf-warn); its
timing checks in the models are ignored too ("Timing checks are not supported" at compile time).
:func:`sdf_messages` sorts the SDF lines of a log into those notices and everything else.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from unro.tools.magic import ToolError, run_logged


def run(sources: list[Path], name: str, workdir: Path, *, sdf: bool = False,
        defines: tuple[str, ...] = ()) -> str:
    """Compile ``sources`` (``iverilog -g2012``, ``-D`` each of ``defines``) and run the result
    (``vvp``); return its output. ``sdf``: for an SDF-annotated simulation (see above)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ToolError(f"{tool} not found on PATH: Icarus Verilog (iverilog, vvp) is needed to "
                            "simulate the Verilog models")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    log, sim = workdir / f"{name}.compile.log", workdir / f"{name}.vvp"
    cmd = ["iverilog", "-g2012"] + (["-gspecify", "-ginterconnect", "-Tmax"] if sdf else []) + [f"-D{d}" for d in defines]
    cmd += ["-o", str(sim)] + [str(Path(s).resolve()) for s in sources]
    if run_logged(cmd, workdir, log, f"iverilog {name}") != 0:
        raise ToolError(f"iverilog {name}: compilation failed", log)
    log = workdir / f"{name}.log"
    if run_logged(["vvp", "-n", str(sim)] + (["-sdf-warn"] if sdf else []), workdir, log, f"vvp {name}") != 0:
        raise ToolError(f"vvp {name}: simulation failed", log)
    return log.read_text(errors="replace")


UNSUPPORTED = {"TIMINGCHECK": re.compile(r"^\s*\(TIMINGCHECK\b"), "COND": re.compile(r"^\s*\(COND\b")}


def sdf_messages(log: str, sdf: Path) -> dict[str, list[str]]:
    """The SDF lines of a simulation log, sorted: "unsupported", Icarus's notice that it skips a
    TIMINGCHECK block or a COND path, each checked to point at such a line of ``sdf`` (so every
    other entry was read and matched); "other", every other SDF warning or error (an unmatched
    path or port, a syntax error, an undefined value), none of which a clean annotation has."""
    lines = Path(sdf).read_text().splitlines()
    out: dict[str, list[str]] = {"unsupported": [], "other": []}
    for msg in re.findall(r"^SDF (?:WARNING|ERROR)[^\n]*", log, re.M):
        m = re.search(r":(\d+): (TIMINGCHECK|COND) not supported\.$", msg)
        ok = m and 0 < int(m[1]) <= len(lines) and UNSUPPORTED[m[2]].match(lines[int(m[1]) - 1])
        out["unsupported" if ok else "other"].append(msg)
    return out
