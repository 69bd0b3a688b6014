"""The own check of a spiral cell, which Magic's LVS cannot judge: one path of metal from P to N, no turn touching
the next, the shield apart from both ports and closing no loop around the winding, via4 rows stitching met4 to
met5 along every side, and P on the outer end of the winding with N beyond the underpass from its inner end.

It runs under the KLayout Python ($PYTHON_EXE), as the core's layout check does, and prints one line per finding.
"""

import argparse
import sys

import klayout.db as kdb

from . import layers as L, words as _words
from .check import CheckError, _box, _name, _point, _um, read, verdict

PORTS = ("P", "N")
SHIELD = "VSS"

# STACK, from the bottom: each cut joins the metal below it to the metal above
METALS = {"li": L.LI, "met1": L.MET1, "met2": L.MET2, "met3": L.MET3, "met4": L.MET4, "met5": L.MET5}
CUTS = {"mcon": L.MCON, "via1": L.VIA1, "via2": L.VIA2, "via3": L.VIA3, "via4": L.VIA4}
LEVELS = list(zip(METALS, CUTS, list(METALS)[1:]))

# Metals of the winding, the underpass and the pads
WINDING = ("met3", "met4", "met5")

# Labels and the metal that each sits on
LABELS = {"P": "met5", "N": "met5", SHIELD: "met2"}

# VIA4 STITCHING, in um
# Rows at most this far apart along a side; the drawing puts them 10 um apart at most
ROW_GAP_UM = 10.0
# A row within this distance of each end of a side and of the winding; the drawing puts it 0.4 um inside
END_UM = 2.0


# INPUT

def labels(layout, cell, cell_name):
    """Points in dbu of each label in the cell itself; a label that is absent is a CheckError."""
    found = {}
    for text, metal in LABELS.items():
        spec = METALS[metal]
        index = layout.find_layer(spec[0], L.TEXT_DATATYPE)
        shapes = cell.shapes(index).each() if index is not None else []
        points = [shape.text_pos for shape in shapes if shape.is_text() and shape.text_string.strip() == text]
        if not points:
            raise CheckError(f"{cell_name} has no {text} label on {metal} ({_name((spec[0], L.TEXT_DATATYPE))}) in its "
                             f"top level")
        found[text] = points
    return found


# CONNECTIVITY

