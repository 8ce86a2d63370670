"""Shared, slow tool runs: every cell is rebuilt from source and checked once per session, in
parallel, under build/test; the tests then only read the results."""
from __future__ import annotations

import shutil
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from unro import BUILD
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
def code_bench(built) -> dict[str, dict]:
    """The code bench (`unro.char.codes`) on the rebuilt cells: the code tests and the datasheets
    read the one run."""
    from unro.char import codes
    return codes.run(TEST_BUILD / "gds")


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
