"""LEF against layout: the abstract tells the router the whole truth about the GDS.

- every routing-layer shape of the GDS (li1, mcon, met1) is in the LEF, and in the right place:
  the shapes of a pin's net in that pin's PORT, every other shape in OBS;
- every PORT rectangle lies on the shapes of its own net, every OBS rectangle on some shape;
- ANTENNAGATEAREA / ANTENNADIFFAREA equal the gate and diffusion area on the pin's net.

Why: the LEF is all the router sees. A PORT moved off its drawn shape still reads as a valid LEF,
and a shape left out lets the router draw met1 over it: neither DRC nor LVS of the lone cell can
see it, only the merged block would (met1.2 errors, shorts).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from unro.layout import nets as N
from unro.source.cdl import POWER

Rect = tuple[float, float, float, float]
AREA_TOL = 0.0001      # um2: the LEF writes areas to 4 decimals


def _rects(body: str) -> list[tuple[str, Rect]]:
    out, layer = [], None
    for ln in body.splitlines():
        if lm := re.match(r"\s*LAYER (\S+) ;", ln):
            layer = lm.group(1)
        elif rm := re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", ln):
            out.append((layer, tuple(float(x) for x in rm.groups())))
    return out


def _macro(lef: Path, cell: str) -> str:
    text = Path(lef).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise ValueError(f"{lef}: no MACRO {cell}")
    return m.group(1)


def ports(lef: Path, cell: str) -> dict[str, list[tuple[str, Rect]]]:
    """pin -> [(LEF layer, rect um)] of MACRO ``cell``."""
    return {pm.group(1): _rects(pm.group(2)) for pm in
            re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", _macro(lef, cell), re.M | re.S)}


def obs(lef: Path, cell: str) -> list[tuple[str, Rect]]:
    m = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", _macro(lef, cell), re.M | re.S)
    return _rects(m.group(1)) if m else []


def antenna(lef: Path, cell: str) -> dict[str, dict[str, float]]:
    """pin -> {'ANTENNAGATEAREA': um2, 'ANTENNADIFFAREA': um2} as the LEF states them."""
    out = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", _macro(lef, cell), re.M | re.S):
        out[pm.group(1)] = {k: float(v) for k, v in re.findall(r"(ANTENNA\w+AREA) ([\d.]+) ;", pm.group(2))}
    return out


def _region(rects: list[Rect]) -> db.Region:
    r = db.Region()
    for b in rects:
        r.insert(db.Box(*(round(v / N.DBU) for v in b)))
    return r.merged()


def _fmt(b: db.Box) -> str:
    return " ".join(f"{v * N.DBU:.3f}" for v in (b.left, b.bottom, b.right, b.top))


def check(lef: Path, gds: Path, cell: str) -> list[str]:
    """Errors, each naming the file, the cell, the pin (or OBS), the layer and the rectangle;
    [] when the LEF agrees with the GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    all_nets, regs = N.nets(ly, top)
    pin_ports = ports(lef, cell)
    errors = []
    named: dict[str, N.Net] = {}
    for net in all_nets:
        for name in net.names:
            named[name] = net
    for pin, rects in pin_ports.items():
        net = named.get(pin)
        for layer, r in rects:
            if layer not in N.ROUTING:
                continue                      # nwell / pwell body pins: no routing shape
            where = f"{lef}: cell {cell} pin {pin} {layer} RECT {' '.join(f'{v:.3f}' for v in r)}"
            if net is None or net.region(layer).is_empty():
                errors.append(f"{where}: no {layer} of net {pin} in {gds.name}")
            elif not (_region([r]) - net.region(layer)).is_empty():
                errors.append(f"{where}: not on the {layer} of {pin} in {gds.name}")
    obs_rects = obs(lef, cell)
    for layer, r in obs_rects:
        if layer in N.ROUTING and not (_region([r]) - regs[layer]).is_empty():
            errors.append(f"{lef}: cell {cell} OBS {layer} RECT {' '.join(f'{v:.3f}' for v in r)}: "
                          f"on no {layer} shape in {gds.name}")
    # coverage: each net's shapes in its pin's PORT, every other shape in OBS
    for net in all_nets:
        pins = sorted(n for n in net.names if n in pin_ports)
        for layer in N.ROUTING:
            shapes = net.region(layer)
            if shapes.is_empty():
                continue
            if pins:
                cover = _region([r for p in pins for l, r in pin_ports[p] if l == layer])
                where = f"pin {pins[0]}"
            else:
                cover = _region([r for l, r in obs_rects if l == layer])
                where = "OBS"
            for b in (shapes - cover).each():
                errors.append(f"{lef}: cell {cell} {where} {layer}: shape {_fmt(b.bbox())} of "
                              f"{'net ' + pins[0] if pins else 'an inner net'} in {gds.name} is not in the LEF")
    # antenna areas
    stated = antenna(lef, cell)
    for pin, vals in stated.items():
        net = named.get(pin)
        if net is None or pin in POWER:        # rails carry no antenna figures
            continue
        for key, got in (("ANTENNAGATEAREA", net.gate_area(regs["diff"])), ("ANTENNADIFFAREA", net.diff_area())):
            want = vals.get(key, 0.0)
            if abs(want - got) > AREA_TOL:
                errors.append(f"{lef}: cell {cell} pin {pin} {key} {want:.4f}: the layout has {got:.4f} um2")
    return errors
