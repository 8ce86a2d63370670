"""Timing arcs of the sequential cells (tdcff_x1, rlat_x1) from their extracted netlists.

Why a bench of its own: a flip-flop's output moves once per clock edge and only if the data
differs from the stored state, so the two-edge ramp of unro.char.nldm cannot drive it. Here each
(slew) point is one transient in which the clock (or the latch enable, or the clear) makes the
output rise and then fall, one copy of the cell per load; the constraint arcs come from a sweep:
one copy per data offset around the clock edge, all in one transient.

  edge arcs   CLK -> Q (rising_edge), G -> Q (rising_edge), R -> Q (clear): 7 x 7 NLDM as unro.char.nldm.
  transparent D -> Q of the latch (G high): the combinational arc of unro.char (arcs_of below).
  setup/hold  the smallest data-to-clock offset at which the cell still stores the new value with
              its clock-to-output delay at most PUSHOUT times the settled one (setup), and the
              smallest clock-to-data offset after which a data change no longer disturbs the
              stored value (hold): scalar values at the middle slew, both data edges.
              Their sum is the metastability window (the aperture) stated in reports/char.md.

  recovery/removal of a clear (the latch's R): the same sweep on the clear's releasing edge against
              the closing edge (D high): released that long before it, the latch stores the 1;
              released that long after it, the latch keeps the cleared 0.

Internal power of the sequential arcs is not measured (leakage is, with the other cells).
"""
from __future__ import annotations

from dataclasses import dataclass

from unro.tech.corners import ALL_CORNERS, CORNERS, LOADS_X1, SLEWS, drive

from unro.source.logic import Arc

from unro.char.grid import ArcTables, window
from unro.source.library import CellDef
from unro.tools import ngspice

