import math
import re

import gdstk
import numpy as np
import pytest

from conftest import need
from snevo import models, netlist, plate, record, spiral, tile
from snevo.layout import core as core_layout
from snevo.layout import layers as L
from snevo.layout import tile as tile_layout

# Typical sheets at 27 C, 3 C under the kit's tref of 30 C
MET2_27 = 0.124 * (1 - 3 * 3.161e-3 - 9 * 7.272e-7)
MET4_27 = 0.046 * (1 - 3 * 3.424e-3 - 9 * 7.739e-7)
MET5_27 = 0.0275 * (1 - 3 * 3.5e-3 - 9 * 7.5e-7)
STACK_27 = 1 / (1 / MET4_27 + 1 / MET5_27)


@pytest.fixture(scope="module")
def plan(sizing):
    return tile.plan_for(sizing)


@pytest.fixture(scope="module")
def hand():
    """The starting point's record (tests/cases/sizing_teg.json), whose leads the hand calculations follow."""
    return record.load("tests/cases/sizing_teg.json")


@pytest.fixture(scope="module")
def hand_plan(hand):
    return tile.plan_for(hand)


@pytest.fixture(scope="module")
def top(sizing, plan):
    library = tile_layout.build(sizing, plan)
    return next(cell for cell in library.cells if cell.name == tile_layout.TOP)


def lead(plan, name):
    return next(one for one in plan.leads if one.name == name)


def model(plan, name):
    return next(one for one in tile.model(plan)[0] if one.name == name)


# LEAD MODEL BY HAND

def test_drain_lead_by_hand(hand_plan, hand):
    """d1_l1a is an L of 28 um stacked met4 and met5 over the field, from L1a's N pad up and over onto D1's left side."""
    plan, sizing = hand_plan, hand
    width = sizing["spirals"]["l1"]["width_um"]
    assert width == 28
    upright, across = (piece.area for piece in lead(plan, "d1_l1a").pieces)
    place = next(one for one in plan.places if one.instance == "l1a")
    cell_top = place.rectangle(plan.cells["l1"]["outline"])[3] / 1000
    pad_side = plan.pins["D1"][0][0] / 1000

    # Centre line outside the spiral and the pad: up to the top of the bend, then across to the pad's side
    arm_up = upright[3] / 1000 - cell_top
    arm_across = pad_side - upright[2] / 1000
    length = arm_up + arm_across
    assert length == pytest.approx(230.24, abs=0.01)

    # R on the stack; C by area and by edge, both sides of an L being its centre line long
    resistance = length / width * STACK_27
    capacitance = length * width * 8.42e-18 + 2 * length * (36.68e-18 + 38.85e-18)
    assert resistance == pytest.approx(0.1400, abs=1e-4)
    assert capacitance == pytest.approx(89.06e-15, abs=0.01e-15)

    found = model(plan, "d1_l1a")
    assert found.length_um == pytest.approx(length, rel=1e-6)
    assert tile.lead_resistance(found) == pytest.approx(resistance, rel=1e-3), "lead R off the hand calculation"
    row = next(row for row in tile.figures(plan)[0] if row["lead"] == "d1_l1a")
    assert row["resistance_ohm"] == pytest.approx(resistance, rel=1e-3)
    assert found.ground_f == pytest.approx(capacitance, rel=0.01), "lead C off the hand calculation"

    # At 85 C, 55 C over the tref
    hot = 1 / (1 / (0.046 * (1 + 3.424e-3 * 55 - 7.739e-7 * 55 ** 2)) + 1 / (0.0275 * (1 + 3.5e-3 * 55 - 7.5e-7 * 55 ** 2)))
    assert tile.lead_resistance(found, celsius=85) == pytest.approx(length / width * hot, rel=1e-3), "lead R off the hand calculation"


