import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

from snevo import record, spiral
from snevo.layout import layers as L
from snevo.layout import spiral as layout

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
BUILD = ROOT / "build" / "teg"
CELLS = {"l1": "spiral_l1", "l2": "spiral_l2"}

# Via stack from li to met5 as (layer, square size in um), cuts at their exact sizes
STACK = [(L.LI, 0.6), (L.MCON, 0.17), (L.MET1, 0.45), (L.VIA1, 0.15), (L.MET2, 0.45), (L.VIA2, 0.2),
         (L.MET3, 0.6), (L.VIA3, 0.2), (L.MET4, 1.0), (L.VIA4, 0.8), (L.MET5, 1.6)]


def run(gds, cell):
    """The check under the KLayout Python: exit code and output lines."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    result = subprocess.run([PYTHON_EXE, "-m", "snevo.layout.spiral_check", str(gds), "--cell", cell],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.splitlines(), result.stdout + result.stderr


def failed(code, lines):
    return code != 0 and bool(lines) and re.fullmatch(r"spiral check: FAIL \(\d+ findings\)", lines[-1])


@pytest.fixture(scope="module")
def built(built):
    """The built spirals."""
    return {key: built / "gds" / f"{name}.gds" for key, name in CELLS.items()}


# MUTATED COPIES OF SPIRAL_L1

def copy(built):
    """The l1 cell drawn afresh from the record, its geometry, and the shift of its centre from the origin, in um.

    Drawing it again keeps the geometry and the shapes from one record while another build rewrites build/.
    """
    sizing = record.load(BUILD / "sizing.json")
    library = layout.build(sizing)["spiral_l1"]
    (top,) = library.top_level()
    geometry = spiral.Geometry(**sizing["spirals"]["l1"])
    corners = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == L.MET5]
    left, upper = min(low[0] for low, _ in corners), max(high[1] for _, high in corners)
    shift = (left + geometry.outer_um / 2, upper - geometry.outer_um / 2)
    return library, top, geometry, shift


def rect(top, layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(top, band, layers):
    """Band removed from every polygon on layers."""
    for polygon in [shape for shape in top.polygons if (shape.layer, shape.datatype) in layers]:
        if gdstk.boolean(polygon, band, "and"):
            top.remove(polygon)
            top.add(*gdstk.boolean(polygon, band, "not", layer=polygon.layer, datatype=polygon.datatype))


def write(library, tmp_path):
    path = tmp_path / "spiral_l1.gds"
    library.write_gds(path)
    return path


def findings(lines, word):
    return [line for line in lines[:-1] if line.startswith(word)]


# BUILT SPIRALS

@pytest.mark.parametrize("key", sorted(CELLS))
def test_built_spiral_passes(built, key):
    code, lines, output = run(built[key], CELLS[key])
    assert code == 0, output
    assert lines == ["spiral check: PASS"]


# MUTATIONS

def test_turn_cut_fails(built, tmp_path):
    library, top, geometry, (shift_x, shift_y) = copy(built)

    # Across the second turn's top segment at its middle, met4, met5 and via4 alike
    half = geometry.width_um / 2
    y = geometry.outer_um / 2 - half - geometry.pitch_um + shift_y
    band = gdstk.rectangle((shift_x - 2, y - half - 0.5), (shift_x + 2, y + half + 0.5))
    cut(top, band, {L.MET4, L.MET5, L.VIA4})
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    assert lines[:-1] == ["path: P and N are not joined; the spiral is open between them",
                          "via4 and port checks not run: the spiral is open"], output


def test_turns_joined_fail(built, tmp_path):
    library, top, geometry, (shift_x, shift_y) = copy(built)

    # A met5 bridge over the spacing between the first two turns' top segments
    edge = geometry.outer_um / 2 - geometry.width_um + shift_y
    rect(top, L.MET5, shift_x - 2, edge - geometry.spacing_um - 1, shift_x + 2, edge + 1)
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    turns = findings(lines, "turns")
    assert len(turns) == 1 and "the met5 of the spiral runs all round" in turns[0], output


def test_underpass_via_under_a_turn_fails(built, tmp_path):
    library, top, geometry, (shift_x, shift_y) = copy(built)

    # One via3 where the underpass crosses the outer turn's bottom segment
    (x, _), _ = geometry.underpass()
    x, y = x + shift_x, shift_y - geometry.outer_um / 2 + geometry.width_um / 2
    rect(top, L.VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    loops = findings(lines, "path")
    assert len(loops) == 1 and "via3 joins met3" in loops[0] and "at 2 places" in loops[0], output


def test_shield_joined_to_p_fails(built, tmp_path):
    library, top, geometry, (shift_x, shift_y) = copy(built)

    # Stack from the frame's bottom side up to the P lead, which crosses over it
    x = shift_x - geometry.outer_um / 2 + geometry.width_um / 2
    y = shift_y - geometry.outer_um / 2 - spiral.SHIELD_FRAME_UM / 2
    for layer, size in STACK:
        rect(top, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    shield = findings(lines, "shield")
    assert len(shield) == 1 and "is joined to P and N" in shield[0], output


def test_missing_label_fails(built, tmp_path):
    library, top = copy(built)[:2]
    top.remove(*[label for label in top.labels if label.text == "N"])
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    assert "has no N label on met5" in output


def test_shield_label_on_li_fails(built, tmp_path):
    library, top = copy(built)[:2]

    # VSS moved from the tab's met2 to li at the same place
    (vss,) = [label for label in top.labels if label.text == "VSS"]
    top.remove(vss)
    top.add(gdstk.Label("VSS", vss.origin, layer=L.LI[0], texttype=L.TEXT_DATATYPE))
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    assert "has no VSS label on met2 (69/5)" in output



# SHIELD LOOPS
# The frame's cut lies at the bottom middle, 1 um wide, and the middle strip of the bottom triangle is cut with it.

def slot(geometry, shift):
    """The frame's cut as (x0, y0, x1, y1) in um."""
    shift_x, shift_y = shift
    edge, half = geometry.outer_um / 2, spiral.SHIELD_SLOT_UM / 2
    return (shift_x - half, shift_y - edge - spiral.SHIELD_FRAME_UM, shift_x + half, shift_y - edge)


