"""Shared, slow tool runs: every cell is rebuilt from source and checked once per session, in
parallel, under build/test; the tests then only read the results."""
from __future__ import annotations

import shutil
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import pytest

from unro import BUILD, ROOT
from unro.__main__ import jobs
from unro.source.library import cells

TEST_BUILD = BUILD / "test"
NAMES = list(cells())
DEVICE_CELLS = [n for n, c in cells().items() if c.has_devices]


def _check(name: str):
    from unro.signoff.checks import check_cell
    return check_cell(cells()[name], TEST_BUILD / "gds", TEST_BUILD / "checks", TEST_BUILD / "lef")


@pytest.fixture(scope="session")
def built() -> dict[str, str | None]:
    """Every cell rebuilt from its CDL: name -> error (None when it built)."""
    from unro.__main__ import build_all
    shutil.rmtree(TEST_BUILD, ignore_errors=True)
    res = build_all([cells()[n] for n in NAMES], TEST_BUILD / "gds", TEST_BUILD / "mag", TEST_BUILD / "lef",
                    TEST_BUILD / "work", echo=lambda m: None)
    return {n: err for n, (_, err) in res.items()}


@pytest.fixture(scope="session")
def checked(built):
    """Sign-off results (DRC in both contexts, LVS, invariants) of every cell that built."""
    ok = [n for n in NAMES if built[n] is None]
    with ProcessPoolExecutor(jobs()) as ex:
        return dict(zip(ok, ex.map(_check, ok)))


@pytest.fixture(scope="session")
def test_build() -> Path:
    return TEST_BUILD


@pytest.fixture(scope="session")
def extracted(built) -> dict[str, Path]:
    """Magic's parasitic-C netlist of every cell with devices rebuilt here (the independent benches
    of tests/libbench.py and tests/seqbench.py simulate these): name -> .spice."""
    from unro.tools import magic
    failed = {n: built[n] for n in DEVICE_CELLS if built[n]}
    if failed:
        pytest.fail(f"cells did not build, nothing to extract: {failed}")
    with ThreadPoolExecutor(jobs()) as ex:
        paths = ex.map(lambda n: magic.extract_pex(TEST_BUILD / "gds" / f"{n}.gds", n, TEST_BUILD / "pex" / n),
                       DEVICE_CELLS)
        return dict(zip(DEVICE_CELLS, paths))


@pytest.fixture(scope="session")
def code_bench(built) -> dict[str, dict]:
    """The code bench (`unro.char.codes`) on the rebuilt cells: the code tests and the datasheets
    read the one run."""
    from unro.char import codes
    return codes.run(TEST_BUILD / "gds")


@pytest.fixture(scope="session")
def platform(built, test_build):
    """The ORFS platform assembled from this session's rebuilt cells."""
    from unro.block.platform import assemble
    failed = {n: e for n, e in built.items() if e}
    if failed:
        pytest.fail(f"cells did not build, no platform: {failed}")
    from unro.layout.lef import write_site
    write_site(test_build / "lef")
    return assemble(test_build / "platform" / "unro12t", lef_dir=test_build / "lef", gds_dir=test_build / "gds")


@pytest.fixture(scope="session")
def blocks(platform) -> dict:
    """The DCO/TDC block plain and flared, the counter through ORFS and the user block, routed and
    signed off (unro.block.flow; saved results of identical inputs are reused)."""
    from unro.block import flow
    from unro.block.__main__ import COUNTER, DCOTDC, SAMPLE
    user = ROOT / "tests" / "cases" / "block_user"
    work = BUILD / "block"
    plain = DCOTDC / "dcotdc.v"
    fl = flow.flared(plain, work / "dcotdc_fl" / "in" / "dcotdc.v")
    sdc = DCOTDC / "dcotdc.sdc"
    with ThreadPoolExecutor(4) as ex:
        jobs = {"dcotdc": ex.submit(flow.run, "dcotdc", plain, "dcotdc", sdc, platform, work / "dcotdc", dco=True,
                                    sample_pins=SAMPLE),
                "dcotdc_fl": ex.submit(flow.run, "dcotdc_fl", fl, "dcotdc", sdc, platform, work / "dcotdc_fl",
                                       sample_pins=SAMPLE, fill=flow.flared_fill()),
                "counter": ex.submit(flow.run_orfs, "counter", COUNTER, platform, work / "counter"),
                "user": ex.submit(flow.run, "user", user / "smoke.v", "smoke", user / "smoke.sdc", platform,
                                  TEST_BUILD / "block" / "user")}
        return {k: j.result() for k, j in jobs.items()}


def committed(path: Path) -> bytes:
    """The file as committed at HEAD (the build may have rewritten the work tree's copy)."""
    import subprocess
    from unro import ROOT
    rel = path.resolve().relative_to(ROOT)
    r = subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=ROOT, capture_output=True)
    if r.returncode != 0:
        raise AssertionError(f"{rel} is not committed")
    return r.stdout


def pytest_sessionstart(session):
    """A missing tool or kit file ends the run at once, naming each: never a skip."""
    from unro.tools import missing
    if gone := missing():
        pytest.exit("unro needs what the chip machine has; missing here:\n  " + "\n  ".join(gone), returncode=3)
