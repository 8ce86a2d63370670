"""Edge-weighted slicing estimator of the Ion/Ioff shift of a source-side diffusion flare.

THE PREDICTIONS OF THIS MODULE ARE COMPARISONS, NEVER PASS MARKS. The SKY130 models take W from
the gate edge, so ngspice sees a flare only as a change of source area/perimeter (AS/PS). This
module says what the slicing and effective-width idea of the reference papers would expect
beyond that; nothing in the build passes or fails on it.

Ideas taken from the references (shared/references/), in our words:
- Channel shaping (Gupta et al.): current density is not uniform across the channel width; the
  threshold voltage is lower near the STI edges, so the edges carry more on-current and much
  more leakage per um than the centre, and leakage there is far more sensitive to channel length.
  A non-rectangular device is evaluated by summing the current of thin slices along the width,
  each slice weighted by where it sits (edge or centre).
- Trapezoidal NRG model (paper 002): a non-rectangular channel is replaced by a trapezoid and an
  effective width W_eff that weights the edge; the variation of the shape is spread over the
  channel length as a linear taper.

Model, step by step:
1. Sweep (one ngspice process per corner): Id versus W of sky130_fd_pr__nfet_01v8 and
   __pfet_01v8 at L = 0.15 um, W from 0.42 um (the kit's minimum; the model bins start at 0.42,
   0.55, 1, 3, 5 and 7 um) to 8 um, Ion at |Vgs| = |Vds| = VDD and Ioff at Vgs = 0, |Vds| = VDD.
   AS/AD/PS/PD are left 0, so junction leakage is not in Ioff: the fit sees the channel only.
   The same deck runs a short L sweep (0.15, 0.16, 0.17 um, inside one L bin) at W = 2 um to get
   the length sensitivity S = d ln I / dL of each quantity.
2. Fit: I(W) = J_c * (W - 2 w_e) + 2 w_e J_e = J_c W + I_edge, with a stated edge strip
   w_e = W_E = 0.1 um on each side (a straight line fixes only I_edge = 2 w_e (J_e - J_c), so
   w_e must be stated); least squares on relative error (the rms % residual is what is
   minimised), J_c and J_e bounded >= 0. The edge-weighting factor is k = J_e / J_c.
   predict() uses the fit over W <= FIT_WMAX = 3 um (every simulated W there: the kit's bins
   0.42-0.55, 0.55-1 and 1-3 um, where unro's devices, 0.42-1.6 um, sit). The fit over the whole
   15-point log sweep and a per-bin fit are kept and reported (reports/estimator_fit.md).
   What the kit's data says: Ion is close to linear in W (about 1 % rms at tt and ss; the edge
   carries less than the centre, k < 1, as BSIM's W - 2*dW makes it). Ioff is not: its per-um
   value steps by up to 10x between bins and falls towards narrow W, so the line misses by tens
   of % and the bounded fit puts J_e,off at (or near) 0 at most corners. The kit's binned models
   therefore show no excess edge leakage, unlike the TCAD of the channel-shaping paper; the
   Ioff predictions are then near 0 and are reported as such, not replaced by the paper's numbers.
3. Slicing: the channel is cut into slices of DY along its width; slices within w_e of an edge
   carry J_e, the others J_c (their sum is the fitted I(W)). A flare on the source side at one
   end (height h beyond the width edge, starting d from the gate edge, spanning `length` in x)
   widens that end's edge strip at the source end of the channel by
       dW_src = h * f(d, length),   f = exp(-d / LAMBDA) * (1 - exp(-length / LAMBDA))
   i.e. an exponential influence kernel exp(-s / LAMBDA) integrated over the flare's x span
   [d, d + length]. LAMBDA = 0.1 um is a stated assumption (the order of the diffusion-corner
   rounding radius in a 130 nm process, and comparable to L): it is not calibrated on the kit.
   Following the trapezoidal model, the widening tapers linearly from dW_src at the source to 0
   at the drain, so the edge strip (width w_e at the drain, w_e + dW_src at the source) has the
   series-integrated equivalent width w_eq = dW_src / ln(1 + dW_src / w_e), and the Ion gain of
   that end is J_e,on * (w_eq - w_e) (the added width is edge, so it carries the edge density).
   For Ioff, the STI edge of that strip now runs on the slant from the widened source corner
   to the drain corner, so the edge (leakage-carrying) path lengthens to
       L_edge = sqrt(L^2 + dW_src^2),
   and the edge strip's leakage density is scaled by exp(S_off * (L_edge - L)) with S_off the
   fitted d ln Ioff / dL (negative): leakage falls where the edge path is longer; it rises
   with the equivalent width w_eq as Ion does. Net: I_edge,off' = J_e,off * w_eq * exp(...).
   The Ion edge strip is not lengthened (its gain is already the trapezoid's w_eq).

API: fit(corner) -> Fit (cached in build/estimator/fit_<corner>.json);
predict(device, fit) -> Prediction(dion_pct, dioff_pct); predict_cell(devices, fit) -> {kind:
Prediction} (sum over the devices of each type). Devices of another L are scaled as L = 0.15 um:
the shifts are ratios, so only the geometry matters.
"""
from __future__ import annotations

