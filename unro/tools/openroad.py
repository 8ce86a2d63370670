"""OpenROAD wrapper: run one of our Tcl scripts in batch mode.

    openroad -exit -no_init -threads N script.tcl

with ``cwd=workdir``, stdin closed and the script's inputs passed as ``UNRO_*`` environment
variables. Our scripts print ``UNRO_OK`` as their last line; a non-zero exit or a missing
``UNRO_OK`` raises :class:`ToolError` naming the last ``[ERROR ...]`` line and the log.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from unro.tools.magic import ToolError, run_logged


def threads() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def count_drc_report(path: Path) -> int:
    """Number of violations in a detailed_route ``-output_drc`` report (one ``violation type:``
    line each; an absent report is 0)."""
    if not path.exists():
        return 0
    return sum(1 for ln in path.read_text().splitlines() if ln.strip().startswith("violation type"))


def run(script: Path, workdir: Path, env: dict[str, str], name: str, *, timeout: float = 1800,
        n_threads: int | None = None) -> str:
    """Run ``script``; return the log text."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not Path(script).is_file():
        raise ToolError(f"openroad: no such script {script}")
    n = n_threads or threads()
    log = workdir / f"{name}.log"
    rc = run_logged(["openroad", "-exit", "-no_init", "-threads", str(n), str(Path(script).resolve())],
                    workdir, log, f"openroad_{name}", timeout,
                    # idle OpenMP threads wait passively: spinning ones slowed a run beside other
                    # tools from 10 s to 50 s (seen here, 8 cores)
                    env={"OMP_WAIT_POLICY": "PASSIVE", **env, "UNRO_THREADS": str(n)})
    text = log.read_text(errors="replace")
    if rc != 0 or not re.search(r"^UNRO_OK$", text, re.M):
        errs = [ln for ln in text.splitlines() if "[ERROR" in ln or ln.startswith("Error")]
        raise ToolError(f"openroad {name}: failed (exit {rc}){': ' + errs[-1] if errs else ''}", log)
    return text
