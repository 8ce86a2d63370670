"""The choice between the stand-in and lclayout (unro.layout.cell) and its report.

Each cell ships the narrower of its clean layouts (a tie keeps the stand-in); lclayout's only
where the sign-off record (reports/placer.toml) holds that very layout as clean. The record and
reports/placer.md are what `python -m unro placers` writes today. That every shipped cell, from
either placer, passes the checks is tests/test_cells.py's job.
"""
from __future__ import annotations

import copy
import re

import pytest

from unro import ROOT
from unro.layout import cell as lcell
from unro.layout import lclayout as lcl
from unro.char import placer
from unro.source.library import cells

from conftest import DEVICE_CELLS, LEF, SCRATCH, committed


@pytest.fixture(scope="session")
def fresh() -> placer.Run:
    """One run of the placers stage under build/test (the tests' scratch folder): placer.md and
    placer.toml text, and both placers' layouts of every cell."""
    from unro.__main__ import jobs
    return placer.run(SCRATCH / "placer", jobs=jobs(), echo=lambda m: None)


def test_report_equals_committed(fresh):
    assert fresh.md.encode() == committed(placer.REPORT), "run `python -m unro placers` and commit reports/placer.md"


def test_record_equals_committed(fresh):
    assert fresh.toml.encode() == committed(placer.RECORD), "run `python -m unro placers` and commit reports/placer.toml"


def test_report_lists_both_placers_for_every_cell():
    text = placer.REPORT.read_text()
    for name in DEVICE_CELLS:
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| {name} |"))
        assert len(row.split("|")) == 10, row


@pytest.fixture(scope="module")
def buf():
    """Both placers' layouts of a cell lclayout builds narrower: dly_x1 (2.30 against 2.76 um;
    lclayout's from its cache after the first run). It was buf_x2 until the chain placer made the
    stand-in's buf_x2 1.84 um, narrower than lclayout's 2.76."""
    c = cells()["unro12t_dly_x1"]
    return c, lcell.standin(c), lcell.lclayout(c)


def _record(c, lay, ok=True):
    return {n: {"digest": lcl.digest(t), "ok": ok, "problems": [] if ok else ["x"]}
            for n, t in lcell.twins(c, lay).items()}


def test_narrower_and_signed_off_ships(buf):
    c, stand, lay = buf
    assert lay.width < stand.width
    assert lcell.decide(c, stand, lay, "", _record(c, lay)).placer == lcell.LCLAYOUT


def test_a_tie_keeps_the_stand_in(buf):
    c, stand, lay = buf
    wide = copy.deepcopy(lay)
    wide.width = stand.width
    assert lcell.decide(c, stand, wide, "", _record(c, wide)).placer == lcell.STANDIN


def test_a_failed_check_keeps_the_stand_in(buf):
    c, stand, lay = buf
    ch = lcell.decide(c, stand, lay, "", _record(c, lay, ok=False))
    assert ch.placer == lcell.STANDIN and "failed sign-off" in ch.reason


def test_a_layout_not_signed_off_keeps_the_stand_in(buf):
    c, stand, lay = buf
    rec = _record(c, lay)
    moved = copy.deepcopy(lay)
    moved.rects = moved.rects[:-1]
    assert lcell.decide(c, stand, moved, "", rec).placer == lcell.STANDIN
    assert lcell.decide(c, stand, lay, "", {}).placer == lcell.STANDIN


def test_no_layout_keeps_the_stand_in(buf):
    c, stand, _ = buf
    ch = lcell.decide(c, stand, None, "not run: too large", {})
    assert ch.placer == lcell.STANDIN and ch.lclayout is None and "too large" in ch.reason


@pytest.mark.parametrize("name", DEVICE_CELLS)
def test_shipped_is_the_narrower_clean_layout(built, fresh, name):
    """The build's cell is the chosen layout, and no narrower clean lclayout layout was left: the
    rule of `unro.layout.cell.choose`, with the committed record, on the layouts the placers run
    above made (the same code and CDL as the build's; lclayout's runs are repeatable,
    tests/test_lclayout.py)."""
    c = cells()[name]
    lay, ch = placer.choice(name, fresh.built[c.base or name])
    size = (LEF / f"{name}.lef").read_text()
    width = float(re.search(r"SIZE ([\d.]+) BY", size).group(1))
    assert width == pytest.approx(ch.lclayout if ch.placer == lcell.LCLAYOUT else ch.standin)
    rec = lcell.read_record()
    if ch.placer == lcell.LCLAYOUT:
        assert ch.lclayout < ch.standin
        assert all(rec[n]["ok"] and rec[n]["digest"] == lcl.digest(t) for n, t in lcell.twins(c, lay).items())
    elif ch.lclayout is not None and ch.lclayout < ch.standin:
        assert "failed sign-off" in ch.reason, ch.reason
