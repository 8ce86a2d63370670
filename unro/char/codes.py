"""Delay against code for the current-starved stage and the DCO stage, from extracted netlists.

Bench (parasitic-C netlists, one ngspice run per corner, corners in parallel): one copy of the cell
per code, each driven by the same ideal ramp (SLEW 20-80 %) and loaded by LOAD, its code pins tied
to the rails. Delay is 50 %-50 %, mean of rise and fall. A code table passes only if the delay
falls strictly with the code at every corner (csdly: S = 0..7; dco: (CE, FE) = 00, 01, 10, 11),
and, for the DCO stage, only if each enable's measured step is the one the cell states: FE the
fine step, CE the coarse (CE's step larger than FE's, at CE = FE = 0).

The same bench runs a faulty copy: the DCO stage with its CE and FE pins swapped at the instance,
which must fail the step check. And the weakest csdly code's output swing is measured under a
square wave at SWING_FREQ into SWING_LOAD (the stated swing, SWING_MIN of VDD, at tt and ss).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from unro import BUILD, ROOT
from unro.tech.corners import CORNERS
from unro.tools import magic, ngspice

CSDLY, DCO = "unro12t_csdly_x1", "unro12t_dco_x1"
CS_BITS = ("S0", "S1", "S2")
DCO_CODES = [(0, 0), (0, 1), (1, 0), (1, 1)]          # (CE, FE), in the order the delay must fall
SLEW = 50e-12
LOAD = 5e-15
SWING_FREQ = 500e6       # stated (tt, ss): csdly at code 0 driving SWING_LOAD keeps SWING_MIN of VDD at this rate
SWING_LOAD = 10e-15
SWING_MIN = 0.95
WORK = BUILD / "codes"


def _copies() -> list[tuple[str, str, dict]]:
    """Instances: (tag, cell, fixed pin levels) per code, plus the swapped-enable DCO copy."""
    out = []
    for code in range(8):
        out.append((f"cs{code}", CSDLY, {b: (code >> i) & 1 for i, b in enumerate(CS_BITS)}))
    for ce, fe in DCO_CODES:
        out.append((f"dco{ce}{fe}", DCO, {"CE": ce, "FE": fe}))
        out.append((f"swp{ce}{fe}", DCO, {"CE": fe, "FE": ce}))    # the fault: pins swapped
    return out


def deck(corner: str, nets: dict[str, Path], names: dict[str, str] | None = None) -> str:
    """The bench; `nets` maps CSDLY and DCO to netlists, `names` to the .subckt each holds when it
    is another cell of the same schematic (a flared twin)."""
    names = {CSDLY: CSDLY, DCO: DCO} | (names or {})
    lib, temp, vdd = CORNERS[corner]
    ramp = SLEW / 0.6
    period = 1 / SWING_FREQ
    ls = [f"* codes {corner}", ngspice.lib_line(lib), f".temp {temp}",
          *[f".include {p}" for p in nets.values()], f"vdd vdd 0 {vdd}", "vss vss 0 0",
          f"vin a 0 pwl(0 0 0.2n 0 {0.2e-9 + ramp:.4e} {vdd} 4.2n {vdd} {4.2e-9 + ramp:.4e} 0)",
          f"vsq sq 0 pulse(0 {vdd} 0.1n {ramp:.4e} {ramp:.4e} {period / 2 - ramp:.4e} {period:.4e})"]
    copies = _copies()
    h = vdd / 2
    for tag, cell, fixed in copies:
        pins = ngspice.subckt_ports(nets[cell], names[cell])
        net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", "A": "a", "Y": f"y_{tag}"}
        net.update({p: ("vdd" if v else "vss") for p, v in fixed.items()})
        ls += [f"x_{tag} {' '.join(net[p] for p in pins)} {names[cell]}", f"c_{tag} y_{tag} 0 {LOAD}",
               f".meas tran {tag}_f trig v(a) val={h} rise=1 targ v(y_{tag}) val={h} fall=1",
               f".meas tran {tag}_r trig v(a) val={h} fall=1 targ v(y_{tag}) val={h} rise=1"]
    # swing: the weakest csdly code under a square wave
    pins = ngspice.subckt_ports(nets[CSDLY], names[CSDLY])
    net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", "A": "sq", "Y": "ysw"} | {b: "vss" for b in CS_BITS}
    t0, t1 = 2 * period, 4 * period
    ls += [f"x_sw {' '.join(net[p] for p in pins)} {names[CSDLY]}", f"c_sw ysw 0 {SWING_LOAD}",
           f".meas tran sw_max max v(ysw) from={t0:.4e} to={t1:.4e}",
           f".meas tran sw_min min v(ysw) from={t0:.4e} to={t1:.4e}"]
    tstop = max(8.5e-9, t1 + 0.1e-9)
    return "\n".join(ls + [f".tran 2p {tstop:.4e}", ".end"]) + "\n"


def measure(corner: str, nets: dict[str, Path], names: dict[str, str] | None = None, work: Path = WORK) -> dict:
    m = ngspice.measures(ngspice.run(deck(corner, nets, names), f"codes_{corner}", Path(work) / corner))
    d = {}
    for tag, _, _ in _copies():
        if f"{tag}_f" not in m or f"{tag}_r" not in m:
            raise RuntimeError(f"codes {corner}: copy {tag} did not switch (measure missing)")
        d[tag] = (m[f"{tag}_f"] + m[f"{tag}_r"]) / 2
    vdd = CORNERS[corner][2]
    return {"delay": d, "swing": (m["sw_max"] - m["sw_min"]) / vdd}


def run(gds_dir: Path = BUILD / "gds") -> dict[str, dict]:
    """The bench at every corner; also saved as ``WORK/result.json`` (the tests read what the docs
    stage measured instead of measuring again)."""
    import json
    nets = {c: magic.extract_pex(Path(gds_dir) / f"{c}.gds", c, WORK / c) for c in (CSDLY, DCO)}
    with ThreadPoolExecutor(len(CORNERS)) as ex:
        res = dict(zip(CORNERS, ex.map(lambda c: measure(c, nets), CORNERS)))
    (WORK / "result.json").write_text(json.dumps(res, indent=1))
    return res


def reversals(delays: list[float]) -> list[int]:
    """Indices k where code k+1 is not strictly faster than code k."""
    return [k for k in range(len(delays) - 1) if not delays[k + 1] < delays[k]]


def csdly_table(r: dict) -> list[float]:
    return [r["delay"][f"cs{c}"] for c in range(8)]


def dco_table(r: dict, prefix: str = "dco") -> list[float]:
    return [r["delay"][f"{prefix}{ce}{fe}"] for ce, fe in DCO_CODES]


def dco_steps(r: dict, prefix: str = "dco") -> tuple[float, float]:
    """(fine, coarse): the delay each enable removes on its own, from CE = FE = 0."""
    d = r["delay"]
    return d[f"{prefix}00"] - d[f"{prefix}01"], d[f"{prefix}00"] - d[f"{prefix}10"]


def check(res: dict[str, dict], prefix: str = "dco") -> list[str]:
    """Every failure: a code reversal at any corner, or an enable whose step is not the stated one."""
    bad = []
    for corner, r in res.items():
        if prefix == "dco":
            for k in reversals(csdly_table(r)):
                bad.append(f"{corner}: csdly code {k + 1} not faster than code {k}")
        for k in reversals(dco_table(r, prefix)):
            a, b = DCO_CODES[k], DCO_CODES[k + 1]
            bad.append(f"{corner}: DCO {'(swapped) ' if prefix != 'dco' else ''}CE,FE={b[0]}{b[1]} not faster than {a[0]}{a[1]}")
        fine, coarse = dco_steps(r, prefix)
        if not (0 < fine < coarse):
            bad.append(f"{corner}: DCO{' (swapped)' if prefix != 'dco' else ''} FE step {fine * 1e12:.1f} ps, "
                       f"CE step {coarse * 1e12:.1f} ps: the cell states 0 < FE step < CE step")
    return bad


def section(res: dict[str, dict]) -> str:
    ps = lambda v: f"{v * 1e12:.1f}"      # noqa: E731
    rows = ["## Current-starved stage (csdly_x1): delay per code S2..S0", "",
            f"Input ramp {SLEW * 1e12:.0f} ps (20-80 %), load {LOAD * 1e15:.0f} fF, extracted netlist with parasitic C, "
            "mean of rise and fall 50 %-50 %. The delay must fall strictly with the code at every corner.", "",
            "| corner | " + " | ".join(str(c) for c in range(8)) + " | monotonic |",
            "|---|" + "---|" * 9]
    for c, r in res.items():
        t = csdly_table(r)
        rows.append(f"| {c} | " + " | ".join(ps(v) for v in t) + f" | {'yes' if not reversals(t) else 'NO'} |")
    rows += ["", "## DCO stage (dco_x1): delay per (CE, FE)", "",
             "Same bench. FE must give the fine step and CE the coarse one (each from CE = FE = 0); "
             "the swapped row is the planted fault (CE and FE pins swapped at the instance), which the "
             "check must reject.", "",
             "| corner | 00 | 01 | 10 | 11 | FE step | CE step | check | swapped: FE step | CE step | check |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in res.items():
        t = dco_table(r)
        f, k = dco_steps(r)
        sf, sk = dco_steps(r, "swp")
        ok = not check({c: r})
        sok = not check({c: r}, "swp")
        rows.append(f"| {c} | " + " | ".join(ps(v) for v in t) + f" | {ps(f)} | {ps(k)} | {'pass' if ok else 'FAIL'} | "
                    f"{ps(sf)} | {ps(sk)} | {'pass' if sok else 'fails, as it must'} |")
    rows += ["", "## Swing of the current-starved stage at its weakest code", "",
             f"Stated: at tt and ss, code 0, a square wave at {SWING_FREQ / 1e6:.0f} MHz into {SWING_LOAD * 1e15:.0f} fF, "
             f"the output swings at least {SWING_MIN * 100:.0f} % of VDD.", "",
             "| corner | swing / VDD |", "|---|---|"]
    for c, r in res.items():
        rows.append(f"| {c} | {r['swing']:.3f} |")
    return "\n".join(rows) + "\n"
