"""Decoupling-capacitor cells: gate-oxide capacitors between VPWR and VGND, drawn in the row.

The CDL of a decap holds N nfets (gate VPWR, drain and source VGND) and N pfets (gate VGND,
drain and source VPWR), all of one W and L. They are drawn like the stage placer's fingers (gates
over an n and a p diffusion strip, every contact column tied to its rail), but
the poly is cut between n and p: the n gates are joined by a poly bar just above the n diffusion,
contacted over the first column and tied on li1 to that column's VPWR strap, which comes down
across the mid-row channel; the p gates are joined by a poly bar at the stage placer's channel
centre, contacted over the last column and tied on li1 to that column's VGND strap, which goes up
across the channel. Every vertical position follows from `unro.layout.place.channel()` and the rule
table; the n diffusion sits lower than in a logic stage to make room for the second poly bar.
Columns are spaced as the stage placer spaces source columns (`unro.layout.place.gate_gap`), and a
gate contact near the cell edge moves inwards until its NPC keeps half the NPC spacing from it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from unro.layout.geom import Layout, box, centred
from unro.layout.place import PlaceError, channel, contacts, end_ext, first_x, gate_gap, npc_x_min
from unro.source import cdl
from unro.tech import layers as Ly
from unro.tech.row import HEIGHT, SITE_W, rules, snap


@dataclass(frozen=True)
class Decap:
    fingers: int
    wn: float
    wp: float
    l: float


def decap_of(sub: cdl.Subckt) -> Decap:
    """Read a decap schematic; anything but the two kinds of rail-tied capacitor is refused."""
    where = f"{sub.path}: cell {sub.name}"
    ns = [d for d in sub.devices if d.is_n]
    ps = [d for d in sub.devices if not d.is_n]
    for d in ns:
        if (d.gate, d.drain, d.source) != ("VPWR", "VGND", "VGND"):
            raise PlaceError(f"{where}: nfet {d.name} (line {d.line}) must have gate VPWR, drain and source VGND")
    for d in ps:
        if (d.gate, d.drain, d.source) != ("VGND", "VPWR", "VPWR"):
            raise PlaceError(f"{where}: pfet {d.name} (line {d.line}) must have gate VGND, drain and source VPWR")
    if not ns or len(ns) != len(ps):
        raise PlaceError(f"{where}: {len(ns)} nfet(s) and {len(ps)} pfet(s); a decap needs as many of each")
    for group in (ns, ps):
        for d in group[1:]:
            if (d.w, d.l) != (group[0].w, group[0].l):
                raise PlaceError(f"{where}: device {d.name} (line {d.line}) differs in w or l from {group[0].name}")
    if ns[0].l != ps[0].l:
        raise PlaceError(f"{where}: nfet and pfet lengths differ")
    return Decap(len(ns), ns[0].w, ps[0].w, ns[0].l)


def place_decap(name: str, dc: Decap) -> Layout:
    r, ch = rules(), channel()
    if dc.l != r.poly_w:
        raise PlaceError(f"{name}: l={dc.l} differs from the drawn gate length poly.1a={r.poly_w}")
    pad_h = r.licon + 2 * r.poly_licon_1d            # poly pad around a poly contact
    yc_p = ch.yc                                      # p-gate bar: the stage placer's channel
    yc_n = snap(yc_p - pad_h - r.poly_sp)             # n-gate bar: one poly.2 below it
    ndiff_top = snap(yc_n - r.licon / 2 - r.pc_diff)  # licon.14 to the n-gate contact
    ndiff_bot = snap(ndiff_top - dc.wn)
    pdiff_top = snap(ch.pdiff_bot + dc.wp)
    if pdiff_top > ch.pdiff_max:
        raise PlaceError(f"{name}: pfet w={dc.wp} leaves the nwell (diff/tap.8); max "
                         f"{ch.pdiff_max - ch.pdiff_bot:.3f}")
    if ndiff_bot < r.diff_sp / 2:
        raise PlaceError(f"{name}: nfet w={dc.wn} too wide for the decap row plan; max "
                         f"{ndiff_top - r.diff_sp / 2:.3f}")
    lay = Layout(name)
    gap = lambda i: gate_gap(0 < i < dc.fingers)          # every column is a source
    cols = [first_x()]
    for i in range(dc.fingers):
        cols.append(snap(cols[-1] + r.licon / 2 + gap(i) + r.poly_w + gap(i + 1) + r.licon / 2))
    gates = [snap(c + r.licon / 2 + gap(i) + r.poly_w / 2) for i, c in enumerate(cols[:-1])]
    ext = end_ext()
    width = math.ceil((cols[-1] + ext + r.diff_sp / 2) / SITE_W - 1e-9) * SITE_W
    lay.add(Ly.DIFF, box(cols[0] - ext, ndiff_bot, cols[-1] + ext, ndiff_top))
    lay.add(Ly.DIFF, box(cols[0] - ext, ch.pdiff_bot, cols[-1] + ext, pdiff_top))
    pw, pl = r.poly_w / 2, r.licon / 2 + r.poly_licon
    # n gates and their bar, contacted over the first column; p gates and theirs over the last
    n_bar = (yc_n - pad_h / 2, yc_n + pad_h / 2)
    p_bar = (yc_p - pad_h / 2, yc_p + pad_h / 2)
    xn, xp = max(cols[0], npc_x_min()), min(cols[-1], snap(width - npc_x_min()))
    for g in gates:
        lay.add(Ly.POLY, box(g - pw, ndiff_bot - r.poly_ext, g + pw, n_bar[1]))
        lay.add(Ly.POLY, box(g - pw, p_bar[0], g + pw, pdiff_top + r.poly_ext))
    lay.add(Ly.POLY, box(xn - pl, n_bar[0], gates[-1] + pw, n_bar[1]))
    lay.add(Ly.POLY, box(gates[0] - pw, p_bar[0], xp + pl, p_bar[1]))
    half = r.li_w / 2
    pads = {}
    for i, x, y in ((0, xn, yc_n), (len(cols) - 1, xp, yc_p)):
        lay.add(Ly.LICON1, centred(x, y, r.licon, r.licon))
        lay.add(Ly.NPC, centred(x, y, r.licon + 2 * r.npc_grow, r.licon + 2 * r.npc_grow))
        pads[i] = (snap(y - r.licon / 2 - r.li_licon_1d), snap(y + r.licon / 2 + r.li_licon_1d))
        lay.add(Ly.LI1, box(x - half, pads[i][0], x + half, pads[i][1]))
    # diffusion contacts: every column is a source on its rail; next to a pad, li.3 from it;
    # the outer columns keep licon.5c in y (licon.5a in x)
    for i, c in enumerate(cols):
        e = r.diff_licon_1d if i in (0, len(cols) - 1) else r.diff_licon
        n_lo, n_hi = ndiff_bot + e, ndiff_top - e
        p_lo, p_hi = ch.pdiff_bot + e, pdiff_top - e
        if i == 0:
            n_hi = min(n_hi, pads[i][0] - r.li_sp - r.li_licon_1d)
        if i == len(cols) - 1:
            p_lo = max(p_lo, pads[i][1] + r.li_sp + r.li_licon_1d)
        ny, py = contacts(n_lo, n_hi), contacts(p_lo, p_hi)
        if not ny or not py:
            raise PlaceError(f"{name}: no room for a diffusion contact in column {i} "
                             f"(licon.1, licon.5a, li.3): widen the device")
        for y in ny + py:
            lay.add(Ly.LICON1, centred(c, y, r.licon, r.licon))
        n_top = ny[-1] + r.licon / 2 + r.li_licon_1d
        p_bot = py[0] - r.licon / 2 - r.li_licon_1d
        if i == 0:                      # VPWR strap down across the channel to the n-gate pad
            p_bot = pads[i][0]
        if i == len(cols) - 1:          # VGND strap up across the channel to the p-gate pad
            n_top = pads[i][1]
        lay.add(Ly.LI1, box(c - half, 0, c + half, n_top))
        lay.add(Ly.LI1, box(c - half, p_bot, c + half, HEIGHT))
    return lay
