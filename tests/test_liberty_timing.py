"""What a DCO/TDC designer reads in the Liberty (the README, *The cells*): per-code arcs of the coded
cells with their code pins' capacitance, internal power on every arc and on every input pin that
can switch without moving the output (the sequential cells' pins, code pins, the tri-state pair,
unselected inputs), 2-D constraint tables ordered across corners, minimum pulse widths, and the
output limits of the characterised range. Each check is a function over a parsed Liberty, run on the
committed files and on damaged copies of them, which it must reject."""
from __future__ import annotations

import re
import subprocess

import pytest

from unro import ROOT
from unro.char.pinpower import events
from unro.char.seqchar import CON_SLEWS
from unro.source.library import cells
from unro.source.logic import code_pins, when_of
from unro.tech.corners import CORNERS, LOADS_X1, SLEWS, drive
from unro.views.liberty import ORDER, read_liberty, table

LIBS = {c: ROOT / "views" / "lib" / f"unro12t_{c}.lib" for c in CORNERS}
TT = "tt_025C_1v80"
CSDLY, DCO, FF, LAT = "unro12t_csdly_x1", "unro12t_dco_x1", "unro12t_tdcff_x1", "unro12t_rlat_x1"
CONSTRAINTS = ("setup", "hold", "recovery", "removal")


def _cells(lib) -> dict:
    return {g.args[0]: g for g in lib.find("cell")}


def _pins(cell) -> dict:
    return {p.args[0]: p for p in cell.find("pin")}


def problems(lib) -> list[str]:
    """Every way the Liberty falls short of what the README (*The cells*) states, as
    messages; [] when none."""
    bad = []
    have = _cells(lib)
    for name, c in cells().items():
        if name not in have:
            bad.append(f"{name}: missing")
            continue
        pins = _pins(have[name])
        code = code_pins(c)
        if code:       # one conditional arc per code on every data pin, besides the default arc
            for p in (p for p in c.inputs if p not in code):
                for o in c.outputs:
                    ts = [t for t in pins[o].find("timing") if t.get("related_pin") == p]
                    whens = {t["when"] for t in ts if "when" in t}
                    if len(whens) != 2 ** len(code) or sum("when" not in t for t in ts) != 1:
                        bad.append(f"{name} {p}->{o}: {len(whens)} conditional arcs and "
                                   f"{sum('when' not in t for t in ts)} default, want {2 ** len(code)} and 1")
                    if any(not t.get("sdf_cond") for t in ts if "when" in t):
                        bad.append(f"{name} {p}->{o}: a conditional arc without sdf_cond")
            for q in code:
                if not float(pins[q].get("capacitance", 0)) > 0:
                    bad.append(f"{name} {q}: code pin capacitance {pins[q].get('capacitance')}")
        for o in c.outputs:
            for attr, want in (("max_capacitance", LOADS_X1[-1] * drive(name)), ("max_transition", SLEWS[-1])):
                if attr not in pins[o] or float(pins[o][attr]) != pytest.approx(want):
                    bad.append(f"{name} {o}: {attr} {pins[o].get(attr)}, want {want}")
            power = {(g.get("related_pin"), g.get("when")) for g in pins[o].find("internal_power")}
            for t in pins[o].find("timing"):
                key = (t.get("related_pin"), t.get("when"))
                # a default arc is covered by its pin's conditional groups
                if key not in power and not (key[1] is None and any(r == key[0] for r, _ in power)):
                    bad.append(f"{name} {key[0]}->{o} {t.get('timing_type', 'combinational')}"
                               f"{' when ' + key[1] if key[1] else ''}: no internal_power")
        quiet: dict[str, set] = {}     # input pin -> the states in which its edges move nothing
        for u, st in events(c):
            for p in u:
                quiet.setdefault(p, set()).add(when_of(st))
        for p, want in quiet.items():
            got = {g.get("when") for g in pins[p].find("internal_power")
                   if g.find("rise_power") and g.find("fall_power")}
            if got != want:
                bad.append(f"{name} {p}: input internal_power when {sorted(got, key=str)}, want {sorted(want)}")
        if c.kind != "seq":
            continue
        clock = c.clock or c.enable
        for p in c.inputs:    # the sequential cells' input pins: their own internal power per slew
            g = pins[p].find("internal_power")
            if not g or not all(g[0].find(k) for k in ("rise_power", "fall_power")):
                bad.append(f"{name} {p}: no input internal_power")
        cons = [(p, t) for p in c.inputs for t in pins[p].find("timing")
                if t.get("timing_type", "").startswith(CONSTRAINTS)]
        want = {f"{t}_{'rising' if c.clock else 'falling'}" for t in ("setup", "hold")}
        if c.clear:
            want |= {f"{t}_{'rising' if c.clock else 'falling'}" for t in ("recovery", "removal")}
        if {t["timing_type"] for _, t in cons} != want:
            bad.append(f"{name}: constraints {sorted(t['timing_type'] for _, t in cons)}, want {sorted(want)}")
        for p, t in cons:
            for k in ("rise_constraint", "fall_constraint"):
                for g in t.find(k):
                    i1, i2, z = table(g)
                    if g.args[0] != "vio_3_3_1" or i1 != CON_SLEWS or i2 != CON_SLEWS or len(z) != 3 \
                            or any(len(r) != 3 for r in z):
                        bad.append(f"{name} {p} {t['timing_type']} {k}: not a 3 x 3 vio_3_3_1 table over {CON_SLEWS}")
        mpw = {p: [t for t in pins[p].find("timing") if t.get("timing_type") == "min_pulse_width"]
               for p in [clock] + ([c.clear] if c.clear else [])}
        for p, ts in mpw.items():
            kinds = ("rise_constraint", "fall_constraint") if p == c.clock else ("rise_constraint",)
            if len(ts) != 1 or not all(ts[0].find(k) for k in kinds):
                bad.append(f"{name} {p}: min_pulse_width {'high and low' if len(kinds) == 2 else 'high'} missing")
                continue
            for k in kinds:
                i1, _, z = table(ts[0].find(k)[0])
                if i1 != CON_SLEWS or not all(w >= s / 0.6 - 1e-6 for s, w in zip(CON_SLEWS, z[0])):
                    bad.append(f"{name} {p} min_pulse_width {k}: {z} over {i1}")
    return bad