def extract(layout, cell):
    """Nets of the flattened cell over the full stack, li to met5."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in {**METALS, **CUTS}.items()}
    for region in layers.values():
        l2n.connect(region)
    for lower, cut, upper in LEVELS:
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def label_nets(l2n, layers, points, dbu):
    """The net under each label, and findings for labels on no metal or on two nets."""
    nets, findings = {}, []
    for text, metal in LABELS.items():
        found = {}
        for point in points[text]:
            # Look for the point in the net's own shapes: where the metal is missing, probe_net can still return the
            # net of a cut below.
            net = l2n.probe_net(layers[metal], point)
            shapes = l2n.shapes_of_net(net, layers[metal]) if net is not None else kdb.Region()
            if not any(polygon.inside(point) for polygon in shapes.each()):
                if text == SHIELD:
                    findings.append(f"shield: no tab under the {SHIELD} label at {_point(point, dbu)} um, so the "
                                    f"shield is tied to nothing")
                else:
                    findings.append(f"label: {text} at {_point(point, dbu)} um sits on no {metal} shape")
            else:
                found[net.cluster_id] = (net, point)
        if len(found) > 1:
            findings.append(f"label: the {len(points[text])} {text} labels sit on {len(found)} different nets")
        elif found:
            nets[text] = next(iter(found.values()))
    return nets, findings


def pieces(l2n, layers, nets):
    """Shapes of the nets on each layer, merged on the metals."""
    found = {}
    for name in {**METALS, **CUTS}:
        region = kdb.Region()
        for net in nets:
            region += l2n.shapes_of_net(net, layers[name], True)
        if name in METALS:
            region.merge()
        found[name] = region
    return found


# GRAPH OF PIECES
# A node is one merged polygon of the net on one metal; an edge is one overlap of two pieces on adjacent metals
# that holds cuts. Vias inside one overlap count once, so the met5 and met4 of the winding, stitched all along,
# are one edge, while a second via group between two pieces, an extra via3 under a turn for one, is a second edge.

def joins(found):
    """Edges as (lower node, upper node, cut, box of the overlap), nodes as (metal, index)."""
    edges = []
    for lower, cut, upper in LEVELS:
        below, above = list(found[lower].each()), list(found[upper].each())
        for low_index, low in enumerate(below):
            for high_index, high in enumerate(above):
                if not low.bbox().overlaps(high.bbox()):
                    continue
                overlap = kdb.Region(low) & kdb.Region(high)
                for area in overlap.interacting(found[cut]).each():
                    edges.append(((lower, low_index), (upper, high_index), cut, area.bbox()))
    return edges


def spanning(nodes, edges):
    """Edges of a spanning forest over the nodes, and the edges that close a loop."""
    root = {node: node for node in nodes}

    def find(node):
        while root[node] != node:
            root[node] = root[root[node]]
            node = root[node]
        return node

    tree, loops = [], []
    for edge in edges:
        one, other = find(edge[0]), find(edge[1])
        if one == other:
            loops.append(edge)
        else:
            root[one] = other
            tree.append(edge)
    return tree, loops


def walk(start, tree):
    """Parent edge of each node reached from start along the tree."""
    neighbours = {}
    for edge in tree:
        neighbours.setdefault(edge[0], []).append((edge[1], edge))
        neighbours.setdefault(edge[1], []).append((edge[0], edge))
    parent, queue = {start: None}, [start]
    for node in queue:
        for other, edge in neighbours.get(node, []):
            if other not in parent:
                parent[other] = (node, edge)
                queue.append(other)
    return parent


def piece_at(found, metal, point):
    """The node of the piece on metal that holds point."""
    for index, polygon in enumerate(found[metal].each()):
        if polygon.inside(point):
            return (metal, index)
    return None


# CHECKS

def turn_findings(found, dbu):
    """Holes in a merged winding polygon: a loop of metal, so two turns touch."""
    findings = []
    for metal in WINDING:
        for polygon in found[metal].each():
            if not polygon.holes():
                continue
            for hole in kdb.Region(polygon).holes().each():
                findings.append(f"turns: the {metal} of the spiral runs all round {_box(hole.bbox(), dbu)} um, "
                                f"so two turns touch")
    return findings


def path_findings(found, ends, dbu):
    """One chain of pieces from the P piece to the N piece, with the met3 underpass on it."""
    outlines = {}
    for metal in METALS:
        for index, polygon in enumerate(found[metal].each()):
            outlines[(metal, index)] = polygon.bbox()

    def piece(node):
        return f"{node[0]} {_box(outlines[node], dbu)} um"

    # Two pieces joined at more than one place
    places = {}
    for low, high, cut, box in joins(found):
        places.setdefault((low, high, cut), []).append(box)
    findings = []
    for (low, high, cut), boxes in places.items():
        if len(boxes) > 1:
            at = ", ".join(_point(box.center(), dbu) for box in boxes)
            findings.append(f"path: {cut} joins {piece(low)} to {piece(high)} at {len(boxes)} places, {at} um; "
                            f"all but one close a loop")

    # Loops through other pieces
    edges = [(low, high, cut, boxes[0]) for (low, high, cut), boxes in places.items()]
    tree, loops = spanning(outlines, edges)
    findings += [f"path: the {cut} at {_point(box.center(), dbu)} um joins {piece(low)} to {piece(high)}, which "
                 f"are already joined another way, closing a loop" for low, high, cut, box in loops]

    # Chain from P to N
    start, end = ends
    if start == end:
        return findings + [f"path: P and N sit on one piece, {piece(start)}, so the spiral is shorted"]
    parent = walk(start, tree)
    if end not in parent:
        return findings + ["path: P and N are on one net, yet no via group joins their pieces"]
    if findings:
        return findings
    chain, node = {start}, end
    while node != start:
        chain.add(node)
        node = parent[node][0]

    # Branches, each named where it leaves the chain
    branches = {}
    for node in parent:
        if node in chain:
            continue
        root = node
        while parent[root][0] not in chain:
            root = parent[root][0]
        branches.setdefault(root, []).append(node[0])
    for root, metals in branches.items():
        cut = parent[root][1][2]
        findings.append(f"path: a branch on {', '.join(sorted(set(metals)))} hangs off the path from P to N, "
                        f"from {piece(root)} by {cut}")
    if not any(node[0] == "met3" for node in chain):
        findings.append("underpass: the path from P to N has no met3")
    return findings


# SHIELD LOOPS
# A conductor that runs all round the winding's centre is a shorted turn. A thin ray from the centre straight
# down, through the frame's cut, splits every piece that crosses it. Joins by cuts count 0 and each crossing of the
# ray counts 1, from left to right. A cycle whose count is not 0 winds round the centre. The ray's place only names
# where a loop closes, so a frame cut elsewhere is judged alike.

def centre_ray(layout, cell):
    """The winding's centre and the ray from it down past the cell, as a box two dbu wide."""
    met5 = kdb.Region(cell.begin_shapes_rec(layout.layer(*L.MET5)))
    if met5.is_empty():
        raise CheckError(f"{cell.name} has no met5, so the winding's centre is unknown")
    box = met5.bbox()
    centre = box.center()
    bottom = cell.bbox().bottom - 1
    return centre, kdb.Box(centre.x - 1, bottom, centre.x + 1, centre.y)


