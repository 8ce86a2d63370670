"""Row placer for chains of complementary stages: the stand-in for lclayout (see README).

Each stage is N gates over an n and a p diffusion strip, sources strapped on li1 to the rails and
drains joined through the mid-row channel. Columns sit at the contacted-gate pitch the rules
allow, not on the site grid: a drain column is licon.11 from both its gates; a source column
between two gates is as far from them as a flare needs (diff/tap.1 between the two poly.4
offsets, see flare.py); the outer column of a strip keeps licon.5a to the strip's end in x and
licon.5c in y. The first strip starts diff/tap.3 / 2 from the cell edge.

Stages share diffusion: a stage that ends on a source column hands that column to the next stage
(a buffer is one strip: n1 | A | rail | n1 | Y | n1 | rail ...). A stage with an odd number of
fingers that feeds another starts on its drain so it ends on a source; its gate contact then sits
below the n diffusion, left of its first gate, where the cell's left column has no other li1.
Every other stage's gate contact sits in the channel: over the stage's first source column, or,
on shared diffusion, jutting from the stage's first gate into the shared source gap, poly.2 from
the previous stage's gate; the previous stage's output reaches it along the channel. Where that
contact's li1 comes within li.3 of the stage's first drain, the drain joins the channel one li1
width further right (a jog), and its contacts keep clear of the channel like a source's.
All vertical positions follow from the rule table; only the row template (row.py) is chosen by us.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from unro.layout.geom import Layout, box, centred
from unro.layout.stages import Stage
from unro.tech import layers as Ly
from unro.tech.row import HEIGHT, MID, SITE_W, TRACK_PITCH, rules, snap, track_x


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


# --- horizontal plan -------------------------------------------------------------------------

def end_ext() -> float:
    """Diffusion past the centre of a strip's outer contact column: licon.5a in x (the column
    then keeps licon.5c in y)."""
    r = rules()
    return r.licon / 2 + r.diff_licon


def gate_gap(source_between_gates: bool) -> float:
    """Space from a contact column's licon edge to the gate edge beside it: licon.11, and for a
    source between two gates enough for a flare of diff/tap.1 width between the poly.4 offsets."""
    r = rules()
    if source_between_gates:
        return snap(max(r.licon_gate, (r.diff_w + 2 * r.poly_diff - r.licon) / 2))
    return r.licon_gate


def first_x() -> float:
    """Centre of the cell's first contact column: diffusion diff/tap.3 / 2 from the cell edge."""
    return snap(rules().diff_sp / 2 + end_ext())


def npc_x_min() -> float:
    """Leftmost poly-contact centre whose NPC keeps half the NPC spacing from the cell edge."""
    r = rules()
    return snap(r.npc_bridge / 2 + r.npc_grow + r.licon / 2)


@dataclass
class Col:
    x: float
    source: bool
    stage: int
    end: bool = False          # outer column of its strip
    jog: float | None = None   # x of the li1 jog that carries this drain across the channel
    extra: float = 0.0         # added space after this column (li.3 of a jog to the next column)
    jog_y: float = 0.0         # bottom of the jog's overlap with the column's n li1


@dataclass
class Strip:
    cols: list[Col] = field(default_factory=list)
    wn: float = 0.0
    wp: float = 0.0

    def gates(self) -> list[tuple[float, int]]:
        """(left edge, stage) of each gate between neighbouring columns."""
        r = rules()
        out = []
        for a, b in zip(self.cols, self.cols[1:]):
            out.append((snap(a.x + r.licon / 2 + gate_gap(a.source and not a.end) + a.extra), b.stage))
        return out


def _strips(chain: list[Stage]) -> list[Strip]:
    """Column sequence: a stage continues the previous strip when that ends on a source and both
    have the same device widths; otherwise a new strip starts, diff/tap.3 away."""
    strips: list[Strip] = []
    for k, st in enumerate(chain):
        prev = strips[-1] if strips else None
        mid = st.ndrain == st.pdrain
        if (prev is not None and prev.cols[-1].source and (prev.wn, prev.wp) == (st.wn, st.wp) and mid
                and chain[k - 1].ndrain == chain[k - 1].pdrain):
            kinds = [i % 2 == 0 for i in range(1, st.fingers + 1)]       # D S D ... after the shared S
            strip = prev
        else:                          # S D S ..., or D S D ... S for an odd stage that feeds another
            start_drain = k == 0 and len(chain) > 1 and st.fingers % 2 == 1 and mid
            kinds = [(i % 2 == 0) != start_drain for i in range(st.fingers + 1)]
            strip = Strip(wn=st.wn, wp=st.wp)
            strips.append(strip)
        for s in kinds:
            strip.cols.append(Col(0.0, s, k))
    for strip in strips:
        strip.cols[0].end = strip.cols[-1].end = True
    return strips


