"""Draws the rebref core, ctat and ptat, from the kit's PCells (python layout/core.py OUTDIR)."""

import os
import sys

PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[:0] = [PDK + "/libs.tech/klayout/python",
                PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

from centroid import unit_positions, grid_positions  # noqa: E402

# Layers of the kit (sg13g2.map)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

VIA = 0.19      # Via1 to Via4 cut (V1.a to V4.a)
PAD = 0.40      # landing pad of one cut on each metal: 0.105 enclosure, 0.16 um2 (Mn.d 0.144)
TRACK_W = 0.30  # Metal2 track width (M2.a 0.20)
TRACK_P = 0.80  # track pitch: 0.50 space (M2.b 0.21)
GAP = 0.80      # Activ gap between units of a row (leaves 0.70 between via pads)
TIE_GAP = 1.00  # Activ of a unit to Activ of the row's tie strip
TIE_W = 1.00    # tie strip height (an ntap1 of 1 um, NBL.a)


class Block:

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.ly.layer(*L[name])

    def rect(self, layer, x0, y0, x1, y1, cell=None):
        cell = cell or self.cell
        cell.shapes(self.layer(layer)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, x, y, bottom, top, cell=None):
        """One cut of each via from metal `bottom` up to metal `top`, with square pads."""
        i0, i1 = METALS.index(bottom), METALS.index(top)
        for i in range(i0, i1 + 1):
            self.rect(METALS[i], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, cell)
        for i in range(i0, i1):
            self.rect(VIAS[i], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, cell)

    def pcell(self, name, params, cell=None, x=0.0, y=0.0, rot=0, mirror=False):
        pc = self.ly.create_cell(name, "SG13_dev", params)
        cell = cell or self.cell
        cell.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(rot, mirror, x, y)))
        return pc

    def label(self, metal, net, x, y, size=0.2):
        h = size / 2
        self.cell.shapes(self.ly.layer(*PIN[metal])).insert(db.DBox(x - h, y - h, x + h, y + h))
        self.cell.shapes(self.ly.layer(*TXT[metal])).insert(db.DText(net, db.DTrans(x, y)))


def mos_row(blk, name, kind, w, l, pattern, roles, tracks, ng=1):
    """A row of equal MOS units in a cell of its own.

    pattern has one letter a unit ("D" for a dummy), roles maps a letter to its (gate, drain)
    nets, and tracks lists the nets of the Metal2 tracks over the row, nearest first. Sources
    run down to the tie strip, which is the source net. With ng = 2 the drain is the middle
    stripe and the two gates are joined in poly over it.
    """
    cell = blk.ly.create_cell(name)
    fp = l + 0.38                                  # finger pitch
    aw = ng * l + (ng - 1) * 0.38 + 0.68           # Activ of one unit
    pitch = aw + GAP
    width = len(pattern) * pitch - GAP
    pc = "pmosHV" if kind == "pmos" else "nmosHV"
    track_y = {net: w + 1.40 + k * TRACK_P for k, net in enumerate(tracks)}
    for k, role in enumerate(pattern):
        x = k * pitch
        blk.pcell(pc, {"w": f"{w * ng}u", "l": f"{l}u", "ng": f"{ng}"}, cell, x, 0)
        stripes = [x + 0.15 + j * fp for j in range(ng + 1)]
        sources, drains = stripes[0::2], stripes[1::2]
        xg0, xg1 = x + 0.34, x + 0.34 + l

        # gate contact over the Activ
        for j in range(ng):
            blk.rect("GatPoly", xg0 + j * fp, w, xg1 + j * fp, w + 0.62, cell)
        if ng > 1:
            blk.rect("GatPoly", xg0, w + 0.20, xg1 + (ng - 1) * fp, w + 0.62, cell)
        cx = xg0 + 0.12
        while cx + 0.16 <= xg1 - 0.12 + 1e-9:
            blk.rect("Cont", cx, w + 0.38, cx + 0.16, w + 0.54, cell)
            cx += 0.36
        blk.rect("Metal1", xg0 + 0.10, w + 0.33, xg1 - 0.10, w + 0.59, cell)

        # sources down to the tie strip
        for xs in sources:
            blk.rect("Metal1", xs - 0.08, -TIE_GAP - 0.3, xs + 0.08, 0.1, cell)
        if role == "D":
            for xs in stripes:
                blk.rect("Metal1", xs - 0.08, w - 0.1, xs + 0.08, w + 0.59, cell)
            blk.rect("Metal1", x + 0.07, w + 0.33, x + aw - 0.07, w + 0.59, cell)
            continue

        # drain and gate up to their tracks
        gate, drain = roles[role]
        yd, yg = track_y[drain], track_y[gate]
        xd = drains[-1]
        for xs in drains:
            blk.rect("Metal1", xs - 0.08, w - 0.1, xs + 0.08, yd, cell)
            blk.via(xs, yd, "Metal1", "Metal2", cell)
        xgc = (xg0 + xg1) / 2
        blk.rect("Metal1", xgc - 0.10, w + 0.33, xgc + 0.10, yg, cell)
        blk.via(xgc, yg, "Metal1", "Metal2", cell)

    # tracks
    for net, y in track_y.items():
        blk.rect("Metal2", -0.5, y - TRACK_W / 2, width + 0.5, y + TRACK_W / 2, cell)

    # tie strip, also the source bus
    ty0 = -TIE_GAP - TIE_W
    tie = "ntap1" if kind == "pmos" else "ptap1"
    blk.pcell(tie, {"w": f"{width:.2f}u", "l": f"{TIE_W}u"}, cell, 0, ty0)

    # implant, well and thick oxide in one piece over the row
    blk.rect("ThickGateOx", -0.62, -0.62, width + 0.62, w + 0.82, cell)
    if kind == "pmos":
        blk.rect("pSD", -0.18, -0.40, width + 0.18, w + 0.80, cell)
        blk.rect("NWell", -0.62, ty0 - 0.40, width + 0.62, w + 0.82, cell)
    top = max(track_y.values()) + TRACK_W / 2 if tracks else w + 0.82
    return cell, {"width": width, "tracks": track_y, "tie": (ty0, ty0 + TIE_W),
                  "top": top, "bottom": ty0 - 0.4, "well_top": w + 0.82}


