"""reports/corners.md: every corner side by side (the release three and the extra ones of
`python -m unro corners`).

Per corner: the tpLH/tpHL spread of every inverting stage over its Liberty table (the stated bound,
unro.signoff.balance.BALANCE up to BALANCE_MAX_SLEW, applies at tt only; elsewhere the spread is
stated), with the kit's sky130_fd_sc_hd__inv_2 read from the kit's Liberty of the same corner where
the kit ships one; the code tables of csdly_x1 (8 codes) and dco_x1 (4 states) from the code bench
(unro.char.codes), which fails on a reversal at any corner; the DCO steps and the vernier pair's
difference (unro.char.vernier) per corner and their spread, the range a calibration must cover.
"""
from __future__ import annotations

import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from unro import BUILD, ROOT
from unro.signoff.balance import BALANCE, BALANCE_MAX_SLEW
from unro.source.library import cells
from unro.tech.corners import ALL_CORNERS, CORNERS, EXTRA
from unro.tools import ngspice
from unro.views.liberty import Group, read_liberty, table

LIB_DIR = ROOT / "views" / "lib"
KIT_LIB_DIR = ngspice.PDK_ROOT / ngspice.PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib"
KIT_INV = "sky130_fd_sc_hd__inv_2"


def inverting() -> list[str]:
    """The inverting stages: logic cells whose function is a negation (as reports/char.md)."""
    return [n for n, c in cells().items() if c.kind == "logic" and (c.function or "").startswith("!")]


def ratios(cell: Group) -> list[tuple[float, float, float]]:
    """(slew ns, load pF, cell_rise / cell_fall) over every point of the cell's combinational arcs
    where both delays are positive (at slow input slews and light loads an output can cross 50 %
    before its input does: a ratio of such delays says nothing; `nonpositive` counts them)."""
    return [(s, ld, r / f) for s, ld, r, f in delays(cell) if r > 0 and f > 0]


def nonpositive(cell: Group) -> int:
    return sum(1 for _, _, r, f in delays(cell) if r <= 0 or f <= 0)


def delays(cell: Group) -> list[tuple[float, float, float, float]]:
    """(slew ns, load pF, cell_rise, cell_fall) over every point of the cell's combinational arcs."""
    out = []
    for pin in cell.find("pin"):
        for t in pin.find("timing"):
            if t.get("timing_type", "combinational") != "combinational":
                continue          # a tri-state cell's enable and disable arcs are not the stage
            slews, loads, rise = table(t.find("cell_rise")[0])
            _, _, fall = table(t.find("cell_fall")[0])
            out += [(s, ld, r, f) for s, rr, ff in zip(slews, rise, fall) for ld, r, f in zip(loads, rr, ff)]
    return out


def spread(pts) -> tuple[tuple[float, float] | None, tuple[float, float] | None]:
    """((min, max) at slews within the bound's range, (min, max) at the slower slews)."""
    a = [r for s, _, r in pts if s <= BALANCE_MAX_SLEW]
    b = [r for s, _, r in pts if s > BALANCE_MAX_SLEW]
    return ((min(a), max(a)) if a else None), ((min(b), max(b)) if b else None)


