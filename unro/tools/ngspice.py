"""ngspice wrapper: one batch process per deck, with the kit's combined model library.

The kit's spinit is copied beside the deck as .spiceinit (run-time copy under build/, never
committed). Results are read from `.meas` lines printed as `name = value`.

Decks name their corner through `lib_line`: a one-section copy of the kit's library file (the
section's own lines, its relative includes made absolute) under build/spice_lib. ngspice reads
every section's includes of a `.lib` file before it picks one; on the kit's combined file that is
6.7 s of a deck's start, on the one-section copy 0.3 s, with the same models and the same results
(tests/test_tools.py compares the two on each corner).
"""
from __future__ import annotations

import os
import re
import threading
from pathlib import Path

from unro import BUILD
from unro.tools import cores
from unro.tools.magic import ToolError, run_logged

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MODELS = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
SPINIT = PDK_ROOT / PDK / "libs.tech" / "combined" / "spinit"
SECTIONS = BUILD / "spice_lib"
#: ngspice processes of this Python process that run at once: one per core it may use. A stage
#: starts its decks from many threads (make lib: about 70); more processes than cores only share
#: them, and each then takes more CPU time: four constraint decks at once on one core took 48 s of
#: CPU, one after another 38 s (the caches of a core are refilled at every switch). Fewer at once
#: also holds the memory down: a 2-core CI run stayed under 2.2 GB for the whole machine, where
#: make lib alone had used about 10 GB.
SLOTS = threading.BoundedSemaphore(cores())


def section_lib(section: str, models: Path | None = None) -> Path:
    """A library file holding only `section` of `models` (default MODELS), its `.include` and
    `.lib` paths made absolute. Raise ToolError if the file or the section is missing."""
    import hashlib
    models = Path(models or MODELS).resolve()
    if not models.is_file():
        raise ToolError(f"model library {models} not found (is PDK_ROOT/PDK right?)")
    text = models.read_text(errors="replace")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b[^\n]*$", text, re.M | re.S | re.I)
    if not m:
        raise ToolError(f"{models}: no section .lib {section}")

    def absolute(mm: re.Match) -> str:
        path = mm.group(2).strip('"\'')
        return f"{mm.group(1)}{(models.parent / path).resolve() if not Path(path).is_absolute() else path}{mm.group(3)}"
    body = re.sub(r"^(\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", absolute, m.group(1), flags=re.M | re.I)
    out = f"* section {section} of {models}, its paths made absolute (unro.tools.ngspice.section_lib)\n" \
          f".lib {section}{body}.endl {section}\n"
    key = hashlib.sha256(str(models).encode()).hexdigest()[:10]
    path = SECTIONS / f"{models.stem}_{key}_{section}.spice"
    if not (path.is_file() and path.read_text() == out):     # decks of one corner start side by side
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(f".{path.name}.{os.getpid()}")
        tmp.write_text(out)
        os.replace(tmp, path)
    return path


def lib_line(section: str) -> str:
    """The deck line that loads corner `section` of the current MODELS."""
    return f".lib {section_lib(section)} {section}"


def run(deck_text: str, name: str, workdir: Path) -> str:
    """Run `deck_text` in batch mode; return the log text. Raise ToolError on failure."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    # one thread: ngspice's OpenMP device evaluation sums in a varying order, and the last digits of
    # a table would then differ from run to run (seen in internal power)
    # decks of one corner run side by side in one folder: write .spiceinit by atomic rename, so an
    # ngspice starting meanwhile never reads a truncated copy (it then ran without ngbehavior=hsa,
    # and one corner's tables came out about 1 % different, run to run)
    # KLU, not ngspice's default Sparse 1.3: the same circuits solved in 7 to 10 % less CPU time (a
    # coded cell's arc deck 52.5 -> 48.9 s, a constraint deck 9.2 -> 8.3 s)
    init = SPINIT.read_text() + "\nset num_threads=1\noption klu\n"
    tmp = workdir / f".spiceinit.{name}.{os.getpid()}"
    tmp.write_text(init)
    os.replace(tmp, workdir / ".spiceinit")
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    with SLOTS:
        rc = run_logged(["ngspice", "-b", deck.name], workdir, log, f"ngspice {name}")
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