@pytest.fixture(scope="module")
def texts() -> dict[str, str]:
    return {c: p.read_text() for c, p in LIBS.items()}


@pytest.fixture(scope="module")
def libs(texts):
    return {c: read_liberty(p) for c, p in LIBS.items()}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_has_what_a_designer_needs(libs, corner):
    assert problems(libs[corner]) == []


def _parse(text: str, tmp_path):
    p = tmp_path / "damaged.lib"
    p.write_text(text)
    return read_liberty(p)


def _cell_span(text: str, name: str) -> tuple[int, int]:
    a = text.index(f"  cell ({name}) {{")
    return a, text.index("\n  }\n", a)


def _in_cell(text: str, name: str, old: str, new: str, count: int = 1) -> str:
    """``old`` replaced by ``new`` (``count`` times) inside cell ``name`` only."""
    a, b = _cell_span(text, name)
    body = text[a:b]
    assert old in body, (name, old)
    return text[:a] + body.replace(old, new, count) + text[b:]


def _drop_group(text: str, name: str, start: str) -> str:
    """The first group of cell ``name`` whose header line contains ``start``, removed."""
    a, b = _cell_span(text, name)
    body = text[a:b]
    i = body.index(start)
    i = body.rindex("\n", 0, i) + 1
    depth, j = 0, body.index("{", i)
    while True:
        depth += {"{": 1, "}": -1}.get(body[j], 0)
        if depth == 0:
            break
        j += 1
    return text[:a] + body[:i] + body[body.index("\n", j) + 1:] + text[b:]


DAMAGE = {
    "a csdly code arc loses its when": lambda t: _in_cell(t, CSDLY, 'when : "S0&S1&S2";', ""),
    "a dco code pin at 0 pF": lambda t: re.sub(r"(pin \(FE\) \{\n\s+direction : input;\n\s+capacitance : )\S+;",
                                               r"\g<1>0;", t, count=1),
    "a flip-flop arc without internal power": lambda t: _drop_group(t, FF, "internal_power () {\n        related_pin"),
    "a setup table made scalar": lambda t: re.sub(
        r"(timing_type : setup_rising;\n\s+)rise_constraint \(vio_3_3_1\) \{.*?\n\s+\}\n",
        r'\1rise_constraint (scalar) { values ("0.1"); }\n', t, count=1, flags=re.S),
    "the clear's min pulse width gone": lambda t: _drop_group(t, LAT, 'related_pin : "R";\n        timing_type : min_pulse_width'),
    "an output without max_transition": lambda t: re.sub(r"(max_capacitance : \S+;\n)\s+max_transition : \S+;\n",
                                                         r"\1", t, count=1),
    "the clock pin without internal power": lambda t: _drop_group(t, FF, "      internal_power () {\n        rise_power (power_inputs_1)"),
    "a code pin's power in one state gone": lambda t: _drop_group(t, CSDLY, 'internal_power () {\n        when : "A&S0&S2";'),
    "the enable pair's power on EN gone": lambda t: _drop_group(t, "unro12t_dly_x1", 'internal_power () {\n        when : "!A";'),
    "an unselected mux input's power without its when": lambda t: _in_cell(
        t, "unro12t_mux2_x1", 'internal_power () {\n        when : "!A1&S";', "internal_power () {"),
}


