"""Sign-off checks of one built cell: Magic full DRC and the kit's KLayout deck between taps and in
an abutment array, netgen LVS against the hand-written CDL, the row invariants, its LEF's pins
against the drawn shapes, and a via landing on every signal pin."""
from __future__ import annotations

import json
import time
from dataclasses import asdict, dataclass, field
from functools import cache
from pathlib import Path

from unro import BUILD, ROOT

from unro.signoff import arrays, balance, lefcheck, pinaccess, sourcecheck

from unro.signoff.balance import BALANCE
from unro.signoff.invariants import ALLOWED_DEVICES, check_gds, device_models
from unro.signoff.xor import KIT_TWIN, xor_cell
from unro.source import cdl
from unro.source.library import CellDef
from unro.tools import klayout_drc, magic, netgen

GDS = BUILD / "gds"
CHECKS = BUILD / "checks"


@dataclass
class CellCheck:
    cell: str
    magic: dict[str, dict[str, int]] = field(default_factory=dict)     # context -> rule -> count
    klayout: dict[str, dict[str, int]] = field(default_factory=dict)
    lvs: str | None = None          # netgen's final line, None for cells without devices
    lvs_match: bool | None = None
    devices: list[str] = field(default_factory=list)
    invariants: list[str] = field(default_factory=list)
    lef: list[str] = field(default_factory=list)     # LEF against the GDS, and pins the router cannot reach
    balance: dict | None = None     # loads, tplh, tphl (s) on the extracted netlist, tt
    inverting: bool = False
    balance_error: str | None = None
    kit_equal: list[str] = field(default_factory=list)      # kit cells whose diff/poly/li1/met1 XOR is empty
    kit_twin_xor: dict[str, float] = field(default_factory=dict)
    kit_same_outline: list[str] = field(default_factory=list)
    flares: int = 0                  # flares found in the finished GDS by the source-side check
    flare_problems: list[str] = field(default_factory=list)
    seconds: float = 0.0
    inputs: str = ""                 # inputs_key of what was checked

    @property
    def balanced(self) -> bool | None:
        if not self.balance:
            return None
        return all(BALANCE[0] <= a / b <= BALANCE[1] for a, b in zip(self.balance["tplh"], self.balance["tphl"]))

    @property
    def drc_total(self) -> int:
        return sum(sum(v.values()) for d in (self.magic, self.klayout) for v in d.values())

    @property
    def ok(self) -> bool:
        return (self.drc_total == 0 and not self.invariants and not self.lef and self.lvs_match is not False
                and set(self.devices) <= ALLOWED_DEVICES and not self.kit_equal and not self.flare_problems and (self.balanced is True or not self.inverting))


def contexts(cell: CellDef, gds_dir: Path, work: Path) -> dict[str, tuple[Path, str]]:
    out = work / "ctx"
    return {"taps": arrays.between_taps(cell.name, gds_dir, out),
            "array": arrays.array(cell.name, gds_dir, out)}


def drc(cell: CellDef, gds_dir: Path, work: Path) -> tuple[dict, dict]:
    """Magic and the kit's KLayout deck on each context: context -> rule -> count, per tool. The
    KLayout deck runs on both contexts in one process (its start-up is most of a cell's run)."""
    ctx = contexts(cell, gds_dir, work)
    mg = {name: magic.drc(gds, top, work / f"magic_{name}") for name, (gds, top) in ctx.items()}
    kl = dict(zip(ctx, klayout_drc.run_many(list(ctx.values()), work / "klayout")))
    return mg, kl


#: the power pins at the end of every CDL's .SUBCKT line, in this order (after the registry's pins)
POWER_ORDER = ("VGND", "VNB", "VPB", "VPWR")


def port_order(cell: CellDef) -> list[str]:
    """The .SUBCKT line every CDL must have: the registry's pins in its order, then POWER_ORDER."""
    return list(cell.pins) + list(POWER_ORDER)


def lvs(cell: CellDef, gds: Path, workdir: Path) -> tuple[netgen.LvsResult, set[str]]:
    """netgen LVS of the Magic-extracted layout against the CDL, and the CDL's port order.

    netgen pairs pins by name, so two ports exchanged in the CDL's .SUBCKT line still "match
    uniquely"; but every positional instance of the cell (a merged CDL, a SPICE deck of a block)
    connects by that order. A .SUBCKT line whose order is not ``port_order`` is a mismatch."""
    layout = magic.extract_lvs(gds, cell.name, workdir)
    sub = cdl.read(cell.cdl, list(cell.pins))
    sch = cdl.to_spice(sub, workdir / f"{cell.name}.schematic.spice", cell.name)
    res = netgen.lvs(layout, cell.name, sch, cell.name, workdir)
    if sub.ports != port_order(cell):
        res = netgen.LvsResult(False, f"Port order of {cell.cdl.name} is {' '.join(sub.ports)}, not "
                                      f"{' '.join(port_order(cell))} (netgen: {res.final_line})", res.report)
    return res, device_models(layout)


