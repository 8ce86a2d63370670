"""The block's route-DRC and antenna gates on what a broken or partial routing run leaves
(shared/cases/c-gate-inputs), and at their limit.

The router writes its DRC report on every run, empty when the route is clean; a report that is
not there, or that holds a line the count cannot read, means the check did not run or its output
changed, and each fails naming the file (and the line). The antenna count comes from the route
log's check_antennas summary; a log without one fails. Both counters are the ones the block flow
uses: unro.tools.openroad.count_drc_report (our place-and-route script) and
unro.block.orfs.count_route_drc / count_antenna (ORFS).
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from unro import ROOT
from unro.block import orfs
from unro.block.flow import BlockResult
from unro.tools import openroad
from unro.tools.magic import ToolError

CASE = ROOT.parent / "shared" / "cases" / "c-gate-inputs"
COUNTERS = [openroad.count_drc_report, orfs.count_route_drc]

ONE = """violation type: Short
\tsrcs: net:n1 net:n2
\tcomment: met1 short
\tbbox = ( 10.12, 20.3 ) - ( 10.26, 20.44 ) on Layer met1
"""


def _case(name: str) -> Path:
    p = CASE / name
    if not p.is_file():
        raise FileNotFoundError(f"{p}: the case file is missing")
    return p


@pytest.mark.parametrize("count", COUNTERS, ids=["openroad", "orfs"])
def test_case_missing_report_fails(count, tmp_path):
    gone = tmp_path / "5_route_drc.rpt"
    with pytest.raises(ToolError, match=f"{gone}: no route-DRC report"):
        count(gone)


@pytest.mark.parametrize("count", COUNTERS, ids=["openroad", "orfs"])
def test_case_empty_report_is_clean(count):
    assert count(_case("empty_route_drc.rpt")) == 0


@pytest.mark.parametrize("count", COUNTERS, ids=["openroad", "orfs"])
def test_case_garbled_report_fails(count):
    rpt = _case("garbled_route_drc.rpt")
    with pytest.raises(ToolError, match=rf"{rpt}:1: a line the route-DRC count cannot read: 'Violation Type: Short'"):
        count(rpt)


def test_case_route_log_without_antenna_summary_fails(tmp_path):
    log = _case("route_without_antenna_summary.log")
    with pytest.raises(orfs.OrfsError, match="no check_antennas summary"):
        orfs.count_antenna(log)
    with pytest.raises(orfs.OrfsError, match="no route log"):
        orfs.count_antenna(tmp_path / "5_2_route.log")


@pytest.mark.parametrize("count", COUNTERS, ids=["openroad", "orfs"])
def test_report_at_the_limit(count, tmp_path):
    """One violation counts one (past the limit of 0), two count two; a violation without its bbox,
    a stray line before the first violation or after a complete one, each fail."""
    rpt = tmp_path / "r.rpt"
    rpt.write_text(ONE)
    assert count(rpt) == 1
    rpt.write_text(ONE + "\n" + ONE.replace("Short", "Metal Spacing"))
    assert count(rpt) == 2
    for bad, why in ((ONE.split("\tbbox")[0], "without its bbox"),
                     ("\tsrcs: net:n1\n" + ONE, "cannot read"),
                     (ONE + "\tsrcs: net:n3\n", "cannot read"),
                     (ONE.replace("on Layer met1", "on met1"), "cannot read")):
        rpt.write_text(bad)
        with pytest.raises(ToolError, match=why):
            count(rpt)


def test_antenna_count_at_the_limit(tmp_path):
    """The last summary counts: 1 past the limit of 0 (a later 0 after a repair is 0)."""
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n")
    assert orfs.count_antenna(log) == 0
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 1 net violations.\n")
    assert orfs.count_antenna(log) == 1
    log.write_text("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found 0 net violations.\n")
    assert orfs.count_antenna(log) == 0


def test_block_gate_fails_on_one_violation():
    """The block's verdict: a route with 0 violations of each kind is clean (everything else
    clean); one route violation, one antenna violation, or one violator of a Liberty limit at one
    corner, alone makes it not clean."""
    base = dict(name="b", top="b", masters={}, die=(1.0, 1.0), core=(1.0, 1.0), route_violations=0,
                antenna_violations=0, unrouted=[], magic_drc={}, klayout_drc={}, lvs="Circuits match uniquely.",
                lvs_match=True)
    assert BlockResult(**base).clean
    for k in ("route_violations", "antenna_violations"):
        assert not BlockResult(**(base | {k: 1})).clean, k
    # the Liberty's limits at one corner of two: one max-slew or one max-capacitance violator
    ok = {"limit_violations": {"max_slew": 0, "max_capacitance": 0}}
    assert BlockResult(**base, timing={"tt": ok, "ss": ok}).clean
    for k in ("max_slew", "max_capacitance"):
        one = {"limit_violations": {"max_slew": 0, "max_capacitance": 0} | {k: 1}}
        assert not BlockResult(**base, timing={"tt": ok, "ss": one}).clean, k


def test_clean_build_reports_exist_and_read_zero(blocks):
    """The reports the block flow's own runs left: each there and read as 0."""
    for name, b in blocks.items():
        work = Path(b.def_path).parents[1] if name != "counter" else None
        if work is not None:
            assert openroad.count_drc_report(work / "out" / "route_drc.rpt") == 0, name
    orfs_work = next(p for p in Path(blocks["counter"].def_path).parents if p.name == "orfs")
    rpt = next(orfs_work.glob("reports/*/*/base/5_route_drc.rpt"), None)
    assert rpt is not None, f"{orfs_work}: no 5_route_drc.rpt"
    assert orfs.count_route_drc(rpt) == 0


def test_case_folder_copy_is_read_the_same(tmp_path):
    """The case read from a copy gives the same verdicts (the case files are read, not named)."""
    for f in CASE.iterdir():
        shutil.copy(f, tmp_path / f.name)
    assert openroad.count_drc_report(tmp_path / "empty_route_drc.rpt") == 0
    with pytest.raises(ToolError):
        openroad.count_drc_report(tmp_path / "garbled_route_drc.rpt")
