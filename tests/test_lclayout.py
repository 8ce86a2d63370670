"""lclayout with our technology file (tech/lclayout_unro12t.py): it places and routes the small
cells and passes its own LVS; after unro.layout.lclayout.prepare and unro.layout.finish.finish the cell
is clean in Magic full DRC and the kit's KLayout deck between taps, and netgen matches the CDL.

lclayout is pinned in pyproject.toml; its output is not fully deterministic even with
PYTHONHASHSEED=0, so the tests check properties, not geometry.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

import lclayout  # noqa: F401 - pinned in pyproject.toml: a missing install fails here, loudly

from unro import BUILD, ROOT

from unro.layout import lclayout as lcl
from unro.layout.cell import write_gds
from unro.layout.finish import tap_cell
from unro.signoff.arrays import between_taps
from unro.source import cdl
from unro.tools import klayout_drc, magic, netgen

WORK = BUILD / "test" / "lclayout"
CELLS = ["unro12t_inv_x1", "unro12t_tiehi"]


@pytest.fixture(scope="module")
def ctx_dir() -> Path:
    shutil.rmtree(WORK, ignore_errors=True)
    d = WORK / "ctx"
    write_gds(tap_cell("unro12t_tap"), d / "unro12t_tap.gds")
    return d


def test_netlist_maps_models_and_bulks(tmp_path):
    sub = cdl.read(ROOT / "cells" / "unro12t_inv_x1.cdl")
    text = lcl.netlist(sub, tmp_path / "n.sp").read_text()
    assert ".subckt unro12t_inv_x1 A Y VGND VPWR" in text
    assert " NMOS " in text and " PMOS " in text and "VNB" not in text and "VPB" not in text


@pytest.mark.parametrize("name", CELLS)
def test_lclayout_cell_signs_off_after_finish(name, ctx_dir):
    gds, lay = lcl.finished(ROOT / "cells" / f"{name}.cdl", out_root=WORK)
    assert "LVS result: SUCCESS" in (gds.parent / "lclayout.log").read_text()
    assert round(lay.width / 0.46, 6).is_integer()
    write_gds(lay, ctx_dir / f"{name}.gds")
    ctx, top = between_taps(name, ctx_dir, ctx_dir)
    assert magic.drc(ctx, top, WORK / f"magic_{name}") == {}
    assert klayout_drc.run(ctx, top, WORK / f"klayout_{name}") == {}
    spice = magic.extract_lvs(ctx_dir / f"{name}.gds", name, WORK / f"lvs_{name}")
    sch = cdl.to_spice(cdl.read(ROOT / "cells" / f"{name}.cdl"), WORK / f"lvs_{name}" / "sch.spice")
    assert netgen.lvs(spice, name, sch, name, WORK / f"lvs_{name}").match
