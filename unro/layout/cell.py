"""Stage 'cells': CDL -> placed and finished layout -> build/gds/<cell>.gds.

Two placers can build a cell with devices: the stand-ins (``place.py`` for chains of complementary
stages, ``matrix.py`` + ``route.py`` for series stacks, ``decap.py``) and lclayout
(``lclayout.py``). Each build lays the cell out with the stand-in and, where lclayout could be
narrower (:func:`unro.layout.lclayout.lower_bound`), with lclayout too, and ships the narrower;
a tie keeps the stand-in. lclayout's layout ships only if the sign-off record
(``reports/placer.toml``, written by ``python -m unro placers``) holds this very layout, and its
flared twin's, as clean: a layout that differs from what was signed off, or failed a check,
keeps the stand-in. So the choice depends only on the sources (the CDL, the code, the record)
and two builds give the same bytes. :func:`choose` says which and why.
"""
from __future__ import annotations

import copy
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from unro import BUILD, ROOT
from unro.layout import lclayout as lcl
from unro.layout.decap import decap_of, place_decap
from unro.layout.finish import finish, fill_cell, tap_cell
from unro.layout.flare import flare
from unro.layout.geom import Layout, write_gds  # noqa: F401  (write_gds: the stage's writer, used from here)
from unro.layout.matrix import place_matrix
from unro.layout.place import place
from unro.layout.stages import TopologyError, stages
from unro.source import cdl
from unro.source.library import FLARED, CellDef
from unro.tools.lclayout import LclayoutError

#: lclayout's layouts as signed off by `python -m unro placers` (unro.char.placer)
RECORD = ROOT / "reports" / "placer.toml"
STANDIN, LCLAYOUT = "stand-in", "lclayout"


@dataclass(frozen=True)
class Choice:
    placer: str                      # STANDIN or LCLAYOUT
    standin: float                   # the stand-in's width, um
    lclayout: float | None           # lclayout's width, um (None: not built)
    reason: str


def make_layout(cell: CellDef, work: Path | None = None) -> Layout:
    """The cell's shipped layout (flared for a flared twin); ``work``: lclayout's run directory."""
    if cell.kind == "tap":
        return tap_cell(cell.name)
    if cell.kind == "fill":
        return fill_cell(cell.name)
    lay, _ = choose(cell, work)
    if cell.flared:
        lay.flares = flare(lay)
    return lay


def read_schematic(cell: CellDef) -> cdl.Subckt:
    sub = cdl.read(cell.cdl, list(cell.pins))
    if sub.name != cell.schematic:
        raise cdl.CdlError(f"{cell.cdl}: .SUBCKT is named {sub.name}, the registry says {cell.schematic}")
    return sub


def standin(cell: CellDef, sub: cdl.Subckt | None = None) -> Layout:
    """The stand-in placers' layout (finished, not flared)."""
    sub = sub or read_schematic(cell)
    if cell.kind == "decap":
        return finish(place_decap(cell.name, decap_of(sub)))
    if cell.kind == "diode":       # drains only, no gate: placed and pinned like an output
        return finish(place_matrix(cell.name, sub, [], list(cell.inputs)))
    try:
        chain = stages(sub)
    except TopologyError:      # series stacks: the gate-matrix placer and its router
        return finish(place_matrix(cell.name, sub, list(cell.inputs), list(cell.outputs)))
    return finish(place(cell.name, chain, list(cell.inputs)))


def lclayout(cell: CellDef, work: Path | None = None) -> Layout:
    """lclayout's layout (finished, not flared); raises LclayoutError or ValueError saying why
    there is none."""
    return lcl.layout(cell.cdl, name=cell.name, out_root=work or BUILD / "lclayout", work_name=cell.name)


def choose(cell: CellDef, work: Path | None = None) -> tuple[Layout, Choice]:
    """The narrower clean layout of the two placers (unflared) and why (see the module)."""
    sub = read_schematic(cell)
    stand = standin(cell, sub)
    if why := cannot_win(sub, stand):
        return stand, decide(cell, stand, None, why)
    try:
        lay = lclayout(cell, work)
    except (LclayoutError, ValueError) as e:
        return stand, decide(cell, stand, None, str(e).splitlines()[0])
    choice = decide(cell, stand, lay, "")
    return (lay if choice.placer == LCLAYOUT else stand), choice


def cannot_win(sub: cdl.Subckt, stand: Layout) -> str | None:
    """Why lclayout need not run (it cannot be narrower than the stand-in), or None."""
    bound = lcl.lower_bound(sub)
    if bound < stand.width:
        return None
    return f"not run: it cannot be narrower than {bound:.2f} um (one device per {lcl.gate_pitch():.2f} um column)"


def twins(cell: CellDef, lay: Layout) -> dict[str, Layout]:
    """The plain and the flared twin of an (unflared) layout of ``cell``, by cell name."""
    base = cell.base or cell.name
    plain = copy.deepcopy(lay)
    plain.name = base
    flared = copy.deepcopy(lay)
    flared.name = base + FLARED
    flared.flares = flare(flared)
    return {base: plain, base + FLARED: flared}


def decide(cell: CellDef, stand: Layout, lay: Layout | None, why_not: str,
           record: dict | None = None) -> Choice:
    """The rule: lclayout's layout ships if it is strictly narrower than the stand-in's and the
    record holds it, and its flared twin, as signed off clean; otherwise the stand-in."""
    record = read_record() if record is None else record
    if lay is None:
        why_not = why_not.removeprefix(f"{cell.schematic}: ")      # the cell is named in the row
        return Choice(STANDIN, stand.width, None, why_not if why_not.startswith("lclayout") else f"lclayout {why_not}")
    if lay.width >= stand.width:
        return Choice(STANDIN, stand.width, lay.width,
                      f"lclayout not narrower ({lay.width:.2f} um against {stand.width:.2f} um)")
    for name, twin in twins(cell, lay).items():
        rec = record.get(name)
        if rec is None or rec.get("digest") != lcl.digest(twin):
            return Choice(STANDIN, stand.width, lay.width,
                          f"lclayout's layout of {name} is not the one signed off (run `python -m unro placers`)")
        if not rec.get("ok"):
            return Choice(STANDIN, stand.width, lay.width,
                          f"lclayout's {name} failed sign-off: {'; '.join(rec.get('problems', []))}")
    return Choice(LCLAYOUT, stand.width, lay.width,
                  f"lclayout narrower ({lay.width:.2f} um against {stand.width:.2f} um) and signed off")


@lru_cache(maxsize=1)
def _record(text: str) -> dict:
    return tomllib.loads(text)


def read_record(path: Path = RECORD) -> dict:
    """The sign-off record of lclayout's layouts: cell -> {digest, width, ok, problems}."""
    return _record(path.read_text()) if path.exists() else {}
