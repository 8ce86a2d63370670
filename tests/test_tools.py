"""Checks of the tool wrappers (unro.tools.magic / netgen / klayout_drc) on the kit's own cells.

Cells are taken from the kit's combined GDS into build/tests/tools/ (never into the repo).
These run Magic, netgen and KLayout (about 10 s in all); the tests share session fixtures,
so with pytest-xdist run them with ``--dist loadgroup`` to keep them in one worker.
Per-tool wall times are written to build/tests/tools/timings.json.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import time
from pathlib import Path

import pytest

from unro import BUILD, ROOT
from unro.tools import klayout_drc, magic, netgen
from unro.tools.magic import ToolError

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_GDS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
INV = "sky130_fd_sc_hd__inv_2"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
SCHEMATIC = ROOT / "tests/cases/kit_inv2.spice"

pytestmark = pytest.mark.xdist_group("tools")


@pytest.fixture(scope="session")
def timings():
    t: dict[str, float] = {}
    yield t
    out = BUILD / "tests/tools/timings.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(t, indent=1, sort_keys=True) + "\n")


def timed(timings, key, fn, *a, **kw):
    t0 = time.monotonic()
    try:
        return fn(*a, **kw)
    finally:
        timings[key] = round(time.monotonic() - t0, 3)


@pytest.fixture(scope="session")
def wd() -> Path:
    d = BUILD / "tests/tools"
    d.mkdir(parents=True, exist_ok=True)
    return d


@pytest.fixture(scope="session")
def kit(wd):
    """GDS files under build/: inv_2 alone, tap|inv_2|tap, a VNB-pin-less inv_2, a bad cell."""
    import gdstk
    lib = gdstk.read_gds(str(KIT_GDS))
    cells = {c.name: c for c in lib.cells}
    inv, tap = cells[INV], cells[TAP]
    files = {}

    def write(name, *cs):
        out = gdstk.Library(unit=lib.unit, precision=lib.precision)
        for c in cs:
            out.add(c)
        files[name] = wd / f"{name}.gds"
        out.write_gds(str(files[name]))

    write("inv2", inv)
    top = gdstk.Cell("tap_inv2_tap")
    top.add(gdstk.Reference(tap, (0, 0)), gdstk.Reference(inv, (0.46, 0)),
            gdstk.Reference(tap, (0.46 + 1.38, 0)))
    write("tap_inv2_tap", top, inv, tap)
    # inv_2 without the 122/16 pwell pin shape under its 64/59 VNB label
    nopin = inv.copy(INV)
    nopin.filter([(122, 16)], remove=True)
    write("inv2_novnbpin", nopin)
    bad = gdstk.Cell("bad")
    bad.add(gdstk.rectangle((0, 0), (0.1, 1), layer=66, datatype=20),
            gdstk.rectangle((0.15, 0), (0.25, 1), layer=66, datatype=20))
    write("bad", bad)
    return files


def subckt_ports(spice: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice.read_text(), re.M)
    assert m, f"no .subckt {cell} in {spice}"
    return m.group(1).split()


def rule_ids(result: dict[str, int]) -> dict[str, int]:
    """'... (nwell.4)' -> 'nwell.4'."""
    out = {}
    for msg, n in result.items():
        m = re.search(r"\(([^()]+)\)\s*$", msg)
        out[m.group(1) if m else msg] = n
    return out


# --- Magic DRC -----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def drc_inv2(kit, wd, timings):
    return timed(timings, "magic.drc inv2", magic.drc, kit["inv2"], INV, wd / "drc_inv2")


def test_magic_drc_lone_inv2_needs_tap(drc_inv2):
    ids = rule_ids(drc_inv2)
    assert set(ids) == {"nwell.4", "LU.2", "LU.3"}, drc_inv2
    assert all(n > 0 for n in ids.values())


def test_magic_drc_inv2_between_taps_clean(kit, wd, timings):
    res = timed(timings, "magic.drc tap_inv2_tap", magic.drc, kit["tap_inv2_tap"],
                "tap_inv2_tap", wd / "drc_tap_inv2_tap")
    assert res == {}


def test_magic_missing_cell_raises(kit, wd):
    with pytest.raises(ToolError) as e:
        magic.drc(kit["inv2"], "no_such_cell", wd / "drc_missing")
    assert e.value.log is not None and e.value.log.is_file()


# --- Magic GDS -> mag ----------------------------------------------------------------------

def test_gds_to_mag_hierarchy(kit, wd, timings):
    mag_dir = wd / "mag"
    shutil.rmtree(mag_dir, ignore_errors=True)
    mag = timed(timings, "magic.gds_to_mag tap_inv2_tap", magic.gds_to_mag,
                kit["tap_inv2_tap"], "tap_inv2_tap", mag_dir, wd / "gds_to_mag")
    assert mag == mag_dir.resolve() / "tap_inv2_tap.mag"
    assert (mag_dir / f"{INV}.mag").is_file() and (mag_dir / f"{TAP}.mag").is_file()
    uses = [ln for ln in mag.read_text().splitlines() if ln.startswith("use ")]
    assert len(uses) == 3 and not any("/" in u for u in uses)
    inv_mag = (mag_dir / f"{INV}.mag").read_text()
    assert re.search(r"^flabel pwell .* VNB\nport ", inv_mag, re.M)
    assert re.search(r"^flabel nwell .* VPB\nport ", inv_mag, re.M)


# --- extraction + LVS ----------------------------------------------------------------------

@pytest.fixture(scope="session")
def lvs_spice(kit, wd, timings):
    return timed(timings, "magic.extract_lvs inv2", magic.extract_lvs, kit["inv2"], INV,
                 wd / "lvs_inv2")


def test_extract_lvs_ports_from_labels(lvs_spice):
    assert sorted(subckt_ports(lvs_spice, INV)) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    text = lvs_spice.read_text()
    assert "VSUBS" not in text
    # W/L in microns, full device names
    assert re.search(r"sky130_fd_pr__nfet_01v8 .*\bw=0\.65 l=0\.15\b", text)
    assert re.search(r"sky130_fd_pr__pfet_01v8_hvt .*\bw=1 l=0\.15\b", text)


def test_netgen_lvs_kit_inv2_matches(lvs_spice, wd, timings):
    res = timed(timings, "netgen.lvs inv2", netgen.lvs, lvs_spice, INV, SCHEMATIC, INV,
                wd / "lvs_inv2")
    assert res.match, res
    assert res.final_line == "Circuits match uniquely."
    assert res.report.is_file()


def test_netgen_lvs_width_mismatch_fails(lvs_spice, wd):
    bad = wd / "lvs_inv2_badw" / "kit_inv2_badw.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(SCHEMATIC.read_text().replace("w=0.65", "w=0.5"))
    res = netgen.lvs(lvs_spice, INV, bad, INV, bad.parent)
    assert not res.match
    assert "Property errors" in res.final_line


def test_vnb_needs_pwell_pin_shape(kit, wd):
    """The 64/59 VNB label alone names the bulk net but makes no port: 122/16 is needed."""
    sp = magic.extract_lvs(kit["inv2_novnbpin"], INV, wd / "lvs_inv2_novnbpin")
    ports = subckt_ports(sp, INV)
    assert "VNB" not in ports and "VPB" in ports
    assert re.search(r"sky130_fd_pr__nfet_01v8", sp.read_text())


def test_extract_pex_caps_and_units(kit, wd, timings):
    sp = timed(timings, "magic.extract_pex inv2", magic.extract_pex, kit["inv2"], INV,
               wd / "pex_inv2")
    text = sp.read_text()
    assert sorted(subckt_ports(sp, INV)) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    caps = re.findall(r"^C\d+ \S+ \S+ ([0-9.e+-]+)f$", text, re.M)
    assert len(caps) >= 5
    assert re.search(r"\bw=0\.65 l=0\.15\b", text)
    assert ".option" not in text.lower()   # the kit's models bring .option scale=1.0u


# --- KLayout deck --------------------------------------------------------------------------

def test_klayout_kit_inv2_clean(kit, wd, timings):
    res = timed(timings, "klayout_drc.run inv2", klayout_drc.run, kit["inv2"], INV,
                wd / "klayout_inv2")
    assert res == {}


def test_klayout_counts_items_per_category(kit, wd, timings):
    res = timed(timings, "klayout_drc.run bad", klayout_drc.run, kit["bad"], "bad",
                wd / "klayout_bad")
    assert res == {"poly.1a": 2, "poly.2": 1}


def test_klayout_many_in_one_process_as_each_alone(kit, wd):
    """The deck on several layouts in one KLayout process (as a cell's sign-off runs its two
    contexts) gives each the counts and the very markers of a run of its own, in both orders."""
    alone = {}
    for top, gds in ((INV, kit["inv2"]), ("bad", kit["bad"])):
        klayout_drc.run(gds, top, wd / f"alone_{top}")
        alone[top] = wd / f"alone_{top}" / f"klayout_{top}.lyrdb"
    for order in ((INV, "bad"), ("bad", INV)):
        got = klayout_drc.run_many([(kit["inv2" if t == INV else "bad"], t) for t in order], wd / f"many_{order[0]}")
        assert got == [{} if t == INV else {"poly.1a": 2, "poly.2": 1} for t in order]
        for t in order:
            assert _markers(wd / f"many_{order[0]}" / f"klayout_{t}.lyrdb") == _markers(alone[t])


def _markers(lyrdb: Path) -> list:
    import xml.etree.ElementTree as ET
    root = ET.parse(lyrdb).getroot()
    return sorted((i.findtext("category"), i.findtext("cell"), ET.tostring(i.find("values"))) for i in root.iter("item"))


def test_klayout_many_fails_on_bad_input(kit, wd, tmp_path):
    """A missing layout, a file that is no layout and a top cell the layout lacks each fail the
    whole call with the job named; never a clean count."""
    with pytest.raises(magic.ToolError, match="no such GDS"):
        klayout_drc.run_many([(kit["inv2"], INV), (tmp_path / "gone.gds", "gone")], tmp_path / "a")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a layout")
    with pytest.raises(magic.ToolError, match="failed on"):
        klayout_drc.run_many([(kit["inv2"], INV), (junk, "junk")], tmp_path / "b")
    with pytest.raises(magic.ToolError, match="failed on"):
        klayout_drc.run_many([(kit["bad"], "nokit_cell")], tmp_path / "c")


def test_pex_netlist_is_reproducible(kit, wd):
    """Magic writes parasitic caps in hash order; extract_pex sorts them, so two runs agree."""
    a = magic.extract_pex(kit["inv2"], INV, wd / "pex_a").read_text()
    b = magic.extract_pex(kit["inv2"], INV, wd / "pex_b").read_text()
    assert a == b


# --- the one-section model library (unro.tools.ngspice.section_lib) ---------------------------

def _op_deck(lib: str) -> str:
    """An nfet and a pfet of the library's own sizes at two bias points: currents to 6 digits."""
    return "\n".join([
        "* one-section library check", lib,
        "xn dn g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "xp dp g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        "vdd vdd 0 1.8", "vg g 0 0.9", "vdn dn 0 1.8", "vdp dp 0 0",
        ".control", "op", "print i(vdn) i(vdp)", "alter vg 0.3", "op", "print i(vdn) i(vdp)", ".endc", ".end", ""])


