"""The cell registry (cells/library.toml): one source for layout, views and tests."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

from unro import ROOT

CELLS = ROOT / "cells"


@dataclass(frozen=True)
class CellDef:
    name: str
    kind: str                      # logic | seq | tie | tap | fill | decap
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: str | None
    description: str
    cdl_dir: Path = CELLS
    base: str | None = None        # for a flared variant: the plain cell whose CDL it shares
    three_state: str | None = None  # Liberty three_state of the output (high impedance when true)
    enable: str | None = None      # input states in which the cell drives: the side states of its arcs
    clock: str | None = None       # sequential: rising-edge clock (flip-flop)
    next_state: str | None = None  # sequential: the data the state takes
    clear: str | None = None       # sequential: asynchronous clear, active high
    settle: float = 1.0            # characterisation windows this many times longer (slow cells)
    family: str | None = None      # registry `footprint`: the family resizing may swap within
    dont_use: bool = False         # never picked by synthesis, buffering or resizing
    dont_touch: bool = False       # a placed instance is never resized, removed or buffered through

    @property
    def flared(self) -> bool:
        return self.base is not None

    @property
    def schematic(self) -> str:
        """The .SUBCKT name in the CDL (a flared variant has its plain twin's schematic)."""
        return self.base or self.name

    @property
    def cdl(self) -> Path:
        return self.cdl_dir / f"{self.schematic}.cdl"

    @property
    def has_devices(self) -> bool:
        return self.kind not in ("tap", "fill")

    @property
    def footprint(self) -> str | None:
        """Liberty `cell_footprint`. A cell that must never be swapped (dont_touch: the vernier
        pair, the delay units, the DCO and starved stages, every flared twin) gets its own name,
        not none: OpenROAD counts cells without a footprint as one family, and before footprints
        `report_equiv_cells -match_cell_footprint unro12t_vdly_slow` offered buf_x2 and vdly_fast."""
        return self.name if self.dont_touch else self.family

    @property
    def pins(self) -> tuple[str, ...]:
        return self.inputs + self.outputs


FLARED = "_fl"


@lru_cache(maxsize=None)
def cells(path: Path = CELLS / "library.toml") -> dict[str, CellDef]:
    """Every cell of the registry, each cell with devices followed by its flared twin `<cell>_fl`."""
    data = tomllib.loads(Path(path).read_text())
    out = {}
    for n, d in data.items():
        c = CellDef(n, d["kind"], tuple(d.get("inputs", [])), tuple(d.get("outputs", [])),
                    d.get("function"), d.get("description", ""), three_state=d.get("three_state"),
                    enable=d.get("enable"), clock=d.get("clock"), next_state=d.get("next_state"),
                    clear=d.get("clear"), settle=float(d.get("settle", 1.0)), family=d.get("footprint"),
                    dont_use=bool(d.get("dont_use", False)), dont_touch=bool(d.get("dont_touch", False)))
        if c.dont_touch and c.family:
            raise ValueError(f"{n}: a dont_touch cell has no footprint family (it must never be swapped)")
        out[n] = c
        if c.has_devices:
            # a flared twin is kept for hand-built delay lines: never picked, never swapped for its
            # plain cell (or the plain cell for it), never resized
            out[n + FLARED] = replace(c, name=n + FLARED, base=n, family=None, dont_use=True, dont_touch=True,
                                      description=c.description + " Source-side diffusion flares.")
    return out
