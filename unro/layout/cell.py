"""Stage 'cells': CDL -> placed and finished layout -> build/gds/<cell>.gds."""
from __future__ import annotations

from pathlib import Path

import gdstk

from unro.layout.decap import decap_of, place_decap
from unro.layout.finish import finish, fill_cell, tap_cell
from unro.layout.flare import flare
from unro.layout.geom import GDS_TIMESTAMP, Layout
from unro.layout.matrix import place_matrix
from unro.layout.place import place
from unro.layout.stages import TopologyError, stages
from unro.source import cdl
from unro.source.library import CellDef



def make_layout(cell: CellDef) -> Layout:
    if cell.kind == "tap":
        return tap_cell(cell.name)
    if cell.kind == "fill":
        return fill_cell(cell.name)
    sub = cdl.read(cell.cdl, list(cell.pins))
    if sub.name != cell.schematic:
        raise cdl.CdlError(f"{cell.cdl}: .SUBCKT is named {sub.name}, the registry says {cell.schematic}")
    if cell.kind == "decap":
        lay = finish(place_decap(cell.name, decap_of(sub)))
    elif cell.kind == "diode":       # drains only, no gate: placed and pinned like an output
        lay = finish(place_matrix(cell.name, sub, [], list(cell.inputs)))
    else:
        try:
            chain = stages(sub)
        except TopologyError:      # series stacks: the gate-matrix placer and its router
            lay = finish(place_matrix(cell.name, sub, list(cell.inputs), list(cell.outputs)))
        else:
            lay = finish(place(cell.name, chain, list(cell.inputs)))
    if cell.flared:
        lay.flares = flare(lay)
    return lay


def write_gds(lay: Layout, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("unro12t", unit=1e-6, precision=1e-9)
    lib.add(lay.to_gds())
    tmp = path.with_suffix(".tmp")
    lib.write_gds(tmp, timestamp=GDS_TIMESTAMP)
    tmp.replace(path)          # a failed build never leaves a half-written GDS
    return path
