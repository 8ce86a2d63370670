"""The committed setup and hold tables against shared/cases/c-constraint-points: known answers from
a transistor-level bench that shares nothing with this project, by the README's criteria (a 10 %
push-out of the clock-to-output delay, of the latch's transparent D-to-Q delay), at 72 table
points of tdcff_x1 and rlat_x1 at tt, ss and ff.

Every committed entry at those points lies within LIMIT_ABS or LIMIT_REL of its answer, whichever
is larger; a copy with any one of them doubled, and one with it halved, fails, except where the
arithmetic of the limit cannot tell: an entry whose double (or half) still lies within the limit
of its answer. Those are listed misses (reports/unmet.md), held here to exactly that set.
"""
from __future__ import annotations

import csv
from pathlib import Path

import pytest

from unro import ROOT

import libread

CASE = ROOT.parent / "shared" / "cases" / "c-constraint-points"
LIB = ROOT / "views" / "lib"
LIMIT_ABS, LIMIT_REL = 5.0, 0.05          # ps, and of the answer: README, *The cells*
COLUMNS = ["corner", "cell", "test", "reference", "data_edge", "reference_slew_ns_20_80",
           "data_slew_ns_20_80", "value_ps"]
REFERENCE = {"unro12t_tdcff_x1": "CLK rising", "unro12t_rlat_x1": "G falling"}


def limit(answer: float) -> float:
    """ps: how far an entry may lie from its answer."""
    return max(LIMIT_ABS, LIMIT_REL * abs(answer))


def load(folder: Path = CASE) -> list[dict]:
    """The answers, each row checked: a missing file, another header, a reference edge that is
    not the cell's, a data edge other than 'D rise' / 'D fall' or a number that is not one stops
    the test with the file and line named."""
    f = folder / "answers.csv"
    if not f.is_file():
        raise FileNotFoundError(f"{f}: the c-constraint-points answers are missing (shared/ must sit beside the clone)")
    rows = list(csv.reader(f.read_text().splitlines()))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{f}:1: header {rows[0] if rows else None}, expected {COLUMNS}")
    out = []
    for n, r in enumerate(rows[1:], start=2):
        where = f"{f}:{n}"
        if len(r) != len(COLUMNS):
            raise ValueError(f"{where}: {len(r)} fields, expected {len(COLUMNS)}")
        d = dict(zip(COLUMNS, r))
        if d["test"] not in ("setup", "hold") or REFERENCE.get(d["cell"]) != d["reference"]:
            raise ValueError(f"{where}: {d['cell']} {d['test']} against {d['reference']!r} is not a table of ours")
        if d["data_edge"] not in ("D rise", "D fall"):
            raise ValueError(f"{where}: data edge {d['data_edge']!r}, not 'D rise' or 'D fall'")
        try:
            d["ref_slew"], d["slew"] = float(d["reference_slew_ns_20_80"]), float(d["data_slew_ns_20_80"])
            d["ps"] = float(d["value_ps"])
        except ValueError:
            raise ValueError(f"{where}: a slew or value that is not a number") from None
        d["edge"] = d["data_edge"].split()[1]
        d["where"] = where
        out.append(d)
    if not out:
        raise ValueError(f"{f}: no answers")
    return out


def committed(rows: list[dict], lib_dir: Path = LIB) -> list[float]:
    """ps: the committed Liberty's entry at each answer's point (a point that is not a table
    point of the cell is an error naming the answer's line)."""
    libs, out = {}, []
    for d in rows:
        if d["corner"] not in libs:
            libs[d["corner"]] = libread.read(lib_dir / f"unro12t_{d['corner']}.lib")
        ents = {(t, p, e, round(cs, 6), round(ds, 6)): v
                for t, p, e, cs, ds, v in libread.constraint_entries(libs[d["corner"]], d["cell"])}
        key = (d["test"], "D", d["edge"], round(d["ref_slew"], 6), round(d["slew"], 6))
        if key not in ents:
            raise ValueError(f"{d['where']}: no entry {key} in {d['cell']} at {d['corner']}")
        out.append(ents[key] * 1e3)
    return out


