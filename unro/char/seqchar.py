"""Timing arcs of the sequential cells (tdcff_x1, rlat_x1) from their extracted netlists.

Why a bench of its own: a flip-flop's output moves once per clock edge and only if the data
differs from the stored state, so the two-edge ramp of unro.char.nldm cannot drive it. Here each
(slew) point is one transient in which the clock (or the latch enable, or the clear) makes the
output rise and then fall, one copy of the cell per load; the constraints come from one copy per
quantity, each bisected in a .control loop (session_deck).

  edge arcs   CLK -> Q (rising_edge), G -> Q (rising_edge), R -> Q (clear): 7 x 7 NLDM as unro.char.nldm.
  transparent D -> Q of the latch (G high): the combinational arc of unro.char (arcs_of below).
  setup/hold  3 x 3 tables (clock slew x data slew), both data edges, each filed under the data
              pin's own edge (Key.edge: a hold's edge is D leaving the value the clock stored).
              Setup: the smallest data-to-clock offset at which the cell still stores the new value
              with its clock-to-output delay at most PUSHOUT times the settled one (the latch: its
              D -> Q delay at most PUSHOUT times the transparent one). Hold: the smallest
              clock-to-data offset after which a data change no longer pushes that delay out (the
              latch: no longer moves its output by GLITCH x VDD).
  recovery/removal of a clear (the latch's R): the same on the clear's releasing edge against
              the closing edge (D high): released that long before it, the latch stores the 1;
              released that long after it, the latch keeps the cleared 0.

Internal power: of every edge arc (the event that moves the output, less the same event that does
not) and of every input pin (its edges while the output stays), per slew; leakage per stored state.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass

from unro.tech.corners import CORNERS, LOADS_X1, SLEWS, drive

from unro.source.logic import Arc

from unro.char.grid import LEAK_GMIN, ArcTables, store_row, window
from unro.source.library import CellDef
from unro.tools import ngspice

PUSHOUT = 1.10
GLITCH = 0.10                    # of VDD: the latch's hold and removal, the most its output may move
SLEW_WORKERS = 2                 # edge benches of one arc at once (one slew each)
SETUP_SLEW = SLEWS[3]            # ns, clock and data slew of the constraint sweep
SETUP_LOAD = LOADS_X1[3]         # pF per unit drive


@dataclass(frozen=True)
class Edge:
    """An arc whose related pin makes the output move once per event (not a ramp pair)."""
    pin: str
    timing_type: str      # rising_edge | clear
    sense: str            # non_unate | positive_unate | negative_unate


def edge_arcs(c: CellDef) -> list[Edge]:
    if c.kind != "seq":
        return []
    out = [Edge(c.clock or c.enable, "rising_edge", "non_unate")]
    if c.clear:
        out.append(Edge(c.clear, "clear", "negative_unate"))
    return out


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.5g}n {v:.4g}" for t, v in points) + ")"


def _ramp(t: float, v0: float, v1: float, slew: float) -> list[tuple[float, float]]:
    r = slew / 0.6
    return [(t, v0), (t + r, v1)]


def edge_deck(corner: str, c: CellDef, spice, e: Edge, slew: float, h: float) -> str:
    """One transient, one copy per load (each on its own supply, for its energy): the output
    rises, then falls, on events of ``e.pin``; between them one event of ``e.pin`` that leaves the
    output where it is (the pin's own internal energy).

    Flip-flop and latch enable (slots of h ns): the clock (enable) pulses at slot 0 (fast, D low:
    Q low), D rises at slot 1, the clock pulses at slot 2 (Q rises) and slot 3 (D = Q = 1: no
    output edge), D falls at slot 4, the clock pulses at slot 5 (Q falls). Every edge but the
    first at the table's slew. Clear: the latch opened with D high (Q high), closed, then R pulses
    (Q falls); G opens with D high again, closes, R pulses a second time (Q falls) and a third
    (Q already low: no output edge).
    """
    lib, temp, vdd = CORNERS[corner]
    o = c.outputs[0]
    fast = SLEWS[0]
    pins = ngspice.subckt_ports(spice, c.name)
    ls = [f"* seq edge {c.name} {e.pin} {corner}", ngspice.lib_line(lib), f".include {spice}",
          f".temp {temp}", "vss vss 0 0"]
    r = slew / 0.6
    t = [0.05 + k * h for k in range(8)]       # event slots, h > ramp + settling
    fall_at = lambda k: t[k] + r + 0.3 * h     # noqa: E731  the pulse's falling edge in slot k
    if e.timing_type == "rising_edge":         # flip-flop clock or latch enable
        ck = [(0, 0)] + _ramp(t[0], 0, vdd, fast) + _ramp(t[0] + r + 0.3 * h, vdd, 0, fast)
        for k in (2, 3, 5):
            ck += _ramp(t[k], 0, vdd, slew) + _ramp(fall_at(k), vdd, 0, slew)
        d = [(0, 0)] + _ramp(t[1], 0, vdd, slew) + _ramp(t[4], vdd, 0, slew)
        src = {"D": d, e.pin: ck} | ({c.clear: [(0, 0)]} if c.clear else {})
        meas = e.pin, 2, 4, t[2], t[5]         # 2nd clock rise: Q up; 4th: Q down
        slots = {"up": 2, "down": 5, "idle": 3}
        pin_slots = {e.pin: 3, "D": (1, 4)}    # the pin's idle pulse; D's rise and fall
        stop = t[6]
    else:                                      # clear: R rises three times, twice with Q high
        g = [(0, 0)] + _ramp(t[0], 0, vdd, fast) + _ramp(t[1], vdd, 0, fast) \
            + _ramp(t[3], 0, vdd, fast) + _ramp(t[4], vdd, 0, fast)
        rr = [(0, 0)]
        for k in (2, 5, 6):
            rr += _ramp(t[k], 0, vdd, slew) + _ramp(fall_at(k), vdd, 0, slew)
        src = {"D": [(0, vdd)], c.enable: g, c.clear: rr}
        meas = e.pin, 1, 2, t[2], t[5]
        slots = {"down": 2, "idle": 6}
        pin_slots = {e.pin: 6}
        stop = t[7]
    for p, pts in src.items():
        ls.append(f"v_{p} in_{p} 0 {_pwl(pts)}")
    for i, cl in enumerate(LOADS_X1):
        net = {"VPWR": f"p{i}", "VPB": f"p{i}", "VGND": "vss", "VNB": "vss", o: f"y{i}"} | {p: f"in_{p}" for p in src}
        ls += [f"vdd{i} p{i} 0 {vdd}", f"x{i} {' '.join(net[p] for p in pins)} {c.name}",
               f"c{i} y{i} 0 {cl * drive(c.name)}p"]
    tmax = step_limit(slew, stop)
    ls += [f".tran 0.01n {stop:.5g}n 0 {tmax:.4g}n"]
    pin, n1, n2, ta, tb = meas     # the output edges are looked for only after their own event
    # input charge of the related pin's rising edge, and of the flip-flop's D (rises at t[1])
    ls.append(f".meas tran qin integ i(v_{pin}) from={ta - 0.01:.5g}n to={ta + r + 0.25 * h:.5g}n")
    if c.clock:
        ls.append(f".meas tran qd integ i(v_D) from={t[1] - 0.01:.5g}n to={t[1] + r + 0.25 * h:.5g}n")
    # supply charge per copy: whole slots (the output edge and the pulse's other edge), the idle
    # pulse's rising and falling halves, D's slots
    win = {f"e{k}": (t[s] - 0.01, t[s + 1] - 0.01) for k, s in slots.items()}
    k = pin_slots[pin]
    win |= {"pr": (t[k] - 0.01, fall_at(k) - 0.005), "pf": (fall_at(k) - 0.005, t[k + 1] - 0.01)}
    if "D" in pin_slots:
        win |= {"dr": (t[1] - 0.01, t[2] - 0.01), "df": (t[4] - 0.01, t[5] - 0.01)}
    m, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for i in range(len(LOADS_X1)):
        y = f"v(y{i})"
        ls += [f".meas tran {w}_{i} integ i(vdd{i}) from={a:.5g}n to={b:.5g}n" for w, (a, b) in win.items()]
        if e.timing_type == "clear":
            ls += [f".meas tran d1_{i} trig v(in_{pin}) val={m} rise={n1} targ {y} val={m} fall=1 td={ta:.5g}n",
                   f".meas tran d2_{i} trig v(in_{pin}) val={m} rise={n2} targ {y} val={m} fall=1 td={tb:.5g}n",
                   f".meas tran s1_{i} trig {y} val={hi} fall=1 td={ta:.5g}n targ {y} val={lo} fall=1 td={ta:.5g}n"]
        else:
            ls += [f".meas tran d1_{i} trig v(in_{pin}) val={m} rise={n1} targ {y} val={m} rise=1 td={ta:.5g}n",
                   f".meas tran d2_{i} trig v(in_{pin}) val={m} rise={n2} targ {y} val={m} fall=1 td={tb:.5g}n",
                   f".meas tran s1_{i} trig {y} val={lo} rise=1 td={ta:.5g}n targ {y} val={hi} rise=1 td={ta:.5g}n",
                   f".meas tran s2_{i} trig {y} val={hi} fall=1 td={tb:.5g}n targ {y} val={lo} fall=1 td={tb:.5g}n"]
    return "\n".join(ls + [".end"]) + "\n"


def step_limit(slew: float, stop: float) -> float:
    """ns, the largest time step of an edge bench: at most ~5000 steps over the run (20 ns at 2 ps
    tripped ngspice's "timestep too small"), but never more than a quarter of the input ramp. The
    supply charge of an edge is integrated over the saved time points: at ss (61 ns at 12 ps) a
    17 ps ramp's current fell between a few of them, and the latch's D, G and R pin energies at the
    fastest slew came out 0.6 to 1.7 fJ (up to 26 %) off an independent bench, and moved by as much
    with a change of the step in its fifth digit (tests/test_liberty_bench.py found it)."""
    return min(slew / 0.6 / 4, max(0.002, stop / 5000))


def rise_fall(m: dict[str, float], li: int) -> dict[str, float]:
    """The four NLDM quantities (s) of copy ``li`` from a bench that measures a rising output edge
    (d1, s1) and then a falling one (d2, s2); KeyError when one is missing."""
    return {"cell_rise": m[f"d1_{li}"], "rise_transition": m[f"s1_{li}"],
            "cell_fall": m[f"d2_{li}"], "fall_transition": m[f"s2_{li}"]}


def energy(m: dict[str, float], name: str, vdd: float) -> float:
    """pJ drawn from the supply, from an `integ i(vdd...)` measure (A s)."""
    return -m[name] * vdd * 1e12


def edge_tables(corner: str, c: CellDef, spice, e: Edge, workdir) -> ArcTables:
    """The arc's NLDM tables with its internal energy (rise_power/fall_power, pJ: the supply energy
    of the event that moves the output, less that of the same event that does not, less
    C_load x VDD^2 on a rising output), and the input pins' internal energy (``pin_power``: per
    slew, the supply energy of the pin's edge when the output does not move)."""
    vdd = CORNERS[corner][2]
    kinds = ("cell_fall", "fall_transition") if e.timing_type == "clear" else \
        ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    arc = Arc(c.name, e.pin, c.outputs[0], (), e.sense, None, e.timing_type)
    loads = [x * drive(c.name) for x in LOADS_X1]
    t = ArcTables(arc, SLEWS, loads)
    powers = ("fall_power",) if e.timing_type == "clear" else ("rise_power", "fall_power")
    t.tables = {k: [[0.0] * len(LOADS_X1) for _ in SLEWS] for k in kinds + powers}
    pp: dict[str, dict[str, list[float]]] = {}
    def run(si):
        s = SLEWS[si]
        h = window(corner, s, LOADS_X1[-1], max(c.settle, 2.0)) + 2 * s / 0.6
        return ngspice.measures(ngspice.run(edge_deck(corner, c, spice, e, s, h), f"{c.name}_{e.pin}_{si}",
                                            workdir / corner / c.name))
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(SLEW_WORKERS) as ex:
        per_slew = list(ex.map(run, range(len(SLEWS))))
    for si, (s, m) in enumerate(zip(SLEWS, per_slew)):

        def pick(m, li):      # ns and pJ
            idle = energy(m, f"eidle_{li}", vdd)
            if e.timing_type == "clear":
                return {"cell_fall": (m[f"d1_{li}"] + m[f"d2_{li}"]) / 2 * 1e9, "fall_transition": m[f"s1_{li}"] * 1e9,
                        "fall_power": energy(m, f"edown_{li}", vdd) - idle}
            return {k: v * 1e9 for k, v in rise_fall(m, li).items()} | {
                "rise_power": energy(m, f"eup_{li}", vdd) - idle - loads[li] * vdd ** 2,
                "fall_power": energy(m, f"edown_{li}", vdd) - idle}
        store_row(t.tables, si, m, pick, len(LOADS_X1),
                  f"{corner} {c.name} {e.pin}: at slew {s}, see {workdir / corner / c.name}")
        n = len(LOADS_X1)
        mean = lambda w: sum(energy(m, f"{w}_{li}", vdd) for li in range(n)) / n     # noqa: E731
        for pin, (r_, f_) in ({e.pin: ("pr", "pf")} | ({"D": ("dr", "df")} if f"dr_0" in m else {})).items():
            got = pp.setdefault(pin, {"rise_power": [], "fall_power": []})
            got["rise_power"].append(mean(r_))
            got["fall_power"].append(mean(f_))
        if si == 3:      # input capacitance at the middle slew, pF per copy
            cin = -m["qin"] / vdd / len(LOADS_X1) * 1e12
            t.pin_cap = (cin, cin)
            if "qd" in m:
                t.cap_d = -m["qd"] / vdd / len(LOADS_X1) * 1e12
    t.pin_power = pp
    return t


# --- constraints ----------------------------------------------------------------------------------
CON_SLEWS = [SLEWS[0], SLEWS[3], SLEWS[-1]]    # ns: the 3 x 3 constraint tables' related and constrained slews
RESOLUTION = 0.001                             # ns: the bisection stops when its bracket is this narrow
# ns, the largest time step: at 0.05 ns the latch's flip point moved by up to 5 ps at a 2.5 ns data
# ramp (its hold, bisected at that flip point, then fell on the failing side of it); at 0.01 ns it
# stays within 1 ps of a run at 0.005 ns
TMAX = 0.01
# The search first halves the whole bracket with a step of COARSE_TMAX (a transient a third as
# long to run) until it is COARSE_WIDTH wide; then, with TMAX, that bracket widened by
# COARSE_MARGIN on each side. The two steps' flip points are mostly a few ps apart; the latch's
# setup at the 1.5 ns enable ramp, 21 ps (tt, 2026-12-18): a quantity whose bracket end never moved
# in the second search is bisected again from its whole bracket, in a session of its own.
COARSE_TMAX = 0.05
COARSE_WIDTH = 0.008
COARSE_MARGIN = 0.012
# A flared twin's constraints start where its plain cell's ended: the twins share their schematic
# and differ in a few diffusion corners, and their entries lay within 1 ps of each other at every
# corner (views/lib, 2026-12-18). The twin skips the coarse pass and bisects, at TMAX, the plain
# cell's passing end widened by TWIN_MARGIN on each side (3 transients instead of 11 to 12 coarse
# and 5 fine); where the flip point lies outside that bracket, the whole bracket again, as above.
TWIN_MARGIN = 0.004


@dataclass(frozen=True)
class Key:
    """One quantity a constraint session bisects: `test` setup | hold | recovery | removal of data
    value (or clear edge) `v` at constrained slew index `ds`; or mpw_high | mpw_low of `pin`."""
    test: str
    v: int
    ds: int
    pin: str

    @property
    def want(self) -> int:
        """The output value that passes."""
        return {"recovery": 1, "removal": 0}.get(self.test, self.v)

    @property
    def edge(self) -> str:
        """The constrained pin's transition this test times, as Liberty files its constraint
        (``rise_constraint`` / ``fall_constraint``, which OpenSTA applies to that edge of the pin):
        setup times D's move to v before the edge (v = 1: rise); hold times D's move away from v
        after it (v = 1: fall); recovery and removal time the clear's release (its fall)."""
        if self.test == "setup":
            return "rise" if self.v else "fall"
        if self.test == "hold":
            return "fall" if self.v else "rise"
        return "fall"


def keys(c: CellDef) -> list[Key]:
    """Setup and hold of D (both values), recovery and removal of the clear's release, at every
    constrained slew; the minimum pulse widths: the clock's high and low pulse (flip-flop), the
    enable's high pulse and the clear's high pulse (latch: v = 0, the pulse clears)."""
    data = c.next_state
    tests = [(t, v, data) for t in ("setup", "hold") for v in (1, 0)]
    if c.clear:
        tests += [("recovery", 0, c.clear), ("removal", 0, c.clear)]
    out = [Key(t, v, ds, p) for ds in range(len(CON_SLEWS)) for t, v, p in tests]
    if c.clock:
        out += [Key("mpw_high", 1, -1, c.clock), Key("mpw_low", 1, -1, c.clock)]
    else:
        out += [Key("mpw_high", 1, -1, c.enable)] + ([Key("mpw_high", 0, -1, c.clear)] if c.clear else [])
    return out


def bracket(k: Key, rc: float) -> tuple[float, float]:
    """(failing, passing) starting bracket, ns; a pulse no narrower than its own ramp (at the floor
    the pulse just touches the rail, as the kit's tables at slow slews)."""
    if k.test.startswith("mpw"):
        return rc + 0.0005, rc + 1.5
    span = 0.6 + rc + CON_SLEWS[k.ds] / 0.6
    return -span, span


SESSIONS = ((0, 1), (2,))        # the constrained slews of each session (the pulse widths with the last)


def session_keys(c: CellDef, part: int) -> list[Key]:
    """The Keys of session ``part`` of a clock slew: the constraints at the constrained slews
    SESSIONS[part]; the pulse widths in the last session."""
    last = part == len(SESSIONS) - 1
    return [k for k in keys(c) if k.ds in SESSIONS[part] or (k.ds < 0 and last)]


def session_deck(corner: str, c: CellDef, spice, ci: int, nominal: dict[tuple[str, int], float],
                 part: int = len(SESSIONS) - 1, brackets: dict | None = None, tmax: float = TMAX,
                 resolution: float = RESOLUTION) -> tuple[str, list[Key]]:
    """One ngspice session at clock (related pin) slew CON_SLEWS[ci]: one copy of the cell per Key,
    each with its own sources, and a .control loop that bisects every Key at once: its bracket
    (``brackets``, Key -> (failing, passing) ns, the Keys of the session; default every Key of
    the part, each with ``bracket``) halved per transient of largest step ``tmax`` until it is
    ``resolution`` wide. The timeline is that of every Key's whole bracket, whichever Keys and
    brackets are given: how long the data has been still before the edge, and the output before
    it is read, moves a latch's hold by up to 16 ps (a timeline cut to the brackets at hand did so).

    Timeline: a first pulse of the clock (enable) stores the value opposite to the one tested
    (the flip-flop's D, or the latch's D while it is open, sits at 1 - v); D moves to v at tv
    (hold; and the pulse-width tests' data); the reference edge is at te (mid-ramp): the clock's
    rising edge (flip-flop), the enable's falling edge (latch). setup: D moves to v ``x`` before
    te; hold: D leaves v ``x`` after te; recovery: D high, the clear (high from the start) falls
    ``x`` before te; removal: ``x`` after te. A pulse-width test: the pulse of width ``x``
    (mid to mid) at te. A copy passes when its output is at the wanted value PUSHOUT x the
    nominal delay after te and still at the end. ``nominal``: (pin, output value) -> ns.

    The latch's hold and removal also ask that the output, which already shows the value it must
    keep, move toward the other rail by no more than GLITCH x VDD once the pin starts to move.
    The latch's setup is the exception: D reaches Q through the open latch, not from the closing
    edge, so its copy passes when Q is at v PUSHOUT x the transparent D -> Q delay after D's own
    50 % point (and still at the end); that delay comes from a reference copy per (v, data slew)
    whose enable never closes, measured in the same transient."""
    lib, temp, vdd = CORNERS[corner]
    o = c.outputs[0]
    clock = c.clock or c.enable
    pins = ngspice.subckt_ports(spice, c.name)
    rc = CON_SLEWS[ci] / 0.6
    every = session_keys(c, part)
    br = brackets or {k: bracket(k, rc) for k in every}
    ks = [k for k in every if k in br]
    # the timeline, from every Key of the part: the slowest data ramp and the widest whole bracket
    rmax = max(CON_SLEWS[k.ds] / 0.6 if k.ds >= 0 else SLEWS[0] / 0.6 for k in every)
    span = max(max(abs(x) for x in bracket(k, rc)) for k in every)
    fast = SLEWS[0] / 0.6
    t_a = 0.05                                       # the first pulse starts
    t_b = t_a + rc + 0.5                             # ... and starts to fall (flip-flop)
    tv = t_b + rc + 0.5                              # D moves to v (ramp at its own slew, <= rmax)
    te = tv + rmax + 0.2 + span + rmax / 2           # the reference edge, mid-ramp
    t_end = te + span + rmax + 1.0
    ls = [f"* seq constraints {c.name} {corner} clock slew {CON_SLEWS[ci]}", ngspice.lib_line(lib),
          f".include {spice}", f".temp {temp}", f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    V = vdd
    ctl = []                                         # per key: (lets, alter) lines of one step
    meas, update, init = [], [], []
    # latch setup: reference copies (enable open throughout, D moves at te) give the transparent
    # D -> Q delay dq<i> of each (v, data slew), in seconds, before the setup copies are judged
    refs = sorted({(k.v, k.ds) for k in ks if k.test == "setup" and not c.clock})
    t_last = t_end - 0.02                            # ns: the latest instant a find may ask for
    for i, (v, ds) in enumerate(refs):
        rd = CON_SLEWS[ds] / 0.6
        a, b = V * (1 - v), V * v
        net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", o: f"yr{i}"}
        srcs = {clock: [(0, 0), (t_a, 0), (t_a + rc, V)], "D": [(0, a), (te - rd / 2, a), (te + rd / 2, b)]}
        srcs |= {c.clear: [(0, 0)]} if c.clear else {}
        for p, pts in srcs.items():
            net[p] = f"inr{i}_{p}"
            ls.append(f"vr{i}_{p} inr{i}_{p} 0 {_pwl(pts)}")
        ls += [f"xr{i} {' '.join(net.get(p, 'vss') for p in pins)} {c.name}",
               f"cr{i} yr{i} 0 {SETUP_LOAD * drive(c.name)}p"]
        way = "rise" if v else "fall"
        meas.append(f"meas tran dq{i} trig v(inr{i}_D) val={V / 2} {way}=1 td={te - rd:.6f}n "
                    f"targ v(yr{i}) val={V / 2} {way}=1 td={te - rd:.6f}n")
    for j, k in enumerate(ks):
        net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", o: f"y{j}"}
        rd = (CON_SLEWS[k.ds] / 0.6) if k.ds >= 0 else fast
        srcs: dict[str, list] = {}                   # pin -> PWL points, times as numbers or templates
        env = {"te": te, "rd": rd, "rc": rc}
        first = [(0, 0), (t_a, 0), (t_a + rc, V), (t_b, V), (t_b + rc, 0)]      # stores D's first value
        if k.test in ("setup", "hold"):
            if c.clock:
                ck = first + [(te - rc / 2, 0), (te + rc / 2, V)]
            else:                                    # latch: open from the start, closing at te
                ck = [(0, 0), (t_a, 0), (t_a + rc, V), (te - rc / 2, V), (te + rc / 2, 0)]
            a, b = V * (1 - k.v), V * k.v
            if k.test == "setup":      # D: 1 - v, to v at te - x
                d = [(0, a), ("te-x-rd/2", a), ("te-x+rd/2", b)]
            else:                      # D: 1 - v, to v at tv, back at te + x
                d = [(0, a), (tv - rd / 2, a), (tv + rd / 2, b), ("te+x-rd/2", b), ("te+x+rd/2", a)]
            srcs = {clock: ck, k.pin: d} | ({c.clear: [(0, 0)]} if c.clear else {})
        elif k.test in ("recovery", "removal"):
            ck = [(0, 0), (t_a, 0), (t_a + rc, V), (te - rc / 2, V), (te + rc / 2, 0)]
            sign = "-" if k.test == "recovery" else "+"
            r_ = [(0, V), (f"te{sign}x-rd/2", V), (f"te{sign}x+rd/2", 0)]
            srcs = {clock: ck, "D": [(0, V)], k.pin: r_}
        elif c.clock and k.test == "mpw_high":   # Q 0 stored, D high, CLK high for x at te
            srcs = {clock: first + [("te-rc/2", 0), ("te+rc/2", V), ("te+x-rc/2", V), ("te+x+rc/2", 0)],
                    "D": [(0, 0), (tv, 0), (tv + fast, V)]}
        elif c.clock:                            # mpw_low: CLK high from t_a, low for x, rises at te
            srcs = {clock: [(0, 0), (t_a, 0), (t_a + rc, V), ("te-x-rc/2", V), ("te-x+rc/2", 0),
                            ("te-rc/2", 0), ("te+rc/2", V)],
                    "D": [(0, 0), (tv, 0), (tv + fast, V)]}
        elif k.pin == c.enable:                  # G: stores 0, D rises, G high for x at te
            srcs = {clock: first + [("te-rc/2", 0), ("te+rc/2", V), ("te+x-rc/2", V), ("te+x+rc/2", 0)],
                    "D": [(0, 0), (tv, 0), (tv + fast, V)], c.clear: [(0, 0)]}
        else:                                    # R: G stores 1, R high for x at te
            srcs = {clock: first, "D": [(0, V)],
                    k.pin: [(0, 0), ("te-rc/2", 0), ("te+rc/2", V), ("te+x-rc/2", V), ("te+x+rc/2", 0)]}
        for p, pts in srcs.items():
            net[p] = f"in{j}_{p}"
            # a time is a number, or a template of te, rd, rc (a constant here) and x (bisected)
            fixed = [(tt if isinstance(tt, str) and "x" in re.split(r"[-+]", tt) else _at(tt, env), v)
                     for tt, v in pts]
            if all(not isinstance(tt, str) for tt, _ in fixed):
                ls.append(f"v{j}_{p} in{j}_{p} 0 {_pwl(fixed)}")
                continue
            lo, hi = br[k]
            x0 = (lo + hi) / 2
            ls.append(f"v{j}_{p} in{j}_{p} 0 {_pwl([(_at(tt, env | {'x': x0}), v) for tt, v in fixed])}")
            vec = []
            for n, (tt, v) in enumerate(fixed):
                if isinstance(tt, str):
                    # the time, in seconds, as a control-language expression of the bisected x_j (ns)
                    base = _at(tt, env | {"x": 0.0})
                    sgn = -1 if "-x" in tt else 1
                    ctl.append(f"let t{j}_{p}_{n} = ({base:.6f} {'+' if sgn > 0 else '-'} x{j}) * 1e-9")
                    vec += [f"$&t{j}_{p}_{n}", f"{v:.4g}"]
                else:
                    vec += [f"{tt * 1e-9:.6e}", f"{v:.4g}"]
            ctl.append(f"alter @v{j}_{p}[pwl] = [ {' '.join(vec)} ]")
        ls += [f"x{j} {' '.join(net.get(p, 'vss') for p in pins)} {c.name}",
               f"c{j} y{j} 0 {SETUP_LOAD * drive(c.name)}p"]
        lo, hi = br[k]
        init += [f"let lo{j} = {lo:.6f}", f"let hi{j} = {hi:.6f}", f"let x{j} = 0"]
        if k.test == "setup" and (k.v, k.ds) in refs:     # the latch: D -> Q push-out from D's 50 % point
            i = refs.index((k.v, k.ds))
            meas += [f"let ta{j} = ({te:.6f} - x{j}) * 1e-9 + {PUSHOUT} * dq{i}",
                     f"if ta{j} > {t_last:.6f}e-9", f"  let ta{j} = {t_last:.6f}e-9", "end",
                     f"meas tran a{j} find v(y{j}) at=$&ta{j}"]
        else:
            nom = nominal[(c.clear if k.test == "mpw_high" and k.v == 0 else clock, k.want)]
            meas += [f"meas tran a{j} find v(y{j}) at={te + PUSHOUT * nom:.6f}n"]
        meas += [f"meas tran e{j} find v(y{j}) at={t_end - 0.01:.6f}n"]
        cmp = ">" if k.want else "<"
        ok = f"(a{j} {cmp} {V / 2}) & (e{j} {cmp} {V / 2})"
        if not c.clock and k.test in ("hold", "removal"):
            # the latch already shows the value it must keep: its output may not glitch toward the
            # other rail by more than GLITCH x VDD from the moment the pin starts to move
            meas += [f"let tg{j} = ({te:.6f} + x{j} - {rd / 2:.6f}) * 1e-9",
                     f"meas tran g{j} {'min' if k.want else 'max'} v(y{j}) from=$&tg{j} to={t_end - 0.01:.6f}n"]
            ok += f" & (g{j} {cmp} {V * (1 - GLITCH) if k.want else V * GLITCH:.4f})"
        update += [f"if {ok}", f"  let hi{j} = x{j}", "else", f"  let lo{j} = x{j}", "end"]
    width = max(br[k][1] - br[k][0] for k in ks)
    steps = max(1, math.ceil(math.log2(width / resolution)))
    pick = [f"let x{j} = (lo{j} + hi{j}) / 2" for j in range(len(ks))]
    ls += [".control", "set noaskquit"] + init + ["let it = 0", f"while it < {steps}"] + pick + ctl
    saved = [f"y{j}" for j in range(len(ks))] + [f"yr{i} inr{i}_D" for i in range(len(refs))]
    ls += [f"save {' '.join(saved)}", f"tran 0.01n {t_end:.5g}n 0 {tmax:g}n"] + meas + update
    ls += ["destroy all", "let it = it + 1", "end"]
    ls += [f"echo @@KEY {j} $&lo{j} $&hi{j}" for j in range(len(ks))]
    return "\n".join(ls + [".endc", ".end"]) + "\n", ks


def _at(expr, env: dict) -> float:
    """A PWL time: a number, or an expression of te, x, rd, rc (ns)."""
    if not isinstance(expr, str):
        return expr
    return float(eval(expr, {}, dict(env)))     # our own fixed templates above, never input text


def search(whole: dict, run, seed: dict | None = None) -> dict:
    """Key -> (failing, passing) ns, RESOLUTION apart at TMAX: the bisection of every Key's
    ``whole`` bracket, first with COARSE_TMAX to COARSE_WIDTH, then with TMAX from that bracket
    widened by COARSE_MARGIN; a Key whose narrowed bracket kept an end that the whole one does not
    have (the flip point at TMAX lies beyond it) is bisected again from its whole bracket, with
    no other Key. ``run(brackets, tmax, resolution, tag)`` bisects the Keys of ``brackets`` in one
    session and returns the same kind of dict. ``seed`` (a flared twin: its plain cell's answer,
    Key -> (failing, passing) at TMAX) replaces the coarse pass: the fine one starts from the
    seed's passing end widened by TWIN_MARGIN on each side."""
    if seed is not None:
        near = {k: (max(lo0, seed[k][1] - TWIN_MARGIN), min(hi0, seed[k][1] + TWIN_MARGIN))
                for k, (lo0, hi0) in whole.items()}
    else:
        coarse = run(whole, COARSE_TMAX, COARSE_WIDTH, "_coarse")
        near = {k: (max(whole[k][0], lo - COARSE_MARGIN), min(whole[k][1], hi + COARSE_MARGIN))
                for k, (lo, hi) in coarse.items()}
    fine = run(near, TMAX, RESOLUTION, "")
    stuck = lambda k, e: abs(fine[k][e] - near[k][e]) < 1e-6 and abs(near[k][e] - whole[k][e]) > 1e-6  # noqa: E731
    again = {k: whole[k] for k in fine if stuck(k, 0) or stuck(k, 1)}
    if again:
        fine |= run(again, TMAX, RESOLUTION, "_whole")
    return fine


def constraints(corner: str, c: CellDef, spice, nominal: dict, workdir,
                seed: dict | None = None) -> tuple[dict, dict]:
    """({'setup': {edge: [[ns]]}, 'hold': ..., 'recovery', 'removal': {'fall': [[ns]]}} as 3 x 3 tables
    (edge 'rise' | 'fall': the constrained pin's transition, Key.edge)
    [clock slew][data slew], and 'mpw': {pin: {'high'|'low': [ns per clock slew]}}: the smallest
    passing offset (width) of each Key, bisected to RESOLUTION (first coarsely: COARSE_TMAX);
    the brackets found, (clock slew index, session) -> {Key: (failing, passing)}).
    ``nominal``: clock slew index -> {(pin, output value): ns}, the settled delays the push-out
    criterion is relative to. ``seed``: a flared twin's plain cell's brackets found (search)."""
    from concurrent.futures import ThreadPoolExecutor

    def session(ci, part, brackets, tmax, resolution, tag) -> dict:
        text, ks = session_deck(corner, c, spice, ci, nominal[ci], part, brackets, tmax, resolution)
        log = ngspice.run(text, f"{c.name}_constraints_{ci}_{part}{tag}", workdir / corner / c.name)
        got = {int(m[1]): (float(m[2]), float(m[3]))
               for m in re.finditer(r"^@@KEY (\d+) (\S+) (\S+)", log, re.M)}
        if len(got) != len(ks):
            raise RuntimeError(f"{corner} {c.name}: {len(got)} of {len(ks)} constraint results; see {workdir}")
        return {k: got[j] for j, k in enumerate(ks)}

    def one(job):
        ci, part = job
        whole = {k: bracket(k, CON_SLEWS[ci] / 0.6) for k in session_keys(c, part)}
        fine = search(whole, lambda br, tmax, res, tag: session(ci, part, br, tmax, res, tag),
                      None if seed is None else seed[job])
        for k, (lo, hi) in fine.items():
            lo0, hi0 = whole[k]
            # an end that never moved: the bisection never saw a pass (or a failure) there
            if abs(hi - hi0) < 1e-6:
                raise RuntimeError(f"{corner} {c.name} {k}: no pass up to {hi0} ns; see {workdir}")
            if abs(lo - lo0) < 1e-6 and not k.test.startswith("mpw"):
                raise RuntimeError(f"{corner} {c.name} {k}: passes already at {lo0} ns; see {workdir}")
        return fine
    jobs = [(ci, part) for ci in range(len(CON_SLEWS)) for part in range(len(SESSIONS))]
    with ThreadPoolExecutor(len(jobs)) as ex:
        per = list(ex.map(one, jobs))
    out: dict = {}
    for (ci, _), fine in zip(jobs, per):
        for k, (_, x) in fine.items():
            if k.test.startswith("mpw"):
                side = "high" if k.test == "mpw_high" else "low"
                out.setdefault("mpw", {}).setdefault(k.pin, {}).setdefault(side, [0.0] * len(CON_SLEWS))[ci] = x
            else:
                tab = out.setdefault(k.test, {}).setdefault(k.edge, [[0.0] * len(CON_SLEWS) for _ in CON_SLEWS])
                tab[ci][k.ds] = x
    return out, dict(zip(jobs, per))


# --- leakage --------------------------------------------------------------------------------------
def _internal_nets(spice, cell: str) -> list[str]:
    """Nets of the extracted subcircuit that are not ports (device terminals only)."""
    import re
    text = open(spice).read()
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
    lines = body.splitlines()
    ports = set(lines[0].split())
    nets = set()
    for ln in lines[1:]:
        if ln[:1].upper() == "X":
            nets.update(ln.split()[1:5])
    return sorted(nets - ports)


def leakage_decks(corner: str, c: CellDef, spice, nodes: dict | None = None) -> tuple[str, list]:
    """One copy per input state, each on its own supply, inputs at DC in the end.

    First deck (``nodes`` None): a transient in which the clock (or enable) pulses once so the
    cell stores its data, then the inputs settle at the state; it prints every internal node at
    the end. Second deck: the operating point at the state, .nodeset to those voltages, and each
    copy's supply current, with ngspice's gmin lowered to LEAK_GMIN. Why both: an operating point
    alone may settle a holding latch at its metastable point, and a transient read too soon
    measures the stack nodes still settling through leakage (for microseconds), not the leakage."""
    from itertools import product
    lib, temp, vdd = CORNERS[corner]
    pins = ngspice.subckt_ports(spice, c.name)
    clock = c.clock or c.enable
    ls = [f"* seq leakage {c.name} {corner}", ngspice.lib_line(lib), f".include {spice}",
          f".temp {temp}", "vss vss 0 0"]
    states = [tuple(zip(c.inputs, v)) for v in product((False, True), repeat=len(c.inputs))]
    inner = _internal_nets(spice, c.name) + [c.outputs[0]]
    for k, st in enumerate(states):
        net = {"VPWR": f"p{k}", "VPB": f"p{k}", "VGND": "vss", "VNB": "vss", c.outputs[0]: f"y{k}"}
        ls.append(f"vdd{k} p{k} 0 {vdd}")
        for p, v in st:
            net[p] = f"i{k}_{p}"
            if p == clock and nodes is None:
                ls.append(f"v{k}_{p} i{k}_{p} 0 pwl(0 0 0.2n 0 0.25n {vdd} 0.6n {vdd} 0.65n 0 "
                          f"1n 0 1.05n {vdd * v})")
            else:
                ls.append(f"v{k}_{p} i{k}_{p} 0 {vdd * v}")
        ls.append(f"x{k} {' '.join(net[p] for p in pins)} {c.name}")
    if nodes is None:
        ls += [".control", "tran 0.01n 2n"]
        for k in range(len(states)):
            for n in inner:
                v = f"v(y{k})" if n == c.outputs[0] else f"v(x{k}.{n})"
                ls += [f"let nv = {v}", "let nl = nv[length(nv)-1]", f"echo @@NODE {k} {n} $&nl"]
    else:
        sets = [f"v({'y%d' % k if n == c.outputs[0] else f'x{k}.{n}'})={v:.4f}" for (k, n), v in sorted(nodes.items())]
        ls += [".nodeset " + " ".join(sets), ".control", f"option gmin={LEAK_GMIN:g}", "op"]
        ls += [f"let lk = i(vdd{k})\necho @@LEAK {k} $&lk" for k in range(len(states))]
    return "\n".join(ls + [".endc", ".end"]) + "\n", states


def leakage(corner: str, c: CellDef, spice, workdir) -> dict:
    """(cell, state) -> nW, as unro.char.nldm.leakage."""
    import re
    work = workdir / corner / c.name
    text, states = leakage_decks(corner, c, spice)
    log = ngspice.run(text, f"{c.name}_leakage_state", work)
    nodes = {(int(m.group(1)), m.group(2)): float(m.group(3))
             for m in re.finditer(r"^@@NODE (\d+) (\S+) (\S+)", log, re.M)}
    text, _ = leakage_decks(corner, c, spice, nodes)
    log = ngspice.run(text, f"{c.name}_leakage", work)
    vdd = CORNERS[corner][2]
    got = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^@@LEAK (\d+) (\S+)", log, re.M)}
    if len(got) != len(states):
        raise RuntimeError(f"{corner} {c.name}: {len(got)} of {len(states)} leakage states in the log")
    return {(c.name, st): max(0.0, -got[k] * vdd * 1e9) for k, st in enumerate(states)}


def run_corner(corner: str, names: list[str], netlists: dict, workdir) -> tuple[list, dict, dict]:
    """Edge arcs, constraints and leakage of the sequential cells ``names`` at one corner."""
    from concurrent.futures import Future, ThreadPoolExecutor
    from pathlib import Path
    from unro.source.library import cells
    workdir = Path(workdir) / "seq"
    defs = [cells()[n] for n in names]
    # a plain cell's constraint brackets, for its flared twin's search (seqchar.search's seed)
    found = {c.name: Future() for c in defs if any(d.base == c.name for d in defs)}

    def cell(c):
        try:
            return measured(c)
        except BaseException as e:      # a twin waiting for this cell's brackets fails with it
            if c.name in found and not found[c.name].done():
                found[c.name].set_exception(e)
            raise

    def measured(c):
        """Edge arcs (in parallel), then the constraints against them (a flared twin's from where
        its plain cell's ended), then the leakage."""
        with ThreadPoolExecutor(len(edge_arcs(c))) as ex:
            mine = list(ex.map(lambda e: edge_tables(corner, c, netlists[c.name], e, workdir), edge_arcs(c)))
        # the settled delay of each output edge, per clock slew of the tables, at SETUP_LOAD
        li = LOADS_X1.index(SETUP_LOAD)
        nominal = [{(t.arc.pin, v): t.tables[k][SLEWS.index(s)][li] for t in mine
                    for v, k in ((1, "cell_rise"), (0, "cell_fall")) if k in t.tables} for s in CON_SLEWS]
        seed = found[c.base].result() if c.base in found else None
        con, brackets = constraints(corner, c, netlists[c.name], nominal, workdir, seed)
        if c.name in found:
            found[c.name].set_result(brackets)
        con["cap"] = {t.arc.pin: t.pin_cap[0] for t in mine}      # the pins the edge benches drive
        con["cap"] |= {"D": t.cap_d for t in mine if getattr(t, "cap_d", None) is not None}
        con["pin_power"] = {p: [{"when": None} | v] for t in mine for p, v in t.pin_power.items()}
        return mine, con, leakage(corner, c, netlists[c.name], workdir)

    with ThreadPoolExecutor(max(1, len(defs))) as ex:    # a thread each: a twin waits for its plain cell
        per = list(ex.map(cell, defs))
    tabs = [t for mine, _, _ in per for t in mine]
    con = {c.name: k for c, (_, k, _) in zip(defs, per)}
    leak = {}
    for _, _, lk in per:
        leak |= lk
    return tabs, con, leak
