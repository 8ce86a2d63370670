"""What CI promises about itself: nothing is skipped, and the one list of unmet figures blocks a
release."""
from __future__ import annotations

import re
import subprocess
import sys

import pytest

from unro import ROOT

from unro.proof import unmet

#: written in pieces so that this file does not match itself
FORBIDDEN = re.compile("|".join([r"pytest\.sk" + "ip", r"mark\.sk" + "ip", "sk" + "ipif", "importorsk" + "ip", "xf" + "ail"]))


def test_nothing_is_skipped():
    """No test may be skipped or expected to fail: a missing tool fails with a clear message
    (conftest.pytest_sessionstart), an unmet figure goes to reports/unmet.md."""
    hits = [f"{p.relative_to(ROOT)}:{i}: {ln.strip()}" for p in sorted((ROOT / "tests").rglob("*.py"))
            for i, ln in enumerate(p.read_text().splitlines(), 1) if FORBIDDEN.search(ln)]
    assert not hits, hits


def test_unmet_list_reads():
    for r in unmet.rows():
        assert len(r) == len(unmet.HEADER)


def _release(path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "unro", "unmet", "--release", "--file", str(path)],
                          capture_output=True, text=True, cwd=ROOT)


def test_release_refused_while_a_row_is_open(tmp_path):
    head = "| " + " | ".join(unmet.HEADER) + " |\n|" + "---|" * len(unmet.HEADER) + "\n"
    open_ = tmp_path / "open.md"
    open_.write_text("# Figures not yet met\n\n" + head + "| area of inv_x2 | <= 1.00 x kit | 1.33 | cells.md | denser layout |\n")
    r = _release(open_)
    assert r.returncode == 1 and "area of inv_x2" in r.stderr, r.stderr
    empty = tmp_path / "empty.md"
    empty.write_text("# Figures not yet met\n\n" + head)
    assert _release(empty).returncode == 0


# --- make's stamps: `make test` tests what `make` built, never a stale build ---------------------
STAGES = ("cells", "check", "lib", "verilog", "docs", "block")
#: one source of each kind the stamps depend on (Makefile SRC)
SOURCES = ("unro/__init__.py", "cells/library.toml", "cells/unro12t_inv_x1.cdl", "tech/lclayout_unro12t.py",
           "flow/dcotdc/dcotdc.sdc",
           "reports/placer.toml", "pyproject.toml")


def test_every_stage_is_made_again_after_a_source_changes():
    """`make -q -W FILE`: as if FILE had just changed (nothing is run); each stage is then out of date."""
    for src in SOURCES:
        assert (ROOT / src).is_file(), src
        for stage in STAGES:
            r = subprocess.run(["make", "-q", "-W", src, f"build/stamp/{stage}"], cwd=ROOT, capture_output=True, text=True)
            assert r.returncode == 1, f"build/stamp/{stage} would not be made again after {src} changed: {r.stderr}"


def test_a_stage_without_a_stamp_fails_the_tests_that_read_it():
    from conftest import made
    with pytest.raises(pytest.fail.Exception, match="build/stamp/nokit is missing or older"):
        made("nokit")
