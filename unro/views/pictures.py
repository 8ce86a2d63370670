"""The datasheets' pictures, small SVG files written here (no plotting package), byte for byte the
same on every run: every number is printed with a fixed number of decimals and shapes are written
in a sorted order.

- `layout_svg`: the cell from its GDS at a fixed scale, the kit's layer names in a legend, a 1 um
  scale bar and the cell width dimensioned. Diffusion, tap and poly are solid and drawn first;
  li1 and met1 on top are translucent with an outline, mcon an outline only, so the devices (poly
  over diffusion) stay visible under the routing.
- `plot_svg`: panels of curves over a shared x axis (delay and output transition against load),
  with ticks, a grid and a legend that names every curve.
"""
from __future__ import annotations

import math
from html import escape
from pathlib import Path

import gdstk

from unro.tech import layers as L
from unro.tech.row import SITE_W

#: pixels per um in the layout picture: the same for every cell, so sheets compare at a glance
SCALE = 24
FONT = 'font-family="DejaVu Sans, Arial, sans-serif"'

#: (kit layer name, GDS layer, fill, fill opacity, outline, dash), drawn in this order
LAYOUT_LAYERS = [
    ("nwell", L.NWELL, "#fbf0c4", 1.0, "#b08d00", "4 3"),
    ("diff", L.DIFF, "#33a02c", 1.0, None, None),
    ("tap", L.TAP, "#0b5d1e", 1.0, None, None),
    ("poly", L.POLY, "#e31a1c", 1.0, None, None),
    ("licon1", L.LICON1, "#111111", 1.0, None, None),
    ("li1", L.LI1, "#1f5fd6", 0.28, "#1f5fd6", None),
    ("mcon", L.MCON, "none", 1.0, "#4b0082", None),
    ("met1", L.MET1, "#8e44ad", 0.10, "#7d3c98", None),
]
PIN_TEXT = (L.LI1_LABEL, L.LI1_PIN, L.MET1_LABEL, L.MET1_PIN)
BIAS_PINS = ("VPB", "VNB")        # labels on the wells: named in the pin table, not on the picture


def _f(x: float) -> str:
    """A coordinate in px, one decimal, no '-0.0'."""
    s = f"{x:.1f}"
    return "0.0" if s == "-0.0" else s


def _path(points, px) -> str:
    """A closed polygon as compact path data; rectilinear edges as H/V."""
    pts = [px(x, y) for x, y in points]
    d = [f"M{_f(pts[0][0])} {_f(pts[0][1])}"]
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if _f(x0) == _f(x1):
            d.append(f"V{_f(y1)}")
        elif _f(y0) == _f(y1):
            d.append(f"H{_f(x1)}")
        else:
            d.append(f"L{_f(x1)} {_f(y1)}")
    return "".join(d) + "Z"


def _merged(cell: gdstk.Cell, layer: L.L) -> list:
    polys = [p for p in cell.get_polygons() if (p.layer, p.datatype) == tuple(layer)]
    if not polys:
        return []
    out = gdstk.boolean(polys, [], "or", precision=1e-4)
    # a sorted order: gdstk's output order is not part of its contract
    return sorted(p.points.round(4).tolist() for p in out)


