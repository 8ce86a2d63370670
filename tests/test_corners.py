"""The extra corners of `make corners` (unro.tech.corners.EXTRA): committed, each under 1 MB, with
every table the release corners have; a fixed sample of their tables re-simulated now equals the
committed numbers to their printed digits, and a copy with one value changed fails that check;
csdly_x1 and dco_x1 have no code reversal at any of them; reports/corners.md is current."""
from __future__ import annotations

import re

import pytest

from unro import ROOT
from unro.char import codes, vernier
from unro.source.library import cells
from unro.tech.corners import ALL_CORNERS, CORNERS, EXTRA, LOADS_X1, SLEWS, corner_name
from unro.views import corners as report
from unro.views import sample
from unro.views.liberty import _n, read_liberty

from conftest import committed

LIB_DIR = ROOT / "views" / "lib"
LIBS = {c: LIB_DIR / f"unro12t_{c}.lib" for c in EXTRA}


@pytest.fixture(scope="session")
def extra_libs():
    return {c: read_liberty(p) for c, p in LIBS.items()}


@pytest.fixture(scope="session")
def corner_sample(built, test_build, extra_libs):
    """Every extra corner's sample re-simulated on the cells rebuilt from source (one ngspice
    session per corner and deck, the corners in parallel)."""
    bad = {n: e for n, e in built.items() if e}
    assert not bad, f"cells did not build: {bad}"
    return sample.run_all(extra_libs, test_build / "gds", test_build / "corner_sample")


@pytest.fixture(scope="session")
def corner_benches(built, test_build):
    """The code bench and the vernier bench at every corner (as reports/corners.md)."""
    return report.benches(test_build / "gds")


def test_corner_names_as_the_kit_names_them():
    assert corner_name("ss", 125, 1.60) == "ss_125C_1v60"
    assert corner_name("ff", -40, 1.95) == "ff_n40C_1v95"
    assert corner_name("tt", 25, 1.80) == "tt_025C_1v80"
    want = {corner_name(p, t, v) for p, v in (("tt", 1.80), ("ss", 1.60), ("ff", 1.95)) for t in (-40, 25, 85, 125)}
    want |= {"sf_025C_1v80", "fs_025C_1v80"}
    assert want <= set(ALL_CORNERS) and set(CORNERS) <= set(ALL_CORNERS)
    assert set(ALL_CORNERS) == want | set(CORNERS)
    from unro.tools.ngspice import MODELS                            # the model sections exist in the kit
    sections = set(re.findall(r"^\.lib\s+(\S+)", MODELS.read_text(), re.M))
    assert {p for p, _, _ in ALL_CORNERS.values()} <= sections, sections


@pytest.mark.parametrize("corner", list(EXTRA))
def test_extra_corner_committed_and_small(corner):
    data = committed(LIBS[corner])
    assert len(data) < 1_000_000, f"{LIBS[corner]}: {len(data)} bytes"
    assert LIBS[corner].read_bytes() == data, f"{LIBS[corner]} differs from HEAD: run make corners and commit"


def _shape(lib) -> dict:
    """What tables a file has: per cell, per pin, per group key, the table names and sizes."""
    out = {}
    for cell in lib.find("cell"):
        for p in cell.find("pin"):
            for g in p.find("timing") + p.find("internal_power"):
                key = (cell.args[0], p.args[0], g.name, g.get("related_pin"), g.get("when"), g.get("timing_type"))
                out[key] = sorted((t.name, len(t.get("values", [])) if isinstance(t.get("values"), list) else 1)
                                  for t in g.groups)
    return out


def test_every_table_of_the_release_corners_in_every_corner(extra_libs):
    ref = _shape(read_liberty(LIB_DIR / "unro12t_tt_025C_1v80.lib"))
    for c, lib in extra_libs.items():
        assert lib["default_operating_conditions"] == c
        got = _shape(lib)
        assert got == ref, f"{c}: differs from tt in {sorted(set(got) ^ set(ref))[:5]}"
        _, temp, vdd = ALL_CORNERS[c]
        assert float(lib["nom_temperature"]) == temp and float(lib["nom_voltage"]) == vdd


