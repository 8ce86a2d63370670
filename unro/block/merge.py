"""Routed DEF + our cells' GDS -> one merged GDS, with ORFS's own KLayout scripts
(util/generate_klayout_tech.py, util/def2stream.py, run from $FLOW_HOME at run time): the
merged layout, not the router's view, is what DRC and LVS sign off."""
from __future__ import annotations

import os
import sys
from pathlib import Path

from unro.block.platform import platform_files
from unro.tools.magic import ToolError, run_logged

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def merge(def_path: Path, top: str, platform: Path, out: Path) -> Path:
    """Write ``out`` (GDS, top cell ``top``); every cell the DEF places must have a GDS."""
    files = platform_files(platform)
    out = Path(out).resolve()
    work = out.parent
    work.mkdir(parents=True, exist_ok=True)
    lyt = work / "klayout.lyt"
    log = work / "merge.log"
    rc = run_logged([sys.executable, str(FLOW_HOME / "util" / "generate_klayout_tech.py"),
                     "--template", str(files["lyt"]), "--output", str(lyt),
                     "--lef-files", str(files["tech_lef"]), str(files["cell_lef"]),
                     "--reference-dir", str(Path(def_path).resolve().parent)],
                    work, work / "klayout_tech.log", "klayout_tech")
    if rc != 0 or not lyt.is_file():
        raise ToolError("merge: generate_klayout_tech.py failed", work / "klayout_tech.log")
    if out.exists():
        out.unlink()
    gds = " ".join(str(p) for p in files["gds"])
    rc = run_logged(["klayout", "-zz", "-rd", f"design_name={top}", "-rd", f"in_def={Path(def_path).resolve()}",
                     "-rd", f"in_files={gds}", "-rd", "seal_file=", "-rd", f"out_file={out}",
                     "-rd", f"tech_file={lyt}", "-rd", "layer_map=",
                     "-r", str(FLOW_HOME / "util" / "def2stream.py")], work, log, "def2stream")
    text = log.read_text(errors="replace")
    if rc != 0 or not out.is_file() or "[ERROR]" in text:
        raise ToolError(f"merge: def2stream.py failed (exit {rc})", log)
    return out
