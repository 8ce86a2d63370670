"""views/verilog/unro12t.v: one behavioural module per cell, function from the registry, specify
delays from the tt Liberty tables (at the middle slew and load of each table).

Power pins appear under `ifdef USE_POWER_PINS`, as in the kit's models.
"""
from __future__ import annotations

import re
from pathlib import Path

from unro import ROOT
from unro.library import CellDef, cells
from unro.liberty import read_liberty, table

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
    evaluator of unro.char: rewriting it into Python operators got ~a&b wrong (Python's ^ binds
    looser than &), which only a mux's select showed."""
    from unro.char import evaluate as liberty_eval
    return int(liberty_eval(func, {k: bool(v) for k, v in values.items()}))


def liberty_delays(lib: Path) -> dict[str, dict[tuple[str, str], tuple[float, float]]]:
    """cell -> (related pin, pin) -> (cell_rise, cell_fall) in ns at the middle table point."""
    out: dict[str, dict] = {}
    for cell in read_liberty(lib).find("cell"):
        arcs = {}
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                vals = {}
                for kind in ("cell_rise", "cell_fall"):
                    g = t.find(kind)
                    if g:
                        _, _, v = table(g[0])
                        vals[kind] = v[len(v) // 2][len(v[0]) // 2]
                if "related_pin" in t and len(vals) == 2:
                    arcs[(t["related_pin"], pin.args[0])] = (vals["cell_rise"], vals["cell_fall"])
        out[cell.args[0]] = arcs
    return out


def module(c: CellDef, delays: dict[tuple[str, str], tuple[float, float]]) -> str:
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
            if c.three_state:
                f = f"({to_verilog_expr(c.three_state)}) ? 1'bz : {f}"
            lines.append(f"  assign {o} = {f};")
    arcs = [(a, b, d) for (a, b), d in sorted(delays.items())]
    if arcs:
        lines.append("  specify")
        lines += [f"    ({a} => {b}) = ({r:.4f}, {f:.4f});" for a, b, (r, f) in arcs]
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write(out: Path = OUT, lib: Path = LIB_TT) -> Path:
    delays = liberty_delays(lib)
    missing = [n for n, c in cells().items() if c.kind == "logic" and n not in delays]
    if missing:
        raise ValueError(f"{lib}: no timing for {', '.join(missing)}")
    text = ["// unro12t behavioural models: functions from cells/library.toml, specify delays (ns)",
            f"// from {lib.name} at the middle slew and load of each table. Generated: do not edit.",
            "`timescale 1ns / 1ps", ""]
    text += [module(c, delays.get(n, {})) for n, c in cells().items()]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return out
