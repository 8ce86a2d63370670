"""An independent bench for the sequential cells' setup, hold, recovery, removal and pulse-width
tables: it applies the criteria the README states (*The cells*) to the cells as built.

Why it exists: the Liberty's tables come from unro.char.seqchar; a test that re-ran that code would
repeat any error in it (a data edge filed under the wrong constraint passed every gate that way,
and a bench that only found where the cell stops storing bounded a table from one side: a setup
doubled passed it). This bench shares nothing with unro.char: its own decks, stimulus, reference
delays and verdicts, its own reading of the corner name. It shares the netlist only: Magic's
extraction with parasitic C of the cell as built.

Each experiment is one copy of the cell on its own sources, read by one of two verdicts:

``criterion``  the README's criterion for a constraint entry. The flip-flop: the new value at Q
               within PUSHOUT x the settled clock-to-Q delay of that edge, and kept (setup: D
               arriving ``x`` before the clock edge; hold: D leaving ``x`` after it). The latch:
               setup, Q at the new value within PUSHOUT x the transparent D-to-Q delay after D's
               own 50 % point, and kept; hold, recovery and removal, Q right PUSHOUT x the settled
               G-to-Q delay after the closing edge and at the end, and for hold and removal Q,
               which already shows the value it keeps, moving toward the other rail by no more
               than GLITCH x VDD once the pin moves.
               The settled and transparent delays come from reference copies in the same transient.
``end``        the value the cell ends with: the one the reference edge stores (keeps), or for a
               pulse, the one it leaves when it works.

``run`` simulates experiments at given offsets in one transient; ``bisect`` finds where an
experiment's verdict changes within a window, halving every window per transient. The timeline
depends only on the slowest ramp of the session and on its largest offset when that exceeds
LONGEST, so within that an experiment's verdict does not hang on which others share its session.
The callers keep sessions small (one pair of slews): the copies share one time step, and each
copy's edges add time points to all of them (sessions of every entry of a clock slew took about
twice as long on 2 cores as the same experiments split by data slew, 2026-12-19).

Times: 50 % points, slews 20-80 %; the offset ``x`` of an entry is positive on its safe side.
"""
from __future__ import annotations

import math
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


LOAD_FF = 8.0           # fF on the output (README: the constraint benches' load)
FAST = 0.01             # ns, 20-80 %: the ramps that only set the cell up
TMAX = 0.005            # ns, the largest time step: finer than the characterisation's 0.01 ns
PUSHOUT = 1.10          # README: a 10 % push-out
GLITCH = 0.10           # of VDD: README, the latch's hold and removal
SETTLED = 4.0           # ns the data sits still before the edge in the settled-delay copies
RESOLUTION = 0.001      # ns: a bisection stops when each bracket is this narrow
LONGEST = 1.5           # ns: the offsets (pulse widths) every timeline holds, either side of the edge


def corner_of(name: str) -> tuple[str, float, float]:
    """('tt', 25.0, 1.8) from 'tt_025C_1v80': the model section, temperature and supply."""
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)", name)
    if not m:
        raise ValueError(f"{name}: not a corner name of the form tt_025C_1v80")
    return m[1], (-1 if m[2] else 1) * float(m[3]), float(f"{m[4]}.{m[5]}")


@dataclass(frozen=True)
class Entry:
    """A constraint entry's experiment: ``test`` setup | hold | recovery | removal of ``pin``
    filed under the pin's ``edge`` ('rise' | 'fall'), the pin at ``slew`` and the reference edge
    at ``ref_slew`` (ns, 20-80 %)."""
    test: str
    pin: str
    edge: str
    slew: float
    ref_slew: float

    @property
    def want(self) -> int:
        """The value the reference edge stores and Q must show: setup, the value D moves to; hold,
        the value D leaves; recovery, the 1 of D (the clear let go in time); removal, the cleared 0."""
        if self.test == "setup":
            return int(self.edge == "rise")
        if self.test == "hold":
            return int(self.edge == "fall")
        return int(self.test == "recovery")

    @property
    def sign(self) -> int:
        """-1: the pin moves ``x`` before the reference edge (setup, recovery); +1: after it."""
        return -1 if self.test in ("setup", "recovery") else 1


