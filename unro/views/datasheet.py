"""One-page datasheet per cell: views/doc/<cell>.md with two small SVG pictures beside it.

A sheet holds, in this order: what the cell is and does (the function in words for sequential
cells), its size, the models every figure comes from; the layout (`pictures.layout_svg`: layer
legend, scale bar, width); a pin table (direction, input capacitance per corner as the Liberty
states it, what the pin does); a timing table at the middle of the Liberty tables, per corner, with
setup, hold, recovery, removal and minimum pulse width where the Liberty has them (scalar or
table: a table's middle point, its slews stated); delay and output transition against load at tt,
one curve per arc and edge; for the coded cells the delay per code; for a flared cell its flares.

Everything is read from the committed Liberty files (`views/lib`), the GDS and the registry, and
for the code tables from the code bench's results (`unro.char.codes`, passed in by the docs stage
so that the bench runs once per `make docs`). Arcs with a `when` condition are labelled with it; a
group of more than MAX_WHEN_CURVES conditional arcs of one pin pair (per-code arcs) is plotted as
its default arc and tabulated per code instead.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from unro import BUILD, ROOT
from unro.char import codes as codebench
from unro.char.seqchar import PUSHOUT, SETUP_LOAD, SETUP_SLEW
from unro.source.library import CellDef, cells
from unro.tech.corners import CORNERS, drive
from unro.tools.ngspice import MODELS, PDK, PDK_ROOT
from unro.views.liberty import Group, read_liberty, table
from unro.views.pictures import PALETTE, Curve, layout_svg, plot_svg

DOC = ROOT / "views" / "doc"
LIB = ROOT / "views" / "lib"
LEF = ROOT / "views" / "lef"
TT = "tt_025C_1v80"
MAX_WHEN_CURVES = 2
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset", "three_state_enable",
               "three_state_disable")
CONSTRAINT_TYPES = ("setup", "hold", "recovery", "removal", "min_pulse_width")

#: what a pin does, where the registry's fields (clock, enable, clear, data, function) do not say it
PIN_USE = {
    ("unro12t_csdly_x1", "S0"): "code bit 0 (LSB): +1 starving finger a rail",
    ("unro12t_csdly_x1", "S1"): "code bit 1: +2 fingers a rail",
    ("unro12t_csdly_x1", "S2"): "code bit 2 (MSB): +4 fingers a rail",
    ("unro12t_dco_x1", "CE"): "coarse enable: +3 starving fingers a rail",
    ("unro12t_dco_x1", "FE"): "fine enable: +1 starving finger a rail",
    ("unro12t_mux2_x1", "S"): "select: Y = A1 when high, A0 when low",
    ("unro12t_mux2_x1", "A0"): "data, passed while S is low",
    ("unro12t_mux2_x1", "A1"): "data, passed while S is high",
    ("unro12t_diode", "DIODE"): "the net to protect: clamped to both rails by off devices",
}
#: the code pins of the coded cells, most significant first, and the bench's table per corner
CODED = {codebench.CSDLY: (("S2", "S1", "S0"), codebench.csdly_table),
         codebench.DCO: (("CE", "FE"), codebench.dco_table)}


# --- reading the Liberty --------------------------------------------------------------------------
def read_libs(lib_dir: Path = LIB) -> dict[str, Group]:
    return {c: read_liberty(p) for c in CORNERS if (p := Path(lib_dir) / f"unro12t_{c}.lib").exists()}


def lib_cell(lib: Group | None, name: str) -> Group | None:
    return next((c for c in lib.find("cell") if c.args[0] == name), None) if lib is not None else None


@dataclass
class Arc:
    """One timing arc of the Liberty: a delay arc (tables over input slew and load, or over slew
    only) or a constraint (scalar or a table over two slews)."""
    related: str
    pin: str
    kind: str                     # the Liberty timing_type
    when: str | None
    tables: dict                  # Liberty table name -> (index_1, index_2, values, template)
    twins: tuple = ()             # related pins of arcs with the very same tables at every corner

    @property
    def name(self) -> str:
        tag = {"three_state_enable": " enable", "three_state_disable": " disable", "clear": " clear",
               "preset": " preset"}.get(self.kind, "")
        pairs = ", ".join(f"{r}->{self.pin}" for r in (self.related, *self.twins))
        return pairs + tag + (f" when {self.when}" if self.when else "")

    @property
    def is_delay(self) -> bool:
        return self.kind in DELAY_TYPES

    @property
    def over_load(self) -> bool:
        return any(t[1] for k, t in self.tables.items() if k.startswith("cell_"))


def arcs(cell: Group) -> list[Arc]:
    out = []
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            tabs = {}
            for g in t.groups:
                if "values" in g:
                    i1, i2, v = table(g)
                    tabs[g.name] = (i1, i2, v, g.args[0] if g.args else "scalar")
            out.append(Arc(t.get("related_pin", ""), pin.args[0], t.get("timing_type", "combinational"),
                           t.get("when"), tabs))
    return out


def mid(t) -> float:
    """The middle point of a table (a scalar is its own middle)."""
    i1, i2, v, _ = t
    row = v[len(v) // 2] if len(v) > 1 else v[0]
    return row[len(row) // 2]


def _template_vars(lib: Group, template: str) -> list[str]:
    g = next((x for x in lib.groups if x.args[:1] == [template]), None)
    return [g[k] for k in ("variable_1", "variable_2") if g is not None and k in g]


def per_code_groups(arc_list: list[Arc]) -> dict[tuple, list[Arc]]:
    """(related, pin, kind) -> its conditional arcs, for the pin pairs with more than
    MAX_WHEN_CURVES of them: tabulated per code rather than drawn."""
    groups: dict[tuple, list[Arc]] = {}
    for a in arc_list:
        if a.when and a.is_delay:
            groups.setdefault((a.related, a.pin, a.kind), []).append(a)
    return {k: v for k, v in groups.items() if len(v) > MAX_WHEN_CURVES}


def shown_delay_arcs(arc_list: list[Arc]) -> list[Arc]:
    """The delay arcs a sheet draws and tabulates: every one, except that a per-code group is
    represented by its default arc (no `when`) or, without one, by its slowest and fastest arcs."""
    coded = per_code_groups(arc_list)
    out = []
    for a in arc_list:
        if not a.is_delay:
            continue
        key = (a.related, a.pin, a.kind)
        if key in coded and a.when:
            has_default = any(b.when is None and (b.related, b.pin, b.kind) == key for b in arc_list)
            if has_default:
                continue
            grp = sorted(coded[key], key=lambda b: _mean_mid(b))
            if a not in (grp[0], grp[-1]):
                continue
        out.append(a)
    return out


def _same(a: Arc, b: Arc) -> bool:
    return (a.related, a.pin, a.kind, a.when) == (b.related, b.pin, b.kind, b.when)


def display_arcs(name: str, libs: dict[str, Group]) -> tuple[dict[str, list[Arc]], list[Arc]]:
    """(arcs per corner, the delay arcs a sheet shows): `shown_delay_arcs` of the first corner,
    where arcs of one output and kind whose tables are equal at every corner (a true/complement
    enable pair) are one entry naming both."""
    per = {k: arcs(c) for k in CORNERS if (c := lib_cell(libs.get(k), name)) is not None}
    if not per:
        return {}, []
    shown = shown_delay_arcs(next(iter(per.values())))
    out: list[Arc] = []
    for a in shown:
        host = next((b for b in out if (b.pin, b.kind, b.when) == (a.pin, a.kind, a.when) and all(
            next((x.tables for x in ars if _same(x, a)), None) == next((x.tables for x in ars if _same(x, b)), 0)
            for ars in per.values())), None)
        if host is None:
            out.append(Arc(a.related, a.pin, a.kind, a.when, a.tables))
        else:
            host.twins += (a.related,)
    return per, out


def _mean_mid(a: Arc) -> float:
    v = [mid(a.tables[k]) for k in ("cell_rise", "cell_fall") if k in a.tables]
    return sum(v) / len(v)


# --- the sheet's parts ----------------------------------------------------------------------------
def _ps(x: float) -> str:
    return f"{x * 1e3:.1f}"


def function_words(c: CellDef) -> str:
    o = c.outputs[0] if c.outputs else None
    if c.kind == "seq" and c.clock:
        return f"{o} = {c.next_state} captured on the rising edge of {c.clock}; held otherwise."
    if c.kind == "seq":
        s = f"{o} = {c.next_state} while {c.enable} is high (transparent), else held"
        return s + (f"; {c.clear} high clears {o}." if c.clear else ".")
    if c.kind == "tie":
        return f"{o} = {c.function} (constant)."
    if c.function and o:
        s = f"`{o} = {c.function}`"
        if c.enable:
            lits = [f"{p[1:]} low" if p.startswith("!") else f"{p} high" for p in c.enable.split("&")]
            s += f" while {' and '.join(lits)}; high impedance when {c.three_state or 'disabled'}"
        return s + "."
    return "No logic function."


def _enable_literals(c: CellDef) -> dict[str, bool]:
    return {p.lstrip("!"): not p.startswith("!") for p in (c.enable or "").split("&") if p}


def pin_use(c: CellDef, p: str) -> str:
    base = c.base or c.name
    if (base, p) in PIN_USE:
        return PIN_USE[(base, p)]
    if p == c.clock:
        return f"clock: {c.next_state} is captured on its rising edge"
    if c.kind == "seq" and p == c.enable:
        return "enable: transparent while high"
    if p == c.clear:
        return "clear, active high"
    if p == c.next_state:
        return "data"
    if c.three_state and p in _enable_literals(c):
        return f"output enable, active {'high' if _enable_literals(c)[p] else 'low'}"
    if p in c.outputs:
        return "the stored state (see Function)" if c.kind == "seq" else function_words(c).rstrip(".").replace("`", "")
    return "data" if c.function and p in c.function else "input"


def _cap(libs: dict[str, Group], name: str, pin: str) -> str:
    vals = []
    for corner in CORNERS:
        pg = next((p for p in (lib_cell(libs.get(corner), name) or Group("", [])).find("pin")
                   if p.args[0] == pin), None)
        vals.append(None if pg is None or "capacitance" not in pg else float(pg["capacitance"]) * 1e3)
    if all(v is None for v in vals):
        return "-"
    if all(not v for v in vals):
        return "not characterised"
    return " / ".join("n.c." if not v else f"{v:.2f}" for v in vals)


def pin_table(c: CellDef, libs: dict[str, Group]) -> list[str]:
    tt = lib_cell(libs.get(TT), c.name)
    rows = ["| pin | direction | C tt / ss / ff (fF) | function |", "|---|---|---|---|"]
    for p in c.inputs:
        rows.append(f"| {p} | input | {_cap(libs, c.name, p)} | {pin_use(c, p)} |")
    for p in c.outputs:
        pg = next((x for x in tt.find("pin") if x.args[0] == p), None) if tt else None
        cmax = f"max load {float(pg['max_capacitance']) * 1e3:g}" if pg is not None and "max_capacitance" in pg else "-"
        rows.append(f"| {p} | output | {cmax} | {pin_use(c, p)} |")
    rows += ["| VPWR, VGND, VPB, VNB | power, bias | - | met1 rails (top, bottom); nwell, substrate |"]
    return rows


def _mid_conditions(a: Arc) -> tuple[float, float | None]:
    t = a.tables.get("cell_rise") or a.tables.get("cell_fall")
    i1, i2 = t[0], t[1]
    return i1[len(i1) // 2], (i2[len(i2) // 2] if i2 else None)


def _rise_fall(a: Arc, kinds: tuple[str, str]) -> str:
    return " / ".join(_ps(mid(a.tables[k])) if k in a.tables else "-" for k in kinds)


def timing_table(c: CellDef, libs: dict[str, Group]) -> tuple[list[str], list[str]]:
    """(notes, table): rows per shown arc (delay, transition), constraints, leakage; a column per
    corner. The notes state the conditions; none when the cell has no arc (leakage only)."""
    per, shown = display_arcs(c.name, libs)
    if not per:
        return [], []
    corners = list(per)
    tt_arcs = per[corners[0]]
    rows, notes = [], []

    def find(k, a):
        return next((b for b in per[k] if _same(a, b)), None)

    def line(label, fmt):
        cells_ = [fmt(k) for k in corners]
        rows.append(f"| {label} | " + " | ".join(cells_) + " |")

    if shown:
        s, l = _mid_conditions(next((a for a in shown if a.over_load), shown[0]))
        notes.append(f"**Timing** at the tables' middle: input slew {s * 1e3:.0f} ps"
                     + (f", load {l * 1e3:g} fF" if l is not None else "") + " (slews 20-80 %, delays 50 %-50 %).")
    for a in shown:
        tag = ""
        if c.kind == "seq" and a.kind in ("rising_edge", "falling_edge"):
            tag = " (clock to Q)" if a.related == c.clock else " (enable to Q)"
        line(f"{a.name}{tag} delay rise / fall (ps)",
             lambda k: _rise_fall(find(k, a), ("cell_rise", "cell_fall")) if find(k, a) else "-")
    cons = [a for a in tt_arcs if any(a.kind.startswith(t) for t in CONSTRAINT_TYPES)]

    def value(k, a, h):
        b = find(k, a)
        return _ps(mid(b.tables[h])) if b is not None and h in b.tables else "-"
    done = set()
    for a in cons:
        if id(a) in done:
            continue
        kind, _, edge = a.kind.partition("_")
        cond = f" when {a.when}" if a.when else ""
        if a.kind == "min_pulse_width":     # every pulse width of the cell on one row
            widths = [(b, h) for b in cons if b.kind == "min_pulse_width"
                      for h in ("rise_constraint", "fall_constraint") if h in b.tables]
            done.update(id(b) for b, _ in widths)
            word = {"rise_constraint": "high", "fall_constraint": "low"}
            pins = list(dict.fromkeys(b.pin for b, _ in widths))
            names = " / ".join(f"{p} " + " / ".join(word[h] for b, h in widths if b.pin == p) for p in pins)
            line(f"min pulse width, {names}{cond} (ps)",
                 lambda k, widths=widths: " / ".join(value(k, b, h) for b, h in widths))
            continue
        # setup with hold, recovery with removal: one row per constrained edge
        other = {"setup": "hold", "recovery": "removal"}.get(kind)
        mate = next((b for b in cons if other and b.kind == f"{other}_{edge}" and
                     (b.related, b.pin, b.when) == (a.related, a.pin, a.when)), None)
        pair = [a] + ([mate] if mate else [])
        done.update(id(x) for x in pair)
        names = " / ".join(x.kind.partition("_")[0] for x in pair)
        for h, word in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            if any(h in x.tables for x in pair):
                line(f"{names}, {a.pin} {word} vs {a.related} {edge}{cond} (ps)",
                     lambda k, pair=pair, h=h: " / ".join(value(k, x, h) for x in pair))
    if cons:
        first = next((a for a in cons if a.kind != "min_pulse_width"), cons[0])
        t = first.tables[next(iter(first.tables))]
        if t[3] == "scalar" or not t[0]:
            notes.append(f"Constraints (Liberty scalars): slews {SETUP_SLEW * 1e3:.0f} ps, load "
                         f"{SETUP_LOAD * drive(c.name) * 1e3:g} fF, output within {PUSHOUT:g} x its settled delay.")
        else:
            word = {"related_pin_transition": f"{first.related} slew",
                    "constrained_pin_transition": f"{first.pin} slew"}
            vars_ = _template_vars(libs[corners[0]], t[3]) or ["index_1", "index_2"]
            at = [f"{word.get(v, v)} {idx[len(idx) // 2] * 1e3:.0f} ps" for v, idx in zip(vars_, t[:2]) if idx]
            notes.append("Constraints at the middle of their Liberty tables: " + ", ".join(at) + ".")
    notes = [" ".join(notes)] if notes else []
    def pin_attr(k, pname, attr):
        return next((p.get(attr) for p in lib_cell(libs[k], c.name).find("pin") if p.args[0] == pname), None)
    for pname in c.inputs:              # pin-level minimum pulse widths
        for attr, word in (("min_pulse_width_high", "high"), ("min_pulse_width_low", "low")):
            if pin_attr(corners[0], pname, attr) is not None:
                line(f"min pulse width, {pname} {word} (ps)", lambda k, pname=pname, attr=attr: (
                    _ps(float(v)) if (v := pin_attr(k, pname, attr)) is not None else "-"))

    def leak(k):
        v = lib_cell(libs[k], c.name).get("cell_leakage_power")
        return f"{float(v):.3g}" if v is not None else "-"
    line("leakage, mean over input states (nW)", leak)
    head = ["| | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    return notes, head + rows


def _bits(code: int, n: int) -> tuple[int, ...]:
    return tuple((code >> (n - 1 - i)) & 1 for i in range(n))


def _literals(when: str) -> dict[str, int]:
    return {p.strip().lstrip("!"): 0 if p.strip().startswith("!") else 1 for p in when.split("&")}


def code_table(c: CellDef, libs: dict[str, Group], bench: dict | None) -> list[str]:
    """Delay per code, a column per code: the code bench at every corner (the plain coded cells)
    and, where the Liberty has per-code `when` arcs, their delays at tt at the tables' middle."""
    base = c.base or c.name
    if base not in CODED:
        return []
    pins, tab = CODED[base]
    tt = lib_cell(libs.get(TT), c.name)
    coded = per_code_groups(arcs(tt)) if tt is not None else {}
    when_arcs = next(iter(coded.values()), []) if coded else []
    use_bench = c.name == base
    if use_bench and bench is None:
        raise ValueError(f"{c.name}: the sheet needs the code bench's results (unro.char.codes.run)")
    if not use_bench and not when_arcs:
        return [f"**Delay per code:** as [{base}]({base}.md) (the flares do not change it).", ""]
    n = len(pins)
    codes_ = list(range(2 ** n))
    by_code = {k: next((a for a in when_arcs if _literals(a.when) == dict(zip(pins, _bits(k, n)))), None)
               for k in codes_}
    say = [f"**Delay per code** (code = {' '.join(pins)} in binary)."]
    if use_bench:
        say.append(f"Bench (reports/codes.md): ramp {codebench.SLEW * 1e12:.0f} ps, "
                   f"{codebench.LOAD * 1e15:.0f} fF, mean of rise and fall.")
    else:
        say.append(f"Bench: as [{base}]({base}.md).")
    if when_arcs:
        a0 = when_arcs[0]
        sl, ld = _mid_conditions(a0)
        k_ex = codes_[-1]
        ex = by_code[k_ex].when if by_code[k_ex] else "-"
        say.append(f"Liberty: {a0.related}->{a0.pin} per code (`{ex}`), {sl * 1e3:.0f} ps, {ld * 1e3:g} fF.")
    head = "| code | " + " | ".join(f"{k} ({''.join(map(str, _bits(k, n)))})" for k in codes_) + " |"
    rows = [head, "|---|" + "---|" * len(codes_)]
    if use_bench:
        for corner, r in bench.items():
            vals = " | ".join(f"{v * 1e12:.1f}" for v in tab(r))
            rows.append(f"| {corner.split('_')[0]} bench (ps) | {vals} |")
    if when_arcs:
        def rf(k):
            t = by_code[k].tables if by_code[k] else {}
            return "/".join(_ps(mid(t[f"cell_{e}"])) if f"cell_{e}" in t else "-" for e in ("rise", "fall"))
        rows.append("| tt Liberty rise/fall (ps) | " + " | ".join(rf(k) for k in codes_) + " |")
    if use_bench and base == codebench.DCO:
        f, k = codebench.dco_steps(bench[TT])
        say.append(f"Steps at tt: FE {f * 1e12:.1f} ps (fine), CE {k * 1e12:.1f} ps (coarse).")
    return [" ".join(say), "", *rows, ""]


