"""Stage-delay mismatch from the kit's Monte Carlo mismatch models (reports/mismatch.md).

The kit's `tt_mm` section switches on device mismatch (MC_MM_SWITCH = 1, process spread off): the
threshold and mobility of every nfet_01v8/pfet_01v8 instance take their own AGAUSS draw, scaled
by 1/sqrt(W L). Magic writes each device as an instance of the kit's model subcircuit, so N copies
of a cell's extracted netlist in one deck are N independent samples; one transient measures them
all. The seed is fixed, so the figures repeat run to run.

Bench per cell (extracted netlist with parasitic C, tt 25 C 1.80 V): SAMPLES copies, each driven
by the same ideal ramp (SLEW, 20-80 %) and loaded by LOAD x drive, code and enable pins tied;
the delay 50 %-50 % of each copy, rise and fall. The vernier pair's difference is slow copy k
minus fast copy k (independent copies: its sigma is the root sum of both). One ngspice process
per cell, cells in parallel.
"""
from __future__ import annotations

import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from unro import BUILD, ROOT
from unro.char import codes, vernier
from unro.source.library import cells
from unro.source.logic import arcs
from unro.tech.corners import CORNERS, drive
from unro.tools import magic, ngspice

SAMPLES = 200
SEED = 1
CORNER = "tt_025C_1v80"
SLEW = 53e-12
LOAD = 4e-15            # per unit drive: about a fan-out of four x1 inputs
INVERTERS = ["unro12t_inv_x1", "unro12t_inv_x2", "unro12t_inv_x4", "unro12t_inv_x8"]
DELAY_CELLS = ["unro12t_dly_x1", "unro12t_dly_x2"]
WORK = BUILD / "mismatch"


@dataclass
class Bench:
    """One state of one cell: `fixed` pin levels besides the ramped input A. A `chain` bench puts
    each sample third in a line of four of its kind, as the vernier bench does (its outputs loaded
    by the sampling flip-flop's SAMPLE_LOAD): the stage sees the slew and load a vernier line gives it."""
    tag: str
    cell: str
    fixed: dict[str, int]
    chain: bool = False


def benches() -> list[Bench]:
    out = []
    for name in INVERTERS + DELAY_CELLS:
        arc = next(a for a in arcs(cells()[name]) if a.pin == "A")
        out.append(Bench(name.removeprefix("unro12t_"), name, {p: int(v) for p, v in arc.side}))
    for name in (vernier.SLOW, vernier.FAST):
        out.append(Bench(name.removeprefix("unro12t_"), name, {}, chain=True))
    for code in range(8):
        out.append(Bench(f"csdly_x1 S={code}", codes.CSDLY,
                         {b: (code >> i) & 1 for i, b in enumerate(codes.CS_BITS)}))
    for ce, fe in codes.DCO_CODES:
        out.append(Bench(f"dco_x1 CE={ce} FE={fe}", codes.DCO, {"CE": ce, "FE": fe}))
    return out


def deck(bench: Bench, net: Path, n: int = SAMPLES, seed: int = SEED) -> str:
    """Copy k of the bench: stage x{k}, input i{k}, output y{k} (a chain's third stage: the first
    two and the last are copies too, and draw their own mismatch). Only the nodes measured are
    saved (200 copies of a large cell otherwise hold gigabytes of vectors)."""
    lib, temp, vdd = CORNERS[CORNER]
    ramp = SLEW / 0.6
    h = vdd / 2
    inv = (cells()[bench.cell].function or "").startswith("!")
    ls = [f"* mismatch {bench.tag} {CORNER}, {n} samples", f".lib {ngspice.MODELS} {lib}_mm", f".temp {temp}",
          f".option seed={seed}", f".include {net}", f"vdd vdd 0 {vdd}", "vss vss 0 0",
          f"vin a 0 pwl(0 0 0.2n 0 {0.2e-9 + ramp:.4e} {vdd} 2.2n {vdd} {2.2e-9 + ramp:.4e} 0)"]
    pins = ngspice.subckt_ports(net, bench.cell)
    load = (vernier.SAMPLE_LOAD if bench.chain else LOAD) * drive(bench.cell)
    saves = ["v(a)"]

    def stage(name: str, a: str, y: str) -> list[str]:
        m = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", "A": a, "Y": y}
        m.update({p: "vdd" if v else "vss" for p, v in bench.fixed.items()})
        return [f"{name} {' '.join(m.get(p, f'nc_{name}_{p}') for p in pins)} {bench.cell}", f"c_{name} {y} 0 {load:.4e}"]

    for k in range(n):
        i, y = (f"i{k}", f"y{k}") if bench.chain else ("a", f"y{k}")
        if bench.chain:
            ls += stage(f"xa{k}", "a", f"p{k}") + stage(f"xb{k}", f"p{k}", i) + stage(f"xd{k}", y, f"q{k}")
        ls += stage(f"x{k}", i, y)
        saves += [f"v({i})", f"v({y})"] if bench.chain else [f"v({y})"]
        # the edge into the stage that makes each output edge (inverting: the opposite one)
        fall_in, rise_in = ("rise", "fall") if inv else ("fall", "rise")
        ls += [f".meas tran f{k} trig v({i}) val={h} {fall_in}=1 targ v({y}) val={h} fall=1",
               f".meas tran r{k} trig v({i}) val={h} {rise_in}=1 targ v({y}) val={h} rise=1"]
    return "\n".join(ls + [".save " + " ".join(dict.fromkeys(saves)), ".tran 2p 4.4n", ".end"]) + "\n"