import hashlib
import json
import math
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from unro import BUILD
from unro.tools import ngspice

OUT = BUILD / "estimator"
CORNERS = {"tt": (25, 1.80), "ss": (100, 1.60), "ff": (-40, 1.95)}   # corner -> (temp C, VDD)
L0 = 0.15
W_MIN, W_MAX, N_W = 0.42, 8.0, 15
# the kit's W bins for L = 0.15-0.18 um (continuous models_fet.spice: nshort/pshort_model.48, 40,
# 32, 24, 16, 8); the last bin runs to 1010 um, the sweep stops at W_MAX
BIN_EDGES = (0.42, 0.55, 1.0, 3.0, 5.0, 7.0, W_MAX)
N_BIN = 5                          # extra points inside each bin, for the per-bin lines
L_SWEEP = (0.15, 0.16, 0.17)      # inside the kit's 0.15-0.18 um L bin
W_LSWEEP = 2.0
FIT_WMAX = 3.0                     # predict() uses the fit over W <= 3 um: the bins unro's devices use
W_E = 0.1                          # stated edge strip width per side, um
LAMBDA = 0.1                       # stated flare influence length, um (assumption, see docstring)
DY = 0.005                         # slice width, um
KINDS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
QTYS = ("on", "off")


def log_widths() -> list[float]:
    """The Id-versus-W sweep: N_W points log-spaced from the minimum to W_MAX."""
    return [round(float(w), 4) for w in np.geomspace(W_MIN, W_MAX, N_W)]


def bins() -> list[tuple[float, float]]:
    return list(zip(BIN_EDGES[:-1], BIN_EDGES[1:]))


def widths() -> list[float]:
    """Every simulated W: the log sweep plus N_BIN points inside each bin, clear of bin edges
    (which bin ngspice picks at an exact edge is not ours to guess)."""
    ws = set(log_widths())
    for lo, hi in bins():
        a = lo if lo == W_MIN else lo + 0.005
        b = hi if hi == W_MAX else hi - 0.005
        ws.update(round(float(w), 4) for w in np.linspace(a, b, N_BIN))
    return sorted(ws)


# ---------------------------------------------------------------- sweep

