"""Post-pass that turns placed devices into a row cell: width in whole sites, met1 and li1 rails
with mcons, nwell from mid-height, implants, areaid.standardc, boundary and power labels.

It works on any Layout, so the same finish applies whatever placed the devices.
"""
from __future__ import annotations

import math

from unro.layout.geom import Layout, box, centred
from unro.tech import layers as Ly
from unro.tech.row import HEIGHT, MID, RAIL_W, SITE_W, rules, snap, track_x


def site_width(lay: Layout) -> float:
    """Smallest whole number of sites that keeps every shape half a spacing from the edge."""
    r = rules()
    need = max(lay.extent(Ly.DIFF, Ly.TAP) + r.diff_sp / 2,
               lay.extent(Ly.POLY) + r.poly_sp / 2,
               lay.extent(Ly.LI1) + r.li_sp / 2,
               lay.extent(Ly.MET1) + r.m1_sp / 2,
               lay.extent(Ly.NPC) + r.npc_bridge / 2 if lay.extent(Ly.NPC) else 0.0,
               SITE_W)
    return snap(math.ceil(need / SITE_W - 1e-9) * SITE_W)


def finish(lay: Layout, implants: bool = True) -> Layout:
    r = rules()
    w = lay.width = site_width(lay)
    for y, net in ((0.0, "VGND"), (HEIGHT, "VPWR")):
        lay.add(Ly.MET1, box(0, y - RAIL_W / 2, w, y + RAIL_W / 2))
        lay.pin(net, Ly.MET1, box(0, y - RAIL_W / 2, w, y + RAIL_W / 2))
        lay.add(Ly.LI1, box(0, y - r.li_w / 2, w, y + r.li_w / 2))
        for k in range(round(w / SITE_W)):
            lay.add(Ly.MCON, centred(track_x(k), y, r.mcon, r.mcon))
    lay.add(Ly.NWELL, box(0, MID, w, HEIGHT))
    lay.pin("VPB", Ly.NWELL, box(0, MID, w, HEIGHT))
    lay.pin("VNB", Ly.PWELL_PIN, box(0, 0, w, MID))
    if implants:
        lay.add(Ly.NSDM, box(0, 0, w, MID))
        lay.add(Ly.PSDM, box(0, MID, w, HEIGHT))
    lay.add(Ly.AREAID_SC, box(0, 0, w, HEIGHT))
    lay.add(Ly.PR_BOUNDARY, box(0, 0, w, HEIGHT))
    return lay


def fill_cell(name: str) -> Layout:
    """One site and no devices: the rails, nwell, both implants (continuous with the neighbours'),
    areaid.standardc and the boundary; all of it from the common post-pass."""
    return finish(Layout(name))


def tap_cell(name: str) -> Layout:
    """Two sites: a P+ tap to VGND and an N+ tap to VPWR, each contacted, each in its own implant.

    Two sites, not one, so each tap sits inside its own implant and well by the kit's enclosures
    even at the end of a row, where no neighbour lends them. Each implant keeps half of Magic's
    implant bridge (cif.NSDM.bridge) off the rail, so the implants of taps in a mirrored row
    above or below, at any x offset, never come closer than the implant spacing.
    """
    r = rules()
    lay = Layout(name)
    x = SITE_W
    half_w = r.licon / 2 + r.diff_licon_1d
    h = r.licon + 2 * r.tap_licon_1d
    p_lo = r.psdm_bridge / 2 + r.psdm_grow
    n_hi = HEIGHT - r.nsdm_bridge / 2 - r.nsdm_grow
    pt = box(x - half_w, p_lo, x + half_w, p_lo + h)
    nt = box(x - half_w, n_hi - h, x + half_w, n_hi)
    for t, rail in ((pt, 0.0), (nt, HEIGHT)):
        lay.add(Ly.TAP, t)
        yc = (t[1] + t[3]) / 2
        lay.add(Ly.LICON1, centred(x, yc, r.licon, r.licon))
        far = yc + (r.licon / 2 + r.li_licon_1d) * (1 if rail == 0.0 else -1)
        lay.add(Ly.LI1, box(x - r.li_w / 2, rail, x + r.li_w / 2, far))
    lay.add(Ly.PSDM, box(pt[0] - r.psdm_grow, pt[1] - r.psdm_grow, pt[2] + r.psdm_grow, pt[3] + r.psdm_grow))
    lay.add(Ly.NSDM, box(nt[0] - r.nsdm_grow, nt[1] - r.nsdm_grow, nt[2] + r.nsdm_grow, nt[3] + r.nsdm_grow))
    return finish(lay, implants=False)