def run_bench(bench: Bench, net: Path, work: Path, n: int = SAMPLES) -> dict[str, list[float]]:
    """{"rise": [s]*n, "fall": [s]*n} of the copies."""
    name = "mm_" + bench.tag.replace(" ", "_").replace("=", "")
    m = ngspice.measures(ngspice.run(deck(bench, net, n), name, Path(work)))
    miss = [k for k in range(n) if f"r{k}" not in m or f"f{k}" not in m]
    if miss:
        raise RuntimeError(f"mismatch {bench.tag}: copies {miss[:5]} did not switch (see {work}/{name}.log)")
    return {"rise": [m[f"r{k}"] for k in range(n)], "fall": [m[f"f{k}"] for k in range(n)]}


def run(gds_dir: Path = BUILD / "gds", work: Path = WORK, n: int = SAMPLES,
        only: list[str] | None = None) -> dict[str, dict]:
    """{bench tag: {"rise": [...], "fall": [...]}} for every bench (or the tags in `only`)."""
    bs = [b for b in benches() if only is None or b.tag in only]
    names = sorted({b.cell for b in bs})
    with ThreadPoolExecutor(8) as ex:
        nets = dict(zip(names, ex.map(lambda c: magic.extract_pex(Path(gds_dir) / f"{c}.gds", c,
                                                                   Path(work) / "ext" / c), names)))
        res = ex.map(lambda b: run_bench(b, nets[b.cell], Path(work) / "sim", n), bs)
        return {b.tag: r for b, r in zip(bs, res)}


def stats(xs: list[float]) -> tuple[float, float]:
    return statistics.fmean(xs), statistics.stdev(xs)


def report(res: dict[str, dict], n: int = SAMPLES) -> str:
    ls = ["# Stage mismatch (kit Monte Carlo mismatch models)", "",
          f"{n} samples per cell state from the kit's `tt_mm` section of the continuous models "
          "(`libs.tech/combined/sky130.lib.spice`, our sign-off set): device mismatch on, process spread off, "
          f"25 C, 1.80 V, seed {SEED}. Each sample is a copy of the Magic-extracted netlist (parasitic C) driven "
          f"by an ideal {SLEW * 1e12:.0f} ps ramp (20-80 %) into {LOAD * 1e15:.0f} fF x drive; delay 50 %-50 %. "
          "`python -m unro mismatch` (unro.char.mismatch).", "",
          "| cell, state | rise mean ps | rise sigma ps | fall mean ps | fall sigma ps | mean-delay sigma ps | sigma / mean |",
          "|---|---|---|---|---|---|---|"]
    ls += [row(tag, r) for tag, r in res.items()]
    slow, fast = res[vernier.SLOW.removeprefix("unro12t_")], res[vernier.FAST.removeprefix("unro12t_")]
    diff = [(a + b) / 2 - (c + d) / 2 for a, b, c, d in zip(slow["rise"], slow["fall"], fast["rise"], fast["fall"])]
    md, sd = stats(diff)
    ls += ["", "## The vernier pair", "",
           f"Slow minus fast, mean of rise and fall, sample k against sample k (independent copies): mean "
           f"{md * 1e12:.2f} ps, sigma {sd * 1e12:.2f} ps ({100 * sd / md:.1f} % of the step). A vernier TDC sees this "
           f"per tap, uncorrelated between taps: a DNL sigma of about {sd / md:.2f} LSB per code (the vtdc8 cell that "
           "would measure it in place is not built yet, reports/unmet.md).",
           "", "## Code steps under mismatch", "",
           "Copy k draws the same mismatch in every code's deck (the same seed and the same deck structure), so a "
           "step is one stage switched between codes: mean delay at one code minus the next, copy by copy.", "",
           "| step | mean ps | sigma ps |", "|---|---|---|"]
    def mean_of(tag):
        return [(a + b) / 2 for a, b in zip(res[tag]["rise"], res[tag]["fall"])]
    for k in range(7):
        d = [a - b for a, b in zip(mean_of(f"csdly_x1 S={k}"), mean_of(f"csdly_x1 S={k + 1}"))]
        ls.append(f"| csdly_x1 {k} -> {k + 1} | {stats(d)[0] * 1e12:.2f} | {stats(d)[1] * 1e12:.2f} |")
    for label, to in (("fine (FE)", "dco_x1 CE=0 FE=1"), ("coarse (CE)", "dco_x1 CE=1 FE=0")):
        d = [a - b for a, b in zip(mean_of("dco_x1 CE=0 FE=0"), mean_of(to))]
        ls.append(f"| dco_x1 {label} | {stats(d)[0] * 1e12:.2f} | {stats(d)[1] * 1e12:.2f} |")
    return "\n".join(ls) + "\n"


def row(tag: str, r: dict[str, list[float]]) -> str:
    """The report's table row of one bench (a test re-runs one bench and compares its row)."""
    (mr, sr), (mf, sf) = stats(r["rise"]), stats(r["fall"])
    mm, sm = stats([(a + b) / 2 for a, b in zip(r["rise"], r["fall"])])
    return (f"| {tag} | {mr * 1e12:.2f} | {sr * 1e12:.2f} | {mf * 1e12:.2f} | {sf * 1e12:.2f} | "
            f"{sm * 1e12:.2f} | {100 * sm / mm:.2f} % |")


def write(out: Path = ROOT / "reports" / "mismatch.md", gds_dir: Path = BUILD / "gds") -> Path:
    out.write_text(report(run(gds_dir)))
    return out
