"""Every cell has every view: LEF, Liberty at each corner, a Verilog module, a datasheet with its
pictures. A new cell in the registry is covered without new test code."""
from __future__ import annotations

import re

import pytest

from unro import ROOT
from unro.source.library import cells
from unro.tech.corners import CORNERS

from conftest import GDS

VIEWS = ROOT / "views"


@pytest.mark.parametrize("name", list(cells()))
def test_cell_has_every_view(name):
    assert (VIEWS / "lef" / f"{name}.lef").exists()
    for corner in CORNERS:
        text = (VIEWS / "lib" / f"unro12t_{corner}.lib").read_text()
        assert re.search(rf"\bcell\s*\(\s*\"?{name}\"?\s*\)", text), f"{name} missing from {corner}"
    assert re.search(rf"^module {name} ", (VIEWS / "verilog" / "unro12t.v").read_text(), re.M)
    doc = VIEWS / "doc" / f"{name}.md"
    assert doc.exists()
    for pic in re.findall(r"\]\(([^)]+\.svg)\)", doc.read_text()):
        assert (VIEWS / "doc" / pic).exists(), pic


def test_views_are_small():
    big = [p for p in VIEWS.rglob("*") if p.is_file() and p.stat().st_size > 1_000_000]
    assert big == []


def test_layout_picture_reproducible(built, tmp_path):
    from unro.views.datasheet import layout_svg
    from conftest import committed
    name = "unro12t_inv_x2"
    fresh = layout_svg(name, tmp_path / f"{name}.svg", GDS).read_bytes()
    assert fresh == committed(VIEWS / "doc" / f"{name}.svg")
