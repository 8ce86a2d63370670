"""The row template every unro12t cell shares: height, site, tracks, rails, wells, derived from rules.

Only the template's own choices are typed here (12 tracks of 0.34 um, a 0.46 um site, 0.48 um
rails); every layer spacing, width or enclosure comes from the kit's rule table.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from unro.tech.rules import load_rules

GRID = 0.005           # manufacturing grid, um
TRACKS = 12            # met1 tracks per row
TRACK_PITCH = 0.34     # met1/li1 y pitch
SITE_W = 0.46          # li1 x pitch; SITE unro12t width
RAIL_W = 0.48          # met1 rail width
LI_X0 = 0.23           # li1 x track offset
HEIGHT = round(TRACKS * TRACK_PITCH, 3)   # 4.08
MID = HEIGHT / 2                          # nwell edge
TAP_SPACING = 14.0     # max distance between tap cells in a row; see Template.tap_spacing_ok


def snap(v: float) -> float:
    """Round to the 5 nm grid (work in integer grid steps to avoid float residue)."""
    return round(round(v / GRID) * GRID, 4)


def snap_up(v: float) -> float:
    import math
    return round(math.ceil(round(v / GRID, 6)) * GRID, 4)


@dataclass(frozen=True)
class Rules:
    """The handful of rule values the generators use, by kit rule id."""
    poly_w: float        # poly.1a
    poly_sp: float       # poly.2
    poly_diff: float     # poly.4
    diff_ext: float      # poly.7   diff past gate
    poly_ext: float      # poly.8   poly past diff (endcap)
    diff_w: float        # diff/tap.1
    diff_sp: float       # diff/tap.3
    nwell_pdiff: float   # diff/tap.8
    ndiff_nwell: float   # diff/tap.9
    nwell_ntap: float    # diff/tap.10 (nwell enclosure of n-tap)
    licon: float         # licon.1
    licon_sp: float      # licon.2
    diff_licon: float    # licon.5a
    diff_licon_1d: float  # licon.5c
    tap_licon_1d: float  # licon.7
    poly_licon: float    # licon.8
    poly_licon_1d: float  # licon.8a
    licon_gate: float    # licon.11 (standard fets)
    pc_diff: float       # licon.14
    pc_pdiff: float      # licon.9 + psdm.5a (poly contact to p diffusion)
    li_w: float          # li.1
    li_sp: float         # li.3
    li_licon_1d: float   # li.5
    li_area: float       # li.6
    mcon: float          # mcon.1
    mcon_sp: float       # mcon.2
    m1_w: float          # met1.1
    m1_sp: float         # met1.2
    m1_mcon: float       # met1.4
    m1_mcon_1d: float    # met1.5
    npc_grow: float      # Magic's NPC around poly contacts
    npc_bridge: float    # Magic fills NPC gaps below this: the NPC spacing (npc.2 in the KLayout deck)
    nsdm_grow: float     # Magic's NSDM around n diffusion
    psdm_grow: float     # Magic's PSDM around p diffusion
    nsdm_bridge: float   # Magic fills NSDM gaps below this: the implant spacing
    psdm_bridge: float
    tap_area: float      # nsd.10b / psd.10b
    lu_reach: float      # LU.2 / LU.3


@lru_cache(maxsize=None)
def rules() -> Rules:
    r = load_rules()
    return Rules(
        poly_w=r["poly.1a"], poly_sp=r["poly.2"], poly_diff=r["poly.4"], diff_ext=r["poly.7"],
        poly_ext=r.value("poly.8", layer="nfet"), diff_w=r.value("diff/tap.1"),
        diff_sp=r["diff/tap.3"], nwell_pdiff=r["diff/tap.8"], ndiff_nwell=r["diff/tap.9"],
        nwell_ntap=r["diff/tap.10"],
        licon=r["licon.1"], licon_sp=r["licon.2"], diff_licon=r["licon.5a"],
        diff_licon_1d=r["licon.5c"], tap_licon_1d=r["licon.7"], poly_licon=r["licon.8"],
        poly_licon_1d=r["licon.8a"], licon_gate=r.value("licon.11", layer="nfet"),
        pc_diff=r["licon.14"], pc_pdiff=r["licon.9 + psdm.5a"], li_w=r["li.1"], li_sp=r["li.3"], li_licon_1d=r["li.5"],
        li_area=r["li.6"], mcon=r["mcon.1"], mcon_sp=r["mcon.2"], m1_w=r["met1.1"], m1_sp=r["met1.2"], m1_mcon=r["met1.4"],
        m1_mcon_1d=r["met1.5"], npc_grow=r["cif.NPC"], npc_bridge=r["cif.NPC.bridge"], nsdm_grow=r["cif.NSDM"],
        psdm_grow=r["cif.PSDM"], nsdm_bridge=r["cif.NSDM.bridge"], psdm_bridge=r["cif.PSDM.bridge"], tap_area=r["nsd.10b"], lu_reach=min(r["LU.2"], r["LU.3"]),
    )


def tap_spacing_ok() -> bool:
    """OpenROAD's tapcell staggers taps between rows, one every TAP_SPACING in a row, so no
    diffusion is farther than TAP_SPACING from a tap in its own row: inside the latch-up reach
    (LU.2/LU.3)."""
    return TAP_SPACING < rules().lu_reach


def track_x(k: int) -> float:
    return round(LI_X0 + SITE_W * k, 4)


def nearest_track(x: float) -> float:
    k = round((x - LI_X0) / SITE_W)
    return track_x(k)
