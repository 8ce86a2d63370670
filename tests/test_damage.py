"""Damaged copies of good cells must be caught: the checks would go red if they stopped seeing.

Each test damages a copy of a freshly built cell (never the original) and runs the same check
functions the sign-off uses.
"""
from __future__ import annotations

import dataclasses

import gdstk

from unro import layers as Ly
from unro.checks import check_cell, drc
from unro.library import cells
from unro.row import rules


def _copy(test_build, name, tmp_path):
    """A copy of the built cell and of the tap cell in tmp_path/gds; returns (gds dir, cell)."""
    out = tmp_path / "gds"
    out.mkdir()
    for n in (name, "unro12t_tap"):
        (out / f"{n}.gds").write_bytes((test_build / "gds" / f"{n}.gds").read_bytes())
    lib = gdstk.read_gds(out / f"{name}.gds")
    return out, lib, next(c for c in lib.cells if c.name == name)


def test_spacing_cut_below_rule_is_caught(built, test_build, tmp_path):
    """Widen the input pad's li1 until it sits 0.10 um from the output's li1 (li.3 is 0.17)."""
    name = "unro12t_inv_x1"
    gds_dir, lib, cell = _copy(test_build, name, tmp_path)
    y_li = [p for p in cell.polygons if (p.layer, p.datatype) == Ly.LI1]
    a_pin = next(p for p in cell.polygons if (p.layer, p.datatype) == Ly.LI1_PIN)
    (ax0, ay0), (ax1, ay1) = a_pin.bounding_box()
    # the nearest li1 to the right of the input pad that does not overlap it
    right = min((p.bounding_box()[0][0] for p in y_li if p.bounding_box()[0][0] > ax1 + 0.2
                 and p.bounding_box()[0][1] < ay1 and p.bounding_box()[1][1] > ay0))
    cut = right - 0.10
    assert cut - ax1 > 0
    cell.add(gdstk.rectangle((ax0, ay0), (cut, ay1), layer=Ly.LI1.layer, datatype=Ly.LI1.datatype))
    lib.write_gds(gds_dir / f"{name}.gds")
    mg, kl = drc(cells()[name], gds_dir, tmp_path / "work")
    assert any("li.3" in k for k in mg["taps"]), mg
    assert "li.3" in kl["taps"], kl
    assert 0.10 < rules().li_sp


def test_only_contact_of_a_node_removed_fails_lvs(built, test_build, tmp_path):
    """Remove the one poly contact of inv_x1: the input no longer reaches the gates."""
    name = "unro12t_inv_x1"
    gds_dir, lib, cell = _copy(test_build, name, tmp_path)
    polys = [p for p in cell.polygons if (p.layer, p.datatype) == Ly.POLY]
    licons = [p for p in cell.polygons if (p.layer, p.datatype) == Ly.LICON1]

    def inside(a, b):
        (ax0, ay0), (ax1, ay1) = a.bounding_box()
        (bx0, by0), (bx1, by1) = b.bounding_box()
        return bx0 <= ax0 and by0 <= ay0 and ax1 <= bx1 and ay1 <= by1

    poly_contacts = [c for c in licons if any(inside(c, p) for p in polys)]
    assert len(poly_contacts) == 1
    cell.remove(poly_contacts[0])
    lib.write_gds(gds_dir / f"{name}.gds")
    res = check_cell(cells()[name], gds_dir, tmp_path / "checks")
    assert res.lvs_match is False, res.lvs


def test_swapped_inputs_of_asymmetric_cell_fail_lvs(built, test_build, tmp_path):
    """tiehi's schematic with its two devices' gate and drain nets exchanged is another circuit."""
    name = "unro12t_tiehi"
    cdl_dir = tmp_path / "cdl"
    cdl_dir.mkdir()
    src = cells()[name].cdl.read_text()
    swapped = src.replace("XMN0 lo lo VGND", "XMN0 lo HI VGND").replace("XMP0 HI lo VPWR", "XMP0 HI HI VPWR")
    assert swapped != src
    (cdl_dir / f"{name}.cdl").write_text(swapped)
    bad = dataclasses.replace(cells()[name], cdl_dir=cdl_dir)
    res = check_cell(bad, test_build / "gds", tmp_path / "checks")
    assert res.lvs_match is False, res.lvs


