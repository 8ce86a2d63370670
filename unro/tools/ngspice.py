"""ngspice wrapper: one batch process per deck, with the kit's combined model library.

The kit's spinit is copied beside the deck as .spiceinit (run-time copy under build/, never
committed). Results are read from `.meas` lines printed as `name = value`.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from unro.tools.magic import ToolError, run_logged

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MODELS = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
SPINIT = PDK_ROOT / PDK / "libs.tech" / "combined" / "spinit"

#: CPU seconds a deck may use before it counts as hung. A CPU limit, not a wall-clock one: the
#: benches start dozens of decks side by side, and on 2 cores (40 decks, each with a twentieth of a
#: core) a wall-clock timeout of this size stopped decks that were only waiting their turn.
CPU_LIMIT = 1800
#: wall-clock backstop for a deck that hangs without using CPU
WALL_LIMIT = 6 * 3600


def run(deck_text: str, name: str, workdir: Path, *, cpu: float = CPU_LIMIT) -> str:
    """Run `deck_text` in batch mode; return the log text. Raise ToolError on failure."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    # one thread: ngspice's OpenMP device evaluation sums in a varying order, and the last digits of
    # a table would then differ from run to run (seen in internal power)
    # decks of one corner run side by side in one folder: write .spiceinit by atomic rename, so an
    # ngspice starting meanwhile never reads a truncated copy (it then ran without ngbehavior=hsa,
    # and one corner's tables came out about 1 % different, run to run)
    init = SPINIT.read_text() + "\nset num_threads=1\n"
    tmp = workdir / f".spiceinit.{name}.{os.getpid()}"
    tmp.write_text(init)
    os.replace(tmp, workdir / ".spiceinit")
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    rc = run_logged(["ngspice", "-b", deck.name], workdir, log, f"ngspice {name}", WALL_LIMIT, cpu=cpu)
    text = log.read_text(errors="replace")
    if rc != 0 or re.search(r"^\s*(Error|ERROR)\b", text, re.M):
        raise ToolError(f"ngspice {name}: failed (exit {rc})", log)
    return text


def measures(text: str) -> dict[str, float]:
    """`name = value` lines of .meas results (failed measures are absent)."""
    out = {}
    for m in re.finditer(r"^\s*([a-z_][\w]*)\s*=\s*([-+0-9.eE]+)", text, re.M | re.I):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """The port order of `.subckt cell ...` (Magic's order differs from the CDL's)."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(spice).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{spice}: no .subckt {cell}")
    return m.group(1).split()