def deck(corner: str) -> str:
    """One ngspice deck per corner: every W and both devices, Ion and Ioff, solved by one .op."""
    temp, vdd = CORNERS[corner]
    lines = [f"* unro estimator sweep {corner}", ngspice.lib_line(corner), f".temp {temp}",
             # gmin (1e-12 S by default) across every junction would add ~VDD pA to each Ioff,
             # more than the whole channel leakage of a narrow nfet at tt
             ".option gmin=1e-18", f"vdd vdd 0 {vdd}"]
    lets = []

    def inst(tag: str, kind: str, on: bool, w: float, l: float):
        # nfet: d g s b with s = b = 0; pfet: s = b = vdd, drain held at 0 by its own source
        d = f"d_{tag}"
        if kind == "n":
            lines.append(f"x{tag} {d} {'vdd' if on else '0'} 0 0 {KINDS[kind]} w={w} l={l}")
            lines.append(f"v{tag} {d} 0 {vdd}")
        else:
            lines.append(f"x{tag} {d} {'0' if on else 'vdd'} vdd vdd {KINDS[kind]} w={w} l={l}")
            lines.append(f"v{tag} {d} 0 0")
        lets.append(f"let i_{tag} = abs(i(v{tag}))")

    for kind in KINDS:
        for q in QTYS:
            for i, w in enumerate(widths()):
                inst(f"{kind}{q}w{i}", kind, q == "on", w, L0)
            for j, l in enumerate(L_SWEEP):
                inst(f"{kind}{q}l{j}", kind, q == "on", W_LSWEEP, l)
    names = [s.split()[1] for s in lets]
    lines += [".control", "op", *lets]
    lines += [f"print {' '.join(names[k:k + 8])}" for k in range(0, len(names), 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner: str, workdir: Path = OUT) -> dict:
    """Run the sweep of one corner (one ngspice process); return the currents in A."""
    text = ngspice.run(deck(corner), f"sweep_{corner}", Path(workdir))
    m = ngspice.measures(text)
    out = {}
    for kind in KINDS:
        for q in QTYS:
            out[f"{kind}_{q}_w"] = [m[f"i_{kind}{q}w{i}"] for i in range(len(widths()))]
            out[f"{kind}_{q}_l"] = [m[f"i_{kind}{q}l{j}"] for j in range(len(L_SWEEP))]
    return out


# ---------------------------------------------------------------- fit

@dataclass
class Line:
    """I(W) = j_c * W + i_edge over [w_lo, w_hi]; densities in A/um, currents in A."""
    j_c: float
    i_edge: float
    w_e: float
    s_l: float            # d ln I / dL at W_LSWEEP, per um
    rms_pct: float        # relative residual over the points fitted
    max_pct: float
    w_lo: float
    w_hi: float
    n: int

    @property
    def j_e(self) -> float:
        return self.j_c + self.i_edge / (2 * self.w_e)

    @property
    def k(self) -> float:
        return self.j_e / self.j_c if self.j_c > 0 else math.inf

    def current(self, w: float) -> float:
        return self.j_c * w + self.i_edge


@dataclass
class Fit:
    """Fitted edge weighting of one corner. Feeds comparisons only, never a pass mark.

    lines: the fit over W <= FIT_WMAX (every simulated W there), per "n_on", "n_off", "p_on",
        "p_off": what predict() uses;
    full: the fit over the whole log sweep (W_MIN..W_MAX), reported;
    bins: the fit per model bin, reported as a diagnostic of the binning only (a handful of
        points per bin: its k values scatter wildly and are not used)."""
    corner: str
    temp: float
    vdd: float
    w: list[float]
    data: dict                                  # sweep currents, A
    lines: dict[str, Line] = field(default_factory=dict)
    full: dict[str, Line] = field(default_factory=dict)
    bins: dict[str, list[Line]] = field(default_factory=dict)
    seconds: float = 0.0

    def line(self, kind: str, q: str, w: float | None = None) -> Line:
        """The line predict() uses (the library-range fit, whatever w)."""
        return self.lines[f"{kind}_{q}"]


def fit_line(w, i, s_l: float = 0.0, w_e: float = W_E) -> Line:
    """Least squares on relative error of I(W) = J_c (W - 2 w_e) + 2 w_e J_e with J_c, J_e >= 0
    (densities are physical); kept as J_c and I_edge = 2 w_e (J_e - J_c)."""
    from scipy.optimize import lsq_linear
    w, i = np.asarray(w, float), np.asarray(i, float)
    a = np.stack([w - 2 * w_e, np.full_like(w, 2 * w_e)], 1) / i[:, None]
    j_c, j_e = lsq_linear(a, np.ones_like(w), bounds=(0, np.inf)).x
    scale = max(j_c, j_e)
    j_c, j_e = (0.0 if x < 1e-9 * scale else x for x in (j_c, j_e))   # at the bound: exactly 0
    i_edge = 2 * w_e * (j_e - j_c)
    err = (j_c * w + i_edge) / i - 1
    return Line(float(j_c), float(i_edge), w_e, s_l, float(100 * np.sqrt(np.mean(err ** 2))),
                float(100 * np.max(np.abs(err))), float(w.min()), float(w.max()), len(w))


def _key(corner: str) -> str:
    return hashlib.sha256(f"{deck(corner)} {W_E} {BIN_EDGES} {FIT_WMAX}".encode()).hexdigest()[:16]


def fit(corner: str = "tt", cache: Path = OUT) -> Fit:
    """Sweep (or read the cache build/estimator/fit_<corner>.json) and fit the lines."""
    path = Path(cache) / f"fit_{corner}.json"
    key = _key(corner)
    if path.exists():
        d = json.loads(path.read_text())
        if d.get("key") == key:
            return Fit(d["corner"], d["temp"], d["vdd"], d["w"], d["data"],
                       {k: Line(**v) for k, v in d["lines"].items()}, {k: Line(**v) for k, v in d["full"].items()},
                       {k: [Line(**v) for v in vs] for k, vs in d["bins"].items()}, d["seconds"])
    t0 = time.monotonic()
    data = sweep(corner, Path(cache) / "work")
    temp, vdd = CORNERS[corner]
    ws = np.array(widths())
    lines, full, per_bin = {}, {}, {}
    for k in KINDS:
        for q in QTYS:
            cur = np.array(data[f"{k}_{q}_w"])
            s_l = float(np.polyfit(np.asarray(L_SWEEP), np.log(data[f"{k}_{q}_l"]), 1)[0])
            glob = np.isin(ws, log_widths())
            full[f"{k}_{q}"] = fit_line(ws[glob], cur[glob], s_l)
            lib = ws <= FIT_WMAX
            lines[f"{k}_{q}"] = fit_line(ws[lib], cur[lib], s_l)
            per_bin[f"{k}_{q}"] = []
            for n, (lo, hi) in enumerate(bins()):
                m = (ws >= lo) & ((ws < hi) if n < len(bins()) - 1 else (ws <= hi))
                ln = fit_line(ws[m], cur[m], s_l)
                ln.w_lo, ln.w_hi = lo, hi
                per_bin[f"{k}_{q}"].append(ln)
    f = Fit(corner, temp, vdd, list(map(float, ws)), data, lines, full, per_bin, time.monotonic() - t0)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"key": key, **asdict(f)}, indent=1))
    return f