def inputs_key(cell: CellDef, gds_dir: Path = GDS, lef_dir: Path = ROOT / "views" / "lef") -> str:
    """What a sign-off result depends on: the package's code, the registry, the cell's CDL, its GDS
    and LEF and the tap's GDS (the contexts). The tools are deterministic here, so a check of equal
    inputs gives the same result: the placers stage reads `make check`'s result of a layout that is
    byte for byte the built one instead of checking it again."""
    import hashlib
    from unro.signoff.arrays import TAP
    h = hashlib.sha256(_code_digest())
    for f in (Path(cell.cdl), Path(gds_dir) / f"{cell.name}.gds", Path(gds_dir) / f"{TAP}.gds",
              Path(lef_dir) / f"{cell.name}.lef"):
        h.update(_file_bytes(f))
    return h.hexdigest()


def _file_bytes(f: Path) -> bytes:
    return f.name.encode() + b"\0" + (f.read_bytes() if f.is_file() else b"-") + b"\0"


@cache
def _code_digest() -> bytes:
    """The package's code (its Python and the KLayout driver) and the registry, hashed once per
    process (every cell's key holds it)."""
    import hashlib
    h = hashlib.sha256()
    code = [f for f in (ROOT / "unro").rglob("*") if f.suffix in (".py", ".rb")]
    for f in sorted(code) + [ROOT / "cells" / "library.toml"]:
        h.update(_file_bytes(f))
    return h.digest()


def load_check(name: str, checks_dir: Path = CHECKS) -> CellCheck | None:
    """The result `check_cell` saved for cell ``name`` (``<checks_dir>/<name>/result.json``), or None."""
    p = Path(checks_dir) / name / "result.json"
    return CellCheck(**json.loads(p.read_text())) if p.is_file() else None


def saved_check(cell: CellDef, key: str, checks_dir: Path = CHECKS) -> CellCheck | None:
    """The result `check_cell` saved for ``cell`` if it checked inputs with this key; else None."""
    res = load_check(cell.name, checks_dir)
    return res if res is not None and res.inputs == key else None


def check_cell(cell: CellDef, gds_dir: Path = GDS, checks_dir: Path = CHECKS,
               lef_dir: Path = ROOT / "views" / "lef") -> CellCheck:
    t0 = time.monotonic()
    res = CellCheck(cell.name, inputs=inputs_key(cell, gds_dir, lef_dir))
    gds = gds_dir / f"{cell.name}.gds"
    work = checks_dir / cell.name
    res.magic, res.klayout = drc(cell, gds_dir, work)
    if cell.has_devices:
        r, models = lvs(cell, gds, work / "lvs")
        res.lvs, res.lvs_match, res.devices = r.final_line, r.match, sorted(models)
    if cell.kind == "logic" and len(cell.outputs) == 1 and (len(cell.inputs) == 1 or cell.function.startswith("!")):
        # the first input's arc, other inputs at the side state of its Liberty arc (enabled,
        # non-controlling; the slowest code of a starved stage)
        from unro.source.logic import arcs
        res.inverting = cell.function.startswith("!")
        arc = next(a for a in arcs(cell) if a.pin == cell.inputs[0])
        try:
            b = balance.measure(gds, cell.name, cell.inputs[0], cell.outputs[0], work / "balance",
                                inverting=res.inverting, side=dict(arc.side))
            res.balance = {"loads": b.loads, "tplh": b.tplh, "tphl": b.tphl}
        except (magic.ToolError, ValueError) as e:      # a broken cell may not simulate at all
            res.balance_error = str(e)
    res.invariants = check_gds(gds, cell.name, cell.pins)
    res.lef = lefcheck.check(lef_dir / f"{cell.name}.lef", gds, cell.name) + pinaccess.check(lef_dir / f"{cell.name}.lef", cell.name)
    res.flares = len(sourcecheck.find_flares(gds, cell.name))
    res.flare_problems = sourcecheck.check(gds, cell.name)
    x = xor_cell(gds, cell.name, KIT_TWIN.get(cell.schematic.removeprefix("unro12t_")))
    res.kit_equal, res.kit_twin_xor, res.kit_same_outline = x.equal_to, x.twin_xor_um2, x.same_outline
    res.seconds = round(time.monotonic() - t0, 1)
    work.mkdir(parents=True, exist_ok=True)
    (work / "result.json").write_text(json.dumps(asdict(res), indent=1, sort_keys=True))
    return res
