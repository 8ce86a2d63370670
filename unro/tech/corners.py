"""Corners and the characterisation grid: the process corners we ship (named as the kit's), the
input slews and loads of every table, and the drive a cell name states. Imports nothing of ours."""
from __future__ import annotations

import re

CORNERS = {"tt_025C_1v80": ("tt", 25.0, 1.80), "ss_100C_1v60": ("ss", 100.0, 1.60),
           "ff_n40C_1v95": ("ff", -40.0, 1.95)}
SLEWS = [round(0.01 * 150 ** (k / 6), 7) for k in range(7)]      # ns, 20-80 %: 0.01 .. 1.5
LOADS_X1 = [0.001 * 2 ** k for k in range(7)]                     # pF per unit drive: 1 .. 64 fF


def drive(name: str) -> int:
    m = re.search(r"_x(\d+)", name)
    return int(m.group(1)) if m else 1
