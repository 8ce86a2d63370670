"""The library in real blocks, signed off on the merged GDS: the DCO/TDC block (flow/dcotdc) plain
and flared, the counter through ORFS on our platform (flow/counter), and a user block the tests
bring (tests/cases/block_user). Route and antenna violations 0, Magic drc(full) and the KLayout
deck 0, netgen LVS match; timing met at tt and ss; the extracted ring strictly monotonic in both
control words.

The blocks are those `make block` routed on the platform of the built cells (fixtures `platform` and
`blocks`, in conftest.py: tests/test_sdf.py simulates the same routed block). `make block` saved its
results with a fingerprint of every input file (platform, netlists, scripts, code); the fixture
assembles the platform again and reads them back when the fingerprints agree, and otherwise routes
and signs the blocks off again here.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from unro import ROOT
from unro.block import flow, report
from unro.layout.lef import size
from unro.source.library import cells
from unro.tech.row import TAP_SPACING

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@pytest.mark.parametrize("name", ["dcotdc", "dcotdc_fl", "counter", "user"])
def test_block_signed_off(blocks, name):
    b = blocks[name]
    assert b.route_violations == 0 and not b.unrouted
    assert b.antenna_violations == 0
    assert b.magic_drc == {}, b.magic_drc
    assert b.klayout_drc == {}, b.klayout_drc
    assert b.lvs_match, b.lvs


@pytest.mark.parametrize("name", ["dcotdc", "dcotdc_fl", "counter", "user"])
@pytest.mark.parametrize("corner", CORNERS)
def test_timing_met(blocks, name, corner):
    t = blocks[name].timing[corner]
    assert t["wns"] >= 0 and t["whs"] >= 0, f"{name} {corner}: {t}"


@pytest.mark.parametrize("corner", CORNERS)
def test_tdc_sampling_paths_met(blocks, corner):
    """The TDC line into its 16 flip-flops: setup and hold met on their own report."""
    s = blocks["dcotdc"].timing[corner]["sampling"]
    assert set(s) == {"setup", "hold"}
    for kind, (path, slack) in s.items():
        assert "u_ff" in path and slack >= 0, f"{corner} {kind}: {path} slack {slack}"


@pytest.mark.parametrize("corner", CORNERS)
def test_block_power_has_clock_power(blocks, corner):
    """OpenSTA's report_power on the routed DCO/TDC block: the clock group (the inverter that
    drives the latch's enable from clk) draws power, and the 16 sampling flip-flops draw internal
    power (their clock pins toggle every period, their D and Q far less); the groups add up to the
    total, as the report prints them."""
    p = blocks["dcotdc"].timing[corner]["power"]
    assert p["clock"]["total"] > 0 and p["clock"]["internal"] > 0, p["clock"]
    assert p["sequential"]["internal"] > 0, p["sequential"]
    # the 16 sampling flip-flops: internal power from their Liberty (0 before their arcs and
    # clock pin carried internal_power)
    assert p["sampling"]["instances"] == 16 and p["sampling"]["internal"] > 0, p["sampling"]
    groups = sum(p[g]["total"] for g in ("sequential", "combinational", "clock", "macro", "pad"))
    assert groups == pytest.approx(p["total"]["total"], rel=1e-3), p


def test_every_cell_in_the_blocks(blocks):
    """The plain block places every plain cell (taps, fill, decaps and the diode included), the
    flared one every flared twin."""
    plain = {n for n, c in cells().items() if not c.flared}
    fl = {n for n, c in cells().items() if c.flared}
    assert plain <= set(blocks["dcotdc"].masters), plain - set(blocks["dcotdc"].masters)
    assert fl <= set(blocks["dcotdc_fl"].masters), fl - set(blocks["dcotdc_fl"].masters)
    assert not fl & set(blocks["dcotdc"].masters)


def test_flared_block_is_the_same_circuit(blocks):
    """Same netlist on the twins: same instance counts per function, same floorplan."""
    strip = lambda ms: sorted((m.removesuffix("_fl"), n) for m, n in ms.items())
    assert strip(blocks["dcotdc"].masters) == strip(blocks["dcotdc_fl"].masters)
    assert blocks["dcotdc"].die == blocks["dcotdc_fl"].die


def _def_taps(def_path: Path) -> tuple[int, list, dict]:
    text = def_path.read_text()
    u = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text)[1])
    rows = [(int(x), int(y), int(n), int(s)) for x, y, n, s in
            re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0", text, re.M)]
    taps: dict[int, list[float]] = {}
    for x, y in re.findall(r"- \S+ unro12t_tap\b[^;]*?\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \)", text):
        taps.setdefault(int(y), []).append(int(x) / u)
    return u, rows, taps


@pytest.mark.parametrize("name", ["dcotdc", "counter", "user"])
def test_taps_at_spacing(blocks, name):
    """No tap-free stretch of a row longer than TAP_SPACING (row ends included); taps in adjacent
    rows share x or sit a tap width plus the implant spacing (1.30 um) apart."""
    u, rows, taps = _def_taps(Path(blocks[name].def_path))
    tap_w = size("unro12t_tap", ROOT / "views" / "lef")[0]
    assert rows
    for x0, y, n, step in rows:
        xs = sorted(taps.get(y, []))
        assert xs, f"{name}: row at y={y / u} has no tap"
        start, end = x0 / u, (x0 + n * step) / u
        gaps = [xs[0] - start] + [b2 - (a + tap_w) for a, b2 in zip(xs, xs[1:])] + [end - (xs[-1] + tap_w)]
        assert max(gaps) <= TAP_SPACING + 1e-6, f"{name} row y={y / u}: gaps {gaps}"
    ys = sorted(taps)
    for y0, y1 in zip(ys, ys[1:]):
        for a in taps[y0]:
            for c in taps[y1]:
                assert a == c or abs(a - c) >= 1.30 - 1e-6, f"{name}: taps at x {a} and {c}, rows {y0 / u} {y1 / u}"


@pytest.mark.parametrize("corner", CORNERS)
def test_ring_monotonic(blocks, corner):
    """The extracted ring: strictly rising frequency with every coarse and every fine bit, and a
    coarse step larger than the largest fine step."""
    pts = blocks["dcotdc"].ring[corner]
    assert [(c, f) for c, f, _ in pts] == flow.ring.codes()
    assert report.monotonic(pts) == (True, True), pts
    coarse = [p[2] for p in pts[:9]]
    fine = [p[2] for p in pts[9:]]
    assert report.steps(coarse)[0] > 0 and report.steps(fine)[0] > 0
    assert coarse[-1] - coarse[0] > fine[-1] - fine[0]


def test_ring_that_stops_short_is_an_error(blocks, scratch):
    """A transient too short for the measured periods (autostop never stops it) is an error
    naming the corner and the first code it failed on, never a table with a gap."""
    spice = Path(blocks["dcotdc"].gds).parents[1] / "rc" / "dcotdc_rc.spice"
    assert spice.is_file(), spice
    with pytest.raises(flow.ring.magic.ToolError, match=r"ring tt_025C_1v80 code 0/0: no oscillation in 1.0 ns"):
        flow.ring.frequencies(spice, "tt_025C_1v80", scratch / "ring_short", t_stop=1.0, parts=1)


def test_ring_liberty_frequency_stated(blocks):
    """The frequency OpenSTA implies from the Liberty stands beside the extracted table."""
    text = (ROOT / "reports" / "block.md").read_text()
    for c in CORNERS:
        f = blocks["dcotdc"].timing[c]["ring_mhz"]
        assert f is not None and f > 0
        row = next(ln for ln in text.splitlines() if ln.startswith(f"| {c} |") and "yes" in ln)
        assert row.rstrip(" |").endswith(f"{f:.1f}"), row


def test_report_lists_every_block(blocks):
    text = (ROOT / "reports" / "block.md").read_text()
    for name in ("dcotdc", "dcotdc_fl", "counter"):
        assert f"| {name} " in text
    assert (ROOT / "reports" / "block.png").stat().st_size < 500_000