@pytest.mark.parametrize("metals", [["li"], ["met1"], ["met2"], ["li", "met1", "met2"]])
def test_frame_cut_closed_fails(built, tmp_path, metals):
    library, top, geometry, shift = copy(built)

    # A 1 um bridge across the cut at the frame's outer edge
    x0, y0, x1, _ = slot(geometry, shift)
    for metal in metals:
        rect(top, getattr(L, metal.upper()), x0, y0, x1, y0 + 1)
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    loops = findings(lines, "shield")
    assert len(loops) == len(metals), output
    for metal, loop in zip(metals, loops):
        assert f"the shield closes a loop round the winding on {metal} alone" in loop, output
        assert f"from ({shift[0]:.3f}, {y0:.3f}) to ({shift[0]:.3f}, {y0 + 1:.3f}) um" in loop, output


def test_loop_through_contacts_fails(built, tmp_path):
    library, top, geometry, shift = copy(built)

    # li from the left into the cut and met1 from the right, joined by one mcon, neither layer closed alone
    x0, y0, x1, _ = slot(geometry, shift)
    middle = (x0 + x1) / 2
    rect(top, L.LI, x0, y0, middle + 0.3, y0 + 1)
    rect(top, L.MET1, middle - 0.3, y0, x1, y0 + 1)
    rect(top, L.MCON, middle - 0.085, y0 + 0.415, middle + 0.085, y0 + 0.585)
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    loops = findings(lines, "shield")
    assert loops and all("on li and met1, joined by mcon;" in loop for loop in loops), output


def test_strip_across_the_cut_fails(built, tmp_path):
    library, top, geometry, shift = copy(built)

    # The frame's cut left open, the two halves of the middle strip joined 5 um above the frame
    x0, _, x1, y1 = slot(geometry, shift)
    half = spiral.SHIELD_STRIP_UM / 2
    rect(top, L.LI, shift[0] - half, y1 + 5, shift[0] + half, y1 + 6)
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    (loop,) = findings(lines, "shield")
    assert "on li alone" in loop and f"({shift[0]:.3f}, {y1 + 5:.3f}) to ({shift[0]:.3f}, {y1 + 6:.3f}) um" in loop


def test_tab_removed_fails(built, tmp_path):
    library, top, geometry, (shift_x, shift_y) = copy(built)
    x0, y0, x1, y1 = geometry.tab()
    tab = gdstk.rectangle((x0 + shift_x, y0 + shift_y), (x1 + shift_x, y1 + shift_y))
    cut(top, tab, {L.MET2})
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    assert "shield: no tab under the VSS label" in output


# VIA4 ROWS
# Rows of the first turn's top side, each a column of via4 across the trace, found by their x span.

def top_rows(top, geometry, shift):
    """{(x0, x1): [via4 polygons]} of the first turn's top side, left to right, corners left out."""
    half = geometry.width_um / 2
    y = geometry.outer_um / 2 - half + shift[1]
    corner = geometry.outer_um / 2 - geometry.width_um
    rows = {}
    for polygon in top.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == L.VIA4 and y - half < y0 < y + half and abs(x0 - shift[0]) < corner:
            rows.setdefault((round(x0, 3), round(x1, 3)), []).append(polygon)
    return dict(sorted(rows.items()))


def move(top, polygons, dx):
    for polygon in polygons:
        top.add(gdstk.Polygon(polygon.points + (dx, 0), layer=polygon.layer, datatype=polygon.datatype))


def via4_findings(path, passes):
    """The via4 findings on the l1 copy at path, none where it must pass."""
    code, lines, output = run(path, "spiral_l1")
    if passes:
        assert code == 0 and lines == ["spiral check: PASS"], output
        return []
    assert failed(code, lines), output
    found = findings(lines, "via4")
    assert found, output
    return found


