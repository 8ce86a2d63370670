"""The cell registry (cells/library.toml): one source for layout, views and tests."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from unro import ROOT

CELLS = ROOT / "cells"


@dataclass(frozen=True)
class CellDef:
    name: str
    kind: str                      # logic | tie | tap
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: str | None
    description: str
    cdl_dir: Path = CELLS

    @property
    def cdl(self) -> Path:
        return self.cdl_dir / f"{self.name}.cdl"

    @property
    def has_devices(self) -> bool:
        return self.kind != "tap"

    @property
    def pins(self) -> tuple[str, ...]:
        return self.inputs + self.outputs


@lru_cache(maxsize=None)
def cells(path: Path = CELLS / "library.toml") -> dict[str, CellDef]:
    data = tomllib.loads(Path(path).read_text())
    return {n: CellDef(n, d["kind"], tuple(d.get("inputs", [])), tuple(d.get("outputs", [])),
                       d.get("function"), d.get("description", "")) for n, d in data.items()}
