"""One block, source to sign-off: place and route, merge, DRC and LVS of the merged GDS, timing
at tt and ss, and (for the DCO) the extracted ring's frequency per code. Results are saved as JSON
with a fingerprint of every input, so a test session that rebuilt byte-identical cells reads them
instead of routing again."""
from __future__ import annotations

import hashlib
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from unro import ROOT
from unro.block import merge, pnr, ring, signoff, sta
from unro.block.platform import platform_files
from unro.source.library import cells
from unro.tech.row import HEIGHT, SITE_W
from unro.tools import magic

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@dataclass
class BlockResult:
    name: str
    top: str
    masters: dict[str, int]
    die: tuple[float, float]
    core: tuple[float, float]
    route_violations: int
    antenna_violations: int
    unrouted: list[str]
    magic_drc: dict[str, int]
    klayout_drc: dict[str, int]
    lvs: str
    lvs_match: bool
    timing: dict[str, dict] = field(default_factory=dict)       # corner -> wns, whs, tns, ring_mhz
    ring: dict[str, list[list[float]]] = field(default_factory=dict)  # corner -> [[coarse, fine, MHz]]
    seconds: dict[str, float] = field(default_factory=dict)
    gds: str = ""
    def_path: str = ""
    verilog: str = ""            # the routed netlist (power pins included), the SDF's design
    fingerprint: str = ""

    @property
    def clean(self) -> bool:
        return (self.route_violations == 0 and self.antenna_violations == 0 and not self.unrouted
                and not self.magic_drc and not self.klayout_drc and self.lvs_match
                and not any(n for t in self.timing.values() for n in t.get("limit_violations", {}).values()))

    @property
    def utilisation(self) -> float:
        """Placed cell area (fillers, decaps and taps excluded) over the core area."""
        from unro.layout.lef import size
        logic = sum(n * size(m, self._lef_dir)[0] * size(m, self._lef_dir)[1] for m, n in self.masters.items()
                    if cells()[m].kind not in ("fill", "decap", "tap"))
        return logic / (self.core[0] * self.core[1])

    _lef_dir = ROOT / "views" / "lef"


def flared(netlist: Path, out: Path) -> Path:
    """The same netlist on the flared twins: every master with a `_fl` twin in the registry."""
    reg = cells()
    text = re.sub(r"^(\s*)(unro12t_\w+)(\s)", lambda m: m[1] + (m[2] + "_fl" if m[2] + "_fl" in reg else m[2]) + m[3],
                  Path(netlist).read_text(), flags=re.M)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def flared_fill() -> tuple[str, ...]:
    """The fillers of a flared block: the flared decaps (the fill cell has no devices, no twin)."""
    return tuple(m + "_fl" if m + "_fl" in cells() else m for m in pnr.FILL)


def fingerprint(platform: Path, *inputs: Path) -> str:
    """Every file of the assembled platform, the design inputs and the block code."""
    h = hashlib.sha256()
    files = sorted(p for p in Path(platform).rglob("*") if p.is_file())
    files += list(inputs) + sorted((ROOT / "flow" / "block").glob("*")) + sorted(Path(__file__).parent.glob("*.py"))
    files += [ROOT / "unro" / "tools" / n for n in ("magic.py", "netgen.py", "klayout_drc.py", "klayout_drc_many.rb",
                                           "openroad.py", "ngspice.py")]
    for f in files:
        h.update(str(f.name).encode() + f.read_bytes())
    return h.hexdigest()


def load(work: Path, fp: str) -> BlockResult | None:
    path = Path(work) / "result.json"
    if not path.is_file():
        return None
    d = json.loads(path.read_text())
    if d.get("fingerprint") != fp:
        return None
    d["die"], d["core"] = tuple(d["die"]), tuple(d["core"])
    return BlockResult(**d)


def run(name: str, netlist: Path, top: str, sdc: Path, platform: Path, work: Path, *,
        dco: bool = False, sample_pins: str | None = None, fill: tuple[str, ...] = pnr.FILL,
        reuse: bool = True, echo=print) -> BlockResult:
    """Route and sign off one block; ``dco``: also the implied and the extracted ring frequencies;
    ``sample_pins``: the TDC flip-flops' data pins, whose worst paths are reported on their own."""
    work = Path(work).resolve()
    fp = fingerprint(platform, netlist, sdc) + ":" + ",".join(fill)
    if reuse and (old := load(work, fp)):
        echo(f"{name}: saved results of identical inputs ({work / 'result.json'})")
        return old
    secs: dict[str, float] = {}
    t0 = time.monotonic()
    r = pnr.place_and_route(netlist, top, platform, work / "pnr", fill=fill)
    secs["place and route"] = r.seconds
    echo(f"{name}: routed, {r.route_violations} route violations, {r.antenna_violations} antenna ({r.seconds:.0f} s)")
    t1 = time.monotonic()
    gds = merge.merge(r.def_path, top, platform, work / "merge" / f"{top}.gds")
    secs["merge"] = time.monotonic() - t1
    libs = {c: ROOT / "views" / "lib" / f"unro12t_{c}.lib" for c in CORNERS}
    loop = ("start", "dco_out", "u_dco7/Y") if dco else None
    with ThreadPoolExecutor(4) as ex:
        so = ex.submit(signoff.signoff, gds, top, r.verilog, platform, work / "signoff")
        tims = {c: ex.submit(sta.timing, r.odb, libs[c], sdc, platform, work / "sta" / c, c, ring=loop,
                             sample_pins=sample_pins) for c in CORNERS}
        rc = ex.submit(magic.extract_rc, gds, top, work / "rc") if dco else None
        s = so.result()
        res = BlockResult(name, top, r.masters, r.die, r.core, r.route_violations, r.antenna_violations,
                          r.unrouted, s.magic, s.klayout, s.lvs, s.lvs_match, gds=str(gds),
                          def_path=str(r.def_path), verilog=str(r.verilog), fingerprint=fp)
        secs |= s.seconds
        for c, f in tims.items():
            t = f.result()
            res.timing[c] = {"wns": t.wns, "whs": t.whs, "tns": t.tns, "ring_mhz": t.ring_mhz,
                             "setup_report": str(t.setup_report), "worst_setup": t.worst_setup,
                             "worst_hold": t.worst_hold, "sampling": t.sampling, "sdf": str(t.sdf),
                             "power": t.power, "limit_violations": t.limit_violations}
            secs[f"sta {c}"] = t.seconds
        echo(f"{name}: Magic DRC {sum(s.magic.values())}, KLayout DRC {sum(s.klayout.values())}, LVS {s.lvs}")
        if rc is not None:
            t2 = time.monotonic()
            spice = rc.result()
            pts = list(ex.map(lambda c: ring.frequencies(spice, c, work / "ring"), CORNERS))
            res.ring = {c: [[p.coarse, p.fine, p.mhz] for p in ps] for c, ps in zip(CORNERS, pts)}
            secs["extracted ring (ngspice)"] = time.monotonic() - t2
    secs["total"] = time.monotonic() - t0
    res.seconds = {k: round(v, 1) for k, v in secs.items()}
    (work / "result.json").write_text(json.dumps(asdict(res), indent=1, sort_keys=True))
    return res