def plot(c: CellDef, libs: dict[str, Group], path: Path) -> Path | None:
    """Delay and output transition against load at tt and the middle input slew: one colour per
    arc, rise solid, fall dashed."""
    shown = [a for a in display_arcs(c.name, libs)[1] if a.over_load]
    if not shown:
        return None
    delay, trans, legend = [], [], []
    s = None
    for i, a in enumerate(shown):
        colour = PALETTE[i % len(PALETTE)]
        for edge, dash in (("rise", ""), ("fall", "5 3")):
            if f"cell_{edge}" not in a.tables:
                continue
            i1, i2, v, _ = a.tables[f"cell_{edge}"]
            k = len(i1) // 2
            s = i1[k]
            xs = [x * 1e3 for x in i2]
            delay.append(Curve(f"{a.name} {edge}", colour, dash, xs, [y * 1e3 for y in v[k]]))
            if f"{edge}_transition" in a.tables:
                tv = a.tables[f"{edge}_transition"][2]
                trans.append(Curve(f"{a.name} {edge}", colour, dash, xs, [y * 1e3 for y in tv[k]]))
            legend.append((f"{a.name} {edge}", colour, dash))
    corner = next(k for k in CORNERS if lib_cell(libs.get(k), c.name) is not None)
    panels = [(f"delay (ps), {corner.split('_')[0]}, input slew {s * 1e3:.0f} ps", delay)] + \
        ([("output transition (ps)", trans)] if trans else [])
    per_row = 4 if max(len(x[0]) for x in legend) <= 16 else 2        # four short labels to a row
    rows = [legend[i:i + per_row] for i in range(0, len(legend), per_row)]
    return plot_svg(path, "load (fF)", panels, rows)


