"""The package's imports run one way, from the technology to the proof, and never in a circle.

Every `import`/`from ... import` of the package (at module level or inside a function) is an
edge. A subpackage may import itself and the subpackages of a lower rank; `unro` itself and
`unro.tools` are the foundation every stage may use, and `unro.__main__` (the command line) may
import anything.
"""
from __future__ import annotations

import ast
import shutil
from pathlib import Path

import networkx as nx

from unro import ROOT

#: the flow's order: a subpackage imports only from subpackages of a lower rank (and from itself)
RANK = {"tools": 0, "tech": 1, "source": 1, "layout": 2, "signoff": 3, "char": 4, "views": 5, "block": 6, "proof": 7}


def _module(path: Path, pkg_root: Path) -> str:
    parts = list(path.relative_to(pkg_root.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def graph(pkg_root: Path) -> nx.DiGraph:
    """module -> module it imports, over the package at `pkg_root` (relative imports resolved)."""
    mods = {_module(p, pkg_root): p for p in sorted(pkg_root.rglob("*.py"))}
    g = nx.DiGraph()
    g.add_nodes_from(mods)
    for mod, path in mods.items():
        here = mod if path.name == "__init__.py" else mod.rpartition(".")[0]
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            targets = []
            if isinstance(node, ast.Import):
                targets = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    base = ".".join(here.split(".")[: len(here.split(".")) - node.level + 1] + ([base] if base else []))
                targets = [f"{base}.{a.name}" if f"{base}.{a.name}" in mods else base for a in node.names]
            for t in targets:
                while t and t not in mods:
                    t = t.rpartition(".")[0]
                if t and t != mod:
                    g.add_edge(mod, t)
    return g


def _sub(mod: str) -> str | None:
    parts = mod.split(".")
    return parts[1] if len(parts) > 1 and parts[1] in RANK else None


def against_order(g: nx.DiGraph) -> list[str]:
    """Edges that run against RANK, and modules outside every subpackage other than the root,
    the command line and the foundation."""
    bad = []
    for a, b in g.edges:
        sa, sb = _sub(a), _sub(b)
        if a.endswith("__main__") and sa is None:
            continue                       # the command line runs every stage
        if sb is None and b == "unro":
            continue                       # ROOT, BUILD
        if sa is None or sb is None:
            bad.append(f"{a} -> {b}: outside the stage subpackages")
        elif sa != sb and RANK[sb] >= RANK[sa]:
            bad.append(f"{a} ({sa}) imports {b} ({sb}): against tools <- tech, source <- layout <- signoff <- char "
                       "<- views <- block <- proof")
    return bad


def circles(g: nx.DiGraph) -> list[list[str]]:
    return [c for c in nx.simple_cycles(g)]


def test_no_import_circle():
    assert circles(graph(ROOT / "unro")) == []


def test_imports_follow_the_flow():
    g = graph(ROOT / "unro")
    assert g.number_of_edges() > 100          # the walk really sees the package
    assert against_order(g) == []


def test_every_module_is_in_a_stage():
    loose = [m for m in graph(ROOT / "unro") if _sub(m) is None and m not in ("unro", "unro.__main__")]
    assert loose == [], loose


def test_a_copy_with_an_import_back_fails(tmp_path):
    """A copy of the package where the row template imports the Liberty writer (tech -> views) and
    the grid imports the NLDM runner back (a circle inside char) must fail both checks."""
    pkg = tmp_path / "unro"
    shutil.copytree(ROOT / "unro", pkg, ignore=shutil.ignore_patterns("__pycache__"))
    row = pkg / "tech" / "row.py"
    row.write_text(row.read_text() + "\nfrom unro.views.liberty import read_liberty  # noqa\n")
    grid = pkg / "char" / "grid.py"
    grid.write_text(grid.read_text() + "\n\ndef _back():\n    from unro.char import nldm  # noqa\n")
    g = graph(pkg)
    assert any("unro.tech.row (tech) imports unro.views.liberty" in e for e in against_order(g))
    assert any({"unro.char.grid", "unro.char.nldm"} <= set(c) for c in circles(g))
