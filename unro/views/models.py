"""The same cells on the kit's two model sets: which figures hold on which (reports/models.md).

Our figures stand on the continuous set `libs.tech/combined/sky130.lib.spice`. The kit also ships
the original micro-binned set `libs.tech/ngspice/sky130.lib.spice`, accurate only at the widths
and lengths it was binned at and still the default in many users' benches. At tt, on the same
extracted netlists, this module re-measures with each set: the balance of every inverting stage,
the csdly and DCO code tables, the vernier difference, and one arc per cell at the off-grid
point of unro.views.resim against the committed Liberty (the Liberty is the continuous set's).

Each set runs in worker processes of its own whose unro.tools.ngspice.MODELS points at it, so the
very benches of sign-off and characterisation run, unchanged.
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from unro import BUILD, ROOT
from unro.source.library import cells
from unro.source.logic import arcs
from unro.tools import ngspice

SETS = {"continuous": ngspice.MODELS,
        "micro-binned": ngspice.PDK_ROOT / ngspice.PDK / "libs.tech" / "ngspice" / "sky130.lib.spice"}
CORNER = "tt_025C_1v80"
DISAGREE = 0.05          # the line: more than 5 % apart is a disagreement to state
WORK = BUILD / "models"


def _use(models: str) -> None:
    """Worker initialiser: every deck this process writes names `models`."""
    if not Path(models).is_file():
        raise FileNotFoundError(f"model set {models} not found (is PDK_ROOT/PDK right?)")
    ngspice.MODELS = Path(models)


def inverting() -> list:
    """The cells the balance bound applies to (as unro.signoff.checks measures them)."""
    return [c for c in cells().values() if c.kind == "logic" and len(c.outputs) == 1
            and (c.function or "").startswith("!") and c.has_devices and not c.name.endswith("_fl")]


def _balance(args) -> tuple[str, list[float]]:
    from unro.signoff import balance
    name, gds_dir, work = args
    c = cells()[name]
    arc = next(a for a in arcs(c) if a.pin == c.inputs[0])
    b = balance.measure(Path(gds_dir) / f"{name}.gds", name, c.inputs[0], c.outputs[0], Path(work) / name,
                        side=dict(arc.side))
    return name, b.ratios


def _codes(args) -> dict:
    from unro.char import codes
    from unro.tools import magic
    gds_dir, work = args
    nets = {c: magic.extract_pex(Path(gds_dir) / f"{c}.gds", c, Path(work) / c) for c in (codes.CSDLY, codes.DCO)}
    r = codes.measure(CORNER, nets, work=Path(work))
    return {"csdly": codes.csdly_table(r), "dco": codes.dco_table(r)}


def _vernier(args) -> float:
    from unro.char import vernier
    from unro.tools import magic
    gds_dir, work = args
    nets = {c: magic.extract_pex(Path(gds_dir) / f"{c}.gds", c, Path(work) / c) for c in (vernier.SLOW, vernier.FAST)}
    return vernier.measure(CORNER, nets, Path(work))["diff"]


def _liberty(args) -> list[tuple[str, str, float, float]]:
    """(cell, table kind, Liberty value, simulated) at the off-grid point, first arc of each cell."""
    from unro.views import resim
    from unro.views.liberty import read_liberty
    names, gds_dir, work, lib = args
    arc_list, pts = resim.resimulate(names, Path(gds_dir), Path(work))
    return resim.compared(read_liberty(lib), arc_list, pts)


def measure(gds_dir: Path = BUILD / "gds", lib: Path = ROOT / "views" / "lib" / f"unro12t_{CORNER}.lib",
            work: Path = WORK) -> dict[str, dict]:
    """{set: {"balance": {cell: ratios}, "codes": {...}, "vernier": s, "liberty": [...]}}."""
    plain = [n for n, c in cells().items() if c.has_devices and not n.endswith("_fl") and arcs(c)]
    out = {}
    for name, path in SETS.items():
        w = Path(work) / name
        with ProcessPoolExecutor(4, initializer=_use, initargs=(str(path),)) as ex:
            bal = ex.map(_balance, [(c.name, str(gds_dir), str(w / "balance")) for c in inverting()])
            cod = ex.submit(_codes, (str(gds_dir), str(w / "codes")))
            ver = ex.submit(_vernier, (str(gds_dir), str(w / "vernier")))
            lbt = ex.submit(_liberty, (plain, str(gds_dir), str(w / "resim"), str(lib)))
            out[name] = {"balance": dict(bal), "codes": cod.result(), "vernier": ver.result(),
                         "liberty": lbt.result()}
    return out


def _rng(xs: list[float]) -> str:
    return f"{min(xs):.3f}..{max(xs):.3f}"


def report(res: dict[str, dict]) -> str:
    from unro.char import codes, vernier
    from unro.signoff.balance import BALANCE, SLEW
    from unro.tools.ngspice import PDK, PDK_ROOT
    a, b = list(SETS)
    rel = {k: p.relative_to(PDK_ROOT / PDK) if p.is_relative_to(PDK_ROOT / PDK) else p for k, p in SETS.items()}
    ls = ["# The two model sets of the kit", "",
          f"Our sign-off set is the {a} one, `{rel[a]}`: every Liberty, report and datasheet figure stands on it.",
          f"The kit also ships the {b} set, `{rel[b]}`, accurate only at the widths and lengths it was binned at.",
          f"Here the same extracted netlists (parasitic C) run on both at tt (25 C, 1.80 V), through the same",
          "benches as sign-off and characterisation (`python -m unro models`, unro.views.models).", "",
          f"## Balance (tpLH/tpHL, {SLEW * 1e12:.0f} ps input slew, the sign-off loads; bound {BALANCE[0]}..{BALANCE[1]})", "",
          f"| cell | {a} | within | {b} | within |", "|---|---|---|---|---|"]
    ok = lambda rs: "yes" if all(BALANCE[0] <= r <= BALANCE[1] for r in rs) else "NO"
    for cell in res[a]["balance"]:
        ra, rb = res[a]["balance"][cell], res[b]["balance"][cell]
        ls.append(f"| {cell} | {_rng(ra)} | {ok(ra)} | {_rng(rb)} | {ok(rb)} |")
    ls += ["", "## Codes (mean of rise and fall delay, ps) and the vernier pair", "",
           f"| figure | {a} | {b} | apart |", "|---|---|---|---|"]
    for key, label, labels in (("csdly", "csdly_x1 code", range(8)), ("dco", "dco_x1 (CE, FE)", codes.DCO_CODES)):
        for k, (x, y) in enumerate(zip(res[a]["codes"][key], res[b]["codes"][key])):
            ls.append(f"| {label} {list(labels)[k]} | {x * 1e12:.1f} | {y * 1e12:.1f} | {100 * (y / x - 1):+.1f} % |")
    for s in SETS:
        rev = codes.reversals(res[s]["codes"]["csdly"]) + codes.reversals(res[s]["codes"]["dco"])
        ls.append(f"| codes monotonic, {s} | {'yes' if not rev else 'NO'} | | |")
    va, vb = res[a]["vernier"], res[b]["vernier"]
    ls.append(f"| vernier slow - fast (stated {vernier.TARGET * 1e12:.0f} ps +- {vernier.TARGET_TOL * 100:.0f} %) "
              f"| {va * 1e12:.1f} | {vb * 1e12:.1f} | {100 * (vb / va - 1):+.1f} % |")
    ls += ["", "## The tt Liberty against each set (one arc per cell, off-grid point of `unro.views.resim`)", "",
           f"| set | table values | more than {DISAGREE * 100:.0f} % off | more than 10 % off | worst |", "|---|---|---|---|---|"]
    for s in SETS:
        errs = [(abs(sim / tab - 1), f"{cell} {kind}") for cell, kind, tab, sim in res[s]["liberty"]]
        worst = max(errs)
        ls.append(f"| {s} | {len(errs)} | {sum(e > DISAGREE for e, _ in errs)} | {sum(e > 0.10 for e, _ in errs)} "
                  f"| {100 * worst[0]:.1f} % ({worst[1]}) |")
    far = sorted({cell for cell, kind, tab, sim in res[b]["liberty"] if abs(sim / tab - 1) > DISAGREE})
    ls += ["", "## What we chose", "",
           f"Cells whose {b} delay is more than {DISAGREE * 100:.0f} % from the Liberty: "
           f"{', '.join(c.removeprefix('unro12t_') for c in far) or 'none'}.",
           "The cells keep the widths their balance was sized at on the continuous set (nfet 0.61 um and pfet 1.60 um",
           "per finger; 0.42 / 1.10 um in the minimum stages), which lie between the micro-binned set's bins. A user's",
           "bench on that set sees the cells up to the worst figure above off the Liberty, and the stages the balance",
           "table marks NO outside the bound. Widths on the bins would make both sets agree but change every cell's",
           "layout and its balance sizing: not done; the claims of this library stand on the continuous set, and this",
           "page says which of them also hold on the other."]
    return "\n".join(ls) + "\n"


def write(out: Path = ROOT / "reports" / "models.md", gds_dir: Path = BUILD / "gds") -> Path:
    """Measure on both sets and write the report; the continuous set must agree with the Liberty
    within resim's tolerance (it is what the Liberty was made from), else the Liberty is stale."""
    from unro.views.resim import TOLERANCE
    import json
    res = measure(gds_dir)
    out.write_text(report(res))
    saved = json.dumps(res, indent=1)
    if report(json.loads(saved)) != report(res):       # what the tests read must give the same report
        raise RuntimeError(f"{WORK / 'result.json'}: the saved results do not give the same report")
    (WORK / "result.json").write_text(saved)
    stale = [f"{c} {k}" for c, k, tab, sim in res["continuous"]["liberty"] if abs(sim / tab - 1) > TOLERANCE]
    if stale:
        raise RuntimeError(f"{out}: the tt Liberty disagrees with its own model set: {', '.join(stale)}")
    return out
