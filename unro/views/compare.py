"""reports/compare.md: our cells beside the kit's on one bench, one corner.

Ours are Magic-extracted netlists with parasitic C; the kit's are its schematic netlists
(libs.ref/sky130_fd_sc_hd/spice, no parasitics), which favours the kit: stated in the report.
Same bench for all: tt, 25 C, 1.8 V, an ideal 53 ps (20-80 %) input ramp, delays 50 %-50 %.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from unro import BUILD, ROOT
from unro.source.library import cells
from unro.tools import magic, ngspice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
SLEW = 53e-12
LOAD = 10e-15          # the equal load
VDD = 1.8
#: (our cell, kit cell) pairs on the bench; inv_2 and buf_4 are the mission's baseline
PAIRS = [("unro12t_inv_x1", "inv_1"), ("unro12t_inv_x2", "inv_2"), ("unro12t_inv_x4", "inv_4"),
         ("unro12t_inv_x8", "inv_8"), ("unro12t_buf_x2", "buf_2"), ("unro12t_buf_x4", "buf_4")]
WORK = BUILD / "compare"


def kit_subckt(name: str, out: Path) -> Path:
    """A run-time copy of one kit subcircuit (under build/, never committed)."""
    text = KIT_SPICE.read_text()
    m = re.search(rf"^\.subckt sky130_fd_sc_hd__{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{KIT_SPICE}: no subckt sky130_fd_sc_hd__{name}")
    out.write_text(m.group(0) + "\n")
    return out


def _conn(pins, net):
    return " ".join(net.get(p, f"nc_{p}") for p in pins)


def deck(duts: list[tuple[str, Path, bool]]) -> str:
    """One transient with every DUT: driven by its own copy of the ramp, its own supply (for
    energy), one copy at LOAD and one at FO4 (four copies of itself); plus leakage op points."""
    ramp = SLEW / 0.6
    t1, t2 = 0.2e-9, 2.2e-9
    lines = ["* unro vs kit bench", ngspice.lib_line("tt"), ".temp 25"]
    lines += [f".include {p}" for _, p, _ in {(c, p, i) for c, p, i in duts}]
    lines += ["vss vss 0 0",
              f"vin a 0 pwl(0 0 {t1} 0 {t1 + ramp:.4e} {VDD} {t2} {VDD} {t2 + ramp:.4e} 0)"]
    meas = []
    for k, (cell, path, inv) in enumerate(duts):
        pins = ngspice.subckt_ports(path, cell)
        inp = "A"
        out = "Y" if "Y" in pins else "X"
        sup = f"vd{k}"
        lines.append(f"{sup} vdd{k} 0 {VDD}")
        lines.append(f"vde{k} vdde{k} 0 {VDD}")       # the LOAD copy alone, for energy and leakage
        base = {"VPWR": f"vdd{k}", "VPB": f"vdd{k}", "VGND": "vss", "VNB": "vss"}
        own = {**base, "VPWR": f"vdde{k}", "VPB": f"vdde{k}"}
        lines.append(f"vi{k} a a{k} 0")
        lines.append(f"xe{k} {_conn(pins, {**own, inp: f'a{k}', out: f'ye{k}'})} {cell}")
        lines.append(f"ce{k} ye{k} 0 {LOAD:.4e}")
        lines.append(f"xf{k} {_conn(pins, {**base, inp: 'a', out: f'yf{k}'})} {cell}")
        for j in range(4):
            lines.append(f"xl{k}_{j} {_conn(pins, {**base, inp: f'yf{k}', out: f'nl{k}_{j}'})} {cell}")
        rin, fin = ("fall", "rise") if inv else ("rise", "fall")
        for tag, y in (("e", f"ye{k}"), ("f", f"yf{k}")):
            meas += [f".meas tran lh_{tag}{k} trig v(a) val={VDD / 2} {rin}=1 targ v({y}) val={VDD / 2} rise=1",
                     f".meas tran hl_{tag}{k} trig v(a) val={VDD / 2} {fin}=1 targ v({y}) val={VDD / 2} fall=1"]
        meas += [f".meas tran q{k} integ i(vi{k}) from=0 to={t2 - 0.1e-9:.4e}"]
    lines.append(f".tran 1p {t2 + 1.5e-9:.4e}")
    return "\n".join(lines + meas)


def measure(duts: list[tuple[str, Path, bool]], workdir: Path) -> dict[str, dict]:
    """Delays, input capacitance, energy per transition and leakage of each DUT."""
    text = ngspice.run(deck(duts) + "\n" + _energy_and_leak(duts) + "\n.end\n", "compare", workdir)
    m = ngspice.measures(text)
    out = {}
    for k, (cell, _, _) in enumerate(duts):
        g = lambda key: m.get(f"{key}{k}")
        out[cell] = {"tplh_load": g("lh_e"), "tphl_load": g("hl_e"), "tplh_fo4": g("lh_f"),
                     "tphl_fo4": g("hl_f"), "cin": abs(g("q") or 0) / VDD,
                     "energy": (abs(g("en")) * VDD / 2) if g("en") is not None else None,
                     "leak": (abs(g("lk")) * VDD) if g("lk") is not None else None}
    return out


def _energy_and_leak(duts) -> str:
    """Energy per transition of the LOAD copy: the whole supply charge of the ramp's two edges
    (load included) / 2 transitions; leakage: supply current averaged over both input states."""
    t_end = 2.2e-9 + 1.4e-9
    ls = []
    for k in range(len(duts)):
        ls.append(f".meas tran en{k} integ i(vde{k}) from=0.1n to={t_end:.4e}")
        ls.append(f".meas tran lh{k} avg i(vde{k}) from=1.9n to=2.15n")
        ls.append(f".meas tran ll{k} avg i(vde{k}) from={t_end - 0.25e-9:.4e} to={t_end:.4e}")
        ls.append(f".meas tran lk{k} param='(lh{k}+ll{k})/2'")
    return "\n".join(ls)


def write(out: Path = ROOT / "reports" / "compare.md", gds_dir: Path = BUILD / "gds") -> Path:
    WORK.mkdir(parents=True, exist_ok=True)
    duts = []
    for ours, kit in PAIRS:
        inv = cells()[ours].function.startswith("!")
        duts.append((ours, magic.extract_pex(gds_dir / f"{ours}.gds", ours, WORK / ours), inv))
        duts.append((f"sky130_fd_sc_hd__{kit}", kit_subckt(kit, WORK / f"kit_{kit}.spice"), inv))
    res = measure(duts, WORK)
    area = _areas()
    rows = ["# unro12t beside the kit (sky130_fd_sc_hd)", "",
            f"One ngspice run, tt, 25 C, 1.8 V, ideal {SLEW * 1e12:.0f} ps (20-80 %) input ramp, delays 50 %-50 %. "
            f"Equal load: {LOAD * 1e15:.0f} fF. FO4: four copies of the same cell. Energy per transition: supply "
            "charge x VDD over a rise and a fall, halved, load included. Leakage: mean of both input states.",
            "**Ours are Magic-extracted netlists with parasitic capacitance; the kit's are its schematic "
            "netlists without parasitics**, which favours the kit. The kit's pfets are hvt; ours are pfet_01v8.", "",
            "| cell | area um2 | Cin fF | tpLH / tpHL ps @ 10 fF | ratio | tpLH / tpHL ps @ FO4 | ratio FO4 | energy fJ | leakage pW |",
            "|---|---|---|---|---|---|---|---|---|"]
    for cell, _, _ in duts:
        r = res[cell]
        fmt = lambda v, s=1e12: f"{v * s:.1f}" if v is not None else "-"
        rows.append(f"| {cell} | {area.get(cell, 0):.2f} | {r['cin'] * 1e15:.2f} | "
                    f"{fmt(r['tplh_load'])} / {fmt(r['tphl_load'])} | {_ratio(r, 'load')} | "
                    f"{fmt(r['tplh_fo4'])} / {fmt(r['tphl_fo4'])} | {_ratio(r, 'fo4')} | "
                    f"{fmt(r['energy'], 1e15)} | {fmt(r['leak'], 1e12)} |")
    out.write_text("\n".join(rows) + "\n")
    return out


def _ratio(r, tag):
    a, b = r[f"tplh_{tag}"], r[f"tphl_{tag}"]
    return f"{a / b:.2f}" if a and b else "-"


def _areas() -> dict[str, float]:
    from unro.signoff.report import kit_sizes
    from unro.views.liberty import area
    out = {f"sky130_fd_sc_hd__{k}": w * h for k, (w, h) in kit_sizes().items()}
    out.update({ours: area(ours) for ours, _ in PAIRS})
    return out