def test_vss_tree_by_hand(plan):
    """From l2b's tab, at the middle of a spiral cell 40 um plus 285 um from the tile's middle, along the 20 um bar."""
    assert tile.GAP == 80000 and tile.TREE == 20000
    hand = 325 / 20 / (1 / MET2_27 + 1 / MET4_27)
    assert hand == pytest.approx(0.5397, abs=1e-4)
    assert tile.tree_resistance(plan.tree_runs)["l2b"] == pytest.approx(hand, rel=1e-6), "VSS tree R off the hand calculation"

    # met2 and met3 at -40 C, 70 C under the tref
    cold = 325 / 20 / (1 / (0.124 * (1 - 3.161e-3 * 70 - 7.272e-7 * 70 ** 2)) + 1 / (0.046 * (1 - 3.424e-3 * 70 - 7.739e-7 * 70 ** 2)))
    assert tile.tree_resistance(plan.tree_runs, celsius=-40)["l2b"] == pytest.approx(cold, rel=1e-6), \
        "VSS tree R off the hand calculation"


def test_bar_inductance_by_hand():
    # 1 mm of 10 um: 0.2 nH/mm x (ln 200 + 0.5 + 0.2235 x 10/1000) = 1.1601 nH
    assert tile.bar_inductance(1000, 10) == pytest.approx(1.1601e-9, rel=1e-4)
    assert tile.bar_inductance(10, 10) == 0.0


def test_drain_coupling_by_hand(hand_plan, hand):
    """D1 to D2: the crossing of the two L2 drain leads and their tracks' facing edges, 3 um apart."""
    plan, sizing = hand_plan, hand
    assert sizing["spirals"]["l2"]["width_um"] == 16 and tile.SPACE == 3000
    # One crossing, 16 um over 16 um, met5 over met4: area, the met5 lead's edges over the met4 one, the met4 one's under it
    crossing = 16 ** 2 * 68.33e-18 + 2 * 16 * 82.82e-18 + 2 * 16 * 46.98e-18
    # The tracks overlap from one drop's far side to the other's, 2 x (21.785 + 8) um. Met5 faces met5 over that less
    # the 19 um of the lower track's met4-only section inside it, and across the 3 um between that section's ends and
    # the drop, 16 um on each side.
    met4 = 59.57 * 94e-18 / (3 + 0.57)
    met5 = (59.57 - 19 + 2 * 16) * 155e-18 / (3 + 0.5)
    hand = crossing + met4 + met5
    assert hand == pytest.approx(26.43e-15, abs=0.01e-15)
    _, couplings = tile.model(plan)
    assert couplings[("d1", "d2")] == pytest.approx(hand, rel=0.01), "drain coupling off the hand calculation"


def test_pieces_tile_each_lead(plan):
    for one in plan.leads:
        polygons = [gdstk.rectangle(piece.area[:2], piece.area[2:]) for piece in one.pieces]
        merged = gdstk.boolean(polygons, [], "or")
        assert sum(polygon.area() for polygon in merged) == pytest.approx(sum(p.area() for p in polygons)), one.name


# DRAWN AGAINST THE MODEL

def drawn(top, layer):
    return gdstk.boolean(top.get_polygons(depth=0, layer=layer[0], datatype=layer[1]), [], "or")


def um(area):
    return gdstk.rectangle((area[0] / 1000, area[1] / 1000), (area[2] / 1000, area[3] / 1000))


