"""Stage mismatch (unro.char.mismatch, `make mismatch`): the committed report holds every bench,
and two of its rows come out again, to their printed digits, from the rebuilt cells (the runs
are deterministic: a fixed seed, one thread); every copy draws its own mismatch."""
from __future__ import annotations

import pytest

from unro import ROOT
from unro.char import mismatch

from conftest import committed

REPORT = ROOT / "reports" / "mismatch.md"
AGAIN = ["inv_x1", "vdly_fast"]        # a plain stage and a chain (vernier) bench


@pytest.fixture(scope="session")
def rerun(built, test_build):
    return mismatch.run(test_build / "gds", test_build / "mismatch", only=AGAIN)


def test_report_holds_every_bench():
    text = committed(REPORT).decode()
    for b in mismatch.benches():
        assert f"| {b.tag} |" in text, b.tag
    assert f"{mismatch.SAMPLES} samples" in text


@pytest.mark.parametrize("tag", AGAIN)
def test_rows_come_out_again(rerun, tag):
    rows = committed(REPORT).decode().splitlines()
    assert len(rerun[tag]["rise"]) == mismatch.SAMPLES
    assert mismatch.row(tag, rerun[tag]) in rows


def test_sigma_is_real_and_seeded(built, test_build):
    b = next(x for x in mismatch.benches() if x.tag == "inv_x1")
    from unro.tools import magic
    net = magic.extract_pex(test_build / "gds" / f"{b.cell}.gds", b.cell, test_build / "mismatch" / "seed")
    text = mismatch.deck(b, net, n=4, seed=mismatch.SEED + 1)
    assert "tt_mm" in text and f"seed={mismatch.SEED + 1}" in text
    from unro.tools import ngspice
    m = ngspice.measures(ngspice.run(text, "seed", test_build / "mismatch" / "seed"))
    falls = [m[f"f{k}"] for k in range(4)]
    assert len(set(falls)) == 4                     # every copy drew its own mismatch
