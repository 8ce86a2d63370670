"""The Verilog models' specify delays and timing-check limits against the tt Liberty, both read by
code of the tests' own (tests/libread.py and the specify reader below), never by unro.views:
the writer (unro.views.verilog) once put every arc's fall delay where its rise delay goes and back,
and a test that compared the file with a fresh output of that writer passed it.

A path's two delays are (rise, fall): cell_rise and cell_fall of its Liberty arc at the middle
table point (a clear arc, which has only cell_fall, gives it to both); a tri-state enable path's
six are (01, 10, 0z, z1, 1z, z0) = (enable rise, enable fall, disable rise, enable rise, disable
fall, enable fall). $setuphold, $recrem and $width carry the middle entry of the constraint
tables: setup and hold of the data edge named, recovery and removal of the clear's edge, the high
(posedge) and low (negedge) pulse width. The file writes 4 decimals: a value may differ from the
Liberty by half of the last digit. Case: shared/cases/c-verilog-delays.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from unro import ROOT

import libplan
import libread as lr

LIB = ROOT / "views" / "lib" / "unro12t_tt_025C_1v80.lib"
VERILOG = ROOT / "views" / "verilog" / "unro12t.v"
CASE = ROOT.parent / "shared" / "cases" / "c-verilog-delays" / "unro12t_rise_fall_exchanged.v"
ROUND = 0.00005 + 1e-9          # ns: half of the 4th decimal

_PATH = re.compile(r"^(?:(ifnone)\s+|if\s*\((?P<cond>[^)]*)\)\s*)?\((?:(?P<edge>posedge|negedge)\s+)?(?P<pin>\w+)\s*"
                   r"=>\s*(?:\((?P<out1>\w+)\s*\+?:\s*\w+\)|(?P<out2>\w+))\)\s*=\s*\((?P<vals>[^)]*)\);$")
_CHECK = re.compile(r"^\$(?P<kind>setuphold|recrem|width)\((?P<args>[^)]*)\);$")


class VerilogError(ValueError):
    pass


def specify(path: Path) -> dict[str, list[tuple]]:
    """module -> its specify entries: ('path', pin, out, cond | 'ifnone' | None, edge, delays) and
    ('check', kind, events, limits). A line inside specify that is neither fails, naming it."""
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no such Verilog file")
    out: dict[str, list[tuple]] = {}
    module, inside = None, False
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if m := re.match(r"module\s+(\w+)", s):
            module = m[1]
            out[module] = []
        elif s == "specify":
            inside = True
        elif s == "endspecify":
            inside = False
        elif inside:
            if m := _PATH.match(s):
                cond = "ifnone" if m[1] else m["cond"]
                try:
                    vals = tuple(float(v) for v in m["vals"].split(","))
                except ValueError:
                    raise VerilogError(f"{path}:{n}: delays not numbers: {s}") from None
                out[module].append(("path", m["pin"], m["out1"] or m["out2"], cond, m["edge"], vals))
            elif m := _CHECK.match(s):
                args = [a.strip() for a in m["args"].split(",")]
                try:
                    limits = tuple(float(a) for a in args[2:-1])
                except ValueError:
                    raise VerilogError(f"{path}:{n}: limits not numbers: {s}") from None
                ev = tuple(args[:1]) if m["kind"] == "width" else tuple(args[:2])
                if m["kind"] == "width":
                    limits = tuple(float(a) for a in args[1:2])
                out[module].append(("check", m["kind"], ev, limits))
            elif s:
                raise VerilogError(f"{path}:{n}: a specify line this check cannot read: {s}")
    if not out:
        raise VerilogError(f"{path}: no modules")
    return out


def _cond_levels(cond: str) -> dict[str, int]:
    """"S0==1'b0&&S1==1'b1" -> {'S0': 0, 'S1': 1}."""
    out = {}
    for term in cond.split("&&"):
        m = re.fullmatch(r"\s*(\w+)\s*==\s*1'b([01])\s*", term)
        if not m:
            raise VerilogError(f"condition {cond!r}: {term!r} is not pin==1'b0|1")
        out[m[1]] = int(m[2])
    return out


def _middle(g: lr.Group) -> float:
    _, _, rows = lr.grid(g)
    return rows[len(rows) // 2][len(rows[0]) // 2]


def expected(cell: lr.Group) -> tuple[dict, dict]:
    """(paths, checks) the Liberty asks of the cell's model: (pin, out, levels | None, edge) ->
    delays, and (kind, events) -> limits."""
    paths, checks, cons = {}, {}, {}
    for p in cell.all("pin"):
        for t in p.all("timing"):
            kind = t.attrs.get("timing_type", "combinational")
            rel = t.attrs.get("related_pin")
            if kind in ("combinational", "rising_edge", "clear", "three_state_enable", "three_state_disable"):
                when = t.attrs.get("when")
                key = (rel, p.name, tuple(sorted(libplan.when_levels(when).items())) if when else None,
                       "posedge" if kind == "rising_edge" else None)
                vals = {k: _middle(t.one(k, f"{cell.name} {rel}->{p.name}")) for k in ("cell_rise", "cell_fall")
                        if t.all(k)}
                paths.setdefault(key, {})[kind] = vals
            else:
                for k in ("rise_constraint", "fall_constraint"):
                    for g in t.all(k):
                        cons[(kind, rel, p.name, k)] = _middle(g)
    delays = {}
    for key, by in paths.items():
        if "three_state_enable" in by:
            en, dis = by["three_state_enable"], by["three_state_disable"]
            delays[key] = (en["cell_rise"], en["cell_fall"], dis["cell_rise"], en["cell_rise"], dis["cell_fall"],
                           en["cell_fall"])
        else:
            (v,) = by.values()
            delays[key] = (v.get("cell_rise", v.get("cell_fall")), v.get("cell_fall", v.get("cell_rise")))
    edge = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
    for (kind, rel, pin, k), v in cons.items():
        test, _, ref = kind.partition("_")
        ref_ev = f"{'posedge' if ref == 'rising' else 'negedge'} {rel}"
        if test == "setup":
            checks[("setuphold", (ref_ev, f"{edge[k]} {pin}"))] = (v, cons[(f"hold_{ref}", rel, pin, k)])
        elif test == "recovery":
            checks[("recrem", (f"{edge[k]} {pin}", ref_ev))] = (v, cons[(f"removal_{ref}", rel, pin, k)])
        elif kind == "min_pulse_width":
            checks[("width", (f"{edge[k]} {pin}",))] = (v,)
    return delays, checks


def problems(verilog: Path, lib: Path) -> list[str]:
    """Every specify path and check of ``verilog`` against ``lib``; every Liberty arc and check
    without its counterpart in the model; every cell without its module."""
    spec = specify(verilog)
    bad = []
    for cell in lr.read(lib).all("cell"):
        want_p, want_c = expected(cell)
        if cell.name not in spec:
            bad.append(f"{cell.name}: no module")
            continue
        seen = set()
        for entry in spec[cell.name]:
            if entry[0] == "path":
                _, pin, out, cond, edge, vals = entry
                levels = None if cond in (None, "ifnone") else tuple(sorted(_cond_levels(cond).items()))
                key = (pin, out, levels, edge)
                where = f"{cell.name} {'if (' + cond + ') ' if cond and cond != 'ifnone' else cond + ' ' if cond else ''}" \
                        f"({edge + ' ' if edge else ''}{pin} => {out})"
            else:
                _, kind, events, vals = entry
                key = (kind, events)
                where = f"{cell.name} ${kind}({', '.join(events)})"
            want = want_p.get(key) if entry[0] == "path" else want_c.get(key)
            if want is None:
                bad.append(f"{where}: no such Liberty arc or check")
                continue
            seen.add(key)
            if len(want) != len(vals) or any(abs(a - b) > ROUND for a, b in zip(vals, want)):
                bad.append(f"{where}: ({', '.join(f'{v:.4f}' for v in vals)}), Liberty "
                           f"({', '.join(f'{v:.4f}' for v in want)})")
        bad += [f"{cell.name} {k}: in the Liberty, not in the model" for k in (set(want_p) | set(want_c)) - seen]
    return bad


def test_committed_verilog_delays_equal_liberty():
    assert not problems(VERILOG, LIB)


def test_rise_fall_exchanged_case_fails():
    """shared/cases/c-verilog-delays: every two-delay path with distinct delays exchanged."""
    bad = problems(CASE, LIB)
    assert len(bad) >= 30, bad


def _copy(tmp_path: Path, old: str, new: str, name: str = "damaged.v") -> Path:
    text = VERILOG.read_text()
    assert old in text, old
    p = tmp_path / name
    p.write_text(text.replace(old, new, 1))
    return p


def test_damage_just_past_rounding_fails(tmp_path):
    """Deliberate test faults on copies, each built from the value under test, the tt Liberty's
    middle point L of inv_x1's rise delay (whatever L is): the model's delay written as
    L +- 1.2 x the rounding fails, alone; as L +- 0.8 x the rounding it passes (both written to 7
    decimals), so neither verdict depends on how L rounds to the model's 4 decimals."""
    want = expected(lr.cells(lr.read(LIB))["unro12t_inv_x1"])[0][("A", "Y", None, None)][0]
    m = re.search(r"\(A => Y\) = \((\d+\.\d+), ", VERILOG.read_text())
    assert abs(float(m[1]) - want) <= ROUND            # the first (A => Y) is inv_x1's, as written
    for side in (1, -1):
        past = _copy(tmp_path, m[0], m[0].replace(m[1], f"{want + side * 1.2 * ROUND:.7f}"), f"past{side}.v")
        bad = problems(past, LIB)
        assert len(bad) == 1 and bad[0].startswith("unro12t_inv_x1 (A => Y)"), bad
        inside = _copy(tmp_path, m[0], m[0].replace(m[1], f"{want + side * 0.8 * ROUND:.7f}"), f"inside{side}.v")
        assert not problems(inside, LIB)


