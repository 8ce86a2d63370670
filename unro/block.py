"""Block-level checks: the routing smoke test (OpenROAD places and routes a small block of
unro12t cells on our LEF alone).

    python -m unro.block [LEF_DIR]     # default views/lef; results under build/flow/smoke
"""
from __future__ import annotations

import sys
from pathlib import Path

from unro import BUILD, ROOT
from unro.row import TAP_SPACING
from unro.tools.openroad import RouteResult, route

SMOKE = ROOT / "flow" / "smoke"
SMOKE_TOP = "smoke"
TAP_CELL = "unro12t_tap"


def tap_distance() -> float:
    """The ``tapcell -distance`` that gives taps every TAP_SPACING um in each row.

    OpenROAD's tapcell places a checkerboard: in each row one tap every 2 x distance, odd rows
    offset by distance (seen in the routed DEF of this block). So distance = TAP_SPACING / 2.
    """
    return TAP_SPACING / 2


def route_smoke(lef_dir: Path | None = None, workdir: Path | None = None,
                n_threads: int | None = None) -> RouteResult:
    """Place and route flow/smoke/smoke.v with flow/smoke/smoke.tcl; results in build/flow/smoke."""
    lef_dir = Path(lef_dir or ROOT / "views" / "lef")
    site = lef_dir / "unro12t_site.lef"
    cells = sorted(p for p in lef_dir.glob("unro12t_*.lef") if p != site)
    return route(SMOKE / "smoke.v", SMOKE_TOP, cells, site, SMOKE / "smoke.tcl",
                 workdir or BUILD / "flow" / "smoke", tap_cell=TAP_CELL,
                 tap_distance=tap_distance(), n_threads=n_threads)


def main(argv: list[str]) -> int:
    r = route_smoke(Path(argv[0]) if argv else None)
    print(f"instances {r.instances} (placed {r.placed}), signal nets {r.signal_nets}, "
          f"unrouted {len(r.unrouted)}, detailed-route violations {r.violations}, "
          f"{r.seconds:.1f} s")
    print(f"DEF {r.def_path}\nDRC {r.drc_report}\nlog {r.log}")
    return 0 if r.violations == 0 and not r.unrouted and r.placed == r.instances else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
