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

from unro.tools import cores
from unro.tools.magic import ToolError, run_logged


def threads() -> int:
    return cores()


#: the lines of a detailed_route ``-output_drc`` report, as this OpenROAD writes them (and reads
#: them back in its own DRC viewer): a violation is a ``violation type:`` line followed by its
#: ``srcs:``, an optional ``comment:`` and its ``bbox = ( x, y ) - ( x, y ) on Layer L`` line
_NUM = r"-?\d+(?:\.\d+)?"
_DRC_LINE = {
    "violation": re.compile(r"^\s*violation type: \S.*$"),
    "srcs": re.compile(r"^\s*srcs:.*$"),
    "comment": re.compile(r"^\s*comment:.*$"),
    "bbox": re.compile(rf"^\s*bbox = \(\s*{_NUM},\s*{_NUM}\s*\) - \(\s*{_NUM},\s*{_NUM}\s*\) on Layer \S+\s*$"),
}


def count_drc_report(path: Path) -> int:
    """Number of violations in a detailed_route ``-output_drc`` report.

    The router writes the report on every run, empty (0 violations) when the route is clean, so a
    report that is not there means the check did not run: that raises, as does any line that is not
    one of the report's own (``_DRC_LINE``) and a violation without its bbox. Blank lines are
    ignored."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: no route-DRC report (the router writes one, empty when the route is "
                        "clean): the check did not run")
    count, open_violation = 0, None
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        kind = next((k for k, rx in _DRC_LINE.items() if rx.match(line)), None)
        if kind is None or (kind != "violation" and open_violation is None):
            raise ToolError(f"{path}:{n}: a line the route-DRC count cannot read: {line.strip()[:80]!r}")
        if kind == "violation":
            if open_violation is not None:
                raise ToolError(f"{path}:{open_violation}: a violation without its bbox line")
            count, open_violation = count + 1, n
        elif kind == "bbox":
            open_violation = None
    if open_violation is not None:
        raise ToolError(f"{path}:{open_violation}: a violation without its bbox line")
    return count


def run(script: Path, workdir: Path, env: dict[str, str], name: str, *,
        n_threads: int | None = None) -> str:
    """Run ``script``; return the log text."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not Path(script).is_file():
        raise ToolError(f"openroad: no such script {script}")
    n = n_threads or threads()
    log = workdir / f"{name}.log"
    rc = run_logged(["openroad", "-exit", "-no_init", "-threads", str(n), str(Path(script).resolve())],
                    workdir, log, f"openroad_{name}",
                    # idle OpenMP threads wait passively: spinning ones slowed a run beside other
                    # tools from 10 s to 50 s (seen here, 8 cores)
                    env={"OMP_WAIT_POLICY": "PASSIVE", **env, "UNRO_THREADS": str(n)})
    text = log.read_text(errors="replace")
    if rc != 0 or not re.search(r"^UNRO_OK$", text, re.M):
        errs = [ln for ln in text.splitlines() if "[ERROR" in ln or ln.startswith("Error")]
        raise ToolError(f"openroad {name}: failed (exit {rc}){': ' + errs[-1] if errs else ''}", log)
    return text
