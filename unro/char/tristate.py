"""Enable and disable arcs of the tri-state cells (dly_x1, dly_x2) from their extracted netlists.

Why a bench of its own: the output enters or leaves high impedance, which the ramp pair of
unro.char cannot show. EN and ENB are driven as the true/complement pair a delay line's decoder
gives them: EN's ramp and ENB's opposite ramp cross mid-supply together, so each enable arc is
listed under both pins (EN positive_unate, ENB negative_unate), with the same tables.

  three_state_enable   7 x 7 NLDM as unro.char.nldm. One transient per slew, one copy per load: A low,
                       Y held at 0 by an ideal switch that opens as the pair starts to enable at
                       the slew: Y rises (cell_rise, rise_transition); disabled, A high, Y held at
                       VDD until the next enabling edge: Y falls (cell_fall, fall_transition).
  three_state_disable  one value per input slew (a 1-D table, del_1_7): Y is held at VDD/2 by a
                       source; the time from the enable pair's mid-supply crossing until the
                       current the cell drives into Y has fallen to DISABLE_FRACTION of its driven
                       value. cell_rise is 0 -> Z (the cell was pulling down, A high), cell_fall
                       1 -> Z, as the kit's einvp tables. The load plays no part: the node is held.

Internal power of the enable arcs: the supply energy of the enabling edge (each load copy on its
own supply), less C_load x VDD^2 when Y rises, and less the energy of the same edge when Y does
not move (unro.char.pinpower.net_of_quiet), which the Liberty books on EN and ENB themselves, as
it books the disabling edge's energy (an output going to Z moves nothing).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from unro.tech.corners import CORNERS, LOADS_X1, SLEWS, drive

from unro.source.logic import Arc

from unro.char.grid import ArcTables, store_row, window
from unro.char.seqchar import energy, rise_fall, step_limit
from unro.source.library import CellDef
from unro.tools import ngspice

DISABLE_FRACTION = 0.1


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.5g}n {v:.4g}" for t, v in points) + ")"


def pair(c: CellDef) -> tuple[str, str]:
    """(true enable, complement enable) pins of a tri-state cell, from its registry ``enable``
    (e.g. "EN&!ENB")."""
    terms = [t.strip() for t in (c.enable or "").split("&")]
    true = [t for t in terms if t and not t.startswith("!")]
    comp = [t[1:] for t in terms if t.startswith("!")]
    if len(true) != 1 or len(comp) != 1:
        raise ValueError(f"{c.name}: enable {c.enable!r} is not one true and one complement pin")
    return true[0], comp[0]


def enable_deck(corner: str, c: CellDef, spice, slew: float, h: float) -> tuple[str, list[float]]:
    """One transient at ``slew``: events every ``h`` ns; returns the deck and the event times.

    A floating output drifts (leakage, and coupling from A: a 1 fF node moved 0.5 V), so before
    each enabling edge an ideal switch holds Y at the opposite rail and opens as the edge starts."""
    lib, temp, vdd = CORNERS[corner]
    en, enb = pair(c)
    (o,) = c.outputs
    data = next(p for p in c.inputs if p not in (en, enb))
    pins = ngspice.subckt_ports(spice, c.name)
    r, fast = slew / 0.6, SLEWS[0] / 0.6
    t = [0.05 + k * h for k in range(6)]
    # enable pair: off from the start, on (at slew) at t1, off at t2, on (at slew) at t4
    e = [(0, 0), (t[1] - r / 2, 0), (t[1] + r / 2, vdd), (t[2], vdd), (t[2] + fast, 0),
         (t[4] - r / 2, 0), (t[4] + r / 2, vdd)]
    a = [(0, 0), (t[3], 0), (t[3] + fast, vdd)]
    hold_lo = [(0, vdd), (t[1] - r / 2, vdd), (t[1] - r / 2 + 0.001, 0)]
    hold_hi = [(0, 0), (t[3] + 0.1 * h, 0), (t[3] + 0.1 * h + 0.001, vdd), (t[4] - r / 2, vdd),
               (t[4] - r / 2 + 0.001, 0)]
    ls = [f"* tri-state enable {c.name} {corner}", ngspice.lib_line(lib), f".include {spice}",
          f".temp {temp}", f"vdd vdd 0 {vdd}", "vss vss 0 0", f"v_en en 0 {_pwl(e)}",
          f"v_enb enb 0 {_pwl([(x, vdd - v) for x, v in e])}", f"v_a a 0 {_pwl(a)}",
          f"v_hlo hlo 0 {_pwl(hold_lo)}", f"v_hhi hhi 0 {_pwl(hold_hi)}",
          f".model hold sw vt={vdd / 2} vh=0 ron=1 roff=1e15"]
    for i, cl in enumerate(LOADS_X1):
        net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", en: "en", enb: "enb", data: "a",
               o: f"y{i}"}
        net |= {"VPWR": f"p{i}", "VPB": f"p{i}"}
        ls += [f"vdd{i} p{i} 0 {vdd}", f"x{i} {' '.join(net[p] for p in pins)} {c.name}",
               f"c{i} y{i} 0 {cl * drive(c.name)}p", f"slo{i} y{i} vss hlo 0 hold", f"shi{i} y{i} vdd hhi 0 hold"]
    tmax = step_limit(slew, t[5])
    ls += [f".tran 0.01n {t[5]:.5g}n 0 {tmax:.4g}n"]
    m, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    # input charge of the pair's enabling edge at t1, per pin
    ls += [f".meas tran qen integ i(v_en) from={t[1] - r:.5g}n to={t[1] + r + 0.3 * h:.5g}n",
           f".meas tran qenb integ i(v_enb) from={t[1] - r:.5g}n to={t[1] + r + 0.3 * h:.5g}n"]
    for i in range(len(LOADS_X1)):
        y = f"v(y{i})"
        ls += [f".meas tran d1_{i} trig v(en) val={m} rise=1 targ {y} val={m} rise=1 td={t[1] - r / 2:.5g}n",
               f".meas tran s1_{i} trig {y} val={lo} rise=1 td={t[1] - r / 2:.5g}n targ {y} val={hi} rise=1 "
               f"td={t[1] - r / 2:.5g}n",
               f".meas tran eup_{i} integ i(vdd{i}) from={t[1] - r / 2 - 0.01:.5g}n to={t[2] - 0.01:.5g}n",
               f".meas tran edown_{i} integ i(vdd{i}) from={t[4] - r / 2 - 0.01:.5g}n to={t[5] - 0.001:.5g}n",
               f".meas tran d2_{i} trig v(en) val={m} rise=2 targ {y} val={m} fall=1 td={t[4] - r / 2:.5g}n",
               f".meas tran s2_{i} trig {y} val={hi} fall=1 td={t[4] - r / 2:.5g}n targ {y} val={lo} fall=1 "
               f"td={t[4] - r / 2:.5g}n"]
    return "\n".join(ls + [".end"]) + "\n", t


def disable_deck(corner: str, c: CellDef, spice) -> str:
    """One copy per (slew, data value), Y held at VDD/2; the pair turns off at T_OFF."""
    lib, temp, vdd = CORNERS[corner]
    en, enb = pair(c)
    (o,) = c.outputs
    data = next(p for p in c.inputs if p not in (en, enb))
    pins = ngspice.subckt_ports(spice, c.name)
    t_off = 0.1 + SLEWS[-1] / 0.6          # every pair starts to turn off after 0.1 ns
    ls = [f"* tri-state disable {c.name} {corner}", ngspice.lib_line(lib), f".include {spice}",
          f".temp {temp}", f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vy ymid 0 {vdd / 2}", f"vhi hi 0 {vdd}"]
    for si, s in enumerate(SLEWS):
        r = s / 0.6
        e = [(0, vdd), (t_off - r / 2, vdd), (t_off + r / 2, 0)]
        ls += [f"v_en{si} en{si} 0 {_pwl(e)}", f"v_enb{si} enb{si} 0 {_pwl([(x, vdd - v) for x, v in e])}"]
        for dv in (0, 1):
            k = f"{si}_{dv}"
            net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", en: f"en{si}", enb: f"enb{si}",
                   data: "hi" if dv else "vss", o: f"y{k}"}
            ls += [f"x{k} {' '.join(net[p] for p in pins)} {c.name}", f"vm{k} y{k} ymid 0"]
    t_end = t_off + SLEWS[-1] / 1.2 + 1.0
    ls += [".control", f"tran 0.002n {t_end:.4g}n"]
    for si, s in enumerate(SLEWS):
        for dv in (0, 1):
            k = f"{si}_{dv}"
            ls += [f"meas tran i0_{k} find i(vm{k}) at={t_off - s / 1.2 - 0.05:.5g}n",
                   f"let thr = {DISABLE_FRACTION} * i0_{k}",
                   f"meas tran dz_{k} trig v(en{si}) val={vdd / 2} fall=1 targ i(vm{k}) val=$&thr cross=1 "
                   f"td={t_off - s / 1.2:.5g}n"]
    return "\n".join(ls + [".endc", ".end"]) + "\n"


def run_cell(corner: str, c: CellDef, spice, workdir: Path) -> list[ArcTables]:
    en, enb = pair(c)
    (o,) = c.outputs
    work = Path(workdir) / corner / c.name
    vdd = CORNERS[corner][2]
    loads = [x * drive(c.name) for x in LOADS_X1]
    tabs = {k: [[0.0] * len(LOADS_X1) for _ in SLEWS] for k in ("cell_rise", "rise_transition", "cell_fall",
                                                                 "fall_transition", "rise_power", "fall_power")}
    caps = (0.0, 0.0)

    def one(si):
        s = SLEWS[si]
        h = window(corner, s, LOADS_X1[-1], max(c.settle, 2.0)) + s / 0.6
        text, _ = enable_deck(corner, c, spice, s, h)
        return ngspice.measures(ngspice.run(text, f"{c.name}_enable_{si}", work))

    def pick(m, li):
        """ns, and pJ: the supply energy of the enabling edge, less C_load x VDD^2 when Y rises."""
        return {k: v * 1e9 for k, v in rise_fall(m, li).items()} | {
            "rise_power": energy(m, f"eup_{li}", vdd) - loads[li] * vdd ** 2,
            "fall_power": energy(m, f"edown_{li}", vdd)}

    with ThreadPoolExecutor(4) as ex:
        per_slew = list(ex.map(one, range(len(SLEWS))))
    for si, (s, m) in enumerate(zip(SLEWS, per_slew)):
        store_row(tabs, si, m, pick, len(LOADS_X1), f"{corner} {c.name}: enable bench at slew {s}; see {work}")
        if si == 3:      # input capacitance of each pin of the pair, pF per copy
            n = len(LOADS_X1)
            caps = (abs(m["qen"]) / vdd / n * 1e12, abs(m["qenb"]) / vdd / n * 1e12)
    m = ngspice.measures(ngspice.run(disable_deck(corner, c, spice), f"{c.name}_disable", work))
    try:
        dis = {"cell_rise": [[m[f"dz_{si}_1"] * 1e9 for si in range(len(SLEWS))]],
               "cell_fall": [[m[f"dz_{si}_0"] * 1e9 for si in range(len(SLEWS))]]}
    except KeyError as err:
        raise RuntimeError(f"{corner} {c.name}: disable measure {err} missing; see {work}") from None
    out = []
    for pin, cap, sense_on, sense_off in ((en, caps[0], "positive_unate", "negative_unate"),
                                          (enb, caps[1], "negative_unate", "positive_unate")):
        t = ArcTables(Arc(c.name, pin, o, (), sense_on, None, "three_state_enable"), SLEWS, loads,
                      {k: [row[:] for row in v] for k, v in tabs.items()}, (cap, cap))
        d = ArcTables(Arc(c.name, pin, o, (), sense_off, None, "three_state_disable"), SLEWS, [],
                      {k: [row[:] for row in v] for k, v in dis.items()}, (cap, cap))
        out += [t, d]
    return out


def run_corner(corner: str, names: list[str], netlists: dict, workdir) -> list[ArcTables]:
    from unro.source.library import cells
    out = []
    for n in names:
        out += run_cell(corner, cells()[n], netlists[n], Path(workdir) / "tristate")
    return out
