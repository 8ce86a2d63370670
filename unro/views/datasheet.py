"""One-page datasheet per cell: views/doc/<cell>.md with a layout picture and a delay-versus-load
plot (small SVGs beside it), pins, function, key numbers per corner from the Liberty files, and
for a flared cell what its flares are and what they change."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk

from unro import BUILD, ROOT
from unro.source.library import cells
from unro.tech.corners import CORNERS
from unro.views.liberty import read_liberty, table

DOC = ROOT / "views" / "doc"
LIB = ROOT / "views" / "lib"


def _lib_cell(corner: str, name: str):
    lib = _libs().get(corner)
    return next((c for c in lib.find("cell") if c.args[0] == name), None) if lib else None


_CACHE: dict = {}


def _libs():
    if not _CACHE:
        for c in CORNERS:
            p = LIB / f"unro12t_{c}.lib"
            if p.exists():
                _CACHE[c] = read_liberty(p)
    return _CACHE


def _arcs(cell):
    """(related pin, out pin, {kind: (index_1, index_2, values)})."""
    out = []
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            tabs = {k: table(t.find(k)[0]) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                    if t.find(k)}
            if "cell_rise" in tabs and "cell_fall" in tabs and tabs["cell_rise"][1]:
                # delay arcs over load; not constraints, not clear, not a tri-state disable
                out.append((t.get("related_pin"), pin.args[0], tabs))
    return out


def plot_svg(name: str, path: Path) -> Path | None:
    """Delay versus load at the middle input slew, rise and fall, every corner."""
    series = []
    for corner in CORNERS:
        c = _lib_cell(corner, name)
        if c is None:
            continue
        for rel, pin, tabs in _arcs(c)[:1]:
            for kind, dash in (("cell_rise", ""), ("cell_fall", "4 3")):
                s, loads, vals = tabs[kind]
                mid = len(s) // 2
                series.append((f"{corner} {kind.split('_')[1]}", loads, vals[mid], dash, corner))
    if not series:
        return None
    W, H, m = 420, 260, 45
    xmax = max(max(l) for _, l, _, _, _ in series)
    ymax = max(max(v) for _, _, v, _, _ in series)
    sx = lambda x: m + (W - 2 * m) * x / xmax
    sy = lambda y: H - m + (-(H - 2 * m) * y / ymax)
    colour = {"tt_025C_1v80": "#1f6fb4", "ss_100C_1v60": "#c0392b", "ff_n40C_1v95": "#27ae60"}
    el = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" font-family="sans-serif" font-size="10">',
          f'<rect width="{W}" height="{H}" fill="white"/>',
          f'<line x1="{m}" y1="{H - m}" x2="{W - m}" y2="{H - m}" stroke="black"/>',
          f'<line x1="{m}" y1="{m}" x2="{m}" y2="{H - m}" stroke="black"/>',
          f'<text x="{W / 2}" y="{H - 10}" text-anchor="middle">load (pF), 0 .. {xmax:.3g}</text>',
          f'<text x="12" y="{H / 2}" transform="rotate(-90 12 {H / 2})" text-anchor="middle">delay (ns), 0 .. {ymax:.3g}</text>']
    for i, (label, xs, ys, dash, corner) in enumerate(series):
        pts = " ".join(f"{sx(x):.1f},{sy(y):.1f}" for x, y in zip(xs, ys))
        el.append(f'<polyline fill="none" stroke="{colour[corner]}" stroke-dasharray="{dash}" points="{pts}"/>')
        el.append(f'<text x="{m + 8}" y="{m + 12 * i}" fill="{colour[corner]}">{label}</text>')
    el.append("</svg>")
    path.write_text("\n".join(el) + "\n")
    return path


def layout_svg(name: str, path: Path, gds_dir: Path = BUILD / "gds") -> Path:
    cell = next(c for c in gdstk.read_gds(gds_dir / f"{name}.gds").cells if c.name == name)
    cell.write_svg(path, scaling=40, background="#ffffff")
    # gdstk names each polygon by its memory address: drop those ids so the picture is reproducible
    path.write_text(re.sub(r' id="0x[0-9a-f]+"', "", path.read_text()))
    return path


def _numbers(name: str) -> list[str]:
    rows = ["| corner | input cap fF | tpLH ps | tpHL ps | rise / fall transition ps | leakage nW |",
            "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        c = _lib_cell(corner, name)
        if c is None:
            continue
        caps = [float(p["capacitance"]) * 1e3 for p in c.find("pin") if "capacitance" in p]
        arcs = _arcs(c)
        leak = c.get("cell_leakage_power", "-")
        if arcs:
            _, _, t = arcs[0]
            g = lambda k: t[k][2][len(t[k][2]) // 2][len(t[k][2][0]) // 2] * 1e3
            rows.append(f"| {corner} | {', '.join(f'{x:.2f}' for x in caps) or '-'} | {g('cell_rise'):.1f} | "
                        f"{g('cell_fall'):.1f} | {g('rise_transition'):.1f} / {g('fall_transition'):.1f} | {leak} |")
        else:
            rows.append(f"| {corner} | - | - | - | - | {leak} |")
    return rows


def _flare_lines(name: str) -> list[str]:
    from unro.char import estimator
    from unro.views.flare_report import estimator_devices
    from unro.layout.cell import make_layout
    recs = make_layout(cells()[name]).flares
    drawn = [r for r in recs if r.h > 0]
    pred = estimator.predict_cell(estimator_devices(name), estimator.fit("tt"))
    ends = sorted({(r.kind, r.end, r.h, r.limit) for r in recs})
    return ["## Flare", "",
            f"{len(drawn)} of {len(recs)} source width ends carry a flare (poly.4 from the gate, up to the poly.8 "
            f"endcap): " + "; ".join(f"{k} {e} {h:.3f} um ({lim})" for k, e, h, lim in ends) + ".",
            "The models take W from the gate edge: the extracted delay and leakage equal the plain cell's "
            f"(see reports/flare.md). Estimated, as a comparison only: Ion n {pred['n'].dion_pct:+.2f} %, "
            f"p {pred['p'].dion_pct:+.2f} %; Ioff n {pred['n'].dioff_pct:+.2f} %, p {pred['p'].dioff_pct:+.2f} %.", ""]


def write(name: str) -> Path:
    c = cells()[name]
    DOC.mkdir(parents=True, exist_ok=True)
    layout_svg(name, DOC / f"{name}.svg")
    plot = plot_svg(name, DOC / f"{name}_delay.svg")
    tt = _lib_cell("tt_025C_1v80", name)
    area = float(tt["area"]) if tt is not None else None
    pins = [f"| {p} | input |" for p in c.inputs] + [f"| {p} | output |" for p in c.outputs] + \
           ["| VPWR, VGND | power (met1 rails) |", "| VPB, VNB | nwell, substrate |"]
    lines = [f"# {name}", "", c.description, "",
             f"Kind: {c.kind}. Function: `{c.function or '-'}`. Area: {area:.3f} um2 (4.08 um row)." if area
             else f"Kind: {c.kind}. Function: `{c.function or '-'}`.", "",
             f"![layout]({name}.svg)", "", "| pin | use |", "|---|---|", *pins, "",
             "## Key numbers (middle input slew and load of the Liberty tables)", "", *_numbers(name), ""]
    if plot:
        lines += ["## Delay versus load", "", f"![delay versus load]({name}_delay.svg)", ""]
    if c.flared:
        lines += _flare_lines(name)
    out = DOC / f"{name}.md"
    out.write_text("\n".join(lines) + "\n")
    return out
