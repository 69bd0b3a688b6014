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
def built():
    """The built spirals, made by `make gds` when absent."""
    paths = {key: BUILD / "gds" / f"{name}.gds" for key, name in CELLS.items()}
    if not all(path.is_file() for path in paths.values()):
        subprocess.run(["make", "-C", str(ROOT), "gds"], check=True, timeout=600)
    return paths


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
    assert lines[:-1] == ["path: P and N are not joined; the spiral is open between them"], output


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
