"""Both placers on every cell with devices, each layout through the same sign-off, and the choice
the build makes from them (`python -m unro placers`).

For each cell of the registry with devices, plain and flared, the stand-in's layout and
lclayout's (run whether or not it could win; :func:`unro.layout.lclayout.plan` may refuse a search
too large to start) are finished, flared and written with their LEF under ``<work>/<placer>/``,
and each goes through :func:`unro.signoff.checks.check_cell`: Magic ``drc(full)`` and the kit's
KLayout deck between taps and in the abutment array, netgen LVS against the CDL, the row
invariants, the LEF check, the flare check, and rise/fall balance where the cell is inverting.
Each also gets the delay of its first arc (:func:`delay`).

Written: ``reports/placer.toml``, the sign-off record of lclayout's layouts that
:mod:`unro.layout.cell` reads to choose (a layout's digest, whether it passed, what failed), and
``reports/placer.md``, per cell the placer the build picks, both widths, both layouts' check
results and delays. Neither holds a run time, so a second run writes the same bytes.
"""
from __future__ import annotations

import re

import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from unro import BUILD, ROOT
from unro.layout import cell as lcell
from unro.layout import lclayout as lcl
from unro.char import vernier
from unro.signoff import balance
from unro.signoff.checks import CellCheck, check_cell, inputs_key, saved_check
from unro.source.library import FLARED, cells
from unro.source.logic import arcs
from unro.tech.corners import drive
from unro.layout.geom import Layout
from unro.tools import magic

REPORT = ROOT / "reports" / "placer.md"
RECORD = lcell.RECORD
WORK = BUILD / "placer"
PLACERS = (lcell.STANDIN, lcell.LCLAYOUT)
SLEW = 0.12e-9          # first-arc bench: input 20-80 % transition, s
LOAD = 8e-15            # F per unit of drive


@dataclass
class Built:
    """One placer's layout of a plain cell and its flared twin."""
    placer: str
    width: float | None = None
    error: str | None = None         # why there is none
    digests: dict[str, str] = field(default_factory=dict)
    plan: str = ""                   # lclayout: the placer it ran and the search it counted
    repairs: list[str] = field(default_factory=list)
    seconds: float = 0.0
    layout: Layout | None = None     # the plain cell's, unflared
    flare_kinds: dict[str, list[str]] = field(default_factory=dict)   # flared twin: kinds with a flare drawn


def base_cells() -> list[str]:
    return [n for n, c in cells().items() if c.has_devices and not c.flared]


def _build(args: tuple[str, Path]) -> tuple[str, dict[str, Built]]:
    """Lay out ``base`` with both placers; write each twin's GDS and LEF under work/<placer>."""
    from unro.layout.lef import write_lef
    base, work = args
    c = cells()[base]
    out = {}
    for placer in PLACERS:
        b = Built(placer)
        t0 = time.monotonic()
        try:
            if placer == lcell.STANDIN:
                lay = lcell.standin(c)
            else:
                lay = lcell.lclayout(c, work / "runs")
        except (lcl.tool.LclayoutError, ValueError) as e:
            b.error = str(e).splitlines()[0]
            lay = None
        b.seconds = time.monotonic() - t0
        if placer == lcell.LCLAYOUT:
            plan = work / "runs" / base / "plan.txt"
            b.plan = plan.read_text().strip() if plan.exists() else ""
            b.repairs = list(lcl.REPAIRS.get(base, []))
        if lay is not None:
            b.width, b.layout = lay.width, lay
            for name, twin in lcell.twins(c, lay).items():
                lcell.write_gds(twin, work / placer / "gds" / f"{name}.gds")
                write_lef(cells()[name], twin, work / placer / "lef")
                b.digests[name] = lcl.digest(twin)
                if cells()[name].flared:
                    b.flare_kinds[name] = sorted({r.kind for r in twin.flares if r.h > 0})
        out[placer] = b
    return base, out


def delay(name: str, gds: Path, workdir: Path) -> tuple[float, float] | None:
    """(tpLH, tpHL) in s of the cell's first arc (unro.source.logic.arcs, other inputs at its side
    state) on the Magic-extracted netlist with parasitic C: tt, 25 C, 1.8 V, input slew
    :data:`SLEW`, load :data:`LOAD` per unit of drive. None for a cell without an arc."""
    a = arcs(cells()[name])
    if not a:
        return None
    arc = a[0]
    b = balance.measure(gds, name, arc.pin, arc.out, workdir, loads=[LOAD * drive(name)],
                        inverting=arc.sense == "negative_unate", side=dict(arc.side), slew=SLEW)
    return b.tplh[0], b.tphl[0]