def _size(name: str, lef_dir: Path) -> tuple[float, float] | None:
    from unro.layout.lef import size
    p = Path(lef_dir) / f"{name}.lef"
    return size(name, Path(lef_dir)) if p.exists() else None


def models_line() -> str:
    rel = MODELS.relative_to(PDK_ROOT / PDK) if MODELS.is_relative_to(PDK_ROOT / PDK) else MODELS
    corners = ", ".join(f"{lib} {t:g} C {v:.2f} V" for lib, t, v in CORNERS.values())
    return f"**Models:** continuous `{rel}` (our sign-off set), extracted netlist with C; {corners}."


def _flare_lines(name: str) -> list[str]:
    from unro.char import estimator
    from unro.views.flare_report import estimator_devices, flare_records
    recs = flare_records(name)
    drawn = [r for r in recs if r.h > 0]
    pred = estimator.predict_cell(estimator_devices(name), estimator.fit("tt"))
    ends = sorted({(r.kind, r.end, r.h, r.limit) for r in recs})
    ioff = any(abs(pred[k].dioff_pct) >= 0.005 for k in ("n", "p"))
    # one line for the sheet; each end and the rule that stopped it are in reports/flare.md
    hmax = max((h for _, _, h, _ in ends), default=0.0)
    stops = sorted({lim for _, _, h, lim in ends if lim != "endcap"})
    each = f"up to {hmax:.3f} um" + (f" ({', '.join(stops)} limit the rest)" if stops else "")
    return [f"**Flare:** {len(drawn)} of {len(recs)} source ends, {each}. Models: source area "
            f"only, delays as the plain cell's (reports/flare.md). Estimate: Ion n {pred['n'].dion_pct:+.2f} %, "
            f"p {pred['p'].dion_pct:+.2f} %" +
            (f"; Ioff n {pred['n'].dioff_pct:+.2f} %, p {pred['p'].dioff_pct:+.2f} %" if ioff else "")
            + ".", ""]


