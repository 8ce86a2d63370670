"""A Liberty reader of the tests' own, for the checks that must not read a view through the code
that wrote it (unro.views.liberty reads the Liberty for unro.views.verilog and the datasheets).

Only what the checks need: groups, simple attributes (``name : value ;``), complex attributes
(``name ("...", ...) ;``), tables. Anything else in the text stops the reader with the file and
line named: a file it cannot read is never taken as empty.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[str]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def all(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind: str, where: str = "") -> "Group":
        got = self.all(kind)
        if len(got) != 1:
            raise LibertyError(f"{where or self.kind}: {len(got)} {kind} groups, one expected")
        return got[0]

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""


def _tokens(text: str, path: str):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    pos, line = 0, 1
    for m in _TOKEN.finditer(text):
        gap = text[pos:m.start()]
        if gap.strip():
            raise LibertyError(f"{path}:{line}: cannot read {gap.strip()[:20]!r}")
        line += text.count("\n", pos, m.end())
        pos = m.end()
        yield m.group(0), line
    if text[pos:].strip():
        raise LibertyError(f"{path}:{line}: cannot read {text[pos:].strip()[:20]!r}")


def parse(text: str, path: str = "<text>") -> Group:
    """The file's top group (``library``)."""
    toks = list(_tokens(text, path))
    i = 0

    def expect(t: str):
        nonlocal i
        if i >= len(toks) or toks[i][0] != t:
            got = toks[i] if i < len(toks) else ("end of file", toks[-1][1] if toks else 0)
            raise LibertyError(f"{path}:{got[1]}: {t!r} expected, found {got[0]!r}")
        i += 1

    def body(g: Group):
        nonlocal i
        while i < len(toks) and toks[i][0] != "}":
            name, line = toks[i]
            i += 1
            if i < len(toks) and toks[i][0] == ":":
                i += 1
                val = []
                while i < len(toks) and toks[i][0] != ";":
                    val.append(toks[i][0])
                    i += 1
                expect(";")
                g.attrs[name] = " ".join(val).strip('"')
            elif i < len(toks) and toks[i][0] == "(":
                i += 1
                args = []
                while i < len(toks) and toks[i][0] != ")":
                    if toks[i][0] != ",":
                        args.append(toks[i][0].strip('"'))
                    i += 1
                expect(")")
                if i < len(toks) and toks[i][0] == "{":
                    i += 1
                    sub = Group(name, args)
                    body(sub)
                    expect("}")
                    g.groups.append(sub)
                else:
                    expect(";")
                    g.complex[name] = args
            else:
                raise LibertyError(f"{path}:{line}: {name!r} is neither an attribute nor a group")

    body(top := Group("", []))
    if i != len(toks):
        raise LibertyError(f"{path}:{toks[i][1]}: unexpected {toks[i][0]!r}")
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError(f"{path}: not one library group")
    return top.groups[0]


def read(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text(), str(path))


def _floats(s: str, where: str) -> list[float]:
    try:
        return [float(x) for x in s.split(",") if x.strip()]
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {s[:40]!r}") from None


