"""``python -m unro.block``: the platform, the DCO/TDC block plain and flared, the counter through
ORFS, each signed off on its merged GDS; reports/block.md and reports/block.png.

Exits non-zero when a block is not clean (route, antenna, DRC, LVS) or the ring's frequency table
is not strictly monotonic in either word."""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from unro import BUILD, ROOT
from unro.block import flow, orfs, report
from unro.block.platform import assemble, platform_files

DCOTDC = ROOT / "flow" / "dcotdc"
COUNTER = ROOT / "flow" / "counter" / "config.mk"
SAMPLE = "u_ff*/D"          # the TDC's sampling flip-flops (flow/dcotdc/dcotdc.v)


def main(argv: list[str]) -> int:
    t0 = time.monotonic()
    plat = assemble()
    say = lambda m: print(m, flush=True)
    work = BUILD / "block"
    plain = DCOTDC / "dcotdc.v"
    fl = flow.flared(plain, work / "dcotdc_fl" / "in" / "dcotdc.v")
    with ThreadPoolExecutor(3) as ex:
        jobs = [ex.submit(flow.run, "dcotdc", plain, "dcotdc", DCOTDC / "dcotdc.sdc", plat, work / "dcotdc",
                          dco=True, sample_pins=SAMPLE, echo=say),
                ex.submit(flow.run, "dcotdc_fl", fl, "dcotdc", DCOTDC / "dcotdc.sdc", plat, work / "dcotdc_fl",
                          sample_pins=SAMPLE, fill=flow.flared_fill(), echo=say)]
        counter = ex.submit(flow.run_orfs, "counter", COUNTER, plat, work / "counter", echo=say)
        blocks = [j.result() for j in jobs]
        ctr = counter.result()
    report.picture(blocks[0].gds, "dcotdc", ROOT / "reports" / "block.png", platform_files(plat)["lyp"])
    report.write(blocks + [ctr])
    bad = [b.name for b in blocks + [ctr] if not b.clean]
    mono = {c: report.monotonic(pts) for c, pts in blocks[0].ring.items()}
    say(f"wrote reports/block.md ({time.monotonic() - t0:.0f} s)")
    for c, (mc, mf) in mono.items():
        say(f"ring {c}: coarse {'monotonic' if mc else 'NOT monotonic'}, fine {'monotonic' if mf else 'NOT monotonic'}")
    if bad:
        say(f"not clean: {' '.join(bad)}")
    return 1 if bad or not all(all(v) for v in mono.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
