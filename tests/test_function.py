"""Extracted netlists against the Verilog models (unro.views.funccheck), at tt and at ss: every logic
and sequential cell, plain and flared, gives the model's output on every vector; the tri-state
cells float (a weak pull moves them both ways) where they must and drive elsewhere; the sequential
sequences cover what they claim; an extracted netlist with two input ports swapped fails, cell
and vector named."""
from __future__ import annotations

from itertools import product

import pytest

from unro.char.nldm import extract
from unro.char.tristate import pair
from unro.proof.mutate import swap_nets
from unro.source.library import cells
from unro.tools import ngspice
from unro.views import funccheck
from unro.views.verilog import evaluate

from conftest import GDS

CHECKED = funccheck.checked_cells()
TRI = [n for n in CHECKED if cells()[n].three_state and cells()[n].enable]
SEQ = [n for n in CHECKED if cells()[n].kind == "seq"]
MIN_SEQ = 12           # compared vectors per sequential cell, at least
DAMAGED, SWAP = "unro12t_mux2_x1", ("A0", "S")


@pytest.fixture(scope="session")
def func(built, scratch):
    assert all(built[n] is None for n in CHECKED), {n: built[n] for n in CHECKED if built[n]}
    return funccheck.run(GDS, scratch / "func")


def test_every_logic_and_sequential_cell_is_checked():
    plain = ["inv_x1", "inv_x2", "inv_x4", "inv_x8", "buf_x2", "buf_x4", "vdly_fast", "vdly_slow", "nand2_x1",
             "dly_x1", "dly_x2", "csdly_x1", "dco_x1", "mux2_x1", "tdcff_x1", "rlat_x1"]
    assert sorted(CHECKED) == sorted(f"unro12t_{n}{fl}" for n in plain for fl in ("", "_fl"))
    assert sorted(TRI) == sorted(f"unro12t_dly_x{k}{fl}" for k in (1, 2) for fl in ("", "_fl"))
    assert sorted(SEQ) == sorted(f"unro12t_{n}{fl}" for n in ("tdcff_x1", "rlat_x1") for fl in ("", "_fl"))


def test_every_cell_matches_its_model_at_tt_and_ss(func):
    assert set(func) == {"tt_025C_1v80", "ss_100C_1v60"}
    for corner, r in func.items():
        bad = r.mismatches()
        assert sorted(bad) == sorted(CHECKED), corner
        assert not any(bad.values()), "\n".join(f"{corner}: {s}" for ss in bad.values() for s in ss)


def test_enough_samples_compared(func):
    """Every input state of a combinational cell, per output; a sequential cell's sequence."""
    for corner, r in func.items():
        for n in CHECKED:
            c = cells()[n]
            want = MIN_SEQ if c.kind == "seq" else 2 ** len(c.inputs) * len(c.outputs)
            assert r.compared(n) >= want, (corner, n, r.compared(n))
        assert r.compared() >= sum(2 ** len(cells()[n].inputs) for n in CHECKED if n not in SEQ) + MIN_SEQ * len(SEQ)


def test_driven_outputs_hold_against_the_pull(func):
    """The weakest driven level stays within the margin of its rail (the state would be x
    otherwise); it is the current-starved stage at its slowest code."""
    for corner, r in func.items():
        gap, worst = r.weakest()
        assert 0 < gap < funccheck.MARGIN, (corner, gap, str(worst))
        assert worst.cell.startswith("unro12t_csdly_x1"), (corner, str(worst))
        assert dict(worst.vector)["S0"] == dict(worst.vector)["S1"] == dict(worst.vector)["S2"] == 0


def test_tristate_floats_when_disabled_and_drives_when_enabled(func):
    """EN=0, ENB=1: the output is z, a held node the weak pull takes to either rail; EN=1, ENB=0:
    driven, !A; the pair not complementary: driven one way only, as the switch-level model."""
    for corner, r in func.items():
        for n in TRI:
            en, enb = pair(cells()[n])
            got = {k: [] for k in range(4)}                       # EN * 2 + ENB -> samples
            for s in (s for s in r.samples if s.cell == n):
                got[dict(s.vector)[en] * 2 + dict(s.vector)[enb]].append(s)
            assert len(got[1]) >= 2 and all(s.got == "z" for s in got[1]), (corner, n, [str(s) for s in got[1]])
            for s in got[1]:
                assert s.levels[0] <= funccheck.MARGIN and s.levels[1] >= 1 - funccheck.MARGIN, (corner, str(s))
            assert {s.got for s in got[2]} == {"0", "1"}, (corner, n)
            assert {s.got for s in got[0] + got[3]} == {"0", "1", "z"}, (corner, n)