def loop_graph(conductors, ray):
    """Pieces cut by the ray on each layer, joins by cuts as (one, other, 0, cut, box) and crossings of the ray as
    (left, right, 1, metal, box)."""
    strip = kdb.Region(ray)
    pieces = {name: (region - strip).merged() for name, region in conductors.items()}
    edges = [(low, high, 0, cut, box) for low, high, cut, box in joins(pieces)]
    for metal in METALS:
        for crossing in (conductors[metal] & strip).merged().each():
            box = crossing.bbox()
            middle = (box.bottom + box.top) // 2
            left = piece_at(pieces, metal, kdb.Point(ray.left - 1, middle))
            right = piece_at(pieces, metal, kdb.Point(ray.right + 1, middle))
            if left is not None and right is not None:
                edges.append((left, right, 1, metal, box))
    return pieces, edges


def winding_loops(edges):
    """Each edge that closes a cycle round the centre, with the edges of the rest of that cycle."""
    root, offset = {}, {}

    def find(node):
        # Count from node to its root
        root.setdefault(node, node)
        offset.setdefault(node, 0)
        count = 0
        while root[node] != node:
            count += offset[node]
            node = root[node]
        return node, count

    accepted, found = [], []
    for edge in sorted(edges, key=lambda edge: edge[2]):
        one, other, count = edge[:3]
        one_root, one_count = find(one)
        other_root, other_count = find(other)
        if one_root != other_root:
            root[one_root] = other_root
            offset[one_root] = other_count - one_count - count
            accepted.append(edge)
        elif other_count - one_count != count:
            found.append((edge, route(one, other, accepted)))
    return found


def route(start, end, edges):
    """Edges of the path from start to end in a forest."""
    parent = walk(start, edges)
    path, node = [], end
    while node != start:
        node, edge = parent[node]
        path.append(edge)
    return path


def loop_findings(l2n, layers, port_nets, shield, ray, dbu):
    """A finding for each conductor apart from the ports that runs all round the winding."""
    conductors = {}
    for name, layer in layers.items():
        region = layer.dup()
        for net in port_nets:
            region -= l2n.shapes_of_net(net, layer, True)
        conductors[name] = region.merged() if name in METALS else region
    pieces, edges = loop_graph(conductors, ray)

    findings = []
    for (one, _, _, metal, box), path in winding_loops(edges):
        nodes = {one} | {node for edge in path for node in edge[:2]}
        metals = [name for name in METALS if any(node[0] == name for node in nodes)]
        cuts = [name for name in CUTS if any(edge[3] == name for edge in path)]
        polygon = list(pieces[one[0]].each())[one[1]]
        owner = "the shield" if shield is not None and not (
            l2n.shapes_of_net(shield, layers[one[0]], True) & kdb.Region(polygon)).is_empty() else "a conductor"
        joined = f", joined by {_words(cuts)}" if cuts else " alone"
        x = _um(box.center().x, dbu)
        findings.append(f"shield: {owner} closes a loop round the winding on {_words(metals)}{joined}; it crosses "
                        f"the line below the winding's centre on {metal} from ({x}, {_um(box.bottom, dbu)}) to "
                        f"({x}, {_um(box.top, dbu)}) um")
    return findings


