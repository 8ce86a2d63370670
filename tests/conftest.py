"""The tests run on what `make` built: the GDS (build/gds), LEF (views/lef), sign-off results
(build/checks), extracted netlists and characterisation (build/ext, build/char), and blocks
(build/block). `make test` runs `make` first; make re-runs a stage only when a source is newer
than its stamp (build/stamp), so nothing is built twice. A test run on a build that is missing or
older than the sources fails, naming the stage: it never tests stale files."""
from __future__ import annotations

import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from unro import BUILD, ROOT
from unro.source.library import cells

#: what `make` built and the tests read
GDS = BUILD / "gds"
LEF = ROOT / "views" / "lef"
CHECKS = BUILD / "checks"
EXT = BUILD / "ext"
#: the tests' own scratch folder (benches, damaged copies)
SCRATCH = BUILD / "test"
NAMES = list(cells())
DEVICE_CELLS = [n for n, c in cells().items() if c.has_devices]


def made(stage: str) -> None:
    """Fail unless `make`'s stage is up to date (`make -q build/stamp/<stage>`): its outputs are then
    those of the sources here."""
    r = subprocess.run(["make", "-q", f"build/stamp/{stage}"], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        pytest.fail(f"build/stamp/{stage} is missing or older than a source: the {stage} stage's outputs are not "
                    f"those of this tree (run `make test`, which runs `make` first){': ' + r.stderr if r.stderr else ''}")


@pytest.fixture(scope="session")
def built() -> dict[str, str | None]:
    """Every cell as `make cells` built it from its CDL: name -> error (None when its GDS, .mag and
    LEF are there)."""
    made("cells")
    out = {}
    for n in NAMES:
        gone = [str(p) for p in (GDS / f"{n}.gds", BUILD / "mag" / f"{n}.mag", LEF / f"{n}.lef") if not p.is_file()]
        out[n] = f"not built: {', '.join(gone)}" if gone else None
    return out


@pytest.fixture(scope="session")
def checked(built) -> dict:
    """`make check`'s sign-off results (DRC in both contexts, LVS, invariants, balance) of every cell,
    read from build/checks/<cell>/result.json; a cell without one fails here."""
    from unro.signoff.checks import load_check
    made("check")
    out, gone = {}, []
    for n in NAMES:
        res = load_check(n, CHECKS)
        if res is None:
            gone.append(str(CHECKS / n / "result.json"))
            continue
        out[n] = res
    if gone:
        pytest.fail(f"no sign-off result: {', '.join(gone)}")
    return out


@pytest.fixture(scope="session")
def scratch() -> Path:
    """The tests' scratch folder."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    return SCRATCH


@pytest.fixture(scope="session")
def extracted(built) -> dict[str, Path]:
    """The Magic parasitic-C netlists that `make lib` characterised (build/ext; the independent
    benches of tests/libbench.py and tests/seqbench.py simulate these): name -> .spice."""
    made("lib")
    paths = {n: EXT / n / f"{n}_pex.spice" for n in DEVICE_CELLS}
    if gone := [str(p) for p in paths.values() if not p.is_file()]:
        pytest.fail(f"no extracted netlist: {', '.join(gone)}")
    return paths


@pytest.fixture(scope="session")
def code_bench(built) -> dict[str, dict]:
    """The code bench (`unro.char.codes`) as `make docs` ran it on the built cells (its saved
    results; the code report and the datasheets stand on the same run)."""
    from unro.char import codes
    made("docs")
    path = codes.WORK / "result.json"
    if not path.is_file():
        pytest.fail(f"{path}: the docs stage left no code bench results")
    return json.loads(path.read_text())


@pytest.fixture(scope="session")
def platform(built):
    """The ORFS platform `make block` assembled from the built cells (assembled again here: the
    same files)."""
    from unro.block.platform import assemble
    failed = {n: e for n, e in built.items() if e}
    if failed:
        pytest.fail(f"cells did not build, no platform: {failed}")
    made("block")
    return assemble()


@pytest.fixture(scope="session")
def blocks(platform) -> dict:
    """The DCO/TDC block plain and flared and the counter through ORFS as `make block` routed and
    signed them (unro.block.flow reuses its saved results of identical inputs), and the user block
    of tests/cases, routed here."""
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
                                  SCRATCH / "block" / "user")}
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