def kit_cell(corner: str, name: str = KIT_INV, lib_dir: Path = KIT_LIB_DIR) -> Group | None:
    """The kit's cell from its Liberty of this corner (only that cell's text is parsed), or None
    where the kit ships no Liberty of the corner."""
    path = Path(lib_dir) / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        return None
    text = path.read_text()
    m = re.search(rf'cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not m:
        raise ValueError(f"{path}: no cell {name}")
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            break
    tmp = BUILD / "corners" / f"kit_{name}_{corner}.lib"
    tmp.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text("library (kit) {\n" + text[m.start():i] + "\n}\n")
    return read_liberty(tmp).find("cell")[0]


def balance(lib_dir: Path = LIB_DIR) -> dict[str, dict]:
    """corner -> {cell: (within, slower)} for our inverting stages, and "kit" -> the same of inv_2
    (None where the kit has no Liberty of the corner); corners without a Liberty file are left out."""
    out = {}
    for c in ALL_CORNERS:
        path = Path(lib_dir) / f"unro12t_{c}.lib"
        if not path.is_file():
            continue
        lib = {g.args[0]: g for g in read_liberty(path).find("cell")}
        row = {n: spread(ratios(lib[n])) for n in inverting()}
        row["nonpositive"] = sum(nonpositive(lib[n]) for n in inverting())
        kit = kit_cell(c)
        row["kit"] = spread(ratios(kit)) if kit is not None else None
        row["kit_nonpositive"] = nonpositive(kit) if kit is not None else 0
        out[c] = row
    return out


def benches(gds_dir: Path = BUILD / "gds", corners: list[str] | None = None, jobs: int = 8) -> tuple[dict, dict]:
    """(code bench, vernier bench) at every corner, on the extracted netlists of ``gds_dir``,
    ``jobs`` ngspice runs at a time."""
    from unro.char import codes, vernier
    from unro.tools import magic
    corners = corners or list(ALL_CORNERS)
    cn = {c: magic.extract_pex(Path(gds_dir) / f"{c}.gds", c, codes.WORK / c) for c in (codes.CSDLY, codes.DCO)}
    vn = {c: magic.extract_pex(Path(gds_dir) / f"{c}.gds", c, vernier.WORK / c) for c in (vernier.SLOW, vernier.FAST)}
    with ThreadPoolExecutor(max(1, min(jobs, len(os.sched_getaffinity(0))))) as ex:
        cf = {c: ex.submit(codes.measure, c, cn) for c in corners}
        vf = {c: ex.submit(vernier.measure, c, vn) for c in corners}
        return {c: f.result() for c, f in cf.items()}, {c: f.result() for c, f in vf.items()}


def _rng(x) -> str:
    return f"{x[0]:.3f}..{x[1]:.3f}" if x else "-"


def _times() -> list[str]:
    """The run time of the last `python -m unro corners` that simulated (build/corners_wall.txt)
    and each corner's ngspice time (build/char/<corner>/result.json)."""
    out = []
    w = BUILD / "corners_wall.txt"
    if w.is_file():
        wall, n, at_once, cores = w.read_text().split()
        out += [f"Wall time of `make corners` (extraction, {n} corners {at_once} at a time, {cores} cores, on a "
                f"machine shared with other jobs): {float(wall) / 60:.1f} min.", ""]
    rows = []
    for c in EXTRA:
        js = BUILD / "char" / c / "result.json"
        if js.is_file():
            rows.append(f"| {c} | {json.loads(js.read_text())['seconds']:.0f} |")
    if rows:
        out += ["| corner | ngspice wall time of its longest deck (s) |", "|---|---|", *rows, ""]
    return out


def text(bal: dict, cres: dict, vres: dict, times: list[str]) -> str:
    from unro.char import codes, vernier
    lo, hi = BALANCE
    ls = ["# Corners", "",
          f"{len(ALL_CORNERS)} corners: the release three ({', '.join(CORNERS)}; `make lib`, regenerated in full in CI) "
          f"and {len(EXTRA)} more ({', '.join(EXTRA)}; `make corners`, committed, a sample of their tables "
          "re-simulated in CI, `tests/test_corners.py`). Each is the kit's continuous model set "
          f"(`libs.tech/combined/sky130.lib.spice`, sections tt, ss, ff, sf, fs) at the corner's temperature and "
          "supply, on the Magic-extracted netlists (parasitic C), with the code path of `make lib`: one ngspice "
          "session per corner (its decks side by side), the corners in parallel.", ""]
    missing = [c for c in ALL_CORNERS if c not in bal]
    if missing:
        ls += [f"Not in `views/lib` yet (their balance rows are missing below; the code and vernier benches, which "
               f"need no Liberty, ran at every corner): {', '.join(missing)}.", ""]
    ls += times
    ls += ["## Balance: tpLH/tpHL of every inverting stage, per corner", "",
           f"Over every point of the cell's Liberty table (loads 1 to 64 fF per unit of drive) at input slews up to "
           f"{BALANCE_MAX_SLEW} ns (min..max). The bound {lo}..{hi} applies at tt_025C_1v80 only; at the other corners the "
           "spread is stated. The kit's `sky130_fd_sc_hd__inv_2` beside it, over its own Liberty table of the same corner "
           "(loads 0.5 to 331 fF, the same slews), where the kit ships that corner; it ships none at 85 or 125 C, nor "
           "at sf or fs. The last columns: the slower slews (0.65 and 1.5 ns), reported, never bound; there a light "
           "load's output can cross 50 % before its input does (a delay of zero or less, counted in the last column, "
           "left out of the ratios).", "",
           "| corner | all our inverting stages | worst stage | within the tt bound | kit inv_2 | ours at slower slews "
           "| kit inv_2 at slower slews | delays <= 0 (ours, kit) |",
           "|---|---|---|---|---|---|---|---|"]
    names = inverting()
    for c, row in bal.items():
        a = [row[n][0] for n in names]
        allr = (min(x[0] for x in a), max(x[1] for x in a))
        worst = max(names, key=lambda n: max(abs(row[n][0][0] - 1), abs(row[n][0][1] - 1)))
        within = all(lo <= x[0] and x[1] <= hi for x in a)
        slow = [row[n][1] for n in names if row[n][1]]
        slowr = (min(x[0] for x in slow), max(x[1] for x in slow)) if slow else None
        kit = row["kit"]
        ls.append(f"| {c} | {_rng(allr)} | {worst.replace('unro12t_', '')} {_rng(row[worst][0])} | "
                  f"{'yes' if within else 'no'}{' (bound)' if c == 'tt_025C_1v80' else ''} | "
                  f"{_rng(kit[0]) if kit else 'no kit Liberty'} | {_rng(slowr)} | {_rng(kit[1]) if kit else 'no kit Liberty'} | "
                  f"{row['nonpositive']}, {row['kit_nonpositive'] if kit else '-'} |")
    ls += ["", f"Per stage, at slews up to {BALANCE_MAX_SLEW} ns (flared twins equal their plain cells to the third "
               "decimal and are left out):", "",
           "| corner | " + " | ".join(n.replace("unro12t_", "") for n in names if not n.endswith("_fl")) + " |",
           "|---|" + "---|" * len([n for n in names if not n.endswith("_fl")])]
    for c, row in bal.items():
        ls.append(f"| {c} | " + " | ".join(_rng(row[n][0]) for n in names if not n.endswith("_fl")) + " |")
    bad = codes.check(cres)
    ls += ["", "## Codes at every corner", "",
           "The code bench of `reports/codes.md` (`unro.char.codes`) at every corner: csdly_x1's delay must fall "
           "strictly with its code S2..S0 (8 codes), dco_x1's with (CE, FE) = 00, 01, 10, 11, FE the fine step and CE "
           f"the coarse one. A reversal at any corner fails `make corners` and `tests/test_corners.py`. Result: "
           f"{'no reversal at any of the ' + str(len(cres)) + ' corners' if not bad else 'FAILED: ' + '; '.join(bad)}.", "",
           codes.section(cres).replace("## ", "### ")]
    fine = {c: codes.dco_steps(r) for c, r in cres.items()}
    diff = {c: r["diff"] for c, r in vres.items()}
    ps = lambda v: f"{v * 1e12:.1f}"      # noqa: E731
    ls += ["## What a calibration must cover", "",
           "| across the corners | min (ps) | at | max (ps) | at |", "|---|---|---|---|---|"]
    for label, d in (("DCO FE (fine) step", {c: f for c, (f, _) in fine.items()}),
                     ("DCO CE (coarse) step", {c: k for c, (_, k) in fine.items()}),
                     ("DCO stage delay at 00 (slowest)", {c: codes.dco_table(r)[0] for c, r in cres.items()}),
                     ("DCO stage delay at 11 (fastest)", {c: codes.dco_table(r)[-1] for c, r in cres.items()}),
                     ("csdly_x1 delay, code 0", {c: codes.csdly_table(r)[0] for c, r in cres.items()}),
                     ("csdly_x1 delay, code 7", {c: codes.csdly_table(r)[-1] for c, r in cres.items()}),
                     ("vernier slow - fast", diff)):
        a, b = min(d, key=d.get), max(d, key=d.get)
        ls.append(f"| {label} | {ps(d[a])} | {a} | {ps(d[b])} | {b} |")
    ls += ["", vernier.section(vres).replace("## ", "### ")]
    return "\n".join(ls).rstrip() + "\n"


def write(out: Path = ROOT / "reports" / "corners.md", gds_dir: Path = BUILD / "gds",
          lib_dir: Path = LIB_DIR, measured: tuple[dict, dict] | None = None) -> list[str]:
    """Write the report (``measured``: the benches' results, run here if not given); return the
    code check's failures (a reversal at any corner)."""
    from unro.char import codes
    cres, vres = measured or benches(gds_dir)
    Path(out).write_text(text(balance(lib_dir), cres, vres, _times()))
    return codes.check(cres)