def _def_size(def_path: Path) -> tuple[tuple[float, float], tuple[float, float]]:
    """(die, core) in um from a DEF: DIEAREA and the extent of the ROWs."""
    text = Path(def_path).read_text()
    u = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text)[1])
    d = [int(v) for v in re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text).groups()]
    w, h = SITE_W * u, HEIGHT * u
    rows = [(int(x), int(y), int(n)) for x, y, n in re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1", text, re.M)]
    x0, y0 = min(r[0] for r in rows), min(r[1] for r in rows)
    x1, y1 = max(r[0] + r[2] * w for r in rows), max(r[1] + h for r in rows)
    return ((d[2] - d[0]) / u, (d[3] - d[1]) / u), ((x1 - x0) / u, (y1 - y0) / u)


def run_orfs(name: str, config: Path, platform: Path, work: Path, *, reuse: bool = True, echo=print) -> BlockResult:
    """An RTL design through ORFS on the platform, then the same merged-GDS sign-off and timing
    as the hand-written blocks."""
    from unro.block import orfs
    from unro.tools import openroad
    work = Path(work).resolve()
    config = Path(config)
    src = sorted(p for p in config.parent.iterdir() if p.is_file())
    fp = fingerprint(platform, *src)
    if reuse and (old := load(work, fp)):
        echo(f"{name}: saved results of identical inputs ({work / 'result.json'})")
        return old
    import shutil
    shutil.rmtree(work / "orfs", ignore_errors=True)
    o = orfs.run(config, platform, work / "orfs")
    echo(f"{name}: ORFS done, {o.route_drc} route violations, {o.antenna} antenna")
    files = platform_files(platform)
    top = orfs._read_make_var(config, "DESIGN_NAME")
    vpwr = work / "signoff" / f"{top}_pwr.v"
    openroad.run(ROOT / "flow" / "block" / "netlist.tcl", work / "signoff",
                 {"UNRO_TECH_LEF": str(files["tech_lef"]), "UNRO_CELL_LEF": str(files["cell_lef"]),
                  "UNRO_ODB": str(o.odb), "UNRO_OUT": str(vpwr)}, "netlist", n_threads=1)
    sdc = config.parent / f"{top}.sdc"          # the design folder's convention: <DESIGN_NAME>.sdc
    libs = {c: ROOT / "views" / "lib" / f"unro12t_{c}.lib" for c in CORNERS}
    with ThreadPoolExecutor(3) as ex:
        so = ex.submit(signoff.signoff, o.gds, top, vpwr, platform, work / "signoff")
        tims = {c: ex.submit(sta.timing, o.odb, libs[c], sdc, platform, work / "sta" / c, c) for c in CORNERS}
        s = so.result()
        masters: dict[str, int] = {}
        for m in re.findall(r"^\s*(unro12t_\w+)\s+\S+\s*\(", vpwr.read_text(), re.M):
            masters[m] = masters.get(m, 0) + 1
        die, core = _def_size(o.def_path)
        if o.route_drc is None or o.antenna is None:     # ORFS stopped before routing: nothing was counted
            raise orfs.OrfsError("route", o.logs, "no route-DRC or antenna count")
        res = BlockResult(name, top, dict(sorted(masters.items())), die, core, o.route_drc, o.antenna, [],
                          s.magic, s.klayout, s.lvs, s.lvs_match, gds=str(o.gds),
                          def_path=str(o.def_path), verilog=str(vpwr), fingerprint=fp)
        for c, f in tims.items():
            t = f.result()
            res.timing[c] = {"wns": t.wns, "whs": t.whs, "tns": t.tns, "ring_mhz": None,
                             "setup_report": str(t.setup_report), "worst_setup": t.worst_setup,
                             "worst_hold": t.worst_hold, "sdf": str(t.sdf), "power": t.power,
                             "limit_violations": t.limit_violations}
    res.seconds = {f"ORFS {k}": round(v, 1) for k, v in o.step_seconds.items()} | {k: round(v, 1) for k, v in s.seconds.items()}
    echo(f"{name}: Magic DRC {sum(s.magic.values())}, KLayout DRC {sum(s.klayout.values())}, LVS {s.lvs}")
    (work / "result.json").write_text(json.dumps(asdict(res), indent=1, sort_keys=True))
    return res
