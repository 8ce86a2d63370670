"""reports/block.md: the blocks a designer reads in a minute (size, counts, sign-off, timing,
run times) and the extracted ring's frequency table; reports/block.png, the routed DCO/TDC block."""
from __future__ import annotations

import os
from pathlib import Path

from unro import ROOT
from unro.block.ring import BITS
from unro.tools.magic import ToolError, run_logged

MODELS = ("SKY130 continuous models `libs.tech/combined/sky130.lib.spice` (our sign-off set); "
          "Liberty from our own ngspice runs on the same models")


def monotonic(points: list[list[float]]) -> tuple[bool, bool]:
    """(coarse sweep strictly rising, fine sweep strictly rising) in MHz."""
    coarse = [p[2] for p in points[:BITS + 1]]
    fine = [p[2] for p in points[BITS + 1:]]
    up = lambda xs: all(b > a for a, b in zip(xs, xs[1:]))
    return up(coarse), up(fine)


def steps(xs: list[float]) -> tuple[float, float]:
    d = [b - a for a, b in zip(xs, xs[1:])]
    return min(d), max(d)


def picture(gds: Path, top: str, png: Path, lyp: Path, width: int = 900) -> Path:
    """A PNG of the merged layout, drawn by KLayout with the kit's layer colours."""
    png.parent.mkdir(parents=True, exist_ok=True)
    log = Path(gds).parent / "picture.log"
    rc = run_logged(["klayout", "-zz", "-rd", f"gds={Path(gds).resolve()}", "-rd", f"top={top}",
                     "-rd", f"png={png.resolve()}", "-rd", f"lyp={lyp}", "-rd", f"width={width}",
                     "-r", str(ROOT / "flow" / "block" / "picture.py")], Path(gds).parent, log, "picture",
                    env={"QT_QPA_PLATFORM": os.environ.get("QT_QPA_PLATFORM", "offscreen")})
    if rc != 0 or not png.is_file():
        raise ToolError("block picture: klayout failed", log)
    return png


def _f(v, nd=3):
    return "-" if v is None else f"{v:.{nd}f}"