def _column_step(a: Col, b: Col) -> float:
    r = rules()
    return snap(r.licon / 2 + gate_gap(a.source and not a.end) + r.poly_w
                + gate_gap(b.source and not b.end) + r.licon / 2 + a.extra)


def _lay_out(strips: list[Strip]) -> None:
    """x of every column, strips diff/tap.3 apart."""
    r = rules()
    x = first_x()
    for i, strip in enumerate(strips):
        if i:
            x = snap(strips[i - 1].cols[-1].x + 2 * end_ext() + r.diff_sp)
        strip.cols[0].x = x
        for a, b in zip(strip.cols, strip.cols[1:]):
            b.x = snap(a.x + _column_step(a, b))


# --- the placer ------------------------------------------------------------------------------

@dataclass
class Pad:
    """A stage's poly contact: centre, and where (channel or below the n diffusion)."""
    x: float
    y: float
    below: bool


def place(name: str, chain: list[Stage], inputs: list[str]) -> Layout:
    r, ch = rules(), channel()
    h = r.li_w / 2
    for st in chain:
        if st.l != r.poly_w:
            raise PlaceError(f"{name}: l={st.l} differs from the drawn gate length poly.1a={r.poly_w}")
        if snap(ch.pdiff_bot + st.wp) > ch.pdiff_max:
            raise PlaceError(f"{name}: pfet w={st.wp} leaves the nwell (diff/tap.8); max "
                             f"{ch.pdiff_max - ch.pdiff_bot:.3f}")
        if snap(ch.ndiff_top - st.wn) < r.diff_sp / 2:
            raise PlaceError(f"{name}: nfet w={st.wn} too wide for the row (diff/tap.3 to mirrored row)")
    strips = _strips(chain)
    pad_h = r.licon + 2 * r.poly_licon_1d         # poly pad around a poly contact (licon.8a)
    pad_li = r.licon / 2 + r.li_licon_1d          # li1 half-height over a contact (li.5)
    pl = r.licon / 2 + r.poly_licon                # poly half-width over a contact (licon.8)

    # positions, with the pads that decide jogs; a jog may push the rest of the strip right
    def plan() -> dict[int, Pad]:
        _lay_out(strips)
        pads: dict[int, Pad] = {}
        for strip in strips:
            gates = strip.gates()
            for k in sorted({c.stage for c in strip.cols}):
                cols = [c for c in strip.cols if c.stage == k]
                first = cols[0]
                if k == 0 and not first.source:                       # below the n diffusion
                    pads[k] = Pad(max(first.x, npc_x_min()), _below_y(name, strip, ch), True)
                elif first is strip.cols[0] or k == 0:                # over the stage's first column
                    x = max(first.x, npc_x_min()) if first is strips[0].cols[0] else first.x
                    pads[k] = Pad(x, ch.yc, False)
                else:                                                 # jutting into the shared gap
                    prev_gate = max(g for g, s in gates if s == k - 1)
                    pads[k] = Pad(snap(prev_gate + r.poly_w + r.poly_sp + pl), ch.yc, False)
        return pads

    while True:                     # jogs: li.3 from the stage's own pad in the channel
        pads = plan()
        changed = False
        for strip in strips:
            for i, c in enumerate(strip.cols):
                p = pads.get(c.stage)
                c.jog = None
                if c.source or p is None or p.below or c.x < p.x or c.x - h >= p.x + h + r.li_sp - 1e-9:
                    continue
                c.jog = snap(p.x + h + r.li_sp)
                if i + 1 < len(strip.cols):   # the next column's li1 stays li.3 from the jog
                    need = snap(c.jog + r.li_w + r.li_sp + h - strip.cols[i + 1].x)
                    if need > 1e-9:
                        c.extra = snap(c.extra + need)
                        changed = True
        if not changed:
            break
    lay = Layout(name)
    ext = end_ext()
    outputs: dict[int, tuple[float, float]] = {}         # stage -> li1 x-span of its channel output
    for strip in strips:
        ndiff_bot = snap(ch.ndiff_top - strip.wn)
        pdiff_top = snap(ch.pdiff_bot + strip.wp)
        x0, x1 = strip.cols[0].x - ext, strip.cols[-1].x + ext
        lay.add(Ly.DIFF, box(x0, ndiff_bot, x1, ch.ndiff_top))
        lay.add(Ly.DIFF, box(x0, ch.pdiff_bot, x1, pdiff_top))
        gates = strip.gates()
        for g, k in gates:
            p = pads[k]
            bot = p.y - pad_h / 2 if p.below else ndiff_bot - r.poly_ext
            lay.add(Ly.POLY, box(g, bot, g + r.poly_w, pdiff_top + r.poly_ext))
        below_top = {k: p.y + pad_li for k, p in pads.items() if p.below}
        for c in strip.cols:
            st = chain[c.stage]
            if c.source:
                _source(lay, name, c, strip, ch)
            elif st.ndrain == st.pdrain:
                span = _drain(lay, name, c, strip, ch, below_top.get(c.stage))
                lo, hi = outputs.get(c.stage, span)
                outputs[c.stage] = (min(lo, span[0]), max(hi, span[1]))
            else:
                _tie_drain(lay, name, c, strip, ch, st, pads[c.stage])
        for k in sorted({c.stage for c in strip.cols}):
            p = pads[k]
            st = chain[k]
            last_gate = max(g for g, s in gates if s == k)
            lay.add(Ly.POLY, box(p.x - pl, p.y - pad_h / 2, max(last_gate + r.poly_w, p.x + pl), p.y + pad_h / 2))
            lay.add(Ly.LICON1, centred(p.x, p.y, r.licon, r.licon))
            lay.add(Ly.NPC, centred(p.x, p.y, r.licon + 2 * r.npc_grow, r.licon + 2 * r.npc_grow))
            pad = box(p.x - h, p.y - pad_li, p.x + h, p.y + pad_li)
            lay.add(Ly.LI1, pad)
            if k == 0 and st.gate in inputs:
                _input_pin(lay, name, st.gate, pad)
            if k > 0 and (k - 1) in outputs:       # previous output into this gate, along the channel
                lay.add(Ly.LI1, box(outputs[k - 1][0], ch.yc - h, p.x + h, ch.yc + h))
        for k in sorted({c.stage for c in strip.cols if not c.source}):
            st = chain[k]
            if st.ndrain != st.pdrain:
                continue
            lo, hi = outputs[k]
            lay.add(Ly.LI1, box(lo, ch.yc - h, hi, ch.yc + h))
            if k == len(chain) - 1:
                _output_pin(lay, st.ndrain, strip, k, (lo, hi), ch)
    _merge_npc(lay)
    return lay