@dataclass(frozen=True)
class Pulse:
    """A pulse of ``pin`` ('high' or 'low' ``side``) at ``slew``, mid to mid."""
    pin: str
    side: str
    slew: float

    @property
    def floor(self) -> float:
        """ns, the narrowest pulse the stimulus draws: its own full ramp (the pulse just touches
        the rail)."""
        return self.slew / 0.6 + 0.0005


def _ramp(t50: float, v0: float, v1: float, slew: float, k: int = 0) -> list[tuple[float, int, float]]:
    """A ramp through t50 (+ k x): (time, k, V) points; k says how the time moves with x."""
    r = slew / 0.6
    return [(t50 - r / 2, k, v0), (t50 + r / 2, k, v1)]


def stimulus(kind: str, e: Entry, T: dict, vdd: float) -> dict[str, list[tuple[float, int, float]]]:
    """pin -> PWL points (time, k, V): the time is ``time + k x``. ``kind`` 'ff' (CLK rising is
    the reference edge) or 'latch' (G falling; R the active-high clear); T: t1 (the first capture),
    tv (D moves to the value a hold keeps), te (the reference edge's 50 % point)."""
    v = e.want
    a, b = vdd * (1 - v), vdd * v            # Q's value before the edge, and the one it must show
    if kind == "ff":
        if e.pin != "D" or e.test not in ("setup", "hold"):
            raise ValueError(f"no experiment for {e} on a flip-flop")
        ck = [(0, 0, 0)] + _ramp(T["t1"], 0, vdd, FAST) + _ramp(T["t1"] + 0.6, vdd, 0, FAST) \
            + _ramp(T["te"], 0, vdd, e.ref_slew)
        if e.test == "setup":                # D: the old value, the new one x before the edge
            d = [(0, 0, a)] + _ramp(T["te"], a, b, e.slew, -1)
        else:                                # D: the value to store from tv, leaving it x after the edge
            d = [(0, 0, a)] + _ramp(T["tv"], a, b, e.slew) + _ramp(T["te"], b, a, e.slew, 1)
        return {"CLK": ck, "D": d}
    if kind != "latch":
        raise ValueError(f"{kind}: not ff or latch")
    g = [(0, 0, 0)] + _ramp(T["t1"], 0, vdd, FAST) + _ramp(T["te"], vdd, 0, e.ref_slew)   # open, closing at te
    if e.pin == "D" and e.test == "setup":   # open on the old value; the new one x before closing
        return {"G": g, "R": [(0, 0, 0)], "D": [(0, 0, a)] + _ramp(T["te"], a, b, e.slew, -1)}
    if e.pin == "D" and e.test == "hold":    # open on the kept value from tv; D leaves it x after closing
        return {"G": g, "R": [(0, 0, 0)],
                "D": [(0, 0, a)] + _ramp(T["tv"], a, b, e.slew) + _ramp(T["te"], b, a, e.slew, 1)}
    if e.pin == "R" and e.test in ("recovery", "removal") and e.edge == "fall":
        # D high, open, cleared from the start; the clear lets go x before (after) closing
        return {"G": g, "D": [(0, 0, vdd)], "R": [(0, 0, vdd)] + _ramp(T["te"], vdd, 0, e.slew, e.sign)}
    raise ValueError(f"no experiment for {e} on a latch")


