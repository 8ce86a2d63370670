"""The Verilog models: regenerate equal to the committed file, compile in Icarus, and simulate
each cell's function against its registry (Liberty) function on every input combination."""
from __future__ import annotations

import itertools
import subprocess

import pytest

from unro.char.tristate import pair
from unro.source.library import cells
from unro.views.verilog import OUT, evaluate, write

from conftest import committed

LOGIC = [n for n, c in cells().items() if c.function is not None and c.kind != "seq"]
SEQ = [n for n, c in cells().items() if c.kind == "seq"]


def test_committed_verilog_equals_regenerated(tmp_path):
    fresh = write(tmp_path / "unro12t.v")
    assert committed(OUT) == fresh.read_bytes(), "run make and commit: the Verilog differs from the Liberty"


@pytest.mark.parametrize("power", [False, True])
def test_compiles_in_icarus(tmp_path, power):
    cmd = ["iverilog", "-g2012", "-o", str(tmp_path / "a.out")] + (["-DUSE_POWER_PINS"] if power else []) + [str(OUT)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def expected(c, vals: dict[str, int]) -> str:
    """What the model must give: the Liberty function, or z where `three_state` holds; for a cell
    with an enable pair, Liberty only where the pair is complementary (there its `enable` is true
    or `three_state` is), and the stacked circuit's switch-level output where it is not (the true
    pin enables the pull-down to 0, the complement pin the pull-up to 1)."""
    f = evaluate(c.function, vals)
    if c.enable and c.three_state:
        en, enb = pair(c)
        if vals[en] == vals[enb]:
            return "0" if vals[en] and not f else "1" if not vals[enb] and f else "z"
        drives, off = evaluate(c.enable, vals), evaluate(c.three_state, vals)
        assert drives != off, f"{c.name} {vals}: enable {c.enable!r} and three_state {c.three_state!r} disagree"
    return "z" if c.three_state and evaluate(c.three_state, vals) else str(f)


def test_functions_match_registry(tmp_path):
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    checks = []
    for n in LOGIC:
        c = cells()[n]
        for p in c.inputs:
            tb.append(f"  reg {n}_{p};")
        for o in c.outputs:
            tb.append(f"  wire {n}_{o};")
        conn = ", ".join(f".{p}({n}_{p})" for p in c.inputs + c.outputs)
        tb.append(f"  {n} u_{n} ({conn});")
        for combo in itertools.product((0, 1), repeat=len(c.inputs)):
            vals = dict(zip(c.inputs, combo))
            sets = " ".join(f"{n}_{p} = {v};" for p, v in vals.items())
            want = expected(c, vals)
            for o in c.outputs:
                checks.append(f"    {sets} #5; if ({n}_{o} !== 1'b{want}) begin $display(\"FAIL {n} {vals} {o}=%b\", {n}_{o}); errors = errors + 1; end")
    tb += ["  integer errors = 0;", "  initial begin"] + checks + [
        "    $display(\"checked %0d, errors %0d\", " + str(len(checks)) + ", errors);", "    $finish;", "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb) + "\n")
    r = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(OUT), str(tmp_path / "tb.v")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True).stdout
    assert f"checked {len(checks)}, errors 0" in out, out
    assert len(checks) >= len(LOGIC)
    # the enable pair's non-complementary states are in the check: each tri-state cell drives one
    # way only in some of them, and floats in others
    tri = [cells()[n] for n in LOGIC if cells()[n].enable and cells()[n].three_state]
    assert tri, "no tri-state cell with an enable pair in the registry"
    for c in tri:
        en, enb = pair(c)
        odd = [expected(c, dict(zip(c.inputs, v))) for v in itertools.product((0, 1), repeat=len(c.inputs))
               if dict(zip(c.inputs, v))[en] == dict(zip(c.inputs, v))[enb]]
        assert sorted(set(odd)) == ["0", "1", "z"], (c.name, odd)


def test_sequential_models(tmp_path):
    """The flip-flop takes D on a rising CLK only; the latch follows D while G is high, holds it
    while G is low, and R clears it."""
    tb = """`timescale 1ns / 1ps
module tb;
  reg clk = 0, d = 0, g = 0, r = 0, ld = 0;
  wire qf, ql;
  unro12t_tdcff_x1 ff (.CLK(clk), .D(d), .Q(qf));
  unro12t_rlat_x1 lat (.D(ld), .G(g), .R(r), .Q(ql));
  integer e = 0;
  initial begin
    d = 1; #5 if (qf !== 1'b0) e = e + 1;
    clk = 1; #5 if (qf !== 1'b1) e = e + 1;
    d = 0; #5 if (qf !== 1'b1) e = e + 1;
    clk = 0; #5 if (qf !== 1'b1) e = e + 1;
    clk = 1; #5 if (qf !== 1'b0) e = e + 1;
    ld = 1; #5 if (ql !== 1'b0) e = e + 1;
    g = 1; #5 if (ql !== 1'b1) e = e + 1;
    g = 0; ld = 0; #5 if (ql !== 1'b1) e = e + 1;
    r = 1; #5 if (ql !== 1'b0) e = e + 1;
    r = 0; g = 1; ld = 1; #5 if (ql !== 1'b1) e = e + 1;
    $display("errors %0d", e); $finish;
  end
endmodule
"""
    assert set(SEQ) >= {"unro12t_tdcff_x1", "unro12t_rlat_x1"}
    (tmp_path / "tb.v").write_text(tb)
    r = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(OUT), str(tmp_path / "tb.v")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True).stdout
    assert "errors 0" in out, out
