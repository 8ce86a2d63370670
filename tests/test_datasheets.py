"""The datasheets (views/doc): one page per cell that a designer reads at a glance.

Every cell has a sheet naming the models, with every pin of the registry in its pin table (input
capacitance as the Liberty states it, a 0 marked as not characterised), a layout picture with the
kit's layer names in a legend, a scale bar and the cell width; delay-arc cells a plot naming each
arc; sequential cells setup, hold and clock (enable) to Q and their function in words; the coded
cells their code table, the same figures as reports/codes.md. The committed sheets and pictures are
what the writer makes from the built cells, byte for byte. A small Liberty of our own
(`_liberty`) checks the forms the committed files do not have yet: per-code `when` arcs, measured
code-pin capacitance, setup and hold as tables, a minimum pulse width.
"""
from __future__ import annotations

import re
import subprocess
from html import unescape

import pytest

from unro import ROOT
from unro.layout.lef import size
from unro.source.library import cells
from unro.tech.corners import CORNERS
from unro.views import datasheet
from unro.views.liberty import read_liberty, table


DOC = ROOT / "views" / "doc"
NAMES = list(cells())
SEQ = [n for n, c in cells().items() if c.kind == "seq"]
MODELS = "libs.tech/combined/sky130.lib.spice"
TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def libs():
    return datasheet.read_libs()


def _md(name: str) -> str:
    return (DOC / f"{name}.md").read_text()


def _table_after(md: str, head: str) -> list[list[str]]:
    """The rows (cells stripped) of the Markdown table whose header line starts with `head`."""
    lines = md.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(head))
    rows = []
    for ln in lines[i + 2:]:
        if not ln.startswith("|"):
            break
        rows.append([x.strip() for x in ln.strip("|").split("|")])
    return rows


def _svg_texts(path) -> list[str]:
    return [unescape(t) for t in re.findall(r"<text[^>]*>([^<]*)</text>", path.read_text())]


def _legend(path) -> list[str]:
    return [t for t in _svg_texts(path) if t.endswith((" rise", " fall"))]


def _delay_pairs(lib_cell) -> list[tuple[str, str, str | None]]:
    """(related, out, when) of every delay arc with a table over load in a Liberty cell."""
    out = []
    for pin in lib_cell.find("pin"):
        for t in pin.find("timing"):
            kind = t.get("timing_type", "combinational")
            tabs = [g for g in t.groups if g.name in ("cell_rise", "cell_fall")]
            if kind in datasheet.DELAY_TYPES and tabs and table(tabs[0])[1]:
                out.append((t["related_pin"], pin.args[0], t.get("when")))
    return out


# --- every sheet ---------------------------------------------------------------------------------
def test_every_cell_has_a_sheet_and_nothing_else_is_there():
    assert {p.stem for p in DOC.glob("*.md")} == set(NAMES)
    for p in DOC.glob("*.svg"):
        assert p.stem.removesuffix("_delay") in NAMES, p.name


@pytest.mark.parametrize("name", NAMES)
def test_sheet_names_the_models(name):
    md = _md(name)
    assert MODELS in md
    for lib, temp, vdd in CORNERS.values():
        assert f"{lib} {temp:g} C {vdd:.2f} V" in md


@pytest.mark.parametrize("name", NAMES)
def test_pin_table_has_every_pin_with_its_liberty_capacitance(name, libs):
    c = cells()[name]
    rows = {r[0]: r for r in _table_after(_md(name), "| pin | direction")}
    assert set(c.pins) <= set(rows), set(c.pins) - set(rows)
    assert "VPWR, VGND, VPB, VNB" in rows
    tt = datasheet.lib_cell(libs[TT], name)
    for p in c.inputs:
        assert rows[p][1] == "input"
        cap = float(next(x for x in tt.find("pin") if x.args[0] == p)["capacitance"]) * 1e3
        if cap == 0:
            assert rows[p][2] == "not characterised", (p, rows[p])
        else:
            assert rows[p][2].split(" / ")[0] == f"{cap:.2f}", (p, rows[p])
        assert rows[p][3], p                      # what the pin does
    for p in c.outputs:
        assert rows[p][1] == "output" and rows[p][3]


