"""Abstract view: one LEF MACRO per cell, plus the SITE definition, written from the drawn layout.

Every routing-layer shape (li1, mcon, met1) is in the LEF: a pin's PORT holds all of them that its
net carries (li1 pin shape, and any met1 of the same net over it, which would otherwise take the
pin's access points), every other shape is OBS. Input pins carry ANTENNAGATEAREA, output pins
ANTENNADIFFAREA, both measured on the shapes. Output is deterministic (sorted, fixed format): building twice gives
identical bytes.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from unro.layout import nets
from unro.layout.geom import Box, Layout
from unro.source.library import CellDef
from unro.tech import layers as Ly
from unro.tech.row import HEIGHT, SITE_W

SITE = "unro12t"
CLASS = {"logic": "CORE", "seq": "CORE", "tie": "CORE TIEHIGH", "tap": "CORE WELLTAP",
         "fill": "CORE SPACER", "decap": "CORE SPACER", "diode": "CORE ANTENNACELL"}     # the kit's fill_N and decap_N are CORE SPACER


def size(name: str, lef_dir: Path) -> tuple[float, float]:
    """(width, height) of a cell from its LEF's SIZE statement."""
    path = lef_dir / f"{name}.lef"
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.M)
    if not m:
        raise ValueError(f"{path}: no SIZE")
    return float(m.group(1)), float(m.group(2))


def _rect(b: Box) -> str:
    return f"RECT {b[0]:.3f} {b[1]:.3f} {b[2]:.3f} {b[3]:.3f} ;"


def site_lef() -> str:
    return (f"VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\nSITE {SITE}\n"
            f"  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE {SITE_W:.3f} BY {HEIGHT:.3f} ;\nEND {SITE}\n\nEND LIBRARY\n")


def to_kdb(lay: Layout) -> tuple[kdb.Layout, kdb.Cell]:
    """Our drawn shapes as a klayout.db cell (1 nm) with every pin label, as the GDS will hold them."""
    kl = kdb.Layout()
    kl.dbu = nets.DBU
    cell = kl.create_cell(lay.name)
    n = lambda v: int(round(v / nets.DBU))
    for l, (x0, y0, x1, y1) in lay.rects:
        cell.shapes(kl.layer(l.layer, l.datatype)).insert(kdb.Box(n(x0), n(y0), n(x1), n(y1)))
    for net, shapes in lay.pins.items():
        for l, (x0, y0, x1, y1) in shapes:
            if l in nets.LABELS:
                cell.shapes(kl.layer(l.layer, l.datatype)).insert(kdb.Box(n(x0), n(y0), n(x1), n(y1)))
                lab = nets.LABELS[l][0]
                cell.shapes(kl.layer(lab.layer, lab.datatype)).insert(kdb.Text(net, n((x0 + x1) / 2), n((y0 + y1) / 2)))
    return kl, cell


def _layers(net_regions: dict[str, kdb.Region], indent: str) -> list[str]:
    out = []
    for lname in nets.ROUTING:
        rs = nets.rects(net_regions.get(lname, kdb.Region()))
        if rs:
            out.append(f"{indent}LAYER {lname} ;")
            out += [f"{indent}  {_rect(b)}" for b in rs]
    return out


def macro_lef(cell: CellDef, lay: Layout) -> str:
    """One MACRO. Every li1, mcon and met1 shape of the cell is written: in the PORT of the pin
    whose net it carries (so the router can reach the pin from any of it), otherwise in OBS."""
    kind = CLASS[cell.kind]
    if cell.kind == "tie" and "LO" in cell.outputs:
        kind = "CORE TIELOW"
    out = [f"MACRO {cell.name}", f"  CLASS {kind} ;", "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {cell.name} ;",
           f"  SIZE {lay.width:.3f} BY {HEIGHT:.3f} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    kl, kc = to_kdb(lay)
    all_nets, regs = nets.nets(kl, kc)
    by_name: dict[str, nets.Net] = {}
    for net in all_nets:
        if len(net.names) > 1:
            raise ValueError(f"{cell.name}: pins {' '.join(sorted(net.names))} are shorted in the layout")
        for name in net.names:
            by_name[name] = net
    used: list[nets.Net] = []
    for pin in list(cell.inputs) + list(cell.outputs):
        if not any(l == Ly.LI1 for l, _ in lay.pins.get(pin, [])):
            raise ValueError(f"{cell.name}: pin {pin} has no li1 pin shape")
        net = by_name[pin]
        used.append(net)
        direction = "INPUT" if pin in cell.inputs else "OUTPUT"
        gate, diff = net.gate_area(regs["diff"]), net.diff_area()
        if direction == "OUTPUT" and diff <= 0:
            raise ValueError(f"{cell.name}: output {pin} has no diffusion on its net")
        if direction == "INPUT" and gate <= 0 and diff <= 0:
            raise ValueError(f"{cell.name}: input {pin} reaches neither a gate nor a diffusion")
        out += [f"  PIN {pin}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        if gate > 0:
            out.append(f"    ANTENNAGATEAREA {gate:.4f} ;")
        if diff > 0:
            out.append(f"    ANTENNADIFFAREA {diff:.4f} ;")
        out += ["    PORT"] + _layers(net.shapes, "      ") + ["    END", f"  END {pin}"]
    for pin, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        net = by_name.get(pin)
        if net is None:
            raise ValueError(f"{cell.name}: no met1 rail labelled {pin}")
        used.append(net)
        out += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT"]
        out += _layers(net.shapes, "      ") + ["    END", f"  END {pin}"]
    for pin, use, layer in (("VNB", "GROUND", "pwell"), ("VPB", "POWER", "nwell")):
        shapes = [b for l, b in lay.pins.get(pin, [])]
        out += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT",
                f"      LAYER {layer} ;"] + [f"        {_rect(b)}" for b in shapes] + ["    END", f"  END {pin}"]
    obs: dict[str, kdb.Region] = {}
    for net in all_nets:
        if any(net is u for u in used):
            continue
        for lname in nets.ROUTING:
            obs.setdefault(lname, kdb.Region()).insert(net.region(lname))
    obs_lines = _layers(obs, "    ")
    if obs_lines:
        out += ["  OBS"] + obs_lines + ["  END"]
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