def _below_y(name: str, strip: Strip, ch: Channel) -> float:
    """Centre of a gate contact under the n diffusion: on a met1 track (so a router's mcon lands on
    its li1), li.3 above the VGND li1 rail, licon.14 below the diffusion."""
    r = rules()
    lo = r.li_w / 2 + r.li_sp + r.li_licon_1d + r.licon / 2
    hi = snap(ch.ndiff_top - strip.wn - r.pc_diff - r.licon / 2)
    if hi < lo:
        raise PlaceError(f"{name}: no room for a gate contact below the n diffusion (licon.14, li.3)")
    k = math.ceil((lo - TRACK_PITCH / 2) / TRACK_PITCH - 1e-9)
    y = snap(TRACK_PITCH / 2 + k * TRACK_PITCH)
    return y if y <= hi else snap(lo)


def _limits(c: Col, strip: Strip, ch: Channel) -> tuple[float, float, float, float]:
    """Contact ranges of a column in the n and in the p diffusion (licon.5a, or licon.5c at a
    strip end)."""
    r = rules()
    e = r.diff_licon_1d if c.end else r.diff_licon
    ndiff_bot = snap(ch.ndiff_top - strip.wn)
    pdiff_top = snap(ch.pdiff_bot + strip.wp)
    return ndiff_bot + e, ch.ndiff_top - e, ch.pdiff_bot + e, pdiff_top - e


