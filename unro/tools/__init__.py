"""Wrappers of the field's tools (Magic, netgen, KLayout, ngspice, OpenROAD, Icarus, lclayout): the only
place that starts a process. `missing` names what this machine lacks before a long run starts."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

#: setarch (util-linux) runs lclayout with address randomisation off: see unro.tools.lclayout
TOOLS = ("magic", "netgen", "ngspice", "klayout", "openroad", "sta", "yosys", "iverilog", "vvp", "setarch")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT_FILES = ("libs.tech/magic/sky130A.tech", "libs.tech/magic/sky130A.magicrc", "libs.tech/netgen/sky130A_setup.tcl",
             "libs.tech/klayout/drc/sky130A_mr.drc", "libs.tech/combined/sky130.lib.spice",
             "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
             # the RC corners of block timing (unro.block.sta.RC_CORNER)
             "libs.tech/openlane/rules.openrcx.sky130A.nom.calibre",
             "libs.tech/openlane/rules.openrcx.sky130A.max.calibre",
             "libs.tech/openlane/rules.openrcx.sky130A.min.calibre")


def cores(most: int | None = None) -> int:
    """The cores this process may run on (its affinity: taskset or CI's limit, not the machine's
    count), at most ``most``; one rule for every stage's worker and thread counts."""
    n = max(1, len(os.sched_getaffinity(0)))
    return min(n, most) if most else n


def missing() -> list[str]:
    """Tools not on PATH and kit files not under $PDK_ROOT/$PDK, each named."""
    out = [f"{t} (not on PATH)" for t in TOOLS if shutil.which(t) is None]
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow / "Makefile").is_file():
        out.append(f"OpenROAD-flow-scripts ({flow}/Makefile; set $FLOW_HOME)")
    kit = PDK_ROOT / PDK
    return out + [f"{kit / f} (kit file missing)" for f in KIT_FILES if not (kit / f.replace("sky130A", PDK)).is_file()]

