"""Icarus Verilog wrapper: compile with ``iverilog -g2012``, simulate with ``vvp``.

Both run in the caller's ``workdir`` with their logs there (``<name>.compile.log``,
``<name>.log``); the simulation's output is returned as text.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from unro.tools.magic import ToolError, run_logged


def run(sources: list[Path], name: str, workdir: Path, *, timeout: float = 300) -> str:
    """Compile ``sources`` (``iverilog -g2012``) and run the result (``vvp``); return its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ToolError(f"{tool} not found on PATH: Icarus Verilog (iverilog, vvp) is needed to "
                            "simulate the Verilog models")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    log, sim = workdir / f"{name}.compile.log", workdir / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(sim)] + [str(Path(s).resolve()) for s in sources]
    if run_logged(cmd, workdir, log, f"iverilog {name}", timeout) != 0:
        raise ToolError(f"iverilog {name}: compilation failed", log)
    log = workdir / f"{name}.log"
    if run_logged(["vvp", "-n", str(sim)], workdir, log, f"vvp {name}", timeout) != 0:
        raise ToolError(f"vvp {name}: simulation failed", log)
    return log.read_text(errors="replace")