def _ranges(name: str, c: Col, ny: list[float], py: list[float]) -> None:
    if not ny or not py:
        raise PlaceError(f"{name}: no room for a diffusion contact in the column at x={c.x} "
                         f"(licon.1, licon.5a/5c, li.3): widen the device")


def _contacts(lay: Layout, c: Col, ys: list[float]) -> tuple[float, float]:
    r = rules()
    for y in ys:
        lay.add(Ly.LICON1, centred(c.x, y, r.licon, r.licon))
    return ys[0] - r.licon / 2 - r.li_licon_1d, ys[-1] + r.licon / 2 + r.li_licon_1d


def _source(lay: Layout, name: str, c: Col, strip: Strip, ch: Channel) -> None:
    r = rules()
    h = r.li_w / 2
    n_lo, n_hi, p_lo, p_hi = _limits(c, strip, ch)
    ny = contacts(n_lo, min(n_hi, ch.n_src_top))
    py = contacts(max(p_lo, ch.p_src_bot), p_hi)
    _ranges(name, c, ny, py)
    _, n_top = _contacts(lay, c, ny)
    p_bot, _ = _contacts(lay, c, py)
    lay.add(Ly.LI1, box(c.x - h, 0, c.x + h, n_top))
    lay.add(Ly.LI1, box(c.x - h, p_bot, c.x + h, HEIGHT))


def _drain(lay: Layout, name: str, c: Col, strip: Strip, ch: Channel,
           below_top: float | None) -> tuple[float, float]:
    """A drain joined across the channel; returns the x-span of its li1 at the channel centre."""
    r = rules()
    h = r.li_w / 2
    n_lo, n_hi, p_lo, p_hi = _limits(c, strip, ch)
    n_min = ch.n_drn_bot if below_top is None else max(ch.n_drn_bot, below_top + r.li_sp + r.li_licon_1d)
    if c.jog is None:
        ny = contacts(max(n_lo, n_min), n_hi)
        py = contacts(p_lo, min(p_hi, ch.p_drn_top))
        _ranges(name, c, ny, py)
        n_bot, _ = _contacts(lay, c, ny)
        _, p_top = _contacts(lay, c, py)
        lay.add(Ly.LI1, box(c.x - h, n_bot, c.x + h, p_top))
        return c.x - h, c.x + h
    # jog: contacts clear of the channel pad (as a source's), joined by li1 one jog to the right
    ny = contacts(max(n_lo, n_min), min(n_hi, ch.n_src_top))
    py = contacts(max(p_lo, ch.p_src_bot), min(p_hi, ch.p_drn_top))
    _ranges(name, c, ny, py)
    n_bot, n_top = _contacts(lay, c, ny)
    p_bot, p_top = _contacts(lay, c, py)
    lay.add(Ly.LI1, box(c.x - h, n_bot, c.x + h, n_top))
    lay.add(Ly.LI1, box(c.x - h, p_bot, c.x + h, p_top))
    lay.add(Ly.LI1, box(c.jog, n_top - r.li_w, c.jog + r.li_w, p_bot + r.li_w))
    c.jog_y = snap(n_top - r.li_w)
    return c.jog, c.jog + r.li_w


def _tie_drain(lay: Layout, name: str, c: Col, strip: Strip, ch: Channel, st: Stage, pad: Pad) -> None:
    """Tie cells: one drain is the gate net (joined to the pad along the channel), the other is
    the output, kept clear of the channel, with its pin on the nearest li1 track."""
    r = rules()
    h = r.li_w / 2
    n_lo, n_hi, p_lo, p_hi = _limits(c, strip, ch)
    n_cross, p_cross = st.ndrain == st.gate, st.pdrain == st.gate
    ny = contacts(max(n_lo, ch.n_drn_bot), n_hi if n_cross else min(n_hi, ch.n_src_top))
    py = contacts(p_lo if p_cross else max(p_lo, ch.p_src_bot), min(p_hi, ch.p_drn_top))
    _ranges(name, c, ny, py)
    n_bot, n_top = _contacts(lay, c, ny)
    p_bot, p_top = _contacts(lay, c, py)
    lay.add(Ly.LI1, box(c.x - h, n_bot, c.x + h, ch.yc + h if n_cross else n_top))
    lay.add(Ly.LI1, box(c.x - h, ch.yc - h if p_cross else p_bot, c.x + h, p_top))
    for net, cross, lo, hi in ((st.ndrain, n_cross, n_bot, n_top), (st.pdrain, p_cross, p_bot, p_top)):
        if cross:
            lay.add(Ly.LI1, box(pad.x - h, ch.yc - h, c.x + h, ch.yc + h))
            continue
        y = lo if net == st.pdrain else hi - r.li_w
        t = _track_between(c.x - h, c.x + h)
        if t is None:                  # a stub to the next track on the right
            t = track_x(math.floor((c.x - track_x(0)) / SITE_W) + 1)
            lay.add(Ly.LI1, box(c.x - h, y, t + h, y + r.li_w))
        lay.pin(net, Ly.LI1, box(t - h, y, t + h, y + r.li_w))


