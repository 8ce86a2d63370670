"""LVS at its limits: shared/cases/c-lvs-sens, every schematic of it against the cell `make` built,
through the LVS the sign-off runs (unro.signoff.checks.lvs: netgen with the kit's setup, and the
CDL's .SUBCKT port order against the registry's).

A device's W or L half a tolerance inside netgen's (the setup's 0.01) must match; half a
tolerance past it must fail (netgen's property errors); two signal ports exchanged in the .SUBCKT
line must fail (netgen pairs pins by name, so the port order is checked beside it).
"""
from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from unro import ROOT
from unro.signoff.checks import lvs, port_order
from unro.source.library import cells
from unro.tools import netgen

from conftest import GDS

CASE = ROOT.parent / "shared" / "cases" / "c-lvs-sens"
#: file suffix -> LVS must match
VERDICT = {"w_1.005": True, "l_1.005": True, "w_1.015": False, "l_1.015": False, "portswap": False}


def case_files(folder: Path = CASE) -> list[tuple[Path, str, bool]]:
    """(file, cell, must match) of every schematic of the case; a file the table does not name
    fails."""
    files = sorted(folder.glob("*.cdl"))
    if not files:
        raise FileNotFoundError(f"{folder}: no schematics")
    out = []
    for f in files:
        m = re.fullmatch(r"(unro12t_\w+?)__(\w+?(?:_\d\.\d+)?)\.cdl", f.name)
        if not m or m[2] not in VERDICT or m[1] not in cells():
            raise ValueError(f"{f}: not <cell>__<{'|'.join(VERDICT)}>.cdl")
        out.append((f, m[1], VERDICT[m[2]]))
    return out


def run_case(f: Path, cell: str, gds_dir: Path, work: Path) -> netgen.LvsResult:
    c = cells()[cell]
    (work / "cdl").mkdir(parents=True, exist_ok=True)
    shutil.copy(f, work / "cdl" / c.cdl.name)
    r, _ = lvs(dataclasses.replace(c, cdl_dir=work / "cdl"), gds_dir / f"{cell}.gds", work / "lvs")
    return r


FILES = case_files()


@pytest.mark.parametrize("f,cell,match", FILES, ids=[f.stem for f, _, _ in FILES])
def test_case_schematic(built, f, cell, match, tmp_path):
    assert built[cell] is None, built[cell]
    r = run_case(f, cell, GDS, tmp_path)
    assert r.match is match, f"{f.name}: {r.final_line}"


def test_case_covers_both_sides_and_both_properties():
    seen = {(cell, suffix) for f, cell, _ in FILES for suffix in VERDICT if f.name.endswith(f"__{suffix}.cdl")}
    for cell in {c for _, c, _ in FILES}:
        assert {s for c, s in seen if c == cell} == set(VERDICT), cell


def test_tolerance_read_from_the_setup(tmp_path):
    """The kit's setup gives the MOS devices 1 %; a setup without the device, or none, fails."""
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        assert netgen.tolerance(model) == {"w": 0.01, "l": 0.01}
    with pytest.raises(netgen.ToolError, match="no tolerance"):
        netgen.tolerance("nokit_nfet")
    with pytest.raises(netgen.ToolError, match="no setup file"):
        netgen.tolerance("sky130_fd_pr__nfet_01v8", tmp_path / "gone.tcl")


def test_every_cdl_has_the_registry_port_order():
    """The committed schematics themselves: each .SUBCKT line is the registry's pins, then VGND VNB
    VPB VPWR."""
    from unro.source import cdl
    bad = [n for n, c in cells().items() if cdl.read(c.cdl, list(c.pins)).ports != port_order(c)]
    assert not bad, bad


def test_case_folder_garbled_fails(tmp_path):
    (tmp_path / "unro12t_inv_x1__w_2.cdl").write_text("* odd\n")
    with pytest.raises(ValueError, match="not <cell>__"):
        case_files(tmp_path)
    with pytest.raises(FileNotFoundError):
        case_files(tmp_path / "empty")