# ---------------------------------------------------------------- slicing estimator

@dataclass
class Flare:
    """Source-side diffusion protrusion: h um beyond the width edge at `end`, starting d um from
    the gate edge, spanning `length` um along x."""
    end: str          # 'top' | 'bottom'
    h: float
    d: float
    length: float


@dataclass
class Device:
    kind: str         # 'n' | 'p'
    w: float
    l: float = L0
    flares: list[Flare] = field(default_factory=list)


@dataclass
class Prediction:
    """Predicted shift in % of the plain device's current. A comparison, never a pass mark."""
    dion_pct: float
    dioff_pct: float
    ion: float = 0.0          # plain-device currents from the fit, A
    ioff: float = 0.0
    dion: float = 0.0         # shifts, A
    dioff: float = 0.0


def f_flare(d: float, length: float, lam: float = LAMBDA) -> float:
    """Fraction of a flare's height felt at the gate's source edge (exponential kernel)."""
    return math.exp(-max(d, 0.0) / lam) * (1.0 - math.exp(-max(length, 0.0) / lam))


def w_trapezoid(w_e: float, dw: float) -> float:
    """Equivalent width of a strip w_e + dw at the source tapering linearly to w_e at the drain."""
    return w_e if dw <= 0 else dw / math.log1p(dw / w_e)


def slices(w: float, w_e: float) -> np.ndarray:
    """Slice centres across the width and their edge flag (1 = within w_e of an edge)."""
    n = max(1, round(w / DY))
    y = (np.arange(n) + 0.5) * (w / n)
    return np.stack([y, ((y < w_e) | (y > w - w_e)).astype(float)], 1)


def _current(line: Line, dev: Device, lengthen: bool) -> tuple[float, float]:
    """(plain, flared) current of one device by slice sums."""
    w_e = min(line.w_e, dev.w / 2)
    s = slices(dev.w, w_e)
    dy = dev.w / len(s)
    dens = np.where(s[:, 1] > 0, line.j_e, line.j_c)
    plain = float(np.sum(dens) * dy)
    gain = {}
    for fl in dev.flares:
        if fl.end not in ("top", "bottom"):
            raise ValueError(f"flare end {fl.end!r}: top or bottom")
        gain[fl.end] = max(gain.get(fl.end, 0.0), fl.h * f_flare(fl.d, fl.length))
    flared = plain
    for dw in gain.values():
        edge0 = line.j_e * w_e
        edge1 = line.j_e * w_trapezoid(w_e, dw)
        if lengthen:
            edge1 *= math.exp(line.s_l * (math.hypot(dev.l, dw) - dev.l))
        flared += edge1 - edge0
    return plain, flared


def predict(device: Device, fit: Fit) -> Prediction:
    """Predicted Ion/Ioff shift (%) of one drawn device. A comparison, never a pass mark."""
    if device.kind not in KINDS:
        raise ValueError(f"device kind {device.kind!r}: 'n' or 'p'")
    on0, on1 = _current(fit.line(device.kind, "on", device.w), device, lengthen=False)
    off0, off1 = _current(fit.line(device.kind, "off", device.w), device, lengthen=True)
    return Prediction(100 * (on1 / on0 - 1), 100 * (off1 / off0 - 1), on0, off0, on1 - on0, off1 - off0)