def pulse_stimulus(kind: str, p: Pulse, w: float, T: dict, vdd: float) -> tuple[dict, int]:
    """pin -> PWL points (time, 0, V) of a pulse of width ``w`` (mid to mid) from te, and the value
    the cell must end with when the pulse works: the clock or enable stores D's 1, the clear clears."""
    r = p.slew / 0.6
    lo, hi = (0.0, vdd) if p.side == "high" else (vdd, 0.0)
    pulse = [(T["te"] - r / 2, 0, lo), (T["te"] + r / 2, 0, hi), (T["te"] + w - r / 2, 0, hi), (T["te"] + w + r / 2, 0, lo)]
    store0 = _ramp(T["t1"], 0, vdd, FAST) + _ramp(T["t1"] + 0.6, vdd, 0, FAST)     # a first pulse: D's 0
    d_up = [(0, 0, 0)] + _ramp(T["tv"], 0, vdd, FAST)
    if kind == "ff" and p.pin == "CLK" and p.side == "high":
        return {"CLK": [(0, 0, 0)] + store0 + pulse, "D": d_up}, 1
    if kind == "ff" and p.pin == "CLK":        # CLK high since t1 (it stored 0); low for w
        return {"CLK": [(0, 0, 0)] + _ramp(T["t1"], 0, vdd, FAST) + pulse, "D": d_up}, 1
    if kind == "latch" and p.pin == "G" and p.side == "high":
        return {"G": [(0, 0, 0)] + store0 + pulse, "D": d_up, "R": [(0, 0, 0)]}, 1
    if kind == "latch" and p.pin == "R" and p.side == "high":    # the latch holds 1 (G pulsed, D high)
        return {"G": [(0, 0, 0)] + store0, "D": [(0, 0, vdd)], "R": [(0, 0, 0)] + pulse}, 0
    raise ValueError(f"no experiment for {p} on a {kind}")


def _pwl(pts, x: float) -> str:
    return "pwl(" + " ".join(f"{(t + k * x):.6f}n {v:.4f}" for t, k, v in pts) + ")"


def timeline(slow: float, reach: float = LONGEST) -> dict:
    """t1, tv, te, t_end (ns) for ramps no slower than ``slow`` (ns, full ramp) and offsets (pulse
    widths) up to ``reach`` either side of te: the pin moves no earlier than 1.5 ns after every
    set-up ramp has ended and SETTLED after D's move at tv; the output is read 4 ns after the last
    move ended."""
    t1 = 0.2
    tv = t1 + 1.5
    te = tv + max(SETTLED, 1.5 + slow) + reach + slow
    return {"t1": t1, "tv": tv, "te": te, "t_end": te + reach + slow + 4.0}


@dataclass(frozen=True)
class Exp:
    """An experiment: ``what`` (an Entry or a Pulse) at offset (pulse width) ``x`` ns, read by
    ``verdict`` 'criterion' or 'end'."""
    what: Entry | Pulse
    x: float
    verdict: str = "criterion"


def _copy(ls: list, ports: list, cell: str, tag: str, src: dict, x: float) -> str:
    """One copy of the cell on its own sources (times at offset x); returns its output node."""
    net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    for pin, pts in src.items():
        ls.append(f"v{tag}{pin.lower()} n{tag}{pin.lower()} 0 {_pwl(pts, x)}")
        net[pin] = f"n{tag}{pin.lower()}"
    out = next(q for q in ports if q not in net)
    net[out] = f"q{tag}"
    ls += [f"xc{tag} {' '.join(net[q] for q in ports)} {cell}", f"cl{tag} q{tag} 0 {LOAD_FF}f"]
    return f"q{tag}"


def _references(ls, ports, cell, kind, exps, T, vdd) -> tuple[list[str], dict]:
    """Reference copies and their measures: the settled clock-to-Q (flip-flop) or G-to-Q (latch,
    G opening) delay of each value at each reference slew of the criterion experiments, and the
    latch's transparent D-to-Q delay per (value, D slew) of its setup experiments (seconds)."""
    te, half = T["te"], vdd / 2
    meas, refs = [], {}
    crit = [e.what for e in exps if e.verdict == "criterion"]
    for v, cs in sorted({(v, e.ref_slew) for e in crit for v in (0, 1)}):
        a, b = vdd * (1 - v), vdd * v
        k = len(refs)
        clk = "CLK" if kind == "ff" else "G"
        src = {clk: [(0, 0, 0)] + _ramp(T["t1"], 0, vdd, FAST) + _ramp(T["t1"] + 0.6, vdd, 0, FAST)
               + _ramp(te, 0, vdd, cs), "D": [(0, 0, a)] + _ramp(te - SETTLED, a, b, FAST)}
        if kind == "latch":                  # closed on the other value, D at v, G opens at te
            src["R"] = [(0, 0, 0)]
        q = _copy(ls, ports, cell, f"r{k}", src, 0.0)
        meas.append(f"meas tran dr{k} trig v(nr{k}{clk.lower()}) val={half} rise=1 td={te - cs:.6f}n "
                    f"targ v({q}) val={half} {'rise' if v else 'fall'}=1 td={te - cs:.6f}n")
        refs[("settled", v, cs)] = f"dr{k}"
    for v, ds in sorted({(e.want, e.slew) for e in crit if kind == "latch" and e.test == "setup"}):
        a, b = vdd * (1 - v), vdd * v
        k = len(refs)
        src = {"G": [(0, 0, 0)] + _ramp(T["t1"], 0, vdd, FAST), "R": [(0, 0, 0)],
               "D": [(0, 0, a)] + _ramp(te, a, b, ds)}
        q = _copy(ls, ports, cell, f"r{k}", src, 0.0)
        way = "rise" if v else "fall"
        meas.append(f"meas tran dr{k} trig v(nr{k}d) val={half} {way}=1 td={te - ds:.6f}n "
                    f"targ v({q}) val={half} {way}=1 td={te - ds:.6f}n")
        refs[("transparent", v, ds)] = f"dr{k}"
    return meas, refs


