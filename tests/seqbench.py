"""An independent bench for the sequential cells' constraints: which value a flip-flop or latch is
left holding when its data (or clear) pin moves a given time from the reference edge.

Why it exists: the Liberty's setup, hold, recovery and removal tables come from unro.char.seqchar;
a test that re-ran that code would repeat any error in it (a data edge filed under the wrong
constraint passed every gate that way). This bench shares nothing with unro.char: its own deck,
its own stimulus, its own verdict (the output's final value, no push-out), its own reading of the
corner name. It shares the netlist only: Magic's extraction with parasitic C of the cell as built.

One experiment: the cell first holds the value opposite to the one the reference edge stores; the
pin under test then moves at `t` ns after the reference edge's 50 % point (its own 50 % point;
negative: before). The end value tells which side of the cell's flip point `t` lies on;
flip_points bisects `t` per experiment until the two sides are RESOLUTION apart, first within a
window the caller gives (where the entries under test say the flip point should be), and over
the experiment's whole span wherever the flip point is not in that window.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from unro.tools import ngspice

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / \
    "combined" / "sky130.lib.spice"


def lib_line(sec: str) -> str:
    """The deck line for section `sec` of MODELS, through ngspice.section_lib's one-section copy
    (6.7 s less per deck; tests/test_tools.py holds the copy's results equal to the kit file's)."""
    return f".lib {ngspice.section_lib(sec, MODELS)} {sec}"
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
class Probe:
    """A flip point to find: ``pin`` making edge ``edge`` ('rise' | 'fall') at ``slew`` ns (20-80 %),
    the reference edge at ``ref_slew``."""
    pin: str
    edge: str
    slew: float
    ref_slew: float

    @property
    def pulse(self) -> bool:
        """A pulse-width probe: ``edge`` 'high' or 'low', the pulse of ``pin`` at ``slew``."""
        return self.edge in ("high", "low")

    @property
    def kept(self) -> str:
        """The comparison of the output's end voltage with mid-supply that holds on the upper side
        of the bisection: the cell kept what it held just after the reference edge (D's old value,
        high before a fall; the cleared 0 when R lets go); for a pulse, the pulse did its work (the
        clock or enable stored D's 1; the clear cleared)."""
        if self.pulse:
            return "<" if self.pin == "R" else ">"
        return ">" if self.pin == "D" and self.edge == "fall" else "<"

    def span(self, w: float) -> tuple[float, float]:
        """ns, the bisection's start: -w .. w; a pulse's width from its own ramp (narrower, its
        points would not be in order) to 1.5 ns wider."""
        if self.pulse:
            r = self.slew / 0.6
            return r + 0.0005, r + 1.5
        return -w, w


RESOLUTION = 0.0005      # ns: the bisection stops when each bracket is this narrow


def _step(t50: float, v0: float, v1: float, slew: float) -> list[tuple[float, float]]:
    r = slew / 0.6                       # full ramp of a 20-80 % slew
    return [(t50 - r / 2, v0), (t50 + r / 2, v1)]


def stimulus(kind: str, p: Probe, t1: float, tv: float, te: float, vdd: float) -> dict[str, list]:
    """pin -> PWL points (ns, V) of one experiment whose pin under test moves at te; its last two
    points are that move. ``kind`` 'ff' (reference: CLK rising) or 'latch' (G falling; R the
    active-high clear). t1: the set-up capture; tv: D moves to the value the edge stores."""
    before, after = (0.0, vdd) if p.edge == "rise" else (vdd, 0.0)
    if p.pin == "D":
        # the cell first holds `after`; the edge at te stores `before`; D then moves back
        d = [(0, after)] + _step(tv, after, before, p.slew) + _step(te, before, after, p.slew)
        if kind == "ff":
            ck = [(0, 0)] + _step(t1, 0, vdd, FAST) + _step(t1 + 0.6, vdd, 0, FAST) + _step(te, 0, vdd, p.ref_slew)
            return {"CLK": ck, "D": d}
        g = [(0, 0)] + _step(t1, 0, vdd, FAST) + _step(te, vdd, 0, p.ref_slew)
        return {"G": g, "R": [(0, 0)], "D": d}
    if p.pulse:
        # the pulse starts at te (mid-ramp); its last two points, the other edge, move with the
        # width: at 0 they sit on the first edge, so the bisection adds x = the width (mid to mid)
        r = p.slew / 0.6
        lo, hi = (0.0, vdd) if p.edge == "high" else (vdd, 0.0)
        pulse = [(te - r / 2, lo), (te + r / 2, hi), (te - r / 2, hi), (te + r / 2, lo)]
        store0 = _step(t1, 0, vdd, FAST) + _step(t1 + 0.6, vdd, 0, FAST)     # a first pulse: D's 0
        d_up = [(0, 0)] + _step(tv, 0, vdd, FAST)
        if kind == "ff" and p.pin == "CLK" and p.edge == "high":
            return {"CLK": [(0, 0)] + store0 + pulse, "D": d_up}
        if kind == "ff" and p.pin == "CLK":        # CLK high since t1 (it stored 0); low for x
            return {"CLK": [(0, 0)] + _step(t1, 0, vdd, FAST) + pulse, "D": d_up}
        if kind == "latch" and p.pin == "G":
            return {"G": [(0, 0)] + store0 + pulse, "D": d_up, "R": [(0, 0)]}
        if kind == "latch" and p.pin == "R":       # the latch holds 1 (G pulsed with D high)
            return {"G": [(0, 0)] + store0, "D": [(0, vdd)], "R": [(0, 0)] + pulse}
    if p.pin == "R" and kind == "latch" and p.edge == "fall":
        # D high, the latch open and cleared (R high); G closes at te, R lets go then
        g = [(0, 0)] + _step(t1, 0, vdd, FAST) + _step(te, vdd, 0, p.ref_slew)
        return {"G": g, "D": [(0, vdd)], "R": [(0, vdd)] + _step(te, vdd, 0, p.slew)}
    raise ValueError(f"no experiment for {p} on a {kind}")


def _session(cell: str, kind: str, spice: Path, corner: str, probes: list[Probe],
             spans: list[tuple[float, float]], work: Path, tag: str) -> dict[int, tuple[float, float]]:
    """One ngspice session: one copy per probe, each bracket ``spans[j]`` halved per transient until
    every one is RESOLUTION narrow; index -> (a, b). The timeline is as long as the spans need:
    the pin under test moves no earlier than 1.5 ns after every earlier ramp has ended, and the
    output is read 4 ns after the last move has ended."""
    import math
    ports = ngspice.subckt_ports(spice, cell)
    sec, temp, vdd = corner_of(corner)
    ramp = max(p.slew / 0.6 for p in probes)                # the slowest move, full ramp
    ref = max(p.ref_slew / 0.6 for p in probes)             # the slowest reference edge
    first, last = min(lo for lo, _ in spans), max(hi for _, hi in spans)
    t1 = 0.2                                   # the set-up capture
    tv = t1 + 1.5                              # the data moves to the value the edge stores
    te = tv + 1.5 + ramp + ref + max(0.0, -first)      # the reference edge, 50 % point
    t_end = te + max(0.0, last) + ramp + 4.0
    ls = [f"* independent constraint bench {cell} {corner}", lib_line(sec), f".include {spice}",
          f".temp {temp}", f"vdd vdd 0 {vdd}"]
    ctl = [".control", "set noaskquit"]
    ctl += [f"let a{j} = {lo:.6f}\nlet b{j} = {hi:.6f}\nlet x{j} = 0" for j, (lo, hi) in enumerate(spans)]
    width = max(hi - lo for lo, hi in spans)
    ctl += ["let it = 0", f"while it < {max(1, math.ceil(math.log2(width / RESOLUTION)))}"]
    for j, p in enumerate(probes):
        src = stimulus(kind, p, t1, tv, te, vdd)
        net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        for pin, pts in src.items():
            if pin == p.pin:                   # the move under test at the middle of its span
                x0 = sum(spans[j]) / 2
                pts = pts[:-2] + [(t + x0, v) for t, v in pts[-2:]]
            ls.append(f"v{j}{pin.lower()} n{j}{pin.lower()} 0 pwl({' '.join(f'{t:.6f}n {v:.4f}' for t, v in pts)})")
            net[pin] = f"n{j}{pin.lower()}"
        out = next(q for q in ports if q not in net)
        net[out] = f"q{j}"
        ls += [f"xc{j} {' '.join(net[q] for q in ports)} {cell}", f"cl{j} q{j} 0 {LOAD_FF}f"]
        # the move under test (the last two points of its pin) shifted to te + x
        *fixed, (t0, v0), (t_1, v1) = src[p.pin]
        ctl += [f"let x{j} = (a{j} + b{j}) / 2",
                f"let s{j}a = ({t0:.6f} + x{j}) * 1e-9", f"let s{j}b = ({t_1:.6f} + x{j}) * 1e-9",
                f"alter @v{j}{p.pin.lower()}[pwl] = [ {' '.join(f'{t * 1e-9:.6e} {v:.4f}' for t, v in fixed)} "
                f"$&s{j}a {v0:.4f} $&s{j}b {v1:.4f} ]"]
    ctl += [f"save {' '.join(f'q{j}' for j in range(len(probes)))}", f"tran 0.002n {t_end:.4f}n 0 {TMAX}n"]
    for j, p in enumerate(probes):
        ctl += [f"meas tran end{j} find v(q{j}) at={t_end - 0.01:.4f}n",
                f"if end{j} {p.kept} {vdd / 2}", f"  let b{j} = x{j}", "else", f"  let a{j} = x{j}", "end"]
    ctl += ["destroy all", "let it = it + 1", "end"]
    ctl += [f"echo @@FLIP {j} $&a{j} $&b{j}" for j in range(len(probes))]
    log = ngspice.run("\n".join(ls + ctl + [".endc", ".end"]) + "\n", f"{cell}_{corner}_{tag}", work)
    got = {int(m[1]): (float(m[2]), float(m[3])) for m in re.finditer(r"^@@FLIP (\d+) (\S+) (\S+)", log, re.M)}
    for j, p in enumerate(probes):
        if j not in got:
            raise RuntimeError(f"{cell} {corner} {p}: no result; see {work}")
    return got


def flip_points(cell: str, kind: str, spice: Path, corner: str, probes: list[Probe], work: Path,
                tag: str = "flip", windows: dict[Probe, tuple[float, float]] | None = None
                ) -> dict[Probe, tuple[float, float]]:
    """Probe -> (a, b), ns: the pin moving at a after the reference edge changes what the cell ends
    with, at b it no longer does (b - a <= RESOLUTION). One ngspice session bisects every probe.

    ``windows``: where to look first (ns, within the probe's span), to save transients. A window
    end that never moved means the flip point lies outside that window: those probes are bisected
    again over their whole span, so a window changes how long the search takes, never its answer.
    A bracket end of the whole span that never moved fails (no flip point in the span)."""
    w = 0.6 + max(p.slew / 0.6 + p.ref_slew / 0.6 for p in probes)       # the whole search: -w .. w
    full = [p.span(w) for p in probes]
    spans = []
    for p, (lo, hi) in zip(probes, full):
        a, b = (windows or {}).get(p, (lo, hi))
        a, b = max(lo, a), min(hi, b)
        spans.append((a, b) if b - a > RESOLUTION else (lo, hi))
    got = _session(cell, kind, spice, corner, probes, spans, work, tag)
    # outside its window: an end of a narrowed window that never moved
    again = [j for j in range(len(probes))
             if (got[j][1] >= spans[j][1] - 1e-6 and spans[j][1] < full[j][1] - 1e-6)
             or (got[j][0] <= spans[j][0] + 1e-6 and spans[j][0] > full[j][0] + 1e-6)]
    if again:
        more = _session(cell, kind, spice, corner, [probes[j] for j in again], [full[j] for j in again],
                        work, f"{tag}_whole")
        got |= {j: more[i] for i, j in enumerate(again)}
    out = {}
    for j, p in enumerate(probes):
        a, b = got[j]
        lo, hi = full[j]
        # a pulse that works at its narrowest (its own ramp) has its flip point there or below:
        # (lo, b) says so; any other bracket end that never moved means no flip point in the span
        if b >= hi - 1e-6 or (a <= lo + 1e-6 and not p.pulse):
            raise RuntimeError(f"{cell} {corner} {p}: no flip point within {lo:.3f} .. {hi:.3f} ns; see {work}")
        out[p] = (a, b)
    return out