def _rows(r, n):
    return [(dict(s.vector), s.expected) for s in sorted((s for s in r.samples if s.cell == n), key=lambda s: s.row)]


def test_sequences_cover_the_behaviours(func):
    """One input changes per vector (never data and clock together), and the compared vectors hold
    capture of 0 and 1 and hold while the clock is high and low (flip-flop); clear, transparency,
    hold while G is low, R released while G is low with D high, and R over G (latch)."""
    r = func["tt_025C_1v80"]
    for n in SEQ:
        c = cells()[n]
        v = funccheck.vectors(c)
        assert all(sum(a != b for a, b in zip(p, q)) == 1 for p, q in zip(v.rows, v.rows[1:])), n
        rows = _rows(r, n)
        pairs = list(zip(rows, rows[1:]))
        d = c.next_state
        if c.clock:
            k = c.clock
            assert any(p[k] == 0 and q[k] == 1 and q[d] == 1 and e == "1" for (p, _), (q, e) in pairs), n
            assert any(p[k] == 0 and q[k] == 1 and q[d] == 0 and e == "0" for (p, _), (q, e) in pairs), n
            for level in (0, 1):
                assert any(p[k] == q[k] == level and p[d] != q[d] and e != str(q[d])
                           for (p, _), (q, e) in pairs), (n, level)
        else:
            g, rc = c.enable, c.clear
            assert any(q[rc] == 1 and q[g] == 0 for q, _ in rows), n
            assert any(p[g] == q[g] == 1 and q[rc] == 0 and p[d] != q[d] and e == str(q[d])
                       for (p, _), (q, e) in pairs), n
            assert any(p[g] == q[g] == 0 and p[d] != q[d] and e != str(q[d]) for (p, _), (q, e) in pairs), n
            assert any(p[rc] == 1 and q[rc] == 0 and q[g] == 0 and q[d] == 1 and e == "0"
                       for (p, _), (q, e) in pairs), n
            assert any(q[g] == q[rc] == q[d] == 1 and e == "0" for q, e in rows), n
            assert any(p[rc] == 1 and q[g] == q[rc] == q[d] == 1 and p[g] == 0 for (p, _), (q, _) in pairs), n


def test_swapped_ports_fail_with_cell_and_vector_named(built, scratch):
    """The extracted mux2_x1 with its ports A0 and S swapped: the check fails exactly on the
    vectors where S ? A1 : A0 differs from A0 ? A1 : S, and names the cell and the vector.

    The swap is made on the nets, not by reordering the .subckt line: the bench connects by the
    names on that line, so a reordered line alone still binds each name to its own net. The
    .subckt line keeps its names and every other line has A0 and S exchanged, so the pin called
    A0 now drives the select (what a reordered line does to a netlist connected by position)."""
    work = scratch / "func" / "damaged"
    spice = extract([DAMAGED], GDS, work / "ext")[DAMAGED]
    a, b = SWAP
    assert {a, b} <= set(ngspice.subckt_ports(spice, DAMAGED))
    bad_spice = swap_nets(spice, DAMAGED, a, b, work / f"{DAMAGED}_swapped.spice")
    assert bad_spice.read_text() != spice.read_text()
    res = funccheck.run(workdir=work, names=[DAMAGED], corners=("tt_025C_1v80",), netlists={DAMAGED: bad_spice})
    bad = res["tt_025C_1v80"].mismatches()[DAMAGED]
    c = cells()[DAMAGED]
    want = set()
    for combo in product((0, 1), repeat=len(c.inputs)):
        vals = dict(zip(c.inputs, combo))
        if evaluate(c.function, vals) != evaluate(c.function, vals | {a: vals[b], b: vals[a]}):
            want.add(tuple(sorted(vals.items())))
    assert want and {tuple(sorted(s.vector)) for s in bad} == want, [str(s) for s in bad]
    for s in bad:
        assert DAMAGED in str(s) and " ".join(f"{p}={x}" for p, x in s.vector) in str(s)
