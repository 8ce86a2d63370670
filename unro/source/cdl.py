"""Read the hand-written CDL schematics in cells/: they are the LVS reference, so any doubt is an error.

A CDL here holds one .SUBCKT with X (or M) device lines of the two allowed devices. Errors name the
file, the line and the rule broken, so one bad cell stops only itself.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
ALLOWED = (NFET, PFET)
POWER = ("VPWR", "VGND", "VPB", "VNB")


class CdlError(Exception):
    """A CDL that cannot be used as an LVS reference; the message names file and line."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um
    l: float  # um
    line: int

    @property
    def is_n(self) -> bool:
        return self.model == NFET


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    path: Path | None = None
    line: int = 0          # of the .SUBCKT statement


_NUM = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u|n|m|p)?$", re.I)
_SCALE = {None: 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def _length_um(text: str, where: str) -> float:
    """CDL lengths: a bare number or one with a 'u' suffix is in um (kit CDL convention)."""
    m = _NUM.match(text)
    if not m:
        raise CdlError(f"{where}: cannot read length '{text}'")
    suffix = m.group(2).lower() if m.group(2) else None
    return round(float(m.group(1)) * _SCALE[suffix], 6)


def _logical_lines(path: Path):
    """Yield (line number, text) with '+' continuations joined and comments dropped."""
    current, start = None, 0
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if current is None:
                raise CdlError(f"{path}:{no}: continuation line with nothing to continue")
            current += " " + line.lstrip()[1:]
            continue
        if current is not None:
            yield start, current
        current, start = line.strip(), no
    if current is not None:
        yield start, current


def read(path: Path, expect_ports: list[str] | None = None) -> Subckt:
    """Parse one cell's CDL. `expect_ports` (signal pins from the registry) must all be ports."""
    path = Path(path)
    if not path.exists():
        raise CdlError(f"{path}: no such CDL file")
    sub: Subckt | None = None
    ended = False
    for no, text in _logical_lines(path):
        where = f"{path}:{no}"
        tok = text.split()
        key = tok[0].upper()
        if key == ".SUBCKT":
            if sub is not None:
                raise CdlError(f"{where}: a second .SUBCKT; one cell per CDL file")
            if len(tok) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            sub = Subckt(tok[1], [p for p in tok[2:] if "=" not in p], path=path, line=no)
        elif key == ".ENDS":
            if sub is None:
                raise CdlError(f"{where}: .ENDS before .SUBCKT")
            ended = True
        elif key[0] in "XM":
            if sub is None or ended:
                raise CdlError(f"{where}: device outside .SUBCKT ... .ENDS")
            sub.devices.append(_device(tok, where, no))
        elif key.startswith("."):
            if key in (".GLOBAL", ".PININFO", ".PARAM", ".OPTION"):
                continue
            raise CdlError(f"{where}: unsupported statement '{tok[0]}'")
        else:
            raise CdlError(f"{where}: unknown element '{tok[0]}' (only X/M devices of {', '.join(ALLOWED)})")
    if sub is None:
        raise CdlError(f"{path}: no .SUBCKT found")
    if not ended:
        raise CdlError(f"{path}: .SUBCKT {sub.name} has no .ENDS")
    missing = [p for p in list(expect_ports or []) + list(POWER) if p not in sub.ports]
    if missing:
        raise CdlError(f"{path}:{sub.line}: cell {sub.name}: port(s) {', '.join(missing)} missing from .SUBCKT line")
    # SPICE (and so netgen and ngspice) does not tell case apart: q and Q would be one net
    seen: dict[str, tuple[str, int]] = {p.lower(): (p, sub.line) for p in sub.ports}
    for d in sub.devices:
        for n in (d.drain, d.gate, d.source, d.bulk):
            first = seen.setdefault(n.lower(), (n, d.line))
            if first[0] != n:
                raise CdlError(f"{path}:{d.line}: cell {sub.name}: net {n} differs from net {first[0]} "
                               f"(line {first[1]}) only in case; SPICE reads them as one net")
    _check_bulks(sub)
    return sub


def _device(tok: list[str], where: str, no: int) -> Device:
    nets = [t for t in tok[1:] if "=" not in t]
    params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
    params = {k.lower(): v for k, v in params.items()}
    if len(nets) != 5:
        raise CdlError(f"{where}: device {tok[0]} needs 4 nets and a model, got {' '.join(nets)}")
    model = nets[4]
    if model not in ALLOWED:
        raise CdlError(f"{where}: device {tok[0]}: model '{model}' is not allowed "
                       f"(only {', '.join(ALLOWED)})")
    for k in ("w", "l"):
        if k not in params:
            raise CdlError(f"{where}: device {tok[0]} has no {k}=")
    d, g, s, b = nets[:4]
    return Device(tok[0], d, g, s, b, model, _length_um(params["w"], where), _length_um(params["l"], where), no)


def _check_bulks(sub: Subckt) -> None:
    for d in sub.devices:
        want = "VNB" if d.is_n else "VPB"
        if d.bulk != want:
            raise CdlError(f"{sub.path}:{d.line}: device {d.name}: bulk must be {want}, is {d.bulk}")


def to_spice(sub: Subckt, out: Path, name: str | None = None) -> Path:
    """Write the schematic as a SPICE subcircuit netgen and ngspice read (X devices, um units),
    named `name` (a flared variant is checked against its plain twin's schematic)."""
    lines = [f"* {name or sub.name} from {sub.path.name if sub.path else 'CDL'}",
             f".subckt {name or sub.name} {' '.join(sub.ports)}"]
    for d in sub.devices:
        name = d.name if d.name[0] in "Xx" else "X" + d.name
        lines.append(f"{name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} w={d.w:g} l={d.l:g}")
    lines.append(".ends")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
