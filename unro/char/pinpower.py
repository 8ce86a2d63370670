"""Internal power of the input pins of combinational cells: the supply energy of an input edge that
leaves the output where it is, per input slew, from the extracted netlists.

Why a bench of its own: the NLDM ramp pair of unro.char.nldm always moves the output, and the kit's
Liberty (and OpenSTA's report_power) books an input's edges that move nothing on the pin itself.
These are the quiet events of a delay-line library: a code pin (csdly S0..S2, dco CE/FE) switching
while A rests, a NAND input switching behind a 0 on the other, a mux input that is not selected or
its select under equal inputs, a tri-state cell's data pin while disabled, and its enable pair
EN/ENB turning the driver off and on again while Y holds its value.

Every such event is found from the registry's function and enable (``events``), never listed by
hand; each (cell, pins, state of the other inputs) gets one copy of the cell per input slew on its
own supply, the pins rise at T1 and fall at T1 + h (the pair: the driver turns off at T1 and on at
T1 + h), one transient per input slew, and the energy of each edge is the supply's charge over its
window times VDD. Each state
is written as its own `internal_power` group with `when` (OpenSTA weighs a group by the time its
`when` holds). EN and ENB switch together as one event: each pin carries half of its energy, so
report_power, which books every toggle of either pin, counts the event once.

    {cell: {"pin_power": {pin: [{"when": str, "rise_power": [pJ per slew], "fall_power": [...]}]}}}
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from unro.char.grid import MID, STEP_RAMP, T0, window
from unro.char.tristate import pair
from unro.source.library import CellDef, cells
from unro.source.logic import evaluate, when_of
from unro.tech.corners import CORNERS, LOADS_X1, SLEWS, drive
from unro.tools import ngspice


def _output(c: CellDef, state: dict[str, bool]):
    """The cell's output value in ``state``, or "Z" where its enable is off."""
    if c.enable and not evaluate(c.enable, state):
        return "Z"
    return evaluate(c.function, state)


def events(c: CellDef) -> list[tuple[tuple[str, ...], tuple[tuple[str, bool], ...]]]:
    """(pins that switch, the other inputs' state) of every quiet input event of a combinational
    cell. A tri-state cell's enable pair switches as one complementary pair and is always quiet
    (Y holds its driven value through the off-time); its other pins are quiet where the output
    does not depend on them, the pair complementary."""
    if c.kind != "logic" or not c.function or not c.inputs or not c.has_devices:
        return []
    en = pair(c) if c.three_state else ()
    units = [(p,) for p in c.inputs if p not in en] + ([en] if en else [])
    out = []
    for u in units:
        others = [q for q in c.inputs if q not in u]
        for vals in product((False, True), repeat=len(others)):
            st = dict(zip(others, vals))
            if en and en[0] in st and st[en[0]] == st[en[1]]:
                continue                    # the pair is never driven equal
            if u == en or len({_output(c, st | _level(u, en, v)) for v in (False, True)}) == 1:
                out.append((u, tuple(st.items())))
    return out


def _level(u: tuple[str, ...], en: tuple[str, ...], v: bool) -> dict[str, bool]:
    """The pins of unit ``u`` at level ``v``: a pin its value; the enable pair EN = v, ENB = !v."""
    return {en[0]: v, en[1]: not v} if u == en and en else {u[0]: v}


BUDGET = 160   # device copies per deck (devices x events); a deck's cost grows with it


def decks(names: list[str]) -> list[list[tuple[str, tuple, tuple]]]:
    """The copies (cell, pins, state) of ``names`` split into decks of about BUDGET device copies.
    The split is fixed by the registry and the CDLs, never by the machine (a copy's numbers depend
    a little on the time steps its deck's other copies force); a cell's event and the same event
    of its flared twin always share a deck."""
    from unro.source.cdl import read
    twins: dict[str, list[str]] = {}
    for n in names:
        if events(cells()[n]):
            twins.setdefault(cells()[n].schematic, []).append(n)
    out, fill = [[]], 0
    for members in twins.values():
        c = cells()[members[0]]
        cost = len(read(c.cdl).devices) * len(members)
        for u, st in events(c):
            if fill and fill + cost > BUDGET:
                out.append([])
                fill = 0
            out[-1] += [(n, u, st) for n in members]
            fill += cost
    return [d for d in out if d]