def kit_cell(blk, name):
    """A fixed cell of the kit (sg13g2_pr.gds), copied into the block's layout."""
    src = db.Layout()
    src.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    target = blk.ly.create_cell(name)
    target.copy_tree(src.cell(name))
    return target


# ---------------------------------------------------------------------------------------------
# CTAT branch: feed PMOS, npn13G2 diode, rhigh ladder with its fine string and trim tree

LONG_UNITS = 33      # of the ladder's 35 units, the other two being the fine string
R_W, R_L = 0.5, 143.0
R_PITCH = 1.6        # rhigh bodies 1.1 um apart

# Last long unit above the fine string, counted from VBE. The string joins the bottom ends of
# slots FINE_AT and FINE_AT + 1, so FINE_AT must be even.
FINE_AT = 10

# VDIV divider between the tree's output and F32, in the ladder's row after its right dummy:
# 8 units from TAP, then 12 to F32, and a dummy of its own
DIVIDER_TAP, DIVIDER_F32 = 8, 12

SEGMENTS = 64        # fine string, 1/32 of a unit each
SEG_W, SEG_L = 2.8, 28.85
SEG_PITCH = 3.7      # bodies 0.9 um apart, for SalBlock's 0.42 um space (Sal.b)
LEVELS = 6           # trim tree, one level a code bit, T0 nearest the string
SW_W, SW_L = 0.3, 0.45
INV_P_W, INV_P_L = 0.6, 0.4

# DAC of the feed: switch size, the 1.75u/8u unit, the units' order in their row (F fixed, E bit 5,
# C bit 4, B bit 3), the longer units of bits 0 to 2 with their rows' x, and the gate lines' x
DAC_SW_W, DAC_SW_L = 0.6, 0.4
DAC_W, DAC_L = 1.75, 8.0
DAC_UNITS = "FEFCEFBECFEF"
DAC_X0 = -30.0
DAC_LONG = [(64.0, -30.0), (32.0, -20.0), (16.0, -18.0)]
DAC_GATE_X0, DAC_PITCH = -4.0, 4.0

# Trim tree rows, heights from the bottom of a switch's Activ
TERMINAL_VIA = 1.75  # top terminal to the Metal2 drop
TRACK_T = 2.5        # code line, Metal3
TRACK_TB = 3.3       # its complement
JOIN_UPPER = -0.9    # Metal2 joining the two outputs of a selector, upper half of the string
JOIN_LOWER = -1.6    # Metal1 for the lower half, under the upper half's vias
STRIP_Y = -3.2       # substrate tie strip under the row, 1 um high
ROW_PITCH = 7.0      # keeps a gate's Metal1 pad at TRACK_TB 0.3 um under the next row's strip


def upright_mos(blk, kind, w, l, x, y, up_to, down_to):
    """A MOS turned upright: Activ centred on x from y up, one terminal at each end and the gate
    contact on the right. The terminals' Metal1 runs to up_to and down_to; returns the gate's x, y."""
    pc = "pmosHV" if kind == "pmos" else "nmosHV"
    blk.pcell(pc, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, None, x + w / 2, y, rot=1)
    top = y + l + 0.45                              # top contact's lower edge
    blk.rect("Metal1", x - 0.1, top, x + 0.1, up_to)
    blk.rect("Metal1", x - 0.1, down_to, x + 0.1, y + 0.23)

    # gate head to the right of the Activ
    xg, yg = x + w / 2 + 0.5, y + 0.34 + l / 2
    blk.rect("GatPoly", x + w / 2, y + 0.34, xg + 0.15, y + 0.34 + l)
    blk.rect("Cont", xg - 0.08, yg - 0.08, xg + 0.08, yg + 0.08)
    return xg, yg


def gate_up(blk, xg, yg, y):
    """Gate contact up to the Metal3 track at y."""
    blk.rect("Metal1", xg - 0.13, yg - 0.13, xg + 0.13, y + 0.2)
    blk.via(xg, y, "Metal1", "Metal3")


