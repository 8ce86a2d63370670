"""Every signal pin of a LEF offers the block router at least one via (unro.layout.access), read
from the LEF alone, as the router reads it: the pin's li1 and mcon, every other pin's and the
OBS met1 and mcon as obstacles."""
from __future__ import annotations

from pathlib import Path

from unro.layout.access import access
from unro.signoff.lefcheck import obs, ports
from unro.source.cdl import POWER


def check(lef: Path, cell: str) -> list[str]:
    """Errors naming the file, the cell and each pin without a via landing; [] when every signal
    pin has one."""
    pins = ports(lef, cell)
    blockage = obs(lef, cell)
    errors = []
    for pin, rects in pins.items():
        if pin in POWER:
            continue
        li1 = [r for l, r in rects if l == "li1"]
        if not li1:
            continue
        others = [x for p, rs in pins.items() if p != pin for x in rs] + blockage
        n = access(li1, [r for l, r in rects if l == "mcon"], [r for l, r in others if l == "met1"],
                   [r for l, r in others if l == "mcon"])
        if not n:
            errors.append(f"{lef}: cell {cell} pin {pin}: no via landing on its li1 keeps met1.2 and mcon.2 "
                          "to the other nets (the router's L1M1/M1M2 vias): DRT-0073 in a block")
    return errors