# SIDES OF THE WINDING
# An opening by a line longer than the trace is wide keeps the sides that run along it. Each side is its full
# rectangle, through the squares of the corners at both ends.

def sides(winding):
    """Each side as (box, horizontal), from the winding's met5."""
    largest = max(winding.each(), key=lambda polygon: polygon.area(), default=None)
    if largest is None:
        return []
    # Trace width from twice the area over the perimeter
    width = 2 * largest.area() // max(largest.perimeter(), 1)
    found = []
    for horizontal in (True, False):
        dx, dy = (width, 0) if horizontal else (0, width)
        opened = winding.sized(-dx, -dy, 2).sized(dx, dy, 2).merged()
        found += [(polygon.bbox(), horizontal) for polygon in opened.each()]
    return found


def ends(side):
    """The two end squares of a side, start then stop."""
    box, horizontal = side
    if horizontal:
        return (kdb.Box(box.left, box.bottom, box.left + box.height(), box.top),
                kdb.Box(box.right - box.height(), box.bottom, box.right, box.top))
    return (kdb.Box(box.left, box.bottom, box.right, box.bottom + box.width()),
            kdb.Box(box.left, box.top - box.width(), box.right, box.top))


def open_ends(found):
    """End squares that no other side shares: the winding's two ends when it is whole."""
    squares = []
    for index, side in enumerate(found):
        for square in ends(side):
            shared = any(other[0].overlaps(square) for number, other in enumerate(found) if number != index)
            if not shared:
                squares.append(square)
    return squares


def distance(one, other):
    return ((one.x - other.x) ** 2 + (one.y - other.y) ** 2) ** 0.5


# VIA4 STITCHING

def row_spans(side, via4):
    """Spans of the side's axis that hold via4, merged, in dbu."""
    box, horizontal = side
    spans = []
    for cut in (via4 & kdb.Region(box)).each():
        cut = cut.bbox()
        spans.append((cut.left, cut.right) if horizontal else (cut.bottom, cut.top))
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def on_axis(side, position):
    """The point on the side's centre line at position along its axis."""
    box, horizontal = side
    return kdb.Point(position, box.center().y) if horizontal else kdb.Point(box.center().x, position)


def stitch_findings(found, via4, winding_ends, centre, dbu):
    """Stretches of a side longer than ROW_GAP_UM without a via4 row, and ends of sides and of the winding with no
    row within END_UM."""
    gap, reach = round(ROW_GAP_UM / dbu), round(END_UM / dbu)
    findings, corners = [], {}
    for side in found:
        box, horizontal = side
        start, stop = (box.left, box.right) if horizontal else (box.bottom, box.top)
        spans = row_spans(side, via4)

        # Stretches between rows, or a side with none
        if not spans:
            findings.append(f"via4: no row along the whole side from {_point(on_axis(side, start), dbu)} to "
                            f"{_point(on_axis(side, stop), dbu)} um, {_um(stop - start, dbu)} um long")
        for (_, low), (high, _) in zip(spans, spans[1:]):
            if high - low > gap:
                findings.append(f"via4: no row for {_um(high - low, dbu)} um along the winding from "
                                f"{_point(on_axis(side, low), dbu)} to {_point(on_axis(side, high), dbu)} um")

        # Ends, each corner once
        firsts = (spans[0][0] - start, stop - spans[-1][1]) if spans else (stop - start, stop - start)
        for square, first in zip(ends(side), firsts):
            if first <= reach:
                continue
            if square in winding_ends:
                name = "outer" if square == max(winding_ends, key=lambda end: distance(end.center(), centre)) \
                    else "inner"
                findings.append(f"via4: no row within {END_UM:g} um of the winding's {name} end at "
                                f"{_box(square, dbu)} um; the nearest lies {_um(first, dbu)} um along")
            else:
                key = (square.center().x, square.center().y)
                corners[key] = max(corners.get(key, 0), first)
    for (x, y), first in sorted(corners.items()):
        findings.append(f"via4: no row within {END_UM:g} um of the corner at {_point(kdb.Point(x, y), dbu)} um; "
                        f"the nearest lies {_um(first, dbu)} um along a side")
    return findings