def build_ctat(ly):
    blk = Block(ly, "ctat")
    assert FINE_AT % 2 == 0

    # long units, dummies in the end slots
    # Slot k joins slot k + 1 at the top for odd k and at the bottom for even k, so the ladder
    # snakes through the row on short jumpers. The fine string takes the place of one bottom jumper.
    # The divider's slots follow the ladder's right dummy and snake by the same rule, so TAP
    # enters at the bottom of its first slot, VDIV is the bottom join after DIVIDER_TAP units and
    # F32 enters at the bottom of its last slot.
    divider = LONG_UNITS + 2
    slots = divider + DIVIDER_TAP + DIVIDER_F32 + 1
    ybot, ytop = -0.28, R_L + 0.28       # centres of the rhigh contact pads
    for k in range(slots):
        blk.pcell("rhigh", {"w": f"{R_W}u", "l": f"{R_L}u", "b": "0"}, None, k * R_PITCH, 0)
    xc = [k * R_PITCH + R_W / 2 for k in range(slots)]
    joins = [k for k in range(1, LONG_UNITS) if k != FINE_AT]
    joins += range(divider, slots - 2)
    for k in joins:
        y = ytop if k % 2 else ybot
        blk.rect("Metal1", xc[k] - 0.23, y - 0.13, xc[k + 1] + 0.23, y + 0.13)
    assert divider % 2 == 1 and DIVIDER_TAP % 2 == 0 and DIVIDER_F32 % 2 == 0

    # substrate ties under and over the ladder
    strip_w = slots * R_PITCH + 40.0
    yb0, yt0 = -4.0, R_L + 3.0
    blk.pcell("ptap1", {"w": f"{strip_w:.2f}u", "l": "1u"}, None, -1.0, yb0)
    blk.pcell("ptap1", {"w": f"{slots * R_PITCH + 2.4:.2f}u", "l": "1u"}, None, -1.0, yt0)
    # dummies to VSS
    for k in (0, divider - 1, slots - 1):
        blk.rect("Metal1", xc[k] - 0.23, yb0 + 0.5, xc[k] + 0.23, ybot + 0.13)
        blk.rect("Metal1", xc[k] - 0.23, ytop - 0.13, xc[k] + 0.23, yt0 + 0.5)
    # ladder foot, the last long unit ends at the top
    blk.rect("Metal1", xc[LONG_UNITS] - 0.23, ytop - 0.13, xc[LONG_UNITS] + 0.23, yt0 + 0.5)
    # strips joined
    xj = slots * R_PITCH + 0.2
    blk.rect("Metal1", xj, yb0 + 0.1, xj + 1.0, yt0 + 0.9)

    # VBE from unit 1, under the bottom strip
    yvbe = yb0 - 2.0
    blk.via(xc[1], ybot, "Metal1", "Metal2")
    blk.rect("Metal2", xc[1] - 0.2, yvbe, xc[1] + 0.2, ybot)

    # fine string in two rows under the ladder
    # Segments 0 to 31 run left to right in the lower row from L12, and 32 to 63 come back in the
    # upper row to L10. The upper row sits half a pitch to the left, so that its taps drop on
    # Metal2 over the middle of the lower row's segments and land between the lower half's taps.
    half = SEGMENTS // 2
    xf = 1.0
    y_route = -8.0                       # Metal3 from L10 to the ladder, L12's 0.8 um lower
    y_upper = y_route - 2.8 - SEG_L - 1.63
    y_lower = y_upper - 3.0 - SEG_L - 1.63
    row_x = (xf + SEG_PITCH / 2, xf)     # lower, upper
    row_y = (y_lower, y_upper)
    for row in (0, 1):
        for slot in range(half + 2):
            blk.pcell("rhigh", {"w": f"{SEG_W}u", "l": f"{SEG_L}u", "b": "0"}, None,
                      row_x[row] + slot * SEG_PITCH, row_y[row])

    def head_y(row, top):
        return row_y[row] + SEG_L + 0.28 if top else row_y[row] - 0.28

    def slot_mid(row, slot):
        return row_x[row] + slot * SEG_PITCH + SEG_W / 2

    def gap_x(row, slot):
        return row_x[row] + slot * SEG_PITCH + (SEG_W + SEG_PITCH) / 2

    def seg_slot(s):
        return (0, s + 1) if s < half else (1, SEGMENTS - s)

    def node(n):
        """Where node n lies, in the gap between segments n - 1 and n (node 32 in the upper row)."""
        if n < half:
            return gap_x(0, n), head_y(0, n % 2 == 0)
        return gap_x(1, SEGMENTS - n), head_y(1, n % 2 == 1)

    # segments joined at alternate ends, the fold on Metal2 over the middle tie strip
    for n in range(1, SEGMENTS):
        if n == half:
            continue
        y = node(n)[1]
        xa, xb = slot_mid(*seg_slot(n - 1)), slot_mid(*seg_slot(n))
        blk.rect("Metal1", min(xa, xb), y - 0.13, max(xa, xb), y + 0.13)
    x_fold, y_fold = gap_x(0, half), head_y(0, True)
    for s, x, y in ((0, *node(0)), (half - 1, x_fold, y_fold), (half, *node(half)),
                    (SEGMENTS - 1, *node(SEGMENTS))):
        xs = slot_mid(*seg_slot(s))
        blk.rect("Metal1", min(x, xs) - 0.2, y - 0.13, max(x, xs) + 0.2, y + 0.13)
    blk.via(x_fold, y_fold, "Metal1", "Metal2")
    blk.rect("Metal2", node(half)[0] - 0.15, y_fold - 0.15, x_fold, y_fold + 0.15)

    # ties over, between and under the rows, dummies to them
    x_last = row_x[0] + (half + 1) * SEG_PITCH + SEG_W
    x_inv_n = x_last + 2.5
    x_inv_p = x_inv_n + 4.0                     # keeps the n-well 2.65 um from the NMOS Activ
    x_strip0, x_strip1 = xf - 3.0, x_inv_n + 1.5
    strip_len = f"{x_strip1 - x_strip0:.2f}u"
    strips = (y_lower - 3.0, y_upper - 3.0, y_upper + SEG_L + 1.63)
    for y in strips:
        blk.pcell("ptap1", {"w": strip_len, "l": "1u"}, None, x_strip0, y)
    for row in (0, 1):
        for slot in (0, half + 1):
            x = slot_mid(row, slot)
            blk.rect("Metal1", x - 0.23, head_y(row, True) - 0.13, x + 0.23,
                     strips[row + 1] + 0.5)
            blk.rect("Metal1", x - 0.23, strips[row] + 0.5, x + 0.23, head_y(row, False) + 0.13)

    # string ends up to the ladder on Metal3
    # L12 climbs in the upper row's second gap, over node 63's Metal2, so that it does not cross
    # L10's route.
    x10, y10 = node(SEGMENTS)
    x12, y12 = node(0)
    x12_up = node(SEGMENTS - 1)[0]
    blk.via(x10, y10, "Metal1", "Metal3")
    blk.via(x12, y12, "Metal1", "Metal3")
    blk.rect("Metal3", x12 - 0.2, y12 - 0.2, x12_up + 0.2, y12 + 0.2)
    for x, y, y_turn, slot in ((x10, y10, y_route, FINE_AT),
                               (x12_up, y12, y_route - 0.8, FINE_AT + 1)):
        blk.rect("Metal3", x - 0.2, y, x + 0.2, y_turn + 0.2)
        blk.rect("Metal3", min(x, xc[slot]) - 0.2, y_turn - 0.2, max(x, xc[slot]) + 0.2,
                 y_turn + 0.2)
        blk.rect("Metal3", xc[slot] - 0.2, y_turn - 0.2, xc[slot] + 0.2, ybot)
        blk.via(xc[slot], ybot, "Metal1", "Metal3")

    # trim tree, level L in a row of its own under the string
    # Both halves of the string share the rows. Switch j of level L sits under tap 2^L j of its
    # half and takes its input on Metal2 from the tap or from the level above. The outputs of a
    # pair join on Metal1 in the lower half and on Metal2 in the upper, at two heights, and drop
    # at the even switch. The sign bit's selector joins the two halves.
    y_rows = [y_lower - 6.8 - level * ROW_PITCH for level in range(LEVELS)]
    for level, y0 in enumerate(y_rows):
        last = level == LEVELS - 1
        count = 1 if last else half >> level
        for upper in (0, 1):
            join = JOIN_LOWER if upper == 0 or last else JOIN_UPPER
            for j in range(count):
                n = upper * half + (j << level)
                x = node(n)[0]
                if level == 0:
                    top_from = node(n)[1]
                    blk.via(x, top_from, "Metal1", "Metal2")
                else:
                    top_from = y_rows[level - 1] + (JOIN_UPPER if upper else JOIN_LOWER)
                blk.rect("Metal2", x - 0.15, y0 + TERMINAL_VIA, x + 0.15, top_from)
                blk.via(x, y0 + TERMINAL_VIA, "Metal1", "Metal2")
                xg, yg = upright_mos(blk, "nmos", SW_W, SW_L, x, y0, y0 + TERMINAL_VIA + 0.2,
                                     y0 + join)

                # Selectors pass their even input on the complement, except the sign bit's.
                on_complement = upper if last else j % 2 == 0
                gate_up(blk, xg, yg, y0 + (TRACK_TB if on_complement else TRACK_T))
                if last:
                    continue
                if upper:
                    blk.via(x, y0 + join, "Metal1", "Metal2")
                    if j % 2:
                        x_pair = node(n - (1 << level))[0]
                        blk.rect("Metal2", min(x, x_pair) - 0.15, y0 + join - 0.15,
                                 max(x, x_pair) + 0.15, y0 + join + 0.15)
                elif j % 2:
                    blk.rect("Metal1", node(n - (1 << level))[0] - 0.1, y0 + join - 0.15,
                             x + 0.1, y0 + join + 0.15)
                else:
                    blk.via(x, y0 + join, "Metal1", "Metal2")
        if last:
            blk.rect("Metal1", node(0)[0] - 0.1, y0 + JOIN_LOWER - 0.15, node(half)[0] + 0.1,
                     y0 + JOIN_LOWER + 0.15)

        # complement of the code line, at the row's right end
        for kind, w, l, x, down_to in (("nmos", SW_W, SW_L, x_inv_n, y0 + STRIP_Y + 0.5),
                                       ("pmos", INV_P_W, INV_P_L, x_inv_p, y0 - 0.65)):
            xg, yg = upright_mos(blk, kind, w, l, x, y0, y0 + TRACK_TB + 0.2, down_to)
            gate_up(blk, xg, yg, y0 + TRACK_T)
            blk.via(x, y0 + TRACK_TB, "Metal1", "Metal3")
        blk.rect("Metal1", x_inv_p - 0.1, y0 - 0.65, x_inv_p + 2.5, y0 - 0.35)

        # code line and complement, tie strip, thick oxide over the row
        x_left = x_strip0 - 1.0
        for y in (TRACK_T, TRACK_TB):
            blk.rect("Metal3", x_left, y0 + y - 0.15, xg + 0.3, y0 + y + 0.15)
        blk.label("Metal3", f"T{level}", x_left + 0.3, y0 + TRACK_T)
        blk.pcell("ptap1", {"w": strip_len, "l": "1u"}, None, x_strip0, y0 + STRIP_Y)
        blk.rect("ThickGateOx", node(0)[0] - 1.0, y0 - 0.65, x_inv_p + 1.3, y0 + 1.75)

    # TAP from the sign bit's selector to the divider's first slot, on Metal4
    y_last = y_rows[-1]
    x_tap, y_tap = node(0)[0], y_last - 3.6
    blk.via(x_tap, y_last + JOIN_LOWER, "Metal1", "Metal2")
    blk.rect("Metal2", x_tap - 0.15, y_tap, x_tap + 0.15, y_last + JOIN_LOWER)
    blk.via(x_tap, y_tap, "Metal2", "Metal4")
    blk.rect("Metal4", x_tap - 0.2, y_tap, x_tap + 0.2, ybot + 0.2)
    blk.rect("Metal4", x_tap - 0.2, ybot - 0.2, xc[divider] + 0.2, ybot + 0.2)
    blk.via(xc[divider], ybot, "Metal1", "Metal4")

    # F32 from its drop to the tree, over the lower row, to the divider's last slot
    x32, y32 = node(half)[0], y_lower + SEG_L / 2
    blk.via(x32, y32, "Metal2", "Metal4")
    blk.rect("Metal4", x32 - 0.2, y32, x32 + 0.2, ybot + 0.2)
    blk.rect("Metal4", xc[slots - 2] - 0.2, ybot - 0.2, x32 + 0.2, ybot + 0.2)
    blk.via(xc[slots - 2], ybot, "Metal1", "Metal4")

    # VDIV at the divider's middle join
    k_vdiv = divider + DIVIDER_TAP - 1
    blk.label("Metal1", "VDIV", (xc[k_vdiv] + xc[k_vdiv + 1]) / 2, ybot)

    # inverters' well and its tie, VDD
    y_well0, y_well1 = y_rows[-1] - 1.5, y_rows[0] + 2.0
    blk.rect("NWell", x_inv_p - 1.2, y_well0, x_inv_p + 3.5, y_well1)
    x_ntap = x_inv_p + 2.0
    blk.pcell("ntap1", {"w": "1u", "l": f"{y_well1 - y_well0 - 1.0:.2f}u"}, None, x_ntap,
              y_well0 + 0.5)

    # every tie strip to VSS on the left
    blk.rect("Metal1", x_strip0 + 0.2, y_rows[-1] + STRIP_Y + 0.1, -0.5, yb0 + 0.5)

    # npn13G2, the kit's fixed cell
    npn = kit_cell(blk, "npn13G2")
    xq, yq = slots * R_PITCH + 8.0, yb0 + 8.0
    blk.cell.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(xq, yq)))
    # base and collector joined over the emitter
    blk.rect("Metal1", xq - 0.2, yq - 2.2, xq + 0.2, yq - 1.02)
    blk.rect("Metal1", xq - 0.2, yq + 1.01, xq + 0.2, yq + 2.2)
    blk.via(xq, yq - 2.0, "Metal1", "Metal3")
    blk.via(xq, yq + 2.0, "Metal1", "Metal3")
    blk.rect("Metal3", xq - 0.2, yvbe - 0.2, xq + 0.2, yq + 2.2)
    blk.via(xq, yvbe, "Metal2", "Metal3")
    blk.rect("Metal2", xc[1] - 0.2, yvbe - 0.2, xq + 0.2, yvbe + 0.2)
    blk.label("Metal3", "VBE", xq, yq + 1.5)
    # emitter to the bottom strip
    blk.rect("Metal2", xq - 3.6, yq - 0.3, xq - 0.9, yq + 0.3)
    blk.via(xq - 3.6, yq, "Metal1", "Metal2")
    blk.rect("Metal1", xq - 3.8, yb0 + 0.5, xq - 3.4, yq + 0.2)
    blk.label("Metal1", "VSS", 0.0, yb0 + 0.5)

    # DAC switches in a row under the tree, one a bit
    # Each level's own line (the complement, or T5 itself for bit 5) runs left along its track
    # and down to its switch on Metal4.
    x_gate = [DAC_GATE_X0 - DAC_PITCH * bit for bit in range(LEVELS)]
    y_sw = y_last - 10.0
    y_bus, y_drop, y_vdd = y_sw + 1.75, y_sw - 0.8, y_sw + 2.8
    for bit, y0 in enumerate(y_rows):
        y_line = y0 + (TRACK_T if bit == LEVELS - 1 else TRACK_TB)
        blk.rect("Metal3", x_gate[bit] - 0.2, y_line - 0.15, x_left, y_line + 0.15)
        blk.via(x_gate[bit], y_line, "Metal3", "Metal4")
        x_sw = x_gate[bit] - 0.8
        xg, yg = upright_mos(blk, "pmos", DAC_SW_W, DAC_SW_L, x_sw, y_sw, y_bus + 0.2, y_drop - 0.2)
        blk.via(xg, yg, "Metal1", "Metal4")
        blk.rect("Metal4", xg - 0.2, yg, xg + 0.2, y_line)
        blk.via(x_sw, y_bus, "Metal1", "Metal2")
        blk.via(x_sw, y_drop, "Metal1", "Metal3")
    # The well's tie sits between bits 3 and 2, within 20 um of every switch (LU.a).
    x_first = x_gate[-1] - 0.8
    x_sw_tap = (x_gate[3] + x_gate[2]) / 2 - 0.4
    blk.rect("NWell", x_first - 1.2, y_sw - 2.6, x_gate[0] + 0.6, y_sw + 2.2)
    blk.rect("ThickGateOx", x_first - 1.0, y_sw - 0.65, x_gate[0] + 0.5, y_sw + 1.75)
    blk.pcell("ntap1", {"w": "1u", "l": "1u"}, None, x_sw_tap - 0.5, y_sw - 2.2)
    blk.via(x_sw_tap, y_sw - 1.7, "Metal1", "Metal3")
    blk.rect("Metal3", x_sw_tap - 0.2, y_sw - 1.7, x_sw_tap + 0.2, y_vdd)

    # VBE: the switches' bus up to the ladder's VBE on Metal4
    x_riser = 1.0
    blk.rect("Metal2", x_first - 0.3, y_bus - 0.15, x_riser + 0.2, y_bus + 0.15)
    blk.via(x_riser, y_bus, "Metal2", "Metal4")
    blk.rect("Metal4", x_riser - 0.2, y_bus, x_riser + 0.2, yvbe + 0.2)
    blk.rect("Metal4", x_riser - 0.2, yvbe - 0.2, xc[1] + 0.2, yvbe + 0.2)
    blk.via(xc[1], yvbe, "Metal2", "Metal4")

    # DAC sources under the switches: the 1.75u/8u units for the fixed part and bits 5 to 3,
    # then one longer unit a row for bits 2 to 0
    unit_roles = {"F": ("PB", "VBE"), "E": ("PB", "D5"), "C": ("PB", "D4"), "B": ("PB", "D3")}
    rows = [(mos_row(blk, "ctat_dac", "pmos", DAC_W, DAC_L, "D" + DAC_UNITS + "D", unit_roles,
                     ["VBE", "D5", "D4", "D3", "PB"]), DAC_X0)]
    for bit, (length, x0) in enumerate(DAC_LONG):
        rows.append((mos_row(blk, f"ctat_dac_bit{bit}", "pmos", DAC_W, length, "A",
                             {"A": ("PB", f"D{bit}")}, [f"D{bit}", "PB"]), x0))
    rows[1:] = rows[:0:-1]                 # bit 2 nearest the units, bit 0 last
    y_top = y_sw - 2.5
    placed = []
    for (cell, g), x0 in rows:
        y0 = y_top - g["top"]
        blk.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
        placed.append((g, x0, y0))
        y_top = y0 + g["bottom"] - 2.5

    # drains of each bit down to its track, VBE up to the bus, PB and VDD to columns on the left
    for bit in range(LEVELS):
        net = f"D{bit}"
        g, x0, y0 = next(row for row in placed if net in row[0]["tracks"])
        x_sw = x_gate[bit] - 0.8
        assert x0 < x_sw < x0 + g["width"]
        y_track = y0 + g["tracks"][net]
        blk.rect("Metal3", x_sw - 0.2, y_track, x_sw + 0.2, y_drop)
        blk.via(x_sw, y_track, "Metal2", "Metal3")
    g, x0, y0 = placed[0]
    x_vbe = 0.0
    blk.via(x_vbe, y0 + g["tracks"]["VBE"], "Metal2", "Metal3")
    blk.rect("Metal3", x_vbe - 0.2, y0 + g["tracks"]["VBE"], x_vbe + 0.2, y_bus)
    blk.via(x_vbe, y_bus, "Metal2", "Metal3")
    blk.label("Metal2", "PB", x0 - 0.3, y0 + g["tracks"]["PB"])
    x_pb, x_vl = DAC_X0 - 4.0, DAC_X0 - 6.0
    for g, x0, y0 in placed:
        y_pb = y0 + g["tracks"]["PB"]
        blk.rect("Metal2", x_pb - 0.2, y_pb - TRACK_W / 2, x0, y_pb + TRACK_W / 2)
        blk.via(x_pb, y_pb, "Metal2", "Metal3")
        ty0, ty1 = g["tie"]
        y_tie = y0 + (ty0 + ty1) / 2
        blk.rect("Metal1", x_vl - 0.2, y0 + ty0 + 0.1, x0 + 0.5, y0 + ty1 - 0.1)
        blk.via(x_vl, y_tie, "Metal1", "Metal3")
    g, x0, y0 = placed[0]
    blk.rect("Metal3", x_pb - 0.2, placed[-1][2] + placed[-1][0]["tracks"]["PB"], x_pb + 0.2,
             y0 + g["tracks"]["PB"])
    blk.rect("Metal3", x_vl - 0.2, placed[-1][2] + sum(placed[-1][0]["tie"]) / 2, x_vl + 0.2,
             y_vdd + 0.2)

    # VDD: the DAC's column, the switches' tie and the inverters' tie on one Metal3 line
    x_up = x_ntap + 0.5
    blk.rect("Metal3", x_vl - 0.2, y_vdd - 0.2, x_up + 0.2, y_vdd + 0.2)
    blk.via(x_up, y_rows[0] + 1.0, "Metal1", "Metal3")
    blk.rect("Metal3", x_up - 0.2, y_vdd - 0.2, x_up + 0.2, y_rows[0] + 1.0)
    blk.label("Metal3", "VDD", x_up, y_rows[0] + 0.5)
    return blk

