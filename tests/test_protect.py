"""Protection and grouping: the cells whose delay is the design (the vernier pair, the delay units,
the DCO and starved stages) and every flared twin are `dont_use` and `dont_touch` in every Liberty
corner and in the platform's DONT_USE_CELLS, all from the registry; footprints group the plain
inverters and buffers, and give every protected cell one of its own. OpenROAD's resizer then
never offers a delay-line or vernier cell, nor a flared twin, in place of a buffer or an inverter,
nor a buffer in place of them; and instances of them survive OpenROAD's buffer removal."""
from __future__ import annotations

import re
import subprocess

import pytest

from unro import ROOT
from unro.block.platform import HD, SOURCE, dont_touch_tcl, dont_use_cells, dont_use_mk, merged_lef
from unro.source.library import cells
from unro.tech.corners import CORNERS
from unro.tools import openroad
from unro.views.liberty import read_liberty

LIBS = {c: ROOT / "views" / "lib" / f"unro12t_{c}.lib" for c in CORNERS}
DELAY_LINE = ["unro12t_vdly_slow", "unro12t_vdly_fast", "unro12t_dly_x1", "unro12t_dly_x2",
              "unro12t_csdly_x1", "unro12t_dco_x1"]
INV = ["unro12t_inv_x1", "unro12t_inv_x2", "unro12t_inv_x4", "unro12t_inv_x8"]
BUF = ["unro12t_buf_x2", "unro12t_buf_x4"]


def test_registry_protects_the_delay_cells():
    reg = cells()
    protected = {n for n, c in reg.items() if c.dont_use and c.dont_touch}
    assert protected == set(DELAY_LINE) | {n for n, c in reg.items() if c.flared}
    assert not any(reg[n].dont_use or reg[n].dont_touch for n in INV + BUF)
    fp = [reg[n].footprint for n in protected]
    assert None not in fp and len(set(fp)) == len(fp), "a protected cell shares its footprint"
    others = {reg[n].footprint for n in reg if n not in protected}
    assert not set(fp) & others
    assert {reg[n].footprint for n in INV} == {"unro12t_inv"} and {reg[n].footprint for n in BUF} == {"unro12t_buf"}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_liberty_carries_the_registry(corner):
    """cell_footprint, dont_use and dont_touch of every Liberty cell as the registry says."""
    lib = {g.args[0]: g for g in read_liberty(LIBS[corner]).find("cell")}
    assert set(lib) == set(cells())
    for n, c in cells().items():
        g = lib[n]
        assert g.get("cell_footprint") == c.footprint, n
        assert (g.get("dont_use") == "true") == c.dont_use, n
        assert (g.get("dont_touch") == "true") == c.dont_touch, n