def _verdict(j: int, exp: Exp, q: str, kind: str, T: dict, vdd: float, refs: dict, x: str) -> list[str]:
    """Control lines that set ok<j> to 1 when experiment ``exp`` (its offset the control-language
    expression ``x``, ns) passes its verdict, else 0."""
    t_end, half = T["t_end"], vdd / 2
    e = exp.what
    want = e.want if isinstance(e, Entry) else pulse_stimulus(kind, e, 0.2, T, vdd)[1]
    cmp = ">" if want else "<"
    ls = [f"meas tran z{j} find v({q}) at={t_end - 0.01:.6f}n"]
    ok = f"(z{j} {cmp} {half})"
    if exp.verdict == "criterion":
        if kind == "latch" and e.test == "setup":      # from D's own 50 % point, te - x
            ls += [f"let tj{j} = ({T['te']:.6f} - {x}) * 1e-9 + {PUSHOUT} * {refs[('transparent', want, e.slew)]}"]
        else:
            ls += [f"let tj{j} = {T['te']:.6f}e-9 + {PUSHOUT} * {refs[('settled', want, e.ref_slew)]}"]
        ls += [f"if tj{j} > {t_end - 0.02:.6f}e-9", f"  let tj{j} = {t_end - 0.02:.6f}e-9", "end",
               f"meas tran j{j} find v({q}) at=$&tj{j}"]
        ok += f" & (j{j} {cmp} {half})"
        if kind == "latch" and e.test in ("hold", "removal"):
            ls += [f"let tg{j} = ({T['te'] - e.slew / 0.6 / 2:.6f} + {x}) * 1e-9",
                   f"meas tran g{j} {'min' if want else 'max'} v({q}) from=$&tg{j} to={t_end - 0.01:.6f}n"]
            ok += f" & (g{j} {cmp} {vdd * (1 - GLITCH) if want else vdd * GLITCH:.4f})"
    elif exp.verdict != "end":
        raise ValueError(f"{exp.verdict}: not a verdict")
    return ls + [f"if {ok}", f"  let ok{j} = 1", "else", f"  let ok{j} = 0", "end"]