def test_row_removed_fails(built, tmp_path):
    library, top, geometry, shift = copy(built)
    rows = top_rows(top, geometry, shift)
    spans = list(rows)
    middle = len(spans) // 2
    top.remove(*rows[spans[middle]])
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    gap = spans[middle + 1][0] - spans[middle - 1][1]
    assert findings(lines, "via4") == [f"via4: no row for {gap:.3f} um along the winding from "
                                       f"({spans[middle - 1][1]:.3f}, {geometry.outer_um / 2 - geometry.width_um / 2 + shift[1]:.3f}) to "
                                       f"({spans[middle + 1][0]:.3f}, {geometry.outer_um / 2 - geometry.width_um / 2 + shift[1]:.3f}) um"], output
    assert len(lines) == 2, output


@pytest.mark.parametrize("gap", [9.9, 10.1])
def test_row_gap_limit(built, tmp_path, gap):
    library, top, geometry, shift = copy(built)
    rows = top_rows(top, geometry, shift)
    spans = list(rows)
    middle = len(spans) // 2

    # The middle row moved to lie gap past the row before it, leaving under 10 um to the row after
    top.remove(*rows[spans[middle]])
    move(top, rows[spans[middle]], spans[middle - 1][1] + gap - spans[middle][0])
    assert spans[middle + 1][0] - (spans[middle - 1][1] + gap + 0.8) < 10
    path = write(library, tmp_path)

    found = via4_findings(path, passes=gap < 10)
    if found:
        (stretch,) = found
        assert f"no row for {gap:.3f} um along the winding" in stretch


def last_rows(top, geometry, shift):
    """{x0: [via4 polygons]} of the last side, from the inner end, and the inner end's x in um."""
    x_end, y_end = geometry.centreline()[-1]
    x_end, y_end = x_end + shift[0], y_end + shift[1]
    half = geometry.width_um / 2
    rows = {}
    for polygon in top.polygons:
        (x0, y0), _ = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == L.VIA4 and y_end - half < y0 < y_end + half and x0 > x_end:
            rows.setdefault(round(x0, 3), []).append(polygon)
    return dict(sorted(rows.items())), x_end


def test_last_row_removed_fails(built, tmp_path):
    library, top, geometry, shift = copy(built)
    rows, x_end = last_rows(top, geometry, shift)
    first, second = list(rows)[:2]
    top.remove(*rows[first])
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    (end,) = findings(lines, "via4")
    assert end.startswith("via4: no row within 2 um of the winding's inner end") and \
        end.endswith(f"the nearest lies {second - x_end:.3f} um along"), output


@pytest.mark.parametrize("reach", [1.9, 2.1])
def test_end_row_limit(built, tmp_path, reach):
    library, top, geometry, shift = copy(built)
    rows, x_end = last_rows(top, geometry, shift)
    first = next(iter(rows))
    top.remove(*rows[first])
    move(top, rows[first], x_end + reach - first)
    path = write(library, tmp_path)

    found = via4_findings(path, passes=reach < 2)
    if found:
        (end,) = found
        assert "inner end" in end and end.endswith(f"the nearest lies {reach:.3f} um along")


# PORT SENSE

def test_ports_swapped_fail(built, tmp_path):
    library, top = copy(built)[:2]
    for label in top.labels:
        if label.text in ("P", "N"):
            label.text = {"P": "N", "N": "P"}[label.text]
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    ports = findings(lines, "ports")
    assert len(ports) == 2 and "P at" in ports[0] and "is not on the winding's outer end" in ports[0], output
    assert "N at" in ports[1] and "sits on the winding's outer end, where P belongs" in ports[1], output


def test_p_on_a_turn_fails(built, tmp_path):
    library, top, geometry, (shift_x, shift_y) = copy(built)

    # P moved from its pad to the middle of the first turn's top side
    (p,) = [label for label in top.labels if label.text == "P"]
    p.origin = (shift_x, shift_y + geometry.outer_um / 2 - geometry.width_um / 2)
    path = write(library, tmp_path)

    code, lines, output = run(path, "spiral_l1")
    assert failed(code, lines), output
    (port,) = findings(lines, "ports")
    assert "P at" in port and "is not on the winding's outer end" in port, output


# INPUTS THAT CANNOT BE JUDGED

def test_missing_file_fails(tmp_path):
    code, lines, output = run(tmp_path / "absent.gds", "spiral_l1")
    assert failed(code, lines), output
    assert "no GDS file" in output


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(os.urandom(4096))
    code, lines, output = run(gds, "spiral_l1")
    assert failed(code, lines), output
    assert "not a GDSII stream" in output


def test_missing_cell_fails(built):
    code, lines, output = run(built["l1"], "spiral_l2")
    assert failed(code, lines), output
    assert "no cell spiral_l2" in output
