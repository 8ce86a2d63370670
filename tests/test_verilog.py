"""The Verilog models: regenerate equal to the committed file, compile in Icarus, and simulate
each cell's function against its registry (Liberty) function on every input combination; a specify
path for every Liberty arc, conditions in the form SDF readers take, X until the first capture or
clear, notifiers that make X; an SDF OpenSTA writes for every cell annotates in Icarus."""
from __future__ import annotations

import itertools
import re
import subprocess

import pytest

from unro import ROOT
from unro.char.tristate import pair
from unro.source.library import cells
from unro.views.liberty import read_liberty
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
    """Both start at X; the flip-flop takes D on a rising CLK only; the latch follows D while G is
    high, holds it while G is low, and R clears it."""
    tb = """`timescale 1ns / 1ps
module tb;
  reg clk = 0, d = 0, g = 0, r = 0, ld = 0;
  wire qf, ql;
  unro12t_tdcff_x1 ff (.CLK(clk), .D(d), .Q(qf));
  unro12t_rlat_x1 lat (.D(ld), .G(g), .R(r), .Q(ql));
  integer e = 0;
  initial begin
    d = 1; #5 if (qf !== 1'bx) e = e + 1;         // X until the first capture
    clk = 1; #5 if (qf !== 1'b1) e = e + 1;
    d = 0; #5 if (qf !== 1'b1) e = e + 1;
    clk = 0; #5 if (qf !== 1'b1) e = e + 1;
    clk = 1; #5 if (qf !== 1'b0) e = e + 1;
    ld = 1; #5 if (ql !== 1'bx) e = e + 1;        // X until the latch opens or clears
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


# --- specify paths, conditions, notifiers, SDF ----------------------------------------------------
LIB_TT = ROOT / "views" / "lib" / "unro12t_tt_025C_1v80.lib"
CONSTRAINTS = ("setup", "hold", "recovery", "removal", "min_pulse_width", "minimum_period")
PATH = re.compile(r"^\s*(?:if \((?P<cond>[^)]*)\) |(?P<none>ifnone) )?\((?:(?:posedge|negedge) )?(?P<a>\w+) => \(?(?P<b>\w+)")


def _modules() -> dict[str, str]:
    return {m[1]: m[0] for m in re.finditer(r"^module (\w+) .*?^endmodule", OUT.read_text(), re.M | re.S)}


def _delay_arcs(cell) -> list:
    return [(pin, t) for pin in cell.find("pin") for t in pin.find("timing")
            if "related_pin" in t and not t.get("timing_type", "combinational").startswith(CONSTRAINTS)]


def _sdf_cond_value(cond: str, vals: dict[str, int]) -> bool:
    return all(vals[p] == int(v) for p, v in re.findall(r"(\w+)==1'b([01])", cond))


def test_specify_path_for_every_liberty_arc():
    """Every delay arc of the tt Liberty (clear, tri-state and conditional arcs included) is a
    specify path of its cell's model, under the arc's sdf_cond; an unconditional arc beside
    conditional ones of the same pins is the `ifnone` path."""
    mods = _modules()
    n = 0
    for cell in read_liberty(LIB_TT).find("cell"):
        name = cell.args[0]
        paths = {(m["a"], m["b"], m["cond"] or ("ifnone" if m["none"] else None))
                 for ln in mods[name].splitlines() if (m := PATH.match(ln))}
        arcs = _delay_arcs(cell)
        cond_pairs = {(t["related_pin"], pin.args[0]) for pin, t in arcs if "when" in t}
        for pin, t in arcs:
            a, b = t["related_pin"], pin.args[0]
            want = t.get("sdf_cond") or ("ifnone" if (a, b) in cond_pairs and t.get("timing_type") not in (
                "rising_edge", "falling_edge") else None)
            assert (a, b, want) in paths, f"{name}: no specify path {a} -> {b} under {want!r}; paths {sorted(paths, key=str)}"
            n += 1
    assert n > len(LOGIC)
    assert ("R", "Q", None) in {(m["a"], m["b"], m["cond"]) for ln in mods["unro12t_rlat_x1"].splitlines()
                                if (m := PATH.match(ln))}, "the latch's clear arc R -> Q"


def test_conditions_in_sdf_form():
    """Every arc with `when` has an sdf_cond that Icarus's SDF grammar takes (ports compared with
    ==, joined by &&) and that holds in exactly the input states of its `when`."""
    from unro.source.logic import evaluate as liberty_eval
    seen = 0
    for cell in read_liberty(LIB_TT).find("cell"):
        c = cells()[cell.args[0]]
        for pin, t in _delay_arcs(cell):
            if "when" not in t:
                continue
            cond = t.get("sdf_cond", "")
            assert re.fullmatch(r"\w+==1'b[01](&&\w+==1'b[01])*", cond), f"{c.name}: sdf_cond {cond!r}"
            for combo in itertools.product((0, 1), repeat=len(c.inputs)):
                vals = dict(zip(c.inputs, combo))
                assert _sdf_cond_value(cond, vals) == liberty_eval(t["when"], {k: bool(v) for k, v in vals.items()}), \
                    (c.name, t["when"], cond, vals)
            seen += 1
    assert seen >= 2          # mux2_x1's select, at least


@pytest.mark.parametrize("name", SEQ)
def test_notifier_makes_x(name, tmp_path):
    """Every timing check of a sequential model names its notifier; a notifier change makes the
    state X, also in the very instant of a capture (a setup failure is seen at the clock edge),
    and the next clean capture or clear ends it. Icarus ignores timing checks ("Timing checks
    are not supported"), so the notifier is toggled by hand here, as a simulator that checks
    would toggle it."""
    c = cells()[name]
    text = _modules()[name]
    checks = re.findall(r"^\s*\$\w+\(.*\);$", text, re.M)
    assert checks and all(ck.endswith(", notifier);") for ck in checks), checks
    assert "initial" not in text
    ctl = c.clock or c.enable
    tb = ["`timescale 1ns / 1ps", "module tb;", f"  reg {', '.join(f'{p} = 0' for p in c.inputs)};", "  wire Q;",
          f"  {name} u ({', '.join(f'.{p}({p})' for p in c.inputs)}, .Q(Q));", "  integer e = 0;",
          "  task want(input v); if (Q !== v) begin e = e + 1; $display(\"FAIL %0t Q=%b want %b\", $time, Q, v); end endtask",
          "  initial begin",
          f"    #5 want(1'bx); {c.next_state} = 1; #5 {ctl} = 1; #5 {ctl} = 0; #5 want(1'b1);",
          "    u.notifier = 1'b0; #5 want(1'bx);",
          f"    {ctl} = 1; #5 {ctl} = 0; #5 want(1'b1);",
          f"    {ctl} = 1; u.notifier = ~u.notifier; #5 {ctl} = 0; #5 want(1'bx);",
          f"    {ctl} = 1; #5 {ctl} = 0; #5 want(1'b1);",
          f"    u.notifier = ~u.notifier; {ctl} = 1; #5 {ctl} = 0; #5 want(1'bx);"]
    if c.clear:
        tb += [f"    {c.clear} = 1; #5 want(1'b0); {c.clear} = 0; u.notifier = ~u.notifier; #5 want(1'bx);"]
    tb += ["    $display(\"errors %0d\", e); $finish;", "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb) + "\n")
    for spec in ([], ["-gspecify"]):
        r = subprocess.run(["iverilog", "-g2012", *spec, "-o", str(tmp_path / "sim"), str(OUT), str(tmp_path / "tb.v")],
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        out = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True).stdout
        assert "errors 0" in out, (spec, out)


def test_sdf_of_every_cell_annotates(tmp_path):
    """OpenSTA writes an SDF for one instance of every logic and sequential cell (plain and
    flared) on the tt Liberty; Icarus annotates it onto the models with every SDF warning on:
    no error and no warning but its notices of what it skips (each TIMINGCHECK block, each COND
    path; unro.tools.icarus), so every IOPATH and INTERCONNECT found its path. The latch's clear
    (R -> Q) is annotated: R rising makes Q fall after the SDF's delay, not the model's."""
    from unro.tools import icarus
    names = [n for n, c in cells().items() if c.kind in ("logic", "seq")]
    ports, body = [], []
    for k, n in enumerate(names):
        c = cells()[n]
        ports += [f"input i{k}_{p}" for p in c.inputs] + [f"output o{k}_{p}" for p in c.outputs]
        body.append(f"  {n} u{k} ({', '.join(f'.{p}({d}{k}_{p})' for p, d in [(p, 'i') for p in c.inputs] + [(p, 'o') for p in c.outputs])});")
    (tmp_path / "dut.v").write_text("module dut (" + ", ".join(ports) + ");\n" + "\n".join(body) + "\nendmodule\n")
    (tmp_path / "sdf.tcl").write_text(f"read_liberty {LIB_TT}\nread_verilog {tmp_path / 'dut.v'}\nlink_design dut\n"
                                      "set_input_transition 0.1 [all_inputs]\nset_load 0.005 [all_outputs]\n"
                                      "set sta_preset_clear_arcs_enabled 1\n"
                                      f"write_sdf -no_timestamp -no_version -digits 4 {tmp_path / 'dut.sdf'}\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "sdf.tcl")], capture_output=True,
                       text=True)
    sdf = tmp_path / "dut.sdf"
    assert r.returncode == 0 and sdf.is_file(), r.stdout + r.stderr
    text = sdf.read_text()
    lat = names.index("unro12t_rlat_x1")
    m = re.search(rf"\(INSTANCE u{lat}\)(?:(?!\(CELL).)*?\(IOPATH R Q \(\) \(([\d.]+)::", text, re.S)
    assert m and float(m[1]) > 0, "no R -> Q delay for the latch in the SDF"
    rq = float(m[1])
    i = lambda p: f"i{lat}_{p}"        # noqa: E731
    tb = ["`timescale 1ns / 1ps", "module tb;", f"  reg {', '.join(f'i{k}_{p} = 0' for k, n in enumerate(names) for p in cells()[n].inputs)};",
          f"  wire {', '.join(f'o{k}_{p}' for k, n in enumerate(names) for p in cells()[n].outputs)};",
          "  dut dut (" + ", ".join(f".{p.split()[1]}({p.split()[1]})" for p in ports) + ");",
          "  realtime t0;", "  initial begin", f'    $sdf_annotate("{sdf}", dut);',
          f"    #1 {i('D')} = 1; {i('G')} = 1; #5 {i('G')} = 0; #5 t0 = $realtime; {i('R')} = 1;",
          f'    @(negedge o{lat}_Q) $display("RQ %.4f", $realtime - t0);', "    #5 $finish;", "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb) + "\n")
    log = icarus.run([OUT, tmp_path / "dut.v", tmp_path / "tb.v"], "sdf_cells", tmp_path, sdf=True)
    msgs = icarus.sdf_messages(log, sdf)
    assert msgs["other"] == [], "\n".join(msgs["other"])
    skipped = len(re.findall(r"^\s*\((?:TIMINGCHECK|COND)\b", text, re.M))
    assert len(msgs["unsupported"]) == skipped, (msgs["unsupported"], skipped)
    assert len(re.findall(r"^\s*\(COND \w+==1'b", text, re.M)) >= 4          # mux2_x1 and its twin
    got = float(re.search(r"^RQ (\S+)", log, re.M)[1])
    assert abs(got - rq) <= 0.0011, f"R -> Q {got} ns in Icarus, SDF {rq} ns"