def write(blocks: list, out: Path = ROOT / "reports" / "block.md", png: str | None = "block.png") -> Path:
    """``blocks``: unro.block.flow.BlockResult, the DCO/TDC block first."""
    ls = ["# Blocks on unro12t", "",
          "Routed by OpenROAD on our LEF alone, merged with our cells' GDS (ORFS's `def2stream.py`), and "
          "signed off on the merged GDS: Magic `drc(full)`, the kit's KLayout deck `sky130A_mr.drc` "
          "(feol, beol, offgrid), netgen LVS of the Magic-extracted block against the routed Verilog "
          "with our CDL below it. Timing: OpenSTA on our Liberty with OpenROAD's extraction of the "
          f"routed wires. Models: {MODELS}.", ""]
    ls += ["| block | die um | core um | utilisation | instances | route viol. | antenna viol. | Magic DRC | "
           "KLayout DRC | LVS | WNS tt / ss ns | WHS tt / ss ns |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for b in blocks:
        t = b.timing
        ls.append(f"| {b.name} | {b.die[0]:.1f} x {b.die[1]:.1f} | {b.core[0]:.1f} x {b.core[1]:.1f} | "
                  f"{b.utilisation:.0%} | {sum(b.masters.values())} | {b.route_violations} | {b.antenna_violations} | "
                  f"{sum(b.magic_drc.values())} | {sum(b.klayout_drc.values())} | {b.lvs} | "
                  f"{_f(t.get('tt_025C_1v80', {}).get('wns'))} / {_f(t.get('ss_100C_1v60', {}).get('wns'))} | "
                  f"{_f(t.get('tt_025C_1v80', {}).get('whs'))} / {_f(t.get('ss_100C_1v60', {}).get('whs'))} |")
    ls += ["", "dcotdc and dcotdc_fl: the hand-written DCO/TDC block (`flow/dcotdc`) on the plain and on the "
           "flared cells. counter: RTL (`flow/counter`) synthesised by Yosys and taken through ORFS on the "
           "unro12t platform.", "", "Utilisation counts the logic cells (taps, fill and decaps excluded) over the core area.", "",
           "Worst paths (OpenSTA, routed wires extracted by OpenROAD with the corner's RC rules, "
           "`unro.block.sta.RC_CORNER`; the Liberty's max_transition and max_capacitance violators):", "",
           "| block | corner | RC corner | worst setup path | WNS ns | worst hold path | WHS ns | max slew / max cap violators |",
           "|---|---|---|---|---|---|---|---|"]
    from unro.block.sta import RC_CORNER
    for b in blocks:
        for c, t in b.timing.items():
            lim = t.get("limit_violations", {})
            ls.append(f"| {b.name} | {c} | {RC_CORNER[c]} | {t.get('worst_setup', '')} | {_f(t['wns'])} | "
                      f"{t.get('worst_hold', '')} | {_f(t['whs'])} | {lim.get('max_slew', '-')} / "
                      f"{lim.get('max_capacitance', '-')} |")
    ls.append("")
    samp = [(b.name, c, t["sampling"]) for b in blocks for c, t in b.timing.items() if t.get("sampling")]
    if samp:
        ls += ["The TDC sampling paths (the line into the 16 `tdcff_x1` data pins) on their own:", "",
               "| block | corner | worst setup path | slack ns | worst hold path | slack ns |", "|---|---|---|---|---|---|"]
        ls += [f"| {n} | {c} | {s['setup'][0]} | {s['setup'][1]:.3f} | {s['hold'][0]} | {s['hold'][1]:.3f} |"
               for n, c, s in samp]
        ls.append("")
    pw = [(b.name, c, t["power"]) for b in blocks for c, t in b.timing.items() if t.get("power")]
    if pw:
        ls += ["Power (OpenSTA `report_power` on the routed wires, our Liberty's internal, switching and leakage "
               "power): the clock nets toggle twice a period of the SDC's clock, every other input at OpenSTA's "
               "default activity. Clock: the instances that drive clock nets only (dcotdc: the inverter that makes "
               "the latch's enable); the flip-flops, their clock pins' internal power included, are Sequential. "
               "Sampling flip-flops: the TDC's 16 `tdcff_x1` on their own, internal power (mostly their clock "
               "pins': CLK toggles twice a period, D and Q at the default activity).", "",
               "| block | corner | clock group uW (internal / switching / total) | sampling flip-flops internal uW "
               "| sequential internal uW | total uW |",
               "|---|---|---|---|---|---|"]
        u = lambda x: f"{x * 1e6:.3f}"      # noqa: E731
        ls += [f"| {n} | {c} | {u(p['clock']['internal'])} / {u(p['clock']['switching'])} / {u(p['clock']['total'])} | "
               f"{u(p['sampling']['internal']) if 'sampling' in p else '-'} | "
               f"{u(p['sequential']['internal'])} | {u(p['total']['total'])} |" for n, c, p in pw]
        ls.append("")
    names = sorted({m for b in blocks for m in b.masters})
    ls += ["## Instances per cell", "", "| cell | " + " | ".join(b.name for b in blocks) + " |",
           "|---|" + "---|" * len(blocks)]
    ls += [f"| {m} | " + " | ".join(str(b.masters.get(m, 0)) for b in blocks) + " |" for m in names]
    ls += ["", "## Run time (s, 8 cores)", "", "| step | " + " | ".join(b.name for b in blocks) + " |",
           "|---|" + "---|" * len(blocks)]
    steps_ = list(dict.fromkeys(k for b in blocks for k in b.seconds))
    ls += [f"| {k} | " + " | ".join(_f(b.seconds.get(k), 1) for b in blocks) + " |" for k in steps_]
    dco = next((b for b in blocks if b.ring), None)
    if dco:
        ls += ["", "## The extracted ring", "",
               "The routed DCO of the first block (8 `dco_x1` stages closed by `nand2_x1`), extracted flat by "
               "Magic with R (`extresist`) and C, cut to the ring, in ngspice: frequency at `dco_out` "
               "(buffered, 5 fF) for every coarse code at fine 0 and every fine code at coarse 4. Codes "
               "are thermometer: code k sets bits 0..k-1. The Liberty column is the period OpenSTA "
               "implies (once around the cut loop, rising plus falling, on the routed wires); it uses "
               "the stage's default arc (CE = FE = 0), so it is one figure for every code. The Liberty is made "
               "from cell netlists with C only; in-cell R (mostly single-contact sources of the starved "
               "devices) slows the ring, which is why the two differ (`reports/unmet.md`).", ""]
        corners = list(dco.ring)
        ls += ["| code | " + " | ".join(f"{c} MHz" for c in corners) + " |", "|---|" + "---|" * len(corners)]
        for i, (c, f, _) in enumerate(dco.ring[corners[0]]):
            ls.append(f"| coarse {c}, fine {f} | " + " | ".join(f"{dco.ring[k][i][2]:.1f}" for k in corners) + " |")
        ls += ["", "| corner | coarse range MHz | coarse step min / max | fine range MHz | fine step min / max | "
               "monotonic (coarse, fine) | OpenSTA from Liberty MHz |", "|---|---|---|---|---|---|---|"]
        for k in corners:
            pts = dco.ring[k]
            co = [p[2] for p in pts[:BITS + 1]]
            fi = [p[2] for p in pts[BITS + 1:]]
            mc, mf = monotonic(pts)
            ls.append(f"| {k} | {co[0]:.1f} .. {co[-1]:.1f} | {steps(co)[0]:.2f} / {steps(co)[1]:.2f} | "
                      f"{fi[0]:.1f} .. {fi[-1]:.1f} | {steps(fi)[0]:.2f} / {steps(fi)[1]:.2f} | "
                      f"{'yes' if mc else 'NO'}, {'yes' if mf else 'NO'} | {_f(dco.timing.get(k, {}).get('ring_mhz'), 1)} |")
    if png:
        ls += ["", f"![{blocks[0].name}, routed]({png})", ""]
    out.write_text("\n".join(ls) + "\n")
    return out
