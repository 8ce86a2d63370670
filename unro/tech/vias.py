"""The block router's vias, read from the technology LEF it routes with (the sky130hd tech LEF of
OpenROAD-flow-scripts, copied into the platform at run time): what a pin must make room for.
Imports nothing of ours."""
from __future__ import annotations

import os
import re
from functools import lru_cache
from pathlib import Path

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
HD = FLOW_HOME / "platforms" / "sky130hd"
TECH_LEF = HD / "lef" / "sky130_fd_sc_hd.tlef"

Rect = tuple[float, float, float, float]


@lru_cache(maxsize=None)
def vias(path: Path = TECH_LEF) -> dict[str, dict[str, list[Rect]]]:
    """VIA name -> LEF layer -> rectangles (um, about the via's origin), every fixed VIA of the file."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path}: the router's technology LEF is missing (FLOW_HOME={FLOW_HOME})")
    out: dict[str, dict[str, list[Rect]]] = {}
    for m in re.finditer(r"^VIA (\S+)( DEFAULT)?\s*$(.*?)^END \1\s*$", Path(path).read_text(), re.M | re.S):
        layer, shapes = None, {}
        for ln in m.group(3).splitlines():
            if lm := re.match(r"\s*LAYER (\S+) ;", ln):
                layer = lm.group(1)
            elif rm := re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", ln):
                shapes.setdefault(layer, []).append(tuple(float(v) for v in rm.groups()))
        out[m.group(1)] = shapes
    return out


def pin_via(path: Path = TECH_LEF) -> tuple[Rect, list[Rect]]:
    """(the mcon cut of L1M1_PR, the met1 landings a via on a li1 pin needs: per orientation the
    bounding box of L1M1_PR's met1 and M1M2_PR's met1, so that the router can go on to met2)."""
    v = vias(path)
    for name in ("L1M1_PR", "L1M1_PR_R", "M1M2_PR", "M1M2_PR_R"):
        if name not in v:
            raise ValueError(f"{path}: no VIA {name}")
    cut = v["L1M1_PR"]["mcon"][0]
    lands = []
    for a, b in (("L1M1_PR", "M1M2_PR"), ("L1M1_PR_R", "M1M2_PR_R")):
        rs = v[a]["met1"] + v[b]["met1"]
        lands.append((min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs)))
    return cut, lands
