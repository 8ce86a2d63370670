"""An independent transistor-level bench for the Liberty's delay, transition, internal energy and
input capacitance entries, and the tri-state cells' disable times.

Why it exists: the Liberty comes from unro.char (nldm, seqchar, tristate, pinpower). A test that
re-ran that code would repeat any error in it: a bench that loaded each output with half its
stated load, and a clock group whose power went negative, passed every gate that way. This bench
shares nothing with unro.char or unro.views: its own decks (one copy of the cell per experiment,
each with its own sources, supply and load, one `.tran`), its own stimulus and time windows, its
own reading of the corner name and of the Liberty (tests/libread.py). It shares the netlist only:
Magic's extraction with parasitic C of the cell as built, and the kit's continuous models.

The quantities are those the Liberty states (README, *The cells*), measured here anew:
  delays 50 %-50 %, transitions 20-80 %, input ramps linear with the stated 20-80 % time;
  internal energy of an output edge: the supply energy over the edge's window, less C_load x VDD^2
    when the output rises (here C_load x VDD x the swing seen in the window: the same once the
    output has settled, and exact if it has not quite); a sequential arc's less that of the same
    clock (enable, clear) pulse when the output does not move; a tri-state enable arc's less the
    enabling edge's energy when the output does not move, as the enable pins carry it (at their
    load, PIN_LOAD per unit of drive);
  an input pin's own energy: the supply energy of its edge while the output stays;
  input capacitance: the charge the pin's source delivers over its edge and the settling, / VDD;
  disable time: from the enable pair's mid-supply crossing until the current the cell drives into
    an output held at VDD/2 falls to 10 % of its driven value.
The output's direction of each edge is read from the simulation (its end values), never assumed.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from unro.tools import ngspice

from seqbench import corner_of, lib_line

FAST = 0.01            # ns, 20-80 %: the ramps that only set a cell up
PIN_LOAD = 0.008       # pF per unit of drive: the load of an input pin's own energy (Liberty pins)
DISABLE = 0.10         # of the driven current: the disable time's end


def drive(cell: str) -> int:
    """The drive of a cell from its name (``_x4`` -> 4; cells without one: 1)."""
    m = re.search(r"_x(\d+)", cell)
    return int(m[1]) if m else 1


@dataclass(frozen=True)
class Exp:
    """One experiment: one copy of ``cell``.

    kind  comb     ``pin`` rises, then falls; ``levels`` hold the other inputs
          edge     ``pin`` (a flip-flop's clock or a latch's enable) pulses: Q to 0, D rises, a pulse
                   (Q rises), an idle pulse, D falls, a pulse (Q falls)
          clear    a latch stores 1 (its enable ``comp`` pulses with D high), ``pin`` (the clear)
                   pulses (Q falls), then pulses again (Q stays)
          enable   the pair ``pin``/``comp`` turns the driver on with the output held at the other
                   rail until then; then off and on again while the output stays; both output edges;
                   a second copy at PIN_LOAD sees the same edges (the pins' own energy)
          disable  the pair turns the driver off, the output held at VDD/2 (data low and high)
          quiet    ``pin`` (or the pair) rises and falls while the output stays
    ``data``: the data pin of edge, clear, enable and disable experiments."""
    kind: str
    cell: str
    pin: str
    out: str
    levels: tuple[tuple[str, int], ...]
    slew: float
    load: float                 # pF
    comp: str = ""              # the pair's complement pin; a clear experiment's enable
    data: str = ""

    @property
    def ramp(self) -> float:
        return self.slew / 0.6

    def settle(self) -> float:
        """ns after a ramp for the output to settle, generous (checked: the output must be at a
        rail at the end of each window)."""
        return 1.0 + 60.0 * self.load / drive(self.cell)

    def duration(self) -> float:
        return self._times()[-1]

    def _times(self) -> list[float]:
        r, s = self.ramp, self.settle()
        n, h = {"comb": (2, r + s), "quiet": (2, r + s), "edge": (6, 2 * r + 2 * s),
                "clear": (3, 2 * r + 2 * s), "enable": (8, r + s), "disable": (1, 1.0)}[self.kind]
        return [0.1 + k * h for k in range(n + 1)]


def _ramp(t: float, v0: float, v1: float, r: float) -> list[tuple[float, float]]:
    return [(t, v0), (t + r, v1)]


def _pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.6f}n {v:.4f}" for t, v in points) + ")"


@dataclass
class _Deck:
    lines: list[str] = field(default_factory=list)
    meas: list[str] = field(default_factory=list)


def _setup(e: Exp, j: int, vdd: float, d: _Deck) -> dict[str, str]:
    """Sources and instance of experiment j; returns its pin -> node map."""
    r, fast = e.ramp, FAST / 0.6
    t = e._times()
    src: dict[str, list] = {}
    lv = dict(e.levels)
    if e.kind == "comb":
        src[e.pin] = [(0, 0)] + _ramp(t[0], 0, vdd, r) + _ramp(t[1], vdd, 0, r)
    elif e.kind == "quiet" and not e.comp:
        src[e.pin] = [(0, 0)] + _ramp(t[0], 0, vdd, r) + _ramp(t[1], vdd, 0, r)
    elif e.kind == "quiet":                          # the pair: driver on, off at t0, on at t1
        src[e.pin] = [(0, vdd)] + _ramp(t[0], vdd, 0, r) + _ramp(t[1], 0, vdd, r)
        src[e.comp] = [(0, 0)] + _ramp(t[0], 0, vdd, r) + _ramp(t[1], vdd, 0, r)
    elif e.kind == "edge":
        w = r + e.settle()                           # the pulse: rise, high w, fall
        ck = [(0, 0)] + _ramp(t[0], 0, vdd, fast) + _ramp(t[0] + w, vdd, 0, fast)
        for k in (2, 3, 5):
            ck += _ramp(t[k], 0, vdd, r) + _ramp(t[k] + w, vdd, 0, r)
        src[e.pin] = ck
        src[e.data] = [(0, 0)] + _ramp(t[1], 0, vdd, r) + _ramp(t[4], vdd, 0, r)
    elif e.kind == "clear":
        w = r + e.settle()
        src[e.comp] = [(0, 0)] + _ramp(t[0], 0, vdd, fast) + _ramp(t[0] + w, vdd, 0, fast)
        src[e.pin] = [(0, 0)] + _ramp(t[1], 0, vdd, r) + _ramp(t[1] + w, vdd, 0, r) \
            + _ramp(t[2], 0, vdd, r) + _ramp(t[2] + w, vdd, 0, r)
        src[e.data] = [(0, vdd)]
    elif e.kind == "enable":
        on = [(0, 0)]                                # on at t1, t3, t5, t7; off at t2, t4, t6
        for k in (1, 3, 5, 7):
            on += _ramp(t[k], 0, vdd, r) + (_ramp(t[k + 1], vdd, 0, r) if k < 7 else [])
        src[e.pin] = on
        src[e.comp] = [(x, vdd - v) for x, v in src[e.pin]]
        src[e.data] = [(0, 0)] + _ramp(t[4] + r + 0.05, 0, vdd, fast)
    net = {"VPWR": f"p{j}", "VPB": f"p{j}", "VGND": "0", "VNB": "0"}
    d.lines.append(f"vdd{j} p{j} 0 {vdd}")
    for p, pts in src.items():
        d.lines.append(f"v{j}_{p} i{j}_{p} 0 {_pwl(pts)}")
        net[p] = f"i{j}_{p}"
    for p, v in lv.items():
        if p not in net:
            d.lines.append(f"v{j}_{p} i{j}_{p} 0 {vdd * v}")
            net[p] = f"i{j}_{p}"
    if e.out:
        net[e.out] = f"y{j}"
    return net


def _instance(e: Exp, j: int, net: dict[str, str], ports: list[str], d: _Deck):
    missing = [p for p in ports if p not in net]
    if missing:
        raise ValueError(f"{e.cell}: ports {missing} not driven by experiment {e.kind} {e.pin}")
    d.lines.append(f"x{j} {' '.join(net[p] for p in ports)} {e.cell}")
    if e.out and e.kind != "disable":
        d.lines.append(f"c{j} y{j} 0 {e.load * 1e3:.6g}f")


def _integ(name: str, source: str, a: float, b: float) -> str:
    return f".meas tran {name} integ i({source}) from={a:.6f}n to={b:.6f}n"


def _find(name: str, node: str, at: float) -> str:
    return f".meas tran {name} find v({node}) at={at:.6f}n"


def _edge_meas(j: int, trig: str, y: str, t: float, tag: str, vdd: float) -> list[str]:
    """Delay from ``trig``'s first mid-supply crossing after t to ``y``'s first one after t, and
    the instants y first crosses 20 % and 80 % of VDD after t (their distance: the transition,
    whichever way y moves)."""
    m, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    return [f".meas tran d{tag}{j} trig v({trig}) val={m:.4f} cross=1 td={t:.6f}n "
            f"targ v({y}) val={m:.4f} cross=1 td={t:.6f}n",
            f".meas tran l{tag}{j} when v({y})={lo:.4f} cross=1 td={t:.6f}n",
            f".meas tran h{tag}{j} when v({y})={hi:.4f} cross=1 td={t:.6f}n"]


def _measures(e: Exp, j: int, net: dict[str, str], vdd: float, d: _Deck):
    t, r = e._times(), e.ramp
    y = f"y{j}"
    sup = f"vdd{j}"
    if e.kind in ("comb", "quiet"):
        src = f"v{j}_{e.pin}"
        d.meas += [_integ(f"ea{j}", sup, t[0] - 0.01, t[1] - 0.01), _integ(f"eb{j}", sup, t[1] - 0.01, t[2] - 0.01),
                   _integ(f"qa{j}", src, t[0] - 0.01, t[1] - 0.01), _integ(f"qb{j}", src, t[1] - 0.01, t[2] - 0.01)]
        if e.out:
            d.meas += [_find(f"ya{j}", y, t[0] - 0.02), _find(f"yb{j}", y, t[1] - 0.01),
                       _find(f"yc{j}", y, t[2] - 0.01)]
        if e.kind == "comb":
            d.meas += _edge_meas(j, net[e.pin], y, t[0], "a", vdd) + _edge_meas(j, net[e.pin], y, t[1], "b", vdd)
    elif e.kind == "edge":
        w = r + e.settle()
        ck = net[e.pin]
        d.meas += _edge_meas(j, ck, y, t[2], "a", vdd) + _edge_meas(j, ck, y, t[5], "b", vdd)
        d.meas += [_integ(f"e{k}{j}", sup, t[k] - 0.01, t[k + 1] - 0.01) for k in (1, 2, 3, 4, 5)]
        d.meas += [_integ(f"epr{j}", sup, t[3] - 0.01, t[3] + w - 0.005),
                   _integ(f"epf{j}", sup, t[3] + w - 0.005, t[4] - 0.01),
                   _integ(f"qck{j}", f"v{j}_{e.pin}", t[2] - 0.01, t[2] + w - 0.005),
                   _integ(f"qd{j}", f"v{j}_{e.data}", t[1] - 0.01, t[2] - 0.01)]
        d.meas += [_find(f"y{k}_{j}", y, t[k] - 0.01) for k in (2, 3, 5, 6)]
    elif e.kind == "clear":
        w = r + e.settle()
        d.meas += _edge_meas(j, net[e.pin], y, t[1], "a", vdd)
        d.meas += [_integ(f"e1{j}", sup, t[1] - 0.01, t[2] - 0.01), _integ(f"e2{j}", sup, t[2] - 0.01, t[3] - 0.01),
                   _integ(f"epr{j}", sup, t[2] - 0.01, t[2] + w - 0.005),
                   _integ(f"epf{j}", sup, t[2] + w - 0.005, t[3] - 0.01),
                   _integ(f"qck{j}", f"v{j}_{e.pin}", t[1] - 0.01, t[1] + w - 0.005)]
        d.meas += [_find(f"y{k}_{j}", y, t[k] - 0.01) for k in (1, 2, 3)]
    elif e.kind == "enable":
        d.meas += _edge_meas(j, net[e.pin], y, t[1], "a", vdd) + _edge_meas(j, net[e.pin], y, t[5], "b", vdd)
        d.meas += [_integ(f"e{k}{j}", sup, t[k] - 0.01, t[k + 1] - 0.01) for k in (1, 3, 5, 7)]
        d.meas += [_integ(f"qen{j}", f"v{j}_{e.pin}", t[1] - 0.01, t[2] - 0.01),
                   _integ(f"qenb{j}", f"v{j}_{e.comp}", t[1] - 0.01, t[2] - 0.01)]
        d.meas += [_find(f"y{k}_{j}", y, t[k] - 0.01) for k in (2, 4, 6, 8)]


def _enable_holds(e: Exp, j: int, vdd: float, d: _Deck, net: dict[str, str], ports: list[str]):
    """Ideal switches that hold the output at the other rail until each measured enabling edge
    starts (a floating output drifts), with a control source of their own; and a second copy on
    the same inputs, its own supply and the pins' load (PIN_LOAD per unit of drive), whose quiet
    enabling edges (slots 3 and 7) give the energy the enable pins carry (the arc's energy is net
    of it)."""
    t, r = e._times(), e.ramp
    lo = [(0, vdd), (t[1], vdd), (t[1] + 0.001, 0)]
    hi = [(0, 0), (t[4] + r + 0.1, 0), (t[4] + r + 0.101, vdd), (t[5], vdd), (t[5] + 0.001, 0)]
    d.lines += [f"vhl{j} hl{j} 0 {_pwl(lo)}", f"vhh{j} hh{j} 0 {_pwl(hi)}", f"vrl{j} rl{j} 0 {vdd}"]
    # the twin's inputs copy the first copy's through ideal buffers (VCVS), so that the first
    # copy's sources deliver its own input charge only
    twin = dict(net)
    for p in (e.pin, e.comp, e.data):
        d.lines.append(f"eq{j}_{p} iq{j}_{p} 0 {net[p]} 0 1")
        twin[p] = f"iq{j}_{p}"
    twin |= {"VPWR": f"pq{j}", "VPB": f"pq{j}", e.out: f"yq{j}"}
    d.lines += [f"vddq{j} pq{j} 0 {vdd}", f"xq{j} {' '.join(twin[p] for p in ports)} {e.cell}",
                f"cq{j} yq{j} 0 {PIN_LOAD * drive(e.cell) * 1e3:.6g}f"]
    for y, tag in ((f"y{j}", ""), (f"yq{j}", "q")):
        d.lines += [f"shl{tag}{j} {y} 0 hl{j} 0 hold", f"shh{tag}{j} {y} rl{j} hh{j} 0 hold"]
    d.meas += [_integ(f"eq{k}{j}", f"vddq{j}", t[k] - 0.01, t[k + 1] - 0.01) for k in (3, 7)]


def _disable(e: Exp, j: int, vdd: float, ports: list[str], d: _Deck):
    """Two copies (data low, data high), output held at VDD/2 through an ammeter; the pair turns
    off at the experiment's slew, its ramp starting at T_OFF."""
    r = e.ramp
    t_off = 0.3
    en = [(0, vdd)] + _ramp(t_off, vdd, 0, r)
    d.lines += [f"vmid{j} mid{j} 0 {vdd / 2}", f"ven{j} en{j} 0 {_pwl(en)}",
                f"venb{j} enb{j} 0 {_pwl([(x, vdd - v) for x, v in en])}", f"vdd{j} p{j} 0 {vdd}"]
    for dv in (0, 1):
        k = f"{j}_{dv}"
        net = {"VPWR": f"p{j}", "VPB": f"p{j}", "VGND": "0", "VNB": "0", e.pin: f"en{j}", e.comp: f"enb{j}",
               e.data: f"dv{k}", e.out: f"y{k}"}
        d.lines += [f"vdv{k} dv{k} 0 {vdd * dv}", f"x{k} {' '.join(net[p] for p in ports)} {e.cell}",
                    f"vm{k} y{k} mid{j} 0"]
        d.meas += [f"meas tran i0{k} find i(vm{k}) at={t_off - 0.01:.6f}n", f"let thr{k} = {DISABLE} * i0{k}",
                   f"meas tran z{k} trig v(en{j}) val={vdd / 2:.4f} fall=1 targ i(vm{k}) val=$&thr{k} cross=1 "
                   f"td={t_off:.6f}n"]


def deck(corner: str, exps: list[Exp], nets: dict[str, Path]) -> str:
    sec, temp, vdd = corner_of(corner)
    d = _Deck([f"* independent Liberty bench, {corner}", lib_line(sec)])
    d.lines += [f".include {nets[c]}" for c in dict.fromkeys(e.cell for e in exps)]
    d.lines += [f".temp {temp}", f".model hold sw vt={vdd / 2:.4f} vh=0 ron=1 roff=1e15"]
    end = max(e.duration() for e in exps)
    for j, e in enumerate(exps):
        ports = ngspice.subckt_ports(nets[e.cell], e.cell)
        if e.kind == "disable":
            _disable(e, j, vdd, ports, d)
            continue
        net = _setup(e, j, vdd, d)
        _instance(e, j, net, ports, d)
        if e.kind == "enable":
            _enable_holds(e, j, vdd, d, net, ports)
        _measures(e, j, net, vdd, d)
    tmax = 0.005                    # ns; the edges themselves take ngspice's own error-controlled steps
    # only the vectors the measures read (every other node's took a quarter of a deck's CPU time)
    meas = [m.removeprefix(".") for m in d.meas]
    nodes = sorted(set(re.findall(r"\bv\((\w+)\)", " ".join(meas))))
    sources = sorted(set(re.findall(r"\bi\((\w+)\)", " ".join(meas))))
    ctl = [".control", "set noaskquit", "save " + " ".join(nodes + [f"{s}#branch" for s in sources])]
    ctl += [f"tran 0.001n {end:.6f}n 0 {tmax:.6f}n"] + meas
    return "\n".join(d.lines + ctl + [".endc", ".end"]) + "\n"


# --- reading the results ------------------------------------------------------------------------
class BenchError(RuntimeError):
    pass


def _need(m: dict, key: str, where: str) -> float:
    if key not in m:
        raise BenchError(f"{where}: measure {key} missing")
    return m[key]


def _edge(m: dict, j: int, tag: str, where: str, up: bool) -> dict[str, float]:
    """ns: the delay and the transition of an output edge known to rise (``up``) or fall."""
    d = _need(m, f"d{tag}{j}", where) * 1e9
    lo, hi = _need(m, f"l{tag}{j}", where), _need(m, f"h{tag}{j}", where)
    if (hi > lo) != up:
        raise BenchError(f"{where}: the output crossed 20 % and 80 % in the order of a {'fall' if up else 'rise'}")
    tr = abs(hi - lo) * 1e9
    return {"cell_rise" if up else "cell_fall": d, "rise_transition" if up else "fall_transition": tr}


def _rail(v: float, vdd: float, where: str) -> bool:
    """True for the upper rail, False for the lower; not settled at either is an error."""
    if v > 0.98 * vdd:
        return True
    if v < 0.02 * vdd:
        return False
    raise BenchError(f"{where}: output at {v:.3f} V, not settled at a rail")


def result(e: Exp, j: int, m: dict, vdd: float) -> dict[str, float]:
    """The experiment's quantities: ns, pJ, pF; for comb and quiet also 'sense' (+1 positive,
    -1 negative unate, 0 the output did not move)."""
    where = f"{e.kind} {e.cell} {e.pin} {dict(e.levels)} slew {e.slew} load {e.load}"
    E = lambda k: -_need(m, k, where) * vdd * 1e12          # noqa: E731  pJ from the supply
    Q = lambda k: -_need(m, k, where) / vdd * 1e12          # noqa: E731  pF into the pin
    V = lambda k: _need(m, k, where)                        # noqa: E731  V at a window's end
    cv = lambda dv: e.load * vdd * dv                       # noqa: E731  pJ the supply gave the load
    out: dict[str, float] = {}
    if e.kind in ("comb", "quiet"):
        if e.kind == "comb":
            ys = [_rail(_need(m, f"y{k}{j}", where), vdd, where) for k in "abc"]
            out["sense"] = 0 if ys[0] == ys[1] == ys[2] else (1 if ys[1] else -1)
            if out["sense"] == 0 or ys[0] != ys[2]:
                raise BenchError(f"{where}: the output did not follow the pin ({ys})")
            up_first = out["sense"] > 0
            out |= _edge(m, j, "a", where, up_first) | _edge(m, j, "b", where, not up_first)
            ea, eb = E(f"ea{j}"), E(f"eb{j}")
            rise_e, fall_e = (ea, eb) if up_first else (eb, ea)
            dv = V(f"yb{j}") - V(f"ya{j}") if up_first else V(f"yc{j}") - V(f"yb{j}")
            out |= {"rise_power": rise_e - cv(dv), "fall_power": fall_e}
        else:
            out |= {"rise_energy": E(f"ea{j}"), "fall_energy": E(f"eb{j}"),
                    "half_a": E(f"ea{j}") / 2, "half_b": E(f"eb{j}") / 2}
        out |= {"cap_rise": Q(f"qa{j}"), "cap_fall": -Q(f"qb{j}")}
    elif e.kind == "edge":
        ys = [_rail(_need(m, f"y{k}_{j}", where), vdd, where) for k in (2, 3, 5, 6)]
        if ys != [False, True, True, False]:
            raise BenchError(f"{where}: Q did not go 0, 1, 1, 0 ({ys})")
        out |= _edge(m, j, "a", where, True) | _edge(m, j, "b", where, False)
        idle = E(f"e3{j}")
        out |= {"rise_power": E(f"e2{j}") - idle - cv(V(f"y3_{j}") - V(f"y2_{j}")), "fall_power": E(f"e5{j}") - idle,
                "pin_rise": E(f"epr{j}"), "pin_fall": E(f"epf{j}"),
                "data_rise": E(f"e1{j}"), "data_fall": E(f"e4{j}"),
                "cap": Q(f"qck{j}"), "cap_data": Q(f"qd{j}")}
    elif e.kind == "clear":
        ys = [_rail(_need(m, f"y{k}_{j}", where), vdd, where) for k in (1, 2, 3)]
        if ys != [True, False, False]:
            raise BenchError(f"{where}: Q did not go 1, 0, 0 ({ys})")
        out |= _edge(m, j, "a", where, False)
        out |= {"fall_power": E(f"e1{j}") - E(f"e2{j}"), "pin_rise": E(f"epr{j}"), "pin_fall": E(f"epf{j}"),
                "cap": Q(f"qck{j}")}
    elif e.kind == "enable":
        ys = [_rail(_need(m, f"y{k}_{j}", where), vdd, where) for k in (2, 4, 6, 8)]
        if ys != [True, True, False, False]:
            raise BenchError(f"{where}: Y did not go 1, 1, 0, 0 ({ys})")
        out |= _edge(m, j, "a", where, True) | _edge(m, j, "b", where, False)
        out |= {"rise_power": E(f"e1{j}") - cv(V(f"y2_{j}")) - E(f"eq3{j}"), "fall_power": E(f"e5{j}") - E(f"eq7{j}"),
                "cap": Q(f"qen{j}"), "cap_comp": -Q(f"qenb{j}")}
    elif e.kind == "disable":
        # cell_rise: 0 -> Z (the cell pulled Y down: data high); cell_fall: 1 -> Z
        out = {"cell_rise": _need(m, f"z{j}_1", where) * 1e9, "cell_fall": _need(m, f"z{j}_0", where) * 1e9}
    return out


def _have_nets(names, nets: dict[str, Path]) -> None:
    for c in set(names):
        if c not in nets or not Path(nets[c]).is_file():
            raise BenchError(f"{c}: no extracted netlist ({nets.get(c)})")


def run(corner: str, exps: list[Exp], nets: dict[str, Path], work: Path, tag: str) -> list[dict[str, float]]:
    """One ngspice run of ``exps``: their results, in order. A failed run or a missing or odd
    measure raises, naming the experiment."""
    _have_nets((e.cell for e in exps), nets)
    vdd = corner_of(corner)[2]
    log = ngspice.run(deck(corner, exps, nets), f"libbench_{corner}_{tag}", work)
    m = ngspice.measures(log)
    return [result(e, j, m, vdd) for j, e in enumerate(exps)]


# --- leakage ------------------------------------------------------------------------------------
#: S, ngspice's gmin for the operating points: its default (1e-12 S) across every junction was
#: most of an off nfet's leakage; 1e-15 S and 1e-16 S agree within 2 % (LEAK_CHECK_GMIN checks it)
LEAK_GMIN = 1e-15
LEAK_CHECK_GMIN = 1e-16


@dataclass(frozen=True)
class Leak:
    """One input state of ``cell``: ``levels`` every input's level. A cell with a clock or enable
    (``store``: that pin) first stores what its inputs give: the pin pulses, every other input at
    its level, then the pin takes its own; the operating point then starts from the node voltages
    that transient ends with (a latch alone may settle at its metastable point)."""
    cell: str
    levels: tuple[tuple[str, int], ...]
    store: str = ""


def _nets(spice: Path, cell: str) -> list[str]:
    """The nets of ``cell``'s extracted subcircuit that are not its ports: every device and
    capacitor terminal."""
    text = Path(spice).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"{spice}: no .subckt {cell}")
    ports, nets = set(m[1].split()), set()
    for ln in m[2].splitlines():
        t = ln.split()
        if t and t[0][:1].upper() == "X":
            nets.update(t[1:5])
        elif t and t[0][:1].upper() == "C":
            nets.update(t[1:3])
    return sorted(nets - ports - {"0"})


