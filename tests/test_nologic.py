"""Cells with no logic get a stated DC test on their Magic-extracted netlist (parasitic C), tt, 25 C.

Decaps (`unro12t_decap_x4`, `unro12t_decap_x8` and their flared twins), VPWR at 1.8 V, VGND at 0:

* capacitance VPWR-VGND from a 1 MHz AC analysis (C = -Im(I)/(2 pi f)); bound: between 1.0 and
  1.6 times the gate-oxide estimate Cox * W * L * fingers, with Cox = eps_SiO2 / toxe read from
  the kit's tt model files and W, L, fingers read from the CDL. The model adds the gate overlap
  and fringe capacitance to the S/D (also a plate of the capacitor) on top of that estimate: measured
  14.6 fF (x4) and 28.5 fF (x8) against 10.9 and 21.8 fF, ratios 1.34 and 1.31. A decap whose gates were
  not tied to the rails fails the lower bound: the x4 with its gate nets cut measures 2.2 fF.
  The flared twins measure the same C within 1 % (the models take W from the gate edge).
* leakage VPWR->VGND, DC operating point: |I| <= 1 pA. Measured |I| < 1e-15 A (< 2 fW), numerical zero: the
  kit's nfet_01v8/pfet_01v8 models have no gate tunnelling (igcmod = igbmod = 0) and every S/D
  sits on the rail that is also its body, so no junction is biased.

Fill (`unro12t_fill_x1`): no devices in the extracted netlist and under 1 fF VPWR-VGND (0.23 fF).

Antenna diode (`unro12t_diode` and its flared twin), DIODE forced by a DC source: within the rails
(0, VDD/2, VDD) it draws at most 1 nA (measured 0.33 nA at 0 V, the off pfet's leakage); 0.6 V beyond
either rail it clamps with at least 1 uA (measured 3.7 uA below VGND, 6.0 uA above VPWR: the off
transistor's drain becomes its source and it turns on). A diode whose DIODE net were cut from its
drains would draw nothing at either point.

Ties: `unro12t_tiehi` with 100 kOhm from HI to VGND keeps HI >= 1.7 V, `unro12t_tielo` with
100 kOhm from LO to VPWR keeps LO <= 0.1 V (measured 1.76 V and 0.027 V; the outputs meet these
bounds up to about 40 uA (HI) and 60 uA (LO) of DC load). A tie drives gate inputs only, so 18 uA
is a generous DC load.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from unro.source import cdl
from unro.source.library import cells
from unro.tools import magic, ngspice

from conftest import GDS

VDD = 1.8
FREQ = 1e6
EPS_OX = 3.9 * 8.854e-12          # F/m
C_BAND = (1.0, 1.6)               # measured C / (Cox W L fingers)
LEAK_MAX = 1e-12                  # A
FILL_C_MAX = 1e-15                # F
TIE_LOAD = 100e3                  # ohm, to the opposite rail
HI_MIN, LO_MAX = 1.7, 0.1         # V
DECAPS = [n for n, c in cells().items() if c.kind == "decap"]
FILLS = [n for n, c in cells().items() if c.kind == "fill"]
DIODES = [n for n, c in cells().items() if c.kind == "diode"]
DIODE_LEAK_MAX, CLAMP_MIN, OVERDRIVE = 1e-9, 1e-6, 0.6      # A, A, V
MODELS = ngspice.PDK_ROOT / ngspice.PDK / "libs.ref" / "sky130_fd_pr" / "spice"


def toxe(model: str) -> float:
    """The gate-oxide thickness of the kit's tt model (every bin must agree), in m."""
    text = (MODELS / f"{model}__tt.pm3.spice").read_text()
    vals = {float(v) for v in re.findall(r"^\+\s*toxe\s*=\s*\{?\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", text, re.M)}
    assert len(vals) == 1, f"{model}: toxe differs between bins: {vals}"
    return vals.pop()


def oxide_estimate(name: str) -> float:
    """Cox * W * L summed over the CDL's devices, in F."""
    c = cells()[name]
    sub = cdl.read(c.cdl, list(c.pins))
    return sum(EPS_OX / toxe(d.model) * d.w * d.l * 1e-12 for d in sub.devices)


