"""lclayout technology file for the unro12t row (SKY130, 12 tracks, 4.08 um).

Loaded by lclayout (``lclayout --tech tech/lclayout_unro12t.py``) through importlib, so it imports
the project to read its rule values: every spacing, width and enclosure comes from
``unro.rules.load_rules()`` (the kit's Magic deck) or ``unro.row`` (the row template). Only
lclayout's own knobs (routing weights, penalties) and the gate pitch, a layout choice, are typed.

Layer model: lclayout has two metals; ``l_metal1`` is li1, ``l_metal2`` is met1, ``l_via1`` is
mcon, and the diffusion and poly contacts are licon1.

Quirks (see shared TOOLCHAIN.md): lclayout's spacing check counts a box edge as inside, so a
spacing S is given as S - 1 nm; li1 enclosure of licon is 0 here (li.5 is one-directional, the
post-pass or finish fixes it); ``grid_ys`` holds the row's track centres.
"""
import os
import sys

# lclayout loads this file without setting __file__: the wrapper passes UNRO_ROOT.
_ROOT = os.environ.get("UNRO_ROOT") or os.path.dirname(os.path.dirname(os.path.abspath(
    globals().get("__file__", "tech/x"))))
if _ROOT not in sys.path:
    sys.path.insert(0, _ROOT)

from lclayout.layout.layers import *  # noqa: E402,F401,F403  (l_* layer names)
from lclayout.writer.gds_writer import GdsWriter  # noqa: E402

from unro.tech import layers as Ly  # noqa: E402
from unro.tech import row  # noqa: E402
from unro.tech.rules import load_rules  # noqa: E402

_r = load_rules()
_R = row.rules()

# Physical size of one database unit: 1 nm.
db_unit = 1e-9


def nm(um: float) -> int:
    return int(round(um * 1000))


def nm2(um2: float) -> int:
    return int(round(um2 * 1e6))


def _sp(um: float) -> int:
    """A spacing as lclayout wants it (its boxes include their edge): one nm less."""
    return nm(um) - 1


transistor_channel_width_sizing = 1

# Gate pitch (a layout choice, not a rule): 1.5 sites = 0.69 um. 0.46 um does not route
# (poly.4 widens into the contact keep-out); see report.
GATE_PITCH_SITES = float(os.environ.get("UNRO_LCL_PITCH_SITES", "1.5"))