def _leak_deck(corner: str, items: list[Leak], nets: dict[str, Path], gmin: float,
               start: dict[tuple[int, str], float] | None) -> str:
    sec, temp, vdd = corner_of(corner)
    ls = [f"* independent leakage bench, {corner}", lib_line(sec)]
    ls += [f".include {nets[c]}" for c in dict.fromkeys(i.cell for i in items)] + [f".temp {temp}"]
    ctl = [".control", "set noaskquit"]
    sets = []
    for k, it in enumerate(items):
        ports = ngspice.subckt_ports(nets[it.cell], it.cell)
        lv = dict(it.levels)
        net = {"VPWR": f"p{k}", "VPB": f"p{k}", "VGND": "0", "VNB": "0"}
        ls.append(f"vdd{k} p{k} 0 {vdd}")
        for p, v in lv.items():
            if it.store and start is None and p == it.store:      # pulse, then its level
                pts = [(0, 0), (0.2, 0), (0.22, vdd), (0.7, vdd), (0.72, 0), (1.2, 0), (1.22, vdd * v)]
                ls.append(f"v{k}_{p} i{k}_{p} 0 {_pwl(pts)}")
            else:
                ls.append(f"v{k}_{p} i{k}_{p} 0 {vdd * v}")
            net[p] = f"i{k}_{p}"
        for p in ports:
            net.setdefault(p, f"o{k}_{p}")
        ls.append(f"x{k} {' '.join(net[p] for p in ports)} {it.cell}")
        if start is not None:
            sets += [f"v({n.removeprefix('top:')})={v:.5f}" if n.startswith("top:") else f"v(x{k}.{n})={v:.5f}"
                     for (kk, n), v in sorted(start.items()) if kk == k]
    if start is None:                                   # the transient that stores each state
        ctl += ["tran 0.005n 3n"]
        for k, it in enumerate(items):
            if not it.store:
                continue
            ports = ngspice.subckt_ports(nets[it.cell], it.cell)
            outs = [p for p in ports if p not in dict(it.levels) and p not in ("VPWR", "VPB", "VGND", "VNB")]
            for n in _nets(nets[it.cell], it.cell):
                ctl += [f"let nv = v(x{k}.{n})", "let nl = nv[length(nv)-1]", f"echo @@NODE {k} {n} $&nl"]
            for o in outs:
                ctl += [f"let nv = v(o{k}_{o})", "let nl = nv[length(nv)-1]", f"echo @@NODE {k} top:o{k}_{o} $&nl"]
    else:
        if sets:
            ls.append(".nodeset " + " ".join(sets))
        ctl += [f"option gmin={gmin:g}", "op"] + [f"let lk = i(vdd{k})\necho @@LEAK {k} $&lk" for k in range(len(items))]
    return "\n".join(ls + ctl + [".endc", ".end"]) + "\n"