def sheet(name: str, libs: dict[str, Group], out_dir: Path = DOC, gds_dir: Path = BUILD / "gds",
          lef_dir: Path = LEF, bench: dict | None = None) -> Path:
    """Write <out_dir>/<name>.md and its pictures; return the markdown's path."""
    c = cells()[name]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    layout_svg(name, out_dir / f"{name}.svg", gds_dir)
    pic = plot(c, libs, out_dir / f"{name}_delay.svg")
    if pic is None:
        (out_dir / f"{name}_delay.svg").unlink(missing_ok=True)
    wh = _size(name, lef_dir)
    size = f"**Size:** {wh[0]:.2f} x {wh[1]:.2f} um ({wh[0] * wh[1]:.2f} um2)." if wh else ""
    lines = [f"# {name}", "", f"{c.description} **Function:** {function_words(c)} {size}", "", models_line(), "",
             f"![layout of {name}: layers, 1 um scale bar, width]({name}.svg)", "",
             *pin_table(c, libs), ""]
    notes, tim = timing_table(c, libs)
    lines += [*(notes or ["**Leakage** (no timing arcs):"]), "", *tim, ""] if tim else []
    if pic:
        lines += [f"![delay and output transition against load, tt, one curve per arc and edge]({name}_delay.svg)", ""]
    lines += code_table(c, libs, bench)
    if c.flared:
        lines += _flare_lines(name)
    out = out_dir / f"{name}.md"
    out.write_text("\n".join(lines).rstrip("\n") + "\n")
    return out


