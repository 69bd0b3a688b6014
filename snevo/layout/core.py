"""The esilro_core layout from the sizing record: two native NMOS stages, their MIM banks and the tap ring.

Stage 1 lies left of the VSS column and stage 2 is its mirror image on the right. In each
stage the FET rows sit at the bottom and the gate's MIM bank above them. Ports are met4 pads,
the drain's over its array, the gate's over its bank and VSS's down the middle.
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

from . import NM, LayoutError, box, cuts, label, nm, rule, snap_up
from . import fet_array, guard_ring, mim_bank
from . import layers as L
from .. import record

TOP = "esilro_core"
# The LVID mark makes a native device the 3.3 V one
DEVICE = "sky130_fd_pr__nfet_03v3_nvt"

# PADS, in nm
VSS_PAD = 3000
GATE_PAD = 3000
MIDDLE_HALF = VSS_PAD // 2 + rule(L.MET4_WIDE_SPACE)

# Sources reach this far into the VSS column, and the bank's bottom plate a little further
SOURCE_REACH = 500
PLATE_REACH = 600

# Gaps, in nm. The gate column reaches GATE_COLUMN each side of the ring's stripe. It carries the gate current of
# every row but the top one, so it is wide and strapped on met3.
GATE_COLUMN = 2500
OUTER_GAP = GATE_COLUMN + 600
BANK_GAP = rule(L.CAPM_TO_MET3) + 100
BANK_TO_RING = 300


def sizes(sizing):
    """The record's lengths in nm, checked against what the generators can draw."""
    if sizing["device"] != DEVICE:
        raise LayoutError(f"device {sizing['device']} is not {DEVICE}, the only one that the core draws")
    length = nm(sizing["length_um"], "length_um")
    width = nm(sizing["finger_width_um"], "finger_width_um")
    mim = sizing["mim"]
    unit = (nm(mim["width_um"], "mim width_um"), nm(mim["length_um"], "mim length_um"))
    head = rule(L.LICON_SIZE) + 2 * rule(L.POLY_PAST_LICON)
    if length < head:
        raise LayoutError(f"length_um = {sizing['length_um']} leaves no room for a dummy's gate contact")
    return length, width, unit


def bank_columns(units, unit, row_width, rows_height):
    """Bank columns that keep the stage's area least."""
    if units == 0:
        return 1
    best = None
    for columns in range(1, units + 1):
        bank_width, bank_height = mim_bank.extent(units, *unit, columns)
        area = max(row_width, bank_width) * (rows_height + max(bank_height, GATE_PAD))
        if best is None or area < best[0]:
            best = (area, columns)
    return best[1]