def _check(args: tuple[str, str, Path]):
    name, placer, work = args
    d = work / placer
    try:
        # a layout byte for byte the built one (same code, CDL, LEF, tap): `make check`'s result
        res = saved_check(cells()[name], inputs_key(cells()[name], d / "gds", d / "lef")) \
            or check_cell(cells()[name], d / "gds", d / "checks", d / "lef")
    except Exception as e:      # noqa: BLE001 - a tool failure is this layout's result, not the run's
        return name, placer, None, f"{type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}", None
    try:
        dl = delay(name, d / "gds" / f"{name}.gds", d / "delay" / name)
    except (magic.ToolError, ValueError) as e:
        dl = f"bench failed: {str(e).splitlines()[0]}"
    return name, placer, res, None, dl


def problems(res: CellCheck | None, error: str | None = None, flare_kinds: list[str] | None = None) -> list[str]:
    """What a layout failed, one line per check (empty: clean). A flared twin must also have a
    flare on an n and on a p source, as the tests require of every shipped flared cell."""
    if res is None:
        return [error or "not checked"]
    out = []
    if flare_kinds is not None and (flare_kinds != ["n", "p"] or res.flares < 2):
        out.append(f"flare: drawn on {'/'.join(flare_kinds) or 'no'} sources, {res.flares} found")
    for tool, per in (("Magic", res.magic), ("KLayout", res.klayout)):
        for ctx, rules in sorted(per.items()):
            if sum(rules.values()):
                out.append(f"{tool} DRC {ctx}: " + ", ".join(f"{r} x{n}" for r, n in sorted(rules.items())))
    if res.lvs_match is False:
        out.append(f"LVS: {res.lvs}")
    from unro.signoff.invariants import ALLOWED_DEVICES
    if not set(res.devices) <= ALLOWED_DEVICES:
        out.append(f"devices: {sorted(set(res.devices) - ALLOWED_DEVICES)}")
    out += [f"invariant: {m}" for m in res.invariants]
    out += ["LEF: " + re.sub(r"^[^\s:]*/", "", m) for m in res.lef]      # the file's name, not where it was built
    out += [f"kit cell equal: {k}" for k in res.kit_equal]
    out += [f"flare: {m}" for m in res.flare_problems]
    if res.inverting and res.balanced is not True:
        if res.balance:
            r = [a / b for a, b in zip(res.balance["tplh"], res.balance["tphl"])]
            out.append(f"balance: tpLH/tpHL {min(r):.3f}..{max(r):.3f} outside {balance.BALANCE}")
        else:
            out.append(f"balance: {res.balance_error}")
    return out


def summary(res: CellCheck | None, error: str | None = None, bad: bool = False) -> str:
    """One table cell: DRC Magic / KLayout (both contexts), LVS, invariants, LEF, balance."""
    if res is None:
        return "-"
    m = sum(sum(v.values()) for v in res.magic.values())
    k = sum(sum(v.values()) for v in res.klayout.values())
    lvs = "-" if res.lvs_match is None else ("match" if res.lvs_match else "MISMATCH")
    s = f"{m} / {k}, {lvs}, {len(res.invariants)}, {len(res.lef)}"
    if res.inverting:
        if res.balance:
            r = [a / b for a, b in zip(res.balance["tplh"], res.balance["tphl"])]
            s += f", {min(r):.2f}..{max(r):.2f}"
        else:
            s += ", no balance"
    if res.flare_problems:
        s += f", {len(res.flare_problems)} flare"
    return s + ("" if res.ok and not bad else " **FAIL**")


@dataclass
class Run:
    """One run of the stage: the report and the record as text, and each base cell's layouts by
    placer (the tests judge the build's choice on these instead of running lclayout again)."""
    md: str
    toml: str
    built: dict[str, dict[str, Built]]