def _currents(text: str) -> list[str]:
    found = re.findall(r"^i\(vd[np]\)\s*=\s*(\S+)", text, re.M | re.I)
    if len(found) != 4:
        raise AssertionError(f"expected 4 printed currents, found {found}")
    return found


SECTIONS = [("combined", "tt"), ("combined", "ss"), ("combined", "ff"), ("ngspice", "tt")]


@pytest.fixture(scope="module")
def whole_file_runs() -> dict:
    """(models, section) -> the deck's log through the kit's whole file (6.7 s a start each), the
    four side by side."""
    from concurrent.futures import ThreadPoolExecutor
    from unro.tools import ngspice

    def run(ms):
        models, section = ms
        kit_file = PDK_ROOT / "sky130A" / "libs.tech" / models / "sky130.lib.spice"
        return ngspice.run(_op_deck(f".lib {kit_file} {section}"), "whole", BUILD / "tests" / "section_lib" / f"{models}_{section}")
    with ThreadPoolExecutor(len(SECTIONS)) as ex:
        return dict(zip(SECTIONS, ex.map(run, SECTIONS)))


@pytest.mark.parametrize("models,section", SECTIONS)
def test_one_section_library_gives_the_kit_files_results(whole_file_runs, models, section):
    """The same currents, digit for digit, through the kit's whole file and the one-section copy
    every deck now loads; and the copy of ss differs from tt (the section is the one named)."""
    from unro.tools import ngspice
    kit_file = PDK_ROOT / "sky130A" / "libs.tech" / models / "sky130.lib.spice"
    wd = BUILD / "tests" / "section_lib" / f"{models}_{section}"
    whole = _currents(whole_file_runs[models, section])
    copy = ngspice.section_lib(section, kit_file)
    one = _currents(ngspice.run(_op_deck(f".lib {copy} {section}"), "one", wd))
    assert one == whole, f"{copy}: {one} != the kit file's {whole}"
    if section != "tt":
        tt = _currents(ngspice.run(_op_deck(f".lib {ngspice.section_lib('tt', kit_file)} tt"), "tt", wd))
        assert tt != one, f"{section} and tt give the same currents: the section is not the one named"