# Output GDS layers: the kit's (layer, datatype) pairs from unro.tech.layers.
output_map = {
    l_ndiffusion: tuple(Ly.DIFF),
    l_pdiffusion: tuple(Ly.DIFF),
    l_nwell: tuple(Ly.NWELL),
    l_poly: tuple(Ly.POLY),
    l_pdiff_contact: tuple(Ly.LICON1),
    l_ndiff_contact: tuple(Ly.LICON1),
    l_poly_contact: tuple(Ly.LICON1),
    l_metal1: tuple(Ly.LI1),
    l_metal1_label: tuple(Ly.LI1_LABEL),
    l_metal1_pin: tuple(Ly.LI1_PIN),
    l_via1: tuple(Ly.MCON),
    l_metal2: tuple(Ly.MET1),
    l_metal2_label: tuple(Ly.MET1_LABEL),
    l_metal2_pin: tuple(Ly.MET1_PIN),
    l_abutment_box: tuple(Ly.PR_BOUNDARY),
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# Signals route on li1 and poly; met1 carries only the rails (lclayout needs it routable to
# reach them, so it is made expensive rather than removed).
routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

_licon_gate = _R.licon_gate
min_spacing = {
    (l_ndiffusion, l_ndiffusion): _sp(_R.diff_sp),
    (l_pdiffusion, l_pdiffusion): _sp(_R.diff_sp),
    (l_ndiffusion, l_pdiffusion): _sp(_R.diff_sp),
    (l_ndiffusion, l_poly_contact): _sp(_R.pc_diff),
    (l_pdiffusion, l_poly_contact): _sp(_R.pc_diff),
    (l_nwell, l_nwell): _sp(_r["nwell.2a"]),
    # SKY130 has no drawn pwell: the wells abut at mid-height (row template).
    (l_nwell, l_pwell): 0,
    (l_poly, l_ndiffusion): _sp(_R.poly_diff),
    (l_poly, l_pdiffusion): _sp(_R.poly_diff),
    (l_poly, l_poly): _sp(_R.poly_sp),
    (l_poly, l_ndiff_contact): _sp(_licon_gate),
    (l_poly, l_pdiff_contact): _sp(_licon_gate),
    (l_ndiff_contact, l_ndiff_contact): _sp(_R.licon_sp),
    (l_pdiff_contact, l_pdiff_contact): _sp(_R.licon_sp),
    (l_poly_contact, l_poly_contact): _sp(_R.licon_sp),
    (l_poly_contact, l_ndiff_contact): _sp(_R.licon_sp),
    (l_poly_contact, l_pdiff_contact): _sp(_R.licon_sp),
    (l_metal1, l_metal1): _sp(_R.li_sp),
    # Half a poly spacing to the row's top and bottom edges, so mirrored rows keep poly.2.
    (l_poly, l_border_vertical): (nm(_R.poly_sp) + 1) // 2,
    (l_via1, l_via1): _sp(_R.mcon_sp),
    (l_metal2, l_metal2): _sp(_r["met1.2"]),
}

pin_layer = l_metal1
power_layer = [l_metal2]
connectable_layers = {l_nwell}

unit_cell_width = nm(GATE_PITCH_SITES * row.SITE_W)
unit_cell_height = nm(row.HEIGHT)

gate_length = nm(_R.poly_w)
gate_extension = nm(_R.poly_ext)

# Distance from diffusion to the cell's top/bottom edge (lclayout uses one value for both rows).
# At least lclayout's own bound (half diffusion spacing; endcap + half poly spacing); at most
# what keeps the widest pfet (diff/tap.8) and nfet (diff/tap.9) clear of the mid-height nwell
# edge. The wrapper passes the widest device widths (um) of the cell in UNRO_LCL_WMAX_P/_N.
# Within that range, one track pitch is preferred so drain li1 stays clear of the rails' li1.
_lo = max(nm(_R.poly_ext) + (nm(_R.poly_sp) + 1) // 2, (nm(_R.diff_sp) + 1) // 2)
_hi = min(nm(row.MID - _R.nwell_pdiff - float(os.environ.get("UNRO_LCL_WMAX_P", "0"))),
          nm(row.MID - _R.ndiff_nwell - float(os.environ.get("UNRO_LCL_WMAX_N", "0"))))
transistor_offset_y = max(_lo, min(nm(row.TRACK_PITCH), _hi))
if transistor_offset_y > _hi:
    raise ValueError(f"devices too wide for the row: offset {_lo} nm > {_hi} nm")

routing_grid_pitch_x = unit_cell_width // 2
routing_grid_pitch_y = nm(row.TRACK_PITCH)
grid_offset_x = routing_grid_pitch_x
grid_offset_y = routing_grid_pitch_y // 2
# The 12 track centres of the row.
grid_ys = [grid_offset_y + k * routing_grid_pitch_y for k in range(row.TRACKS)]

power_rail_width = nm(row.RAIL_W)

minimum_gate_width_nfet = nm(_r.value("diff/tap.2", layer="nfet"))
minimum_gate_width_pfet = nm(_r.value("diff/tap.2", layer="pfet"))
minimum_pin_width = nm(_R.li_w)

wire_width = {
    l_poly: nm(_R.poly_w),
    l_metal1: nm(_R.li_w),
    l_metal2: nm(_r["met1.1"]),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: nm(_R.licon),
    l_ndiff_contact: nm(_R.licon),
    l_pdiff_contact: nm(_R.licon),
    l_via1: nm(_R.mcon),
}

minimum_width = {
    l_poly: gate_length,
    l_metal1: nm(_R.li_w),
    l_metal2: nm(_r["met1.1"]),
}

_LI5 = nm(_R.li_licon_1d) if os.environ.get("UNRO_LCL_LI5") == "1" else 0
minimum_enclosure = {
    # licon.5c (0.06 in one direction) given on all sides.
    (l_ndiffusion, l_ndiff_contact): nm(max(_R.diff_licon, _R.diff_licon_1d)),
    (l_pdiffusion, l_pdiff_contact): nm(max(_R.diff_licon, _R.diff_licon_1d)),
    # licon.8a (0.08 in one direction) given on all sides: lclayout has no 1-D enclosure.
    (l_poly, l_poly_contact): nm(max(_R.poly_licon, _R.poly_licon_1d)),
    # li.5 (0.08 in one direction): lclayout only draws square via pads, and 0.08 on all sides
    # breaks li.3 diagonally between pads it placed by wire width; so 0 here and
    # unro.tools.lclayout.prepare adds it in one direction. UNRO_LCL_LI5=1 gives all sides.
    (l_metal1, l_ndiff_contact): _LI5,
    (l_metal1, l_pdiff_contact): _LI5,
    (l_metal1, l_poly_contact): _LI5,
    (l_metal1, l_via1): 0,
    # met1.5 (0.06 in one direction) given on all sides.
    (l_metal2, l_via1): nm(max(_R.m1_mcon, _R.m1_mcon_1d)),
    (l_nwell, l_pdiffusion): nm(_R.nwell_pdiff),
    # Well taps are separate cells in unro; these keys are required by lclayout.
    (l_nplus, l_ndiff_contact): nm(_R.tap_licon_1d),
    (l_pplus, l_pdiff_contact): nm(_R.tap_licon_1d),
}

minimum_notch = {
    l_ndiffusion: nm(_R.diff_sp),
    l_pdiffusion: nm(_R.diff_sp),
    l_poly: nm(_R.poly_sp),
    l_metal1: nm(_R.li_sp),
    l_metal2: nm(_r["met1.2"]),
    l_nwell: nm(_r["nwell.2a"]),
}

# Minimum areas (li.6, met1.6) are NOT given to lclayout: its SMT min-area fixer, when it finds
# a solution, also moves diffusion edges (seen: nfet W 0.65 -> 0.60, pfet 1.40 -> 1.60, so its
# own LVS fails); when it finds none it reports UNSAT and leaves the shape. The post-pass
# (unro.tools.lclayout.prepare) grows small li1 pads instead. Set UNRO_LCL_MINAREA=1 to try it.
min_area = {
    l_metal1: nm2(_R.li_area),
    l_metal2: nm2(_r["met1.6"]),
} if os.environ.get("UNRO_LCL_MINAREA") == "1" else {}

# Routing costs (lclayout's knobs, no rule values).
orientation_change_penalty = 100
weights_horizontal = {l_poly: 3, l_metal1: 1, l_metal2: 20}
weights_vertical = {l_poly: 3, l_metal1: 1, l_metal2: 20}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