def test_platform_dont_use_from_registry(tmp_path):
    """ORFS's DONT_USE_CELLS, as make sees it through the platform's config.mk, is the registry's
    dont_use list; config.mk names no cell itself."""
    config = (SOURCE / "config.mk").read_text()
    assert "include $(PLATFORM_DIR)/dont_use.mk" in config
    assert not re.search(r"^export DONT_USE_CELLS", config, re.M), "a hand-written DONT_USE_CELLS in config.mk"
    assert re.search(r"^export MATCH_CELL_FOOTPRINT = 1$", config, re.M)
    (tmp_path / "config.mk").write_text(config)
    (tmp_path / "dont_use.mk").write_text(dont_use_mk())
    (tmp_path / "print.mk").write_text(f"include {tmp_path}/config.mk\nprint:\n\t@echo $(DONT_USE_CELLS)\n")
    r = subprocess.run(["make", "-s", "-f", str(tmp_path / "print.mk"), f"PLATFORM_DIR={tmp_path}", "print"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    got = r.stdout.split()
    assert got == dont_use_cells() and set(DELAY_LINE) <= set(got) and not set(INV + BUF) & set(got)
    assert {n for n, c in cells().items() if c.flared} <= set(got)


FLAGS = ("", "-match_cell_footprint", "-all", "-all -match_cell_footprint")


def _equiv(text: str) -> dict[tuple[str, str], list[str]]:
    """(cell, flags) -> the cells report_equiv_cells lists for it (a `*` before a name, which -all
    puts on a cell the resizer's own limits leave out, dropped)."""
    out = {}
    for m in re.finditer(r"^UNRO_EQ (\S+) ?([^\n]*)\n(.*?)(?=^UNRO_EQ |^UNRO_OK)", text, re.M | re.S):
        out[(m[1], m[2])] = re.findall(r"^\*?(unro12t_\w+)\s", m[3], re.M)
    return out


@pytest.fixture(scope="module")
def equiv(tmp_path_factory):
    """OpenROAD's report_equiv_cells on our LEF and tt Liberty, for a buffer, an inverter, every
    delay-line cell and a flared twin, with and without -match_cell_footprint (ORFS passes it:
    MATCH_CELL_FOOTPRINT) and -all."""
    work = tmp_path_factory.mktemp("equiv")
    (work / "cells.lef").write_text(merged_lef(ROOT / "views" / "lef"))
    asked = BUF[:1] + INV[:1] + DELAY_LINE + ["unro12t_inv_x1_fl", "unro12t_buf_x2_fl"]
    (work / "t.v").write_text("module t (input a, output [%d:0] y);\n" % (len(asked) - 1) + "".join(
        f"  {n} u{k} (.A(a), .Y(y[{k}]));\n" for k, n in enumerate(asked)) + "endmodule\n")
    tcl = [f"read_lef {HD / 'lef' / 'sky130_fd_sc_hd.tlef'}", f"read_lef {work / 'cells.lef'}",
           f"read_liberty {LIBS['tt_025C_1v80']}", f"read_verilog {work / 't.v'}", "link_design t"]
    for n in asked:
        for flags in FLAGS:
            tcl += [f'puts "UNRO_EQ {n} {flags}"', f"report_equiv_cells {flags} {n}".replace("  ", " ")]
    (work / "equiv.tcl").write_text("\n".join(tcl + ['puts "UNRO_OK"']) + "\n")
    text = openroad.run(work / "equiv.tcl", work, {}, "equiv", n_threads=1)
    res = _equiv(text)
    assert set(res) == {(n, f) for n in asked for f in FLAGS}, text
    return res


@pytest.mark.parametrize("flags", FLAGS)
def test_equiv_cells_of_buffers_and_inverters(equiv, flags):
    """A buffer is offered only buffers, an inverter only inverters: never a vernier or delay
    cell, never a flared twin (OpenROAD's own area and leakage limits may leave out a size)."""
    for cell, family in ((BUF[0], BUF), (INV[0], INV)):
        got = equiv[(cell, flags)]
        assert cell in got and len(got) >= 2 and set(got) <= set(family), (cell, flags, got)


@pytest.mark.parametrize("flags", FLAGS)
def test_equiv_cells_of_delay_cells(equiv, flags):
    """A delay-line cell or a flared twin has no partner: none is swapped for a buffer, an
    inverter, its sibling or its twin."""
    for n in DELAY_LINE + ["unro12t_inv_x1_fl", "unro12t_buf_x2_fl"]:
        assert set(equiv[(n, flags)]) <= {n}, (n, flags, equiv[(n, flags)])


def test_dont_touch_instances_survive_buffer_removal(tmp_path):
    """OpenROAD reads no Liberty dont_touch: remove_buffers (ORFS runs it in floorplan and global
    placement) takes a hand-placed vernier cell or flared buffer out of a line. The platform's
    PRE_FLOORPLAN_TCL (dont_touch.tcl, from the registry) marks their instances, and they stay."""
    assert re.search(r"^export PRE_FLOORPLAN_TCL \?= \$\(PLATFORM_DIR\)/dont_touch.tcl$",
                     (SOURCE / "config.mk").read_text(), re.M)
    (tmp_path / "cells.lef").write_text(merged_lef(ROOT / "views" / "lef"))
    (tmp_path / "dont_touch.tcl").write_text(dont_touch_tcl())
    (tmp_path / "line.v").write_text(
        "module line (input a, output y);\n  wire n1, n2, n3;\n  unro12t_inv_x1 u0 (.A(a), .Y(n1));\n"
        "  unro12t_vdly_slow u1 (.A(n1), .Y(n2));\n  unro12t_buf_x2_fl u2 (.A(n2), .Y(n3));\n"
        "  unro12t_buf_x2 u3 (.A(n3), .Y(y));\nendmodule\n")
    kept = {}
    for hook in (False, True):
        tcl = [f"read_lef {HD / 'lef' / 'sky130_fd_sc_hd.tlef'}", f"read_lef {tmp_path / 'cells.lef'}",
               f"read_liberty {LIBS['tt_025C_1v80']}", f"read_verilog {tmp_path / 'line.v'}", "link_design line"]
        tcl += [f"source {tmp_path / 'dont_touch.tcl'}"] if hook else []
        tcl += ["remove_buffers", 'foreach i [get_cells *] { puts "UNRO_KEPT [get_property $i ref_name]" }',
                'puts "UNRO_OK"']
        (tmp_path / f"rb{int(hook)}.tcl").write_text("\n".join(tcl) + "\n")
        text = openroad.run(tmp_path / f"rb{int(hook)}.tcl", tmp_path, {}, f"rb{int(hook)}", n_threads=1)
        kept[hook] = sorted(re.findall(r"^UNRO_KEPT (\S+)", text, re.M))
    protected = {"unro12t_vdly_slow", "unro12t_buf_x2_fl"}
    assert not protected & set(kept[False]), kept       # what the marks prevent: both taken out
    assert protected <= set(kept[True]), kept
