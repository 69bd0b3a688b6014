"""The own check of a spiral cell, which Magic's LVS cannot judge: one path of metal from P to N, no turn touching
the next, and the shield apart from both ports.

It runs under the KLayout Python ($PYTHON_EXE), as the core's layout check does, and prints one line per finding.
"""

import argparse
import sys

import klayout.db as kdb

from . import layers as L
from .check import CheckError, _box, _name, _point, read, verdict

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


def check(path, cell_name):
    """Findings on the spiral cell; an empty list passes."""
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    points = labels(layout, cell, cell_name)
    layout.flatten(cell.cell_index(), -1, True)

    # Nets under the labels
    l2n, layers = extract(layout, cell)
    nets, findings = label_nets(l2n, layers, points, dbu)
    ports = [text for text in PORTS if text in nets]
    if not ports:
        return findings + ["path and turn checks not run: neither P nor N has one net on met5"]

    # Shield apart from the ports
    if SHIELD in nets:
        shield = nets[SHIELD][0].cluster_id
        joined = [text for text in ports if nets[text][0].cluster_id == shield]
        if joined:
            findings.append(f"shield: the {SHIELD} net at {_point(nets[SHIELD][1], dbu)} um is joined to "
                            f"{' and '.join(joined)}")

    # Turns and path
    port_nets = {nets[text][0].cluster_id: nets[text][0] for text in ports}
    found = pieces(l2n, layers, list(port_nets.values()))
    findings += turn_findings(found, dbu)
    if len(ports) < 2:
        return findings + ["path check not run: P or N has no single net on met5"]
    if len(port_nets) > 1:
        return findings + ["path: P and N are not joined; the spiral is open between them"]
    ends = [piece_at(found, "met5", nets[text][1]) for text in PORTS]
    return findings + path_findings(found, ends, dbu)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a spiral cell: one path from P to N, no turn on the next, "
                                                 "the shield apart from both.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    return verdict("spiral check", check, args.gds, args.cell)


if __name__ == "__main__":
    sys.exit(main())
