"""The spiral cells spiral_l1 and spiral_l2 from the sizing record, drawn to the geometry that snevo.spiral models:
the winding on met5 over met4, the met3 underpass to the N pad and the patterned shield on VSS."""

import argparse
import sys
from pathlib import Path

import gdstk

from . import LayoutError, box, cuts, label, nm, rule, snap_down, snap_up
from . import layers as L
from .. import record, spiral

CELLS = {"l1": "spiral_l1", "l2": "spiral_l2"}

# Rows of via4 across the trace, at most this far apart along it, in nm
VIA4_ROW_PITCH = 10000

# Rows of mcon and via1 across the frame, one a strip pitch along it, in nm
FRAME_ROW_PITCH = 4000

# Cuts of the shield's frame as (cut, size, spacing, enclosures by the metals below and above)
FRAME_CUTS = ((L.MCON, L.MCON_SIZE, L.MCON_SPACE, (L.MET1_PAST_MCON_END,)),
              (L.VIA1, L.VIA1_SIZE, L.VIA1_SPACE, (L.MET1_PAST_VIA1_END, L.MET2_PAST_VIA1_END)))


def sizes(geometry):
    """The centre line and half the width in nm, checked against what the cell can draw."""
    try:
        spiral.check(geometry, L.MET5_WIDTH, L.MET5_SPACE)
    except spiral.SpiralError as error:
        raise LayoutError(str(error)) from None
    half = nm(geometry.width_um / 2, "half the width_um")
    points = [(nm(x, "centre line x"), nm(y, "centre line y")) for x, y in geometry.centreline()]
    return points, half


def rectangle(horizontal, along, across):
    """(x0, y0, x1, y1) from spans along and across a segment."""
    return (along[0], across[0], along[1], across[1]) if horizontal else (across[0], along[0], across[1], along[1])


def pieces(points, half):
    """Each segment of a centre line as (rectangle, own part, horizontal), in nm.

    A rectangle runs half a width past each corner, so the corners are square and the union's area is the width
    times the centre-line length. The own parts split the trace between the segments, each corner going to the
    segment that leaves it.
    """
    last = len(points) - 2
    found = []
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        horizontal = y0 == y1
        start, stop, centre = (x0, x1, y0) if horizontal else (y0, y1, x0)
        sign = 1 if stop > start else -1
        back = half if index > 0 else 0
        ahead = half if index < last else 0
        across = (centre - half, centre + half)
        ends = sorted((start - sign * back, stop + sign * ahead))
        own = sorted((start - sign * back, stop - sign * ahead))
        found.append((rectangle(horizontal, ends, across), rectangle(horizontal, own, across), horizontal))
    return found


