"""The vernier pair's resolution: slow-minus-fast delay per element, in a line of its own kind.

Bench (extracted netlists with parasitic C, one ngspice run per corner, corners in parallel): each
element sits third in a chain of four of its own kind, every output also loaded by SAMPLE_LOAD (the
sampling flip-flop's input), driven by an ideal 53 ps ramp: so its input slew and load are what a
vernier line gives it. Delay 50 %-50 %, mean of rise and fall.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from unro import BUILD, ROOT
from unro.tech.corners import CORNERS
from unro.tools import magic, ngspice

SLOW, FAST = "unro12t_vdly_slow", "unro12t_vdly_fast"
SAMPLE_LOAD = 2e-15
TARGET = 10e-12          # stated resolution at tt: slow - fast per element
TARGET_TOL = 0.25        # +-25 % at tt
SLEW = 53e-12
WORK = BUILD / "vernier"


def deck(corner: str, nets: dict[str, Path]) -> str:
    lib, temp, vdd = CORNERS[corner]
    ramp = SLEW / 0.6
    ls = [f"* vernier {corner}", ngspice.lib_line(lib), f".temp {temp}",
          *[f".include {p}" for p in nets.values()], f"vdd vdd 0 {vdd}", "vss vss 0 0",
          f"vin a 0 pwl(0 0 0.1n 0 {0.1e-9 + ramp:.4e} {vdd} 2.1n {vdd} {2.1e-9 + ramp:.4e} 0)"]
    for tag, cell in (("s", SLOW), ("f", FAST)):
        pins = ngspice.subckt_ports(nets[cell], cell)
        prev = "a"
        for i in range(4):
            out = f"{tag}{i}"
            net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", "A": prev, "Y": out}
            ls += [f"x{tag}{i} {' '.join(net.get(p, 'nc') for p in pins)} {cell}", f"c{tag}{i} {out} 0 {SAMPLE_LOAD}"]
            prev = out
        h = vdd / 2
        ls += [f".meas tran {tag}r trig v({tag}1) val={h} rise=1 targ v({tag}2) val={h} rise=1",
               f".meas tran {tag}f trig v({tag}1) val={h} fall=1 targ v({tag}2) val={h} fall=1"]
    return "\n".join(ls + [".tran 1p 4n", ".end"]) + "\n"


def measure(corner: str, nets: dict[str, Path], work: Path = WORK) -> dict[str, float]:
    m = ngspice.measures(ngspice.run(deck(corner, nets), f"vernier_{corner}", Path(work) / corner))
    slow, fast = (m["sr"] + m["sf"]) / 2, (m["fr"] + m["ff"]) / 2
    return {"slow": slow, "fast": fast, "diff": slow - fast}


def run(gds_dir: Path = BUILD / "gds") -> dict[str, dict[str, float]]:
    nets = {c: magic.extract_pex(gds_dir / f"{c}.gds", c, WORK / c) for c in (SLOW, FAST)}
    with ThreadPoolExecutor(len(CORNERS)) as ex:
        return dict(zip(CORNERS, ex.map(lambda c: measure(c, nets), CORNERS)))


def section(res: dict[str, dict[str, float]]) -> str:
    tt = res["tt_025C_1v80"]["diff"]
    rows = ["## Vernier pair (vdly_slow, vdly_fast)", "",
            f"Stated resolution at tt: slow - fast = {TARGET * 1e12:.0f} ps +- {TARGET_TOL * 100:.0f} % per element, "
            f"each element third in a line of four of its kind, every output also loaded by {SAMPLE_LOAD * 1e15:.0f} fF "
            "(the sampling flip-flop), extracted netlists with parasitic C, mean of rise and fall.", "",
            "| corner | slow ps | fast ps | slow - fast ps | vs tt |", "|---|---|---|---|---|"]
    for c, r in res.items():
        rows.append(f"| {c} | {r['slow'] * 1e12:.1f} | {r['fast'] * 1e12:.1f} | {r['diff'] * 1e12:.1f} | "
                    f"{100 * (r['diff'] / tt - 1):+.1f} % |")
    return "\n".join(rows) + "\n"


def write(out: Path = ROOT / "reports" / "codes.md", cres: dict | None = None) -> Path:
    """reports/codes.md: the code tables (`cres`, the code bench's results, run here if not
    given: the docs stage passes the ones its datasheets use, so the bench runs once) and the
    vernier pair."""
    from unro.char import codes
    res, cres = run(), cres if cres is not None else codes.run()
    bad = codes.check(cres)
    text = ["# Delay codes and the vernier pair", "", codes.section(cres), section(res)]
    out.write_text("\n".join(text))
    if bad:
        raise RuntimeError("code check failed: " + "; ".join(bad))
    return out
