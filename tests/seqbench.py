"""An independent bench for the sequential cells' constraints: which value a flip-flop or latch is
left holding when its data (or clear) pin moves a given time from the reference edge.

Why it exists: the Liberty's setup, hold, recovery and removal tables come from unro.char.seqchar;
a test that re-ran that code would repeat any error in it (a data edge filed under the wrong
constraint passed every gate that way). This bench shares nothing with unro.char: its own deck,
its own stimulus, its own verdict (the output's final value, no push-out), its own reading of the
corner name. It shares the netlist only: Magic's extraction with parasitic C of the cell as built.

One experiment: the cell first holds the value opposite to the one the reference edge stores; the
pin under test then moves at `t` ns after the reference edge's 50 % point (its own 50 % point;
negative: before). The end value tells which side of the cell's flip point `t` lies on.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from unro.tools import ngspice

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / \
    "combined" / "sky130.lib.spice"
LOAD_FF = 8.0           # fF on the output
FAST = 0.01             # ns, 20-80 %: the ramps that only set the cell up
TMAX = 0.005            # ns, the largest time step: finer than the characterisation's 0.01 ns


def corner_of(name: str) -> tuple[str, float, float]:
    """('tt', 25.0, 1.8) from 'tt_025C_1v80': the model section, temperature and supply."""
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)", name)
    if not m:
        raise ValueError(f"{name}: not a corner name of the form tt_025C_1v80")
    return m[1], (-1 if m[2] else 1) * float(m[3]), float(f"{m[4]}.{m[5]}")


@dataclass(frozen=True)
class Move:
    """One experiment: ``pin`` makes edge ``edge`` ('rise' | 'fall') at ``t`` ns after the reference
    edge, at ``slew`` ns (20-80 %); the reference edge at ``ref_slew``."""
    pin: str
    edge: str
    t: float
    slew: float
    ref_slew: float


def _pwl(pts) -> str:
    return "pwl(" + " ".join(f"{t:.6f}n {v:.4f}" for t, v in pts) + ")"


def _step(t50: float, v0: float, v1: float, slew: float) -> list[tuple[float, float]]:
    r = slew / 0.6                       # full ramp of a 20-80 % slew
    return [(t50 - r / 2, v0), (t50 + r / 2, v1)]


def deck(cell: str, kind: str, spice: Path, ports: list[str], corner: str, moves: list[Move]) -> tuple[str, float]:
    """One transient, one copy per move. ``kind`` 'ff' (reference: CLK rising) or 'latch'
    (reference: G falling; R the active-high clear). Returns the deck and its end time (ns)."""
    sec, temp, vdd = corner_of(corner)
    span = max(abs(m.t) + m.slew / 0.6 + m.ref_slew / 0.6 for m in moves)
    t1 = 0.2                                   # the set-up capture
    tv = t1 + 1.5                              # the data moves to the value the edge stores
    te = tv + 1.5 + span                       # the reference edge, 50 % point
    t_end = te + span + 4.0
    ls = [f"* independent constraint bench {cell} {corner}", f".lib {MODELS} {sec}", f".include {spice}",
          f".temp {temp}", f"vdd vdd 0 {vdd}"]
    for j, m in enumerate(moves):
        before, after = (0.0, vdd) if m.edge == "rise" else (vdd, 0.0)
        src: dict[str, list] = {}
        if m.pin == "D":
            # the cell first holds `after`; the edge at te stores `before`; D then moves at te + t
            d = [(0, after)] + _step(tv, after, before, m.slew) + _step(te + m.t, before, after, m.slew)
            if kind == "ff":
                ck = [(0, 0)] + _step(t1, 0, vdd, FAST) + _step(t1 + 0.6, vdd, 0, FAST) + _step(te, 0, vdd, m.ref_slew)
                src = {"CLK": ck, "D": d}
            else:
                g = [(0, 0)] + _step(t1, 0, vdd, FAST) + _step(te, vdd, 0, m.ref_slew)
                src = {"G": g, "D": d, "R": [(0, 0)]}
        elif m.pin == "R" and kind == "latch" and m.edge == "fall":
            # D high, the latch open and cleared (R high); R lets go at te + t, G closes at te
            g = [(0, 0)] + _step(t1, 0, vdd, FAST) + _step(te, vdd, 0, m.ref_slew)
            src = {"G": g, "D": [(0, vdd)], "R": [(0, vdd)] + _step(te + m.t, vdd, 0, m.slew)}
        else:
            raise ValueError(f"{cell}: no experiment for {m}")
        net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        for p, pts in src.items():
            ls.append(f"v{j}{p.lower()} n{j}{p.lower()} 0 {_pwl(pts)}")
            net[p] = f"n{j}{p.lower()}"
        out = next(p for p in ports if p not in net)
        net[out] = f"q{j}"
        ls += [f"xc{j} {' '.join(net[p] for p in ports)} {cell}", f"cl{j} q{j} 0 {LOAD_FF}f"]
    ls += [".control", f"tran 0.002n {t_end:.4f}n 0 {TMAX}n"]
    ls += [f"meas tran end{j} find v(q{j}) at={t_end - 0.01:.4f}n" for j in range(len(moves))]
    return "\n".join(ls + [".endc", ".end"]) + "\n", t_end


def final_values(cell: str, kind: str, spice: Path, corner: str, moves: list[Move], work: Path,
                 tag: str = "bench") -> list[float]:
    """The output's final voltage (V) of each move, in order; an experiment whose output ends
    within 20 % of VDD of mid-supply is undecided and raises."""
    ports = ngspice.subckt_ports(spice, cell)
    text, _ = deck(cell, kind, spice, ports, corner, moves)
    log = ngspice.run(text, f"{cell}_{corner}_{tag}", work)
    got = ngspice.measures(log)
    vdd = corner_of(corner)[2]
    out = []
    for j, m in enumerate(moves):
        if f"end{j}" not in got:
            raise RuntimeError(f"{cell} {corner} {m}: no end value in {work}")
        v = got[f"end{j}"]
        if abs(v - vdd / 2) < 0.3 * vdd:
            raise RuntimeError(f"{cell} {corner} {m}: output ends at {v:.3f} V, undecided; see {work}")
        out.append(v)
    return out


def kept_before(edge: str, v: float, vdd: float, pin: str = "D") -> bool:
    """Whether the cell ended holding what it held just after the reference edge (the pin's moving
    it came too late to change that): D's old value, or the cleared 0 when R lets go."""
    if pin == "R":
        return v < vdd / 2
    return (v > vdd / 2) == (edge == "fall")