def rows(start, stop, closest, farthest):
    """Grid positions from start to stop, both ends taken, no closer than closest and at most farthest apart."""
    span = stop - start
    if span < 0:
        return []
    if span < closest:
        return [start + snap_down(span // 2)]
    gaps = -(-span // farthest)
    return [start + snap_down(span * step // gaps) for step in range(gaps + 1)]


def overlap(one, other):
    return (max(one[0], other[0]), max(one[1], other[1]), min(one[2], other[2]), min(one[3], other[3]))


def inset(area, amount):
    return (area[0] + amount, area[1] + amount, area[2] - amount, area[3] - amount)


# WINDING

def winding(cell, points, half):
    """The trace on met5 and met4, stitched by rows of via4; returns its pieces."""
    size, space = rule(L.VIA4_SIZE), rule(L.VIA4_SPACE)
    # Half a via4 spacing inside each own part keeps the rows of neighbouring segments apart; it exceeds m5.3.
    margin = max(space // 2, rule(L.MET5_PAST_VIA4), rule(L.MET4_PAST_VIA4))
    found = pieces(points, half)
    for outline, own, horizontal in found:
        box(cell, L.MET5, *outline)
        box(cell, L.MET4, *outline)

        # Via4 rows
        x0, y0, x1, y1 = inset(own, margin)
        start, stop, low, high = (x0, x1, y0, y1) if horizontal else (y0, y1, x0, x1)
        for position in rows(start, stop - size, size + space, VIA4_ROW_PITCH):
            cuts(cell, L.VIA4, size, space, *rectangle(horizontal, (position, position + size), (low, high)))
    return found


# UNDERPASS AND PADS

def underpass(cell, geometry, half, inner_end):
    """The met3 underpass from the inner end to the N pad, with via3 at both ends; returns the pad."""
    (x, top), (_, bottom) = [(nm(x, "underpass x"), nm(y, "underpass y")) for x, y in geometry.underpass()]
    passage = box(cell, L.MET3, x - half, bottom, x + half, top)
    pad = (x - half, bottom, x + half, bottom + 2 * half)
    box(cell, L.MET4, *pad)
    box(cell, L.MET5, *pad)

    # Via3 at both ends
    size, space = rule(L.VIA3_SIZE), rule(L.VIA3_SPACE)
    margin = max(rule(L.MET3_PAST_VIA3_END), rule(L.MET4_PAST_VIA3))
    for area in (overlap(passage, inner_end), pad):
        cuts(cell, L.VIA3, size, space, *inset(area, margin))

    # Via4 on the pad
    margin = max(rule(L.MET5_PAST_VIA4), rule(L.MET4_PAST_VIA4))
    cuts(cell, L.VIA4, rule(L.VIA4_SIZE), rule(L.VIA4_SPACE), *inset(pad, margin))
    return pad


# SHIELD

def turned(point, quarters):
    x, y = point
    for _ in range(quarters):
        x, y = -y, x
    return x, y


def frame_piece(cell, area):
    """One piece of the frame: li, met1 and met2 over area, joined by arrays of mcon and via1."""
    for layer in (L.LI, L.MET1, L.MET2):
        box(cell, layer, *area)

    # Rows of cuts across the piece
    # Half a spacing inside each piece keeps the rows of abutting pieces apart. Full arrays would put about 400,000
    # cuts in a cell and make DRC ten times slower, for no gain in the frame's resistance.
    horizontal = area[2] - area[0] > area[3] - area[1]
    for layer, size, space, enclosures in FRAME_CUTS:
        size, space = rule(size), rule(space)
        margin = max(snap_up(-(-space // 2)), *(rule(enclosure) for enclosure in enclosures))
        x0, y0, x1, y1 = inset(area, margin)
        start, stop = (x0, x1) if horizontal else (y0, y1)
        for position in range(start, stop - size + 1, FRAME_ROW_PITCH):
            row = (position, y0, position + size, y1) if horizontal else (x0, position, x1, position + size)
            cuts(cell, layer, size, space, *row)


def shield(cell, geometry):
    """The frame just outside the winding, cut at the bottom middle, the li strips of its four triangles, and the VSS
    tab at the top middle."""
    edge = nm(geometry.outer_um / 2, "half the outer_um")
    frame = nm(spiral.SHIELD_FRAME_UM, "SHIELD_FRAME_UM")
    half_slot = nm(spiral.SHIELD_SLOT_UM / 2, "half the SHIELD_SLOT_UM")
    strip = nm(spiral.SHIELD_STRIP_UM / 2, "half the SHIELD_STRIP_UM")
    outside = edge + frame

    # Frame, cut at the bottom middle
    for area in ((-outside, -outside, -edge, outside), (edge, -outside, outside, outside), (-edge, edge, edge, outside),
                 (-edge, -outside, -half_slot, -edge), (half_slot, -outside, edge, -edge)):
        frame_piece(cell, area)

    # Strips of four triangles
    # The cut runs on through the middle strip of the bottom triangle, which would close the frame otherwise.
    for centre, length in geometry.shield_strips():
        centre, length = nm(centre, "strip centre"), nm(length, "strip length")
        corners = ((centre - strip, -edge), (centre + strip, -edge + length))
        for quarters in range(4):
            (x0, y0), (x1, y1) = (turned(corner, quarters) for corner in corners)
            if quarters == 0 and x0 < half_slot and x1 > -half_slot:
                box(cell, L.LI, x0, y0, -half_slot, y1)
                box(cell, L.LI, half_slot, y0, x1, y1)
            else:
                box(cell, L.LI, x0, y0, x1, y1)

    # VSS tab, one frame width square on met2
    tab = box(cell, L.MET2, *(nm(value, "tab corner") for value in geometry.tab()))
    label(cell, L.MET2, "VSS", (tab[0] + tab[2]) // 2, (tab[1] + tab[3]) // 2)


# CELL

def draw(library, name, geometry):
    """One spiral as the flat cell name in library."""
    points, half = sizes(geometry)
    cell = library.new_cell(name)
    found = winding(cell, points, half)
    underpass(cell, geometry, half, found[-1][0])
    shield(cell, geometry)

    # Ports, at the middle of each pad
    for name, area in geometry.pads().items():
        x0, y0, x1, y1 = (nm(value, f"{name} pad corner") for value in area)
        label(cell, L.MET5, name, (x0 + x1) // 2, (y0 + y1) // 2)
    return cell


def build(sizing):
    """{cell name: gdstk library holding that cell alone}."""
    libraries = {}
    for key, name in CELLS.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        draw(library, name, spiral.Geometry(**sizing["spirals"][key]))
        libraries[name] = library
    return libraries


def write(sizing_path, folder):
    sizing = record.load(sizing_path)
    libraries = build(sizing)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, library in libraries.items():
        written.append(folder / f"{name}.gds")
        library.write_gds(written[-1])
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write spiral_l1.gds and spiral_l2.gds from a sizing record.")
    parser.add_argument("sizing")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        write(args.sizing, args.folder)
    except (record.RecordError, LayoutError) as error:
        sys.exit(f"spiral layout: {error}")


if __name__ == "__main__":
    main()
