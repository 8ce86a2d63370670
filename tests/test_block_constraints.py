"""The blocks' SDCs and the flow's timing settings against the values the README states (*Block
constraints*): every clock period and uncertainty, input transition, load, input and output
delay, disabled arc, derate, limit and the RC corner of each Liberty corner. A value that differs,
a constraint the table does not hold, a stated one the SDC lacks and an SDC line this reader
cannot read each fail, naming the value and the stated one. Case: shared/cases/c-sdc-values.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from unro import ROOT

README = ROOT / "README.md"
SDC = {"dcotdc": ROOT / "flow" / "dcotdc" / "dcotdc.sdc", "counter": ROOT / "flow" / "counter" / "counter.sdc"}
CASE = ROOT.parent / "shared" / "cases" / "c-sdc-values"
TCL = sorted((ROOT / "flow").rglob("*.tcl")) + sorted((ROOT / "flow").rglob("*.sdc"))


class SdcError(ValueError):
    pass


def stated(readme: Path = README) -> dict[tuple[str, str], str]:
    """(block, constraint) -> value, from the README's *Block constraints* table."""
    text = readme.read_text()
    m = re.search(r"^### Block constraints\n(.*?)(?=^#|\Z)", text, re.M | re.S)
    if not m:
        raise SdcError(f"{readme}: no '### Block constraints' section")
    rows = [ln for ln in m[1].splitlines() if ln.startswith("|")]
    if len(rows) < 3 or [c.strip() for c in rows[0].strip("|").split("|")] != ["block", "constraint", "value"]:
        raise SdcError(f"{readme}: the Block constraints table is not | block | constraint | value |")
    out = {}
    for ln in rows[2:]:
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != 3 or not all(cells):
            raise SdcError(f"{readme}: a Block constraints row without three cells: {ln}")
        out[(cells[0], cells[1])] = cells[2]
    return out


# --- an SDC, read as the blocks write it -----------------------------------------------------------
def _words(s: str) -> list[str]:
    """Tcl words: {braced} and [bracketed] groups kept whole."""
    out, depth, cur = [], 0, ""
    for ch in s:
        if ch in "{[":
            depth += 1
        elif ch in "}]":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if depth:
        raise SdcError(f"unbalanced braces in {s!r}")
    return out + ([cur] if cur else [])


def _subst(w: str, var: dict[str, str], where: str) -> str:
    w = re.sub(r"\$(\w+)", lambda m: var[m[1]] if m[1] in var else _undef(m[1], where), w)
    m = re.fullmatch(r"\[expr\s+(.*)\]", w)
    if m:
        if not re.fullmatch(r"[\d.\s*+/()-]+", m[1]):
            raise SdcError(f"{where}: an expression this check cannot read: {w}")
        return f"{eval(m[1]):g}"          # digits and arithmetic only, checked above
    return w.strip("{}")


def _undef(name: str, where: str) -> str:
    raise SdcError(f"{where}: ${name} is not set")


def _objects(w: str, where: str) -> str:
    """'[get_ports {a b}]' -> 'of a b'; '[all_inputs]' -> ', all inputs'; a variable already
    substituted; anything else fails."""
    m = re.fullmatch(r"\[(get_ports|get_clocks|get_cells)\s+(.*)\]", w)
    if m:
        return f"of {' '.join(m[2].strip().removeprefix('{').removesuffix('}').split())}"
    return {"[all_inputs]": ", all inputs", "[all_outputs]": ", all outputs",
            "[all_inputs -no_clocks]": ", all inputs but the clock"}.get(w) or _bad(w, where)


def _bad(w: str, where: str) -> str:
    raise SdcError(f"{where}: objects this check cannot read: {w}")


def _opts(words: list[str], flags: tuple[str, ...] = ()) -> tuple[dict[str, str], list[str]]:
    """-name value options (``flags``: options without a value) and the rest."""
    opts, rest, i = {}, [], 0
    while i < len(words):
        if words[i].startswith("-") and not re.fullmatch(r"-[\d.]+", words[i]):
            if words[i] in flags:
                opts[words[i]] = ""
                i += 1
            else:
                opts[words[i]] = words[i + 1]
                i += 2
        else:
            rest.append(words[i])
            i += 1
    return opts, rest