def test_one_section_library_refuses_a_missing_section_or_file(tmp_path):
    from unro.tools import ngspice
    with pytest.raises(ToolError, match="no section .lib nokit"):
        ngspice.section_lib("nokit")
    with pytest.raises(ToolError, match="not found"):
        ngspice.section_lib("tt", tmp_path / "nokit.lib.spice")
    bad = tmp_path / "garbled.lib.spice"
    bad.write_text(".lib tt\n.include x.spice\n")          # no .endl: not a section
    with pytest.raises(ToolError, match="no section .lib tt"):
        ngspice.section_lib("tt", bad)


def test_worker_counts_follow_the_cores_this_process_may_use():
    """One rule for every stage's worker and thread counts: the process's affinity (taskset, a CI
    runner's limit), never the machine's core count, capped where a stage caps it."""
    import os
    from unro.__main__ import jobs
    from unro.tools import cores, openroad
    mine = len(os.sched_getaffinity(0))
    assert cores() == mine and openroad.threads() == mine
    assert cores(1) == 1 and jobs() == min(mine, 8)
    before = os.sched_getaffinity(0)
    os.sched_setaffinity(0, {min(before)})          # this process only, for the moment
    try:
        assert cores() == 1 and jobs() == 1
    finally:
        os.sched_setaffinity(0, before)


