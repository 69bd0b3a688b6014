import gdstk
import pytest

from snevo import record, spiral
from snevo.layout import LayoutError
from snevo.layout import layers as L
from snevo.layout import spiral as spiral_layout

# The first core's L1 and L2, and a small one with an odd turn count
GEOMETRIES = [
    spiral.Geometry(outer_um=500, turns=7, width_um=30, spacing_um=2),
    spiral.Geometry(outer_um=600, turns=12, width_um=20, spacing_um=2),
    spiral.Geometry(outer_um=120, turns=3, width_um=8, spacing_um=2.5),
]
ALLOWED = {L.LI, L.MCON, L.MET1, L.VIA1, L.MET2, L.MET3, L.VIA3, L.MET4, L.VIA4, L.MET5}
TEXTS = {(L.MET2[0], L.TEXT_DATATYPE), (L.MET5[0], L.TEXT_DATATYPE)}
# Layers of the shield, each in the frame
SHIELD = (L.LI, L.MET1, L.MET2)


def draw(geometry):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    return spiral_layout.draw(library, "spiral_test", geometry)


def merged(cell, layer):
    return gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def corners(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return [x0, y0, x1, y1]


# DRAWN AGAINST THE MODEL

@pytest.mark.parametrize("geometry", GEOMETRIES)
def test_winding_length_and_width_match_model(geometry):
    cell = draw(geometry)
    width = geometry.width_um
    met5 = merged(cell, L.MET5)
    assert not gdstk.boolean(met5, merged(cell, L.MET4), "xor")

    # Winding and N pad, the pad a width square
    assert len(met5) == 2
    assert (area(met5) - width ** 2) / width == pytest.approx(geometry.length_um, abs=1e-6)

    # Narrowest trace
    assert len(gdstk.offset(met5, -(width / 2 - 0.005))) == 2
    assert not gdstk.offset(met5, -(width / 2 + 0.005))


@pytest.mark.parametrize("geometry", GEOMETRIES)
def test_underpass_length_matches_model(geometry):
    met3 = merged(draw(geometry), L.MET3)
    assert len(met3) == 1
    assert area(met3) / geometry.width_um == pytest.approx(geometry.underpass_um, abs=1e-6)


@pytest.mark.parametrize("geometry", GEOMETRIES)
def test_shield_is_one_piece_without_loop(geometry):
    cell = draw(geometry)
    drawn = [polygon for layer in SHIELD for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    # Grow by a nanometre first: gdstk's union leaves some rectangles that only touch apart
    shield = gdstk.offset(drawn, 0.001)
    assert len(shield) == 1
    # A closed frame would cut the space around it in two
    edge = geometry.outer_um
    assert len(gdstk.boolean(gdstk.rectangle((-edge, -edge), (edge, edge)), shield, "not")) == 1


@pytest.mark.parametrize("geometry", GEOMETRIES)
def test_frame_width_and_cut_match_model(geometry):
    cell = draw(geometry)
    edge, frame, slot = geometry.outer_um / 2, spiral.SHIELD_FRAME_UM, spiral.SHIELD_SLOT_UM
    outside = edge + frame
    square = gdstk.rectangle((-outside, -outside), (outside, outside))
    ring = gdstk.boolean(square, gdstk.rectangle((-edge, -edge), (edge, edge)), "not")
    for layer in SHIELD:
        drawn = merged(cell, layer)

        # Ring from the winding's outer edge one frame width out, cut at the bottom middle
        (cut,) = gdstk.boolean(ring, drawn, "not")
        assert corners(cut) == pytest.approx([-slot / 2, -outside, slot / 2, -edge])
        assert area([cut]) == pytest.approx(slot * frame)

        # Off the ring only the li strips inside it and the VSS tab on met2
        off = gdstk.boolean(drawn, square if layer == L.LI else ring, "not")
        if layer != L.MET2:
            assert not off
            continue
        (tab,) = off
        assert corners(tab) == pytest.approx([-frame / 2, outside, frame / 2, outside + frame])
        (vss,) = [label for label in cell.labels if label.text == "VSS"]
        assert gdstk.inside([vss.origin], [tab])[0]


# PORTS AND LAYERS

def test_ports_on_pads():
    geometry = GEOMETRIES[0]
    cell = draw(geometry)
    texts = {label.text: label for label in cell.labels}
    assert set(texts) == {"P", "N", "VSS"}
    for name, layer in (("P", L.MET5), ("N", L.MET5), ("VSS", L.MET2)):
        assert (texts[name].layer, texts[name].texttype) == (layer[0], L.TEXT_DATATYPE)
        assert gdstk.inside([texts[name].origin], merged(cell, layer))[0]
    for name in ("P", "N"):
        assert texts[name].origin[1] - geometry.port_y_um == pytest.approx(geometry.width_um / 2)
    assert texts["P"].origin[0] == pytest.approx(geometry.centreline()[0][0])
    assert texts["N"].origin[0] == pytest.approx(geometry.underpass()[1][0])


def test_only_spiral_layers():
    cell = draw(GEOMETRIES[1])
    assert {(polygon.layer, polygon.datatype) for polygon in cell.polygons} == ALLOWED
    assert {(label.layer, label.texttype) for label in cell.labels} == TEXTS


# CELLS FROM THE RECORD

def test_record_gives_both_cells(built, tmp_path):
    path = built / "sizing.json"
    spiral_layout.main([str(path), str(tmp_path)])
    spirals = record.load(path)["spirals"]
    for key, name in spiral_layout.CELLS.items():
        (top,) = gdstk.read_gds(tmp_path / f"{name}.gds").top_level()
        assert top.name == name
        geometry = spiral.Geometry(**spirals[key])
        assert area(merged(top, L.MET3)) / geometry.width_um == pytest.approx(geometry.underpass_um, abs=1e-6)


# GEOMETRIES THAT CANNOT BE DRAWN

@pytest.mark.parametrize("geometry, says", [
    (spiral.Geometry(outer_um=100, turns=4, width_um=20, spacing_um=2), "the turns do not fit"),
    (spiral.Geometry(outer_um=400, turns=4, width_um=L.MET5_WIDTH - 0.1, spacing_um=2), "width and spacing must be"),
    (spiral.Geometry(outer_um=400, turns=4, width_um=20, spacing_um=L.MET5_SPACE - 0.1), "width and spacing must be"),
    # 44 - 2 x 2 x 4 - 2 x 10 = 8 um inside, above the width and below the spacing
    (spiral.Geometry(outer_um=44, turns=2, width_um=4, spacing_um=10), "the turns do not fit"),
    # Under the N pad's least width for met5's area
    (spiral.Geometry(outer_um=400, turns=4, width_um=1.99, spacing_um=2), "width and spacing must be"),
    (spiral.Geometry(outer_um=400, turns=4, width_um=20.005, spacing_um=2), "not on the 0.005 um grid"),
])
def test_geometry_that_cannot_be_drawn_fails(geometry, says):
    with pytest.raises(LayoutError, match=says):
        draw(geometry)
