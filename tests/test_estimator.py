"""The edge-weighted slicing estimator (unro/char/estimator.py): its fit on a fresh tt sweep (one
ngspice process, about 6 s) and the behaviour of its predictions.

The estimator's predictions are comparisons, never pass marks: these tests check that the
estimator behaves as stated, not that any flare is good enough.
"""
from __future__ import annotations

import math

import pytest

from unro.char import estimator as est
from unro.char.estimator import Device, Flare

ION_RMS_MAX = 2.0     # % rms residual of the Ion line over W <= 3 um at tt
ION_MAX_MAX = 3.0     # % worst point


@pytest.fixture(scope="session")
def tt_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("estimator")


@pytest.fixture(scope="session")
def tt(tt_dir):
    """A fresh tt sweep and fit (not the build cache), once per session."""
    return est.fit("tt", cache=tt_dir)


def test_sweep_covers_the_range(tt):
    assert min(tt.w) == pytest.approx(0.42) and max(tt.w) >= 7.0
    assert len(est.log_widths()) >= 15
    for lo, hi in est.bins():   # every model bin has points to show its step
        assert sum(lo <= w <= hi for w in tt.w) >= 4


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ion_monotonic_in_w(tt, kind):
    ion = tt.data[f"{kind}_on_w"]
    assert all(b > a for a, b in zip(ion, ion[1:])), ion
    assert tt.lines[f"{kind}_on"].j_c > 0


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ion_fit_residual_small(tt, kind):
    ln = tt.lines[f"{kind}_on"]
    assert ln.rms_pct < ION_RMS_MAX and ln.max_pct < ION_MAX_MAX, ln
    assert ln.n >= 15


@pytest.mark.parametrize("name", ["n_on", "n_off", "p_on", "p_off"])
def test_fit_densities_physical(tt, name):
    """J_c, J_e >= 0 and the line reproduces I_edge = 2 w_e (J_e - J_c)."""
    ln = tt.lines[name]
    assert ln.j_c >= 0 and ln.j_e >= -1e-9 * ln.j_c
    assert ln.i_edge == pytest.approx(2 * ln.w_e * (ln.j_e - ln.j_c), rel=1e-9, abs=1e-30)
    assert math.isfinite(ln.rms_pct) and ln.s_l < 0      # longer gate, less current


def test_ioff_is_channel_not_gmin(tt):
    """gmin would add about VDD * 1 pA to every Ioff; the deck turns it down."""
    assert tt.data["n_off_w"][0] < 0.5e-12


def test_cache_round_trip(tt, tt_dir):
    assert (tt_dir / "fit_tt.json").exists()
    again = est.fit("tt", cache=tt_dir)             # read back, no ngspice run
    assert again.lines == tt.lines and again.data == tt.data and again.bins == tt.bins


@pytest.mark.parametrize("kind", ["n", "p"])
def test_no_flare_no_shift(tt, kind):
    p = est.predict(Device(kind, 0.6), tt)
    assert p.dion_pct == 0 and p.dioff_pct == 0
    assert p.ion == pytest.approx(tt.lines[f"{kind}_on"].current(0.6), rel=1e-6)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_larger_flare_larger_ion_shift(tt, kind):
    def dion(*flares):
        return est.predict(Device(kind, 0.6, 0.15, list(flares)), tt).dion_pct
    small, big = dion(Flare("top", 0.05, 0.075, 0.3)), dion(Flare("top", 0.15, 0.075, 0.3))
    assert 0 < small < big
    assert dion(Flare("top", 0.15, 0.3, 0.3)) < big                  # farther from the gate: less
    assert dion(Flare("top", 0.15, 0.075, 0.3), Flare("bottom", 0.15, 0.075, 0.3)) > big
    assert dion(Flare("top", 0.15, 0.075, 0.05)) < big                # shorter flare: less


def test_narrow_device_shifts_more(tt):
    fl = [Flare("top", 0.1, 0.075, 0.3)]
    assert est.predict(Device("n", 0.42, 0.15, fl), tt).dion_pct > est.predict(Device("n", 2.0, 0.15, fl), tt).dion_pct


def test_cell_sums_per_type(tt):
    fl = [Flare("bottom", 0.1, 0.075, 0.3)]
    devs = [Device("n", 0.6, 0.15, fl), Device("n", 0.6), Device("p", 1.6, 0.15, [Flare("top", 0.1, 0.075, 0.3)])]
    cell = est.predict_cell(devs, tt)
    one = est.predict(devs[0], tt)
    assert set(cell) == {"n", "p"}
    assert cell["n"].dion_pct == pytest.approx(one.dion_pct / 2, rel=1e-9)
    assert cell["p"].dion_pct == pytest.approx(est.predict(devs[2], tt).dion_pct)


def test_bad_input(tt):
    with pytest.raises(ValueError):
        est.predict(Device("x", 1.0), tt)
    with pytest.raises(ValueError):
        est.predict(Device("n", 1.0, 0.15, [Flare("left", 0.1, 0.1, 0.1)]), tt)


def test_flare_kernel():
    assert est.f_flare(0.0, 10.0) == pytest.approx(1.0, abs=1e-12)
    assert est.f_flare(0.1, 1.0) < est.f_flare(0.05, 1.0)
    assert est.w_trapezoid(0.1, 0.0) == 0.1
    assert 0.1 < est.w_trapezoid(0.1, 0.05) < 0.125     # between w_e and w_e + dw/2