def read_sdc(path: Path) -> dict[str, str]:
    """constraint -> value, worded as the README's table words them."""
    path = Path(path)
    if not path.is_file():
        raise SdcError(f"{path}: no such SDC")
    var: dict[str, str] = {}
    out: dict[str, str] = {}
    objs: dict[str, str] = {}              # variables holding objects
    for n, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split(";#")[0].strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{n}"
        cmd, *args = _words(line)
        if cmd == "set":
            name, val = args
            if val.startswith("[") and not val.startswith("[expr"):
                objs[name] = _objects(val, where)
            else:
                var[name] = _subst(val, var, where)
            continue
        args = [objs[a[1:]] if a.startswith("$") and a[1:] in objs else _subst(a, var, where)
                if not a.startswith("[") or a.startswith("[expr") else a for a in args]
        obj = lambda a: a if a.startswith(("of ", ", ")) else _objects(a, where)    # noqa: E731
        if cmd == "current_design":
            continue
        if cmd == "create_clock":
            o, rest = _opts(args)
            out[f"clock {o['-name']} period"] = f"{float(o['-period']):g} ns"
        elif cmd == "set_clock_uncertainty":
            o, rest = _opts(args, ("-setup", "-hold"))
            clock = obj(rest[1]).removeprefix("of ")
            for side in ("setup", "hold"):
                if f"-{side}" in o or not {"-setup", "-hold"} & set(o):
                    out[f"clock {clock} {side} uncertainty"] = f"{float(rest[0]):g} ns"
        elif cmd in ("set_input_transition", "set_load"):
            o, rest = _opts(args)
            what = "input transition" if cmd == "set_input_transition" else "load"
            out[f"{what}{' ' if obj(rest[1]).startswith('of') else ''}{obj(rest[1])}"] = \
                f"{float(rest[0]):g} {'ns' if cmd == 'set_input_transition' else 'pF'}"
        elif cmd in ("set_input_delay", "set_output_delay"):
            o, rest = _opts(args)
            what = "input delay" if cmd == "set_input_delay" else "output delay"
            out[f"{what}{' ' if obj(rest[1]).startswith('of') else ''}{obj(rest[1])}"] = f"{float(rest[0]):g} ns"
        elif cmd == "set_disable_timing":
            o, rest = _opts(args)
            out["timing disabled"] = f"{obj(rest[0]).removeprefix('of ')} {o['-from']} -> {o['-to']}"
        elif cmd == "set_timing_derate":
            out["derates"] = line
        elif cmd in ("set_max_transition", "set_max_capacitance"):
            out["max transition, max capacitance"] = line
        else:
            raise SdcError(f"{where}: a command this check does not read: {cmd}")
    return out


def _same(a: str, b: str) -> bool:
    """Equal values: numbers with their unit equal as numbers, the rest as text."""
    na, nb = re.fullmatch(r"(-?[\d.]+) (\w+)", a), re.fullmatch(r"(-?[\d.]+) (\w+)", b)
    if na and nb:
        return na[2] == nb[2] and abs(float(na[1]) - float(nb[1])) <= 1e-12
    return a == b


def problems(sdcs: dict[str, Path], table: dict[tuple[str, str], str] | None = None) -> list[str]:
    """Every SDC value, derate, limit and RC corner against the table."""
    from unro.block.sta import RC_CORNER
    table = stated() if table is None else table
    bad = []
    for block, path in sdcs.items():
        have = read_sdc(path)
        want = {c: v for (b, c), v in table.items() if b == block}
        for c, v in have.items():
            if c in ("derates", "max transition, max capacitance"):
                continue
            if c not in want:
                bad.append(f"{block}: {c} {v} in {path.name}, which the README does not state")
            elif not _same(v, want[c]):
                bad.append(f"{block}: {c} {v} in {path.name}, stated {want[c]} (README, Block constraints)")
        bad += [f"{block}: {c} stated {v}, not in {path.name}" for c, v in want.items() if c not in have]
        for c in ("derates", "max transition, max capacitance"):
            if c in have:
                bad.append(f"{block}: {path.name} sets {c} ({have[c]}), stated {table.get(('all', c))}")
    derates = [f"{p.relative_to(ROOT)}:{n}" for p in TCL for n, ln in enumerate(p.read_text().splitlines(), 1)
               if re.match(r"\s*set_timing_derate\b", ln)]
    if table.get(("all", "derates")) != "none" or derates:
        bad.append(f"derates: stated {table.get(('all', 'derates'))}, set at {derates or 'nowhere'}")
    if "none in the SDC" not in table.get(("all", "max transition, max capacitance"), ""):
        bad.append("max transition, max capacitance: the README does not state where they come from")
    rc = {c.removeprefix("RC corner of "): v for (b, c), v in table.items() if c.startswith("RC corner of ")}
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        if rc.get(corner) != RC_CORNER.get(corner):
            bad.append(f"RC corner of {corner}: the flow's {RC_CORNER.get(corner)}, stated {rc.get(corner)}")
    return bad


