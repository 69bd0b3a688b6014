"""The esilro tile from the sizing record: esilro_core and the four spirals where snevo.tile places them, the leads
and the VDD strap on met4 and met5, and the VSS tree to the spirals' shields on met2 and met3."""

import argparse
import json
import math
import sys
from pathlib import Path

import gdstk

from . import LayoutError, box, cuts, label, rule
from . import core, layers as L, spiral as spiral_layout
from .. import record, tile

TOP = "esilro"
METAL = {"met2": L.MET2, "met3": L.MET3, "met4": L.MET4, "met5": L.MET5}

# Rows of via4 across a lead and of via2 across the VSS tree, at most this far apart along it, in nm
VIA4_ROW_PITCH = 10000
VIA2_ROW_PITCH = 10000

# Via4 rows keep this far from a cell that the tile places, whose own vias sit at its edge, in nm
CELL_CLEARANCE = 1000


def free_spans(start, stop, blocked):
    """Parts of [start, stop] outside the blocked intervals."""
    spans = [(start, stop)]
    for low, high in blocked:
        spans = [part for first, last in spans
                 for part in ((first, min(last, low)), (max(first, high), last)) if part[1] > part[0]]
    return spans


def via_rows(cell, area, horizontal, via, enclosure, blockers, pitch):
    """Rows of cuts across a piece, inside its own part by half a spacing, clear of the blockers."""
    size, space = rule(via[1]), rule(via[2])
    margin = max(-(-space // 2), *(rule(value) for value in enclosure))
    x0, y0, x1, y1 = area
    start, stop, low, high = (x0 + margin, x1 - margin, y0 + margin, y1 - margin) if horizontal else \
        (y0 + margin, y1 - margin, x0 + margin, x1 - margin)
    blocked = []
    for other in blockers:
        if other[0] < x1 and x0 < other[2] and other[1] < y1 and y0 < other[3]:
            blocked.append((other[0] - CELL_CLEARANCE, other[2] + CELL_CLEARANCE) if horizontal else
                           (other[1] - CELL_CLEARANCE, other[3] + CELL_CLEARANCE))
    count = 0
    for first, last in free_spans(start, stop, blocked):
        for position in spiral_layout.rows(first, last - size, size + space, pitch):
            along = (position, position + size)
            count += cuts(cell, via[0], size, space, *((along[0], low, along[1], high) if horizontal else (low, along[0], high, along[1])))
    return count


VIA4 = (L.VIA4, L.VIA4_SIZE, L.VIA4_SPACE)
VIA2 = (L.VIA2, L.VIA2_SIZE, L.VIA2_SPACE)


def build(sizing, plan):
    """The gdstk library holding esilro, its core and its spiral cells, drawn to the record's tile plan."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)

    # CELLS
    core_cell = next(cell for cell in core.build(sizing).cells if cell.name == core.TOP)
    library.add(core_cell)
    spirals = {}
    for name, one in spiral_layout.build(sizing).items():
        spirals[name] = next(cell for cell in one.cells if cell.name == name)
        library.add(spirals[name])
    top = library.new_cell(TOP)
    top.add(gdstk.Reference(core_cell, (plan.core_origin[0] / 1000, plan.core_origin[1] / 1000)))
    for place in plan.places:
        top.add(gdstk.Reference(spirals[place.cell], (place.origin[0] / 1000, place.origin[1] / 1000),
                                rotation=place.quarters * math.pi / 2, x_reflection=place.reflect))

    # LEADS AND STRAP
    blockers = [place.rectangle(plan.cells[place.key]["outline"]) for place in plan.places] + [plan.pins["outline"]]
    for lead in plan.leads:
        for piece in lead.pieces:
            for metal in tile.METALS[piece.layers]:
                box(top, METAL[metal], *piece.area)
            if piece.layers == tile.STACK:
                via_rows(top, piece.area, piece.horizontal, VIA4, (L.MET4_PAST_VIA4, L.MET5_PAST_VIA4), blockers, VIA4_ROW_PITCH)

    # Landings of the crossed drain leads on the core's drain pads
    margin = max(rule(L.MET4_PAST_VIA4), rule(L.MET5_PAST_VIA4))
    for area in plan.landings:
        cuts(top, L.VIA4, rule(L.VIA4_SIZE), rule(L.VIA4_SPACE), area[0] + margin, area[1] + margin, area[2] - margin, area[3] - margin)

    # VSS TREE
    for area, metals in plan.tree:
        for metal in metals:
            box(top, METAL[metal], *area)
        if len(metals) == 2:
            horizontal = area[2] - area[0] > area[3] - area[1]
            via_rows(top, area, horizontal, VIA2, (L.MET2_PAST_VIA2_END, L.MET3_PAST_VIA2), [], VIA2_ROW_PITCH)

    # PORTS
    for text, metal, x, y in plan.labels:
        label(top, METAL[metal], text, x, y)
    return library


def port_plan(plan):
    """The top level's own metal of each net in nm, from the leads' pieces and the VSS tree, and the metal of each
    port's label, for make check-tile."""
    # Take the labels' metals but never their places, so that a label moved in the plan is judged against the leads
    # that it should sit on
    nets = {}
    for lead in plan.leads:
        net = nets.setdefault(lead.net.upper(), {"drawn": "strap" if lead.net == "vdd" else "lead", "shapes": []})
        net["shapes"] += [[metal, *piece.area] for piece in lead.pieces for metal in tile.METALS[piece.layers]]
    nets["VSS"] = {"drawn": "tree", "shapes": [[metal, *area] for area, metals in plan.tree for metal in metals]}
    return {"nets": nets, "label_metals": {text: metal for text, metal, _, _ in plan.labels}}


def plan_path(out):
    """The port plan beside the tile's GDS."""
    out = Path(out)
    return out.with_name(f"{out.stem}_plan.json")


def write(sizing_path, out):
    sizing = record.load(sizing_path)
    try:
        plan = tile.plan_for(sizing)
        library = build(sizing, plan)
        ports = port_plan(plan)
    except tile.TileError as error:
        raise LayoutError(str(error)) from None
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    plan_path(out).write_text(json.dumps(ports) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the esilro tile's GDS, with its core and spiral cells, from a sizing record.")
    parser.add_argument("sizing")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write(args.sizing, args.out)
    except (record.RecordError, LayoutError) as error:
        sys.exit(f"esilro layout: {error}")


if __name__ == "__main__":
    main()
