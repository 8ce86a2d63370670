"""KLayout XOR of diff, poly, li1 and met1 against the kit's cells: no unro cell may equal one.

Every kit cell of sky130_fd_sc_hd is a candidate. A kit cell can equal ours only if its outline
is the same, so XOR runs against those; the kit cell of the same function (its twin) is XORed
too, always, so the report shows how far apart they are. Reads the kit GDS, copies nothing.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from unro.tech import layers as Ly

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
LAYERS = {"diff+tap": (Ly.DIFF, Ly.TAP), "poly": (Ly.POLY,), "li1": (Ly.LI1,), "met1": (Ly.MET1,)}
PREFIX = "sky130_fd_sc_hd__"
#: the kit cell of the same function and drive: for XOR and area comparison, never for geometry
KIT_TWIN = {"inv_x1": "inv_1", "inv_x2": "inv_2", "inv_x4": "inv_4", "inv_x8": "inv_8",
            "buf_x2": "buf_2", "buf_x4": "buf_4", "tiehi": "conb_1", "tielo": "conb_1",
            "tap": "tapvpwrvgnd_1", "vdly_fast": "buf_2", "vdly_slow": "dlygate4sd1_1",
            "fill_x1": "fill_1", "decap_x4": "decap_4", "decap_x8": "decap_8",
            "nand2_x1": "nand2_1", "dly_x1": "einvp_1", "dly_x2": "einvp_2", "csdly_x1": "einvp_1",
            "dco_x1": "einvp_1", "mux2_x1": "mux2_1", "tdcff_x1": "dfxtp_1", "rlat_x1": "dlrtp_1",
            "diode": "diode_2"}


@dataclass
class XorResult:
    cell: str
    same_outline: list[str]        # kit cells whose boundary equals ours
    equal_to: list[str]            # kit cells with empty XOR on every layer (must be empty)
    twin: str | None
    twin_xor_um2: dict[str, float]  # layer -> XOR area against the twin


def _regions(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region]:
    out = {}
    for name, ls in LAYERS.items():
        r = kdb.Region()
        for l in ls:
            li = layout.find_layer(l.layer, l.datatype)
            if li is not None:
                r += kdb.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    return out


def _outline(layout: kdb.Layout, cell: kdb.Cell) -> tuple[int, int]:
    li = layout.find_layer(Ly.PR_BOUNDARY.layer, Ly.PR_BOUNDARY.datatype)
    box = kdb.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else cell.bbox()
    if box.empty():
        box = cell.bbox()
    return box.width(), box.height()


@lru_cache(maxsize=1)
def _kit() -> tuple[kdb.Layout, dict[str, tuple[int, int]]]:
    kit = kdb.Layout()
    kit.read(str(KIT_GDS))
    return kit, {c.name: _outline(kit, c) for c in kit.each_cell() if c.name.startswith(PREFIX)}


def _area_um2(r: kdb.Region, dbu: float) -> float:
    return round(r.area() * dbu * dbu, 3)


def xor_cell(gds: Path, name: str, twin: str | None) -> XorResult:
    ours = kdb.Layout()
    ours.read(str(gds))
    if ours.dbu != _kit()[0].dbu:
        raise ValueError(f"{gds}: dbu {ours.dbu} differs from the kit's")
    kit, outlines = _kit()
    cell = ours.cell(name)
    mine = _regions(ours, cell)
    size = _outline(ours, cell)
    same = sorted(n for n, o in outlines.items() if o == size)
    equal = []
    for k in same:
        theirs = _regions(kit, kit.cell(k))
        if all((mine[n] ^ theirs[n]).is_empty() for n in LAYERS):
            equal.append(k)
    twin_xor = {}
    if twin and kit.cell(PREFIX + twin) is not None:
        theirs = _regions(kit, kit.cell(PREFIX + twin))
        twin_xor = {n: _area_um2(mine[n] ^ theirs[n], ours.dbu) for n in LAYERS}
    return XorResult(name, same, equal, twin, twin_xor)