def write(name: str, bench: dict | None = None) -> Path:
    """The committed sheet (views/doc) from the committed Liberty, build/gds and the code bench's
    results (`bench`, needed for the coded cells)."""
    global _LIBS
    if _LIBS is None:
        _LIBS = read_libs()
    return sheet(name, _LIBS, bench=bench)


_LIBS: dict | None = None


#: a printed page: A4 portrait at 96 px per inch inside 10 mm margins (px)
PAGE_W, PAGE_H = 718, 1047


def _visible(text: str) -> int:
    return len(re.sub(r"[`*|]|\]\([^)]*\)|\[", "", text).strip())


def page_height(md: Path) -> float:
    """The printed height of a sheet in px, estimated as a browser prints Markdown at 14 px: text
    about 100 characters a line of 21 px, a table row 28 px plus 21 px per wrapped line, a heading
    40 px, a picture its own height (scaled down to the page width), 14 px between blocks."""
    h = 0.0
    for block in Path(md).read_text().strip().split("\n\n"):
        block = block.strip()
        if block.startswith("#"):
            h += 40
        elif m := re.match(r"!\[[^]]*\]\(([^)]+)\)", block):
            svg = (Path(md).parent / m.group(1)).read_text()
            w, ht = (float(re.search(rf'\b{k}="([\d.]+)"', svg).group(1)) for k in ("width", "height"))
            h += ht * min(1.0, PAGE_W / w) + 14
        elif block.startswith("|"):
            rows = [r for r in block.splitlines() if not r.startswith("|---")]
            h += sum(28 + 21 * (math.ceil(_visible(r) / 100) - 1) for r in rows) + 14
        else:
            h += 21 * math.ceil(_visible(block) / 100) + 14
    return h
