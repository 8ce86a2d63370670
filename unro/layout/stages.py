"""Read a cell's CDL as a chain of complementary stages: the topology the row placer draws.

A stage is N parallel nfets (source VGND) and N parallel pfets (source VPWR) on one gate net.
Inverters, buffers and tie cells are such chains. A netlist that is not one is refused with a
message naming the file, the cell and the device, so it can go to another placer.
"""
from __future__ import annotations

from dataclasses import dataclass

from unro.source.cdl import Device, Subckt


class TopologyError(Exception):
    """The netlist is not a chain of complementary stages."""


@dataclass(frozen=True)
class Stage:
    gate: str
    fingers: int
    wn: float
    wp: float
    ndrain: str
    pdrain: str
    l: float


def _oriented(d: Device, rail: str) -> Device:
    """Source and drain of a MOSFET are interchangeable: put the rail on the source."""
    if d.source == rail:
        return d
    if d.drain == rail:
        return Device(d.name, d.source, d.gate, d.drain, d.bulk, d.model, d.w, d.l, d.line)
    return d


def stages(sub: Subckt) -> list[Stage]:
    where = f"{sub.path}: cell {sub.name}"
    by_gate: dict[str, tuple[list[Device], list[Device]]] = {}
    for d in sub.devices:
        rail = "VGND" if d.is_n else "VPWR"
        d = _oriented(d, rail)
        if d.source != rail:
            raise TopologyError(f"{where}: device {d.name} (line {d.line}) has no terminal on {rail}; "
                                "the row placer draws rail-sourced stages only")
        by_gate.setdefault(d.gate, ([], []))[0 if d.is_n else 1].append(d)
    out = []
    for gate, (ns, ps) in by_gate.items():
        if len(ns) != len(ps) or not ns:
            raise TopologyError(f"{where}: gate {gate} drives {len(ns)} nfet(s) and {len(ps)} pfet(s); "
                                "a stage needs as many of each")
        for group in (ns, ps):
            first = group[0]
            for d in group[1:]:
                if (d.drain, d.w, d.l) != (first.drain, first.w, first.l):
                    raise TopologyError(f"{where}: device {d.name} (line {d.line}) differs from "
                                        f"{first.name} in drain, w or l; fingers must be equal")
        if ns[0].l != ps[0].l:
            raise TopologyError(f"{where}: gate {gate}: nfet and pfet lengths differ")
        out.append(Stage(gate, len(ns), ns[0].w, ps[0].w, ns[0].drain, ps[0].drain, ns[0].l))
    return _chain(out, where)


def _chain(sts: list[Stage], where: str) -> list[Stage]:
    """Order stages so each one's gate is the previous one's output."""
    outputs = {s.ndrain for s in sts} | {s.pdrain for s in sts}
    heads = [s for s in sts if s.gate not in outputs or s.gate in (s.ndrain, s.pdrain)]
    if len(heads) != 1:
        raise TopologyError(f"{where}: stages do not form one chain (heads: {[s.gate for s in heads]})")
    chain = heads
    rest = [s for s in sts if s is not heads[0]]
    while rest:
        nxt = [s for s in rest if s.gate == chain[-1].ndrain == chain[-1].pdrain]
        if len(nxt) != 1:
            raise TopologyError(f"{where}: stage on {chain[-1].ndrain} does not drive exactly one stage")
        chain.append(nxt[0])
        rest.remove(nxt[0])
    return chain