def predict_cell(devices: list[Device], fit: Fit) -> dict[str, Prediction]:
    """Per device type, the summed shift over the cell's devices. A comparison, never a pass mark."""
    out = {}
    for kind in KINDS:
        ps = [predict(d, fit) for d in devices if d.kind == kind]
        if ps:
            ion, ioff = sum(p.ion for p in ps), sum(p.ioff for p in ps)
            dion, dioff = sum(p.dion for p in ps), sum(p.dioff for p in ps)
            out[kind] = Prediction(100 * dion / ion, 100 * dioff / ioff, ion, ioff, dion, dioff)
    return out


# ---------------------------------------------------------------- report

def report(fits: list[Fit], path: Path | None = None) -> str:
    """Markdown tables of the fits and example predictions (reports/estimator_fit.md)."""
    hdr = ["| corner | device | qty | W range (um) | n | J_c (A/um) | J_e (A/um) | I_edge (A) | k = J_e/J_c "
           "| rms % | max % |", "|---|---|---|---|---|---|---|---|---|---|---|"]

    def row(f: Fit, name: str, ln: Line) -> str:
        kind, q = name.split("_")
        return (f"| {f.corner} {f.temp:g}C {f.vdd:g}V | {kind}fet_01v8 | I{q} | {ln.w_lo:g}-{ln.w_hi:g} | {ln.n} "
                f"| {ln.j_c:.4g} | {ln.j_e:.4g} | {ln.i_edge:.4g} | {ln.k:.3g} | {ln.rms_pct:.2f} | {ln.max_pct:.2f} |")
    rows = ["# Estimator fit: I(W) = J_c (W - 2 w_e) + 2 w_e J_e = J_c W + I_edge", "",
            "Generated by `python -m unro.char.estimator` (`unro/char/estimator.py`). These numbers feed comparisons, "
            "never pass marks.", "",
            f"Kit devices sky130_fd_pr__nfet_01v8 / pfet_01v8, L = {L0} um, Ion at |Vgs| = |Vds| = VDD, Ioff at "
            "Vgs = 0, |Vds| = VDD; AS/AD/PS/PD = 0 and gmin = 1e-18 S, so the currents are the channel's. "
            f"Edge strip w_e = {W_E} um per side (stated, not fitted: with a straight line only "
            "I_edge = 2 w_e (J_e - J_c) is determined). Least squares on relative error, J_c, J_e >= 0.", "",
            f"## Used by predict(): W <= {FIT_WMAX} um (the kit's bins from 0.42 to 3 um, where unro's "
            "devices are), every simulated W there", "", *hdr]
    rows += [row(f, n, ln) for f in fits for n, ln in f.lines.items()]
    rows += ["", f"## Over the whole sweep ({N_W} points log-spaced, {W_MIN}-{W_MAX} um)", "", *hdr]
    rows += [row(f, n, ln) for f in fits for n, ln in f.full.items()]
    rows += ["", "## Per model bin (diagnostic only: few points per bin, k scatters; not used)", "", *hdr]
    rows += [row(f, n, ln) for f in fits for n, lns in f.bins.items() for ln in lns]
    rows += ["", f"## Length sensitivity S_L = d ln I / dL (1/um), W = {W_LSWEEP} um, L = {L_SWEEP} um", "",
             "| corner | nfet Ion | nfet Ioff | pfet Ion | pfet Ioff |", "|---|---|---|---|---|"]
    rows += [f"| {f.corner} | " + " | ".join(f"{f.lines[f'{k}_{q}'].s_l:.2f}" for k in KINDS for q in QTYS) + " |"
             for f in fits]
    rows += ["", f"## Example predictions (flare h = 0.1 um at both ends, d = 0.075 um, length = 0.3 um; "
             f"lambda = {LAMBDA} um)", "", "| corner | device | W (um) | dIon % | dIoff % |", "|---|---|---|---|---|"]
    for f in fits:
        for kind in KINDS:
            for w in (0.42, 0.6, 1.6, 4.0):
                p = predict(Device(kind, w, L0, [Flare("top", 0.1, 0.075, 0.3), Flare("bottom", 0.1, 0.075, 0.3)]), f)
                rows.append(f"| {f.corner} | {kind} | {w} | {p.dion_pct:+.2f} | {p.dioff_pct:+.2f} |")
    rows += ["", "Sweep run time per corner (one ngspice process): " +
             ", ".join(f"{f.corner} {f.seconds:.1f} s" for f in fits) + "."]
    text = "\n".join(rows) + "\n"
    if path:
        Path(path).write_text(text)
    return text


if __name__ == "__main__":
    from unro import ROOT
    fits = [fit(c) for c in CORNERS]
    print(report(fits, ROOT / "reports" / "estimator_fit.md"))