@pytest.mark.parametrize("name", NAMES)
def test_layout_picture_has_legend_scale_and_width(name):
    assert f"]({name}.svg)" in _md(name)
    svg = (DOC / f"{name}.svg").read_text()
    texts = _svg_texts(DOC / f"{name}.svg")
    drawn = re.findall(r'<path id="([^"]+)"', svg)
    assert {"li1", "met1", "prBoundary"} <= set(drawn)
    if cells()[name].has_devices:
        assert {"diff", "poly", "licon1"} <= set(drawn)
    for layer in drawn:                           # the kit's layer names, each in the legend
        assert layer in texts, layer
    assert "1 um" in texts                        # scale bar
    w, _ = size(name, ROOT / "views" / "lef")
    assert any(t.startswith(f"width {w:.2f} um") for t in texts), texts
    assert f"{w:.2f} um" in texts                 # the dimension line under the cell
    # devices stay visible: diffusion and poly solid and drawn first, the routing over them see-through
    order = {layer: i for i, layer in enumerate(drawn)}
    for low in ("diff", "poly"):
        for high in ("li1", "mcon", "met1"):
            if low in order:
                assert order[low] < order[high], (low, high)
    for high in ("li1", "met1"):
        style = re.search(rf'<path id="{high}" ([^>]*?) d="', svg).group(1)
        assert float(re.search(r'fill-opacity="([\d.]+)"', style).group(1)) <= 0.3, (high, style)
    assert 'fill="none"' in re.search(r'<path id="mcon" ([^>]*?) d="', svg).group(1)


@pytest.mark.parametrize("name", NAMES)
def test_sheet_fits_one_page(name):
    assert datasheet.page_height(DOC / f"{name}.md") <= datasheet.PAGE_H


# --- delay arcs and sequential cells -------------------------------------------------------------
def _arc_cells() -> list[str]:
    lib = read_liberty(ROOT / "views" / "lib" / f"unro12t_{TT}.lib")
    return [c.args[0] for c in lib.find("cell") if _delay_pairs(c)]


@pytest.mark.parametrize("name", _arc_cells())
def test_delay_plot_names_every_arc(name, libs):
    assert f"]({name}_delay.svg)" in _md(name)
    path = DOC / f"{name}_delay.svg"
    svg, texts, legend = path.read_text(), _svg_texts(path), _legend(path)
    whens: dict[tuple, list] = {}
    for rel, out, when in _delay_pairs(datasheet.lib_cell(libs[TT], name)):
        whens.setdefault((rel, out), []).append(when)
    for (rel, out), ws in whens.items():
        named = [t for t in legend if f"{rel}->{out}" in t]
        assert named, (rel, out, legend)
        conds = [w for w in ws if w]
        if 0 < len(conds) <= datasheet.MAX_WHEN_CURVES:      # a few conditional arcs: each drawn, named
            for w in conds:
                assert any(f"when {w}" in t for t in named), (w, named)
    assert svg.count("<polyline") == 2 * len(legend)          # one curve per arc and edge, each panel
    assert any("input slew" in t and t.endswith(" ps") for t in texts)
    assert "load (fF)" in texts and 'stroke="#d9d9d9"' in svg    # axis label, grid
    assert sum(1 for t in texts if re.fullmatch(r"-?\d+(\.\d+)?", t)) >= 8     # tick labels


@pytest.mark.parametrize("name", SEQ)
def test_sequential_sheet_has_setup_hold_clock_to_q_and_words(name, libs):
    c = cells()[name]
    md = _md(name)
    assert "IQ" not in md
    words = datasheet.function_words(c)
    assert words in md
    if c.clock:
        assert f"captured on the rising edge of {c.clock}" in words
    else:
        assert "transparent" in words and f"{c.clear} high clears" in words
    rows = {r[0]: r[1:] for r in _table_after(md, f"| | {TT}")}
    ref = c.clock or c.enable
    assert [k for k in rows if k.startswith(f"{ref}->") and ("clock to Q" in k or "enable to Q" in k)], list(rows)
    edge = "rising" if c.clock else "falling"
    for data_edge, key in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
        label = f"setup / hold, {c.next_state} {data_edge} vs {ref} {edge} (ps)"
        assert label in rows, (label, list(rows))
        for corner, text in zip(CORNERS, rows[label]):
            pin = next(p for p in datasheet.lib_cell(libs[corner], name).find("pin") if p.args[0] == c.next_state)
            want = [datasheet.mid(table(next(t for t in pin.find("timing") if t["timing_type"] == f"{test}_{edge}")
                                        .find(key)[0]) + ("",)) * 1e3 for test in ("setup", "hold")]
            assert text == " / ".join(f"{v:.1f}" for v in want), (corner, label)


# --- the coded cells -----------------------------------------------------------------------------
@pytest.mark.parametrize("name, section, n", [("unro12t_csdly_x1", "## Current-starved stage", 8),
                                              ("unro12t_dco_x1", "## DCO stage", 4)])
