"""One stage's native NMOS array: rows of fingers on shared diffusion, dummies at both ends.

A row runs S D S D ... S from left to right, with the gates contacted at both ends by
poly bars, and met2 straps across the fingers that join the drains and the sources.
"""

from dataclasses import dataclass, field

from . import LayoutError, box, cuts, rule, snap_down
from . import layers as L
from .guard_ring import STRIPE

# S/D region between gates, a licon with its gate spacing on both sides
SD_WIDTH = rule(L.LICON_SIZE) + 2 * max(rule(L.LICON_TO_GATE), rule(L.DIFF_PAST_LICON_END))

# Gate bars, from the diffusion outwards
BAR_GAP = 200
BAR_HEIGHT = 500
BAR_TO_TAP = 300

# Contact columns stop this far inside the diffusion
CONTACT_INSET = 100
LI_INSET = CONTACT_INSET - rule(L.LI_PAST_LICON_END)
MET1_INSET = CONTACT_INSET - rule(L.MET1_PAST_MCON_END)
MET1_STRIP = rule(L.VIA1_SIZE) + 2 * rule(L.MET1_PAST_VIA1_END)

# Dummy head li
DUMMY_LI = rule(L.LICON_SIZE) + 2 * 40

# met2 straps across the fingers, drain and source in turn
STRAP_TARGET = 1200
STRAP_SPACE = 300
STRAP_MIN = rule(L.VIA2_SIZE) + 2 * rule(L.MET2_PAST_VIA2_END)

# The D met3 plate stops this far below the top gate bar's met3
PLATE_TO_BAR = rule(L.MET3_WIDE_SPACE)

# The band from the diffusion edge to the tap stripe beyond it
EDGE_TO_TAP = BAR_GAP + BAR_HEIGHT + BAR_TO_TAP

