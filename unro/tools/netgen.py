"""netgen LVS wrapper.

Runs ``netgen -batch lvs "layout.spice CELL" "schematic.spice CELL"
$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl report.txt`` in ``workdir``.
netgen exits 0 even when the netlists differ, so the verdict is read from the report's
``Final result:`` paragraph. ``match`` is True only for ``Circuits match uniquely.`` with no
``Property errors were found.`` line (netgen prints the former even when W/L differ).

Schematic units: netgen compares the numbers as parsed, with SI suffixes: Magic writes
``w=0.65 l=0.15`` (microns, no suffix); a schematic with ``w=0.65`` or ``w=650000u``
(= 0.65) both match. Devices must be ``X... sky130_fd_pr__nfet_01v8`` etc. with full names.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .magic import PDK, PDK_ROOT, TIMINGS, ToolError, run_logged  # noqa: F401 (re-export)

SETUP = PDK_ROOT / PDK / "libs.tech" / "netgen" / f"{PDK}_setup.tcl"


def tolerance(model: str, setup: Path = SETUP) -> dict[str, float]:
    """The relative tolerances the setup file gives ``model``'s properties, e.g. {"w": 0.01,
    "l": 0.01}: read from the block (``set devices {}`` ...) that lists the model."""
    setup = Path(setup)
    if not setup.is_file():
        raise ToolError(f"netgen: no setup file {setup}")
    for block in re.split(r"^set devices \{\}\s*$", setup.read_text(), flags=re.M)[1:]:
        if re.search(rf"^lappend devices {re.escape(model)}\s*$", block, re.M):
            m = re.search(r"tolerance((?:\s*\{\w+ [\d.]+\})+)", block)
            if m:
                return {k: float(v) for k, v in re.findall(r"\{(\w+) ([\d.]+)\}", m[1])}
    raise ToolError(f"netgen: {setup} gives {model} no tolerance")


@dataclass
class LvsResult:
    match: bool
    final_line: str   # text after "Final result:", e.g. "Circuits match uniquely."
    report: Path


def parse_report(report: Path) -> LvsResult:
    text = report.read_text(errors="replace")
    m = re.search(r"^Final result:[ \t]*(.*?)(?:\n\s*\n|\Z)", text, re.M | re.S)
    if not m:
        raise ToolError("netgen: no 'Final result' in report", report)
    # netgen ends the paragraph with a line holding only "."
    lines = [ln.strip() for ln in m.group(1).splitlines() if ln.strip() not in ("", ".")]
    final = " ".join(lines)
    match = final.startswith("Circuits match uniquely") and "Property errors" not in final
    return LvsResult(match, final, report)


def lvs(layout_spice: Path, layout_cell: str, schematic: Path, schematic_cell: str,
        workdir: Path) -> LvsResult:
    """Compare ``layout_cell`` in ``layout_spice`` with ``schematic_cell`` in ``schematic``.

    Writes ``workdir/netgen_<layout_cell>.txt`` (report) and ``.log`` (stdout).
    Raises ToolError if netgen does not produce a report with a ``Final result`` line.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for f in (layout_spice, schematic):
        if not Path(f).is_file():
            raise ToolError(f"netgen lvs: no such netlist {f}")
    report = workdir / f"netgen_{layout_cell}.txt"
    log = workdir / f"netgen_{layout_cell}.log"
    if report.exists():
        report.unlink()
    cmd = ["netgen", "-batch", "lvs",
           f"{Path(layout_spice).resolve()} {layout_cell}",
           f"{Path(schematic).resolve()} {schematic_cell}",
           str(SETUP), str(report)]
    (workdir / f"netgen_{layout_cell}.sh").write_text(
        "# written by unro.tools.netgen\n" + " ".join(f"'{c}'" for c in cmd) + "\n")
    rc = run_logged(cmd, workdir, log, "netgen.lvs")
    if not report.is_file():
        raise ToolError(f"netgen lvs: no report (exit {rc})", log)
    try:
        return parse_report(report)
    except ToolError as e:
        raise ToolError(f"netgen lvs: no 'Final result' line (exit {rc})", log) from e