PUSHOUT = 1.10
SETUP_SLEW = SLEWS[3]            # ns, clock and data slew of the constraint sweep
SETUP_LOAD = LOADS_X1[3]         # pF per unit drive
COARSE = [round(-0.10 + 0.04 * k, 4) for k in range(21)]    # ns: -0.10 .. +0.70, first sweep
FINE = 8                                                     # second sweep: 8 points inside the bracket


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
    """One transient, one copy per load: the output rises, then falls, on events of ``e.pin``.

    Flip-flop: D high, CLK rises (Q rises); D low, CLK rises again (Q falls), after an edge with D
    low that sets Q low first. Latch enable: G rises with D high (Q rises), G falls, D low, G rises
    (Q falls). Clear: the latch opened with D high (Q high), closed, then R rises (Q falls); R
    falls, G opens with D high again, closes, and R rises a second time.
    """
    lib, temp, vdd = ALL_CORNERS[corner]
    o = c.outputs[0]
    fast = SLEWS[0]
    pins = ngspice.subckt_ports(spice, c.name)
    ls = [f"* seq edge {c.name} {e.pin} {corner}", f".lib {ngspice.MODELS} {lib}", f".include {spice}",
          f".temp {temp}", f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    r = slew / 0.6
    t = [0.05 + k * h for k in range(8)]       # event slots, h > ramp + settling
    if c.clock:                                # flip-flop
        d = [(0, 0)] + _ramp(t[1], 0, vdd, fast) + _ramp(t[3], vdd, 0, fast)
        clk = [(0, 0)]
        for k in (0, 2, 4):
            clk += _ramp(t[k], 0, vdd, slew if k else fast) + _ramp(t[k] + r + 0.3 * h, vdd, 0, fast)
        src = {"D": d, c.clock: clk}
        meas = e.pin, 2, 3, t[2], t[4]         # 2nd clock rise: Q up; 3rd: Q down
    elif e.timing_type == "rising_edge":       # latch enable
        g = [(0, 0)]
        for k in (0, 2, 4):
            g += _ramp(t[k], 0, vdd, slew if k else fast) + _ramp(t[k] + r + 0.3 * h, vdd, 0, fast)
        d = [(0, 0)] + _ramp(t[1], 0, vdd, fast) + _ramp(t[3], vdd, 0, fast)
        src = {"D": d, c.enable: g, c.clear: [(0, 0)]}
        meas = e.pin, 2, 3, t[2], t[4]
    else:                                      # clear: R rises twice, each time with Q high
        g = [(0, 0)] + _ramp(t[0], 0, vdd, fast) + _ramp(t[1], vdd, 0, fast) \
            + _ramp(t[3], 0, vdd, fast) + _ramp(t[4], vdd, 0, fast)
        rr = [(0, 0)] + _ramp(t[2], 0, vdd, slew) + _ramp(t[2] + r + 0.3 * h, vdd, 0, fast) \
            + _ramp(t[5], 0, vdd, slew) + _ramp(t[5] + r + 0.3 * h, vdd, 0, fast)
        src = {"D": [(0, vdd)], c.enable: g, c.clear: rr}
        meas = e.pin, 1, 2, t[2], t[5]
    for p, pts in src.items():
        ls.append(f"v_{p} in_{p} 0 {_pwl(pts)}")
    for i, cl in enumerate(LOADS_X1):
        net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", o: f"y{i}"} | {p: f"in_{p}" for p in src}
        ls += [f"x{i} {' '.join(net[p] for p in pins)} {c.name}", f"c{i} y{i} 0 {cl * drive(c.name)}p"]
    stop = t[7] if e.timing_type == "clear" else t[5]
    # at most ~5000 steps of tmax: more (20 ns at 2 ps) trips ngspice's "timestep too small" at tstop
    tmax = max(min(slew / 0.6 / 4, 0.002), stop / 5000)
    ls += [f".tran 0.01n {stop:.5g}n 0 {tmax:.4g}n"]
    pin, n1, n2, ta, tb = meas     # the output edges are looked for only after their own event
    # input charge of the related pin's rising edge, and of the flip-flop's D (rises at t[1])
    ls.append(f".meas tran qin integ i(v_{pin}) from={ta - 0.01:.5g}n to={ta + r + 0.25 * h:.5g}n")
    if c.clock:
        ls.append(f".meas tran qd integ i(v_D) from={t[1] - 0.01:.5g}n to={t[1] + 0.3 * h:.5g}n")
    m, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for i in range(len(LOADS_X1)):
        y = f"v(y{i})"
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


def rise_fall(m: dict[str, float], li: int) -> dict[str, float]:
    """The four NLDM quantities (s) of copy ``li`` from a bench that measures a rising output edge
    (d1, s1) and then a falling one (d2, s2); KeyError when one is missing."""
    return {"cell_rise": m[f"d1_{li}"], "rise_transition": m[f"s1_{li}"],
            "cell_fall": m[f"d2_{li}"], "fall_transition": m[f"s2_{li}"]}


def edge_tables(corner: str, c: CellDef, spice, e: Edge, workdir, rows: list[int] | None = None) -> ArcTables:
    """The arc's 7 x 7 tables, one transient per input slew; ``rows``: only these slew indices
    (a sample re-simulation; the other rows stay 0)."""
    kinds = ("cell_fall", "fall_transition") if e.timing_type == "clear" else \
        ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    arc = Arc(c.name, e.pin, c.outputs[0], (), e.sense, None, e.timing_type)
    t = ArcTables(arc, SLEWS, [x * drive(c.name) for x in LOADS_X1])
    t.tables = {k: [[0.0] * len(LOADS_X1) for _ in SLEWS] for k in kinds}
    for si, s in enumerate(SLEWS):
        if rows is not None and si not in rows:
            continue
        h = window(corner, s, LOADS_X1[-1], max(c.settle, 2.0)) + s / 0.6
        text = ngspice.run(edge_deck(corner, c, spice, e, s, h), f"{c.name}_{e.pin}_{si}",
                           workdir / corner / c.name)
        m = ngspice.measures(text)
        for li in range(len(LOADS_X1)):
            try:
                if e.timing_type == "clear":
                    vals = {"cell_fall": (m[f"d1_{li}"] + m[f"d2_{li}"]) / 2, "fall_transition": m[f"s1_{li}"]}
                else:
                    vals = rise_fall(m, li)
            except KeyError as err:
                raise RuntimeError(f"{corner} {c.name} {e.pin}: measure {err} missing at slew {s}, "
                                   f"load {LOADS_X1[li]}; see {workdir / corner / c.name}") from None
            for k, v in vals.items():
                t.tables[k][si][li] = v * 1e9
        if si == 3:      # input capacitance at the middle slew, pF per copy
            vdd = ALL_CORNERS[corner][2]
            cin = -m["qin"] / vdd / len(LOADS_X1) * 1e12
            t.pin_cap = (cin, cin)
            if "qd" in m:
                t.cap_d = -m["qd"] / vdd / len(LOADS_X1) * 1e12
    return t


# --- constraints ----------------------------------------------------------------------------------
def constraint_deck(corner: str, c: CellDef, spice, nominal: float,
                    offsets: dict[tuple[str, int], list[float]]) -> tuple[str, list, float]:
    """One copy per (test, offset). Tests: setup/hold for a rising and a falling data edge,
    against the rising clock (flip-flop) or the falling enable (latch); recovery/removal of the
    clear's falling (releasing) edge against the latch's closing edge.

    setup, data edge to value v: the data moves to v ``off`` before the clock edge.
    hold, data edge away from v: the data holds v through the clock edge and leaves it ``off`` after.
    recovery (v = 0, the clear's falling edge): D high, the clear released ``off`` before the
    closing edge; the latch must store the 1.
    removal: D high, the clear held through the closing edge and released ``off`` after; the latch
    must keep the cleared 0.
    Each passes when the output is at its value PUSHOUT x nominal after the edge and still at the end.
    """
    lib, temp, vdd = ALL_CORNERS[corner]
    o, s = c.outputs[0], SETUP_SLEW
    clock = c.clock or c.enable
    pins = ngspice.subckt_ports(spice, c.name)
    h = 1.0                                   # ns between events: far more than any delay here
    te = 0.05 + 2 * h                         # the reference clock / enable edge
    ls = [f"* seq constraints {c.name} {corner}", f".lib {ngspice.MODELS} {lib}", f".include {spice}",
          f".temp {temp}", f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    r = s / 0.6
    if c.clock:    # rising clock at te (mid-ramp at te), an earlier edge stores the opposite value
        ck = [(0, 0)] + _ramp(0.05 + h / 2 - r / 2, 0, vdd, s) + _ramp(0.05 + h, vdd, 0, s) \
            + _ramp(te - r / 2, 0, vdd, s) + _ramp(te + h / 2, vdd, 0, s)
    else:          # latch: open, closing edge (falling) at te
        ck = [(0, 0)] + _ramp(0.05 + h / 2 - r / 2, 0, vdd, s) + _ramp(te - r / 2, vdd, 0, s)
    ls.append(f"v_ck ck 0 {_pwl(ck)}")
    if c.clear:
        ls.append("v_r rr 0 0")
    m = vdd / 2
    tags = []
    for (test, v), offs in offsets.items():
        for k, off in enumerate(offs):
            tag = f"{test}{v}_{k}"
            net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", o: f"y_{tag}",
                   "D": f"d_{tag}", clock: "ck"}
            if test in ("setup", "hold"):
                before, after = (1 - v, v) if test == "setup" else (v, 1 - v)
                t_d = te - off if test == "setup" else te + off
                d = [(0, vdd * (1 - v))] + _ramp(0.05 + h * 1.2, vdd * (1 - v), vdd * before, s) \
                    + _ramp(t_d - r / 2, vdd * before, vdd * after, s)
                if c.clear:
                    net[c.clear] = "rr"
                want = v
            else:         # recovery / removal: the clear, high from the start, falls at t_r
                t_r = te - off if test == "recovery" else te + off
                ls.append(f"v_r{tag} r_{tag} 0 {_pwl([(0, vdd)] + _ramp(t_r - r / 2, vdd, 0, s))}")
                net[c.clear] = f"r_{tag}"
                d = [(0, vdd)]
                want = 1 if test == "recovery" else 0
            tags.append((tag, test, v, want, off))
            ls.append(f"v_{tag} d_{tag} 0 {_pwl(d)}")
            ls += [f"x_{tag} {' '.join(net[p] for p in pins)} {c.name}",
                   f"c_{tag} y_{tag} 0 {SETUP_LOAD * drive(c.name)}p"]
            y = f"v(y_{tag})"
            ls += [f".meas tran {tag}_at find {y} at={te + PUSHOUT * nominal:.5g}n",
                   f".meas tran {tag}_end find {y} at={te + h - 0.01:.5g}n"]
    ls += [f".tran 0.01n {te + h:.5g}n 0 0.005n", ".end"]
    return "\n".join(ls) + "\n", tags, m


def constraints(corner: str, c: CellDef, spice, nominal: float, workdir) -> dict[str, dict[int, float]]:
    """{'setup': {1: ns, 0: ns}, 'hold': {...}}: the smallest passing offset, per data value; with
    a clear also {'recovery': {0: ns}, 'removal': {0: ns}}, of its falling (releasing) edge.

    Two sweeps: COARSE offsets, then FINE points between the last failing and the first passing
    coarse offset (resolution 5 ps)."""
    tests = [(t, v) for t in ("setup", "hold") for v in (1, 0)]
    if c.clear:
        tests += [("recovery", 0), ("removal", 0)]
    offs = {k: COARSE for k in tests}
    for rnd in ("coarse", "fine"):
        text, tags, mid = constraint_deck(corner, c, spice, nominal, offs)
        m = ngspice.measures(ngspice.run(text, f"{c.name}_constraints_{rnd}", workdir / corner / c.name))
        rows: dict[tuple[str, int], list[tuple[float, bool]]] = {}
        for tag, test, v, want, off in tags:
            try:     # stored on time (no more than PUSHOUT x the settled delay) and kept to the end
                at, end = m[f"{tag}_at"], m[f"{tag}_end"]
            except KeyError as err:
                raise RuntimeError(f"{corner} {c.name}: measure {err} missing") from None
            ok = (at > mid and end > mid) if want else (at < mid and end < mid)
            rows.setdefault((test, v), []).append((off, ok))
        first = {}
        for key, rs in rows.items():
            rs.sort()
            k = len(rs)           # the smallest offset from which every larger offset passes
            while k > 0 and rs[k - 1][1]:
                k -= 1
            if k == len(rs):
                raise RuntimeError(f"{corner} {c.name}: {key[0]} for data {key[1]} fails at every "
                                   f"offset up to {rs[-1][0]} ns")
            first[key] = (rs[k - 1][0] if k > 0 else None, rs[k][0])
        if rnd == "coarse":
            offs = {}
            for key, (lo, hi) in first.items():
                lo = hi - 0.04 if lo is None else lo
                offs[key] = [round(lo + (hi - lo) * (j + 1) / FINE, 4) for j in range(FINE)]
    out: dict[str, dict[int, float]] = {}
    for (test, v), (_, hi) in first.items():
        out.setdefault(test, {})[v] = hi
    return out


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
    copy's supply current. Why both: an operating point alone may settle a holding latch at its
    metastable point, and a transient read too soon measures the stack nodes still settling
    through leakage (for microseconds), not the leakage."""
    from itertools import product
    lib, temp, vdd = ALL_CORNERS[corner]
    pins = ngspice.subckt_ports(spice, c.name)
    clock = c.clock or c.enable
    ls = [f"* seq leakage {c.name} {corner}", f".lib {ngspice.MODELS} {lib}", f".include {spice}",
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
        ls += [".nodeset " + " ".join(sets), ".control", "op"]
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
    vdd = ALL_CORNERS[corner][2]
    got = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^@@LEAK (\d+) (\S+)", log, re.M)}
    if len(got) != len(states):
        raise RuntimeError(f"{corner} {c.name}: {len(got)} of {len(states)} leakage states in the log")
    return {(c.name, st): max(0.0, -got[k] * vdd * 1e9) for k, st in enumerate(states)}


def run_corner(corner: str, names: list[str], netlists: dict, workdir) -> tuple[list, dict, dict]:
    """Edge arcs, constraints and leakage of the sequential cells ``names`` at one corner."""
    from concurrent.futures import ThreadPoolExecutor
    from pathlib import Path
    from unro.source.library import cells
    workdir = Path(workdir) / "seq"
    defs = [cells()[n] for n in names]
    jobs = [(c, e) for c in defs for e in edge_arcs(c)]
    with ThreadPoolExecutor(3) as ex:
        tabs = list(ex.map(lambda j: edge_tables(corner, j[0], netlists[j[0].name], j[1], workdir), jobs))
        leak_f = [ex.submit(leakage, corner, c, netlists[c.name], workdir) for c in defs]

        def cons(c):
            t = next(t for t, (cc, e) in zip(tabs, jobs) if cc is c and e.timing_type == "rising_edge")
            nominal = (t.tables["cell_rise"][3][3] + t.tables["cell_fall"][3][3]) / 2
            return c.name, constraints(corner, c, netlists[c.name], nominal, workdir)
        con = dict(ex.map(cons, defs))
        for c in defs:        # input capacitances of the pins the edge benches drive
            caps = {}
            for t, (cc, e) in zip(tabs, jobs):
                if cc is c:
                    caps[e.pin] = t.pin_cap[0]
                    if getattr(t, "cap_d", None) is not None:
                        caps["D"] = t.cap_d
            con[c.name]["cap"] = caps
        leak = {}
        for f in leak_f:
            leak |= f.result()
    return tabs, con, leak