def test_drawn_leads_equal_the_model(plan, top):
    """The drawn met4 and met5 outside the spirals and the core's pads is the plan's pieces and nothing else, piece for
    piece, and each lead's model length is its pieces' area there over their width."""
    blockers = [um(place.rectangle(plan.cells[place.key]["outline"])) for place in plan.places]
    blockers += [um(area) for name, areas in plan.pins.items() if name != "outline" for area in areas]
    metal = gdstk.boolean(gdstk.boolean(drawn(top, L.MET4), drawn(top, L.MET5), "or"), blockers, "not")
    pieces = gdstk.boolean([um(piece.area) for one in plan.leads for piece in one.pieces], blockers, "not")
    assert not gdstk.boolean(metal, pieces, "xor")

    own_blockers = {one.name: [um(place.rectangle(plan.cells[place.key]["outline"])) for place in plan.places]
                    + [um(area) for area in plan.pins.get(one.net.upper(), [])] for one in plan.leads}
    for one in tile.model(plan)[0]:
        pieces = next(lead.pieces for lead in plan.leads if lead.name == one.name)
        length = sum(sum(polygon.area() for polygon in gdstk.boolean([um(piece.area)], own_blockers[one.name], "not"))
                     / (piece.width / 1000) for piece in pieces)
        assert one.length_um == pytest.approx(length, rel=1e-9), one.name
        assert length > 50, one.name


def test_each_lead_joins_its_spiral_pad_and_core_pin(plan):
    for one in plan.leads:
        instance, port = one.far.split("_")
        place = next(p for p in plan.places if p.instance == instance)
        pad = place.rectangle(plan.cells[place.key][port.upper()])
        # The strap runs from the VDD port to its pad, the other leads from their pad to the core
        end = one.pieces[-1 if one.net == "vdd" else 0].area
        assert end[0] < pad[2] and pad[0] < end[2] and end[1] < pad[3] and pad[1] < end[3], one.name
        if one.net != "vdd":
            last = one.pieces[-1].area
            assert any(last[0] < a[2] and a[0] < last[2] and last[1] < a[3] and a[1] < last[3]
                       for a in plan.pins[one.net.upper()]), one.name


def test_ports_labelled_on_metal(top):
    texts = {label.text: (label.layer, label.texttype) for label in top.labels}
    assert texts == {"VDD": (L.MET5[0], L.TEXT_DATATYPE), "G1": (L.MET5[0], L.TEXT_DATATYPE),
                     "G2": (L.MET5[0], L.TEXT_DATATYPE), "VSS": (L.MET2[0], L.TEXT_DATATYPE)}
    for label in top.labels:
        layer = {L.MET5[0]: L.MET5, L.MET2[0]: L.MET2}[label.layer]
        assert any(gdstk.inside([label.origin], polygon)[0] for polygon in drawn(top, layer)), label.text


# SPICE TEXT

@pytest.mark.parametrize("celsius", [85, -40])
def test_lead_and_tree_follow_temperature_in_ngspice(tmp_path, sizing, plan, celsius):
    """d2_l2b, on the stack and on met4 and met5 alone, and the VSS path from l2b's tab to ground, on the tree and on
    met2 alone, at DC in the lead model's SPICE text against the Python model."""
    text = netlist.tile_leads(sizing, "build/teg/sizing.json", plan)
    ports = "vdd d1 d2 g1 g2 l1a_p l1a_n l1b_p l1b_n l2a_p l2a_n l2b_p l2b_n shield_l1a shield_l1b shield_l2a shield_l2b"
    # The core's other nets held at ground, so that no net floats
    held = "".join(f"V{net} {net} 0 0\n" for net in ("vdd", "d1", "g1", "g2"))
    body = (f"{text}\nxleads {ports} tile_leads\nVd2 d2 0 1m\nVend l2b_n 0 0\nVtab shield_l2b 0 1m\n{held}.op\n"
            ".control\nrun\nlet lead = 1m/i(vend)\nlet tree = -1m/i(vtab)\nprint lead\nprint tree\n.endc\n")
    log = models.run(body, "tt", sizing["target"]["vdd_v"], tmp_path, "leads", temp=celsius)
    found = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)[1]) for name in ("lead", "tree")}

    lead = model(plan, "d2_l2b")
    assert all(lead.squares.get(layers) for layers in (tile.STACK, tile.MET4, tile.MET5))
    assert found["lead"] == pytest.approx(tile.lead_resistance(lead, celsius=celsius), rel=1e-4)
    assert tile.tree_squares(plan.tree_runs)["trunk_upper"].get(("met2",))
    runs = tile.tree_resistance(plan.tree_runs, celsius=celsius)
    assert found["tree"] == pytest.approx(runs["l2b"] + runs["trunk_upper"], rel=1e-4)