def _session(cell, kind, spice, corner, exps: list[Exp], windows: list | None, work: Path, tag: str,
             resolution: float) -> dict[int, tuple[float, float]]:
    """One ngspice session: fixed experiments (``windows`` None: one transient; each -> (ok, ok))
    or bisected ones (each window halved per transient; each -> (failing, passing) end)."""
    if not exps:
        return {}
    slow = max(max(e.what.slew, getattr(e.what, "ref_slew", 0.0)) / 0.6 for e in exps)
    reach = max([LONGEST] + [max(abs(w) for w in windows[j]) if windows else abs(e.x) for j, e in enumerate(exps)])
    if not Path(spice).is_file():
        raise FileNotFoundError(f"{spice}: no extracted netlist of {cell}")
    sec, temp, vdd = corner_of(corner)
    ports = ngspice.subckt_ports(spice, cell)
    T = timeline(slow, reach)
    ls = [f"* independent constraint bench {cell} {corner}", lib_line(sec), f".include {spice}",
          f".temp {temp}", f"vdd vdd 0 {vdd}"]
    meas, refs = _references(ls, ports, cell, kind, exps, T, vdd)
    ctl, step, judge = [".control", "set noaskquit"], [], []
    for j, exp in enumerate(exps):
        e = exp.what
        x0 = exp.x if windows is None else sum(windows[j]) / 2
        if isinstance(e, Pulse):
            src = pulse_stimulus(kind, e, x0, T, vdd)[0]
        else:
            src = stimulus(kind, e, T, vdd)
        q = _copy(ls, ports, cell, f"e{j}", src, x0)
        if windows is None:
            judge += _verdict(j, exp, q, kind, T, vdd, refs, f"{x0:.6f}")
            continue
        if isinstance(e, Pulse):
            raise ValueError("a pulse is not bisected here")
        lo, hi = windows[j]
        ctl += [f"let a{j} = {lo:.6f}", f"let b{j} = {hi:.6f}"]
        step += [f"let x{j} = (a{j} + b{j}) / 2"]
        for pin, pts in src.items():
            if all(k == 0 for _, k, _ in pts):
                continue
            step += [f"let t{j}{pin.lower()}{n} = ({t:.6f} {'+' if k > 0 else '-'} x{j}) * 1e-9"
                     for n, (t, k, _) in enumerate(pts) if k]
            vec = " ".join((f"$&t{j}{pin.lower()}{n}" if k else f"{t * 1e-9:.6e}") + f" {vv:.4f}"
                           for n, (t, k, vv) in enumerate(pts))
            step.append(f"alter @ve{j}{pin.lower()}[pwl] = [ {vec} ]")
        judge += _verdict(j, exp, q, kind, T, vdd, refs, f"x{j}")
        judge += [f"if ok{j} > 0.5", f"  let b{j} = x{j}", "else", f"  let a{j} = x{j}", "end"]
    keep = sorted(set(re.findall(r"v\((\w+)\)", "\n".join(meas + judge))))
    tran = [f"save {' '.join(keep)}", f"tran 0.002n {T['t_end']:.4f}n 0 {TMAX}n"] + meas + judge
    if windows is None:
        ctl += tran + [f"echo @@R {j} $&ok{j} $&ok{j}" for j in range(len(exps))]
    else:
        width = max(hi - lo for lo, hi in windows)
        ctl += ["let it = 0", f"while it < {max(1, math.ceil(math.log2(width / resolution)))}"] + step + tran
        ctl += ["destroy all", "let it = it + 1", "end"] + [f"echo @@R {j} $&a{j} $&b{j}" for j in range(len(exps))]
    log = ngspice.run("\n".join(ls + ctl + [".endc", ".end"]) + "\n", f"{cell}_{corner}_{tag}", work)
    got = {int(m[1]): (float(m[2]), float(m[3])) for m in re.finditer(r"^@@R (\d+) (\S+) (\S+)", log, re.M)}
    missing = [str(exps[j]) for j in range(len(exps)) if j not in got]
    if missing:
        raise RuntimeError(f"{cell} {corner}: no result for {', '.join(missing)}; see {work}")
    return got


def run(cell: str, kind: str, spice: Path, corner: str, exps: list[Exp], work: Path, tag: str) -> list[bool]:
    """Whether each experiment passes its verdict: one transient, one copy each (and the reference
    copies its criterion experiments need)."""
    got = _session(cell, kind, spice, corner, exps, None, work, tag, RESOLUTION)
    return [got[j][0] > 0.5 for j in range(len(exps))]


def bisect(cell: str, kind: str, spice: Path, corner: str, exps: list[Exp], windows: list[tuple[float, float]],
           work: Path, tag: str, resolution: float = RESOLUTION) -> list[tuple[float, float]]:
    """Per experiment (a, b), ns: at offset a it fails its verdict, at b it passes (b - a <=
    ``resolution``), bisected within its window; an end of the window that never moved says the
    change lies beyond it."""
    got = _session(cell, kind, spice, corner, exps, windows, work, tag, resolution)
    return [got[j] for j in range(len(exps))]