def _inst(i: int, spice: Path, cell: str, vdd: str, out: str = "nc") -> str:
    net = {"VPWR": vdd, "VPB": vdd, "VGND": "0", "VNB": "0"}
    return f"x{i} {' '.join(net.get(p, f'{out}') for p in ngspice.subckt_ports(spice, cell))} {cell}"


@pytest.fixture(scope="module")
def netlists(built, scratch) -> dict[str, Path]:
    names = DECAPS + FILLS + DIODES + ["unro12t_tiehi", "unro12t_tielo"]
    bad = {n: built[n] for n in names if built[n]}
    assert not bad, bad
    return {n: magic.extract_pex(GDS / f"{n}.gds", n, scratch / "nologic" / n) for n in names}


@pytest.fixture(scope="module")
def bench(netlists, scratch) -> dict[str, float]:
    """One ngspice run, tt 25 C: each decap/fill on its own 1.8 V source (op current, 1 MHz AC C),
    each tie cell with its DC load. Keys: c_<cell>, i_<cell> (A, VPWR->VGND), hi, lo (V)."""
    caps = DECAPS + FILLS
    lines = ["* no-logic cells: DC and AC bench", ngspice.lib_line("tt"), ".temp 25"]
    lines += [f".include {p}" for p in netlists.values()]
    for k, n in enumerate(caps):
        lines += [f"vd{k} d{k} 0 {VDD} ac 1", _inst(k, netlists[n], n, f"d{k}")]
    lines += [f"vt dt 0 {VDD}",
              _inst(90, netlists["unro12t_tiehi"], "unro12t_tiehi", "dt", "hi"), f"rhi hi 0 {TIE_LOAD}",
              _inst(91, netlists["unro12t_tielo"], "unro12t_tielo", "dt", "lo"), f"rlo lo dt {TIE_LOAD}"]
    ctl = [".control", "op", "let hi = v(hi)", "let lo = v(lo)", "print hi lo"]
    ctl += [f"let i_{k} = -i(vd{k})" for k in range(len(caps))] + \
           ["print " + " ".join(f"i_{k}" for k in range(len(caps)))]
    ctl += [f"ac lin 1 {FREQ:g} {FREQ:g}"] + \
           [f"let c_{k} = -imag(i(vd{k})) / (2 * pi * {FREQ:g})" for k in range(len(caps))] + \
           ["print " + " ".join(f"c_{k}" for k in range(len(caps))), ".endc", ".end"]
    text = ngspice.run("\n".join(lines + ctl) + "\n", "nologic", scratch / "nologic")
    m = ngspice.measures(text)
    out = {"hi": m["hi"], "lo": m["lo"]}
    for k, n in enumerate(caps):
        out[f"c_{n}"], out[f"i_{n}"] = m[f"c_{k}"], m[f"i_{k}"]
    return out


def test_kinds_registered():
    assert DECAPS and FILLS
    assert all(cells()[n].has_devices for n in DECAPS) and not any(cells()[n].has_devices for n in FILLS)


@pytest.mark.parametrize("name", DECAPS)
def test_decap_capacitance(bench, name):
    est = oxide_estimate(name)
    c = bench[f"c_{name}"]
    assert C_BAND[0] * est <= c <= C_BAND[1] * est, \
        f"{name}: C = {c * 1e15:.2f} fF, oxide estimate {est * 1e15:.2f} fF, ratio {c / est:.2f} outside {C_BAND}"


@pytest.mark.parametrize("name", [n for n in DECAPS if cells()[n].flared])
def test_flared_decap_same_capacitance(bench, name):
    plain = cells()[name].base
    assert bench[f"c_{name}"] == pytest.approx(bench[f"c_{plain}"], rel=0.01)


@pytest.mark.parametrize("name", DECAPS)
def test_decap_leakage(bench, name):
    assert abs(bench[f"i_{name}"]) <= LEAK_MAX, f"{name}: {bench[f'i_{name}']:.3g} A at {VDD} V"


@pytest.mark.parametrize("name", FILLS)
def test_fill_has_no_devices_and_no_capacitor(bench, netlists, name):
    text = netlists[name].read_text()
    assert not re.search(r"^[XxMm]\S*\s", text, re.M), f"{name}: the extracted fill has devices"
    assert abs(bench[f"c_{name}"]) < FILL_C_MAX
    assert abs(bench[f"i_{name}"]) <= LEAK_MAX


