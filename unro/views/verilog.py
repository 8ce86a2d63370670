"""views/verilog/unro12t.v: one behavioural module per cell, function from the registry, specify
delays from the tt Liberty tables (at the middle slew and load of each table): two delays per
path, six (into and out of high impedance) on a tri-state cell's enable paths, and the sequential
cells' $setuphold and $recrem checks from their constraint groups.

A tri-state cell with an enable pair (registry `enable`, e.g. "EN&!ENB") is modelled at switch
level, not by its Liberty `three_state`: Liberty only describes the complementary states, but a
simulation can drive the pair any way, and the circuit (a stacked tri-state inverter) then drives
one way only, as the extracted netlist shows (unro.views.funccheck).

Power pins appear under `ifdef USE_POWER_PINS`, as in the kit's models.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from unro import ROOT
from unro.source.library import CellDef, cells
from unro.views.liberty import read_liberty, sdf_cond, table

LIB_TT = ROOT / "views" / "lib" / "unro12t_tt_025C_1v80.lib"
OUT = ROOT / "views" / "verilog" / "unro12t.v"
POWER = ("VPWR", "VGND", "VPB", "VNB")


def to_verilog_expr(func: str) -> str:
    """Liberty function syntax (! & | ^ * + ' and juxtaposition-free) to a Verilog expression."""
    f = func.strip()
    if f in ("0", "1"):
        return f"1'b{f}"
    f = re.sub(r"([A-Za-z_]\w*)'", r"!\1", f)
    return f.replace("!", "~").replace("*", "&").replace("+", "|")


def evaluate(func: str, values: dict[str, int]) -> int:
    """The registry function evaluated in Python (for the tests' reference), by the Liberty
    evaluator of unro.source.logic: rewriting it into Python operators got ~a&b wrong (Python's ^ binds
    looser than &), which only a mux's select showed."""
    from unro.source.logic import evaluate as liberty_eval
    return int(liberty_eval(func, {k: bool(v) for k, v in values.items()}))


def switch_level(c: CellDef, func: str) -> str:
    """The output of a stacked tri-state cell as a Verilog expression, from its enable pair and
    its function `func` (Verilog): the true enable pin sits in the pull-down stack (an nfet, on
    when high), the complement pin in the pull-up stack (a pfet, on when low), so the output is
    0 where the true pin is high and the function 0, 1 where the complement is low and the function
    1, else high impedance. With the pair complementary this is Liberty's `three_state` model."""
    from unro.char.tristate import pair
    en, enb = pair(c)
    return f"({en} & ~({func})) ? 1'b0 : (~{enb} & ({func})) ? 1'b1 : 1'bz"


@dataclass(frozen=True)
class SpecPath:
    """One specify path: a Liberty arc (or the arcs of one pin pair under one condition) with its
    delays in ns at the middle table point: (rise, fall), or six for a tri-state enable path."""
    pin: str
    out: str
    cond: str | None             # SDF/Verilog condition (Liberty sdf_cond), None when unconditional
    edge: str | None             # posedge/negedge for a clock or enable arc, else None
    delays: tuple[float, ...]


@dataclass(frozen=True)
class Check:
    """One timing check: `kind` ($setuphold, $recrem, $setup, $hold, $recovery, $removal, $width,
    $period), its events and limits (ns)."""
    kind: str
    events: tuple[str, ...]
    limits: tuple[float, ...]


CHECK_TYPES = ("setup", "hold", "recovery", "removal", "min_pulse_width", "minimum_period",
               "skew", "nochange", "non_seq")


def _middle(g) -> float:
    """A table's value at its middle point (the middle slew of a 1-D table; a scalar's value)."""
    _, _, v = table(g)
    return v[len(v) // 2][len(v[0]) // 2]


def _cond(t) -> str | None:
    if "sdf_cond" in t:
        return t["sdf_cond"]
    return sdf_cond(t["when"]) if "when" in t else None


def liberty_paths(lib: Path) -> dict[str, list[SpecPath]]:
    """cell -> one SpecPath per (related pin, output, condition) of its Liberty delay arcs, every
    arc included (clear, three-state and conditional ones).

    Delays: cell_rise/cell_fall at the middle point; a tri-state pair's enable and disable arcs
    make one six-delay path (t01, t10, t0z, tz1, t1z, tz0). An arc with one edge only (a clear:
    R rising makes Q fall) gives that value to both: Liberty has no arc for the other output edge
    (R released while G is high, Q follows D), and a path delay of 0 there would be no model."""
    out: dict[str, list[SpecPath]] = {}
    for cell in read_liberty(lib).find("cell"):
        groups: dict[tuple, dict[str, dict[str, float]]] = {}
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                tt = t.get("timing_type", "combinational")
                if tt.startswith(CHECK_TYPES) or "related_pin" not in t:
                    continue
                vals = {k: _middle(t.find(k)[0]) for k in ("cell_rise", "cell_fall") if t.find(k)}
                key = (t["related_pin"], pin.args[0], _cond(t))
                groups.setdefault(key, {}).setdefault(tt, {}).update(vals)
        paths = []
        for (a, b, cond), by_type in groups.items():
            edge = next(({"rising_edge": "posedge", "falling_edge": "negedge"}[k] for k in by_type
                         if k in ("rising_edge", "falling_edge")), None)
            if "three_state_enable" in by_type:
                en, dis = by_type["three_state_enable"], by_type.get("three_state_disable", {})
                er, ef = en["cell_rise"], en["cell_fall"]
                dr, df = dis.get("cell_rise", 0.0), dis.get("cell_fall", 0.0)
                paths.append(SpecPath(a, b, cond, edge, (er, ef, dr, er, df, ef)))
                continue
            rise = next((v["cell_rise"] for v in by_type.values() if "cell_rise" in v), None)
            fall = next((v["cell_fall"] for v in by_type.values() if "cell_fall" in v), None)
            if rise is None and fall is None:
                raise ValueError(f"{lib}: {cell.args[0]} {a} -> {b}: a delay arc without cell_rise or cell_fall")
            paths.append(SpecPath(a, b, cond, edge, (rise if rise is not None else fall,
                                                     fall if fall is not None else rise)))
        out[cell.args[0]] = paths
    return out


def liberty_checks(lib: Path) -> dict[str, list[Check]]:
    """cell -> its timing checks, from the constraint groups (values at the middle point of a
    table; of several conditional groups, the largest): setup and hold of one data edge as one
    $setuphold, recovery and removal of a clear's releasing edge as one $recrem (a lone one as
    $setup, $hold, $recovery, $removal), min_pulse_width (timing group or pin attribute) as $width
    of the high (posedge) and the low (negedge) pulse, minimum_period as $period."""
    out: dict[str, list[Check]] = {}
    for cell in read_liberty(lib).find("cell"):
        cons: dict[tuple[str, str, str, str], float] = {}     # (type, ref, pin, constraint) -> ns
        for pin in cell.find("pin"):
            p = pin.args[0]
            for attr, k in (("min_pulse_width_high", "rise_constraint"), ("min_pulse_width_low", "fall_constraint")):
                if attr in pin:
                    cons[("min_pulse_width", p, p, k)] = float(pin[attr])
            for t in pin.find("timing"):
                tt = t.get("timing_type", "")
                if not tt.startswith(("setup", "hold", "recovery", "removal", "min_pulse_width", "minimum_period")):
                    continue
                for k in ("rise_constraint", "fall_constraint"):
                    if t.find(k):
                        key = (tt, t.get("related_pin", p), p, k)
                        cons[key] = max(cons.get(key, float("-inf")), _middle(t.find(k)[0]))
        edge = lambda x: "posedge" if x in ("rise_constraint", "rising") else "negedge"   # noqa: E731
        rows, done = [], set()
        for (tt, ref, p, k), val in sorted(cons.items()):
            if (tt, ref, p, k) in done:
                continue
            test, _, ref_edge = tt.partition("_")
            clock, data = f"{edge(ref_edge)} {ref}", f"{edge(k)} {p}"
            if test in ("setup", "hold"):           # reference: the clock; data: the data pin
                pair, first, events = "$setuphold", "setup", (clock, data)
            elif test in ("recovery", "removal"):   # reference: the clear's release; data: the clock
                pair, first, events = "$recrem", "recovery", (data, clock)
            if test in ("setup", "hold", "recovery", "removal"):
                second = {"setup": "hold", "hold": "setup", "recovery": "removal", "removal": "recovery"}[test]
                other = (f"{second}_{ref_edge}", ref, p, k)
                if other in cons:
                    lim = (val, cons[other]) if test == first else (cons[other], val)
                    rows.append(Check(pair, events, lim))
                    done.add(other)
                else:      # a lone check: $setup(data, clock), $hold(clock, data), $recovery/$removal(clear, clock)
                    rows.append(Check(f"${test}", events[::-1] if test == "setup" else events, (val,)))
            elif tt == "min_pulse_width":
                rows.append(Check("$width", (f"{edge(k)} {p}",), (val, 0.0)))
            elif tt == "minimum_period":
                rows.append(Check("$period", (f"{edge(k)} {p}",), (val,)))
            done.add((tt, ref, p, k))
        out[cell.args[0]] = rows
    return out


def _path(c: CellDef, sp: SpecPath, conditional: set[tuple[str, str]]) -> str:
    """The specify line of one path: `if (COND)` for a state-dependent arc, `ifnone` for the
    default arc of a pin pair that also has state-dependent ones (an SDF IOPATH without COND
    annotates both), edge-sensitive `(posedge CLK => (Q +: D))` for a clock or enable arc."""
    if sp.edge and c.next_state and re.fullmatch(r"[A-Za-z_]\w*", c.next_state):
        body = f"({sp.edge} {sp.pin} => ({sp.out} +: {c.next_state}))"
    else:
        body = f"({sp.pin} => {sp.out})"
    head = f"if ({sp.cond}) " if sp.cond else "ifnone " if (sp.pin, sp.out) in conditional and not sp.edge else ""
    return f"    {head}{body} = ({', '.join(f'{d:.4f}' for d in sp.delays)});"


def _check(ck: Check, notifier: str | None) -> str:
    args = list(ck.events) + [f"{x:.4f}" for x in ck.limits] + ([notifier] if notifier else [])
    return f"    {ck.kind}({', '.join(args)});"


def module(c: CellDef, paths: list[SpecPath] = (), checks: list[Check] = ()) -> str:
    ports = list(c.outputs) + list(c.inputs)
    lines = ["`celldefine", f"module {c.name} ({', '.join(ports)}", "`ifdef USE_POWER_PINS",
             f"  {', ' if ports else ''}VPWR, VGND, VPB, VNB", "`endif", ");"]
    lines += [f"  output {p};" for p in c.outputs] + [f"  input {p};" for p in c.inputs]
    lines += ["`ifdef USE_POWER_PINS", "  inout VPWR, VGND, VPB, VNB;", "`endif"]
    notifier = None
    if c.kind == "seq":
        (o,) = c.outputs
        # no initial value: the state is X until the first capture or clear, as in the circuit
        lines.append(f"  reg IQ;\n  assign {o} = IQ;")
        if c.clock:
            lines.append(f"  always @(posedge {c.clock}) IQ <= {to_verilog_expr(c.next_state)};")
        else:
            clr = f"if ({to_verilog_expr(c.clear)}) IQ = 1'b0; else " if c.clear else ""
            lines.append(f"  always @* {clr}if ({to_verilog_expr(c.enable)}) IQ = {to_verilog_expr(c.next_state)};")
        if checks:
            # a timing check that fails toggles the notifier, and the state becomes X. The #0 puts
            # the X after a capture of the same instant (a setup failure is seen at the clock edge).
            notifier = "notifier"
            lines.append("  reg notifier;\n  always @(notifier) begin #0; IQ <= 1'bx; end")
    elif c.function is not None:
        for o in c.outputs:
            f = to_verilog_expr(c.function)
            if c.three_state and c.enable:
                f = switch_level(c, f)
            elif c.three_state:
                f = f"({to_verilog_expr(c.three_state)}) ? 1'bz : {f}"
            lines.append(f"  assign {o} = {f};")
    conditional = {(sp.pin, sp.out) for sp in paths if sp.cond}
    spec = [_path(c, sp, conditional) for sp in sorted(paths, key=lambda sp: (sp.pin, sp.out, sp.cond or ""))]
    spec += [_check(ck, notifier) for ck in checks]
    if spec:
        lines += ["  specify"] + spec + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(out: Path = OUT, lib: Path = LIB_TT) -> Path:
    paths, checks = liberty_paths(lib), liberty_checks(lib)
    missing = [n for n, c in cells().items() if c.kind in ("logic", "seq") and not paths.get(n)]
    if missing:
        raise ValueError(f"{lib}: no timing for {', '.join(missing)}")
    text = ["// unro12t behavioural models: functions from cells/library.toml, specify delays (ns)",
            f"// from {lib.name} at the middle slew and load of each table. Generated: do not edit.",
            "`timescale 1ns / 1ps", ""]
    text += [module(c, paths.get(n, []), checks.get(n, [])) for n, c in cells().items()]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out
