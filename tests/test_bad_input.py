"""Bad input stops that cell with a message naming file and line; other cells still build and
the bad cell's earlier outputs stay as they were."""
from __future__ import annotations

import dataclasses

import pytest

from unro import ROOT
from unro.__main__ import build_all
from unro.source.library import cells

CASES = ROOT / "tests" / "cases" / "bad_cdl"
EXPECT = {  # case -> (line, words the message must hold)
    "unknown_device": (5, "sky130_fd_pr__res_generic_po"),
    "hvt_pfet": (4, "sky130_fd_pr__pfet_01v8_hvt"),
    "missing_port": (2, "port(s) Y missing"),
    "syntax": (4, "needs 4 nets"),
    "case_collision": (3, "differs from net Y (line 2) only in case"),
}


@pytest.mark.parametrize("case", sorted(EXPECT))
def test_bad_cdl_stops_only_that_cell(case, tmp_path):
    line, words = EXPECT[case]
    good = cells()["unro12t_inv_x2"]
    bad = dataclasses.replace(cells()["unro12t_inv_x1"], cdl_dir=CASES / case)
    dirs = [tmp_path / d for d in ("gds", "mag", "lef", "work")]
    earlier = dirs[0] / "unro12t_inv_x1.gds"
    earlier.parent.mkdir(parents=True)
    earlier.write_bytes(b"earlier result")
    res = build_all([bad, good], *dirs, echo=lambda m: None)
    err = res["unro12t_inv_x1"][1]
    assert err is not None
    where = f"{bad.cdl}:{line}" if line else str(bad.cdl)
    assert where in err and words in err, err
    assert earlier.read_bytes() == b"earlier result"
    assert not (dirs[2] / "unro12t_inv_x1.lef").exists()
    assert res["unro12t_inv_x2"][1] is None
    assert (dirs[2] / "unro12t_inv_x2.lef").exists()


def test_bad_width_number_names_line(tmp_path):
    from unro.source.cdl import CdlError, read
    p = tmp_path / "c.cdl"
    p.write_text(".SUBCKT c A Y VGND VNB VPB VPWR\nXMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6x5 l=0.15\n.ENDS\n")
    with pytest.raises(CdlError, match=rf"{p}:2: cannot read length '0.6x5'"):
        read(p, ["A", "Y"])