def grid(g: Group, where: str = "") -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, rows) of a table group; a 1-D table has one row and index_2 []."""
    where = where or g.kind
    i1 = _floats(g.complex["index_1"][0], where) if "index_1" in g.complex else []
    i2 = _floats(g.complex["index_2"][0], where) if "index_2" in g.complex else []
    if "values" not in g.complex:
        raise LibertyError(f"{where}: a table without values")
    rows = [_floats(r, where) for r in g.complex["values"]]
    if i2 and (len(rows) != len(i1) or any(len(r) != len(i2) for r in rows)):
        raise LibertyError(f"{where}: values are not {len(i1)} x {len(i2)}")
    return i1, i2, rows


def at(g: Group, x1: float, x2: float | None = None, where: str = "") -> float:
    """The table's entry at an index point (slew, load) of its grid; a point off the grid is an
    error here (the checks compare at grid points only)."""
    i1, i2, rows = grid(g, where)

    def idx(axis, x):
        for k, v in enumerate(axis):
            if abs(v - x) <= 1e-6 * max(1.0, abs(x)):
                return k
        raise LibertyError(f"{where or g.kind}: {x} is not an index of {axis}")
    if not i2:
        return rows[0][idx(i1, x1)] if i1 else rows[0][0]
    return rows[idx(i1, x1)][idx(i2, x2)]


def cells(lib: Group) -> dict[str, Group]:
    return {c.name: c for c in lib.all("cell")}


def pin(cell: Group, name: str) -> Group:
    for p in cell.all("pin"):
        if p.name == name:
            return p
    raise LibertyError(f"{cell.name}: no pin {name}")


def timing(cell: Group, out: str, related: str, kind: str, when: str | None = None) -> Group:
    """The timing group of output ``out`` from ``related`` of timing_type ``kind`` and ``when``."""
    got = [t for t in pin(cell, out).all("timing") if t.attrs.get("related_pin") == related
           and t.attrs.get("timing_type", "combinational") == kind and t.attrs.get("when") == when]
    if len(got) != 1:
        raise LibertyError(f"{cell.name} {related}->{out} {kind} when {when}: {len(got)} timing groups")
    return got[0]


def power(cell: Group, out: str, related: str, when: str | None = None) -> Group:
    """The internal_power group of output ``out`` related to ``related`` with ``when``."""
    got = [g for g in pin(cell, out).all("internal_power") if g.attrs.get("related_pin") == related
           and g.attrs.get("when") == when]
    if len(got) != 1:
        raise LibertyError(f"{cell.name} {related}->{out} power when {when}: {len(got)} groups")
    return got[0]


#: timing_type prefix -> the test a constraint table holds
CONSTRAINT_TESTS = ("setup", "hold", "recovery", "removal")


def _cell(lib: Group, cell: str) -> Group:
    c = cells(lib).get(cell)
    if c is None:
        raise LibertyError(f"{cell}: not in the Liberty")
    return c


def constraint_entries(lib: Group, cell: str) -> list[tuple[str, str, str, float, float, float]]:
    """(test, pin, edge, reference slew, pin slew, ns) of every setup, hold, recovery and removal
    entry of ``cell``: ``edge`` the constrained pin's edge the entry is filed under (rise_constraint:
    'rise'), index_1 the reference pin's slew and index_2 the constrained pin's. Raises when the
    cell has no such table."""
    where = cell
    out = []
    for p in _cell(lib, cell).all("pin"):
        for t in p.all("timing"):
            test = t.attrs.get("timing_type", "").split("_")[0]
            if test not in CONSTRAINT_TESTS:
                continue
            for edge in ("rise", "fall"):
                for g in t.all(f"{edge}_constraint"):
                    i1, i2, z = grid(g, f"{where} {p.name} {t.attrs.get('timing_type')} {edge}")
                    out += [(test, p.name, edge, i1[i], i2[j], z[i][j]) for i in range(len(i1)) for j in range(len(i2))]
    if not out:
        raise LibertyError(f"{cell}: no constraint tables")
    return out


def pulse_entries(lib: Group, cell: str) -> list[tuple[str, str, float, float]]:
    """(pin, 'high' | 'low', pin slew, ns) of every min_pulse_width entry of ``cell``."""
    out = []
    for p in _cell(lib, cell).all("pin"):
        for t in p.all("timing"):
            if t.attrs.get("timing_type") != "min_pulse_width":
                continue
            for k, side in (("rise_constraint", "high"), ("fall_constraint", "low")):
                for g in t.all(k):
                    i1, _, z = grid(g, f"{cell} {p.name} min_pulse_width {side}")
                    out += [(p.name, side, s, v) for s, v in zip(i1, z[0])]
    if not out:
        raise LibertyError(f"{cell}: no min_pulse_width tables")
    return out