# ---------------------------------------------------------------------------------------------
# PTAT stack: three cells in one column, cell 1 at the bottom

# Pair patterns, one string a row
# Cell 3 puts 7 inputs among 50 outputs in three rows of 19, point-symmetric about the middle unit.
PAIR_12 = [unit_positions(4, 13)]
PAIR_3 = grid_positions(19, [(-1, -6), (-1, 6), (0, -3), (0, 0), (0, 3), (1, -6), (1, 6)])

# Per cell: tail units, pair rows with (w a finger, l, ng), mirror (A, B, w a finger, l, ng)
# and the compensation cap. Fingers of 10 and 12.5 um keep every Activ within 20 um of its tie.
CELLS = [
    {"tails": 1, "pair": (PAIR_12, 7.5, 3.0, 1), "mirror": (2, 1, 10.0, 6.0, 2), "cap": True},
    {"tails": 1, "pair": (PAIR_12, 7.5, 3.0, 1), "mirror": (2, 1, 10.0, 6.0, 2), "cap": True},
    {"tails": 7, "pair": (PAIR_3, 12.5, 2.0, 2), "mirror": (7, 7, 17.0, 3.0, 1), "cap": False},
]
CAP = 30.0           # cap_cmim side, 1.35 pF
WELL_GAP = 2.5       # n-well to n-well of another net
ROW_GAP = 2.0        # a row's last shape to the next row's well or tie
PAIR_GAP = 0.8       # a pair row's tracks to the next pair row's tie, in the same well