def test_damaged_checks_fail(tmp_path):
    """Deliberate test faults: a $setuphold with setup and hold exchanged, and a $width of the
    other edge."""
    text = VERILOG.read_text()
    m = re.search(r"\$setuphold\(([^,]+), ([^,]+), ([-\d.]+), ([-\d.]+), notifier\);", text)
    swapped = m[0].replace(f"{m[3]}, {m[4]}", f"{m[4]}, {m[3]}")
    assert problems(_copy(tmp_path, m[0], swapped, "sh.v"), LIB)
    m = re.search(r"\$width\(posedge (\w+), ", text)
    assert problems(_copy(tmp_path, m[0], m[0].replace("posedge", "negedge"), "w.v"), LIB)


def test_missing_or_unreadable_input_fails(tmp_path):
    """A missing Verilog or Liberty, a specify line the reader cannot parse, a module left out."""
    with pytest.raises(VerilogError, match="no such Verilog"):
        problems(tmp_path / "gone.v", LIB)
    with pytest.raises(lr.LibertyError, match="no such Liberty"):
        problems(VERILOG, tmp_path / "gone.lib")
    garbled = _copy(tmp_path, "    (A => Y) = (", "    (A => Y) = ((", "garbled.v")
    with pytest.raises(VerilogError, match="garbled.v:18: delays not numbers"):
        problems(garbled, LIB)
    odd = _copy(tmp_path, "    (A => Y) = (", "    (A -> Y) = (", "odd.v")
    with pytest.raises(VerilogError, match="odd.v:18: a specify line this check cannot read"):
        problems(odd, LIB)
    text = VERILOG.read_text()
    start = text.index("module unro12t_inv_x1 (")
    cut = tmp_path / "cut.v"
    cut.write_text(text[:start] + text[text.index("endmodule", start) + len("endmodule"):])
    assert any("unro12t_inv_x1: no module" in b for b in problems(cut, LIB))