def deck(corner: str, copies: list[tuple[str, tuple, tuple]], netlists: dict[str, Path]) -> str:
    """One copy per (cell, pins, state) on its own supply; a `.control` loop visits the slews
    (`alter` of the two shared ramps, one `tran` each, its window as long as the slew needs)."""
    lib, temp, vdd = CORNERS[corner]
    names = list(dict.fromkeys(n for n, _, _ in copies))
    settle = max(cells()[n].settle for n in names)
    ls = [f"* unro input-pin internal power, corner {corner}: {' '.join(names)}",
          ngspice.lib_line(lib)] + [f".include {netlists[n]}" for n in names]
    ls += [f".temp {temp}", ".option nomod nopage", "vss vss 0 0", f"vhi hi 0 {vdd}",
           "vu u 0 pwl(0 0 1 0)", "vd d 0 pwl(0 0 1 0)"]
    for k, (n, u, st) in enumerate(copies):
        c = cells()[n]
        pins = ngspice.subckt_ports(netlists[n], n)
        en = pair(c) if c.three_state else ()
        net = {"VPWR": f"p{k}", "VPB": f"p{k}", "VGND": "vss", "VNB": "vss", c.outputs[0]: f"y{k}"}
        net |= {q: "hi" if v else "vss" for q, v in st}
        # the pins rise at t1 and fall at t2; the enable pair: driver on, off at t1, on at t2
        net |= {en[0]: "d", en[1]: "u"} if u == en else {u[0]: "u"}
        ls += [f"vdd{k} p{k} 0 {vdd}", f"x{k} {' '.join(net[p] for p in pins)} {n}",
               f"c{k} y{k} 0 {LOADS_X1[MID] * drive(n)}p"]
    ls += [".control", "set noaskquit"]
    for si, s in enumerate(SLEWS):
        r, h = s / 0.6, window(corner, s, LOADS_X1[MID], settle)
        t1, t2, t3 = T0, T0 + h, T0 + 2 * h
        ls += [f"alter @vu[pwl] = [ 0 0 {t1}n 0 {t1 + r}n {vdd} {t2}n {vdd} {t2 + r}n 0 ]",
               f"alter @vd[pwl] = [ 0 {vdd} {t1}n {vdd} {t1 + r}n 0 {t2}n 0 {t2 + r}n {vdd} ]",
               f"tran {min(r / STEP_RAMP, 0.01):.4g}n {t3:.5g}n", f"echo @@SLEW {si}"]
        for k in range(len(copies)):
            ls += [f"meas tran e1_{k} integ i(vdd{k}) from={t1 - 0.01:.5g}n to={t2 - 0.01:.5g}n",
                   f"meas tran e2_{k} integ i(vdd{k}) from={t2 - 0.01:.5g}n to={t3 - 0.001:.5g}n"]
            ls += [f"meas tran y{j}_{k} find v(y{k}) at={t:.5g}n" for j, t in enumerate((t1, t2, t3 - 0.001))]
        ls += ["destroy all"]
    return "\n".join(ls + [".endc", ".end"]) + "\n"


#: where the cell drives its output, a quiet event may move it this far (x VDD): coupling of a
#: switching node; beyond it the event was not quiet
QUIET = 0.1


