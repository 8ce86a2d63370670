"""The characterisation grid's timing and its results: how long a bench waits for an edge, the
tables of one arc (ArcTables), their interpolation as STA reads them, and one corner's results."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field

from unro.source.logic import Arc
from unro.tech.corners import CORNERS

MID = 3                                                           # grid point for input caps
T0 = 0.05                                                         # ns before the first edge
R_X1 = {"tt": 4.0, "ss": 8.0, "ff": 3.0}                          # kohm, x1 output resistance estimate
SETTLE = 0.98                                                     # output must reach 98 % by window end
#: S, ngspice's gmin while leakage is read (its default, 1e-12 S, stays for the transients): the
#: default conductance across every junction was most of an off nfet's leakage (inv_x1, A low:
#: 3.418 pW with it, 0.181 pW at 1e-15 S, 0.178 pW at 1e-16 S, the kit's inv_1 0.196 pW)
LEAK_GMIN = 1e-15
GMIN = 1e-12
STEP_RAMP, STEP_EDGE = 4, 10                                      # max step: ramp / 4, output edge / 10
#: of the input's full ramp, the least 20-80 % output transition of a stage whose output devices
#: the input gates itself (unro.char.nldm.single_stage): 0.062 of the ramp at 1.5 ns (inv_x2, fall, 1 fF, tt),
#: 0.076 for dco_x1, 0.084 for csdly_x1 (views/lib at 2026-12-18)
FOLLOW = 0.05


def window(corner: str, slew: float, cmax_x1: float, settle: float = 1.0) -> float:
    """ns from an input edge to the next: the full ramp plus generous settling of the largest load
    (the settling ``settle`` times longer for cells the registry marks as slow, e.g. a starved stage)."""
    return slew / 0.6 + settle * (0.3 + 6 * R_X1[CORNERS[corner][0]] * cmax_x1)


def edge(corner: str, c_x1: float, ramp: float = 0.0) -> float:
    """ns, a rough lower estimate of the fastest output edge at this load (sets the time step).
    ``ramp``: the input's full ramp (ns) where the input gates the output's own devices (a single
    stage): such an output moves no faster than the ramp lets it, FOLLOW x the ramp at least;
    0 where a stage between them can make a fast edge of a slow input (a buffer, a mux, a latch)."""
    return 0.008 + 0.8 * R_X1[CORNERS[corner][0]] * c_x1 + FOLLOW * ramp


@dataclass
class ArcTables:
    arc: Arc
    slews: list[float]
    loads: list[float]                                             # pF, already x drive
    tables: dict[str, list[list[float]]] = field(default_factory=dict)   # name -> [slew][load]
    pin_cap: tuple[float, float] = (0.0, 0.0)                      # pF, (rise, fall)
    pin_power: dict = field(default_factory=dict)                  # input pin -> {rise_power|fall_power: [pJ per slew]}


def store_row(tables: dict, si: int, m: dict, pick, n: int, where: str) -> None:
    """Row ``si`` of ``tables`` from one bench's measures ``m``: ``pick(m, li)`` gives the values
    of copy (load) ``li`` by table name; a missing measure names the bench."""
    for li in range(n):
        try:
            vals = pick(m, li)
        except KeyError as err:
            raise RuntimeError(f"{where}: measure {err} missing at load index {li}") from None
        for k, v in vals.items():
            tables[k][si][li] = v


def interp(xs: list[float], ys: list[float], z: list[list[float]], x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation outside), as OpenSTA reads an NLDM table."""
    def bracket(vs, v):
        i = max(0, min(len(vs) - 2, sum(1 for w in vs if w <= v) - 1))
        return i, (v - vs[i]) / (vs[i + 1] - vs[i])
    i, u = bracket(xs, x)
    j, v = bracket(ys, y)
    return ((1 - u) * (1 - v) * z[i][j] + u * (1 - v) * z[i + 1][j] + (1 - u) * v * z[i][j + 1]
            + u * v * z[i + 1][j + 1])


def lookup(t: ArcTables, kind: str, slew: float, load: float) -> float:
    return interp(t.slews, t.loads, t.tables[kind], slew, load)


@dataclass
class CornerResult:
    corner: str
    seconds: float
    arcs: list[ArcTables]
    leakage: dict                      # (cell, state) -> nW
    cells: list[str]
    # cell -> {"setup"|"hold"|...: {"rise"|"fall": [[ns]]}, "mpw", "cap"} (seqchar, nldm.static_caps) and
    # "pin_power": {pin: [{"when", "rise_power", "fall_power"}]} (seqchar, pinpower)
    constraints: dict = field(default_factory=dict)

    def to_json(self) -> str:
        return json.dumps({"corner": self.corner, "seconds": self.seconds, "cells": self.cells,
                           "constraints": self.constraints,
                           "arcs": [asdict(a) for a in self.arcs],
                           "leakage": [[c, [list(x) for x in s], v] for (c, s), v in self.leakage.items()]},
                          indent=1)

    @classmethod
    def from_json(cls, text: str) -> "CornerResult":
        d = json.loads(text)
        arcs_ = []
        for a in d["arcs"]:
            arc = a["arc"]
            arc = Arc(arc["cell"], arc["pin"], arc["out"], tuple(tuple(x) for x in arc["side"]),
                      arc["sense"], arc["when"], arc.get("timing_type", "combinational"))
            arcs_.append(ArcTables(arc, a["slews"], a["loads"], a["tables"], tuple(a["pin_cap"]),
                                   a.get("pin_power", {})))
        leak = {(c, tuple(tuple(x) for x in s)): v for c, s, v in d["leakage"]}
        cons = d.get("constraints", {})
        return cls(d["corner"], d["seconds"], arcs_, leak, d["cells"], cons)