def layout_svg(name: str, path: Path, gds_dir: Path) -> Path:
    lib = gdstk.read_gds(Path(gds_dir) / f"{name}.gds")
    cell = next(c for c in lib.cells if c.name == name)
    shapes = {lay[0]: _merged(cell, lay[1]) for lay in LAYOUT_LAYERS}
    bnd = _merged(cell, L.PR_BOUNDARY)
    allpts = [pt for pl in shapes.values() for pts in pl for pt in pts] + [pt for pts in bnd for pt in pts]
    xmin, ymin = min(x for x, _ in allpts), min(y for _, y in allpts)
    xmax, ymax = max(x for x, _ in allpts), max(y for _, y in allpts)
    bx = [x for pts in bnd for x, _ in pts] or [xmin, xmax]
    by = [y for pts in bnd for _, y in pts] or [ymin, ymax]
    cw, ch = max(bx) - min(bx), max(by) - min(by)
    # pin names where the GDS labels them (one label per pin name: the first in sorted order)
    pins = {}
    for lab in sorted(cell.labels, key=lambda t: (t.text, t.origin[0], t.origin[1])):
        if (lab.layer, lab.texttype) in [tuple(p) for p in PIN_TEXT] and lab.text not in BIAS_PINS:
            pins.setdefault(lab.text, lab.origin)
    dw, dh = SCALE * (xmax - xmin), SCALE * (ymax - ymin)
    dim_text = f"{cw:.2f} um"
    half = max([3.6 * len(t) for t in pins] + [3.3 * len(dim_text)])     # half a label's width, px
    m = max(8.0, half - dw / 2 + 2)                              # a label wider than the cell still shows
    px = lambda x, y: (m + SCALE * (x - xmin), 8 + SCALE * (ymax - y))      # noqa: E731
    present = [lay for lay in LAYOUT_LAYERS if shapes[lay[0]]]
    entries = present + [("prBoundary", None, "none", 1.0, "#000000", "2 2")]
    lx = m + max(dw, 2 * half) + 16                 # legend column: two columns of layer names
    row, col = 15, 92
    lrows = math.ceil(len(entries) / 2)
    dim_y = 8 + dh + 8                              # width dimension line under the drawing
    sites = round(cw / SITE_W)
    size_text = [f"width {cw:.2f} um ({sites} site{'s' if sites > 1 else ''})", f"height {ch:.2f} um"]
    W = int(lx + max(2 * col, 6.2 * max(map(len, size_text))) + 6)
    H = int(max(dim_y + 17, 8 + row * lrows + 16 + 2 * 14 + 4))
    el = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}" {FONT} '
          f'font-size="11">', f'<rect width="{W}" height="{H}" fill="#ffffff"/>']
    for lname, _, fill, op, stroke, dash in present:
        attrs = f'fill="{fill}"' + (f' fill-opacity="{op}"' if op < 1 else "")
        attrs += (f' stroke="{stroke}" stroke-width="1"' if stroke else "")
        attrs += (f' stroke-dasharray="{dash}"' if dash else "")
        d = "".join(_path(pts, px) for pts in shapes[lname])
        el.append(f'<path id="{lname}" {attrs} d="{d}"/>')
    if bnd:
        d = "".join(_path(pts, px) for pts in bnd)
        el.append(f'<path id="prBoundary" fill="none" stroke="#000000" stroke-width="1" stroke-dasharray="2 2" '
                  f'd="{d}"/>')
    for text, (x, y) in sorted(pins.items()):
        X, Y = px(x, y)
        w2 = 3.6 * len(text)
        X = min(max(X, m + w2), m + dw - w2) if dw > 2 * w2 else m + dw / 2
        at = f'x="{_f(X)}" y="{_f(Y + 4)}" text-anchor="middle" font-weight="bold"'
        # a white outline under the black name (two copies: not every SVG reader knows paint-order)
        el += [f'<text {at} fill="#ffffff" stroke="#ffffff" stroke-width="3">{escape(text)}</text>',
               f'<text {at} fill="#000000">{escape(text)}</text>']
    # the width, dimensioned on the cell boundary
    x0, x1 = px(min(bx), 0)[0], px(max(bx), 0)[0]
    el += [f'<path d="M{_f(x0)} {_f(dim_y - 4)}V{_f(dim_y + 4)}M{_f(x1)} {_f(dim_y - 4)}V{_f(dim_y + 4)}'
           f'M{_f(x0)} {_f(dim_y)}H{_f(x1)}" stroke="#000000" fill="none"/>',
           f'<text x="{_f((x0 + x1) / 2)}" y="{_f(dim_y + 13)}" text-anchor="middle" font-size="10">{dim_text}</text>']
    # legend: the kit's layer names, then the scale bar and the size
    for i, (lname, _, fill, op, stroke, dash) in enumerate(entries):
        x, y = lx + col * (i % 2), 8 + row * (i // 2)
        attrs = f'fill="{fill}"' + (f' fill-opacity="{max(op, 0.35)}"' if op < 1 else "")
        attrs += (f' stroke="{stroke}"' if stroke else "") + (f' stroke-dasharray="{dash}"' if dash else "")
        el += [f'<rect x="{_f(x)}" y="{_f(y)}" width="16" height="10" {attrs}/>',
               f'<text x="{_f(x + 21)}" y="{_f(y + 9)}">{lname}</text>']
    sy = 8 + row * lrows + 8
    el += [f'<path d="M{_f(lx)} {_f(sy)}h{SCALE}" stroke="#000000" stroke-width="3"/>',
           f'<text x="{_f(lx + SCALE + 6)}" y="{_f(sy + 4)}">1 um</text>']
    el += [f'<text x="{_f(lx)}" y="{_f(sy + 18 + 14 * k)}">{t}</text>' for k, t in enumerate(size_text)]
    Path(path).write_text("\n".join(el + ["</svg>"]) + "\n")
    return Path(path)


# --- plots ---------------------------------------------------------------------------------------
PALETTE = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf", "#7f7f7f"]


def ticks(hi: float, n: int = 5) -> list[float]:
    """Round tick values 0, step, 2 step ... (step 1, 2 or 5 x 10^k) up to the first at or above `hi`."""
    if hi <= 0:
        return [0.0, 1.0]
    raw = hi / n
    mag = 10 ** math.floor(math.log10(raw))
    step = next(k * mag for k in (1, 2, 5, 10) if k * mag >= raw)
    return [round(k * step, 10) for k in range(int(math.ceil(hi / step - 1e-9)) + 1)]


def _tick_label(v: float) -> str:
    return f"{v:.0f}" if abs(v - round(v)) < 1e-9 else f"{v:g}"


class Curve:
    def __init__(self, label: str, colour: str, dash: str, xs: list[float], ys: list[float]):
        self.label, self.colour, self.dash, self.xs, self.ys = label, colour, dash, xs, ys


def plot_svg(path: Path, xlabel: str, panels: list[tuple[str, list[Curve]]],
             legend: list[list[tuple[str, str, str]]]) -> Path:
    """`panels`: (y label, curves) side by side over the same x range; `legend`: rows of (label,
    colour, dash) entries under the panels (one row per arc: its rise, its fall)."""
    PW, PH = 250, 76                            # plot area of one panel
    ml, mr, mt, mb = 46, 14, 20, 30
    W = len(panels) * (ml + PW + mr) + 4
    cols = max(len(r) for r in legend)
    rows = len(legend)
    H = mt + PH + mb + 15 * rows + 4
    xmax = max(max(c.xs) for _, cs in panels for c in cs)
    xt = [t for t in ticks(xmax) if t <= xmax + 1e-9]
    el = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}" {FONT} '
          f'font-size="10">', f'<rect width="{W}" height="{H}" fill="#ffffff"/>']
    for k, (ylabel, curves) in enumerate(panels):
        ox = k * (ml + PW + mr) + ml
        ymax_data = max(max(c.ys) for c in curves)
        yt = ticks(ymax_data)
        ytop = yt[-1]
        sx = lambda x: ox + PW * x / xmax                    # noqa: E731
        sy = lambda y: mt + PH - PH * y / ytop               # noqa: E731
        grid = "".join(f"M{_f(sx(t))} {mt}V{mt + PH}" for t in xt[1:]) + \
               "".join(f"M{ox} {_f(sy(t))}H{ox + PW}" for t in yt[1:])
        el += [f'<path d="{grid}" stroke="#d9d9d9" stroke-width="1" fill="none"/>',
               f'<path d="M{ox} {mt}V{mt + PH}H{ox + PW}" stroke="#000000" fill="none"/>']
        tk = "".join(f"M{_f(sx(t))} {mt + PH}v4" for t in xt) + "".join(f"M{ox} {_f(sy(t))}h-4" for t in yt)
        el.append(f'<path d="{tk}" stroke="#000000" fill="none"/>')
        el += [f'<text x="{_f(sx(t))}" y="{mt + PH + 13}" text-anchor="middle">{_tick_label(t)}</text>' for t in xt]
        el += [f'<text x="{ox - 6}" y="{_f(sy(t) + 3.5)}" text-anchor="end">{_tick_label(t)}</text>' for t in yt]
        el += [f'<text x="{_f(ox + PW / 2)}" y="{mt + PH + 25}" text-anchor="middle">{escape(xlabel)}</text>',
               f'<text x="{_f(ox + PW / 2)}" y="{mt - 6}" text-anchor="middle" font-weight="bold">'
               f'{escape(ylabel)}</text>']
        for c in curves:
            pts = " ".join(f"{_f(sx(x))},{_f(sy(y))}" for x, y in zip(c.xs, c.ys))
            dash = f' stroke-dasharray="{c.dash}"' if c.dash else ""
            el.append(f'<polyline fill="none" stroke="{c.colour}" stroke-width="1.5"{dash} points="{pts}"/>')
            dots = "".join(f"M{_f(sx(x) - 1.5)} {_f(sy(y))}h3" for x, y in zip(c.xs, c.ys))
            el.append(f'<path d="{dots}" stroke="{c.colour}" stroke-width="3" fill="none"/>')
    ly = mt + PH + mb + 6
    cw = (W - 8) / cols
    entries = [(r, j, e) for r, row in enumerate(legend) for j, e in enumerate(row)]
    for r, j, (label, colour, dash) in entries:
        x, y = 8 + cw * j, ly + 15 * r
        d = f' stroke-dasharray="{dash}"' if dash else ""
        el += [f'<path d="M{_f(x)} {_f(y)}h24" stroke="{colour}" stroke-width="2"{d}/>',
               f'<text x="{_f(x + 30)}" y="{_f(y + 3.5)}">{escape(label)}</text>']
    el.append("</svg>")
    Path(path).write_text("\n".join(el) + "\n")
    return Path(path)
