"""Row placer for chains of complementary stages: the stand-in for lclayout (see README).

Each stage is drawn as N gates on a 0.46 um pitch (one site a finger) over an n and a p
diffusion strip; even contact columns are sources strapped on li1 to the rails, odd columns are
drains joined through the mid-row channel. A stage's gates are joined by a poly bar in that
channel with one poly contact over its first (source) column, where li1 is free. All vertical
positions follow from the rule table; only the row template (row.py) is chosen by us.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from unro.layout.geom import Layout, box, centred
from unro.layout.stages import Stage
from unro.tech import layers as Ly
from unro.tech.row import HEIGHT, MID, SITE_W, nearest_track, rules, snap, track_x

PITCH = SITE_W   # contacted gate pitch: one finger per site


class PlaceError(Exception):
    """A stage that does not fit the row template; names the cell and the rule."""


@dataclass(frozen=True)
class Channel:
    """Vertical plan of the row, from the rules."""
    yc: float          # poly-contact / mid-channel centre
    ndiff_top: float
    pdiff_bot: float
    pad_lo: float      # li1 pad around the poly contact
    pad_hi: float
    n_src_top: float   # highest n source-contact top that keeps li1 clear of the pad
    p_src_bot: float
    n_drn_bot: float   # lowest n contact bottom that keeps li1 clear of the VGND li rail
    p_drn_top: float
    pdiff_max: float   # top of p diffusion inside the nwell


def channel() -> Channel:
    r = rules()
    pdiff_bot = snap(MID + r.nwell_pdiff)
    yc = snap(pdiff_bot - max(r.pc_diff, r.pc_pdiff) - r.licon / 2)
    ndiff_top = snap(min(MID - r.ndiff_nwell, yc - r.licon / 2 - r.pc_diff))
    pad_lo, pad_hi = yc - r.licon / 2 - r.li_licon_1d, yc + r.licon / 2 + r.li_licon_1d
    return Channel(
        yc=yc, ndiff_top=ndiff_top, pdiff_bot=pdiff_bot,
        pad_lo=snap(pad_lo), pad_hi=snap(pad_hi),
        n_src_top=snap(pad_lo - r.li_sp - r.li_licon_1d),
        p_src_bot=snap(pad_hi + r.li_sp + r.li_licon_1d),
        n_drn_bot=snap(r.li_w / 2 + r.li_sp + r.li_licon_1d),
        p_drn_top=snap(HEIGHT - r.li_w / 2 - r.li_sp - r.li_licon_1d),
        pdiff_max=snap(HEIGHT - r.nwell_pdiff),
    )


def contacts(lo: float, hi: float) -> list[float]:
    """Centres of as many licons as fit in [lo, hi] at minimum spacing, centred."""
    r = rules()
    step = r.licon + r.licon_sp
    n = math.floor((hi - lo - r.licon) / step + 1e-9) + 1
    if n < 1:
        return []
    first = snap((lo + hi) / 2 - (n - 1) * step / 2)    # snap once: spacing stays exactly `step`
    if first - r.licon / 2 < lo - 1e-9:
        first = snap(first + 0.005)
    return [snap(first + i * step) for i in range(n)]


def place(name: str, chain: list[Stage], inputs: list[str]) -> Layout:
    r, ch = rules(), channel()
    if PITCH < r.poly_w + 2 * r.licon_gate + r.licon:
        raise PlaceError(f"{name}: gate pitch {PITCH} below poly.1a + 2*licon.11 + licon.1")
    lay = Layout(name)
    x0 = PITCH                       # first source column one site in: diff/tap.3 across abutment
    prev_bar: tuple[float, float] | None = None     # li1 x-span of the previous stage's output
    for k, st in enumerate(chain):
        ndiff_bot = snap(ch.ndiff_top - st.wn)
        pdiff_top = snap(ch.pdiff_bot + st.wp)
        if pdiff_top > ch.pdiff_max:
            raise PlaceError(f"{name}: pfet w={st.wp} leaves the nwell (diff/tap.8); max "
                             f"{ch.pdiff_max - ch.pdiff_bot:.3f}")
        if ndiff_bot < r.diff_sp / 2:
            raise PlaceError(f"{name}: nfet w={st.wn} too wide for the row (diff/tap.3 to mirrored row)")
        if st.l != r.poly_w:
            raise PlaceError(f"{name}: l={st.l} differs from the drawn gate length poly.1a={r.poly_w}")
        cols = [snap(x0 + i * PITCH) for i in range(st.fingers + 1)]
        gates = [snap(c + PITCH / 2) for c in cols[:-1]]
        ext = r.licon / 2 + r.diff_licon_1d
        lay.add(Ly.DIFF, box(cols[0] - ext, ndiff_bot, cols[-1] + ext, ch.ndiff_top))
        lay.add(Ly.DIFF, box(cols[0] - ext, ch.pdiff_bot, cols[-1] + ext, pdiff_top))
        for g in gates:
            lay.add(Ly.POLY, box(g - r.poly_w / 2, ndiff_bot - r.poly_ext, g + r.poly_w / 2, pdiff_top + r.poly_ext))
        # poly bar and the stage's one poly contact over its first source column
        pl = r.licon / 2 + r.poly_licon
        lay.add(Ly.POLY, box(cols[0] - pl, ch.yc - r.licon / 2 - r.poly_licon_1d,
                             gates[-1] + r.poly_w / 2, ch.yc + r.licon / 2 + r.poly_licon_1d))
        lay.add(Ly.LICON1, centred(cols[0], ch.yc, r.licon, r.licon))
        lay.add(Ly.NPC, centred(cols[0], ch.yc, r.licon + 2 * r.npc_grow, r.licon + 2 * r.npc_grow))
        pad = box(cols[0] - r.li_w / 2, ch.pad_lo, cols[0] + r.li_w / 2, ch.pad_hi)
        if k == 0 and st.gate in inputs:
            if not _on_track(pad):
                t = nearest_track(cols[0] - SITE_W / 2)
                pad = box(t - r.li_w / 2, ch.pad_lo, pad[2], ch.pad_hi)
            lay.pin(st.gate, Ly.LI1, box(_track_in(pad) - r.li_w / 2, ch.pad_lo, _track_in(pad) + r.li_w / 2, ch.pad_hi))
        lay.add(Ly.LI1, pad)
        if prev_bar is not None:       # previous output into this gate, along the channel
            lay.add(Ly.LI1, box(prev_bar[0], ch.yc - r.li_w / 2, cols[0], ch.yc + r.li_w / 2))
        # diffusion contacts and li1 straps
        n_lo = ndiff_bot + r.diff_licon
        n_hi = ch.ndiff_top - r.diff_licon
        p_lo = ch.pdiff_bot + r.diff_licon
        p_hi = pdiff_top - r.diff_licon
        drain_mid = st.ndrain == st.pdrain
        for i, c in enumerate(cols):
            source = i % 2 == 0
            # a column's li1 may cross the channel only where it is a drain joined there
            n_cross = not source and (drain_mid or st.ndrain == st.gate)
            p_cross = not source and (drain_mid or st.pdrain == st.gate)
            ny = contacts(max(n_lo, ch.n_drn_bot) if not source else n_lo,
                          n_hi if n_cross else min(n_hi, ch.n_src_top))
            py = contacts(p_lo if p_cross else max(p_lo, ch.p_src_bot),
                          min(p_hi, ch.p_drn_top) if not source else p_hi)
            if not ny or not py:
                raise PlaceError(f"{name}: no room for a diffusion contact in column {i} "
                                 f"(licon.1, licon.5a, li.3): widen the device")
            for y in ny + py:
                lay.add(Ly.LICON1, centred(c, y, r.licon, r.licon))
            half = r.li_w / 2
            n_bot, n_top = ny[0] - r.licon / 2 - r.li_licon_1d, ny[-1] + r.licon / 2 + r.li_licon_1d
            p_bot, p_top = py[0] - r.licon / 2 - r.li_licon_1d, py[-1] + r.licon / 2 + r.li_licon_1d
            if source:
                lay.add(Ly.LI1, box(c - half, 0, c + half, n_top))
                lay.add(Ly.LI1, box(c - half, p_bot, c + half, HEIGHT))
            elif drain_mid:
                lay.add(Ly.LI1, box(c - half, n_bot, c + half, p_top))
            else:
                lay.add(Ly.LI1, box(c - half, n_bot, c + half, ch.yc + half if n_cross else n_top))
                lay.add(Ly.LI1, box(c - half, ch.yc - half if p_cross else p_bot, c + half, p_top))
                for net, cross, lo, hi in ((st.ndrain, n_cross, n_bot, n_top), (st.pdrain, p_cross, p_bot, p_top)):
                    if cross:
                        lay.add(Ly.LI1, box(cols[0], ch.yc - half, c + half, ch.yc + half))
                    else:           # the tie output: a stub to the next track on the right
                        t = nearest_track(c + SITE_W / 2)
                        y = lo if net == st.pdrain else hi - r.li_w
                        lay.add(Ly.LI1, box(c - half, y, t + half, y + r.li_w))
                        lay.pin(net, Ly.LI1, box(t - half, y, t + half, y + r.li_w))
        drains = cols[1::2]
        if drain_mid:
            bar = (drains[0] - r.li_w / 2, drains[-1] + r.li_w / 2)
            last = k == len(chain) - 1
            if last:
                t = _track_between(*bar)
                if t is None:
                    t = nearest_track(drains[-1] + SITE_W / 2)
                    bar = (bar[0], t + r.li_w / 2)
                lay.pin(st.ndrain, Ly.LI1, box(t - r.li_w / 2, ch.yc - r.li_w / 2, t + r.li_w / 2, ch.yc + r.li_w / 2))
            lay.add(Ly.LI1, box(bar[0], ch.yc - r.li_w / 2, bar[1], ch.yc + r.li_w / 2))
            prev_bar = bar
        # next stage: its own diffusion, diff/tap.3 away, first column on a half-site
        gap = r.diff_sp + 2 * ext
        x0 = snap(cols[-1] + math.ceil(gap / (SITE_W / 2) - 1e-9) * SITE_W / 2)
    return lay


def _on_track(b) -> bool:
    return _track_between(b[0], b[2]) is not None


def _track_in(b) -> float:
    t = _track_between(b[0], b[2])
    assert t is not None
    return t


def _track_between(x0: float, x1: float) -> float | None:
    """A li1 track whose 0.17 um pin fits inside [x0, x1], nearest the middle."""
    half = rules().li_w / 2
    k0 = math.ceil((x0 + half - track_x(0)) / SITE_W - 1e-9)
    k1 = math.floor((x1 - half - track_x(0)) / SITE_W + 1e-9)
    if k1 < k0:
        return None
    mid = (x0 + x1) / 2
    return min((track_x(k) for k in range(k0, k1 + 1)), key=lambda t: abs(t - mid))