def test_decap_x8_twice_x4(bench):
    """Fingers add: the x8 measures twice the x4 within 5 % (the rails and wells add a little)."""
    assert bench["c_unro12t_decap_x8"] == pytest.approx(2 * bench["c_unro12t_decap_x4"], rel=0.05)


def test_tiehi_level_under_load(bench):
    assert bench["hi"] >= HI_MIN, f"HI = {bench['hi']:.3f} V with {TIE_LOAD / 1e3:g} kOhm to VGND"


def test_tielo_level_under_load(bench):
    assert bench["lo"] <= LO_MAX, f"LO = {bench['lo']:.3f} V with {TIE_LOAD / 1e3:g} kOhm to VPWR"


def test_bench_sees_disconnected_gates(netlists, scratch):
    """The capacitance bound is a real test: the x4 decap with its gate nets cut from the rails
    (the extracted netlist's devices moved onto floating gate nets) measures below the bound."""
    name = "unro12t_decap_x4"
    text = netlists[name].read_text()
    cut = []
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0][0] in "Xx" and "sky130_fd_pr__" in line:
            toks[2] = f"float_{toks[0]}"        # d g s b: the gate
        cut.append(" ".join(toks))
    spice = scratch / "nologic" / f"{name}_cut.spice"
    spice.write_text("\n".join(cut) + "\n")
    deck = [ngspice.lib_line("tt"), ".temp 25", f".include {spice}", f"vd d 0 {VDD} ac 1",
            _inst(0, spice, name, "d"), ".control", f"ac lin 1 {FREQ:g} {FREQ:g}",
            f"let c_cut = -imag(i(vd)) / (2 * pi * {FREQ:g})", "print c_cut", ".endc", ".end"]
    c = ngspice.measures(ngspice.run("\n".join(deck) + "\n", "nologic_cut", scratch / "nologic"))["c_cut"]
    assert c < C_BAND[0] * oxide_estimate(name), f"cut gates still measure {c * 1e15:.2f} fF"


@pytest.fixture(scope="module")
def diode_bench(netlists, scratch) -> dict[str, dict[float, float]]:
    """Current into DIODE (A) at each forced voltage, per diode cell: one ngspice run, tt, 25 C."""
    volts = [-OVERDRIVE, 0.0, VDD / 2, VDD, VDD + OVERDRIVE]
    lines = [ngspice.lib_line("tt"), ".temp 25", f"vp p 0 {VDD}"]
    lines += [f".include {netlists[n]}" for n in DIODES]
    for k, n in enumerate(DIODES):
        net = {"VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0", "DIODE": f"d{k}"}
        lines += [f"vd{k} d{k} 0 0", f"x{k} {' '.join(net[p] for p in ngspice.subckt_ports(netlists[n], n))} {n}"]
    ctl = [".control"]
    for j, v in enumerate(volts):
        ctl += [f"alter vd{k} dc={v}" for k in range(len(DIODES))] + ["op"]
        ctl += [f"let i_{k}_{j} = -i(vd{k})" for k in range(len(DIODES))]
        ctl += ["print " + " ".join(f"i_{k}_{j}" for k in range(len(DIODES)))]
    text = ngspice.run("\n".join(lines + ctl + [".endc", ".end"]) + "\n", "diode", scratch / "nologic")
    m = ngspice.measures(text)
    return {n: {v: m[f"i_{k}_{j}"] for j, v in enumerate(volts)} for k, n in enumerate(DIODES)}


def test_diode_registered():
    assert DIODES == ["unro12t_diode", "unro12t_diode_fl"]


@pytest.mark.parametrize("name", DIODES)
def test_diode_leakage_within_rails(diode_bench, name):
    for v in (0.0, VDD / 2, VDD):
        assert abs(diode_bench[name][v]) <= DIODE_LEAK_MAX, f"{name}: {diode_bench[name][v]:.3g} A at {v} V"


@pytest.mark.parametrize("name", DIODES)
def test_diode_clamps_beyond_rails(diode_bench, name):
    below, above = diode_bench[name][-OVERDRIVE], diode_bench[name][VDD + OVERDRIVE]
    assert below <= -CLAMP_MIN, f"{name}: {below:.3g} A into DIODE at {-OVERDRIVE} V"
    assert above >= CLAMP_MIN, f"{name}: {above:.3g} A into DIODE at {VDD + OVERDRIVE} V"
