"""Damaged copies: every class of fault the mission names, planted in copies of built cells, and the
check that must catch it. A damage that no check catches means a check has gone blind.

    python -m unro mutations [--gds DIR] [--lef DIR]     -> reports/mutations.md

Each mutation copies what it damages (GDS, LEF, Liberty, CDL or extracted netlist) into its own
work folder, never touching the built cell, and runs the very check functions the sign-off uses:
Magic full DRC and the kit's KLayout deck between taps, netgen LVS against the CDL, the LEF check,
the Liberty re-simulation, the source-side flare check, the code table check and the balance
check. Every class is applied to at least three cells of different kinds.
"""
from __future__ import annotations

import argparse
import dataclasses
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk

from unro import BUILD, ROOT
from unro.source.library import cells
from unro.tech import layers as Ly

REPORT = ROOT / "reports" / "mutations.md"
LIB_TT = ROOT / "views" / "lib" / "unro12t_tt_025C_1v80.lib"

#: layer -> (GDS layer, rule id in the kit's Magic tech file, the KLayout deck's id of that rule)
SPACING = {"li1": (Ly.LI1, "li.3", "li.3"), "met1": (Ly.MET1, "met1.2", "m1.2"),
           "poly": (Ly.POLY, "poly.2", "poly.2"), "diff": (Ly.DIFF, "diff/tap.3", "difftap.3")}


@dataclass(frozen=True)
class Mutation:
    kind: str                  # the class, as the mission names it
    cell: str
    op: str                    # damage function in OPS
    arg: tuple = ()
    expect: str = "caught"     # "caught": the check must find it; "passes": a copy just inside the
                               # limit, which the check must let through


@dataclass(frozen=True)
class Outcome:
    mutation: Mutation
    change: str                # what was damaged, in words
    check: str                 # the check that must catch it
    findings: tuple[str, ...]  # what the check said; empty = not caught

    @property
    def caught(self) -> bool:
        return bool(self.findings)

    @property
    def ok(self) -> bool:
        """The check said what it must: found a damage past the limit, nothing in one inside it
        (a copy that could not be made is never ok)."""
        if self.check == "-":
            return False
        return self.caught if self.mutation.expect == "caught" else not self.caught


