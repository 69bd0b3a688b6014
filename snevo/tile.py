"""The esilro tile from the sizing record: the places of esilro_core and the four spirals, the leads, the VDD strap and
the VSS tree that join them, and the leads' model from that drawn geometry.

The plan is in integer nm on the core's own coordinates and is moved at the end so that the tile's lower left corner
sits at the origin. It takes the core's pads from snevo.layout.core and the spirals' pads from snevo.spiral, so the
layout and the model read the same shapes.
"""

import argparse
import dataclasses
import math

import gdstk

from . import record, spiral
from .layout import core as core_layout, nm

# FLOORPLAN, in nm
GAP = 80000  # between the left and right spirals, for the VSS trunk and the P leads beside the core
SPACE = 3000  # between leads, and from a lead to the core's outline
ENTRY = 1000  # how far a lead runs onto a core pad
ENTRY_MARGIN = 500  # a side entry's edges inside the pad's
TREE = 20000  # width of the VSS bars and trunk
TAB_OVERLAP = 1000  # of a VSS bar over a spiral's tab

# PIECE LAYERS
STACK, MET4, MET5 = "stack", "met4", "met5"
METALS = {STACK: ("met4", "met5"), MET4: ("met4",), MET5: ("met5",)}

# CAPACITANCE, Magic's SKY130 extraction rules (typical variant), per um2 of area and um of edge
# Field: metal over the substrate; over: metal over a lower metal; side: an edge's fringe onto a lower metal beyond it.
FIELD_AREA = {"met4": 8.42e-18, "met5": 6.32e-18}
FIELD_EDGE = {"met4": 36.68e-18, "met5": 38.85e-18}
OVER_AREA = {("met5", "met4"): 68.33e-18, ("met4", "met2"): 20.33e-18, ("met5", "met2"): 11.34e-18}
OVER_EDGE = {("met5", "met4"): 82.82e-18, ("met4", "met2"): 46.38e-18, ("met5", "met2"): 45.59e-18}
UNDER_EDGE = {("met4", "met5"): 46.98e-18}
# Sidewall between edges of one layer facing each other across a gap: coefficient / (gap + offset)
SIDEWALL = {"met4": (94.0e-18, 0.57), "met5": (155.0e-18, 0.5)}
FACING_REACH_UM = 10.0

# The VSS tree's met2, typical, beside spiral.TYPICAL, and its kit parameter; its tc1 and tc2 about the kit's tref,
# beside spiral.COEFFICIENTS, and their kit parameters
MET2_SHEET = 0.124
MET2_PARAMETER = "sw_sky130_fd_pr__res_generic_m2_rs"
MET2_COEFFICIENTS = (3.161e-3, -7.272e-7)
MET2_KIT_COEFFICIENT = ("tc1sky130_fd_pr__res_generic_m2", "tc2sky130_fd_pr__res_generic_m2")

MU0 = 4e-7 * math.pi


class TileError(ValueError):
    """A sizing whose tile cannot be planned."""


@dataclasses.dataclass(frozen=True)
class Piece:
    """One rectangle of a lead, (x0, y0, x1, y1) in nm, the layers drawn and the direction of the current."""
    area: tuple
    layers: str
    horizontal: bool

    @property
    def width(self):
        return self.area[3] - self.area[1] if self.horizontal else self.area[2] - self.area[0]


@dataclasses.dataclass(frozen=True)
class Lead:
    """A lead from a core-side node to a spiral's port node, as pieces that tile it without overlap."""
    name: str
    net: str
    far: str
    pieces: tuple


@dataclasses.dataclass(frozen=True)
class Place:
    """A spiral instance: gdstk's transform, first y mirrored if reflect, then turned by quarters, then moved."""
    instance: str
    key: str
    origin: tuple
    quarters: int
    reflect: bool

    @property
    def cell(self):
        return f"spiral_{self.key}"

    def point(self, x, y):
        if self.reflect:
            y = -y
        for _ in range(self.quarters):
            x, y = -y, x
        return x + self.origin[0], y + self.origin[1]

    def rectangle(self, area):
        (x0, y0), (x1, y1) = self.point(area[0], area[1]), self.point(area[2], area[3])
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


@dataclasses.dataclass(frozen=True)
class Plan:
    core_origin: tuple
    pins: dict
    places: tuple
    cells: dict
    leads: tuple
    landings: tuple
    tree: tuple
    tree_runs: dict
    labels: tuple
    outline: tuple