def build_ptat(ly):
    blk = Block(ly, "ptat")

    # rows
    cells = []
    for c, spec in enumerate(CELLS):
        tail = mos_row(blk, f"ptat_c{c + 1}_tail", "pmos", 8.0, 8.0,
                       "D" + "A" * spec["tails"] + "D", {"A": ("PB", "TAIL")}, ["PB", "TAIL"])
        patterns, w, l, ng = spec["pair"]
        pairs = [mos_row(blk, f"ptat_c{c + 1}_pair{r + 1}", "pmos", w, l, "D" + p + "D",
                         {"A": ("IN", "D1"), "B": ("OUT", "OUT")}, ["IN", "D1", "OUT"], ng)
                 for r, p in enumerate(patterns)]
        na, nb, w, l, ng = spec["mirror"]
        mirror = mos_row(blk, f"ptat_c{c + 1}_mirror", "nmos", w, l,
                         "D" + unit_positions(na, nb) + "D",
                         {"A": ("D1", "D1"), "B": ("D1", "OUT")}, ["D1", "OUT"], ng)
        cells.append((tail, pairs, mirror))
    half = max(g["width"] for t, p, m in cells for _, g in [t, m] + p) / 2

    # side columns: quiet nets on the left, supplies on the right
    x_vcore = -half - 2.0
    x_chain = x_vcore - 1.0
    x_cap = x_chain - 32.5           # the cap's Metal5 island lands on the chain
    x_vss = x_cap - 3.0
    x_d1 = half + 2.0
    x_pb = half + 4.0
    x_vdd = half + 6.0

    def place(row, y, flip=False):
        cell, g = row
        x = -g["width"] / 2
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, y)) if flip else db.DTrans(x, y)
        blk.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return x

    def track(y, x_from, x_to, via_x, to="Metal3"):
        blk.rect("Metal2", min(x_from, x_to) - 0.2, y - TRACK_W / 2, max(x_from, x_to) + 0.2,
                 y + TRACK_W / 2)
        blk.via(via_x, y, "Metal2", to)

    y = 0.0
    chain = []                       # chain segments (y from, y to)
    y_out_prev = -2.0
    for c, (tail, pairs, mirror) in enumerate(cells):
        (tc, tg), (mc, mg) = tail, mirror

        # tail row, tie at the bottom
        yt = y - tg["bottom"]
        xt = place(tail, yt)

        # pair rows over it, in one well of their own
        yp = yt + tg["well_top"] + WELL_GAP - pairs[0][1]["bottom"]
        y_rows = []
        for cell, g in pairs:
            y_rows.append(yp)
            place((cell, g), yp)
            yp += g["top"] + PAIR_GAP + TIE_GAP + TIE_W
        top_g = pairs[-1][1]
        blk.rect("NWell", -pairs[0][1]["width"] / 2 - 0.62, y_rows[0], pairs[0][1]["width"] / 2
                 + 0.62, y_rows[-1])

        # mirror row turned over, its tracks just over the last pair row's
        y_pair_out = y_rows[-1] + top_g["tracks"]["OUT"]
        ym = y_pair_out + TRACK_P + mg["tracks"]["OUT"]
        xm = place(mirror, ym, flip=True)

        # TAIL: the tail row's drain track up to the first pair tie, and tie to tie at both ends
        y_tail = yt + tg["tracks"]["TAIL"]
        ties = [yr + (g["tie"][0] + g["tie"][1]) / 2 for yr, (_, g) in zip(y_rows, pairs)]
        for k in range(4):
            xk = xt + tg["width"] * (k + 0.5) / 4
            blk.via(xk, y_tail, "Metal1", "Metal2")
            blk.rect("Metal1", xk - 0.2, y_tail, xk + 0.2, ties[0])
        half_pair = pairs[0][1]["width"] / 2
        for xk in (-half_pair - 0.6, half_pair - 0.3):
            blk.rect("Metal1", xk, ties[0], xk + 0.9, ties[-1])

        # VDD: the tail's tie strip to the right column
        y_vdd = yt + (tg["tie"][0] + tg["tie"][1]) / 2
        blk.rect("Metal1", xt + tg["width"] - 0.5, y_vdd - 0.4, x_vdd + 0.2, y_vdd + 0.4)
        blk.via(x_vdd, y_vdd, "Metal1", "Metal3")

        # PB: the tail's gate track to the right column
        track(yt + tg["tracks"]["PB"], xt + tg["width"], x_pb, x_pb)

        # D1: every pair row's and the mirror's tracks joined at the right
        y_d1 = [yr + g["tracks"]["D1"] for yr, (_, g) in zip(y_rows, pairs)]
        for yy in y_d1:
            track(yy, half_pair, x_d1, x_d1)
        y_d1.append(ym - mg["tracks"]["D1"])
        track(y_d1[-1], mg["width"] / 2, x_d1, x_d1)
        blk.rect("Metal3", x_d1 - 0.2, y_d1[0], x_d1 + 0.2, y_d1[-1])

        # IN to the chain, OUT to the chain or, in the last cell, to the VCORE column
        x_out = x_vcore if c == len(cells) - 1 else x_chain
        y_in = [yr + g["tracks"]["IN"] for yr, (_, g) in zip(y_rows, pairs)]
        y_out = [yr + g["tracks"]["OUT"] for yr, (_, g) in zip(y_rows, pairs)]
        for yy in y_in:
            track(yy, -half_pair, x_chain, x_chain)
        for yy in y_out:
            track(yy, -half_pair, x_out, x_out)
        y_out.append(ym - mg["tracks"]["OUT"])
        track(y_out[-1], -mg["width"] / 2, x_out, x_out)
        chain.append((y_out_prev, y_in[-1]))
        y_out_prev = y_out[0]
        y_out_span = (y_out[0], y_out[-1])

        # VSS: the mirror's tie strip to the left column
        y_vss = ym - (mg["tie"][0] + mg["tie"][1]) / 2
        blk.rect("Metal1", x_vss - 0.2, y_vss - 0.4, xm + 0.5, y_vss + 0.4)
        blk.via(x_vss, y_vss, "Metal1", "Metal3")

        # compensation cap: top plate (TopMetal1) to the chain, bottom plate to VSS
        if CELLS[c]["cap"]:
            yo = y_out[0]
            yc = yo - CAP / 2
            blk.pcell("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, None, x_cap, yc)
            xi = x_cap + 32.5
            blk.rect("TopMetal1", x_cap + CAP - 1.5, yo - 1.0, xi + 1.0, yo + 1.0)
            blk.rect("Metal5", xi - 0.6, yo - 0.6, xi + 0.6, yo + 0.6)
            blk.rect("TopVia1", xi - 0.21, yo - 0.21, xi + 0.21, yo + 0.21)
            blk.via(xi, yo, "Metal3", "Metal5")
            blk.rect("Metal5", x_vss - 0.3, yc + 1.0, x_cap, yc + 3.0)
            blk.via(x_vss, yc + 2.0, "Metal3", "Metal5")
        y = ym - mg["bottom"] + ROW_GAP

    # columns
    for y0, y1 in chain:
        blk.rect("Metal3", x_chain - 0.2, y0, x_chain + 0.2, y1)
    blk.rect("Metal3", x_vcore - 0.2, y_out_span[0], x_vcore + 0.2, y + 2.0)
    for x in (x_vss, x_pb, x_vdd):
        blk.rect("Metal3", x - 0.2, -2.0, x + 0.2, y + 2.0)

    # ports
    blk.label("Metal3", "VDIV", x_chain, -1.8)
    blk.label("Metal3", "VCORE", x_vcore, y + 1.8)
    blk.label("Metal3", "VSS", x_vss, -1.8)
    blk.label("Metal3", "PB", x_pb, -1.8)
    blk.label("Metal3", "VDD", x_vdd, -1.8)
    return blk


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    for build in (build_ctat, build_ptat):
        ly = db.Layout()
        ly.dbu = 0.001
        blk = build(ly)
        # only the block and what it uses
        for c in [c for c in ly.each_cell() if c.is_top() and c.cell_index() != blk.cell.cell_index()]:
            c.delete()
        ly.write(os.path.join(out, blk.cell.name + ".gds"))
        print("wrote", os.path.join(out, blk.cell.name + ".gds"), blk.cell.dbbox())
