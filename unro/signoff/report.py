"""reports/cells.md: one row a cell, readable in a minute."""
from __future__ import annotations

import os
import re
from functools import lru_cache
from pathlib import Path

from unro import BUILD, ROOT

from unro.signoff.balance import BALANCE
from unro.signoff.checks import CellCheck
from unro.signoff.xor import KIT_TWIN
from unro.source import cdl
from unro.source.library import cells
from unro.tech.row import HEIGHT

KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
@lru_cache(maxsize=None)
def kit_sizes() -> dict[str, tuple[float, float]]:
    text = KIT_LEF.read_text()
    out = {}
    for m in re.finditer(r"MACRO sky130_fd_sc_hd__(\S+)\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S):
        out.setdefault(m.group(1), (float(m.group(2)), float(m.group(3))))
    return out


def devices(name: str) -> str:
    c = cells()[name]
    if not c.has_devices:
        return "-"
    sub = cdl.read(c.cdl, list(c.pins))
    groups: dict[tuple, int] = {}
    for d in sub.devices:
        key = ("N" if d.is_n else "P", d.gate, d.w, d.l)
        groups[key] = groups.get(key, 0) + 1
    return ", ".join(f"{t} {n}x{w:g}/{l:g} ({g})" for (t, g, w, l), n in groups.items())


def _width(name: str) -> float | None:
    from unro.layout.lef import size
    lef_dir = ROOT / "views" / "lef"
    return size(name, lef_dir)[0] if (lef_dir / f"{name}.lef").exists() else None


def _counts(d: dict[str, dict[str, int]]) -> str:
    return " / ".join(str(sum(d.get(k, {}).values())) for k in ("taps", "array"))


def build_times() -> dict[str, float]:
    p = BUILD / "build_times.txt"
    if not p.exists():
        return {}
    return {n: float(t) for n, t in (l.split() for l in p.read_text().splitlines() if l.strip())}


def write_cells_report(results: list[CellCheck], out: Path) -> Path:
    kit = kit_sizes()
    times = build_times()
    rows = ["# unro12t cells", "",
            "Built by `make`; checked by `python -m unro check` (the same checks the tests run).",
            "DRC counts are *between taps / in the 3x2 abutment array*: Magic `drc(full)` and the kit's "
            "KLayout deck `sky130A_mr.drc` (feol, beol, offgrid). Devices: type count x W/L um (gate net).",
            "Kit area is the `sky130_fd_sc_hd` cell of the same function (9-track, 2.72 um rows): a "
            "comparison, not a target; our rows are 12 tracks (4.08 um) for wide, balanced devices.", "",
            "| cell | width um | area um2 | devices | Magic DRC | KLayout DRC | LVS | build s | check s | kit cell | kit area um2 | area ratio |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(results, key=lambda r: list(cells()).index(r.cell)):
        w = _width(r.cell)
        area = w * HEIGHT if w else None
        twin = KIT_TWIN.get(cells()[r.cell].schematic.removeprefix("unro12t_"))
        ks = kit.get(twin) if twin else None
        karea = ks[0] * ks[1] if ks else None
        lvs = "-" if r.lvs_match is None else ("match" if r.lvs_match else "MISMATCH")
        rows.append(
            f"| {r.cell} | {w:.2f} | {area:.2f} | {devices(r.cell)} | {_counts(r.magic)} | {_counts(r.klayout)} | "
            f"{lvs} | {times.get(r.cell, 0):.1f} | {r.seconds:.1f} | {twin or '-'} | "
            f"{karea:.2f} | {area / karea:.2f} |" if w and karea else
            f"| {r.cell} | {w} | {area} | {devices(r.cell)} | {_counts(r.magic)} | {_counts(r.klayout)} | "
            f"{lvs} | {times.get(r.cell, 0):.1f} | {r.seconds:.1f} | {twin or '-'} | - | - |")
    rows += ["", "## Rise/fall balance (extracted netlist with parasitic C, tt 25 C 1.8 V, 53 ps input slew)", "",
             f"Rule: every inverting stage keeps tpLH/tpHL within {BALANCE[0]}..{BALANCE[1]} at every load of its "
             "range (2, 4, 8, 16, 32 fF per unit of drive). P/N sizing: one finger is nfet_01v8 W 0.61 + pfet_01v8 "
             "W 1.60 (Wp/Wn 2.62), from an ngspice sweep in which the plain-Vt pfet balanced at Wp/Wn 2.6-3.0. "
             "Buffers are listed for information (their ratio is not bound). The kit's inv_2 (hvt pfet) is at 1.70.", "",
             "| cell | loads fF | tpLH ps (min load .. max) | tpHL ps (min load .. max) | tpLH/tpHL min..max | within bound |",
             "|---|---|---|---|---|---|"]
    for r in sorted(results, key=lambda r: list(cells()).index(r.cell)):
        if not r.balance:
            continue
        b = r.balance
        ratios = [a / h for a, h in zip(b["tplh"], b["tphl"])]
        ok = ("yes" if r.balanced else "NO") if r.inverting else "-"
        rows.append(f"| {r.cell} | {b['loads'][0] * 1e15:.0f}..{b['loads'][-1] * 1e15:.0f} | "
                    f"{b['tplh'][0] * 1e12:.1f} .. {b['tplh'][-1] * 1e12:.1f} | "
                    f"{b['tphl'][0] * 1e12:.1f} .. {b['tphl'][-1] * 1e12:.1f} | "
                    f"{min(ratios):.3f}..{max(ratios):.3f} | {ok} |")
    rows += ["", "## XOR against the kit (diff+tap, poly, li1, met1)", "",
             "No unro cell may equal a kit cell. Candidates are every `sky130_fd_sc_hd` cell with the same "
             "outline; XOR area against the same-function kit cell is shown for scale.", "",
             "| cell | kit cells with the same outline | equal to a kit cell | XOR um2 vs kit twin (diff+tap / poly / li1 / met1) |",
             "|---|---|---|---|"]
    for r in sorted(results, key=lambda r: list(cells()).index(r.cell)):
        x = r.kit_twin_xor
        rows.append(f"| {r.cell} | {', '.join(r.kit_same_outline) or 'none'} | {', '.join(r.kit_equal) or 'none'} | "
                    f"{' / '.join(f'{v:.2f}' for v in x.values()) or '-'} |")
    broken = [i for r in results for i in r.invariants]
    rows += ["", f"Invariants broken: {len(broken)}." + ("" if not broken else " " + "; ".join(broken))]
    off = [i for r in results for i in r.lef]
    rows += ["", f"LEF problems (a shape missing or off its drawn, labelled shape; an antenna area; a pin "
                 f"without a via landing for the router): {len(off)}."
             + ("" if not off else " " + "; ".join(off))]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(rows) + "\n")
    return out