@dataclass(frozen=True)
class Probe:
    """A flip point to find: ``pin`` making edge ``edge`` at ``slew`` ns, the reference at ``ref_slew``."""
    pin: str
    edge: str
    slew: float
    ref_slew: float


RESOLUTION = 0.0005      # ns: the bisection stops when each bracket is this narrow


def flip_points(cell: str, kind: str, spice: Path, corner: str, probes: list[Probe], work: Path,
                tag: str = "flip") -> dict[Probe, tuple[float, float]]:
    """Probe -> (a, b), ns: the pin moving at a after the reference edge changes what the cell ends
    with, at b it no longer does (b - a <= RESOLUTION). One ngspice session: one copy per probe,
    every bracket halved per transient; a bracket end that never moved fails (the flip point lay
    outside the search)."""
    import math
    ports = ngspice.subckt_ports(spice, cell)
    w = 0.6 + max(p.slew / 0.6 + p.ref_slew / 0.6 for p in probes)       # the search: -w .. w
    moves = [Move(p.pin, p.edge, 0.0, p.slew, p.ref_slew) for p in probes]
    text, t_end = deck(cell, kind, spice, ports, corner,
                       [Move(m.pin, m.edge, w, m.slew, m.ref_slew) for m in moves])
    vdd = corner_of(corner)[2]
    head, _, _ = text.partition(".control")
    lines = head.splitlines()
    steps = math.ceil(math.log2(2 * w / RESOLUTION))
    ctl = [".control", "set noaskquit"]
    ctl += [f"let a{j} = {-w:.6f}" for j in range(len(probes))]
    ctl += [f"let b{j} = {w:.6f}" for j in range(len(probes))]
    ctl += [f"let x{j} = 0" for j in range(len(probes))]
    ctl += ["let it = 0", f"while it < {steps}"]
    for j, m in enumerate(moves):
        src = f"v{j}{m.pin.lower()}"
        line = next(ln for ln in lines if ln.startswith(src + " "))
        pts = re.findall(r"(\S+)n (\S+)", line[line.index("pwl(") + 4:-1])
        # the last two points are the move under test, written at t = w: shift them by x - w
        fixed = [f"{float(t) * 1e-9:.6e} {v}" for t, v in pts[:-2]]
        (t0, v0), (t1, v1) = pts[-2:]
        ctl += [f"let x{j} = (a{j} + b{j}) / 2",
                f"let s{j}a = ({float(t0) - w:.6f} + x{j}) * 1e-9", f"let s{j}b = ({float(t1) - w:.6f} + x{j}) * 1e-9",
                f"alter @{src}[pwl] = [ {' '.join(fixed)} $&s{j}a {v0} $&s{j}b {v1} ]"]
    ctl += [f"save {' '.join(f'q{j}' for j in range(len(probes)))}", f"tran 0.002n {t_end:.4f}n 0 {TMAX}n"]
    for j, p in enumerate(probes):
        kept = f"end{j} {'>' if (p.edge == 'fall' and p.pin != 'R') else '<'} {vdd / 2}"
        ctl += [f"meas tran end{j} find v(q{j}) at={t_end - 0.01:.4f}n",
                f"if {kept}", f"  let b{j} = x{j}", "else", f"  let a{j} = x{j}", "end"]
    ctl += ["destroy all", "let it = it + 1", "end"]
    ctl += [f"echo @@FLIP {j} $&a{j} $&b{j}" for j in range(len(probes))]
    log = ngspice.run("\n".join(lines + ctl + [".endc", ".end"]) + "\n", f"{cell}_{corner}_{tag}", work)
    got = {int(m[1]): (float(m[2]), float(m[3])) for m in re.finditer(r"^@@FLIP (\d+) (\S+) (\S+)", log, re.M)}
    out = {}
    for j, p in enumerate(probes):
        if j not in got:
            raise RuntimeError(f"{cell} {corner} {p}: no result; see {work}")
        a, b = got[j]
        if a <= -w + 1e-6 or b >= w - 1e-6:
            raise RuntimeError(f"{cell} {corner} {p}: no flip point within +-{w:.3f} ns; see {work}")
        out[p] = (a, b)
    return out