@pytest.mark.parametrize("what", list(DAMAGE))
def test_damaged_liberty_is_rejected(texts, what, tmp_path):
    damaged = DAMAGE[what](texts[TT])
    assert damaged != texts[TT], what
    assert problems(_parse(damaged, tmp_path)), what


def _sta(tcl: str, tmp_path) -> str:
    f = tmp_path / "q.tcl"
    f.write_text(tcl)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(f)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert "Error" not in out and "Warning" not in out, out
    return out


def test_opensta_sees_code_arcs_and_code_pin_loads(tmp_path):
    """OpenSTA reads the tt Liberty: 8 `when` arcs A -> Y on csdly, 4 on dco (each besides the
    default arc), and a capacitance above 0 on every code pin, the flared twins alike."""
    lib = f"unro12t_{TT}"
    names = [n for n, c in cells().items() if code_pins(c)]
    assert {CSDLY, DCO} <= set(names)
    tcl = [f"read_liberty {LIBS[TT]}"]
    for n in names:
        tcl += [f'puts "@@CELL {n}"', f"report_lib_cell {lib}/{n}"]
        tcl += [f'puts "@@CAP {n} {q} [get_property [get_lib_pins {lib}/{n}/{q}] capacitance]"'
                for q in code_pins(cells()[n])]
    out = _sta("\n".join(tcl) + "\n", tmp_path)
    blocks = dict(re.findall(r"^@@CELL (\S+)\n(.*?)(?=^@@|\Z)", out, re.M | re.S))
    for n in names:
        whens = re.findall(r"^\s+when (\S+)", blocks[n], re.M)
        assert len(set(whens)) == len(whens) == {CSDLY: 8, DCO: 4}[cells()[n].base or n], (n, whens)
        assert blocks[n].count(" A -> Y") == len(whens) + 1, blocks[n]
    caps = re.findall(r"^@@CAP (\S+) (\S+) (\S+)", out, re.M)
    assert len(caps) == sum(len(code_pins(cells()[n])) for n in names)
    for n, q, v in caps:
        assert float(v) > 0, (n, q, v)


def _setup_points(lib) -> dict[tuple, float]:
    """(cell, pin, timing_type, constraint, i, j) -> ns of every sequential constraint table point."""
    out = {}
    for name, cell in _cells(lib).items():
        for p in cell.find("pin"):
            for t in p.find("timing"):
                tt = t.get("timing_type", "")
                if tt.startswith(CONSTRAINTS):
                    for k in ("rise_constraint", "fall_constraint"):
                        for g in t.find(k):
                            for i, row in enumerate(table(g)[2]):
                                for j, v in enumerate(row):
                                    out[(name, p.args[0], tt, k, i, j)] = v
    return out


def disorder(lib_by_corner: dict, report: str, test: str = "setup") -> list[tuple]:
    """Points of ``test`` tables not ordered ss >= tt >= ff (1 ps) and not listed, with a reason, among
    the exceptions of reports/char.md."""
    pts = [_setup_points(lib_by_corner[c]) for c in ORDER]
    listed = set()
    for m in re.finditer(r"^\| (\S+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \| [^|]+ \| ([^|]+) \|$", report, re.M):
        if "NOT EXPLAINED" not in m[6]:
            listed.add((m[1], m[2], m[3], m[4], m[5]))
    bad = []
    for key, ss in pts[0].items():
        if not key[2].startswith(test):
            continue
        tt, ff = pts[1][key], pts[2][key]
        if ss >= tt - 0.001 and tt >= ff - 0.001:
            continue
        name, _, _, k, i, j = key
        edge = k.split("_")[0]            # the data pin's own edge, as the report lists it
        if (name, test, edge, f"{CON_SLEWS[i]:.7g}", f"{CON_SLEWS[j]:.7g}") not in listed:
            bad.append((key, ss, tt, ff))
    return bad


@pytest.mark.parametrize("test", CONSTRAINTS)
def test_constraints_ordered_across_corners_or_explained(libs, test):
    """Setup, hold, recovery and removal at every table point: ss >= tt >= ff, or the point is
    listed with its reason in reports/char.md."""
    report = (ROOT / "reports" / "char.md").read_text()
    assert disorder(libs, report, test) == []


def test_swapped_corners_are_caught(texts, libs, tmp_path):
    """The ss and tt files swapped: the setup points fall out of order, and none is listed."""
    swapped = dict(libs)
    swapped["ss_100C_1v60"], swapped["tt_025C_1v80"] = libs["tt_025C_1v80"], libs["ss_100C_1v60"]
    assert disorder(swapped, (ROOT / "reports" / "char.md").read_text())
