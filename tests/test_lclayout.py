"""lclayout with our technology file (tech/lclayout_unro12t.py): it places and routes the cells
its search allows and passes its own LVS; after unro.layout.lclayout.prepare, pins_to_tracks and
unro.layout.finish.finish the cell is clean in Magic full DRC and the kit's KLayout deck between
taps, netgen matches the CDL, and every pin is on an li1 track.

Its output is deterministic (unro.tools.lclayout: it runs with address randomisation off), so the
same cell laid out twice, each run its own lclayout process and neither from the cache, gives the
same GDS bytes.
"""
from __future__ import annotations

import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

import lclayout  # noqa: F401 - pinned in pyproject.toml: a missing install fails here, loudly

from unro import BUILD, ROOT

from unro.layout import lclayout as lcl
from unro.layout.cell import write_gds
from unro.layout.finish import tap_cell
from unro.signoff.arrays import between_taps
from unro.signoff.invariants import check_gds
from unro.source import cdl
from unro.source.library import cells
from unro.tools import klayout_drc, magic, netgen

WORK = BUILD / "test" / "lclayout"
CELLS = ["unro12t_inv_x1", "unro12t_tiehi"]
#: every plain cell whose lclayout search :func:`unro.layout.lclayout.plan` starts
BASES = [n for n, c in cells().items() if c.has_devices and not c.flared]


@pytest.fixture(scope="module")
def ctx_dir() -> Path:
    shutil.rmtree(WORK / "ctx", ignore_errors=True)
    d = WORK / "ctx"
    write_gds(tap_cell("unro12t_tap"), d / "unro12t_tap.gds")
    return d


def test_netlist_maps_models_and_bulks(tmp_path):
    sub = cdl.read(ROOT / "cells" / "unro12t_inv_x1.cdl")
    text = lcl.netlist(sub, tmp_path / "n.sp").read_text()
    assert ".subckt unro12t_inv_x1 A Y VGND VPWR" in text
    assert " NMOS " in text and " PMOS " in text and "VNB" not in text and "VPB" not in text


def test_runs_without_address_randomisation():
    """The cause of the old non-determinism is switched off for lclayout's process only."""
    from unro.tools.lclayout import OPTIONS, no_aslr
    assert no_aslr()[0] == "setarch" and no_aslr()[-1] == "-R"
    assert "--signal-router" in OPTIONS and "--place-max-candidates" in OPTIONS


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


def _twice(args: tuple[str, int]) -> tuple[str, int, str | None]:
    """One uncached lclayout layout of ``name`` (run ``k``), written to GDS."""
    name, k = args
    try:
        lay = lcl.layout(ROOT / "cells" / f"{name}.cdl", out_root=WORK / f"run{k}", cache=None)
    except (lcl.tool.LclayoutError, ValueError) as e:
        return name, k, str(e).splitlines()[0]
    write_gds(lay, WORK / f"run{k}" / "gds" / f"{name}.gds")
    return name, k, None


@pytest.fixture(scope="module")
def twice() -> dict[tuple[str, int], str | None]:
    """Every cell laid out by lclayout twice, each run its own process, no cache."""
    from unro.__main__ import jobs
    for k in (1, 2):
        shutil.rmtree(WORK / f"run{k}", ignore_errors=True)
    with ProcessPoolExecutor(jobs()) as ex:
        return {(n, k): err for n, k, err in ex.map(_twice, [(n, k) for n in BASES for k in (1, 2)])}


@pytest.mark.parametrize("name", BASES)
def test_two_runs_give_the_same_gds_bytes(twice, name):
    assert twice[name, 1] == twice[name, 2]       # the same failure, if any
    if twice[name, 1] is None:
        a, b = (WORK / f"run{k}" / "gds" / f"{name}.gds" for k in (1, 2))
        assert a.read_bytes() == b.read_bytes(), f"{name}: lclayout gave two layouts"


def test_every_failure_is_a_stated_one(twice):
    """A cell lclayout does not lay out is one whose search plan() does not start, or one where
    it ran signal li1 on a rail's track (prepare refuses it rather than short it); most cells
    are laid out."""
    failed = {n: twice[n, 1] for n in BASES if twice[n, 1] is not None}
    assert all(e.startswith("not run:") or "rail's track" in e for e in failed.values()), failed
    assert len(failed) < len(BASES) / 2, failed


@pytest.mark.parametrize("name", BASES)
def test_pins_on_tracks(twice, name):
    """Every signal pin's shape is centred on an li1 track and holds its label (the invariant
    check of every shipped cell)."""
    if twice[name, 1] is None:
        gds = WORK / "run1" / "gds" / f"{name}.gds"
        assert [m for m in check_gds(gds, name, cells()[name].pins) if "pin" in m] == []


def test_strap_reaches_a_track():
    """A pin on lclayout's grid between two tracks gets an li1 strap to one, li.1 high."""
    from unro.layout.geom import Layout
    from unro.tech import layers as Ly
    lay = Layout("t", rects=[(Ly.LI1, (0.26, 1.105, 0.43, 1.955))])     # centred at x = 0.345
    lay.pin("A", Ly.LI1, (0.26, 1.105, 0.43, 1.955))
    out, notes = lcl._pins_at(lay)
    (_, pin), = out.pins["A"]
    assert round((pin[0] + pin[2]) / 2, 3) == 0.69 and round(pin[3] - pin[1], 3) >= 0.17
    assert len(notes) == 1 and len([r for r in out.rects if r[0] == Ly.LI1]) == 2


def test_plan_counts_instead_of_timing(tmp_path):
    """The placer is chosen by counting lclayout's search: the same netlist, the same answer."""
    for name, want in (("unro12t_inv_x1", "meta"), ("unro12t_inv_x8", "smt"), ("unro12t_tdcff_x1", None)):
        net = lcl.netlist(cdl.read(ROOT / "cells" / f"{name}.cdl"), tmp_path / f"{name}.sp")
        assert lcl.plan(net, name)[0] == want