def test_bench_decks_carry_the_leads(built):
    for deck in ("startup.sp", "vmin.sp"):
        text = (built / "bench" / deck).read_text()
        assert re.search(r"(?m)^\.include \S*/tile_leads\.spice$", text), deck
        assert re.search(r"(?m)^xleads vdd d1 d2 g1 g2 .* tile_leads$", text), deck
        assert re.search(r"(?m)^xl2a l2a_p l2a_n shield_l2a spiral_model_l2$", text), deck


# MAGNETIC COUPLING

def neumann(one, other, step=2.0):
    """Neumann's double sum over short pieces of two paths, in henry, as a second method."""
    def pieces(points):
        points = np.array(points, dtype=float)
        middles, steps = [], []
        for start, stop in zip(points, points[1:]):
            count = max(1, int(np.linalg.norm(stop - start) / step))
            delta = (stop - start) / count
            middles += [start + (index + 0.5) * delta for index in range(count)]
            steps += [delta] * count
        return np.array(middles), np.array(steps)

    (a, da), (b, db) = pieces(one), pieces(other)
    total = 0.0
    for first in range(0, len(a), 500):
        distance = np.linalg.norm(a[first:first + 500, None, :] - b[None, :, :], axis=2)
        # Pieces that meet at one middle point cross at right angles and couple nothing
        distance[distance == 0] = np.inf
        total += np.sum((da[first:first + 500] @ db.T) / distance)
    return 1e-7 * total * 1e-6


def test_parallel_filaments_by_hand():
    # Two filaments of 1 mm, 100 um apart: (mu0 l / 2 pi) (asinh(l/d) - sqrt(1 + d^2/l^2) + d/l) = 0.4186 nH
    hand = 2e-7 * 1e-3 * (math.asinh(10) - math.sqrt(1.01) + 0.1)
    assert hand == pytest.approx(0.4186e-9, rel=1e-3)
    assert tile.filament_mutual([(0, 0), (1000, 0)], [(0, 100), (1000, 100)]) == pytest.approx(hand, rel=1e-9)
    # Opposite currents, and a filament at right angles
    assert tile.filament_mutual([(0, 0), (1000, 0)], [(1000, 100), (0, 100)]) == pytest.approx(-hand, rel=1e-9)
    assert tile.filament_mutual([(0, 0), (1000, 0)], [(500, 100), (500, 600)]) == 0.0


def test_tile_coupling_against_a_second_method(plan, sizing):
    geometries = {key: spiral.Geometry(**sizing["spirals"][key]) for key in ("l1", "l2")}
    paths = {place.instance: tile.winding(place, geometries[place.key]) for place in plan.places}
    for one, other in (("l1a", "l1b"), ("l2a", "l2b"), ("l2a", "l1b")):
        closed = tile.filament_mutual(paths[one], paths[other])
        assert closed == pytest.approx(neumann(paths[one], paths[other]), rel=0.002), (one, other)


def test_closed_frame_by_hand(sizing):
    geometry = spiral.Geometry(**sizing["spirals"]["l2"])

    # Ring of 4 x 560 um at 10 um wide, li, met1 and met2 in parallel: 224 squares of 62.25 mohm
    found = tile.closed_frame(geometry, 252e6)
    assert found["ring_ohm"] == pytest.approx(224 * 0.06225, rel=1e-3)
    # Square loop of 560 um, radius 0.2235 x 11 um: 8e-7 x 560e-6 x (ln(560 / 2.4585) - 0.774) = 2.085 nH
    assert found["ring_h"] == pytest.approx(2.085e-9, rel=1e-3)

    # Mutual by a second summation, and the reflected impedance as a complex number
    ring = tile.frame_ring(geometry)[0]
    winding = geometry.centreline() + [geometry.underpass()[1]]
    assert found["mutual_h"] == pytest.approx(abs(neumann(winding, ring)), rel=0.005)
    omega = 2 * math.pi * 252e6
    reflected = (omega * found["mutual_h"]) ** 2 / complex(found["ring_ohm"], omega * found["ring_h"])
    assert found["added_ohm"] == pytest.approx(reflected.real, rel=1e-9)
    assert found["lost_h"] == pytest.approx(-reflected.imag / omega, rel=1e-9)