# Rows no wider than this keep all diffusion within the latch-up reach of a tap licon, less a margin
LATCHUP_MARGIN = 1000
LATCHUP_ROW_MOST = snap_down(2 * (rule(L.LATCHUP_REACH) - EDGE_TO_TAP - STRIPE // 2 - LATCHUP_MARGIN))

# Keep each finger's poly short. With rows of 20 um the gate's resistance took about 11 mV of swing at ss with high
# passives on the extracted core. Rows of 10 um gained 0.7 mV more than these but doubled an extracted run's time.
GATE_ROW_MOST = 13400
ROW_MOST = min(LATCHUP_ROW_MOST, GATE_ROW_MOST)


@dataclass
class Plan:
    """A row's columns in x from the row's left diffusion edge, all in nm."""
    regions: list = field(default_factory=list)   # (x0, x1, net) with net "S" or "D"
    gates: list = field(default_factory=list)     # (x0, x1, "active" or "dummy")
    width: int = 0

    @property
    def active(self):
        spans = [(x0, x1) for x0, x1, kind in self.gates if kind == "active"]
        return spans[0][0], spans[-1][1]


def plan(fingers, dummies, length, sd=SD_WIDTH):
    """Columns of a row: dummies, S D S ... S, dummies, all on one diffusion."""
    if fingers < 1 or dummies < 1:
        raise LayoutError(f"a row needs fingers and dummies, got {fingers} and {dummies}")
    # Refuse an odd count. Its row would end on a drain, where a native dummy conducts at VGS = 0.
    if fingers % 2:
        raise LayoutError(f"{fingers} fingers: an array takes an even finger count, so that both ends are sources")
    row = Plan()
    x = 0


    def region(net):
        nonlocal x
        row.regions.append((x, x + sd, net))
        x += sd

    def gate(kind):
        nonlocal x
        row.gates.append((x, x + length, kind))
        x += length

    region("S")
    for _ in range(dummies):
        gate("dummy")
        region("S")
    net = "D"
    for _ in range(fingers):
        gate("active")
        region(net)
        net = "S" if net == "D" else "D"
    for _ in range(dummies):
        gate("dummy")
        region("S")
    row.width = x
    return row


def row_widths(width):
    """Finger width split into rows short enough for the latch-up reach of the tap stripes."""
    count = -(-width // ROW_MOST)
    base = snap_down(width // count)
    widths = [base] * count
    for k in range((width - base * count) // 5):
        widths[k] += 5
    if min(widths) < rule(L.GATE_WIDTH_MIN):
        raise LayoutError(f"finger width {width} nm is below the {L.GATE_WIDTH_MIN} um minimum")
    return widths


def straps(width):
    """met2 straps across a row of this width: (y0, y1, net) from the bottom, S first."""
    count = max(2, (width + STRAP_SPACE) // (STRAP_TARGET + STRAP_SPACE))
    strap = snap_down((width - (count - 1) * STRAP_SPACE) // count)
    if strap < STRAP_MIN:
        raise LayoutError(f"row width {width} nm leaves no room for drain and source straps")
    rows = []
    for k in range(count):
        y0 = k * (strap + STRAP_SPACE)
        rows.append((y0, y0 + strap, "S" if k % 2 == 0 else "D"))
    return rows


def drain_span(row, x0):
    """Left and right ends of a row's drain straps."""
    edges = [x0 + x for rx0, rx1, net in row.regions if net == "D" for x in (rx0, rx1)]
    return min(edges) - STRAP_SPACE, max(edges) + STRAP_SPACE


def draw_row(cell, row, x0, y0, width, gate_column_x, source_end_x):
    """Draw one row with its left diffusion edge at x0 and bottom at y0; return its spans."""
    y1 = y0 + width
    licon = rule(L.LICON_SIZE)
    mcon = rule(L.MCON_SIZE)
    via1 = rule(L.VIA1_SIZE)

    # DIFFUSION, IMPLANTS, MARKS
    left, right = x0, x0 + row.width
    box(cell, L.DIFF, left, y0, right, y1)
    sdm = rule(L.SDM_PAST_DIFF)
    box(cell, L.NSDM, left - sdm, y0 - sdm, right + sdm, y1 + sdm)
    lvtn = rule(L.LVTN_PAST_GATE)
    box(cell, L.LVTN, left - lvtn, y0 - lvtn, right + lvtn, y1 + lvtn)
    lvid = rule(L.LVID_PAST_GATE)
    box(cell, L.LVID, left - lvid, y0 - lvid, right + lvid, y1 + lvid)

    # SOURCE AND DRAIN STRIPS
    for rx0, rx1, _ in row.regions:
        centre = x0 + (rx0 + rx1) // 2
        cuts(cell, L.LICON, licon, rule(L.LICON_SPACE),
             centre - licon // 2, y0 + CONTACT_INSET, centre + licon // 2, y1 - CONTACT_INSET)
        box(cell, L.LI, x0 + rx0, y0 + LI_INSET, x0 + rx1, y1 - LI_INSET)
        cuts(cell, L.MCON, mcon, rule(L.MCON_SPACE),
             centre - mcon // 2, y0 + CONTACT_INSET, centre + mcon // 2, y1 - CONTACT_INSET)
        box(cell, L.MET1, centre - MET1_STRIP // 2, y0 + MET1_INSET, centre + MET1_STRIP // 2, y1 - MET1_INSET)

    # GATES AND BARS
    ax0, ax1 = (x0 + value for value in row.active)
    bars = [(y0 - BAR_GAP - BAR_HEIGHT, y0 - BAR_GAP), (y1 + BAR_GAP, y1 + BAR_GAP + BAR_HEIGHT)]
    for gx0, gx1, _ in row.gates:
        box(cell, L.POLY, x0 + gx0, bars[0][0], x0 + gx1, bars[1][1])
    npc = rule(L.NPC_PAST_LICON)
    for by0, by1 in bars:
        middle = (by0 + by1) // 2
        box(cell, L.POLY, ax0, by0, ax1, by1)
        cuts(cell, L.LICON, licon, rule(L.LICON_SPACE),
             ax0 + rule(L.POLY_PAST_LICON_END), middle - licon // 2,
             ax1 - rule(L.POLY_PAST_LICON_END), middle + licon // 2)
        box(cell, L.NPC, left + row.gates[0][0], middle - licon // 2 - npc,
            left + row.gates[-1][1], middle + licon // 2 + npc)
        box(cell, L.LI, ax0, by0, ax1, by1)
        cuts(cell, L.MCON, mcon, rule(L.MCON_SPACE),
             ax0 + rule(L.MET1_PAST_MCON_END), middle - mcon // 2,
             ax1 - rule(L.MET1_PAST_MCON_END), middle + mcon // 2)
        box(cell, L.MET1, ax0, by0, ax1, by1)
        cuts(cell, L.VIA1, via1, rule(L.VIA1_SPACE),
             ax0 + rule(L.MET1_PAST_VIA1_END), middle - via1 // 2,
             ax1 - rule(L.MET1_PAST_VIA1_END), middle + via1 // 2)
        box(cell, L.MET2, gate_column_x, by0, ax1, by1)

    # DUMMY HEADS, tied by li to the tap stripes
    tap_middle = [bars[0][0] - BAR_TO_TAP - STRIPE // 2, bars[1][1] + BAR_TO_TAP + STRIPE // 2]
    for gx0, gx1, kind in row.gates:
        if kind != "dummy":
            continue
        centre = x0 + (gx0 + gx1) // 2
        for (by0, by1), tap in zip(bars, tap_middle):
            middle = (by0 + by1) // 2
            box(cell, L.LICON, centre - licon // 2, middle - licon // 2, centre + licon // 2, middle + licon // 2)
            box(cell, L.LI, centre - DUMMY_LI // 2, min(by0, tap), centre + DUMMY_LI // 2, max(by1, tap))

    # STRAPS
    drain_x0, drain_x1 = drain_span(row, x0)
    for sy0, sy1, net in straps(width):
        sy0, sy1 = y0 + sy0, y0 + sy1
        if net == "S":
            box(cell, L.MET2, left, sy0, source_end_x, sy1)
        else:
            box(cell, L.MET2, drain_x0, sy0, drain_x1, sy1)
        for rx0, rx1, region_net in row.regions:
            if region_net != net:
                continue
            centre = x0 + (rx0 + rx1) // 2
            cuts(cell, L.VIA1, via1, rule(L.VIA1_SPACE),
                 centre - via1 // 2, max(sy0, y0 + MET1_INSET) + rule(L.MET2_PAST_VIA1_END),
                 centre + via1 // 2, min(sy1, y1 - MET1_INSET) - rule(L.MET2_PAST_VIA1_END))
    return {"active": (ax0, ax1), "bars": bars}


def drain_vias(cell, row, x0, y0, width, plate_top):
    """via2 from the drain straps of a row up to the D met3 plate, which ends at plate_top."""
    via2 = rule(L.VIA2_SIZE)
    drain_x0, drain_x1 = drain_span(row, x0)
    end = rule(L.MET2_PAST_VIA2_END)
    for sy0, sy1, net in straps(width):
        if net != "D":
            continue
        top = min(y0 + sy1 - end, plate_top - rule(L.MET3_PAST_VIA2))
        if top - (y0 + sy0 + end) >= via2:
            cuts(cell, L.VIA2, via2, rule(L.VIA2_SPACE),
                 drain_x0 + end, y0 + sy0 + end, drain_x1 - end, top)
