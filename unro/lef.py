"""Abstract view: one LEF MACRO per cell, plus the SITE definition, written from the drawn layout.

A signal pin's PORT is every li1 rectangle connected to its pin shape; all other li1 goes to OBS.
Power pins are the met1 rails. Output is deterministic (sorted, fixed format): building twice gives
identical bytes.
"""
from __future__ import annotations

import re
from pathlib import Path

from unro import layers as Ly
from unro.geom import Box, Layout
from unro.library import CellDef
from unro.row import HEIGHT, SITE_W

SITE = "unro12t"
CLASS = {"logic": "CORE", "seq": "CORE", "tie": "CORE TIEHIGH", "tap": "CORE WELLTAP",
         "fill": "CORE SPACER", "decap": "CORE SPACER"}     # the kit's fill_N and decap_N are CORE SPACER


def size(name: str, lef_dir: Path) -> tuple[float, float]:
    """(width, height) of a cell from its LEF's SIZE statement."""
    path = lef_dir / f"{name}.lef"
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.M)
    if not m:
        raise ValueError(f"{path}: no SIZE")
    return float(m.group(1)), float(m.group(2))


def _touch(a: Box, b: Box) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def li_groups(lay: Layout) -> list[list[Box]]:
    """li1 rectangles grouped by connectivity (touching or overlapping)."""
    rects = sorted({b for l, b in lay.rects if l == Ly.LI1})
    groups: list[list[Box]] = []
    for b in rects:
        hit = [g for g in groups if any(_touch(b, o) for o in g)]
        merged = [b] + [o for g in hit for o in g]
        groups = [g for g in groups if g not in hit] + [merged]
    return [sorted(g) for g in groups]


def _rect(b: Box) -> str:
    return f"RECT {b[0]:.3f} {b[1]:.3f} {b[2]:.3f} {b[3]:.3f} ;"


def site_lef() -> str:
    return (f"VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\nSITE {SITE}\n"
            f"  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE {SITE_W:.3f} BY {HEIGHT:.3f} ;\nEND {SITE}\n\nEND LIBRARY\n")


def macro_lef(cell: CellDef, lay: Layout) -> str:
    kind = CLASS[cell.kind]
    if cell.kind == "tie" and "LO" in cell.outputs:
        kind = "CORE TIELOW"
    out = [f"MACRO {cell.name}", f"  CLASS {kind} ;", "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {cell.name} ;",
           f"  SIZE {lay.width:.3f} BY {HEIGHT:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    groups = li_groups(lay)
    used: set[int] = set()
    for pin in list(cell.inputs) + list(cell.outputs):
        shapes = [b for l, b in lay.pins.get(pin, []) if l == Ly.LI1]
        if not shapes:
            raise ValueError(f"{cell.name}: pin {pin} has no li1 pin shape")
        port = set(shapes)
        for i, g in enumerate(groups):
            if any(_touch(s, b) for s in shapes for b in g):
                port.update(g)
                used.add(i)
        direction = "INPUT" if pin in cell.inputs else "OUTPUT"
        out += [f"  PIN {pin}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT",
                "      LAYER li1 ;"] + [f"        {_rect(b)}" for b in sorted(port)] + ["    END", f"  END {pin}"]
    for pin, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        rails = [b for l, b in lay.pins.get(pin, []) if l == Ly.MET1]
        out += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                "      LAYER met1 ;"] + [f"        {_rect(b)}" for b in rails] + ["    END", f"  END {pin}"]
    for pin, use, layer in (("VNB", "GROUND", "pwell"), ("VPB", "POWER", "nwell")):
        shapes = [b for l, b in lay.pins.get(pin, [])]
        out += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT",
                f"      LAYER {layer} ;"] + [f"        {_rect(b)}" for b in shapes] + ["    END", f"  END {pin}"]
    obs = sorted(b for i, g in enumerate(groups) if i not in used for b in g)
    if obs:
        out += ["  OBS", "    LAYER li1 ;"] + [f"      {_rect(b)}" for b in obs] + ["  END"]
    out.append(f"END {cell.name}")
    return "\n".join(out) + "\n"


def write_lef(cell: CellDef, lay: Layout, lef_dir: Path) -> Path:
    lef_dir.mkdir(parents=True, exist_ok=True)
    path = lef_dir / f"{cell.name}.lef"
    text = "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + macro_lef(cell, lay) + "\nEND LIBRARY\n"
    path.write_text(text)
    return path


def write_site(lef_dir: Path) -> Path:
    lef_dir.mkdir(parents=True, exist_ok=True)
    path = lef_dir / f"{SITE}_site.lef"
    path.write_text(site_lef())
    return path