def test_lone_cell_fails_tap_rules(built, test_build, tmp_path):
    """Proof that DRC runs in full style: without taps the kit's latch-up rules fire."""
    from unro.tools import magic
    name = "unro12t_inv_x1"
    res = magic.drc(test_build / "gds" / f"{name}.gds", name, tmp_path / "lone")
    ids = " ".join(res)
    assert "nwell.4" in ids and "LU.2" in ids and "LU.3" in ids, res


def test_lef_pin_moved_off_its_shape_is_caught(built, test_build, tmp_path):
    """A copy of inv_x1's LEF with pin A's PORT moved one li1 track (0.46 um) to the right reads as
    a valid LEF; the LEF-against-layout check must name the cell and the pin."""
    import re
    from unro.lefcheck import check
    name = "unro12t_inv_x1"
    src = (test_build / "lef" / f"{name}.lef").read_text()
    assert check(test_build / "lef" / f"{name}.lef", test_build / "gds" / f"{name}.gds", name) == []
    pin = re.search(r"PIN A\n.*?END A\n", src, re.S).group(0)
    moved = re.sub(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;",
                   lambda m: f"RECT {float(m.group(1)) + 0.46:.3f} {m.group(2)} {float(m.group(3)) + 0.46:.3f} {m.group(4)} ;",
                   pin)
    assert moved != pin
    bad = tmp_path / f"{name}.lef"
    bad.write_text(src.replace(pin, moved))
    errors = check(bad, test_build / "gds" / f"{name}.gds", name)
    assert errors and all(f"cell {name} pin A" in e for e in errors), errors


def test_lef_obs_shape_dropped_is_caught(built, test_build, tmp_path):
    """A copy of mux2_x1's LEF with one met1 OBS rectangle removed still reads as valid LEF, but
    the router would draw met1 over that shape: the LEF check must name the cell, OBS and met1."""
    import re
    from unro.lefcheck import check
    name = "unro12t_mux2_x1"
    lef, gds = test_build / "lef" / f"{name}.lef", test_build / "gds" / f"{name}.gds"
    src = lef.read_text()
    assert check(lef, gds, name) == []
    obs = re.search(r"^  OBS\n.*?^  END\n", src, re.M | re.S).group(0)
    met1 = re.search(r"^    LAYER met1 ;\n(      RECT [^\n]*\n)", obs, re.M)
    assert met1, "mux2_x1 has met1 in OBS"
    bad = tmp_path / f"{name}.lef"
    bad.write_text(src.replace(obs, obs.replace(met1.group(1), "", 1)))
    errors = check(bad, gds, name)
    assert errors and all(f"cell {name} OBS met1" in e for e in errors), errors


def test_lef_antenna_area_halved_is_caught(built, test_build, tmp_path):
    """ANTENNAGATEAREA is measured on the layout; a LEF stating half of it must be caught."""
    import re
    from unro.lefcheck import check
    name = "unro12t_nand2_x1"
    lef, gds = test_build / "lef" / f"{name}.lef", test_build / "gds" / f"{name}.gds"
    src = lef.read_text()
    m = re.search(r"(PIN A\n.*?ANTENNAGATEAREA )([\d.]+)", src, re.S)
    bad = tmp_path / f"{name}.lef"
    bad.write_text(src[:m.start(2)] + f"{float(m.group(2)) / 2:.4f}" + src[m.end(2):])
    errors = check(bad, gds, name)
    assert errors and all(f"cell {name} pin A ANTENNAGATEAREA" in e for e in errors), errors


def test_every_lef_states_antenna_areas(built, test_build):
    """Every signal input carries ANTENNAGATEAREA (the diode's DIODE: ANTENNADIFFAREA), every output
    ANTENNADIFFAREA, and the diode is the LEF's antenna cell."""
    from unro.lefcheck import antenna
    for name, c in cells().items():
        a = antenna(test_build / "lef" / f"{name}.lef", name)
        for p in c.inputs:
            key = "ANTENNADIFFAREA" if c.kind == "diode" else "ANTENNAGATEAREA"
            assert a[p].get(key, 0) > 0, (name, p, a[p])
        for p in c.outputs:
            assert a[p].get("ANTENNADIFFAREA", 0) > 0, (name, p, a[p])
        if c.kind == "diode":
            assert "CLASS CORE ANTENNACELL ;" in (test_build / "lef" / f"{name}.lef").read_text()