def leakage(corner: str, items: list[Leak], nets: dict[str, Path], work: Path, tag: str,
            gmin: float = LEAK_GMIN) -> list[float]:
    """nW per item: the supply's power at the state's operating point, gmin lowered to ``gmin``;
    one run (two for cells that store a state, which a run holds alone: see ``chunks``). A missing
    state in the log raises."""
    _have_nets((i.cell for i in items), nets)
    vdd = corner_of(corner)[2]
    start = None
    if any(i.store for i in items):
        if not all(i.store for i in items):
            raise BenchError("a leakage run holds the cells that store a state, or none of them")
        log = ngspice.run(_leak_deck(corner, items, nets, gmin, None), f"leakstate_{corner}_{tag}", work)
        start = {(int(m[1]), m[2]): float(m[3]) for m in re.finditer(r"^@@NODE (\d+) (\S+) (\S+)", log, re.M)}
    log = ngspice.run(_leak_deck(corner, items, nets, gmin, start or {}), f"leak_{corner}_{tag}", work)
    got = {int(m[1]): float(m[2]) for m in re.finditer(r"^@@LEAK (\d+) (\S+)", log, re.M)}
    missing = [items[k] for k in range(len(items)) if k not in got]
    if missing:
        raise BenchError(f"{corner}: no leakage read for {missing[0]} (and {len(missing) - 1} more); see {work}")
    return [-got[k] * vdd * 1e9 for k in range(len(items))]


def chunks(items: list[Leak], size: int = 24) -> list[list[int]]:
    """Indices of ``items`` in runs of at most ``size``: the cells that store a state apart (their
    runs start with a transient), a cell's states together."""
    out: list[list[int]] = []
    for store in (False, True):
        run: list[int] = []
        for c in dict.fromkeys(i.cell for i in items if bool(i.store) == store):
            mine = [k for k, i in enumerate(items) if i.cell == c]
            if run and len(run) + len(mine) > size:
                out.append(run)
                run = []
            run += mine
        if run:
            out.append(run)
    return out