def problems(rows: list[dict], values: list[float]) -> list[str]:
    return [f"{d['where']}: {d['corner']} {d['cell']} {d['test']} {d['data_edge']} ({d['ref_slew']}, {d['slew']}): "
            f"{v:+.1f} ps, answer {d['ps']:+.1f} ps (limit {limit(d['ps']):.1f} ps)"
            for d, v in zip(rows, values) if abs(v - d["ps"]) > limit(d["ps"])]


def blind(rows: list[dict], values: list[float]) -> dict[str, list[str]]:
    """Per damage ('doubled', 'halved'): the answers' lines whose damaged copy the limit cannot
    tell from the answer, by arithmetic alone."""
    return {name: [d["where"].rsplit(":", 1)[1] for d, v in zip(rows, values) if abs(f * v - d["ps"]) <= limit(d["ps"])]
            for name, f in (("doubled", 2.0), ("halved", 0.5))}


def test_every_committed_entry_within_its_limit():
    rows = load()
    assert len(rows) == 72
    assert not problems(rows, committed(rows))


@pytest.mark.parametrize("damage,f", [("doubled", 2.0), ("halved", 0.5)])
def test_each_entry_doubled_or_halved_fails(damage, f):
    """A copy per answer with that one entry doubled (halved): each fails alone, except the ones
    the limit cannot tell, which are exactly those reports/unmet.md lists."""
    rows = load()
    values = committed(rows)
    missed = []
    for k, d in enumerate(rows):
        bad = problems(rows, [v * f if i == k else v for i, v in enumerate(values)])
        if not bad:
            missed.append(d["where"].rsplit(":", 1)[1])
        else:
            assert len(bad) == 1 and bad[0].startswith(d["where"] + ":"), bad
    assert missed == blind(rows, values)[damage]
    unmet = (ROOT / "reports" / "unmet.md").read_text()
    row = next((ln for ln in unmet.splitlines() if "c-constraint-points" in ln), "")
    for line in missed:
        assert f"line {line}" in row, f"answers.csv line {line} ({damage}) is not listed in reports/unmet.md"


@pytest.mark.parametrize("side", [1, -1])
def test_an_entry_just_past_its_limit_fails(side):
    """Each answer's entry set to the answer +- 1.02 x its limit fails alone; +- 0.98 x passes
    (both sides of every answer)."""
    rows = load()
    values = committed(rows)
    for k, d in enumerate(rows):
        past = [d["ps"] + side * 1.02 * limit(d["ps"]) if i == k else v for i, v in enumerate(values)]
        inside = [d["ps"] + side * 0.98 * limit(d["ps"]) if i == k else v for i, v in enumerate(values)]
        assert len(problems(rows, past)) == 1 and not problems(rows, inside), d["where"]


def test_limit_is_the_larger_of_the_two():
    """5 ps below 100 ps answers, 5 % above; either sign."""
    assert limit(40.0) == 5.0 and limit(-40.0) == 5.0
    assert limit(300.0) == pytest.approx(15.0) and limit(-300.0) == pytest.approx(15.0)


def test_bad_input_fails_naming_file_and_line(tmp_path):
    with pytest.raises(FileNotFoundError, match="answers.csv"):
        load(tmp_path)
    good = (CASE / "answers.csv").read_text().splitlines()
    for n, (find, put, msg) in enumerate([
            ("D rise", "D sideways", "data edge"), ("CLK rising", "G falling", "not a table of ours"),
            (",66.4", ",six", "not a number")]):
        d = tmp_path / f"odd{n}"
        d.mkdir()
        lines = list(good)
        k = next(i for i, ln in enumerate(lines) if find in ln and "tdcff" in ln)
        lines[k] = lines[k].replace(find, put, 1)
        (d / "answers.csv").write_text("\n".join(lines) + "\n")
        with pytest.raises(ValueError, match=f"answers.csv:{k + 1}: .*{msg}"):
            load(d)
    (tmp_path / "head").mkdir()
    (tmp_path / "head" / "answers.csv").write_text("corner,cell\n")
    with pytest.raises(ValueError, match="header"):
        load(tmp_path / "head")
    rows = load()
    with pytest.raises(libread.LibertyError):
        committed(rows, tmp_path)                      # no Liberty there
