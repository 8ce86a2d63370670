"""The extracted ring: the routed DCO (our cells and the routed wires, R and C, from Magic) in
ngspice, its frequency for every coarse code 0..8 at fine 0 and every fine code 0..8 at coarse 4.

The block is extracted flat with extresist (Magic's extresist fails on the hierarchy's empty tap
cells), then cut down to the DCO: every device and resistor reachable from the DCO's ports through
signal nets (never through a rail). A coupling capacitor to a net outside the cut keeps its value,
its far end tied to ground. The supplies are ideal at every device (the rails' resistance is
dropped): the table is about the ring's own wires.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from unro.tech.corners import CORNERS
from unro.tools import magic, ngspice

#: the block's DCO ports (flow/dcotdc/dcotdc.v)
START, OUT = "start", "dco_out"
BITS = 8
SETTLE_PERIODS, MEASURE_PERIODS = 3, 4
TSTEP, TMAX = 5, 5           # ps: output step, largest internal step (a ring edge is ~50 ps)
POWER_HI = re.compile(r"(^|\.)(VPWR|VPB)$")
POWER_LO = re.compile(r"(^|\.)(VGND|VNB)$")


def codes() -> list[tuple[int, int]]:
    """(coarse, fine) thermometer codes: coarse 0..8 at fine 0, then fine 0..8 at coarse 4."""
    return [(c, 0) for c in range(BITS + 1)] + [(4, f) for f in range(BITS + 1)]


def _base(node: str) -> str:
    return re.sub(r"\.[tn]\d+$", "", node)


def _power(node: str) -> str | None:
    b = _base(node)
    if POWER_HI.search(b):
        return "vpwr"
    if POWER_LO.search(b):
        return "0"
    return None


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def cut(spice: Path, seeds: list[str]) -> tuple[list[str], int]:
    """Element lines of the part of the flat netlist reachable from ``seeds`` (net names), with
    rails renamed to vpwr / 0; and the number of transistors kept."""
    lines = [l for l in _logical_lines(Path(spice).read_text()) if l and l[0] in "XRC"]
    elems = []
    for l in lines:
        f = l.split()
        nets = f[1:5] if f[0][0] == "X" else f[1:3]
        elems.append((f, nets))
    adj: dict[str, set[int]] = {}
    for i, (f, nets) in enumerate(elems):
        if f[0][0] == "C":
            continue                  # capacitors never join two nets into the cut
        for n in nets:
            if _power(n) is None:
                adj.setdefault(n, set()).add(i)
    keep_nodes = {n for n in adj if _base(n) in seeds}
    todo = list(keep_nodes)
    keep: set[int] = set()
    while todo:
        n = todo.pop()
        for i in adj.get(n, ()):
            if i in keep:
                continue
            keep.add(i)
            for m in elems[i][1]:
                if _power(m) is None and m not in keep_nodes:
                    keep_nodes.add(m)
                    todo.append(m)
    out, devices = [], 0
    for i, (f, nets) in enumerate(elems):
        if f[0][0] == "C":
            if not any(n in keep_nodes for n in nets):
                continue
        elif i not in keep:
            continue
        k = 5 if f[0][0] == "X" else 3
        mapped = [(_power(n) or (n if n in keep_nodes else "0")) for n in nets]
        if f[0][0] == "C" and mapped[0] == mapped[1]:
            continue
        devices += f[0][0] == "X"
        out.append(" ".join([f[0]] + [_esc(n) for n in mapped] + f[k:]))
    return out, devices


def _esc(n: str) -> str:
    return n.replace("[", "_").replace("]", "_")


def deck(corner: str, elements: list[str], chunk: list[tuple[int, int]], t_stop: float) -> str:
    """One transient per code of ``chunk``, each ended by ngspice's ``autostop`` once the .meas
    lines (which alone it watches) have their value: the t_stop a slow corner's slowest code needs
    is up to twice what a fast code needs. The same edges are then measured again from .control,
    whose print keeps 7 digits (the .meas print 6, a few ppm of the frequency). A code that does
    not oscillate runs to ``t_stop`` and misses them."""
    lib, temp, vdd = CORNERS[corner]
    a, z = SETTLE_PERIODS + 1, SETTLE_PERIODS + 1 + MEASURE_PERIODS
    ls = [f"* unro: extracted DCO ring, corner {corner}", ngspice.lib_line(lib), f".temp {temp}",
          ".option nomod nopage autostop", f"vdd vpwr 0 {vdd}", f"vstart {START} 0 pwl(0 0 0.1n 0 0.12n {vdd})",
          f".meas tran t_a when v({OUT})={vdd / 2} rise={a}", f".meas tran t_z when v({OUT})={vdd / 2} rise={z}"]
    for b in range(BITS):
        ls += [f"vc{b} coarse_{b}_ 0 0", f"vf{b} fine_{b}_ 0 0"]
    ls += [f"cload {OUT} 0 5f"] + elements
    ls += [".control", "set noaskquit"]
    for c, f in chunk:
        ls += [f"alter vc{b} dc={vdd if b < c else 0}" for b in range(BITS)]
        ls += [f"alter vf{b} dc={vdd if b < f else 0}" for b in range(BITS)]
        # the .meas lines are evaluated after each tran: their results follow the code's mark
        ls += [f"echo @@CODE {c} {f}", f"tran {TSTEP}p {t_stop}n 0 {TMAX}p",
               f"meas tran p_a when v({OUT})={vdd / 2} rise={a}", f"meas tran p_z when v({OUT})={vdd / 2} rise={z}"]
    return "\n".join(ls + [".endc", ".end"]) + "\n"


@dataclass
class RingPoint:
    coarse: int
    fine: int
    mhz: float


def frequencies(spice: Path, corner: str, work: Path, *, t_stop: float = 30.0, parts: int = 4) -> list[RingPoint]:
    """MHz per code at ``corner``: the codes in ``parts`` ngspice processes at once."""
    elements, _ = cut(spice, [START, OUT] + [f"coarse[{b}]" for b in range(BITS)] + [f"fine[{b}]" for b in range(BITS)])
    elements = [e.replace("[", "_").replace("]", "_") for e in elements]
    cs = list(dict.fromkeys(codes()))      # (4, 0) is in both sweeps: simulated once
    chunks = [cs[i::parts] for i in range(parts)]

    def one(k: int) -> list[RingPoint]:
        log = Path(work) / corner / f"ring_{corner}_{k}.log"
        try:
            text = ngspice.run(deck(corner, elements, chunks[k], t_stop), f"ring_{corner}_{k}", Path(work) / corner)
        except magic.ToolError as e:    # a measure that finds no edge is an error line of ngspice's
            text = log.read_text(errors="replace") if log.is_file() else ""
            before = text[:text.index("failed!")] if "failed!" in text else ""     # the first failed measure
            code = re.findall(r"^@@CODE (\d+) (\d+)\s*$", before, re.M)
            if code:
                raise magic.ToolError(f"ring {corner} code {code[-1][0]}/{code[-1][1]}: no oscillation in {t_stop} ns", log) from e
            raise
        out = []
        for m in re.finditer(r"^@@CODE (\d+) (\d+)\s*$(.*?)(?=^@@CODE|\Z)", text, re.M | re.S):
            meas = ngspice.measures(m.group(3))
            if "p_a" not in meas or "p_z" not in meas:
                raise magic.ToolError(f"ring {corner} code {m[1]}/{m[2]}: no oscillation in {t_stop} ns", log)
            out.append(RingPoint(int(m[1]), int(m[2]), MEASURE_PERIODS / (meas["p_z"] - meas["p_a"]) / 1e6))
        return out

    with ThreadPoolExecutor(parts) as ex:
        got = {(p.coarse, p.fine): p for r in ex.map(one, range(parts)) for p in r}
    return [got[c] for c in codes()]