def test_code_table_on_the_coded_sheets(name, section, n):
    md = _md(name)
    assert "**Delay per code**" in md
    rows = {r[0]: r[1:] for r in _table_after(md, "| code | 0 (")}
    report = (ROOT / "reports" / "codes.md").read_text()
    report_rows = {r[0].split("_")[0]: r[1:] for r in _table_after(report[report.index(section):], "| corner |")}
    for corner in ("tt", "ss", "ff"):
        assert rows[f"{corner} bench (ps)"] == report_rows[corner][:n], corner
    assert f"]({name}.md)" in _md(name + "_fl")            # the flared twin points to it


# --- committed = regenerated ----------------------------------------------------------------------
def test_committed_sheets_are_the_regenerated_ones(built):
    """The sheets and pictures `make docs` wrote from the built cells (views/doc in the work tree)
    are the committed ones, byte for byte, and no other."""
    from conftest import committed, made
    made("docs")
    fresh = sorted(p.name for p in DOC.iterdir())
    listed = subprocess.run(["git", "ls-files", "views/doc"], cwd=ROOT, capture_output=True, text=True).stdout.split()
    assert sorted(p.rsplit("/", 1)[1] for p in listed) == fresh
    assert [f for f in fresh if (DOC / f).read_bytes() != committed(DOC / f)] == []
    assert [f for f in fresh if (DOC / f).stat().st_size > 40_000] == []     # tens of kB at most


# --- the forms the committed Liberty does not have yet -------------------------------------------
TEMPLATES = """  lu_table_template (del_1_3_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (constraint_3_3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
"""


def _tab(kind: str, base: float, template: str = "del_1_3_3") -> str:
    """A 3 x 3 table whose middle point is base + 0.011."""
    rows = ", ".join('"' + ", ".join(f"{base + 0.01 * r + 0.001 * k:.4f}" for k in range(3)) + '"' for r in range(3))
    i2 = "0.01, 0.1, 1" if template == "constraint_3_3" else "0.001, 0.008, 0.064"      # slews or loads
    return f'{kind} ({template}) {{ index_1 ("0.01, 0.1, 1"); index_2 ("{i2}"); values ({rows}); }}'


def _arc(rel: str, when: str | None, base: float, kind: str = "combinational") -> str:
    cond = f'when : "{when}"; sdf_cond : "{when}";' if when else ""
    return (f'timing () {{ related_pin : "{rel}"; timing_type : {kind}; {cond} '
            + " ".join(_tab(k, base + (0.005 if "fall" in k else 0)) for k in
                       ("cell_rise", "rise_transition", "cell_fall", "fall_transition")) + " }")


def _liberty(tmp_path) -> dict:
    """A Liberty of three cells as the other branches will write them: csdly_x1 with a default
    A->Y arc, eight per-code arcs and measured code-pin capacitance (S2 left at 0); dco_x1 with
    four per-code arcs and no default; tdcff_x1 with setup and hold as tables over clock and data
    slew and a CLK minimum pulse width."""
    bits = ("S0", "S1", "S2")
    cs_arcs = [_arc("A", None, 0.080)] + [
        _arc("A", "&".join(b if (k >> i) & 1 else f"!{b}" for i, b in enumerate(bits)), 0.080 - 0.002 * k)
        for k in range(8)]
    caps = {"A": 0.003, "S0": 0.0011, "S1": 0.0012, "S2": 0.0}
    csdly = ("cell (unro12t_csdly_x1) { area : 52.5; cell_leakage_power : 1.0; "
             + " ".join(f"pin ({p}) {{ direction : input; capacitance : {v}; }}" for p, v in caps.items())
             + ' pin (Y) { direction : output; function : "!A"; max_capacitance : 0.064; '
             + " ".join(cs_arcs) + " } }")
    dco_arcs = [_arc("A", f"{'' if ce else '!'}CE&{'' if fe else '!'}FE", 0.070 - 0.004 * (2 * ce + fe))
                for ce in (0, 1) for fe in (0, 1)]
    dco = ("cell (unro12t_dco_x1) { area : 33.8; cell_leakage_power : 1.0; "
           + " ".join(f"pin ({p}) {{ direction : input; capacitance : 0.002; }}" for p in ("A", "CE", "FE"))
           + ' pin (Y) { direction : output; function : "!A"; ' + " ".join(dco_arcs) + " } }")
    cons = " ".join(f'timing () {{ related_pin : "CLK"; timing_type : {t}_rising; '
                    f'{_tab("rise_constraint", b, "constraint_3_3")} {_tab("fall_constraint", b + 0.1, "constraint_3_3")} }}'
                    for t, b in (("setup", 0.05), ("hold", -0.04)))
    mpw = ('timing () { related_pin : "CLK"; timing_type : min_pulse_width; '
           'rise_constraint (scalar) { values ("0.12"); } fall_constraint (scalar) { values ("0.13"); } }')
    ff = ('cell (unro12t_tdcff_x1) { area : 54.4; cell_leakage_power : 1.8; ff ("IQ", "IQN") { clocked_on : "CLK"; '
          'next_state : "D"; } pin (CLK) { direction : input; clock : true; capacitance : 0.0025; ' + mpw + ' } '
          'pin (D) { direction : input; capacitance : 0.0026; ' + cons + ' } '
          'pin (Q) { direction : output; function : "IQ"; ' + _arc("CLK", None, 0.40, "rising_edge") + " } }")
    out = {}
    for corner in CORNERS:
        p = tmp_path / f"{corner}.lib"
        p.write_text(f"library (t_{corner}) {{\n{TEMPLATES}{csdly}\n{dco}\n{ff}\n}}\n")
        out[corner] = read_liberty(p)
    return out


