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
from pathlib import Path

from unro import ROOT
from unro.source.library import CellDef, cells
from unro.views.liberty import read_liberty, table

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


def liberty_delays(lib: Path) -> dict[str, dict[tuple[str, str], dict[str, tuple[float, float]]]]:
    """cell -> (related pin, pin) -> timing_type -> (cell_rise, cell_fall) in ns at the middle
    table point (the middle slew of a table over slew only)."""
    out: dict[str, dict] = {}
    for cell in read_liberty(lib).find("cell"):
        arcs: dict = {}
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                vals = {}
                for kind in ("cell_rise", "cell_fall"):
                    g = t.find(kind)
                    if g:
                        _, _, v = table(g[0])
                        vals[kind] = v[len(v) // 2][len(v[0]) // 2]
                if "related_pin" in t and len(vals) == 2:
                    arcs.setdefault((t["related_pin"], pin.args[0]), {})[t.get("timing_type", "combinational")] = \
                        (vals["cell_rise"], vals["cell_fall"])
        out[cell.args[0]] = arcs
    return out


def liberty_checks(lib: Path) -> dict[str, list[tuple[str, str, str, float, float]]]:
    """cell -> [(check, reference pin, constrained pin, first limit, second limit)] in ns:
    setup/hold per data edge ($setuphold) and recovery/removal of a clear ($recrem)."""
    out: dict[str, list] = {}
    for cell in read_liberty(lib).find("cell"):
        cons: dict = {}
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                tt = t.get("timing_type", "")
                if tt.split("_")[0] in ("setup", "hold", "recovery", "removal"):
                    for k in ("rise_constraint", "fall_constraint"):
                        if t.find(k):
                            cons[(tt, t["related_pin"], pin.args[0], k)] = table(t.find(k)[0])[2][0][0]
        rows = []
        for (tt, ref, p, k), val in sorted(cons.items()):
            test, edge = tt.split("_")
            if test == "setup":
                rows.append(("setuphold", f"{'pos' if edge == 'rising' else 'neg'}edge {ref}",
                             f"{'pos' if k == 'rise_constraint' else 'neg'}edge {p}", val,
                             cons[(f"hold_{edge}", ref, p, k)]))
            elif test == "recovery":
                rows.append(("recrem", f"{'pos' if k == 'rise_constraint' else 'neg'}edge {p}",
                             f"{'pos' if edge == 'rising' else 'neg'}edge {ref}", val,
                             cons[(f"removal_{edge}", ref, p, k)]))
        out[cell.args[0]] = rows
    return out


def module(c: CellDef, delays: dict[tuple[str, str], dict[str, tuple[float, float]]],
           checks: list[tuple[str, str, str, float, float]] = ()) -> str:
    ports = list(c.outputs) + list(c.inputs)
    lines = ["`celldefine", f"module {c.name} ({', '.join(ports)}", "`ifdef USE_POWER_PINS",
             f"  {', ' if ports else ''}VPWR, VGND, VPB, VNB", "`endif", ");"]
    lines += [f"  output {p};" for p in c.outputs] + [f"  input {p};" for p in c.inputs]
    lines += ["`ifdef USE_POWER_PINS", "  inout VPWR, VGND, VPB, VNB;", "`endif"]
    if c.kind == "seq":
        (o,) = c.outputs
        lines.append(f"  reg IQ;\n  initial IQ = 1'b0;\n  assign {o} = IQ;")
        if c.clock:
            lines.append(f"  always @(posedge {c.clock}) IQ <= {to_verilog_expr(c.next_state)};")
        else:
            clr = f"if ({to_verilog_expr(c.clear)}) IQ = 1'b0; else " if c.clear else ""
            lines.append(f"  always @* {clr}if ({to_verilog_expr(c.enable)}) IQ = {to_verilog_expr(c.next_state)};")
    elif c.function is not None:
        for o in c.outputs:
            f = to_verilog_expr(c.function)
            if c.three_state and c.enable:
                f = switch_level(c, f)
            elif c.three_state:
                f = f"({to_verilog_expr(c.three_state)}) ? 1'bz : {f}"
            lines.append(f"  assign {o} = {f};")
    paths = []
    for (a, b), d in sorted(delays.items()):
        if "three_state_enable" in d:
            # (t01, t10, t0z, tz1, t1z, tz0): enable into 1 and 0, disable from 0 and 1
            (er, ef), (dr, df) = d["three_state_enable"], d.get("three_state_disable", (0.0, 0.0))
            paths.append(f"    ({a} => {b}) = ({er:.4f}, {ef:.4f}, {dr:.4f}, {er:.4f}, {df:.4f}, {ef:.4f});")
        else:
            r, f = next(iter(d.values()))
            paths.append(f"    ({a} => {b}) = ({r:.4f}, {f:.4f});")
    paths += [f"    ${chk}({ref}, {dat}, {x:.4f}, {y:.4f});" for chk, ref, dat, x, y in checks]
    if paths:
        lines += ["  specify"] + paths + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(out: Path = OUT, lib: Path = LIB_TT) -> Path:
    delays, checks = liberty_delays(lib), liberty_checks(lib)
    missing = [n for n, c in cells().items() if c.kind == "logic" and n not in delays]
    if missing:
        raise ValueError(f"{lib}: no timing for {', '.join(missing)}")
    text = ["// unro12t behavioural models: functions from cells/library.toml, specify delays (ns)",
            f"// from {lib.name} at the middle slew and load of each table. Generated: do not edit.",
            "`timescale 1ns / 1ps", ""]
    text += [module(c, delays.get(n, {}), checks.get(n, [])) for n, c in cells().items()]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out
