"""reports/flare.md: what the source-side flare costs and what the models (and the estimator) see.

The SKY130 models take W from the gate edge, so a flare reaches ngspice only as a larger source
area and perimeter (AS/PS) in the extracted netlist. The estimator's Ion/Ioff shifts are printed
beside the extracted results as comparisons, never as pass marks.
"""
from __future__ import annotations

import json
from functools import cache
from pathlib import Path

from unro import BUILD, ROOT

from unro.char import estimator
from unro.layout.flare import load_records
from unro.source.library import cells
from unro.tech.row import HEIGHT

RAILS = {"sky130_fd_pr__nfet_01v8": ("n", "VGND"), "sky130_fd_pr__pfet_01v8": ("p", "VPWR")}


def source_areas(spice: Path) -> list[tuple[str, float, float]]:
    """(type, AS, PS) of the rail-side terminal of every device in an extracted netlist, sorted."""
    out = []
    for line in spice.read_text().splitlines():
        if not line.startswith("X"):
            continue
        toks = line.split()
        kind, rail = RAILS.get(toks[5], (None, None))
        if kind is None:
            continue
        p = dict(t.split("=") for t in toks[6:] if "=" in t)
        side = "s" if toks[3] == rail else "d" if toks[1] == rail else None
        if side:
            out.append((kind, float(p[f"a{side}"]), float(p[f"p{side}"])))
    return sorted(out)


@cache
def flare_records(name: str) -> tuple:
    """The flare records the build saved for cell ``name`` (unro.layout.flare.load_records), read
    once per process: the flare report and each datasheet ask."""
    return load_records(name)


def estimator_devices(name: str) -> list[estimator.Device]:
    """One estimator device per gate, with the flares its source island got."""
    flares = flare_records(name)
    recs = [r for r in flares if r.h > 0]
    gates = sorted({(r.kind, g) for r in flares for g in r.gates})
    from unro.source.cdl import read
    sub = read(cells()[name].cdl)
    width = {d.is_n and "n" or "p": d.w for d in sub.devices}
    devs = []
    for kind, g in gates:
        fl = [estimator.Flare(r.end, r.h, r.offset, round(r.x1 - r.x0, 3)) for r in recs
              if r.kind == kind and g in r.gates]
        devs.append(estimator.Device(kind, width[kind], 0.15, fl))
    return devs


def _result(name: str, checks: Path) -> dict | None:
    p = checks / name / "result.json"
    return json.loads(p.read_text()) if p.exists() else None


def _leakage(name: str) -> str:
    from unro.views.liberty import read_liberty
    lib = ROOT / "views" / "lib" / "unro12t_tt_025C_1v80.lib"
    if not lib.exists():
        return "-"
    c = next((g for g in read_liberty(lib).find("cell") if g.args[0] == name), None)
    return c.get("cell_leakage_power", "-") if c is not None else "-"


def _lef_width(name: str) -> float:
    from unro.layout.lef import size
    return size(name, ROOT / "views" / "lef")[0]


def write(out: Path, checks: Path = BUILD / "checks") -> Path:
    fit = estimator.fit("tt")
    flared = [n for n, c in cells().items() if c.flared]
    rows = ["# Source-side diffusion flare", "",
            "Method: Jeong et al., IEICE Electron. Express 8(21), 2011 (../shared/references): the "
            "source diffusion beside the gate is widened at both width ends. unro draws it only on "
            "diffusion contacted to the rail of its type (found from the layout's connectivity), "
            "poly.4 from the gate edge, as far as the gate's endcap (poly.8) where the rules leave room.", "",
            "**What the models can see.** The SKY130 models take W from the gate edge, so ngspice sees "
            "a flare only as a larger source area and perimeter (AS/PS) in the extracted netlist. The "
            "extracted delays below therefore move only through junction capacitance. The estimator's "
            "Ion/Ioff shifts (slicing, edge-weighted width, fitted on the kit's own Id-W sweeps; see "
            "reports/estimator_fit.md) are comparisons, never pass marks.", "",
            "The paper claims under 4 % area for equal drive; here the flares fit inside the same "
            "cell outline, so the area change is 0 %.", "",
            "| cell | area um2 plain -> fl | flares drawn / source ends | n AS um2 plain -> fl | p AS um2 plain -> fl "
            "| tpHL / tpLH change at mid load (extracted, tt) | leakage nW plain -> fl (Liberty, tt) "
            "| est. dIon n / p % | est. dIoff n / p % |",
            "|---|---|---|---|---|---|---|---|---|"]
    geo = ["", "## Flare geometry (per source width end, um)", "",
           "| cell | type | end | height | target (poly.8) | offset from gate (poly.4) | limited by | count |",
           "|---|---|---|---|---|---|---|---|"]
    per_dev = ["", "## Extracted AS / PS of each rail-side terminal, plain -> flared", "",
               "| cell | device | AS um2 | PS um |", "|---|---|---|---|"]
    for fl in flared:
        plain = cells()[fl].base
        rp, rf = _result(plain, checks), _result(fl, checks)
        sp = checks / plain / "lvs" / f"{plain}.spice"
        sf = checks / fl / "lvs" / f"{fl}.spice"
        if not (rp and rf and sp.exists() and sf.exists()):
            rows.append(f"| {fl} | (not checked yet) | | | | | | | |")
            continue
        a_p, a_f = source_areas(sp), source_areas(sf)
        recs = flare_records(fl)
        drawn = sum(1 for r in recs if r.h > 0)
        sums = {k: (sum(a for t, a, _ in a_p if t == k), sum(a for t, a, _ in a_f if t == k)) for k in "np"}
        delay = "-"
        if rp.get("balance") and rf.get("balance"):
            i = len(rp["balance"]["loads"]) // 2
            d = lambda key: 100 * (rf["balance"][key][i] / rp["balance"][key][i] - 1)
            delay = f"{d('tphl'):+.3f} % / {d('tplh'):+.3f} %"
        pred = estimator.predict_cell(estimator_devices(fl), fit)
        leak = _leakage(plain), _leakage(fl)
        w = _lef_width(plain), _lef_width(fl)
        rows.append(f"| {fl} | {w[0] * HEIGHT:.2f} -> {w[1] * HEIGHT:.2f} ({100 * (w[1] / w[0] - 1):+.0f} %) | "
                    f"{drawn} / {len(recs)} | {sums['n'][0]:.3f} -> {sums['n'][1]:.3f} | "
                    f"{sums['p'][0]:.3f} -> {sums['p'][1]:.3f} | {delay} | {leak[0]} -> {leak[1]} | "
                    f"{pred['n'].dion_pct:+.2f} / {pred['p'].dion_pct:+.2f} | "
                    f"{pred['n'].dioff_pct:+.2f} / {pred['p'].dioff_pct:+.2f} |")
        kinds: dict[tuple, int] = {}
        for r in recs:
            key = (r.kind, r.end, r.h, r.target, r.offset, r.limit)
            kinds[key] = kinds.get(key, 0) + 1
        for (k, e, h, t, o, lim), n in sorted(kinds.items()):
            geo.append(f"| {fl} | {k} | {e} | {h:.3f}{'' if h else ' (absent)'} | {t:.3f} | {o:.3f} | {lim} | {n} |")
        for i, ((k, ap, pp), (_, af, pf)) in enumerate(zip(a_p, a_f)):
            per_dev.append(f"| {fl} | {k}{i} | {ap:.4f} -> {af:.4f} | {pp:.2f} -> {pf:.2f} |")
    out.write_text("\n".join(rows + geo + per_dev) + "\n")
    return out