def _bench() -> dict:
    d = {f"cs{k}": (81 - 2 * k) * 1e-12 for k in range(8)}
    d |= {f"dco{ce}{fe}": (70 - 3 * (2 * ce + fe)) * 1e-12 for ce in (0, 1) for fe in (0, 1)}
    return {c: {"delay": d, "swing": 1.0} for c in CORNERS}


def test_per_code_arcs_plot_the_default_and_tabulate_the_codes(tmp_path):
    libs = _liberty(tmp_path)
    c = cells()["unro12t_csdly_x1"]
    assert _legend(datasheet.plot(c, libs, tmp_path / "cs.svg")) == ["A->Y rise", "A->Y fall"]   # not 16 curves
    lines = datasheet.code_table(c, libs, _bench())
    rows = {r[0]: r[1:] for r in _table_after("\n".join(lines), "| code | 0 (")}
    assert rows["tt bench (ps)"] == [f"{81 - 2 * k:.1f}" for k in range(8)]
    # code k (S2 S1 S0) is the Liberty arc whose `when` sets those bits: middle 80 - 2k + 11 ps
    assert rows["tt Liberty rise/fall (ps)"] == [f"{80 - 2 * k + 11:.1f}/{85 - 2 * k + 11:.1f}" for k in range(8)]
    assert "`S0&S1&S2`" in lines[0]                       # the `when` form, shown


def test_per_code_arcs_without_a_default_plot_slowest_and_fastest(tmp_path):
    libs = _liberty(tmp_path)
    c = cells()["unro12t_dco_x1"]
    assert _legend(datasheet.plot(c, libs, tmp_path / "dco.svg")) == [
        "A->Y when !CE&!FE rise", "A->Y when !CE&!FE fall", "A->Y when CE&FE rise", "A->Y when CE&FE fall"]
    rows = {r[0]: r[1:] for r in _table_after("\n".join(datasheet.code_table(c, libs, _bench())), "| code | 0 (")}
    assert [r.split("/")[0] for r in rows["tt Liberty rise/fall (ps)"]] == [f"{70 - 4 * k + 11:.1f}" for k in range(4)]


def test_code_pin_capacitance_is_printed_and_a_zero_marked(tmp_path):
    libs = _liberty(tmp_path)
    rows = {r[0]: r for r in _table_after("\n".join(datasheet.pin_table(cells()["unro12t_csdly_x1"], libs)), "| pin")}
    assert rows["S0"][2] == "1.10 / 1.10 / 1.10"
    assert rows["S1"][2] == "1.20 / 1.20 / 1.20"
    assert rows["S2"][2] == "not characterised"


def test_constraint_tables_read_at_their_middle(tmp_path):
    libs = _liberty(tmp_path)
    notes, tab = datasheet.timing_table(cells()["unro12t_tdcff_x1"], libs)
    rows = {r[0]: r[1:] for r in _table_after("\n".join(tab), "| |")}
    assert rows["setup / hold, D rise vs CLK rising (ps)"] == ["61.0 / -29.0"] * 3
    assert rows["setup / hold, D fall vs CLK rising (ps)"] == ["161.0 / 71.0"] * 3
    assert rows["min pulse width, CLK high / low (ps)"] == ["120.0 / 130.0"] * 3
    assert rows["CLK->Q (clock to Q) delay rise / fall (ps)"] == ["411.0 / 416.0"] * 3
    assert "CLK slew 100 ps, D slew 100 ps" in notes[0]