# SHAPES IN NM

def half(width, what):
    if width % 10:
        raise TileError(f"{what} of {width} nm has no half on the 5 nm grid")
    return width // 2


def centre(area):
    return ((area[0] + area[2]) // 2, (area[1] + area[3]) // 2)


def path(points, widths, layers):
    """Pieces along a centre line. A piece that arrives at a corner owns the corner's square, and at a straight
    joint the next piece starts where the last one ends. Widths must agree at corners."""
    pieces = []
    last = len(points) - 2
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        horizontal = y0 == y1
        if not horizontal and x0 != x1:
            raise TileError(f"lead segment ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        start, stop, middle = (x0, x1, y0) if horizontal else (y0, y1, x0)
        sign = 1 if stop > start else -1
        width = widths[index]
        turn_in = index > 0 and (points[index - 1][1] == y0) != horizontal
        turn_out = index < last and (points[index + 2][1] == y1) != horizontal
        if turn_out and widths[index + 1] != width:
            raise TileError(f"lead widths {width} and {widths[index + 1]} nm meet at a corner")
        quarter = half(width, "lead width")
        start += sign * quarter if turn_in else 0
        stop += sign * quarter if turn_out else 0
        along = sorted((start, stop))
        across = (middle - quarter, middle + quarter)
        area = (along[0], across[0], along[1], across[1]) if horizontal else (across[0], along[0], across[1], along[1])
        pieces.append(Piece(area, layers[index], horizontal))
    return tuple(pieces)


# PLAN

def cell_shapes(geometry):
    """The spiral cell's outline, pads and tab in nm, in its own coordinates."""
    shapes = {"outline": tuple(nm(value, "spiral outline") for value in geometry.outline()),
              "tab": tuple(nm(value, "spiral tab") for value in geometry.tab())}
    for name, area in geometry.pads().items():
        shapes[name] = tuple(nm(value, f"spiral {name} pad") for value in area)
    return shapes


def side_pad(rectangles, left):
    return min(rectangles, key=lambda area: area[0]) if left else max(rectangles, key=lambda area: area[2])


def plan(sizing, pins):
    """The tile's plan from the sizing record and the core's pins (snevo.layout.core.pins)."""
    geometries = {key: spiral.Geometry(**sizing["spirals"][key]) for key in ("l1", "l2")}
    cells = {key: cell_shapes(geometry) for key, geometry in geometries.items()}
    w1 = nm(geometries["l1"].width_um, "L1 width")
    w2 = nm(geometries["l2"].width_um, "L2 width")
    h1, h2 = half(w1, "L1 width"), half(w2, "L2 width")
    core = pins["outline"]
    d1, d2 = pins["D1"][0], pins["D2"][0]
    g1, g2 = side_pad(pins["G1"], True), side_pad(pins["G2"], False)
    column = pins["VSS"][0]
    if len(pins["D1"]) != 1 or len(pins["D2"]) != 1 or len(pins["VSS"]) != 1:
        raise TileError("the core's drain and VSS pads must each be one rectangle")
    if w1 > d1[3] - d1[1] - 2 * ENTRY_MARGIN:
        raise TileError(f"an L1 lead of {w1} nm does not fit the drain pad's side of {d1[3] - d1[1]} nm")
    # The drops over the core narrow to the drain pad where it is narrower than the L2 leads. Each drop also crosses
    # its gate pad's height, where the gate lead enters from outside, so it keeps SPACE from that lead's end.
    gate_ends = {"D1": g1[0] + ENTRY, "D2": g2[2] - ENTRY}
    room = min(d1[2] - ENTRY_MARGIN - gate_ends["D1"] - SPACE, gate_ends["D2"] - SPACE - d2[0] - ENTRY_MARGIN)
    drop = min(w2, d1[2] - d1[0] - 2 * ENTRY_MARGIN, d2[2] - d2[0] - 2 * ENTRY_MARGIN, room)
    drop -= drop % 10
    if drop < 2 * nm(spiral.MET5_SPACE, "met5 spacing") or w2 + SPACE > d1[3] - d1[1]:
        raise TileError(f"an L2 lead cannot land on the drain pad of {d1[2] - d1[0]} nm by {d1[3] - d1[1]} nm")

    # The gate leads run full width beside the core down to the gates' height, over the L1 leads into the drains' sides
    yd = (d1[1] + d1[3]) // 2
    yg = (g1[1] + g1[3]) // 2
    if yg - h2 - (yd + h1) < SPACE:
        raise TileError(f"the gate leads ({w2} nm wide at y = {yg} nm) would touch the L1 leads ({w1} nm wide at "
                        f"y = {yd} nm) beside the core")

    # CHANNEL, above and below the core and clear of the gate leads' wide part. The tracks and the strap keep a space
    # from the pads, since a lead that crosses them is met4 alone there.
    track_b = max(core[3], yg + h2) + SPACE + h2
    track_a = track_b + w2 + SPACE
    upper = track_a + h2 + SPACE
    strap_y = core[1] - SPACE - h1
    lower = strap_y - h1 - SPACE

    # SPIRALS, mirrored left to right, P pads toward the middle and the tabs outward
    o1, o2 = cells["l1"]["outline"], cells["l2"]["outline"]
    g = GAP // 2
    places = (
        Place("l2a", "l2", (g - o2[0], upper - o2[1]), 0, False),
        Place("l2b", "l2", (-g + o2[0], upper - o2[1]), 2, True),
        Place("l1a", "l1", (-g + o1[0], lower + o1[1]), 2, False),
        Place("l1b", "l1", (g - o1[0], lower + o1[1]), 0, True),
    )
    at = {place.instance: place for place in places}

    def pad(instance, name):
        place = at[instance]
        return place.rectangle(cells[place.key][name])

    # LEADS
    # Mirrored neighbours wind in opposite senses, so l2b and l1b are wired P to N the other way round: the
    # differential currents then circulate oppositely in each pair, and each pair's mutual inductance adds to its
    # self-inductance instead of taking from it.
    port = {(instance, name): centre(pad(instance, name)) for instance in at for name in ("P", "N")}
    entry = min(w2, g1[3] - g1[1] - 2 * ENTRY_MARGIN, g2[3] - g2[1] - 2 * ENTRY_MARGIN)
    entry -= entry % 10
    drains = {"l2a": "D1", "l2b": "D2"}
    drops = {"D1": max((d1[0] + d1[2]) // 2, gate_ends["D1"] + SPACE + drop // 2),
             "D2": min((d2[0] + d2[2]) // 2, gate_ends["D2"] - SPACE - drop // 2)}
    leads, landings = [], []

    def lead(name, net, far, segments):
        """A lead from its first point along segments of (stop, width, layers, positions crossed, layers there)."""
        points, widths, layers = [segments[0]], [], []
        for stop, width, drawn, crossings, alone in segments[1:]:
            start = points[-1]
            axis = 0 if start[1] == stop[1] else 1
            sign = 1 if stop[axis] > start[axis] else -1
            # Each crossing here is between two leads of one width
            margin = width // 2 + SPACE
            for value in sorted(crossings, key=lambda value: sign * value):
                if min(start[axis], stop[axis]) < value < max(start[axis], stop[axis]):
                    for edge, layer in ((value - sign * margin, drawn), (value + sign * margin, alone)):
                        points.append((edge, start[1]) if axis == 0 else (start[0], edge))
                        widths.append(width)
                        layers.append(layer)
            points.append(stop)
            widths.append(width)
            layers.append(drawn)
        leads.append(Lead(name, net, far, path(points, widths, layers)))

    # Drains from the L1s: l1a's N into D1's side, l1b's P up across the strap into D2's side
    x, y = port[("l1a", "N")]
    lead("d1_l1a", "d1", "l1a_n", [(x, y), ((x, yd), w1, STACK, (), None), ((d1[0] + ENTRY, yd), w1, STACK, (), None)])
    x, y = port[("l1b", "P")]
    lead("d2_l1b", "d2", "l1b_p", [(x, y), ((x, yd), w1, STACK, (strap_y,), MET5), ((d2[2] - ENTRY, yd), w1, STACK, (), None)])

    # Gates: l2b's P down across the upper track into G1's side, l2a's N into G2's side
    x, y = port[("l2b", "P")]
    lead("g1_l2b", "g1", "l2b_p", [(x, y), ((x, yg), w2, STACK, (track_a,), MET5), ((core[0] - SPACE, yg), w2, STACK, (), None),
                                   ((g1[0] + ENTRY, yg), entry, STACK, (), None)])
    x, y = port[("l2a", "N")]
    lead("g2_l2a", "g2", "l2a_n", [(x, y), ((x, yg), w2, STACK, (), None), ((core[2] + SPACE, yg), w2, STACK, (), None),
                                   ((g2[2] - ENTRY, yg), entry, STACK, (), None)])

    # Crossed drain leads, along a track and down over the core on met5. Each track is met4 alone where a lead crosses
    # it: the lower one where the upper one's drop passes, the upper one where G1's lead passes.
    tracks = {"l2a": (track_b, ("l2a", "P"), drops[drains["l2b"]]), "l2b": (track_a, ("l2b", "N"), port[("l2b", "P")][0])}
    for instance, (track, start, crossing) in tracks.items():
        drain = pins[drains[instance]][0]
        x, land = drops[drains[instance]], drain[3] - ENTRY - w2
        px, py = port[start]
        down = [((x, land), w2, MET5, (), None)]
        if drop < w2:
            down = [((x, core[3]), w2, MET5, (), None), ((x, land), drop, MET5, (), None)]
        lead(f"{drains[instance].lower()}_{instance}", drains[instance].lower(), f"{instance}_{start[1].lower()}",
             [(px, py), ((px, track), w2, STACK, (), None), ((x, track), w2, STACK, (crossing,), MET4)] + down)
        landings.append((x - drop // 2, land, x + drop // 2, land + w2))

    # VDD strap from the port at the middle to l1a's P and l1b's N, met4 alone where l1b's P lead crosses it
    x, y = port[("l1a", "P")]
    lead("vdd_l1a", "vdd", "l1a_p", [(0, strap_y), ((x, strap_y), w1, STACK, (), None), ((x, y), w1, STACK, (), None)])
    x, y = port[("l1b", "N")]
    lead("vdd_l1b", "vdd", "l1b_n", [(0, strap_y), ((x, strap_y), w1, STACK, (port[("l1b", "P")][0],), MET4),
                                     ((x, y), w1, STACK, (), None)])

    # VSS TREE: a bar over each pair of tabs and a trunk down the gap to the core's VSS column
    tree, runs = [], {}
    t = TREE // 2
    for pair, side in ((("l2b", "l2a"), 1), (("l1a", "l1b"), -1)):
        tabs = [pad(instance, "tab") for instance in pair]
        if side > 0:
            bar = (tabs[0][0], tabs[0][3] - TAB_OVERLAP, tabs[1][2], tabs[0][3] - TAB_OVERLAP + TREE)
            trunk, channel, junction = (-t, upper, t, bar[1]), (-t, core[3] + SPACE, t, upper), \
                (column[0], column[3] - ENTRY, column[2], core[3] + SPACE)
        else:
            bar = (tabs[0][0], tabs[0][1] + TAB_OVERLAP - TREE, tabs[1][2], tabs[0][1] + TAB_OVERLAP)
            trunk, channel, junction = (-t, bar[3], t, lower), (-t, lower, t, core[1] - SPACE), \
                (column[0], core[1] - SPACE, column[2], column[1] + ENTRY)
        tree += [(bar, ("met2", "met3")), (trunk, ("met2", "met3")), (channel, ("met2",)), (junction, ("met2",))]
        for instance, tab in zip(pair, tabs):
            runs[instance] = ((abs(centre(tab)[0]), TREE, ("met2", "met3")),)
        runs["trunk_" + ("upper" if side > 0 else "lower")] = (
            (trunk[3] - trunk[1] + t, TREE, ("met2", "met3")), (channel[3] - channel[1], TREE, ("met2",)),
            (junction[3] - junction[1], junction[2] - junction[0], ("met2",)))

    # LABELS, the gates' at their leads' bends
    labels = [("VDD", "met5", 0, strap_y), ("VSS", "met2", 0, (tree[0][0][1] + tree[0][0][3]) // 2),
              ("G1", "met5", port[("l2b", "P")][0], yg), ("G2", "met5", port[("l2a", "N")][0], yg)]

    # MOVE THE LOWER LEFT CORNER TO THE ORIGIN
    extents = [place.rectangle(cells[place.key]["outline"]) for place in places] + [area for area, _ in tree]
    dx, dy = -min(area[0] for area in extents), -min(area[1] for area in extents)
    width = max(area[2] for area in extents) + dx
    height = max(area[3] for area in extents) + dy

    def moved(area):
        return (area[0] + dx, area[1] + dy, area[2] + dx, area[3] + dy)

    return Plan(
        core_origin=(dx, dy),
        pins={name: (moved(value) if name == "outline" else [moved(area) for area in value]) for name, value in pins.items()},
        places=tuple(dataclasses.replace(place, origin=(place.origin[0] + dx, place.origin[1] + dy)) for place in places),
        cells=cells,
        leads=tuple(dataclasses.replace(lead, pieces=tuple(dataclasses.replace(piece, area=moved(piece.area)) for piece in lead.pieces))
                    for lead in leads),
        landings=tuple(moved(area) for area in landings),
        tree=tuple((moved(area), layers) for area, layers in tree),
        tree_runs=runs,
        labels=tuple((text, layer, x + dx, y + dy) for text, layer, x, y in labels),
        outline=(0, 0, width, height),
    )


def plan_for(sizing):
    return plan(sizing, core_layout.pins(sizing))


# MODEL

def _polygons(areas):
    return [gdstk.rectangle((a[0] / 1000, a[1] / 1000), (a[2] / 1000, a[3] / 1000)) for a in areas]


def _area(polygons):
    return sum(polygon.area() for polygon in polygons)


def _boolean(one, other, operation):
    if not one:
        return list(other) if operation == "or" else []
    if not other and operation != "or":
        return list(one) if operation == "not" else []
    return gdstk.boolean(one, other, operation)


def _edges(polygons):
    """Each boundary edge as (start, end, outward normal), in um."""
    found = []
    for polygon in polygons:
        points = polygon.points
        signed = 0.5 * sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]))
        turn = 1 if signed > 0 else -1
        for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
            length = math.hypot(x1 - x0, y1 - y0)
            if length > 1e-9:
                found.append(((x0, y0), (x1, y1), (turn * (y1 - y0) / length, -turn * (x1 - x0) / length)))
    return found


def _edge_strips(polygons, depth=0.002):
    """A thin strip on the outward side of each boundary edge, depth um deep."""
    return [gdstk.Polygon([(x0, y0), (x1, y1), (x1 + nx * depth, y1 + ny * depth), (x0 + nx * depth, y0 + ny * depth)])
            for (x0, y0), (x1, y1), (nx, ny) in _edges(polygons)]


def _edge_length(polygons, region):
    """Boundary length of polygons whose outward side lies in region (a list of polygons), in um."""
    if not region:
        return 0.0
    return _area(_boolean(_edge_strips(polygons), region, "and")) / 0.002


def _edge_length_outside(polygons, blockers):
    """Boundary length of polygons whose outward side lies outside every blocker, in um."""
    return _area(_boolean(_edge_strips(polygons), blockers, "not")) / 0.002


def layer_shapes(lead, metal):
    """The lead's merged shapes on met4 or met5, as gdstk polygons in um."""
    return _boolean(_polygons([piece.area for piece in lead.pieces if metal in METALS[piece.layers]]), [], "or")


def clipped(lead, blockers):
    """Each piece with its centre-line length outside blockers, in um: its area there over its width."""
    return [(piece, _area(_boolean(_polygons([piece.area]), blockers, "not")) / (piece.width / 1000)) for piece in lead.pieces]


def squares(pieces):
    """{layers: squares} of clipped pieces."""
    found = {}
    for piece, run in pieces:
        found[piece.layers] = found.get(piece.layers, 0.0) + run / (piece.width / 1000)
    return found


def bar_inductance(length_um, width_um):
    """Partial self-inductance of a straight bar in henry, by the rectangular-bar expression of "Inductance
    Calculations" (Grover) with the thickness left out; none for a bar no longer than it is wide."""
    if length_um <= width_um:
        return 0.0
    ratio = length_um / width_um
    return MU0 * length_um * 1e-6 / (2 * math.pi) * (math.log(2 * ratio) + 0.5 + 0.2235 / ratio)


def inductance(pieces):
    """Straight runs of clipped pieces, each one bar at its first piece's width."""
    total, run, width, direction = 0.0, 0.0, None, None
    for piece, inside in pieces:
        if piece.horizontal != direction:
            total += bar_inductance(run, width) if width else 0.0
            run, width, direction = 0.0, piece.width / 1000, piece.horizontal
        run += inside
    return total + (bar_inductance(run, width) if width else 0.0)


@dataclasses.dataclass(frozen=True)
class LeadModel:
    name: str
    net: str
    far: str
    squares: dict
    length_um: float
    inductance_h: float
    ground_f: float


def model(plan_):
    """Each lead's R squares, L and C to ground, and the coupling C between nets, from the plan's shapes."""
    spirals = _polygons([place.rectangle(plan_.cells[place.key]["outline"]) for place in plan_.places])
    pins = {name.lower(): _polygons(areas) for name, areas in plan_.pins.items() if name != "outline"}
    tree = _polygons([area for area, layers in plan_.tree if "met2" in layers])
    # Field, outside the spirals, the core's pads and the VSS tree
    field = spirals + [polygon for polygons in pins.values() for polygon in polygons] + tree
    shapes = {}
    for lead in plan_.leads:
        met4, met5 = layer_shapes(lead, "met4"), layer_shapes(lead, "met5")
        shapes[lead.name] = {"met4": met4, "met5": met5, "alone": _boolean(met5, met4, "not")}
    couplings = {}

    def couple(one, other, value):
        if one != other and value:
            key = tuple(sorted((one, other)))
            couplings[key] = couplings.get(key, 0.0) + value

    models = []
    for lead in plan_.leads:
        own = shapes[lead.name]
        met4, met5, alone = own["met4"], own["met5"], own["alone"]
        blockers = spirals + pins.get(lead.net, [])
        ground = 0.0

        # Field; an edge that abuts a lead of the same net (the strap's halves at the VDD port) is no edge
        siblings = [other for other in plan_.leads if other.net == lead.net and other.name != lead.name]
        joined = {metal: [polygon for other in siblings for polygon in shapes[other.name][metal]] for metal in ("met4", "met5")}
        ground += _area(_boolean(met4, field, "not")) * FIELD_AREA["met4"]
        ground += _area(_boolean(alone, field, "not")) * FIELD_AREA["met5"]
        ground += _edge_length_outside(met4, field + joined["met4"]) * FIELD_EDGE["met4"]
        ground += _edge_length_outside(met5, field + met4 + joined["met5"]) * FIELD_EDGE["met5"]

        # Over the VSS tree, met4 where there is met4
        ground += _area(_boolean(met4, tree, "and")) * OVER_AREA[("met4", "met2")] + _edge_length(met4, tree) * OVER_EDGE[("met4", "met2")]
        ground += _area(_boolean(alone, tree, "and")) * OVER_AREA[("met5", "met2")]
        ground += _edge_length(alone, _boolean(tree, met4, "not")) * OVER_EDGE[("met5", "met2")]

        # Over the core's pads, met5 alone
        for net, polygons in pins.items():
            if net == lead.net:
                continue
            value = _area(_boolean(alone, polygons, "and")) * OVER_AREA[("met5", "met4")] \
                + _edge_length(alone, polygons) * OVER_EDGE[("met5", "met4")]
            if net == "vss":
                ground += value
            else:
                couple(lead.net, net, value)

        # Its met5 alone over another lead's met4, and its met4 edges under another's met5 alone
        for other in plan_.leads:
            if other.net == lead.net:
                continue
            theirs = shapes[other.name]
            couple(lead.net, other.net, _area(_boolean(alone, theirs["met4"], "and")) * OVER_AREA[("met5", "met4")]
                   + _edge_length(alone, theirs["met4"]) * OVER_EDGE[("met5", "met4")]
                   + _edge_length(met4, theirs["alone"]) * UNDER_EDGE[("met4", "met5")])

        pieces = clipped(lead, blockers)
        models.append(LeadModel(lead.name, lead.net, lead.far, squares(pieces), sum(run for _, run in pieces),
                                inductance(pieces), ground))

    # Sidewalls, each pair of leads once
    for index, lead in enumerate(plan_.leads):
        for other in plan_.leads[index + 1:]:
            if other.net != lead.net:
                for metal in ("met4", "met5"):
                    couple(lead.net, other.net, facing(shapes[lead.name][metal], shapes[other.name][metal], *SIDEWALL[metal]))
    return models, couplings


def facing(one, other, coefficient, offset):
    """Sidewall C between edges of two shapes on one layer that face each other within FACING_REACH_UM."""
    total = 0.0
    for (a0, a1, an) in _edges(one):
        for (b0, b1, bn) in _edges(other):
            if abs(an[0] + bn[0]) > 1e-9 or abs(an[1] + bn[1]) > 1e-9:
                continue
            if abs(an[0]) > 0.5:
                gap = (b0[0] - a0[0]) * an[0]
                span = sorted((a0[1], a1[1])), sorted((b0[1], b1[1]))
            else:
                gap = (b0[1] - a0[1]) * an[1]
                span = sorted((a0[0], a1[0])), sorted((b0[0], b1[0]))
            overlap = min(span[0][1], span[1][1]) - max(span[0][0], span[1][0])
            if 0 < gap <= FACING_REACH_UM and overlap > 0:
                total += overlap * coefficient / (gap + offset)
    return total


def tree_squares(runs):
    """{run: {metals: squares}} of the VSS tree, each piece its length over its width."""
    found = {}
    for name, pieces in runs.items():
        counts = found.setdefault(name, {})
        for run_length, width, metals in pieces:
            counts[metals] = counts.get(metals, 0.0) + run_length / width
    return found


def tree_resistance(runs, sheet=spiral.TYPICAL, celsius=spiral.ROOM_C):
    """Ohms of each VSS run at celsius, with the stacked metals in parallel."""
    sheets = {"met2": spiral.warmed(MET2_SHEET, MET2_COEFFICIENTS, celsius), **spiral.sheets_at(sheet, celsius)}
    return {name: sum(count / sum(1 / sheets[metal] for metal in metals) for metals, count in counts.items())
            for name, counts in tree_squares(runs).items()}


# MAGNETIC COUPLING BETWEEN THE SPIRALS

def winding(place, geometry):
    """The winding's centre line in the tile, in um, from the P pad round to the inner end and down the underpass."""
    points = geometry.centreline() + [geometry.underpass()[1]]
    return [tuple(value / 1000 for value in place.point(nm(x, "centre line x"), nm(y, "centre line y")))
            for x, y in points]


def _double_integral(u, d):
    """Second antiderivative of 1 / sqrt(u^2 + d^2) in u."""
    return u * math.asinh(u / d) - math.hypot(u, d)


def filament_mutual(one, other):
    """Mutual inductance of two Manhattan paths of thin filaments, in henry, by Neumann's formula.

    Perpendicular segments couple nothing. Each pair of parallel segments is integrated in closed form, with its ends in
    the order of the paths so that the sign follows the current. Collinear segments take a gap of 1 nm, which is exact
    enough for segments that do not overlap.
    """
    total = 0.0
    for (a0, a1) in zip(one, one[1:]):
        horizontal = a0[1] == a1[1]
        for (b0, b1) in zip(other, other[1:]):
            if (b0[1] == b1[1]) != horizontal:
                continue
            axis, side = (0, 1) if horizontal else (1, 0)
            gap = max(abs(b0[side] - a0[side]), 1e-3)
            total += (_double_integral(b1[axis] - a0[axis], gap) - _double_integral(b1[axis] - a1[axis], gap)
                      - _double_integral(b0[axis] - a0[axis], gap) + _double_integral(b0[axis] - a1[axis], gap))
    return 1e-7 * total * 1e-6


def coupling(plan_, sizing):
    """{(instance, instance): k} between the tile's spirals, the dot of each at its P pad."""
    geometries = {key: spiral.Geometry(**sizing["spirals"][key]) for key in ("l1", "l2")}
    paths = {place.instance: winding(place, geometries[place.key]) for place in plan_.places}
    inductance = {place.instance: spiral.inductance(geometries[place.key]) for place in plan_.places}
    found = {}
    names = [place.instance for place in plan_.places]
    for index, one in enumerate(names):
        for other in names[index + 1:]:
            found[(one, other)] = filament_mutual(paths[one], paths[other]) / math.sqrt(inductance[one] * inductance[other])
    return found


# A CLOSED SHIELD FRAME
# The frame's cut keeps it from being a shorted turn. Closed, it is a square ring of li, met1 and met2 just outside
# the winding, and it reflects (w M)^2 / (R + j w L) into the spiral in series.

def frame_ring(geometry):
    """Centre line, R and L of the frame closed all round, at typical sheets."""
    side = geometry.outer_um / 2 + spiral.SHIELD_FRAME_UM / 2
    ring = [(-side, -side), (-side, side), (side, side), (side, -side), (-side, -side)]
    resistance = 8 * side / spiral.SHIELD_FRAME_UM * spiral.FRAME_SHEET

    # Square loop of round wire, with the strip's geometric mean radius at about 1 um of stack
    radius = 0.2235 * (spiral.SHIELD_FRAME_UM + 1.0)
    inductance = 2 * spiral.MU0 * 2 * side * 1e-6 / math.pi * (math.log(2 * side / radius) - 0.774)
    return ring, resistance, inductance


def closed_frame(geometry, frequency_hz):
    """What a closed frame adds to the spiral's series R and takes from its L at frequency_hz, with the ring's R, L
    and its mutual inductance to the winding."""
    ring, resistance, inductance = frame_ring(geometry)
    mutual = abs(filament_mutual(geometry.centreline() + [geometry.underpass()[1]], ring))
    omega = 2 * math.pi * frequency_hz
    scale = (omega * mutual) ** 2 / (resistance ** 2 + (omega * inductance) ** 2)
    return {"ring_ohm": resistance, "ring_h": inductance, "mutual_h": mutual, "added_ohm": scale * resistance,
            "lost_h": scale * inductance}


# SPICE VALUES

def spice_values(plan_):
    """What the lead model's SPICE text takes: squares by layers, L, C to ground, couplings and the VSS runs."""
    leads, couplings = model(plan_)
    return {"leads": leads, "couplings": couplings, "tree": tree_squares(plan_.tree_runs)}


def figures(plan_, celsius=spiral.ROOM_C):
    """Per lead: length, R typical at celsius, L and C to ground; and the couplings, for the reports."""
    leads, couplings = model(plan_)
    rows = []
    for one in leads:
        resistance = lead_resistance(one, spiral.TYPICAL, celsius)
        rows.append({"lead": one.name, "net": one.net, "length_um": one.length_um, "resistance_ohm": resistance,
                     "inductance_nh": one.inductance_h * 1e9, "ground_ff": one.ground_f * 1e15})
    return rows, {f"{a}-{b}": value * 1e15 for (a, b), value in couplings.items()}


def sheet_of(layers, sheet=spiral.TYPICAL, celsius=spiral.ROOM_C):
    warm = spiral.sheets_at(sheet, celsius)
    return {STACK: spiral.stack_sheet(warm), MET4: warm["met4"], MET5: warm["met5"]}[layers]


def lead_resistance(one, sheet=spiral.TYPICAL, celsius=spiral.ROOM_C):
    """A lead model's R at celsius, its squares on each kind of piece."""
    return sum(count * sheet_of(layers, sheet, celsius) for layers, count in one.squares.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the tile's lead figures from a sizing record.")
    parser.add_argument("sizing")
    parser.add_argument("--frame-at", type=float, metavar="MHZ",
                        help="also print what a closed shield frame would add to each spiral at this frequency")
    args = parser.parse_args(argv)
    sizing = record.load(args.sizing)
    the_plan = plan_for(sizing)
    print(f"tile {plan_area(the_plan)}")
    rows, couplings = figures(the_plan)
    for row in rows:
        print(f"{row['lead']:8} {row['length_um']:8.1f} um {row['resistance_ohm']:7.4f} ohm {row['inductance_nh']:6.3f} nH "
              f"{row['ground_ff']:7.2f} fF to ground")
    for pair, value in sorted(couplings.items()):
        print(f"{pair:8} {value:7.2f} fF")
    for (one, other), value in coupling(the_plan, sizing).items():
        print(f"k {one} {other} {value:+.4f}")
    for name, value in tree_resistance(the_plan.tree_runs).items():
        print(f"VSS tree {name} {value:.3f} ohm")

    # Closed frame estimate
    if args.frame_at is not None:
        frequency = args.frame_at * 1e6
        for key in ("l1", "l2"):
            geometry = spiral.Geometry(**sizing["spirals"][key])
            found = closed_frame(geometry, frequency)
            series = spiral.series_resistance(geometry, frequency)
            print(f"closed frame {key}: ring {found['ring_ohm']:.2f} ohm {found['ring_h'] * 1e9:.2f} nH, M "
                  f"{found['mutual_h'] * 1e9:.2f} nH, adds {found['added_ohm']:.2f} ohm to {series:.2f} ohm "
                  f"(+{100 * found['added_ohm'] / series:.0f}%) and takes {found['lost_h'] * 1e9:.2f} nH from "
                  f"{spiral.inductance(geometry) * 1e9:.2f} nH at {args.frame_at:g} MHz")


def plan_area(plan_):
    return f"{plan_.outline[2] / 1000:.2f} um x {plan_.outline[3] / 1000:.2f} um"


if __name__ == "__main__":
    main()