def run(work: Path = WORK, jobs: int = 8, echo=print) -> Run:
    """Build, check and bench both placers' layouts of every cell: placer.md and placer.toml text
    and the layouts. The record is computed first; the choice of each cell is
    :func:`unro.layout.cell.decide` on it."""
    import shutil

    from unro.layout.finish import tap_cell
    from unro.signoff.arrays import TAP
    for placer in PLACERS:
        shutil.rmtree(work / placer, ignore_errors=True)
        lcell.write_gds(tap_cell(TAP), work / placer / "gds" / f"{TAP}.gds")
    bases = base_cells()
    with ProcessPoolExecutor(jobs) as ex:
        built = dict(ex.map(_build, [(b, work) for b in bases]))
    for b in bases:
        s, l = built[b][lcell.STANDIN], built[b][lcell.LCLAYOUT]
        echo(f"built {b}: stand-in {s.width} um ({s.seconds:.1f} s), lclayout "
             f"{l.width if l.width else l.error} ({l.seconds:.1f} s)")
    tasks = [(n, p, work) for b in bases for n in (b, b + FLARED) for p in PLACERS if built[b][p].width]
    checks: dict[tuple[str, str], tuple] = {}
    with ProcessPoolExecutor(jobs) as ex:
        for name, placer, res, err, dl in ex.map(_check, tasks):
            checks[name, placer] = (res, err, dl)
            echo(f"checked {name} {placer}: {'ok' if res is not None and res.ok else 'FAIL'}")
    record = {}
    for b in bases:
        lb = built[b][lcell.LCLAYOUT]
        for n in (b, b + FLARED):
            if lb.width is None:
                record[n] = {"built": False, "reason": lb.error}
                continue
            res, err, _ = checks[n, lcell.LCLAYOUT]
            bad = problems(res, err, lb.flare_kinds.get(n))
            record[n] = {"built": True, "digest": lb.digests[n], "width": lb.width, "ok": not bad, "problems": bad}
    pair = _vernier_pair(built, record, work, echo)
    return Run(_markdown(bases, built, checks, record, pair), _toml(record), built)


def _vernier_tt(which: dict[str, str], work: Path) -> float:
    """slow - fast (s) of the vernier bench (unro.char.vernier) at tt, each of the pair from the
    placer ``which`` names."""
    from unro.tools import ngspice
    nets = {c: magic.extract_pex(work / p / "gds" / f"{c}.gds", c, work / "vernier" / p / c) for c, p in which.items()}
    tag = "_".join(which[c].replace("-", "") for c in (vernier.SLOW, vernier.FAST))
    m = ngspice.measures(ngspice.run(vernier.deck("tt_025C_1v80", nets), f"vernier_{tag}", work / "vernier" / tag))
    return (m["sr"] + m["sf"]) / 2 - (m["fr"] + m["ff"]) / 2


def _vernier_pair(built, record, work: Path, echo) -> list[tuple[str, str, float, bool]]:
    """The vernier pair's stated resolution (unro.char.vernier: slow - fast at tt) is a check of
    the two cells together. Where lclayout would build either, the pair as it would ship is
    measured; if it misses the statement, the largest set of lclayout's layouts that meets it is
    kept (both, then slow alone, then fast alone, then none) and the others fail sign-off here,
    plain and flared twin alike. Returns each pairing measured: (slow's placer, fast's, s, ok)."""
    pair = (vernier.SLOW, vernier.FAST)
    wins = [c for c in pair if _choice(c, built[c], record).placer == lcell.LCLAYOUT]
    if not wins:
        return []
    ok = lambda d: abs(d / vernier.TARGET - 1) <= vernier.TARGET_TOL
    measured, keep = [], []
    for kept in ([wins] + ([[w] for w in wins] if len(wins) > 1 else []) + [[]]):
        which = {c: lcell.LCLAYOUT if c in kept else lcell.STANDIN for c in pair}
        d = _vernier_tt(which, work)
        measured.append((which[vernier.SLOW], which[vernier.FAST], d, ok(d)))
        echo(f"vernier slow {which[vernier.SLOW]}, fast {which[vernier.FAST]}: {d * 1e12:.1f} ps")
        if ok(d):
            keep = kept
            break
    for c in wins:
        if c in keep:
            continue
        got = [f"{d * 1e12:.1f} ps" + (" with both from lclayout" if a == b else " with this one alone")
               for a, b, d, _ in measured if (a if c == vernier.SLOW else b) == lcell.LCLAYOUT]
        why = (f"vernier pair: slow - fast at tt {', '.join(got)}; stated "
               f"{vernier.TARGET * 1e12:.0f} ps +- {vernier.TARGET_TOL * 100:.0f} %")
        for n in (c, c + FLARED):
            record[n]["ok"] = False
            record[n]["problems"] = record[n]["problems"] + [why]
    return measured