# PORT SENSE
# P belongs on the winding's outer end and N on the pad that the underpass brings out from its inner end.

def sense_findings(winding, winding_ends, via3, points, centre, dbu):
    if len(winding_ends) != 2:
        return [f"ports: the winding has {len(winding_ends)} open ends, not two, so the port sense is not judged"]
    inner, outer = sorted(winding_ends, key=lambda end: distance(end.center(), centre))
    findings = []
    for point in points["P"]:
        if not outer.contains(point):
            findings.append(f"ports: P at {_point(point, dbu)} um is not on the winding's outer end at "
                            f"{_box(outer, dbu)} um")
    for point in points["N"]:
        if outer.contains(point):
            findings.append(f"ports: N at {_point(point, dbu)} um sits on the winding's outer end, where P belongs")
        elif any(polygon.inside(point) for polygon in winding.each()):
            findings.append(f"ports: N at {_point(point, dbu)} um sits on the winding, not on the pad beyond the "
                            f"underpass")
    if (via3 & kdb.Region(inner)).is_empty():
        findings.append(f"ports: no via3 takes the underpass from the winding's inner end at {_box(inner, dbu)} um")
    return findings


def check(path, cell_name):
    """Findings on the spiral cell; an empty list passes."""
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    points = labels(layout, cell, cell_name)
    layout.flatten(cell.cell_index(), -1, True)
    centre, ray = centre_ray(layout, cell)

    # Nets under the labels
    l2n, layers = extract(layout, cell)
    nets, findings = label_nets(l2n, layers, points, dbu)
    ports = [text for text in PORTS if text in nets]
    port_nets = {nets[text][0].cluster_id: nets[text][0] for text in ports}
    shield = nets[SHIELD][0] if SHIELD in nets else None

    # Shield apart from the ports, and no loop round the winding
    if shield is not None:
        joined = [text for text in ports if nets[text][0].cluster_id == shield.cluster_id]
        if joined:
            findings.append(f"shield: the {SHIELD} net at {_point(nets[SHIELD][1], dbu)} um is joined to "
                            f"{' and '.join(joined)}")
    findings += loop_findings(l2n, layers, list(port_nets.values()), shield, ray, dbu)
    if not ports:
        return findings + ["path, turn, via4 and port checks not run: neither P nor N has one net on met5"]

    # Turns and path
    found = pieces(l2n, layers, list(port_nets.values()))
    findings += turn_findings(found, dbu)
    if len(ports) < 2:
        return findings + ["path, via4 and port checks not run: P or N has no single net on met5"]
    if len(port_nets) > 1:
        return findings + ["path: P and N are not joined; the spiral is open between them",
                           "via4 and port checks not run: the spiral is open"]
    ends_at = [piece_at(found, "met5", nets[text][1]) for text in PORTS]
    findings += path_findings(found, ends_at, dbu)

    # Via4 stitching and port sense
    winding = kdb.Region(max(found["met5"].each(), key=lambda polygon: polygon.area()))
    winding_sides = sides(winding)
    winding_ends = open_ends(winding_sides)
    findings += stitch_findings(winding_sides, found["via4"], winding_ends, centre, dbu)
    return findings + sense_findings(winding, winding_ends, found["via3"], points, centre, dbu)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a spiral cell: one path from P to N, no turn on the next, "
                                                 "the shield apart from both and open round the winding, via4 "
                                                 "rows along every side, P outside and N inside.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    return verdict("spiral check", check, args.gds, args.cell)


if __name__ == "__main__":
    sys.exit(main())
