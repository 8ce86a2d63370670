"""Corners and the characterisation grid: the process corners we ship (named as the kit's), the
input slews and loads of every table, and the drive a cell name states. Imports nothing of ours."""
from __future__ import annotations

import re

#: the release corners: `make lib` characterises them in full, in CI too
CORNERS = {"tt_025C_1v80": ("tt", 25.0, 1.80), "ss_100C_1v60": ("ss", 100.0, 1.60),
           "ff_n40C_1v95": ("ff", -40.0, 1.95)}
SUPPLY = {"tt": 1.80, "ss": 1.60, "ff": 1.95, "sf": 1.80, "fs": 1.80}   # V per process corner
TEMPS = (-40.0, 25.0, 85.0, 125.0)                                       # C, tt/ss/ff


def corner_name(process: str, temp: float, vdd: float) -> str:
    """The kit's naming: ss_125C_1v60, ff_n40C_1v95, tt_025C_1v80."""
    t = f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"
    return f"{process}_{t}C_{vdd:.2f}".replace(".", "v")


#: the extra corners (`make corners`, committed; CI re-simulates a sample of their tables): tt, ss
#: and ff at -40, 25, 85 and 125 C, and the skewed sf, fs (the kit model library's sections) at 25 C
EXTRA = {corner_name(p, t, SUPPLY[p]): (p, t, SUPPLY[p]) for p in ("tt", "ss", "ff") for t in TEMPS}
EXTRA.update({corner_name(p, 25.0, SUPPLY[p]): (p, 25.0, SUPPLY[p]) for p in ("sf", "fs")})
EXTRA = {k: v for k, v in EXTRA.items() if k not in CORNERS}
#: every corner: (kit model library section, temperature C, VDD V)
ALL_CORNERS = {**CORNERS, **EXTRA}
SLEWS = [round(0.01 * 150 ** (k / 6), 7) for k in range(7)]      # ns, 20-80 %: 0.01 .. 1.5
LOADS_X1 = [0.001 * 2 ** k for k in range(7)]                     # pF per unit drive: 1 .. 64 fF


def drive(name: str) -> int:
    m = re.search(r"_x(\d+)", name)
    return int(m.group(1)) if m else 1