def stage(library, sizing):
    """One stage left of x = 0; returns the cell and the places that the top level needs."""
    length, width, unit = sizes(sizing)
    units = sizing["mim"]["units"]
    row = fet_array.plan(sizing["fingers"], sizing["dummies"], length)
    widths = fet_array.row_widths(width)
    cell = library.new_cell("esilro_stage")

    # FLOORPLAN
    stripe = guard_ring.STRIPE
    edge = fet_array.EDGE_TO_TAP
    stripes = [0]
    bottoms = []
    y = stripe + edge
    for row_width in widths:
        bottoms.append(y)
        stripes.append(y + row_width + edge)
        y = stripes[-1] + stripe + edge
    rows_height = stripes[-1] + stripe
    columns = bank_columns(units, unit, row.width, rows_height)
    bank_width, bank_height = mim_bank.extent(units, *unit, columns)
    right = -MIDDLE_HALF
    diff_left = right - row.width
    core_left = right - max(row.width, bank_width)
    ring_x = core_left - OUTER_GAP - stripe
    gate_x0, gate_x1 = ring_x - GATE_COLUMN, ring_x + stripe + GATE_COLUMN
    source_end = -VSS_PAD // 2 + SOURCE_REACH

    # ROWS
    spans = []
    for y0, row_width in zip(bottoms, widths):
        spans.append(fet_array.draw_row(cell, row, diff_left, y0, row_width, gate_x0, source_end))
    top_bar = spans[-1]["bars"][1]
    ax0, ax1 = spans[-1]["active"]

    # GATE COLUMN, joining the bars of all rows, with its met3 strap joined to the gate stack
    column = box(cell, L.MET2, gate_x0, spans[0]["bars"][0][0], gate_x1, top_bar[1])
    box(cell, L.MET3, *column)
    box(cell, L.MET3, gate_x0, top_bar[0], ax0, top_bar[1])
    end2 = rule(L.MET2_PAST_VIA2_END)
    cuts(cell, L.VIA2, rule(L.VIA2_SIZE), rule(L.VIA2_SPACE), column[0] + end2, column[1] + end2, column[2] - end2,
         column[3] - end2)

    # DRAIN PLATE AND PAD
    plate_top = bottoms[-1] + widths[-1] + fet_array.BAR_GAP - fet_array.PLATE_TO_BAR
    for y0, row_width in zip(bottoms, widths):
        fet_array.drain_vias(cell, row, diff_left, y0, row_width, plate_top)
    drain = box(cell, L.MET3, diff_left, bottoms[0], right, plate_top)
    end = rule(L.MET3_PAST_VIA3_END)
    cuts(cell, L.VIA3, rule(L.VIA3_SIZE), rule(L.VIA3_SPACE), drain[0] + end, drain[1] + end, drain[2] - end, drain[3] - end)
    box(cell, L.MET4, *drain)

    # GATE STACK on the top bar, met2 to met4
    box(cell, L.MET3, ax0, top_bar[0], ax1, top_bar[1])
    cuts(cell, L.VIA2, rule(L.VIA2_SIZE), rule(L.VIA2_SPACE), ax0 + end2, top_bar[0] + end2, ax1 - end2, top_bar[1] - end2)
    cuts(cell, L.VIA3, rule(L.VIA3_SIZE), rule(L.VIA3_SPACE), ax0 + end, top_bar[0] + end, ax1 - end, top_bar[1] - end)

    # MIM BANK AND GATE PAD
    bank_y0 = top_bar[1] + BANK_GAP
    gate_top = bank_y0 + max(bank_height, GATE_PAD)
    bank = mim_bank.draw(cell, units, *unit, columns, right, bank_y0)
    gate = box(cell, L.MET4, ax0, top_bar[0], ax1, gate_top)
    plate = rule(L.MET3_PAST_CAPM)
    if bank:
        box(cell, L.MET3, bank[0] - plate, bank[1] - plate, -VSS_PAD // 2 + PLATE_REACH, bank[3] + plate)
    top = gate_top + plate + BANK_TO_RING
    stripes.append(top)

    places = {
        "ring_x": ring_x,
        "stripes": stripes,
        "top": top + stripe,
        "drain": ((drain[0] + drain[2]) // 2, (drain[1] + drain[3]) // 2),
        "gate": ((gate[0] + gate[2]) // 2, (bank_y0 + gate_top) // 2),
    }
    return cell, places


def build(sizing):
    """The gdstk library holding the flat top cell esilro_core."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    half, places = stage(library, sizing)
    cell = library.new_cell(TOP)
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))
    cell.flatten()
    library.remove(half)

    # TAP RING, with a middle column between the stages
    stripe = guard_ring.STRIPE
    ring_x = places["ring_x"]
    ring = guard_ring.draw(cell, [ring_x, -stripe // 2, -ring_x - stripe], places["stripes"])

    # VSS COLUMN, from the ring's met1 up to the met4 pad
    top = places["top"]
    x0, x1 = -VSS_PAD // 2, VSS_PAD // 2
    end1 = rule(L.MET1_PAST_VIA1_END)
    box(cell, L.MET2, x0, 0, x1, top)
    cuts(cell, L.VIA1, rule(L.VIA1_SIZE), rule(L.VIA1_SPACE), -stripe // 2 + end1, end1, stripe // 2 - end1, top - end1)
    box(cell, L.MET3, x0, 0, x1, top)
    end2 = rule(L.MET2_PAST_VIA2_END)
    cuts(cell, L.VIA2, rule(L.VIA2_SIZE), rule(L.VIA2_SPACE), x0 + end2, end2, x1 - end2, top - end2)
    box(cell, L.MET4, x0, 0, x1, top)
    end3 = rule(L.MET3_PAST_VIA3_END)
    cuts(cell, L.VIA3, rule(L.VIA3_SIZE), rule(L.VIA3_SPACE), x0 + end3, end3, x1 - end3, top - end3)

    # HIGH-VOLTAGE IMPLANT over everything
    hvi = snap_up(rule(L.HVI_PAST_DIFF))
    box(cell, L.HVI, ring[0] - hvi, ring[1] - hvi, ring[2] + hvi, ring[3] + hvi)

    # PORTS
    (dx, dy), (gx, gy) = places["drain"], places["gate"]
    label(cell, L.MET4, "D1", dx, dy)
    label(cell, L.MET4, "D2", -dx, dy)
    label(cell, L.MET4, "G1", gx, gy)
    label(cell, L.MET4, "G2", -gx, gy)
    label(cell, L.MET4, "VSS", 0, top // 2)
    return library


def pins(sizing):
    """The cell's outline and each port's met4 pad as rectangles in nm, for the tile that places the core."""
    library = build(sizing)
    cell = next(cell for cell in library.cells if cell.name == TOP)
    (x0, y0), (x1, y1) = cell.bounding_box()
    found = {"outline": tuple(round(value * NM) for value in (x0, y0, x1, y1))}
    met4 = [tuple(round(value * NM) for corner in polygon.bounding_box() for value in corner)
            for polygon in cell.polygons if (polygon.layer, polygon.datatype) == L.MET4]

    # Pads touching the labelled one, transitively
    for text in cell.labels:
        x, y = (round(value * NM) for value in text.origin)
        group = [area for area in met4 if area[0] <= x <= area[2] and area[1] <= y <= area[3]]
        grown = True
        while group and grown:
            touching = [area for area in met4 if area not in group and any(
                area[0] <= other[2] and other[0] <= area[2] and area[1] <= other[3] and other[1] <= area[3] for other in group)]
            group += touching
            grown = bool(touching)
        if not group:
            raise LayoutError(f"port {text.text} of {TOP} has no met4 under its label")
        found[text.text] = sorted(group)
    return found


def write(sizing_path, out):
    sizing = record.load(sizing_path)
    library = build(sizing)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the esilro_core GDS from a sizing record.")
    parser.add_argument("sizing")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write(args.sizing, args.out)
    except (record.RecordError, LayoutError) as error:
        sys.exit(f"esilro_core layout: {error}")


if __name__ == "__main__":
    main()