def test_sample_equals_committed(corner_sample, extra_libs):
    total = 0
    for c, res in corner_sample.items():
        n, bad = sample.compare(extra_libs[c], res)
        assert n > 0 and not bad, f"{c}: {len(bad)} of {n} sampled values differ:\n" + "\n".join(bad[:20])
        total += n
    assert total >= 100 * len(EXTRA)


def test_sample_covers_every_cell_and_the_table(corner_sample, extra_libs):
    """At least one arc of every cell (with an output timing group) per corner; the points spread
    over the table in slew and load."""
    for c, lib in extra_libs.items():
        want = {g.args[0] for g in lib.find("cell") if sample.groups_of(g)}
        assert want and want <= set(cells())
        assert sample.covered(lib, corner_sample[c]) == want, c
        picks = sample.picks(lib, c)
        assert len({p.si for p in picks}) == len(SLEWS) and len({p.li for p in picks}) == len(LOADS_X1), c
    kinds = {p.key[3] for c, lib in extra_libs.items() for p in sample.picks(lib, c)}
    assert {"combinational", "rising_edge", "clear", "three_state_enable", "three_state_disable"} <= kinds


def test_damaged_copy_fails_the_sample(corner_sample, extra_libs, tmp_path):
    """One table value changed in a copy of a committed Liberty: the sample check names it."""
    c = next(iter(EXTRA))
    text = LIBS[c].read_text()
    n, bad = sample.compare(extra_libs[c], corner_sample[c])
    assert n and not bad
    # the first sampled value whose printed digits occur once in the file
    for a, vals in corner_sample[c]:
        for kind, pts in vals.items():
            for v in pts.values():
                tok = _n(v)
                if len(re.findall(rf"(?<![\d.]){re.escape(tok)}(?![\d])", text)) == 1:
                    changed = _n(v * 1.001)
                    copy = tmp_path / LIBS[c].name
                    copy.write_text(re.sub(rf"(?<![\d.]){re.escape(tok)}(?![\d])", changed, text))
                    n2, bad2 = sample.compare(read_liberty(copy), corner_sample[c])
                    assert n2 == n and len(bad2) == 1 and f"file {changed}, simulated {tok}" in bad2[0], bad2
                    return
    raise AssertionError("no sampled value is unique in the file")


def test_codes_monotonic_at_every_corner(corner_benches):
    cres, _ = corner_benches
    assert set(cres) == set(ALL_CORNERS)
    assert codes.check(cres) == [], codes.check(cres)
    for c, r in cres.items():
        assert len(codes.csdly_table(r)) == 8 and len(codes.dco_table(r)) == 4, c


def test_a_reversal_at_one_corner_fails(corner_benches):
    cres, _ = corner_benches
    c = next(iter(cres))
    r = {"delay": dict(cres[c]["delay"]), "swing": cres[c]["swing"]}
    r["delay"]["cs3"], r["delay"]["cs4"] = r["delay"]["cs4"], r["delay"]["cs3"]
    bad = codes.check({**cres, c: r})
    assert bad == [f"{c}: csdly code 4 not faster than code 3"], bad


def test_vernier_slow_is_slower_at_every_corner(corner_benches):
    _, vres = corner_benches
    for c, r in vres.items():
        assert r["diff"] > 0, c


def test_report_is_current(corner_benches):
    """reports/corners.md holds the code tables and the vernier table of every corner as the benches
    give them now, and the balance spread of the committed Liberty files."""
    cres, vres = corner_benches
    md = (ROOT / "reports" / "corners.md").read_text()
    assert codes.section(cres).replace("## ", "### ") in md
    assert vernier.section(vres).replace("## ", "### ") in md
    bal = report.text(report.balance(), cres, vres, []).split("## Codes at every corner")[0].split("## Balance")[1]
    assert bal in md
