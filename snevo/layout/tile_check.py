"""The own check of the esilro tile, which stands in for its LVS: the core and each spiral cut out as a black box,
and the nets that the tile's leads, strap and tree make between their pins compared with the tile's schematic.

Magic extracts a spiral as a wire, so a flat LVS of the tile merges VDD, D1, D2, G1 and G2 into one net. This check
runs under the KLayout Python ($PYTHON_EXE), as the other layout checks do, and prints one line per finding. It also
holds each port's label to the lead, strap or tree that the tile's plan gives that port.
"""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

import klayout.db as kdb

from . import layers as L, words as _words
from .check import TOP as CORE, CheckError, _box, _name, _point, read, verdict
from .spiral_check import LABELS as SPIRAL_LABELS

# STACK, from the bottom: each cut joins the metal below it to the metal above
SPECS = {"met1": L.MET1, "via1": L.VIA1, "met2": L.MET2, "via2": L.VIA2, "met3": L.MET3, "via3": L.VIA3,
         "met4": L.MET4, "via4": L.VIA4, "met5": L.MET5}
CUTS = {"via1": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4"), "via4": ("met4", "met5")}

# Layers of the tile's own shapes, and of the core's nets
TILE_LAYERS = ("met2", "via2", "met3", "via3", "met4", "via4", "met5")
CORE_LAYERS = ("met1", "via1", "met2", "via2", "met3", "via3", "met4")

# A spiral's P and N pads are met4 and met5 stacked
PAD_STACK = {"met5": ("met5", "met4")}

NAMES = {value: name.lower() for name, value in vars(L).items() if isinstance(value, tuple)}


def _layer(spec):
    return f"{NAMES.get(spec, 'layer')} ({_name(spec)})"


def _region(layout, cell, spec):
    """Merged shapes of the cell and the cells under it on one layer."""
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _texts(layout, cell, metals):
    """Labels in the cell itself on the text datatype of the metals, as (text, metal, point in dbu)."""
    found = []
    for metal in metals:
        index = layout.find_layer(SPECS[metal][0], L.TEXT_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.text_pos
                found.append((shape.text_string.strip(), metal, kdb.Point(position.x, position.y)))
    return found


# SCHEMATIC

def statements(path):
    """Statements of a SPICE file as (line number, words), continuations joined and comments dropped."""
    if not path.is_file():
        raise CheckError(f"no netlist at {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise CheckError(f"{path} line {number} continues nothing: {text}")
            found[-1][1].extend(text[1:].split())
            continue
        found.append((number, text.split()))
    return found


def subcircuit_ports(folder, name):
    """Port names of the subcircuit name, from its header in name.spice."""
    path = folder / f"{name}.spice"
    heads = [(number, words) for number, words in statements(path) if words[0].lower() == ".subckt"
             and len(words) > 1 and words[1] == name]
    if len(heads) != 1:
        raise CheckError(f"{path} holds {len(heads)} headers of .subckt {name}, not one")
    number, words = heads[0]
    if any("=" in word for word in words):
        raise CheckError(f"{path} line {number} is not understood: {' '.join(words)}")
    return words[2:]


def schematic(folder, name):
    """Ports of the tile's subcircuit and its instances as (instance, cell, nets); any other line is a CheckError."""
    path = folder / f"{name}.spice"
    ports, instances, closed = None, [], False
    for number, words in statements(path):
        keyword = words[0].lower()
        plain = not any("=" in word for word in words)
        if keyword == ".subckt" and ports is None and len(words) > 1 and words[1] == name and plain:
            ports = words[2:]
        elif keyword.startswith("x") and ports is not None and not closed and len(words) > 2 and plain:
            instances.append((words[0], words[-1], words[1:-1]))
        elif keyword == ".ends" and ports is not None and not closed and words[1:] in ([], [name]):
            closed = True
        elif keyword == ".end" and closed and len(words) == 1:
            continue
        else:
            raise CheckError(f"{path} line {number} is not understood: {' '.join(words)}")
    if not closed:
        raise CheckError(f"{path} holds no complete .subckt {name}")
    return ports, instances


# INSTANCES AS BLACK BOXES
# A black box is its pins, {port: {layer: Region}}, and its body, {layer: Region} of every other shape, both in the
# cell's own coordinates and on the layers that the tile's shapes can reach.

@dataclasses.dataclass
class BlackBox:
    cell: str
    pins: dict
    body: dict
    points: dict
    outline: kdb.Box


def body_of(layout, cell, pins):
    body = {}
    for name in TILE_LAYERS:
        body[name] = _region(layout, cell, SPECS[name])
        for layers in pins.values():
            if name in layers:
                body[name] -= layers[name]
    return body


def core_box(layout, cell, ports, dbu):
    """The core's pins are the nets of its port labels on met1 to met4; findings for labels that make no pin."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in CORE_LAYERS + ("capm",):
        spec = L.CAPM if name == "capm" else SPECS[name]
        index = layout.find_layer(spec[0], spec[1])
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    # Split via3 as check.py does, since a via3 on capm lands on the MIM top plate and not on the met3 under it
    plate = layers["via3"] & layers["capm"]
    metal = layers["via3"] - layers["capm"]
    l2n.register(plate, "via3_plate")
    l2n.register(metal, "via3_metal")
    for name in ("met1", "via1", "met2", "via2", "met3", "met4", "capm"):
        l2n.connect(layers[name])
    l2n.connect(plate)
    l2n.connect(metal)
    for lower, upper in (("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3")):
        l2n.connect(layers[lower], layers[upper])
    for lower, cut, upper in (("met3", metal, "met4"), ("capm", plate, "met4")):
        l2n.connect(layers[lower], cut)
        l2n.connect(cut, layers[upper])
    l2n.extract_netlist()

    # Nets under the port labels
    findings, nets, points, seen = [], {}, {}, set()
    for text, name, point in _texts(layout, cell, ("met1", "met2", "met3", "met4")):
        if text not in ports:
            continue
        seen.add(text)
        net = l2n.probe_net(layers[name], point)
        shapes = l2n.shapes_of_net(net, layers[name], True) if net is not None else kdb.Region()
        if not any(polygon.inside(point) for polygon in shapes.each()):
            findings.append(f"core: label {text} at {_point(point, dbu)} um of {cell.name} sits on no {name} shape")
            continue
        if text in nets and nets[text].cluster_id != net.cluster_id:
            findings.append(f"core: the {text} labels of {cell.name} sit on different nets")
            continue
        nets[text], points[text] = net, point
    for port in ports:
        if port not in seen:
            findings.append(f"core: {cell.name} has no label for its port {port} on met1 to met4")
    for index, port in enumerate(ports):
        joined = [other for other in ports[index + 1:] if other in nets and port in nets
                  and nets[other].cluster_id == nets[port].cluster_id]
        if joined:
            findings.append(f"core: the labels {_words([port] + joined)} of {cell.name} sit on one net")

    # Pins and body
    pins = {}
    for port, net in nets.items():
        found = {}
        for name in TILE_LAYERS:
            if name == "via3":
                found[name] = l2n.shapes_of_net(net, plate, True) + l2n.shapes_of_net(net, metal, True)
            elif name in layers:
                found[name] = l2n.shapes_of_net(net, layers[name], True).merged()
        pins[port] = found
    return BlackBox(cell.name, pins, body_of(layout, cell, pins), points, cell.bbox()), findings


def reach(polygon, point):
    """Shortest distance in dbu from point to the polygon's edge, along x or y."""
    best = None
    for edge in polygon.each_edge():
        (x1, y1), (x2, y2) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
        if y1 != y2 and min(y1, y2) <= point.y <= max(y1, y2):
            x = x1 + (point.y - y1) * (x2 - x1) / (y2 - y1)
            best = abs(x - point.x) if best is None else min(best, abs(x - point.x))
        if x1 != x2 and min(x1, x2) <= point.x <= max(x1, x2):
            y = y1 + (point.x - x1) * (y2 - y1) / (x2 - x1)
            best = abs(y - point.y) if best is None else min(best, abs(y - point.y))
    return best


def spiral_box(layout, cell, ports, dbu):
    """Each pin is the square centred on its label that fits its merged shape along x and y, on the label's metal
    and, for a pad, on the met4 under it."""
    if sorted(ports) != sorted(SPIRAL_LABELS):
        raise CheckError(f"{cell.name} has the ports {' '.join(ports)}; a spiral's are {' '.join(SPIRAL_LABELS)}")
    texts = _texts(layout, cell, set(SPIRAL_LABELS.values()))
    pins, points = {}, {}
    for port in ports:
        metal = SPIRAL_LABELS[port]
        found = [point for text, name, point in texts if text == port and name == metal]
        if len(found) != 1:
            raise CheckError(f"{cell.name} has {len(found)} {port} labels on {metal} in its top level, not one")
        point = found[0]
        under = [polygon for polygon in _region(layout, cell, SPECS[metal]).each() if polygon.inside(point)]
        half = int(reach(under[0], point)) if under else 0
        if not half:
            raise CheckError(f"the {port} label of {cell.name} at {_point(point, dbu)} um sits on no {metal} shape "
                             f"or on its edge")
        square = kdb.Region(kdb.Box(point.x - half, point.y - half, point.x + half, point.y + half))
        pins[port] = {name: _region(layout, cell, SPECS[name]) & square for name in PAD_STACK.get(metal, (metal,))}
        points[port] = point
    return BlackBox(cell.name, pins, body_of(layout, cell, pins), points, cell.bbox())


class Placed:
    """One instance of a black box in the top cell, its shapes moved into the tile."""

    def __init__(self, box, trans, dbu):
        self.cell = box.cell
        self.origin = _point(kdb.Point(trans.disp.x, trans.disp.y), dbu)
        self.pins = {port: {name: region.transformed(trans) for name, region in layers.items()}
                     for port, layers in box.pins.items()}
        self.body = {name: region.transformed(trans) for name, region in box.body.items()}
        self.points = {port: trans * point for port, point in box.points.items()}
        self.outline = box.outline.transformed(trans)

    def shapes(self, layer):
        """Pins and body on one layer."""
        found = kdb.Region(self.body[layer])
        for layers in self.pins.values():
            if layer in layers:
                found += layers[layer]
        return found

    def __str__(self):
        return f"{self.cell} at {self.origin} um"


# CORE AGAINST THE SIGNED-OFF CORE

def core_findings(layout, cell, core_path):
    """Shapes and labels of the core in the tile against the signed-off core."""
    reference, signed = read(core_path, CORE)
    if reference.dbu != layout.dbu:
        raise CheckError(f"{core_path} has a database unit of {reference.dbu} um and the tile {layout.dbu} um")
    specs = {(info.layer, info.datatype) for one in (layout, reference) for info in one.layer_infos()}
    findings = []
    for spec in sorted(specs):
        ours, theirs = _region(layout, cell, spec), _region(reference, signed, spec)
        difference = ours ^ theirs
        if not difference.is_empty():
            first = next(iter(difference.each())).bbox()
            area = difference.area() * layout.dbu ** 2
            findings.append(f"core: on {_layer(spec)} the {CORE} in the tile differs from {core_path} by {area:.3f} "
                            f"um2, first at {_box(first, layout.dbu)} um in the core's coordinates")

    # Labels
    def labels(one, top):
        found = set()
        for index in one.layer_indexes():
            info = one.get_info(index)
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found.add((shape.text_string, info.layer, info.datatype, shape.text_pos.x, shape.text_pos.y))
        return found

    ours, theirs = labels(layout, cell), labels(reference, signed)
    for text, layer, datatype, x, y in sorted(ours ^ theirs):
        where = "the tile's" if (text, layer, datatype, x, y) in ours else "the signed-off"
        findings.append(f"core: only {where} {CORE} has the label {text} on {_name((layer, datatype))} at "
                        f"{_point(kdb.Point(x, y), layout.dbu)} um")
    return findings


# TILE NETS

def tile_nets(layout, top):
    """Nets of the top cell's own shapes over met2 to met5, and the layers of the extraction."""
    shapes = kdb.RecursiveShapeIterator(layout, top, [])
    shapes.max_depth = 0
    l2n = kdb.LayoutToNetlist(shapes)
    layers = {}
    for name in TILE_LAYERS:
        index = layout.find_layer(*SPECS[name])
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        l2n.connect(layers[name])
    for cut in TILE_LAYERS:
        if cut in CUTS:
            lower, upper = CUTS[cut]
            l2n.connect(layers[lower], layers[cut])
            l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    nets = {}
    for net in l2n.netlist().top_circuit().each_net():
        nets[net.cluster_id] = {name: l2n.shapes_of_net(net, layer, True) for name, layer in layers.items()}
    return l2n, layers, nets


def stray_layers(layout, top):
    """Layers of the top cell's own shapes that the check does not connect."""
    known = {SPECS[name] for name in TILE_LAYERS}
    text = {(SPECS[name][0], L.TEXT_DATATYPE) for name in TILE_LAYERS if name not in CUTS}
    findings = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        spec = (info.layer, info.datatype)
        shapes = top.shapes(index)
        if shapes.is_empty() or spec in known:
            continue
        if spec in text and all(shape.is_text() for shape in shapes.each()):
            continue
        findings.append(f"top level: the top cell has shapes on {_layer(spec)}, a layer that the check does not "
                        f"connect")
    return findings


class Nets:
    """Union of nodes: a tile net is ("tile", cluster id), an instance pin ("pin", instance index, port)."""

    def __init__(self):
        self.root = {}

    def find(self, node):
        self.root.setdefault(node, node)
        while self.root[node] != node:
            self.root[node] = self.root[self.root[node]]
            node = self.root[node]
        return node

    def join(self, one, other):
        self.root[self.find(one)] = self.find(other)

    def groups(self):
        found = {}
        for node in list(self.root):
            found.setdefault(self.find(node), []).append(node)
        return found


def reaches(layer):
    """Instance layers that a tile shape on layer connects to: its own, and for a cut the metals at its ends."""
    return (layer,) + CUTS.get(layer, ())


def connect(nets, tile, placed, dbu):
    """Join tile nets to the pins they touch and pins that overlap; findings for shapes on a body."""
    findings = []
    for cluster, shapes in tile.items():
        nets.find(("tile", cluster))
        for layer, region in shapes.items():
            if region.is_empty():
                continue
            for index, one in enumerate(placed):
                if not region.bbox().overlaps(one.outline):
                    continue
                for target in reaches(layer):
                    for port, pins in one.pins.items():
                        if target in pins and not (region & pins[target]).is_empty():
                            nets.join(("tile", cluster), ("pin", index, port))
                    overlap = region & one.body[target]
                    if not overlap.is_empty():
                        how = f"overlaps the {target}" if target == layer else f"lands on the {target}"
                        findings.append(f"body: a {layer} shape of the top level {how} body of {one}, within "
                                        f"{_box(overlap.bbox(), dbu)} um")

    # Instances on each other
    for index, one in enumerate(placed):
        for other_index in range(index + 1, len(placed)):
            other = placed[other_index]
            if not one.outline.overlaps(other.outline):
                continue
            for layer in TILE_LAYERS:
                for port, pins in one.pins.items():
                    for other_port, other_pins in other.pins.items():
                        if layer in pins and layer in other_pins and not (pins[layer] & other_pins[layer]).is_empty():
                            nets.join(("pin", index, port), ("pin", other_index, other_port))
                for overlap in (one.shapes(layer) & other.body[layer], one.body[layer] & other.shapes(layer)):
                    if not overlap.is_empty():
                        findings.append(f"body: {one} and {other} overlap on {layer} with a body shape, within "
                                        f"{_box(overlap.bbox(), dbu)} um")
                        break
    return findings


# PLACEMENT

def place(layout, top, cells, core_path, dbu):
    """The black boxes that the top cell places, and findings for cells that the schematic does not hold."""
    findings, placed, boxes = [], [], {}
    for instance in top.each_inst():
        name = instance.cell.name
        for trans in instance.cell_inst.each_cplx_trans():
            if name not in cells:
                findings.append(f"instance: the top cell places {name} at "
                                f"{_point(kdb.Point(trans.disp.x, trans.disp.y), dbu)} um, which the schematic "
                                f"does not hold")
                continue
            if name not in boxes:
                if name == CORE:
                    boxes[name], found = core_box(layout, instance.cell, cells[name], dbu)
                    findings += found + core_findings(layout, instance.cell, core_path)
                else:
                    boxes[name] = spiral_box(layout, instance.cell, cells[name], dbu)
            placed.append(Placed(boxes[name], trans, dbu))
    count = sum(one.cell == CORE for one in placed)
    if count != 1:
        findings.append(f"core: the top cell places {count} instances of {CORE}, the schematic one")
    return placed, findings


# NAMES

def name(nets, placed, core_net, texts, probe, dbu):
    """{root: {name: [where]}} from the core's pins through the xcore line and from the top cell's labels, and
    findings for labels on no shape and for nets with two names."""
    named, findings = {}, []
    for index, one in enumerate(placed):
        if one.cell == CORE:
            for port in one.pins:
                root = nets.find(("pin", index, port))
                named.setdefault(root, {}).setdefault(core_net[port], []).append(
                    f"pin {port} of {one}, label at {_point(one.points[port], dbu)} um")
    for text, metal, point in texts:
        where = f"label {text} at {_point(point, dbu)} um"
        cluster = probe(metal, point)
        if cluster is None:
            findings.append(f"label: {where} sits on no {metal} shape of the top level")
            continue
        named.setdefault(nets.find(("tile", cluster)), {}).setdefault(text, []).append(where)
    for names in named.values():
        if len(names) > 1:
            through = ", ".join(where for sources in names.values() for where in sources)
            findings.append(f"short: {_words(sorted(names))} are one net in the layout, through {through}")
    return named, findings


# PORT LABELS AGAINST THE PLAN
# Through the spirals' windings VDD, G1 and G2 are one net of metal, so a label on the wrong one of their leads names
# a net that a trace through the metal cannot tell apart. The plan record holds each net's metal in the top level,
# drawn from the leads' pieces and the VSS tree, and the metal of each port's label.

def plan_record(path, dbu):
    """{net: (drawn, {metal: Region})} and {port: label metal} from the layout step's plan record, in dbu."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no plan record at {path}")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise CheckError(f"{path} is not a plan record: {error}") from None
    metals = [name for name in SPECS if name not in CUTS]
    if not isinstance(record, dict) or not isinstance(record.get("nets"), dict) \
            or not isinstance(record.get("label_metals"), dict):
        raise CheckError(f"{path} holds no nets and label metals")
    scale = 1e-3 / dbu
    nets = {}
    for net, entry in record["nets"].items():
        shapes = entry.get("shapes") if isinstance(entry, dict) else None
        if not isinstance(shapes, list) or not shapes or not isinstance(entry.get("drawn"), str):
            raise CheckError(f"{path} gives the net {net} no shapes")
        regions = {}
        for shape in shapes:
            if not (isinstance(shape, list) and len(shape) == 5 and shape[0] in metals
                    and all(isinstance(value, int) and not isinstance(value, bool) for value in shape[1:])):
                raise CheckError(f"{path} has a shape of {net} that is not understood: {shape}")
            corners = [round(value * scale) for value in shape[1:]]
            if any(abs(value * scale - corner) > 1e-6 for value, corner in zip(shape[1:], corners)):
                raise CheckError(f"{path} has a shape of {net} off the layout's grid of {dbu} um: {shape}")
            regions.setdefault(shape[0], kdb.Region()).insert(kdb.Box(*corners))
        nets[net] = (entry["drawn"], {metal: region.merged() for metal, region in regions.items()})
    for port, metal in record["label_metals"].items():
        if metal not in metals:
            raise CheckError(f"{path} gives the label of {port} the metal {metal}, which is not a metal of the tile")
    return nets, record["label_metals"]


def plan_findings(layout, top, nets, dbu):
    """Findings for metal of the plan that the top level does not draw."""
    findings = []
    for net, (drawn, regions) in nets.items():
        for metal, region in regions.items():
            index = layout.find_layer(*SPECS[metal])
            missing = region - (kdb.Region(top.shapes(index)) if index is not None else kdb.Region())
            if not missing.is_empty():
                findings.append(f"plan: the {metal} of {net}'s {drawn} within {_box(missing.bbox(), dbu)} um is not "
                                f"drawn in the top level")
    return findings


def port_findings(ports, texts, nets, label_metals, dbu):
    """Each port labelled once, on the metal the plan gives, on its own net's metal in the plan and no other's."""
    findings = []
    for port in ports:
        if port not in nets or port not in label_metals:
            raise CheckError(f"the plan record gives no metal or no label metal for the port {port}")
        found = [(metal, point) for text, metal, point in texts if text == port]
        if not found:
            findings.append(f"port {port}: the top cell has no {port} label")
        elif len(found) > 1:
            places = _words([f"{_point(point, dbu)} um on {metal}" for metal, point in found])
            findings.append(f"port {port}: the top cell has {len(found)} {port} labels, at {places}, not one")

        # Layer, then the nets whose metal holds the label
        for metal, point in found:
            where = f"label at {_point(point, dbu)} um on {metal}"
            if metal != label_metals[port]:
                findings.append(f"port {port}: {where} is not on {label_metals[port]}, the metal that the plan gives "
                                f"its label")
            owners = [net for net, (_, regions) in nets.items() if metal in regions
                      and any(polygon.inside(point) for polygon in regions[metal].each())]
            others = [f"the {nets[net][0]} of {net}" for net in owners if net != port]
            own = f"{port}'s {nets[port][0]}"
            if not owners:
                findings.append(f"port {port}: {where} lies on no metal of the plan, not on {own}")
            elif port not in owners:
                findings.append(f"port {port}: {where} lies on {_words(others)}, not on {port}'s")
            elif others:
                findings.append(f"port {port}: {where} lies on {_words(others)} as well as on {own}")
    return findings


# CHECK

def check(path, cell_name, netlist, core_path, plan_path):
    """Findings on the tile, and on a pass the matched instances, one line each."""
    layout, top = read(path, cell_name)
    dbu = layout.dbu
    netlist, core_path = Path(netlist), Path(core_path)
    plan_nets, label_metals = plan_record(plan_path, dbu)

    # Schematic
    ports, instances = schematic(netlist, cell_name)
    cells = {}
    for instance, cell, nets in instances:
        if cell not in cells:
            cells[cell] = subcircuit_ports(netlist, cell)
        if len(nets) != len(cells[cell]):
            raise CheckError(f"{instance} has {len(nets)} nets and {cell} {len(cells[cell])} ports")
    cores = [(instance, nets) for instance, cell, nets in instances if cell == CORE]
    if len(cores) != 1:
        raise CheckError(f"the schematic of {cell_name} holds {len(cores)} instances of {CORE}, not one")
    core_instance, core_nets = cores[0]
    core_net = dict(zip(cells[CORE], core_nets))
    spirals = [(instance, cell, dict(zip(cells[cell], nets))) for instance, cell, nets in instances if cell != CORE]
    members = {}
    for net in ports + [net for _, _, nets in instances for net in nets]:
        members[net] = members.get(net, 0) + 1

    # Black boxes
    findings = stray_layers(layout, top)
    placed, found = place(layout, top, cells, core_path, dbu)
    findings += found

    # Tile nets and the pins they join
    l2n, layers, tile = tile_nets(layout, top)
    nets = Nets()
    for index, one in enumerate(placed):
        for port in one.pins:
            nets.find(("pin", index, port))
    findings += connect(nets, tile, placed, dbu)

    # Names
    def probe(metal, point):
        # Look for the point in the net's own shapes, as the spiral check does
        net = l2n.probe_net(layers[metal], point)
        if net is None or not any(polygon.inside(point) for polygon in tile[net.cluster_id][metal].each()):
            return None
        return net.cluster_id

    texts = _texts(layout, top, [layer for layer in TILE_LAYERS if layer not in CUTS])
    named, found = name(nets, placed, core_net, texts, probe, dbu)
    findings += found
    groups = nets.groups()

    def net_of(node):
        names = sorted(named.get(nets.find(node), {}))
        return _words(names) if names else "an unnamed net"

    def alone(index, port):
        return len(groups[nets.find(("pin", index, port))]) == 1

    # Ports of the tile, each labelled once on its own lead in the plan and on a net that reaches a pin
    findings += plan_findings(layout, top, plan_nets, dbu)
    findings += port_findings(ports, texts, plan_nets, label_metals, dbu)
    for port in ports:
        found = [(metal, point) for text, metal, point in texts if text == port]
        for metal, point in found:
            cluster = probe(metal, point)
            if cluster is not None and not any(node[0] == "pin" for node in groups[nets.find(("tile", cluster))]):
                findings.append(f"port: the {port} label at {_point(point, dbu)} um sits on a net that reaches no pin "
                                f"of an instance")
    for text in sorted({text for text, _, _ in texts} - set(members)):
        findings.append(f"label: {text} in the top cell names no net of the schematic")

    # Core pins against the xcore line
    matches = []
    for index, one in enumerate(placed):
        if one.cell != CORE:
            continue
        for port in one.pins:
            if alone(index, port) and members[core_net[port]] > 1:
                findings.append(f"core: pin {port} of {one} is touched by nothing, yet the schematic joins it to "
                                f"{core_net[port]}")
        matches.append(f"match: {core_instance} {one}, "
                       + ", ".join(f"{port} on {net_of(('pin', index, port))}" for port in cells[CORE]))

    # Spirals against the schematic, as a multiset of (cell, net at each port)
    def words(cell, at):
        return f"{cell} from {at['P']} to {at['N']} with its shield on {at['VSS']}"

    drawn = []
    for index, one in enumerate(placed):
        if one.cell == CORE:
            continue
        drawn.append((one, {port: net_of(("pin", index, port)) for port in one.pins}))
        for port in one.pins:
            if alone(index, port):
                findings.append(f"spiral: the {port} pin of {one} is touched by nothing; its label is at "
                                f"{_point(one.points[port], dbu)} um")
    for instance, cell, at in spirals:
        pair = next((item for item in drawn if item[0].cell == cell and item[1] == at), None)
        if pair is None:
            findings.append(f"spiral: the schematic has {words(cell, at)} ({instance}), the layout has none")
            continue
        drawn.remove(pair)
        matches.append(f"match: {instance} {pair[0]}, " + ", ".join(f"{port} on {at[port]}" for port in cells[cell]))
    for one, at in drawn:
        findings.append(f"spiral: the layout has {words(one.cell, at)} at {one.origin} um, the schematic has none")
    return findings, matches


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the esilro tile against its schematic, with the core and "
                                                 "each spiral as a black box.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="folder of esilro.spice and its cells' subcircuits")
    parser.add_argument("--core", required=True, help="GDS of the signed-off esilro_core")
    parser.add_argument("--plan", required=True, help="the tile's plan record that the layout step writes beside its GDS")
    args = parser.parse_args(argv)

    def judge(gds, cell):
        findings, matches = check(gds, cell, args.netlist, args.core, args.plan)
        if not findings:
            for line in matches:
                print(line)
        return findings

    return verdict("tile check", judge, args.gds, args.cell)


if __name__ == "__main__":
    sys.exit(main())