def test_sdcs_and_flow_equal_the_stated_values():
    assert not problems(SDC)


@pytest.mark.parametrize("name,what,value,want", [
    ("dcotdc_period_50.sdc", "clock clk period", "50 ns", "5.0 ns"),
    ("dcotdc_input_transition_1.sdc", "input transition, all inputs", "1 ns", "0.1 ns")])
def test_case_copy_fails_naming_the_value(name, what, value, want):
    path = CASE / name
    assert path.is_file(), f"{path}: the case file is missing"
    bad = problems({"dcotdc": path, "counter": SDC["counter"]})
    assert bad == [f"dcotdc: {what} {value} in {name}, stated {want} (README, Block constraints)"], bad


@pytest.mark.parametrize("old,new", [("-period 5.0", "-period 5.001"), ("-period 5.0", "-period 4.999"),
                                     ("set_load 0.005", "set_load 0.0051"),
                                     ("-setup 0.05", "-setup 0.06"),
                                     ("-from B -to Y", "-from A -to Y")])
def test_just_past_each_value_fails(old, new, tmp_path):
    """Deliberate test faults on copies of the dcotdc SDC: each value a step off, on either side."""
    text = SDC["dcotdc"].read_text()
    assert old in text
    p = tmp_path / "dcotdc.sdc"
    p.write_text(text.replace(old, new))
    assert problems({"dcotdc": p, "counter": SDC["counter"]})


def test_counter_values_and_unstated_constraints(tmp_path):
    """The counter's values go through its variables and expr; an added constraint the table does
    not state, a derate, a limit in the SDC, and a stated constraint removed each fail."""
    text = SDC["counter"].read_text()
    for old, new in (("set clk_period 4.0", "set clk_period 4.4"), ("set clk_io_pct 0.2", "set clk_io_pct 0.25")):
        p = tmp_path / "counter.sdc"
        p.write_text(text.replace(old, new))
        assert problems({"dcotdc": SDC["dcotdc"], "counter": p})
    base = SDC["dcotdc"].read_text()
    for extra in ("set_input_transition 0.1 [get_ports clk]", "set_timing_derate -late 1.05",
                  "set_max_transition 0.5 [current_design]"):
        p = tmp_path / "dcotdc.sdc"
        p.write_text(base + extra + "\n")
        assert problems({"dcotdc": p, "counter": SDC["counter"]}), extra
    p = tmp_path / "dcotdc.sdc"
    p.write_text(base.replace("set_load 0.005 [all_outputs]\n", ""))
    assert any("load, all outputs stated" in b for b in problems({"dcotdc": p, "counter": SDC["counter"]}))


def test_rc_corner_and_table_input_fail(tmp_path):
    """A README without the table, a row of two cells, an RC corner that differs, an SDC line this
    reader does not know, and a missing SDC each fail, named."""
    (tmp_path / "README.md").write_text("# x\n")
    with pytest.raises(SdcError, match="no '### Block constraints'"):
        stated(tmp_path / "README.md")
    (tmp_path / "README.md").write_text("### Block constraints\n\n| block | constraint | value |\n|---|---|---|\n| a | b |\n")
    with pytest.raises(SdcError, match="three cells"):
        stated(tmp_path / "README.md")
    table = stated() | {("all", "RC corner of ss_100C_1v60"): "nom"}
    assert any("RC corner of ss_100C_1v60" in b for b in problems(SDC, table))
    p = tmp_path / "odd.sdc"
    p.write_text(SDC["dcotdc"].read_text() + "set_max_delay 1.0 -to [all_outputs]\n")
    with pytest.raises(SdcError, match="odd.sdc:.*set_max_delay"):
        read_sdc(p)
    with pytest.raises(SdcError, match="no such SDC"):
        read_sdc(tmp_path / "gone.sdc")