def _input_pin(lay: Layout, name: str, net: str, pad) -> None:
    """The input pin on the gate pad, the pad's li1 widened to the nearest li1 track if needed."""
    r = rules()
    h = r.li_w / 2
    t = _track_between(pad[0], pad[2])
    if t is None:
        t = track_x(round(((pad[0] + pad[2]) / 2 - track_x(0)) / SITE_W))
        lay.add(Ly.LI1, box(min(pad[0], t - h), pad[1], max(pad[2], t + h), pad[3]))
        if t - h < r.li_sp / 2 - 1e-9:
            raise PlaceError(f"{name}: input pin {net} at x={t} is within li.3/2 of the cell edge")
    lay.pin(net, Ly.LI1, box(t - h, pad[1], t + h, pad[3]))


def _output_pin(lay: Layout, net: str, strip: Strip, k: int, span: tuple[float, float],
                ch: Channel) -> None:
    """The output pin on a track of the stage's li1 at the channel centre; for a jogged single
    drain, where the jog overlaps the column's li1."""
    r = rules()
    h = r.li_w / 2
    lo, hi = span
    t = _track_between(lo, hi)
    if t is not None:
        lay.pin(net, Ly.LI1, box(t - h, ch.yc - h, t + h, ch.yc + h))
        return
    drains = [c for c in strip.cols if c.stage == k and not c.source]
    jogged = [c for c in drains if c.jog is not None]
    if jogged:
        c = jogged[0]
        t = _track_between(c.x - h, c.jog + r.li_w)
        if t is not None:
            lay.pin(net, Ly.LI1, box(t - h, c.jog_y, t + h, c.jog_y + r.li_w))   # jog over n li1
            return
    t = track_x(math.floor((hi - h - track_x(0)) / SITE_W) + 1)     # extend to the next track right
    lay.add(Ly.LI1, box(lo, ch.yc - h, t + h, ch.yc + h))
    lay.pin(net, Ly.LI1, box(t - h, ch.yc - h, t + h, ch.yc + h))


def _merge_npc(lay: Layout) -> None:
    """NPC boxes closer than Magic's NPC bridge (npc.2) become one box over both."""
    r = rules()
    npc = [b for l, b in lay.rects if l == Ly.NPC]
    rest = [(l, b) for l, b in lay.rects if l != Ly.NPC]
    merged = True
    while merged:
        merged = False
        for i in range(len(npc)):
            for j in range(i + 1, len(npc)):
                a, b = npc[i], npc[j]
                dx = max(a[0] - b[2], b[0] - a[2], 0)
                dy = max(a[1] - b[3], b[1] - a[3], 0)
                if math.hypot(dx, dy) < r.npc_bridge - 1e-9:
                    npc[i] = box(min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                    del npc[j]
                    merged = True
                    break
            if merged:
                break
    lay.rects = rest + [(Ly.NPC, b) for b in npc]


def _track_between(x0: float, x1: float) -> float | None:
    """A li1 track whose 0.17 um pin fits inside [x0, x1], nearest the middle."""
    half = rules().li_w / 2
    k0 = math.ceil((x0 + half - track_x(0)) / SITE_W - 1e-9)
    k1 = math.floor((x1 - half - track_x(0)) / SITE_W + 1e-9)
    if k1 < k0:
        return None
    mid = (x0 + x1) / 2
    return min((track_x(k) for k in range(k0, k1 + 1)), key=lambda t: abs(t - mid))
