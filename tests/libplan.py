"""Which experiments of tests/libbench.py check which Liberty entries, and the comparison.

Every entry type of the committed Liberty is checked at every corner: each delay arc's cell_rise,
cell_fall, rise_transition and fall_transition, its internal power (rise_power, fall_power), the
tri-state cells' enable and disable arcs, every input pin's own internal power and its
capacitance. Each arc is checked at one table point per corner, chosen by a fixed rule from the
arc's place in the file and the corner (so that the three corners see three different points of
each arc); each pin's power groups at one slew and one of its states, likewise. Nothing is drawn
at random, nothing depends on the commit.

Read with tests/libread.py, never with the product's Liberty reader.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from itertools import product

import libread as lr
from libbench import PIN_LOAD, Exp, Leak, drive

#: time (ns): |Liberty - bench| <= REL_T x |bench| + ABS_NS. The bench agrees with the committed
#: tables within 0.4 ps or 2.7 % (tt), 2.0 ps or 1.9 % (ss) at every point it checks.
REL_T, ABS_NS = 0.02, 0.001
#: energy (pJ): <= REL_E x |bench| + LOAD_E x C_load x VDD^2 + ABS_PJ. An internal energy is the
#: small difference of the supply's energy and the load's; the bench's windows differ from the
#: characterisation's, so their difference is judged against the energy that moved.
REL_E, LOAD_E, ABS_PJ = 0.05, 0.01, 0.0001
#: capacitance (pF)
REL_C, ABS_PF = 0.03, 0.00001


# --- Liberty boolean expressions -------------------------------------------------------------------
def evaluate(expr: str, vals: dict[str, int]) -> int:
    """A Liberty function (! ' & | ^ and parentheses) at ``vals``; an unknown pin is an error.
    The tests' own evaluator: unro.source.logic's would tie the check to the code it checks."""
    toks = re.findall(r"[A-Za-z_]\w*|[!&|^()']|\S", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom() -> int:
        t = take()
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"{expr}: ')' expected")
        elif t in ("0", "1"):
            v = int(t)
        elif re.fullmatch(r"[A-Za-z_]\w*", t or ""):
            if t not in vals:
                raise ValueError(f"{expr}: {t} has no value")
            v = vals[t]
        else:
            raise ValueError(f"{expr}: unexpected {t!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx() -> int:
        v = atom()
        while peek() in ("&", "^"):
            op, w = take(), atom()
            v = v & w if op == "&" else v ^ w
        return v

    def orx() -> int:
        v = andx()
        while peek() == "|":
            take()
            v |= andx()
        return v

    v = orx()
    if pos != len(toks):
        raise ValueError(f"{expr}: unexpected {toks[pos]!r}")
    return v


def when_levels(when: str) -> dict[str, int]:
    """'!A&S0' -> {'A': 0, 'S0': 1}: a when of this library is a conjunction of literals."""
    out = {}
    for lit in when.split("&"):
        lit = lit.strip()
        m = re.fullmatch(r"(!?)([A-Za-z_]\w*)", lit)
        if not m:
            raise ValueError(f"when {when!r}: {lit!r} is not a literal")
        out[m[2]] = 0 if m[1] else 1
    return out


def inputs(cell: lr.Group) -> list[str]:
    return [p.name for p in cell.all("pin") if p.attrs.get("direction") == "input"]


def enable_pair(cell: lr.Group) -> tuple[str, str] | None:
    """(true enable, complement) of a tri-state cell: the pin its three_state names, and the input
    that neither the function nor three_state names, driven opposite to it."""
    outs = [p for p in cell.all("pin") if "three_state" in p.attrs]
    if not outs:
        return None
    ts, fn = outs[0].attrs["three_state"], outs[0].attrs.get("function", "")
    named = set(re.findall(r"[A-Za-z_]\w*", ts))
    if len(named) != 1:
        raise ValueError(f"{cell.name}: three_state {ts!r} names {len(named)} pins")
    rest = [p for p in inputs(cell) if p not in named and p not in re.findall(r"[A-Za-z_]\w*", fn)]
    if len(rest) != 1:
        raise ValueError(f"{cell.name}: no single complement enable pin ({rest})")
    return named.pop(), rest[0]


def comb_levels(cell: lr.Group, out: str, pin: str, when: str | None) -> dict[str, int]:
    """The other inputs' levels of a combinational arc: its when; the pins it leaves open at the
    first assignment (in counting order, all low first) under which the output follows ``pin``,
    the driver on. A latch's data arc: enable high, clear low."""
    lat = cell.all("latch")
    if lat:
        lv = {lat[0].attrs["enable"]: 1}
        if "clear" in lat[0].attrs:
            lv[lat[0].attrs["clear"]] = 0
        return lv
    o = lr.pin(cell, out)
    fn, ts = o.attrs["function"], o.attrs.get("three_state")
    pair = enable_pair(cell)
    fixed = when_levels(when) if when else {}
    free = [p for p in inputs(cell) if p != pin and p not in fixed and (not pair or p != pair[1])]
    for vals in product((0, 1), repeat=len(free)):
        lv = fixed | dict(zip(free, vals))
        if pair:
            lv[pair[1]] = 1 - lv[pair[0]]
        a, b = (evaluate(fn, lv | {pin: v}) for v in (0, 1))
        if a != b and not (ts and any(evaluate(ts, lv | {pin: v}) for v in (0, 1))):
            return lv
    raise ValueError(f"{cell.name} {pin}->{out} when {when}: no state makes the output follow the pin")


# --- the plan ------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Check:
    """One Liberty entry against one bench quantity: ``key`` of experiment ``exp``."""
    where: str              # label: cell, group, entry, point
    kind: str               # time | energy | cap | sense
    lib: float
    exp: int
    key: str
    load: float = 0.0       # pF, for an energy's absolute floor
    entry: str = ""         # the entry type: "<timing_type> <table>", "pin <attribute>", ...


def _pick(i: int, c: int, n: int, a: int, b: int, d: int = 0) -> int:
    """The index a fixed rule gives item ``i`` at corner ``c`` among ``n``."""
    return (a * i + b * c + d) % n


def plan(lib: lr.Group, corner_index: int) -> tuple[list[Exp], list[Check]]:
    """The experiments and the checks of one corner's Liberty."""
    exps: list[Exp] = []
    checks: list[Check] = []
    idx: dict[Exp, int] = {}

    def add(e: Exp) -> int:
        if e not in idx:
            idx[e] = len(exps)
            exps.append(e)
        return idx[e]

    def tab(g: lr.Group, name: str) -> lr.Group:
        got = g.all(name)
        if len(got) != 1:
            raise lr.LibertyError(f"{g.kind} {g.attrs.get('related_pin')}: {len(got)} {name} tables")
        return got[0]

    n_arc = 0
    for cell in lib.all("cell"):
        name = cell.name
        lat, ff = cell.all("latch"), cell.all("ff")
        seq = (lat or ff)[0] if lat or ff else None
        data = seq.attrs.get("data_in", seq.attrs.get("next_state")) if seq else ""
        pair = enable_pair(cell)
        cap_src: dict[str, list[tuple[int, str, str]]] = {}     # pin -> (exp, rise key, fall key)
        for o in (p for p in cell.all("pin") if p.attrs.get("direction") == "output"):
            powers = {(g.attrs.get("related_pin"), g.attrs.get("when")): g for g in o.all("internal_power")}
            for t in o.all("timing"):
                rel, when = t.attrs["related_pin"], t.attrs.get("when")
                kind = t.attrs.get("timing_type", "combinational")
                first = tab(t, "cell_rise") if t.all("cell_rise") else tab(t, "cell_fall")
                i1, i2, _ = lr.grid(first)
                si, li = _pick(n_arc, corner_index, len(i1), 3, 1), _pick(n_arc, corner_index, max(len(i2), 1), 5, 2, 1)
                n_arc += 1
                slew, load = i1[si], (i2[li] if i2 else 0.0)
                label = f"{name} {rel}->{o.name} {kind}{f' when {when}' if when else ''} slew {slew:g} load {load:g}"
                if kind == "combinational":
                    lv = comb_levels(cell, o.name, rel, when)
                    e = Exp("comb", name, rel, o.name, tuple(sorted(lv.items())), slew, load)
                    cap_src.setdefault(rel, []).append((add(e), "cap_rise", "cap_fall"))
                    checks.append(Check(f"{label}: timing_sense", "sense", {"positive_unate": 1, "negative_unate": -1}
                                        .get(t.attrs.get("timing_sense"), 0), add(e), "sense",
                                        entry="combinational timing_sense"))
                elif kind == "rising_edge":
                    lv = {lat[0].attrs["clear"]: 0} if lat and "clear" in lat[0].attrs else {}
                    e = Exp("edge", name, rel, o.name, tuple(lv.items()), slew, load, data=data)
                    cap_src.setdefault(rel, []).append((add(e), "cap", "cap"))
                    if ff:
                        cap_src.setdefault(data, []).append((add(e), "cap_data", "cap_data"))
                elif kind == "clear":
                    e = Exp("clear", name, rel, o.name, (), slew, load, comp=lat[0].attrs["enable"], data=data)
                    cap_src.setdefault(rel, []).append((add(e), "cap", "cap"))
                elif kind in ("three_state_enable", "three_state_disable"):
                    en, comp = pair
                    d = next(p for p in inputs(cell) if p not in pair)
                    k = "enable" if kind.endswith("enable") else "disable"
                    e = Exp(k, name, en, o.name, (), slew, load, comp=comp, data=d)
                    if k == "enable":
                        cap_src.setdefault(en, []).append((add(e), "cap", "cap"))
                        cap_src.setdefault(comp, []).append((add(e), "cap_comp", "cap_comp"))
                else:
                    raise lr.LibertyError(f"{name} {rel}->{o.name}: timing_type {kind} has no experiment here")
                j = add(e)
                entries = ("cell_rise", "cell_fall") if kind == "three_state_disable" else \
                    ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                for k in entries:
                    if t.all(k):
                        checks.append(Check(f"{label}: {k}", "time", lr.at(tab(t, k), slew, load if i2 else None,
                                                                             label), j, k, entry=f"{kind} {k}"))
                g = None if kind == "three_state_disable" else powers.get((rel, when))
                if g is not None:
                    for k in ("rise_power", "fall_power"):
                        if g.all(k):
                            checks.append(Check(f"{label}: internal_power {k}", "energy",
                                                lr.at(tab(g, k), slew, load, label), j, k, load,
                                                f"{kind} internal_power {k}"))
                elif kind != "three_state_disable" and not (when is None and any(
                        r == rel and w for r, w in powers)):     # a default arc: its code's group
                    raise lr.LibertyError(f"{name} {rel}->{o.name} when {when}: no internal_power group")
        # the input pins: their own power (one group and slew per pin, by the rule) and capacitance
        for n_pin, p in enumerate(p for p in cell.all("pin") if p.attrs.get("direction") == "input"):
            groups = p.all("internal_power")
            if groups:
                g = groups[_pick(n_arc + n_pin, corner_index, len(groups), 1, 1)]
                i1, _, _ = lr.grid(tab(g, "rise_power"))
                slew = i1[_pick(n_arc + n_pin, corner_index, len(i1), 3, 2)]
                label = f"{name} pin {p.name} internal_power{' when ' + g.attrs['when'] if 'when' in g.attrs else ''} slew {slew:g}"
                if seq:
                    rk, fk, e = _seq_pin_exp(cell, p.name, slew, data, lat, ff)
                else:
                    rk, fk, e = _quiet_exp(cell, p.name, g.attrs.get("when"), slew, pair)
                j = add(e)
                for k, key in (("rise_power", rk), ("fall_power", fk)):
                    checks.append(Check(f"{label}: {k}", "energy", lr.at(tab(g, k), slew, None, label), j, key,
                                        e.load, f"pin internal_power {k}"))
            if p.name not in cap_src:        # a pin no arc starts from: its edge with the rest low
                rest = {q: 0 for q in inputs(cell) if q != p.name}
                outs = [q.name for q in cell.all("pin") if q.attrs.get("direction") == "output"]
                e = Exp("quiet", name, p.name, outs[0] if outs else "", tuple(sorted(rest.items())), 0.1224745,
                        PIN_LOAD * drive(name) if outs else 0.0)
                cap_src[p.name] = [(add(e), "cap_rise", "cap_fall")]
            for attr, pos in (("rise_capacitance", 1), ("fall_capacitance", 2)):
                # the Liberty states the largest over the pin's arcs: the bench's largest likewise
                srcs = [(s[0], s[pos]) for s in cap_src[p.name]]
                checks.append(Check(f"{name} pin {p.name} {attr}", "cap", float(p.attrs[attr]), -1,
                                    "|".join(f"{j}:{k}" for j, k in srcs), entry=f"pin {attr}"))
    return exps, checks


def _seq_pin_exp(cell, pin, slew, data, lat, ff):
    """(rise key, fall key, experiment) of a sequential cell's input pin: its edges while Q stays,
    from the clock (enable) pulse experiment or the clear experiment at the middle load."""
    load = PIN_LOAD
    clear = lat[0].attrs.get("clear") if lat else None
    clock = (lat[0].attrs["enable"] if lat else ff[0].attrs["clocked_on"])
    lv = {clear: 0} if clear else {}
    edge = Exp("edge", cell.name, clock, _out(cell), tuple(lv.items()), slew, load, data=data)
    if pin == clock:
        return "pin_rise", "pin_fall", edge
    if pin == data:
        return "data_rise", "data_fall", edge
    if pin == clear:
        return "pin_rise", "pin_fall", Exp("clear", cell.name, clear, _out(cell), (), slew, load, comp=clock, data=data)
    raise lr.LibertyError(f"{cell.name} pin {pin}: a sequential input without an experiment")


def _out(cell) -> str:
    return next(p.name for p in cell.all("pin") if p.attrs.get("direction") == "output")


def _quiet_exp(cell, pin, when, slew, pair):
    """A combinational cell's input edge while the output stays: the pin (or, for a pin of the
    enable pair, the pair: each pin carries half the event) moves, the rest at ``when``."""
    lv = when_levels(when) if when else {}
    load = PIN_LOAD * drive(cell.name)
    if pair and pin in pair:
        d = {q: v for q, v in lv.items() if q not in pair}
        e = Exp("quiet", cell.name, pair[0], _out(cell), tuple(sorted(d.items())), slew, load, comp=pair[1])
        # the pair turns off (EN falls, ENB rises) in window a and on in window b
        return (*(("half_b", "half_a") if pin == pair[0] else ("half_a", "half_b")), e)
    e = Exp("quiet", cell.name, pin, _out(cell), tuple(sorted(lv.items())), slew, load)
    return "rise_energy", "fall_energy", e


def bench_value(c: Check, results: list[dict]) -> float:
    """The bench's counterpart of a check: one quantity, or for a pin capacitance the largest over
    the experiments the pin's arcs start from (the Liberty states the largest)."""
    if c.kind == "cap":
        return max(results[int(j)][k] for j, k in (x.split(":") for x in c.key.split("|")))
    return results[c.exp][c.key]


def tolerance(c: Check, sim: float, vdd: float) -> float:
    if c.kind == "time":
        return REL_T * abs(sim) + ABS_NS
    if c.kind == "energy":
        return REL_E * abs(sim) + LOAD_E * c.load * vdd ** 2 + ABS_PJ
    if c.kind == "cap":
        return REL_C * abs(sim) + ABS_PF
    return 0.0                      # sense: equal


def problems(checks: list[Check], results: list[dict], vdd: float) -> list[str]:
    """Every Liberty entry off its bench value by more than its tolerance."""
    bad = []
    for c in checks:
        try:
            sim = bench_value(c, results)
        except KeyError as e:
            bad.append(f"{c.where}: Liberty {c.lib:.6g}, the bench has no {e} for this experiment")
            continue
        if abs(c.lib - sim) > tolerance(c, sim, vdd):
            unit = {"time": "ns", "energy": "pJ", "cap": "pF"}.get(c.kind, "")
            bad.append(f"{c.where}: Liberty {c.lib:.6g}, bench {sim:.6g} {unit}")
    return bad


# --- leakage ------------------------------------------------------------------------------------
def leak_tolerance(sim: float) -> float:
    """nW: 20 % of the bench's value, or 0.05 pW where that is below 0.25 pW."""
    return 0.2 * abs(sim) if abs(sim) >= 0.25e-3 else 0.05e-3


def leak_plan(lib: lr.Group) -> tuple[list[Leak], list[Check]]:
    """Every leakage_power group of every cell (its state from its when; a cell without inputs,
    its one state), and every cell_leakage_power as the mean of its states."""
    items: list[Leak] = []
    checks: list[Check] = []
    for cell in lib.all("cell"):
        groups = cell.all("leakage_power")
        if not groups:
            continue
        seq = cell.all("ff") or cell.all("latch")
        store = (seq[0].attrs.get("clocked_on") or seq[0].attrs.get("enable")) if seq else ""
        first = len(items)
        for g in groups:
            lv = when_levels(g.attrs["when"]) if "when" in g.attrs else {}
            if set(lv) != set(inputs(cell)):
                raise lr.LibertyError(f"{cell.name}: leakage when {g.attrs.get('when')!r} does not set every input")
            checks.append(Check(f"{cell.name} leakage_power when {g.attrs.get('when', '-')}", "leak",
                                float(g.attrs["value"]), len(items), "", entry="leakage_power"))
            items.append(Leak(cell.name, tuple(sorted(lv.items())), store))
        if "cell_leakage_power" in cell.attrs:
            checks.append(Check(f"{cell.name} cell_leakage_power", "leak", float(cell.attrs["cell_leakage_power"]),
                                -1, "|".join(str(j) for j in range(first, len(items))), entry="cell_leakage_power"))
    return items, checks


def leak_problems(checks: list[Check], nw: list[float]) -> list[str]:
    """Each leakage entry off the bench by more than leak_tolerance; a cell's leakage the mean of
    the bench's states."""
    bad = []
    for c in checks:
        sim = nw[c.exp] if c.exp >= 0 else sum(nw[int(j)] for j in c.key.split("|")) / len(c.key.split("|"))
        if abs(c.lib - sim) > leak_tolerance(sim):
            bad.append(f"{c.where}: Liberty {c.lib * 1e3:.4g} pW, bench {sim * 1e3:.4g} pW")
    return bad