# LEAD CLEARANCE BESIDE THE CORE

def lowered_gates(pins, by):
    """The core's pins with both gate pads moved down by nm."""
    moved = dict(pins)
    for name in ("G1", "G2"):
        moved[name] = [(x0, y0 - by, x1, y1 - by) for x0, y0, x1, y1 in pins[name]]
    return moved


@pytest.mark.parametrize("extra, fails", [(0, False), (10, True)])
def test_gate_and_l1_leads_clearance(sizing, extra, fails):
    """Gate pads lowered until the gate leads' wide part sits SPACE from the L1 leads, and 10 nm past that."""
    pins = core_layout.pins(sizing)
    w1, w2 = (round(sizing["spirals"][key]["width_um"] * 1000) for key in ("l1", "l2"))
    d1, g1 = pins["D1"][0], tile.side_pad(pins["G1"], True)
    gap = ((g1[1] + g1[3]) // 2 - w2 // 2) - ((d1[1] + d1[3]) // 2 + w1 // 2)
    moved = lowered_gates(pins, gap - tile.SPACE + extra)
    if fails:
        with pytest.raises(tile.TileError, match="would touch the L1 leads"):
            tile.plan(sizing, moved)
    else:
        tile.plan(sizing, moved)


def test_core_with_thin_gate_pads_is_refused():
    """A core with no MIM bank has gate pads under 5 um tall, and full-width gate leads would short to the drains."""
    thin = record.load("tests/cases/sizing_thin_gates.json")
    with pytest.raises(tile.TileError, match="would touch the L1 leads"):
        tile.plan_for(thin)


@pytest.fixture(scope="module")
def small_core(hand):
    """The hand record with a core of 16 fingers and no MIM bank and a 12 um L2, whose gate pads end near the drops."""
    small = hand | {"fingers": 16, "mim": hand["mim"] | {"units": 0}}
    small["spirals"] = hand["spirals"] | {"l2": {"outer_um": 400.0, "turns": 8, "width_um": 12.0, "spacing_um": 2.0}}
    return small


@pytest.mark.parametrize("drain, gate", [("d1_l2a", "g1_l2b"), ("d2_l2b", "g2_l2a")])
def test_drain_drop_keeps_space_from_the_gate_lead(small_core, drain, gate):
    """Each drop crosses its gate pad's height. Centred on its drain pad it touched the gate lead's end on met5."""
    plan = tile.plan_for(small_core)
    drop, end = lead(plan, drain).pieces[-1].area, lead(plan, gate).pieces[-1].area
    assert max(drop[0] - end[2], end[0] - drop[2]) >= tile.SPACE
    pad = plan.pins["D1" if drain == "d1_l2a" else "D2"][0]
    assert pad[0] < drop[0] and drop[2] < pad[2]


def narrowed_gates(pins, by):
    """The core's pins with each gate pad's outer edge moved toward the middle by nm."""
    moved = dict(pins)
    moved["G1"] = [(x0 + by, y0, x1, y1) for x0, y0, x1, y1 in pins["G1"]]
    moved["G2"] = [(x0, y0, x1 - by, y1) for x0, y0, x1, y1 in pins["G2"]]
    return moved


@pytest.mark.parametrize("extra, fails", [(0, False), (10, True)])
def test_drop_beside_the_gate_lead_just_fits_and_just_fails(small_core, extra, fails):
    """Gate pads narrowed until the room left for each drop is twice the met5 spacing, and 10 nm past that."""
    pins = core_layout.pins(small_core)
    d1, g1 = pins["D1"][0], tile.side_pad(pins["G1"], True)
    room = d1[2] - tile.ENTRY_MARGIN - (g1[0] + tile.ENTRY) - tile.SPACE
    moved = narrowed_gates(pins, room - 2 * round(spiral.MET5_SPACE * 1000) + extra)
    if fails:
        with pytest.raises(tile.TileError, match="cannot land on the drain pad"):
            tile.plan(small_core, moved)
    else:
        tile.plan(small_core, moved)


def test_mirrored_pairs_couple_positively(plan, sizing):
    """Mirror images wind in opposite senses, so with the dots at P each pair's k is positive, and the tile wires one of
    each pair N to P so that k adds in the differential mode."""
    found = tile.coupling(plan, sizing)
    assert 0.02 < found[("l2a", "l2b")] < 0.05
    assert 0.02 < found[("l1a", "l1b")] < 0.05
    far = {lead.far for lead in plan.leads}
    nets = {lead.far: lead.net for lead in plan.leads}
    assert {"l2a_p", "l2a_n", "l2b_p", "l2b_n", "l1a_p", "l1a_n", "l1b_p", "l1b_n"} <= far
    assert (nets["l2a_p"], nets["l2a_n"], nets["l2b_p"], nets["l2b_n"]) == ("d1", "g2", "g1", "d2")
    assert (nets["l1a_p"], nets["l1a_n"], nets["l1b_p"], nets["l1b_n"]) == ("vdd", "d1", "d2", "vdd")


# AGAINST MAGIC

def draw_leads(plan, names, path):
    """The named leads alone as Magic sees them, each labelled at its first piece."""
    library = gdstk.Library()
    cell = library.new_cell("leads")
    for name, text in names.items():
        one = lead(plan, name)
        for piece in one.pieces:
            x0, y0, x1, y1 = (value / 1000 for value in piece.area)
            for metal in tile.METALS[piece.layers]:
                layer = {"met4": L.MET4, "met5": L.MET5}[metal]
                cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
            if piece.layers == tile.STACK:
                x, y = (x0 + x1) / 2, (y0 + y1) / 2
                cell.add(gdstk.rectangle((x - 0.4, y - 0.4), (x + 0.4, y + 0.4), layer=L.VIA4[0], datatype=L.VIA4[1]))
        x0, y0, x1, y1 = (value / 1000 for value in one.pieces[0].area)
        cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=L.MET5[0], texttype=L.TEXT_DATATYPE))
    library.write_gds(str(path))
    return path


