"""Routing smoke test: OpenROAD places and routes a small block of unro12t cells (flow/smoke) on
our LEF alone, to zero detailed-route violations. The LEFs are the ones rebuilt from source in this
session (the ``built`` fixture); the run goes to build/flow/smoke."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from unro import BUILD
from unro.block import SMOKE, TAP_CELL, route_smoke
from unro.lef import size
from unro.library import cells
from unro.row import TAP_SPACING

TEST_LEF = BUILD / "test" / "lef"
DBU_TOL = 1e-6


@pytest.fixture(scope="session")
def routed(built):
    """One OpenROAD run on the session's freshly built LEFs."""
    failed = {n: e for n, e in built.items() if e}
    if failed:
        pytest.fail(f"cells did not build, cannot route: {failed}")
    from unro.lef import write_site
    write_site(TEST_LEF)
    return route_smoke(TEST_LEF, BUILD / "flow" / "smoke")


def _netlist_instances() -> dict[str, str]:
    text = (SMOKE / "smoke.v").read_text()
    return dict((inst, master) for master, inst in re.findall(r"^\s*(unro12t_\w+)\s+(\w+)\s*\(", text, re.M))


def _def(path: Path) -> dict:
    """The parts of a DEF this test needs: units, rows, components, nets with routing."""
    text = path.read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text)[1])
    rows = [(int(x), int(y), int(n), int(step)) for x, y, n, step in re.findall(
        r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0", text, re.M)]
    comp_sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)[1]
    comps = {}
    for m in re.finditer(r"-\s+(\S+)\s+(\S+)(.*?);", comp_sec, re.S):
        p = re.search(r"\+\s+(PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", m[3])
        comps[m[1]] = (m[2], p[1] if p else None, int(p[2]) if p else None, int(p[3]) if p else None)
    net_sec = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S)[1]
    nets = {}
    for m in re.finditer(r"-\s+(\S+)(.*?);\s*$", net_sec, re.S | re.M):
        body = m[2]
        nets[m[1]] = (len(re.findall(r"\(\s*\S+\s+\S+\s*\)", body.split("+")[0])), "ROUTED" in body)
    return {"units": units, "rows": rows, "comps": comps, "nets": nets}


def test_zero_detailed_route_violations(routed):
    assert routed.drc_report.is_file()
    assert routed.violations == 0, f"see {routed.drc_report}"
    assert routed.router_violations == 0, f"router reports {routed.router_violations}; log {routed.log}"


def test_every_instance_placed(routed):
    d = _def(routed.def_path)
    want = _netlist_instances()
    assert 40 <= len(want) <= 80
    missing = [i for i in want if i not in d["comps"]]
    assert not missing
    wrong = {i: d["comps"][i][0] for i, m in want.items() if d["comps"][i][0] != m}
    assert not wrong
    unplaced = [i for i, c in d["comps"].items() if c[1] not in ("PLACED", "FIXED", "FIRM")]
    assert not unplaced
    assert routed.placed == routed.instances == len(d["comps"])


def test_every_library_cell_in_block(routed):
    used = {c[0] for c in _def(routed.def_path)["comps"].values()}
    assert set(cells()) <= used, f"not in the block: {set(cells()) - used}"


def test_taps_at_spacing(routed):
    d = _def(routed.def_path)
    u = d["units"]
    tap_w = size(TAP_CELL, TEST_LEF)[0]
    taps: dict[int, list[float]] = {}
    for master, _, x, y in d["comps"].values():
        if master == TAP_CELL:
            taps.setdefault(y, []).append(x / u)
    assert d["rows"]
    for x0, y, n, step in d["rows"]:
        start, end = x0 / u, (x0 + n * step) / u
        xs = sorted(taps.get(y, []))
        assert xs, f"row at y={y / u} has no tap"
        # tap-free stretches: row start to first tap, between taps, last tap to row end
        gaps = [xs[0] - start] + [b - (a + tap_w) for a, b in zip(xs, xs[1:])] + [end - (xs[-1] + tap_w)]
        assert max(gaps) <= TAP_SPACING + DBU_TOL, f"row y={y / u}: taps at {xs}, gaps {gaps}"


def test_all_nets_routed(routed):
    assert not routed.unrouted
    nets = _def(routed.def_path)["nets"]
    assert routed.signal_nets == sum(1 for n, r in nets.values() if n >= 2)
    open_nets = [name for name, (n, r) in nets.items() if n >= 2 and not r]
    assert not open_nets
    assert "[ERROR" not in routed.log.read_text()