def run_deck(corner: str, i: int, copies: list, netlists: dict[str, Path], workdir: Path) -> dict:
    """{(cell, pin, when): {"rise_power": [pJ per slew], "fall_power": [...]}} of one deck."""
    vdd = CORNERS[corner][2]
    work = Path(workdir) / corner
    text = ngspice.run(deck(corner, copies, netlists), f"pinpower_{corner}_{i}", work)
    blocks = re.split(r"^@@SLEW (\d+)\s*$", text, flags=re.M)
    per_slew = {int(blocks[j]): ngspice.measures(blocks[j + 1]) for j in range(1, len(blocks), 2)}
    if len(per_slew) != len(SLEWS):
        raise RuntimeError(f"{corner}: {len(per_slew)} of {len(SLEWS)} slews in pin-power deck {i}; see {work}")
    groups: dict = {}
    for k, (n, u, st) in enumerate(copies):
        c = cells()[n]
        en = pair(c) if c.three_state else ()
        # before t1, between t1 and t2, after t2 (source u low, high, low): where the output floats
        # (a tri-state cell disabled), coupling may move it, and it is not checked there
        at = [{en[0]: not v, en[1]: v} if u == en else {u[0]: v} for v in (False, True, False)]
        floating = [_output(c, dict(st) | a) == "Z" for a in at]
        for si, m in per_slew.items():
            where = f"{corner} {n} {'/'.join(u)} {when_of(st)} slew {SLEWS[si]}"
            try:
                e1, e2 = (-m[f"e{j}_{k}"] * vdd * 1e12 for j in (1, 2))       # pJ from the supply
                ys = [m[f"y{j}_{k}"] for j in (0, 1, 2)]
            except KeyError as err:
                raise RuntimeError(f"{where}: measure {err} missing; see {work}") from None
            ys = [y for y, z in zip(ys, floating) if not z]
            if ys and max(ys) - min(ys) > QUIET * vdd:
                raise RuntimeError(f"{where}: the output moved ({', '.join(f'{y:.3f}' for y in ys)} V), "
                                   f"not a quiet event; see {work}")
            # the pair: t1 EN falls and ENB rises, t2 the reverse; each pin half the event
            per = {en[0]: (e2 / 2, e1 / 2), en[1]: (e1 / 2, e2 / 2)} if u == en else {u[0]: (e1, e2)}
            for p, (rise, fall) in per.items():
                g = groups.setdefault((n, p, when_of(st)), {"rise_power": [0.0] * len(SLEWS),
                                                            "fall_power": [0.0] * len(SLEWS)})
                g["rise_power"][si], g["fall_power"][si] = rise, fall
    return groups


def run_corner(corner: str, names: list[str], netlists: dict[str, Path], workdir: Path) -> dict:
    """Every cell of ``names`` with a quiet event, in decks of about BUDGET device copies, two at
    once; the groups in registry and event order."""
    ds = decks(names)
    with ThreadPoolExecutor(2) as ex:
        got = list(ex.map(lambda kd: run_deck(corner, kd[0], kd[1], netlists, Path(workdir) / "pinpower"),
                          enumerate(ds)))
    out: dict = {}
    for groups in got:
        for (n, p, w), g in groups.items():
            out.setdefault(n, {"pin_power": {}})["pin_power"].setdefault(p, []).append({"when": w} | g)
    return out


def net_of_quiet(tabs: list, power: dict) -> list:
    """The tri-state enable arcs' internal energy less that of the same enabling edge when Y does
    not move (as unro.char.seqchar books its arcs): report_power books the pair's pin energy on
    every enabling edge already, so the arc carries only what moving Y adds. Y rises from an
    enabling edge with A low (state "!A"), falls with A high; the pair's two halves are summed."""
    out = []
    for t in tabs:
        if t.arc.timing_type == "three_state_enable":
            c = cells()[t.arc.cell]
            en, enb = pair(c)
            data = next(p for p in c.inputs if p not in (en, enb))
            groups = power.get(t.arc.cell, {}).get("pin_power", {})
            for k, w in (("rise_power", f"!{data}"), ("fall_power", data)):

                def quiet(p: str, kind: str) -> list[float]:
                    for g in groups.get(p, []):
                        if g["when"] == w:
                            return g[kind]
                    raise RuntimeError(f"{t.arc.cell} {p}: no quiet {kind} when {w}")
                edge = [a + b for a, b in zip(quiet(en, "rise_power"), quiet(enb, "fall_power"))]
                t.tables[k] = [[v - edge[si] for v in row] for si, row in enumerate(t.tables[k])]
        out.append(t)
    return out
