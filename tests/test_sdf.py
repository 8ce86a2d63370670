"""The routed DCO/TDC block (flow/dcotdc) in a gate-level simulation: OpenSTA's SDF of the routed
block (our Liberty's arcs at tt and the routed wires' interconnect delays, flow/block/sta.tcl)
annotated by Icarus onto the routed netlist over our Verilog models.

- The annotation is clean: no SDF error and no SDF warning, every SDF line of the log being one of
  Icarus 13's two fixed notices of what it does not support and skips (unro.tools.icarus): each
  TIMINGCHECK block (printed whatever the options) and each COND path. Every IOPATH and
  INTERCONNECT found its place.
- The annotation is used: the hit edge reaches each sampling flip-flop's D pin at the time the
  SDF's delays add up to along the line (cell and wire delays, rise or fall by the edge's sense).
- The TDC works: the clock edge is placed between successive taps' arrivals (midway, so no D edge
  is near a clock edge by more than half a tap), and the 16 flip-flops read a thermometer code
  that is exactly the number of taps the hit edge has passed, 0 to 16 as the clock moves later.
  Icarus ignores timing checks, so no notifier fires; a simulator that checks them would see the
  taps within setup + hold of the clock go X, which is what a TDC's flip-flops do.

The block is the one test_block.py signs off (fixture `blocks`): no second place and route.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from unro.source.library import cells
from unro.tools import icarus
from unro.views.verilog import OUT, evaluate

CORNER = "tt_025C_1v80"
PERIOD = 20.0          # ns per trial: the line settles back to idle well within it
SETTLE = 2.0           # ns after the clock edge at which the code is read


def _value(v: str) -> float | None:
    """The value Icarus takes from an SDF triple (compiled -Tmax: the last one), None if empty."""
    parts = v.strip("()").split(":")
    return float(parts[-1]) if parts[-1] else None


def parse_sdf(path: Path) -> tuple[dict, dict, dict]:
    """(instance -> cell type, (instance, from pin, to pin) -> (rise, fall) of the unconditional
    IOPATHs, (driver pin, load pin) -> (rise, fall) of the INTERCONNECTs), in ns."""
    text = re.sub(r"\(COND [^\n]*\n\s*\(IOPATH[^\n]*\)\)", "", Path(path).read_text())   # Icarus skips these
    types, paths, wires = {}, {}, {}
    for block in text.split("\n (CELL")[1:]:
        ctype = re.search(r'\(CELLTYPE "([^"]+)"\)', block)[1]
        inst = re.search(r"\(INSTANCE ?([^)]*)\)", block)[1]
        types[inst] = ctype
        for a, b, r, f in re.findall(r"\(IOPATH (\S+) (\S+) (\([^)]*\)) (\([^)]*\))\)", block):
            paths[(inst, a.strip("()").split()[-1], b)] = (_value(r), _value(f))
        for a, b, vals in re.findall(r"\(INTERCONNECT (\S+) (\S+) ((?:\s*\([^)]*\))+)\)", block):
            v = [_value(x) for x in re.findall(r"\([^)]*\)", vals)]
            wires[(a, b)] = (v[0], v[-1])
    return types, paths, wires


def tdc_line(sdf: Path) -> list[dict]:
    """Walk the TDC line from the hit port through each stage's A -> Y arc. Per sampling flip-flop,
    in line order: its instance, the q bit it drives, the SDF arrival (ns after the hit edge) of a
    rising hit's edge at its D pin, the clock's arrival at its CLK pin (ns after the clk edge),
    the tap's level before the edge and the number of delays on the way. A stage inverts when its
    registry function does."""
    types, paths, wires = parse_sdf(sdf)
    loads: dict[str, list[str]] = {}
    for a, b in wires:
        loads.setdefault(a, []).append(b)
    out, net, t, rising, n = [], "hit", 0.0, True, 0
    while True:
        for d in loads.get(net, []):
            inst = d.split("/")[0]
            if d.endswith("/D") and types[inst].startswith("unro12t_tdcff"):
                bit = next(int(m[1]) for a, b in wires if a == f"{inst}/Q" and (m := re.fullmatch(r"q\[(\d+)\]", b)))
                out.append({"ff": inst, "bit": bit, "d": t + wires[(net, d)][0 if rising else 1],
                            "clk": wires[("clk", f"{inst}/CLK")][0], "idle": 0 if rising else 1, "delays": n + 1})
        nxt = [p for p in loads.get(net, []) if p.endswith("/A")]
        if not nxt:
            return out
        (a,) = nxt
        inst = a.split("/")[0]
        c = cells()[types[inst]]
        t += wires[(net, a)][0 if rising else 1]
        rising ^= evaluate(c.function, {p: int(p == "A") for p in c.inputs}) == 0
        t += paths[(inst, "A", "Y")][0 if rising else 1]
        net, n = f"{inst}/Y", n + 2


@pytest.fixture(scope="module")
def tdc(blocks, tmp_path_factory):
    """One Icarus run of the routed block under its tt SDF: the hit edge's arrival at every D pin
    (clock held low), then one trial per clock placement, the clock edge midway between two taps'
    arrivals (before the first, after the last), the 16-bit code read 2 ns later."""
    b = blocks["dcotdc"]
    sdf, netlist = Path(b.timing[CORNER]["sdf"]), Path(b.verilog)
    assert sdf.is_file() and netlist.is_file(), (sdf, netlist)
    line = tdc_line(sdf)
    skew = [x["d"] - x["clk"] for x in line]
    mids = [skew[0] - 0.1] + [(a + b) / 2 for a, b in zip(skew, skew[1:])] + [skew[-1] + 0.1]
    ports = re.search(r"^module dcotdc\s*\((.*?)\);", netlist.read_text(), re.M | re.S)[1]
    power = [p for p in ("VPWR", "VGND", "VPB", "VNB") if re.search(rf"\b{p}\b", ports)]
    conn = ", ".join([f".{p}({p})" for p in ("start", "coarse", "fine", "hit", "code", "clk", "clr", "sel")] +
                     [".dco_out(dco_out)", ".q(q)", ".tap_q(tap_q)"] +
                     [f".{p}({p})" for p in power])
    tb = ["`timescale 1ns / 1ps", "module tb;",
          "  reg start = 0, hit = 0, clk = 0, clr = 1, sel = 0;", "  reg [7:0] coarse = 0, fine = 0;",
          "  reg [2:0] code = 0;", "  wire dco_out, tap_q;", "  wire [15:0] q;", "  realtime t0 = 0;",
          "  supply1 VPWR, VPB;", "  supply0 VGND, VNB;",
          f"  dcotdc dut ({conn});"]
    tb += [f'  always @(dut.{x["ff"]}.D) if (t0 > 0) $display("@D {x["ff"]} %.4f", $realtime - t0);' for x in line]
    tb += ["  initial begin", f'    $sdf_annotate("{sdf}", dut);',
           '    #5 $display("@X %b", q); clr = 0;',
           f"    #5 t0 = $realtime; hit = 1; #{PERIOD / 2:g} hit = 0; #{PERIOD / 2:g} t0 = 0;"]
    for k, d in enumerate(mids):
        tb += [f"    hit = 1; #{d:.4f} clk = 1; #{SETTLE:g} $display(\"@Q {k} %b\", q);",
               f"    #{PERIOD / 2 - d - SETTLE:.4f} hit = 0; clk = 0; #{PERIOD / 2:g};"]
    tb += ["    $finish;", "  end", "endmodule"]
    work = tmp_path_factory.mktemp("sdf")
    (work / "tb.v").write_text("\n".join(tb) + "\n")
    log = icarus.run([OUT, netlist, work / "tb.v"], "dcotdc_sdf", work, sdf=True, defines=("USE_POWER_PINS",))
    return {"sdf": sdf, "log": log, "line": line, "mids": mids}


def test_sdf_annotates_without_warning(tdc):
    msgs = icarus.sdf_messages(tdc["log"], tdc["sdf"])
    assert msgs["other"] == [], "\n".join(msgs["other"])
    text = tdc["sdf"].read_text()
    assert len(msgs["unsupported"]) == len(re.findall(r"^\s*\((?:TIMINGCHECK|COND)\b", text, re.M))
    assert len(re.findall(r"^\s*\(INTERCONNECT\b", text, re.M)) > 100 and "(IOPATH R Q" in text


def test_annotated_delays_reach_the_flip_flops(tdc):
    """The hit edge arrives at each flip-flop's D when the SDF says (Icarus rounds each delay to
    the 1 ps precision: at most 0.5 ps per delay on the way)."""
    seen = {m[0]: float(m[1]) for m in re.findall(r"^@D (\S+) (\S+)$", tdc["log"], re.M)[::-1]}
    assert len(tdc["line"]) == 16 and set(seen) == {x["ff"] for x in tdc["line"]}
    for x in tdc["line"]:
        assert abs(seen[x["ff"]] - x["d"]) <= 0.0005 * x["delays"] + 1e-6, (x, seen[x["ff"]])
    assert all(a["d"] < b["d"] for a, b in zip(tdc["line"], tdc["line"][1:]))


def test_thermometer_code_follows_the_clock(tdc):
    """X before the first clock; then at each clock placement the taps the edge has passed read
    their new level and the others their idle level: codes 0, 1, ..., 16."""
    assert re.search(r"^@X x{16}$", tdc["log"], re.M), "the flip-flops do not start at X"
    line = tdc["line"]
    idle = {int(m[1]): m[2] for m in re.finditer(r"^@Q (\d+) ([01]{16})$", tdc["log"], re.M)}
    assert sorted(idle) == list(range(len(tdc["mids"])))
    codes = []
    for k in sorted(idle):
        bits = [int(idle[k][15 - x["bit"]]) ^ x["idle"] for x in line]
        n = sum(bits)
        assert bits == [1] * n + [0] * (16 - n), f"clock {tdc['mids'][k]:.3f} ns: not a thermometer code {bits}"
        codes.append(n)
    assert codes == list(range(17)), codes