def test_ngspice_runs_one_process_per_core_at_once(monkeypatch, tmp_path):
    """ngspice.run holds one of SLOTS (as many as the cores this process may use) while ngspice
    runs: a stage's many threads never have more ngspice processes at once than cores."""
    import threading
    from unro.tools import cores, ngspice
    got = [ngspice.SLOTS.acquire(blocking=False) for _ in range(cores() + 1)]
    try:
        assert got == [True] * cores() + [False]
    finally:
        for _ in range(cores()):
            ngspice.SLOTS.release()
    monkeypatch.setattr(ngspice, "SLOTS", threading.BoundedSemaphore(1))
    held = []

    def fake(cmd, cwd, log, what):
        held.append(not ngspice.SLOTS.acquire(blocking=False))     # the one slot is run's own
        Path(log).write_text("done\n")
        return 0
    monkeypatch.setattr(ngspice, "run_logged", fake)
    assert ngspice.run("* deck\n.end\n", "slot", tmp_path) == "done\n"
    assert held == [True] and ngspice.SLOTS.acquire(blocking=False)     # and released after


def test_ngspice_solves_with_klu(tmp_path):
    """Every deck runs with KLU (unro.tools.ngspice.run's .spiceinit), the solver the run times
    in the README were measured with."""
    from unro.tools import ngspice
    log = ngspice.run("* klu\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n", "klu", tmp_path)
    assert "Using KLU as Direct Linear Solver" in log
