"""Rise/fall balance of inverting stages on the Magic-extracted netlist (parasitic C), in ngspice.

The rule: an inverting stage has tpLH/tpHL within BALANCE over its load range at tt, 25 C, 1.8 V,
input slew SLEW (20-80 %, as the kit's Liberty), delays 50 %-50 %. One ngspice run per cell: one
copy of the cell per load, all driven by the same ideal ramp.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from unro.tech.corners import drive
from unro.tools import magic, ngspice

BALANCE = (0.9, 1.1)
#: the bound holds over the whole Liberty load range for input slews up to this (20-80 %, ns): the
#: slews delay-line stages hand each other. At the slower table slews (0.65, 1.5 ns) a light load
#: sees the plain-Vt switching threshold sit below VDD/2; that is reported, not bound (char.md)
BALANCE_MAX_SLEW = 0.29
SLEW = 53e-12            # 20-80 % input transition
LOADS_PER_DRIVE = (2e-15, 4e-15, 8e-15, 16e-15, 32e-15)   # x drive strength
CORNER = ("tt", 25, 1.8)


@dataclass
class Balance:
    cell: str
    loads: list[float]
    tplh: list[float]
    tphl: list[float]

    @property
    def ratios(self) -> list[float]:
        return [a / b for a, b in zip(self.tplh, self.tphl)]

    @property
    def ok(self) -> bool:
        return all(BALANCE[0] <= r <= BALANCE[1] for r in self.ratios)


def deck(spice: Path, cell: str, inp: str, out: str, loads: list[float], corner=CORNER,
         inverting: bool = True, side: dict[str, bool] | None = None, slew: float = SLEW) -> str:
    lib, temp, vdd = corner
    ramp = slew / 0.6
    pins = ngspice.subckt_ports(spice, cell)
    lines = [f"* balance bench {cell}", ngspice.lib_line(lib), f".include {spice}", f".temp {temp}",
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vin a 0 pwl(0 0 100p 0 {100e-12 + ramp:.4e} {vdd} 1.1n {vdd} {1.1e-9 + ramp:.4e} 0)"]
    net = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss", inp: "a"}
    net.update({p: "vdd" if v else "vss" for p, v in (side or {}).items()})     # other inputs held
    for i, c in enumerate(loads):
        conn = " ".join(net.get(p, f"y{i}" if p == out else f"nc{i}_{p}") for p in pins)
        lines += [f"x{i} {conn} {cell}", f"cl{i} y{i} 0 {c:.4e}"]
    lines += [".tran 1p 2.2n"]
    for i in range(len(loads)):
        fall_in, rise_in = ("rise", "fall") if inverting else ("fall", "rise")   # input edge per output edge
        lines += [f".meas tran tphl{i} trig v(a) val={vdd / 2} {fall_in}=1 targ v(y{i}) val={vdd / 2} fall=1",
                  f".meas tran tplh{i} trig v(a) val={vdd / 2} {rise_in}=1 targ v(y{i}) val={vdd / 2} rise=1"]
    return "\n".join(lines + [".end"]) + "\n"


def measure(gds: Path, cell: str, inp: str, out: str, workdir: Path, loads: list[float] | None = None,
            inverting: bool = True, side: dict[str, bool] | None = None, slew: float = SLEW) -> Balance:
    """tpLH and tpHL of ``inp`` -> ``out`` at each load; ``slew``: the input's 20-80 % transition (s)."""
    loads = loads or [c * drive(cell) for c in LOADS_PER_DRIVE]
    spice = magic.extract_pex(gds, cell, workdir)
    text = ngspice.run(deck(spice, cell, inp, out, loads, inverting=inverting, side=side, slew=slew),
                       f"balance_{cell}", workdir)
    m = ngspice.measures(text)
    try:
        return Balance(cell, loads, [m[f"tplh{i}"] for i in range(len(loads))],
                       [m[f"tphl{i}"] for i in range(len(loads))])
    except KeyError as e:
        raise ValueError(f"{cell}: measure {e} failed; see {workdir}") from None