def choice(name: str, built: dict[str, Built], record: dict | None = None) -> tuple[Layout, lcell.Choice]:
    """The layout the build ships for ``name`` (unflared) and why, by the rule of
    :func:`unro.layout.cell.choose` on the layouts of this run (``built``: its base cell's) and
    ``record`` (default: the committed one the build reads)."""
    ch = _choice(name, built, lcell.read_record() if record is None else record)
    lay = built[lcell.LCLAYOUT].layout if ch.placer == lcell.LCLAYOUT else built[lcell.STANDIN].layout
    return lay, ch


def _choice(name: str, built: dict[str, Built], record: dict) -> lcell.Choice:
    """The build's choice for ``name`` from the layouts this run made: the rule of
    :func:`unro.layout.cell.choose`, without running lclayout again."""
    c = cells()[name]
    stand = built[lcell.STANDIN].layout
    if why := lcell.cannot_win(lcell.read_schematic(c), stand):
        return lcell.decide(c, stand, None, why, record)
    lb = built[lcell.LCLAYOUT]
    return lcell.decide(c, stand, lb.layout, lb.error or "", record)


def _ps(d) -> str:
    if d is None:
        return "-"
    if isinstance(d, str):
        return d
    return f"{d[0] * 1e12:.1f} / {d[1] * 1e12:.1f}"