#: class -> (damage function, [(cell without the unro12t_ prefix, arguments), ...])
PLAN = {
    "spacing cut below rule": ("spacing", [("inv_x1", "li1"), ("nand2_x1", "li1"), ("mux2_x1", "met1"),
                                           ("tdcff_x1", "met1"), ("buf_x2", "poly"), ("dly_x1", "poly"),
                                           ("tdcff_x1", "diff"), ("rlat_x1", "diff")]),
    "only contact of a node removed": ("contact", [("inv_x1",), ("nand2_x1",), ("csdly_x1",), ("tdcff_x1",)]),
    "two inputs swapped": ("swap_labels", [("nand2_x1", "A", "B"), ("mux2_x1", "A0", "S"), ("dly_x1", "A", "EN"),
                                           ("tdcff_x1", "CLK", "D"), ("rlat_x1", "D", "R")]),
    "two inputs swapped in the extracted netlist": ("netlist_swap", [("mux2_x1", "A0", "S"), ("dly_x1", "A", "EN"),
                                                                     ("rlat_x1", "D", "R")]),
    "LEF pin moved off its shape": ("lef_pin_moved", [("inv_x1", "A"), ("nand2_x1", "B"), ("tdcff_x1", "D")]),
    "LEF OBS shape dropped": ("lef_obs_dropped", [("mux2_x1", "met1"), ("tdcff_x1", "met1"), ("buf_x2", "li1")]),
    "LEF antenna area halved": ("lef_antenna_halved", [("inv_x1", "A"), ("nand2_x1", "A"), ("rlat_x1", "G")]),
    "LEF pin without a via landing": ("lef_pin_blocked", [("inv_x1", "A"), ("nand2_x1", "B"), ("tdcff_x1", "D"),
                                                          ("mux2_x1", "Y")]),
    "Liberty delay halved": ("liberty_halved", [("inv_x1",), ("nand2_x1",), ("mux2_x1",), ("dly_x1",)]),
    "flare drawn on a drain": ("drain_flare", [("inv_x1_fl",), ("nand2_x1_fl",), ("tdcff_x1_fl",)]),
    "code enables swapped": ("code_swap", [("dco_x1", "CE", "FE"), ("dco_x1_fl", "CE", "FE"), ("csdly_x1", "S0", "S2")]),
    "pfet narrowed by one finger": ("pfet_narrowed", [("inv_x4", "XMP3"), ("dco_x1", "XMP4"), ("dly_x2", "XMP2")]),
    # LVS: a device's W or L half a tolerance past netgen's (the kit's setup: 1 %), caught; half a
    # tolerance inside it, passes; two ports exchanged in the CDL's .SUBCKT line, caught
    "device W or L just past the LVS tolerance": ("cdl_property", [("inv_x1", "w", "past"), ("nand2_x1", "l", "past"),
                                                                   ("mux2_x1", "w", "past"), ("mux2_x1", "l", "past")]),
    "device W or L just inside the LVS tolerance (passes)": ("cdl_property",
                                                             [("inv_x1", "w", "inside"), ("nand2_x1", "l", "inside"),
                                                              ("mux2_x1", "w", "inside"), ("mux2_x1", "l", "inside")],
                                                             "passes"),
    "two ports swapped in the .SUBCKT line": ("cdl_ports_swapped", [("inv_x1", "A", "Y"), ("nand2_x1", "A", "B"),
                                                                    ("mux2_x1", "A0", "A1"), ("rlat_x1", "D", "G")]),
    # at the limits: one grid step (or 1 %) past each, which must be caught, and just inside, which
    # must pass; each layer, each side
    "spacing one grid step below rule": ("spacing", [("inv_x1", "li1", "step"), ("mux2_x1", "met1", "step"),
                                                     ("dly_x1", "poly", "step"), ("tdcff_x1", "diff", "step")]),
    "spacing at its rule (passes)": ("spacing", [("inv_x1", "li1", "at"), ("mux2_x1", "met1", "at"),
                                                 ("dly_x1", "poly", "at"), ("tdcff_x1", "diff", "at")], "passes"),
    "LEF pin moved one grid step": ("lef_pin_moved", [("inv_x1", "A", "0.005"), ("nand2_x1", "B", "0.005"),
                                                      ("tdcff_x1", "D", "0.005")]),
    "Liberty delay 1 % past the 10 % bound": ("liberty_scaled", [("inv_x1", "1.11"), ("nand2_x1", "0.89"),
                                                                  ("mux2_x1", "1.11"), ("dly_x1", "0.89")]),
    "Liberty delay 1 % inside the 10 % bound (passes)": ("liberty_scaled", [("inv_x1", "1.09"), ("nand2_x1", "0.91"),
                                                                             ("mux2_x1", "0.91"), ("dly_x1", "1.09")],
                                                         "passes"),
}


def plan() -> list[Mutation]:
    """The damaged copies: each class on at least three cells of different kinds."""
    return [Mutation(kind, f"unro12t_{cell}", op, tuple(args), *rest) for kind, (op, rows, *rest) in PLAN.items()
            for cell, *args in rows]


# --- helpers ------------------------------------------------------------------------------------
def _gds_copy(gds_dir: Path, name: str, work: Path) -> tuple[Path, gdstk.Library, gdstk.Cell]:
    """The built cell and the tap cell copied to work/gds; the cell read for editing."""
    out = work / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for n in (name, "unro12t_tap"):
        (out / f"{n}.gds").write_bytes((gds_dir / f"{n}.gds").read_bytes())
    lib = gdstk.read_gds(out / f"{name}.gds")
    return out, lib, next(c for c in lib.cells if c.name == name)


def _box(p) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def _on(cell: gdstk.Cell, l: Ly.L) -> list:
    return sorted((p for p in cell.polygons if (p.layer, p.datatype) == l), key=lambda p: (_box(p)[1], _box(p)[0]))


def _hits(rect, polys) -> bool:
    return bool(polys) and bool(gdstk.boolean(rect, polys, "and"))