def test_lead_capacitance_against_magic(plan, tmp_path):
    """A second method: Magic's capacitance-only extraction of one lead alone, and of the two crossed drain leads."""
    need("magic")
    gds = draw_leads(plan, {"d1_l1a": "A"}, tmp_path / "lead.gds")
    found = plate.net_capacitance(plate.extract(gds, "leads", tmp_path / "lead"), ["A"])
    one = lead(plan, "d1_l1a")
    metal = tile.layer_shapes(one, "met4")
    modelled = tile._area(metal) * tile.FIELD_AREA["met4"] + \
        tile._edge_length_outside(metal, []) * (tile.FIELD_EDGE["met4"] + tile.FIELD_EDGE["met5"])
    assert modelled == pytest.approx(found, rel=0.02), "lead C off Magic's"

    gds = draw_leads(plan, {"d1_l2a": "A", "d2_l2b": "B"}, tmp_path / "pair.gds")
    text = plate.extract(gds, "leads", tmp_path / "pair")
    between = [plate.farads(words[3]) for words in (line.split() for line in text.splitlines())
               if words and words[0][0] in "Cc" and set(words[1:3]) == {"A", "B"}]
    assert len(between) == 1, text
    assert tile.model(plan)[1][("d1", "d2")] == pytest.approx(between[0], rel=0.05), "drain coupling off Magic's"
