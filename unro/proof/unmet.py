"""The one list of figures not yet met (reports/unmet.md): CI prints it, and no release is cut while
it holds a row.

    python -m unro unmet            print the list
    python -m unro unmet --release  exit non-zero, naming every row, while the list holds one
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from unro import ROOT

UNMET = ROOT / "reports" / "unmet.md"
HEADER = ("figure", "stated", "measured", "where", "what it needs")


def _cells(line: str) -> list[str]:
    """A Markdown table line's cells; an escaped pipe stays inside its cell."""
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip("|"))]


def rows(path: Path = UNMET) -> list[list[str]]:
    """The table's rows, each as its cells; a table that is not the expected one is an error."""
    lines = [ln.strip() for ln in Path(path).read_text().splitlines() if ln.strip().startswith("|")]
    if not lines:
        raise ValueError(f"{path}: no table")
    head = _cells(lines[0])
    if tuple(head) != HEADER:
        raise ValueError(f"{path}: table header {head}, expected {list(HEADER)}")
    out = [_cells(ln) for ln in lines[2:]]
    bad = [r for r in out if len(r) != len(HEADER) or not all(r)]
    if bad:
        raise ValueError(f"{path}: rows without every column filled: {bad}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m unro unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--release", action="store_true", help="refuse (exit 1) while a row is open")
    ap.add_argument("--file", type=Path, default=UNMET)
    a = ap.parse_args(argv)
    open_rows = rows(a.file)
    if a.release:
        if open_rows:
            print(f"no release: {a.file} holds {len(open_rows)} figure(s) not yet met:", file=sys.stderr)
            for r in open_rows:
                print(f"  - {r[0]}: stated {r[1]}; measured {r[2]}", file=sys.stderr)
            return 1
        print("reports/unmet.md is empty: release allowed")
        return 0
    print(Path(a.file).read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