def _markdown(bases, built, checks, record, pair=()) -> str:
    rows, why, runs, fails = [], [], [], []
    shipped = {lcell.STANDIN: 0, lcell.LCLAYOUT: 0}
    for b in bases:
        for n in (b, b + FLARED):
            ch = _choice(n, built[b], record)
            shipped[ch.placer] += 1
            s = checks.get((n, lcell.STANDIN), (None, None, None))
            l = checks.get((n, lcell.LCLAYOUT), (None, None, None))
            lw = f"{built[b][lcell.LCLAYOUT].width:.2f}" if built[b][lcell.LCLAYOUT].width else "-"
            name = f"**{ch.placer}**" if ch.placer == lcell.LCLAYOUT else ch.placer
            bs = bool(problems(s[0], s[1], built[b][lcell.STANDIN].flare_kinds.get(n)))
            bl = bool(problems(l[0], l[1], built[b][lcell.LCLAYOUT].flare_kinds.get(n)))
            rows.append(f"| {n} | {name} | {built[b][lcell.STANDIN].width:.2f} | {lw} | {summary(s[0], s[1], bs)} | "
                        f"{summary(l[0], l[1], bl)} | {_ps(s[2])} | {_ps(l[2])} |")
            why.append(f"| {n} | {ch.reason} |")
            if record[n].get("built") and not record[n]["ok"]:
                fails.append(f"- {n}: " + "; ".join(record[n]["problems"]))
        lb = built[b][lcell.LCLAYOUT]
        notes = lb.repairs
        shift = next((r for r in notes if r.startswith("shifted")), "-")
        straps = [r.split(":")[0].removeprefix("pin ") for r in notes if r.startswith("pin ")]
        li5 = sum(r.startswith("li.5") for r in notes)
        li6 = sum(r.startswith("li.6") for r in notes)
        runs.append(f"| {b} | {lb.plan or '-'} | {(lb.error or 'built').removeprefix(b + ': ')} | {shift} | "
                    f"{', '.join(straps) or '-'} | {li5} / {li6} |")
    head = [
        "# Placer per cell: the stand-in or lclayout",
        "",
        "Written by `python -m unro placers` (`unro.char.placer.py`), with `reports/placer.toml`, the",
        "sign-off record of lclayout's layouts that `unro/layout/cell.py` reads at build time;",
        "`tests/test_placer.py` requires both to equal a fresh run. Every cell with devices is laid out by",
        "both placers, plain and flared, through the same post-pass (`unro.layout.finish`), flare and",
        "checks as a shipped cell. The build ships lclayout's layout when it is strictly narrower than",
        "the stand-in's and this record holds that very layout (by digest), and its flared twin's, as",
        "clean; a tie or anything else keeps the stand-in. Where lclayout's lower bound (one device per",
        "0.69 um column) is already no narrower than the stand-in, the build does not run it at all.",
        "",
        f"Shipped: {shipped[lcell.LCLAYOUT]} cells from lclayout, {shipped[lcell.STANDIN]} from the stand-in "
        f"(plain and flared counted apart).",
        "",
        "Checks, per layout: Magic `drc(full)` / KLayout `sky130A_mr.drc` errors summed over the two",
        "contexts (between taps, 3 x 2 array), netgen LVS against the CDL, row invariants broken, LEF",
        "problems, and for inverting cells tpLH/tpHL min..max over the balance loads (bound 0.9..1.1);",
        "**FAIL** marks a layout that fails any check. Delay: the cell's first timing arc (other inputs",
        f"at its side state), tpLH / tpHL in ps, 50 %-50 %, at tt, 25 C, 1.8 V, input slew {SLEW * 1e9:.2f} ns",
        f"(20-80 %), {LOAD * 1e15:.0f} fF per unit of drive, on the Magic-extracted netlist with",
        "parasitic C, in ngspice with the kit's continuous models `libs.tech/combined/sky130.lib.spice`",
        "(section tt): our sign-off set. `-`: no arc (tie, decap, diode, the flip-flop's clocked arc).",
        "",
        "| cell | built by | stand-in um | lclayout um | stand-in checks | lclayout checks | "
        "stand-in delay ps | lclayout delay ps |",
        "|---|---|---|---|---|---|---|---|",
    ]
    tail = ["", "## Why", "", "| cell | reason |", "|---|---|"] + why
    tail += ["", "## lclayout runs", "",
             "Placer: what `unro.layout.lclayout.plan` ran, from counting what lclayout's `meta` placer would",
             "search (a search over 1e6 is not started; `smt` is tried instead up to 16 devices). Shift: the",
             "whole layout moved right so that pins meet li1 tracks (`pins_to_tracks`). Straps: pins that",
             "needed an li1 strap to their track. li.5 / li.6: li1 added past licons / to small pieces by",
             "`prepare`.", "",
             "| cell | placer | result | shift | straps | li.5 / li.6 repairs |", "|---|---|---|---|---|---|"] + runs
    tail += ["", "## The vernier pair", "",
             "vdly_slow and vdly_fast are checked together too: their stated resolution (slow - fast, "
             f"{vernier.TARGET * 1e12:.0f} ps +- {vernier.TARGET_TOL * 100:.0f} % at tt,",
             "`unro.char.vernier`'s bench) is measured on the pair as it would ship wherever lclayout would",
             "build either; a layout of lclayout that breaks it fails here.", ""]
    tail += (["| vdly_slow by | vdly_fast by | slow - fast ps | within |", "|---|---|---|---|"] +
             [f"| {a} | {b} | {d * 1e12:.1f} | {'yes' if k else 'no'} |" for a, b, d, k in pair]
             if pair else ["lclayout builds neither: the pair is the stand-in's, as `reports/codes.md` measures it."])
    tail += ["", "## lclayout layouts that fail a check", ""] + (fails or ["None."])
    return "\n".join(head + rows + tail) + "\n"


def _toml(record: dict) -> str:
    def q(s: str) -> str:
        return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'
    out = ["# Sign-off record of lclayout's layouts, written by `python -m unro placers`",
           "# (unro.char.placer.py); unro/layout/cell.py ships a layout of lclayout only if it is",
           "# narrower than the stand-in's and its digest is here with ok = true. Do not edit.", ""]
    for n, r in record.items():
        out.append(f"[{n}]")
        if not r["built"]:
            out += ["built = false", f"reason = {q(r['reason'] or '')}", ""]
            continue
        out += ["built = true", f"digest = {q(r['digest'])}", f"width = {r['width']:.2f}",
                f"ok = {'true' if r['ok'] else 'false'}",
                "problems = [" + ", ".join(q(p) for p in r["problems"]) + "]", ""]
    return "\n".join(out)


def main(jobs: int = 8) -> int:
    t0 = time.monotonic()
    r = run(jobs=jobs, echo=lambda m: print(m, flush=True))
    RECORD.write_text(r.toml)
    REPORT.write_text(r.md)
    print(f"wrote {REPORT.relative_to(ROOT)} and {RECORD.relative_to(ROOT)} in {time.monotonic() - t0:.0f} s")
    return 0
