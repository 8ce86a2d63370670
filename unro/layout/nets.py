"""Shape connectivity of one cell: which li1, mcon and met1 polygons (and which poly and diffusion
under them) carry which net, read from the drawn shapes and their pin labels alone.

The LEF writer uses it to put every routing-layer shape into the PORT of the pin whose net it
carries, or into OBS; the LEF check uses it on the finished GDS to prove the LEF tells the router
the whole truth. Same code on both sides, so they cannot disagree about what a net is.

Conductors and the contacts between them (integer database units, 1 nm):
  source/drain (diff - poly) --licon1-- li1 --mcon-- met1,   poly --licon1-- li1.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from unro.tech import layers as Ly

DBU = 0.001
#: routing layers as the LEF names them, with their GDS drawing layer
ROUTING = {"li1": Ly.LI1, "mcon": Ly.MCON, "met1": Ly.MET1}
#: label layers that name a net on a routing layer
LABELS = {Ly.LI1: (Ly.LI1_LABEL, Ly.LI1_PIN), Ly.MET1: (Ly.MET1_LABEL, Ly.MET1_PIN)}
#: contacts: (lower conductor, cut, upper conductor)
VIAS = (("sd", "licon", "li1"), ("poly", "licon", "li1"), ("li1", "mcon", "met1"))


@dataclass
class Net:
    """Polygons of one connected node, per conductor ('sd', 'poly', 'licon', 'li1', 'mcon', 'met1')."""
    shapes: dict[str, kdb.Region] = field(default_factory=dict)
    names: set[str] = field(default_factory=set)

    def region(self, conductor: str) -> kdb.Region:
        return self.shapes.get(conductor, kdb.Region())

    def gate_area(self, diff: kdb.Region) -> float:
        """um2 of gate (poly over diffusion) this net drives."""
        return (self.region("poly") & diff).area() * DBU * DBU

    def diff_area(self) -> float:
        """um2 of source/drain diffusion on this net."""
        return self.region("sd").area() * DBU * DBU


def _region(layout: kdb.Layout, cell: kdb.Cell, l: Ly.L) -> kdb.Region:
    li = layout.find_layer(l.layer, l.datatype)
    return kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()


def labels(layout: kdb.Layout, cell: kdb.Cell, l: Ly.L) -> list[tuple[str, kdb.Point]]:
    """(text, position) of every label naming a net on drawing layer ``l`` (label and pin texts)."""
    out = []
    for lab in LABELS.get(l, ()):
        li = layout.find_layer(lab.layer, lab.datatype)
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                out.append((sh.text_string, it.trans() * kdb.Point(sh.text.x, sh.text.y)))
            it.next()
    return out


def conductors(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, kdb.Region]:
    """Merged regions of every conductor and cut, plus 'diff' (all diffusion, for gate area)."""
    diff = _region(layout, cell, Ly.DIFF)
    poly = _region(layout, cell, Ly.POLY)
    return {"diff": diff, "sd": (diff - poly).merged(), "poly": poly,
            "licon": _region(layout, cell, Ly.LICON1),
            **{name: _region(layout, cell, l) for name, l in ROUTING.items()}}


def nets(layout: kdb.Layout, cell: kdb.Cell) -> tuple[list[Net], dict[str, kdb.Region]]:
    """Every connected node of the cell, each with the label names on it; and the conductors.

    KLayout's LayoutToNetlist does the tracing (shapes that touch or overlap on one layer, or on a
    conductor and a cut, are one node)."""
    regs = conductors(layout, cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def drawn(l: Ly.L, name: str):
        li = layout.find_layer(l.layer, l.datatype)
        return l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)

    diff, poly = drawn(Ly.DIFF, "diff"), drawn(Ly.POLY, "poly")
    layer = {"sd": diff - poly, "poly": poly, "licon": drawn(Ly.LICON1, "licon"),
             **{name: drawn(l, name) for name, l in ROUTING.items()}}
    l2n.register(layer["sd"], "sd")
    for name in layer:
        l2n.connect(layer[name])
    for lower, cut, upper in VIAS:
        l2n.connect(layer[lower], layer[cut])
        l2n.connect(layer[cut], layer[upper])
    for c, l in (("li1", Ly.LI1), ("met1", Ly.MET1)):
        scratch = layout.layer()              # the label and pin-text layers' texts, together
        for name, pt in labels(layout, cell, l):
            cell.shapes(scratch).insert(kdb.Text(name, kdb.Trans(pt.x, pt.y)))
        l2n.connect(layer[c], l2n.make_text_layer(scratch, f"{c}_label"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    out = []
    for n in circuit.each_net():
        net = Net()
        for name in ("sd", "poly", "licon", "li1", "mcon", "met1"):
            r = l2n.shapes_of_net(n, layer[name], True)
            if not r.is_empty():
                net.shapes[name] = r.merged()
        if not net.shapes:
            continue
        net.names = {s for s in n.name.split(",") if s} if n.name else set()
        out.append(net)
    out.sort(key=lambda n: (sorted(n.names), _key(n)))
    return out, regs


def _key(n: Net) -> tuple:
    b = kdb.Region()
    for r in n.shapes.values():
        b += r
    bb = b.bbox()
    return (bb.left, bb.bottom, bb.right, bb.top)


def rects(region: kdb.Region) -> list[tuple[float, float, float, float]]:
    """A merged Manhattan region as non-overlapping rectangles (um), sorted: the LEF's RECTs."""
    out = []
    for p in region.merged().each():
        for t in p.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = t.bbox()
            if t.area() != b.area():
                raise ValueError(f"non-Manhattan shape {p} cannot be written as LEF RECTs")
            out.append((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return sorted(out)