def _gap_pieces(p, q, rule: float, gap: float, upward: bool = True):
    """Rectangles that grow box p toward box q (to its right or above it) until `gap` is left
    between them, where they face each other: windows `rule` long sliding along the facing span
    in 0.05 um steps, so one can be found clear of the other shapes."""
    px0, py0, px1, py1 = p
    qx0, qy0, qx1, qy1 = q
    y0, y1 = max(py0, qy0), min(py1, qy1)
    if qx0 - px1 > rule and y1 - y0 >= rule:
        for k in range(int((y1 - y0 - rule) / 0.05) + 1):
            ya = round(y0 + 0.05 * k, 3)
            yield (px1, ya), (round(qx0 - gap, 3), round(ya + rule, 3))
    x0, x1 = max(px0, qx0), min(px1, qx1)
    if upward and qy0 - py1 > rule and x1 - x0 >= rule:
        for k in range(int((x1 - x0 - rule) / 0.05) + 1):
            xa = round(x0 + 0.05 * k, 3)
            yield (xa, py1), (round(xa + rule, 3), round(qy0 - gap, 3))


def swap_nets(spice: Path, cell: str, a: str, b: str, out: Path) -> Path:
    """A copy of an extracted netlist whose body has nets a and b exchanged, its port line kept: the
    cell as if its two pins were wired the other way inside."""
    lines = spice.read_text().splitlines()
    start = next(i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", ln, re.I))
    swap = {a: b, b: a}
    for i in range(start + 1, len(lines)):
        if lines[i].lower().startswith(".ends"):
            break
        lines[i] = " ".join(swap.get(t, t) for t in lines[i].split())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# --- damage and check, one function per class ---------------------------------------------------
def spacing(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Grow a shape of the layer toward a neighbour of another shape group on the same layer,
    leaving half the rule's spacing. The new piece comes within the rule of nothing else of that
    layer, crosses no poly/diff (it would make a device), and diff grows only sideways (up or down
    it would cross the well edge, where other rules apply). Rails are left alone."""
    from unro.signoff.arrays import between_taps
    from unro.tech.rules import load_rules
    from unro.tools import klayout_drc, magic
    from unro.tech.row import GRID
    layer, rid, kid = SPACING[m.arg[0]]
    rule = load_rules()[rid]
    how = m.arg[1] if len(m.arg) > 1 else "half"
    gap = {"half": round(rule / 2, 3), "step": round(rule - GRID, 3), "at": rule}[how]
    gds_dir, lib, cell = _gds_copy(ctx["gds"], m.cell, work)
    shapes = _on(cell, layer)
    (cx0, _), (cx1, _) = cell.bounding_box()
    groups = [g for g in gdstk.boolean(shapes, [], "or")]
    group = {id(s): next(i for i, g in enumerate(groups) if _hits(s, [g])) for s in shapes}
    rails = {i for i, g in enumerate(groups) if _box(g)[2] - _box(g)[0] >= cx1 - cx0 - 0.01}
    avoid = {Ly.POLY: _on(cell, Ly.DIFF), Ly.DIFF: _on(cell, Ly.POLY)}.get(layer, [])
    candidates = ((p, q, piece) for p in shapes for q in shapes
                  if group[id(p)] != group[id(q)] and not {group[id(p)], group[id(q)]} & rails
                  for piece in _gap_pieces(_box(p), _box(q), rule, gap, upward=layer != Ly.DIFF))
    # just inside the rule ("at"): the copy must be clean, so the piece also keeps the rule to the
    # rest of its neighbour's group, and poly and diff keep poly.4 from each other
    keep = load_rules()["poly.4"] if how == "at" and avoid else 0.0
    for p, q, piece in candidates:
        (x0, y0), (x1, y1) = piece
        rect = gdstk.rectangle(*piece, layer=layer.layer, datatype=layer.datatype)
        halo = gdstk.offset(gdstk.rectangle((x0 + 0.001, y0 + 0.001), (x1 - 0.001, y1 - 0.001)), rule - 0.002)
        others = [g for i, g in enumerate(groups) if i not in (group[id(p)], group[id(q)]) or
                  (how == "at" and i == group[id(q)])]
        near = gdstk.offset(rect, keep - 0.001) if keep else [rect]
        if _hits(halo, others) or _hits(near, avoid):
            continue
        cell.add(rect)
        lib.write_gds(gds_dir / f"{m.cell}.gds")
        gds, top = between_taps(m.cell, gds_dir, work / "ctx")
        mg = magic.drc(gds, top, work / "magic")
        kl = klayout_drc.run(gds, top, work / "klayout")
        change = (f"{m.arg[0]} grown over x {x0:.3f}..{x1:.3f}, y {y0:.3f}..{y1:.3f}: {gap:.3f} um from "
                  f"its neighbour ({rid} is {rule:.3f})")
        if how == "at":           # just inside the rule: both decks must find nothing at all
            return change, "Magic drc(full) and KLayout deck, between taps", \
                [f"Magic {k}" for k in sorted(mg)] + [f"KLayout {k}" for k in sorted(kl)]
        found = [f"Magic {k}" for k in sorted(mg) if rid in k] + [f"KLayout {k}" for k in sorted(kl) if k == kid]
        both = any(f.startswith("Magic") for f in found) and any(f.startswith("KLayout") for f in found)
        return change, "Magic drc(full) and KLayout deck, between taps", found if both else []
    raise ValueError(f"{m.cell}: no pair of {m.arg[0]} shapes to bring to {gap:.3f} um ({rid} is {rule:.3f})")


def contact(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Remove the licon1 of a poly gate node that has exactly one: its gates float."""
    from unro.signoff.checks import lvs
    gds_dir, lib, cell = _gds_copy(ctx["gds"], m.cell, work)
    polys = gdstk.boolean(_on(cell, Ly.POLY), [], "or")
    licons = _on(cell, Ly.LICON1)
    for node in sorted(polys, key=lambda p: (_box(p)[0], _box(p)[1])):
        on = [c for c in licons if _hits(c, [node])]
        if len(on) == 1:
            cell.remove(on[0])
            lib.write_gds(gds_dir / f"{m.cell}.gds")
            r, _ = lvs(cells()[m.cell], gds_dir / f"{m.cell}.gds", work / "lvs")
            x0, y0, x1, y1 = _box(on[0])
            return (f"the one poly contact of the gate node at x {x0:.3f}, y {y0:.3f} removed",
                    "netgen LVS against the CDL", [] if r.match else [f"netgen: {r.final_line}"])
    raise ValueError(f"{m.cell}: no poly node with a single contact")


def swap_labels(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Exchange the text of two input pins' labels: the layout now has the inputs the other way."""
    from unro.signoff.checks import lvs
    a, b = m.arg
    gds_dir, lib, cell = _gds_copy(ctx["gds"], m.cell, work)
    swapped = 0
    for lab in cell.labels:
        if lab.text in (a, b):
            lab.text = b if lab.text == a else a
            swapped += 1
    if swapped < 2:
        raise ValueError(f"{m.cell}: labels {a} and {b} not both found")
    lib.write_gds(gds_dir / f"{m.cell}.gds")
    r, _ = lvs(cells()[m.cell], gds_dir / f"{m.cell}.gds", work / "lvs")
    return (f"pin labels {a} and {b} exchanged in the GDS", "netgen LVS against the CDL",
            [] if r.match else [f"netgen: {r.final_line}"])


def netlist_swap(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Exchange two inputs inside the cell's extracted netlist: the function check at tt must see
    the extracted cell disagree with its Verilog model."""
    from unro.views import funccheck
    from unro.tools import magic
    a, b = m.arg
    spice = magic.extract_pex(ctx["gds"] / f"{m.cell}.gds", m.cell, work / "ext")
    bad = swap_nets(spice, m.cell, a, b, work / "swapped" / f"{m.cell}.spice")
    res = funccheck.run(workdir=work, names=[m.cell], corners=("tt_025C_1v80",), netlists={m.cell: bad})
    found = [str(x) for x in res["tt_025C_1v80"].mismatches().get(m.cell, [])]
    return (f"nets {a} and {b} exchanged inside the extracted netlist", "extracted netlist against the Verilog, tt",
            found)


def _lef_check(m: Mutation, ctx: dict, work: Path, edit) -> list[str]:
    from unro.signoff.lefcheck import check
    src = (ctx["lef"] / f"{m.cell}.lef").read_text()
    bad = work / f"{m.cell}.lef"
    work.mkdir(parents=True, exist_ok=True)
    new = edit(src)
    if new == src:
        raise ValueError(f"{m.cell}: the LEF edit changed nothing")
    bad.write_text(new)
    return [f.removeprefix(f"{bad}: ") for f in check(bad, ctx["gds"] / f"{m.cell}.gds", m.cell)]


def lef_pin_moved(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Move every PORT rectangle of the pin right: one li1 track (0.46 um), or ``m.arg[1]`` um (one
    manufacturing grid step, the least a LEF can be off)."""
    pin = m.arg[0]
    dx = float(m.arg[1]) if len(m.arg) > 1 else 0.46

    def edit(src):
        body = re.search(rf"PIN {pin}\n.*?END {pin}\n", src, re.S).group(0)
        moved = re.sub(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;",
                       lambda r: f"RECT {float(r.group(1)) + dx:.3f} {r.group(2)} {float(r.group(3)) + dx:.3f} {r.group(4)} ;",
                       body)
        return src.replace(body, moved)
    found = _lef_check(m, ctx, work, edit)
    what = "one li1 track (0.46 um)" if len(m.arg) < 2 else f"{dx:g} um"
    return (f"every PORT rectangle of pin {pin} moved {what} right", "LEF against layout",
            [f for f in found if f"pin {pin}" in f])


def lef_obs_dropped(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    layer = m.arg[0]
    dropped = []

    def edit(src):
        obs = re.search(r"^  OBS\n.*?^  END\n", src, re.M | re.S).group(0)
        rect = re.search(rf"^    LAYER {layer} ;\n(      RECT [^\n]*\n)", obs, re.M)
        if not rect:
            raise ValueError(f"{m.cell}: no {layer} rectangle in OBS")
        dropped.append(rect.group(1).strip())
        return src.replace(obs, obs.replace(rect.group(1), "", 1))
    found = _lef_check(m, ctx, work, edit)
    return (f"the first {layer} OBS rectangle ({dropped[0].removeprefix('RECT ').rstrip(' ;')}) dropped",
            "LEF against layout", [f for f in found if f"OBS {layer}" in f])


def lef_antenna_halved(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    pin = m.arg[0]

    def edit(src):
        a = re.search(rf"(PIN {pin}\n.*?ANTENNAGATEAREA )([\d.]+)", src, re.S)
        return src[:a.start(2)] + f"{float(a.group(2)) / 2:.4f}" + src[a.end(2):]
    found = _lef_check(m, ctx, work, edit)
    return (f"ANTENNAGATEAREA of pin {pin} halved", "LEF against layout",
            [f for f in found if f"pin {pin} ANTENNAGATEAREA" in f])


def lef_pin_blocked(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Another net's met1 over the pin: an OBS rectangle on the bounding box of the pin's li1, as a
    route of another net drawn across an input pad would be."""
    from unro.signoff.pinaccess import check
    pin = m.arg[0]
    src = (ctx["lef"] / f"{m.cell}.lef").read_text()
    body = re.search(rf"PIN {pin}\n.*?END {pin}\n", src, re.S).group(0)
    li = re.search(r"LAYER li1 ;\n(.*?)(?:LAYER|END)", body, re.S).group(1)
    rs = [[float(v) for v in r] for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", li)]
    b = (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))
    rect = f"      RECT {b[0]:.3f} {b[1]:.3f} {b[2]:.3f} {b[3]:.3f} ;\n"
    if re.search(r"^  OBS\n", src, re.M):
        new = re.sub(r"^  OBS\n", "  OBS\n    LAYER met1 ;\n" + rect, src, count=1, flags=re.M)
    else:
        new = src.replace(f"END {m.cell}\n", "  OBS\n    LAYER met1 ;\n" + rect + f"  END\nEND {m.cell}\n")
    bad = work / f"{m.cell}.lef"
    work.mkdir(parents=True, exist_ok=True)
    bad.write_text(new)
    found = [f.removeprefix(f"{bad}: ") for f in check(bad, m.cell)]
    return (f"a met1 OBS rectangle over pin {pin}'s li1 ({rect.strip().removeprefix('RECT ').rstrip(' ;')})",
            "pin access", [f for f in found if f"pin {pin}:" in f])


def _scaled_lib(ctx: dict, cell: str, f: float, bad: Path) -> Path:
    """A copy of the tt Liberty with ``cell``'s first cell_rise table times ``f``."""
    text = ctx["lib"].read_text()
    start = text.index(f"cell ({cell})")
    a = text.index("values (", text.index("cell_rise (", start))
    b = text.index(");", a)
    scaled = re.sub(r"\d+\.\d+(e-?\d+)?", lambda v: f"{float(v.group(0)) * f:.9g}", text[a:b])
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text[:a] + scaled + text[b:])
    return bad


def liberty_halved(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Halve the cell's first cell_rise table in a copy of the tt Liberty; re-simulate the cell at
    an off-grid point: the table must disagree by more than 10 %."""
    from unro.views import resim
    from unro.views.liberty import read_liberty
    bad = _scaled_lib(ctx, m.cell, 0.5, work / "halved.lib")
    arc_list, pts = resim.resimulate([m.cell], ctx["gds"], work)
    _, found = resim.mismatches(read_liberty(bad), arc_list, pts)
    return ("the first cell_rise table halved in a copy of the tt Liberty",
            "one arc re-simulated within 10 % of its table", [f for f in found if f.startswith(f"{m.cell} cell_rise")])


def liberty_scaled(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Scale the cell's first cell_rise table in a copy of the tt Liberty so that, at the
    re-simulation's off-grid point, it reads ``m.arg[0]`` times what the cell does now (1.11: 1 %
    past the 10 % bound, above; 0.89 below; 1.09 and 0.91 just inside it)."""
    from unro.views import resim
    from unro.views.liberty import read_liberty
    want = float(m.arg[0])
    arc_list, pts = resim.resimulate([m.cell], ctx["gds"], work)
    tab, sim = next((tab, sim) for c, k, tab, sim in resim.compared(read_liberty(ctx["lib"]), arc_list, pts)
                    if c == m.cell and k == "cell_rise")
    bad = _scaled_lib(ctx, m.cell, want * sim / tab, work / "scaled.lib")
    _, found = resim.mismatches(read_liberty(bad), arc_list, pts)
    return (f"the first cell_rise table scaled to {want:g} x the re-simulated delay at its point",
            "one arc re-simulated within 10 % of its table", [x for x in found if x.startswith(f"{m.cell} cell_rise")])


def _lvs_of_cdl(m: Mutation, ctx: dict, work: Path, text: str) -> list[str]:
    """LVS of the built cell against a copy of its CDL holding ``text``."""
    from unro.signoff.checks import lvs
    c = cells()[m.cell]
    (work / "cdl").mkdir(parents=True, exist_ok=True)
    (work / "cdl" / c.cdl.name).write_text(text)
    r, _ = lvs(dataclasses.replace(c, cdl_dir=work / "cdl"), ctx["gds"] / f"{m.cell}.gds", work / "lvs")
    return [] if r.match else [f"netgen: {r.final_line}"]


def cdl_property(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """The CDL's first pfet with its W or L (``m.arg[0]``) 1.5 (past) or 0.5 (inside) times
    netgen's tolerance off, the tolerance read from the kit's setup file."""
    from unro.tools import netgen
    prop, side = m.arg
    src = cells()[m.cell].cdl.read_text()
    dev = re.search(rf"^(X\S+ .* (sky130_fd_pr__pfet_01v8) .*\b{prop}=)([\d.]+)", src, re.M | re.I)
    if not dev:
        raise ValueError(f"{m.cell}: no pfet with {prop}= in its CDL")
    tol = netgen.tolerance(dev[2])[prop]
    f = 1 + tol * (1.5 if side == "past" else 0.5)
    new = float(dev[3]) * f
    text = src[:dev.start(3)] + f"{new:.6g}" + src[dev.end(3):]
    name = dev[1].split()[0]
    found = _lvs_of_cdl(m, ctx, work, text)
    return (f"{name}'s {prop.upper()} {dev[3]} -> {new:.6g} um in a copy of the CDL ({f:.3f} x; netgen's tolerance "
            f"{tol:g})", "netgen LVS against the CDL", found)


def cdl_ports_swapped(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Two ports exchanged in the CDL's .SUBCKT line, the body unchanged: every positional instance
    of the cell would connect them the other way."""
    a, b = m.arg
    src = cells()[m.cell].cdl.read_text()
    line = re.search(r"^\.SUBCKT .*$", src, re.M | re.I)
    toks = line[0].split()
    if a not in toks or b not in toks:
        raise ValueError(f"{m.cell}: ports {a} and {b} not both on the .SUBCKT line")
    swapped = " ".join(b if t == a else a if t == b else t for t in toks)
    found = _lvs_of_cdl(m, ctx, work, src[:line.start()] + swapped + src[line.end():])
    return (f"ports {a} and {b} exchanged in the CDL's .SUBCKT line", "netgen LVS against the CDL, port order", found)


def drain_flare(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Widen the first n diffusion island that is not a rail-tied source (a drain or an inner node of
    a stack) beyond its gates' width, at its lower end, as a flare would widen a source."""
    import klayout.db as kdb
    from unro.layout.connect import is_source, islands_and_gates
    from unro.signoff.sourcecheck import check
    gds_dir, lib, cell = _gds_copy(ctx["gds"], m.cell, work)
    layout = kdb.Layout()
    layout.read(str(gds_dir / f"{m.cell}.gds"))
    islands, gates = islands_and_gates(layout, layout.cell(m.cell))
    d = layout.dbu
    for isl in sorted(islands, key=lambda i: (i.poly.bbox().left, i.poly.bbox().bottom)):
        spans = [g.box for g in gates if g.left is isl or g.right is isl]
        if isl.kind != "n" or is_source(isl) or not spans:
            continue
        b = isl.poly.bbox()
        lo = min(s.bottom for s in spans) * d
        cell.add(gdstk.rectangle((b.left * d, lo - 0.1), (b.right * d, lo), layer=Ly.DIFF.layer, datatype=Ly.DIFF.datatype))
        lib.write_gds(gds_dir / f"{m.cell}.gds")
        found = check(gds_dir / f"{m.cell}.gds", m.cell)
        return (f"n island at x {b.left * d:.3f}..{b.right * d:.3f} (tied to {isl.rail or 'no rail'}) widened 0.1 um "
                "below its gates", "source-side flare check", found)
    raise ValueError(f"{m.cell}: no n drain island")


def code_swap(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Exchange two code pins inside the extracted netlist; the code table at tt must fail."""
    from unro.char import codes
    from unro.tools import magic
    a, b = m.arg
    base = cells()[m.cell].schematic
    good = {c: magic.extract_pex(ctx["gds"] / f"{c}.gds", c, work / "ext" / c) for c in (codes.CSDLY, codes.DCO)
            if c != base}
    spice = magic.extract_pex(ctx["gds"] / f"{m.cell}.gds", m.cell, work / "ext" / m.cell)
    good[base] = swap_nets(spice, m.cell, a, b, work / "swapped" / f"{m.cell}.spice")
    names = {base: m.cell}
    res = {"tt_025C_1v80": codes.measure("tt_025C_1v80", good, names, work / "codes")}
    found = [f for f in codes.check(res) if ("csdly" in f) == (base == codes.CSDLY)]
    return (f"pins {a} and {b} exchanged inside the extracted netlist", "code table (monotonic, stated steps), tt", found)


def pfet_narrowed(m: Mutation, ctx: dict, work: Path) -> tuple[str, str, list[str]]:
    """Drop one pfet finger from a copy of the schematic and lay the cell out again: LVS still
    matches (the copy), but the balance check must fail."""
    from unro.signoff import balance
    from unro.source.logic import arcs
    from unro.layout.cell import make_layout, write_gds
    dev = m.arg[0]
    c = cells()[m.cell]
    src = c.cdl.read_text()
    lines = [ln for ln in src.splitlines() if not ln.startswith(dev + " ")]
    if len(lines) == len(src.splitlines()):
        raise ValueError(f"{c.cdl}: no device {dev}")
    (work / "cdl").mkdir(parents=True, exist_ok=True)
    (work / "cdl" / c.cdl.name).write_text("\n".join(lines) + "\n")
    bad = dataclasses.replace(c, cdl_dir=work / "cdl")
    gds = write_gds(make_layout(bad), work / "gds" / f"{m.cell}.gds")
    arc = next(a for a in arcs(c) if a.pin == c.inputs[0])
    r = balance.measure(gds, m.cell, c.inputs[0], c.outputs[0], work / "balance", side=dict(arc.side))
    lo, hi = balance.BALANCE
    found = [f"tpLH/tpHL {x:.2f} at {l * 1e15:.0f} fF" for x, l in zip(r.ratios, r.loads) if not lo <= x <= hi]
    return (f"pfet finger {dev} dropped from the schematic, cell laid out again", "rise/fall balance, tt", found)


OPS = {f.__name__: f for f in (spacing, contact, swap_labels, netlist_swap, lef_pin_moved, lef_obs_dropped, lef_antenna_halved,
                               lef_pin_blocked,
                               liberty_halved, liberty_scaled, drain_flare, code_swap, pfet_narrowed, cdl_property,
                               cdl_ports_swapped)}


def run_one(args: tuple[Mutation, dict, Path]) -> Outcome:
    """One damaged copy and its check; a damage that cannot be applied is reported, not caught."""
    m, ctx, work = args
    try:
        change, check, found = OPS[m.op](m, ctx, work / "_".join((m.op, m.cell) + m.arg))
    except Exception as e:          # noqa: BLE001 - shown in the report as not caught, with the reason
        return Outcome(m, f"could not be applied: {type(e).__name__}: {e}", "-", ())
    return Outcome(m, change, check, tuple(found))


def run(gds_dir: Path = BUILD / "gds", lef_dir: Path = ROOT / "views" / "lef", lib: Path = LIB_TT,
        work: Path = BUILD / "mutations", jobs: int = 8, echo=lambda s: None) -> list[Outcome]:
    ctx = {"gds": Path(gds_dir).resolve(), "lef": Path(lef_dir).resolve(), "lib": Path(lib).resolve()}
    out = []
    with ProcessPoolExecutor(jobs) as ex:
        for o in ex.map(run_one, [(m, ctx, Path(work).resolve()) for m in plan()]):
            echo(f"{'ok' if o.ok else 'WRONG'} {o.mutation.kind}: {o.mutation.cell}")
            out.append(o)
    return out


def report(outcomes: list[Outcome]) -> str:
    rows = ["# Damaged copies (`python -m unro mutations`, `tests/test_damage.py`)", "",
            "Each row damages a copy of a built cell (or of its LEF, Liberty, schematic or extracted netlist) and "
            "runs the check the sign-off uses; a copy that is not caught fails CI. Models: SKY130 continuous set "
            "`libs.tech/combined/sky130.lib.spice` (our sign-off set) where a check simulates.", "",
            "| class | cell | what was changed | caught by | what it said |", "|---|---|---|---|---|"]
    for o in outcomes:
        said = "; ".join(o.findings[:2]) + (f" (+{len(o.findings) - 2} more)" if len(o.findings) > 2 else "")
        if o.mutation.expect == "passes":
            said = "passed, as it must" if o.ok else f"**FOUND** {said.replace('|', '/')}"
        else:
            said = said.replace("|", "/") if o.ok else "**NOT CAUGHT**"
        rows.append(f"| {o.mutation.kind} | {o.mutation.cell.removeprefix('unro12t_')} | {o.change} | {o.check} | "
                    f"{said} |")
    kinds = {o.mutation.kind for o in outcomes}
    must = [o for o in outcomes if o.mutation.expect == "caught"]
    rows += ["", f"{len(outcomes)} copies in {len(kinds)} classes: {len(must)} damaged past a limit, "
             f"{sum(o.ok for o in must)} caught; {len(outcomes) - len(must)} just inside one, "
             f"{sum(o.ok for o in outcomes if o not in must)} passed."]
    return "\n".join(rows) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m unro mutations", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", type=Path, default=BUILD / "gds")
    ap.add_argument("--lef", type=Path, default=ROOT / "views" / "lef")
    a = ap.parse_args(argv)
    out = run(a.gds, a.lef, echo=print)
    REPORT.write_text(report(out))
    missed = [o for o in out if not o.ok]
    for o in missed:
        print(f"{'NOT CAUGHT' if o.mutation.expect == 'caught' else 'NOT PASSED'}: {o.mutation.kind} on "
              f"{o.mutation.cell}: {o.change}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
