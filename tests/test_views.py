import os
import random
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from conftest import need
from snevo.layout import layers as L

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "views/lef.tcl"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# LEF layer names of the pins' metals
LEF_LAYERS = {"met2": L.MET2, "met4": L.MET4, "met5": L.MET5}
TILE_PINS = {"VDD": "met5", "VSS": "met2", "G1": "met5", "G2": "met5"}


def run(gds, folder, cell, rcfile=None):
    """The LEF script under Magic, with the kit's rc file unless told: exit code, stdout and stderr."""
    need("magic")
    if rcfile is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            pytest.fail("PDK_ROOT is not set")
        rcfile = Path(root, MAGICRC)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), SCRIPT, str(gds), str(folder), cell],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout, result.stderr


def parse(path):
    """MACRO name, ORIGIN, SIZE, pins as {name: [(layer, rectangle)]} in their order, and whether there is an OBS."""
    macro, origin, size, pins, obstruction = None, None, None, {}, False
    section = layer = None
    for line in path.read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1]
        elif words[0] == "ORIGIN" and section is None:
            origin = (float(words[1]), float(words[2]))
        elif words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            section = words[1]
            pins[section] = []
        elif words[0] == "OBS":
            section, obstruction = "OBS", True
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and section in pins:
            pins[section].append((layer, tuple(float(value) for value in words[1:5])))
        elif words[0] == "END" and words[1:] == [section]:
            section = None
        elif words[0] == "END" and section == "OBS" and len(words) == 1:
            section = None
    return macro, origin, size, pins, obstruction


def inside(point, area):
    x, y = point
    return area[0] <= x <= area[2] and area[1] <= y <= area[3]


def overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


# THE BUILT TILE

@pytest.fixture(scope="module")
def tile(built, tmp_path_factory):
    """A copy of the built tile's GDS and the LEF that the script writes of it."""
    folder = tmp_path_factory.mktemp("views")
    gds = shutil.copy2(built / "gds/esilro.gds", folder / "esilro.gds")
    code, out, err = run(gds, folder, "esilro")
    assert code == 0, out[-2000:] + err
    return gdstk.read_gds(gds)["esilro"], folder / "esilro.lef"


def test_tile_size_is_the_cell_bounding_box(tile):
    cell, lef = tile
    macro, origin, size, _, obstruction = parse(lef)
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert macro == "esilro"
    assert origin == pytest.approx((-x0, -y0), abs=1e-3)
    assert size == pytest.approx((x1 - x0, y1 - y0), abs=1e-3)
    assert obstruction


def test_tile_pins_on_their_labels_own_metal(tile):
    cell, lef = tile
    *_, pins, _ = parse(lef)
    assert list(pins) == ["VDD", "VSS", "G1", "G2"]
    for name, metal in TILE_PINS.items():
        layer = LEF_LAYERS[metal]
        (label,) = [label for label in cell.labels if label.text == name]
        assert (label.layer, label.texttype) == (layer[0], L.TEXT_DATATYPE)
        assert {found for found, _ in pins[name]} == {metal}, name
        assert any(inside(label.origin, area) for _, area in pins[name]), f"{name} has no rectangle on its label"

        # The whole piece of the tile's own metal under the label, none of the spirals' or the core's
        own = gdstk.boolean(cell.get_polygons(depth=0, layer=layer[0], datatype=layer[1]), [], "or")
        (piece,) = [polygon for polygon in own if polygon.contain(label.origin)]
        drawn = [gdstk.rectangle(area[:2], area[2:]) for _, area in pins[name]]
        differ = gdstk.boolean(drawn, piece, "xor")
        assert sum(polygon.area() for polygon in differ) < 1e-6, f"{name} differs from its piece of {metal}"


def test_tile_joined_ports_stay_apart(tile):
    # VDD, G1 and G2 are one net through the spiral windings
    _, lef = tile
    *_, pins, _ = parse(lef)
    assert {"VDD", "G1", "G2"} <= set(pins)
    for first, second in (("VDD", "G1"), ("VDD", "G2"), ("G1", "G2")):
        assert not any(overlap(one, other) for _, one in pins[first] for _, other in pins[second]), (first, second)


# INPUTS THAT MUST FAIL, on the core, which Magic reads in seconds

def written(built, path, change):
    """The built core written to path after change(its cell)."""
    library = gdstk.read_gds(built / "gds/esilro_core.gds")
    change(library["esilro_core"])
    library.write_gds(path)
    return path


def test_missing_gds(tmp_path):
    code, _, err = run(tmp_path / "absent.gds", tmp_path, "esilro_core")
    assert code != 0
    assert f"lef.tcl: no GDS file at {tmp_path / 'absent.gds'}" in err
    assert not (tmp_path / "esilro_core.lef").exists()


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    code, _, err = run(gds, tmp_path, "esilro_core")
    assert code != 0
    assert "lef.tcl: the GDS has no cell esilro_core" in err


def test_missing_label(built, tmp_path):
    def remove(cell):
        cell.remove(*[label for label in cell.labels if label.text == "D2"])
    code, _, err = run(written(built, tmp_path / "core.gds", remove), tmp_path, "esilro_core")
    assert code != 0
    assert "lef.tcl: esilro_core: 0 labels D2, where the port needs one" in err


def test_label_off_its_metal(built, tmp_path):
    # Left of every met4 pad
    def move(cell):
        (label,) = [label for label in cell.labels if label.text == "G1"]
        label.origin = (cell.bounding_box()[0][0] + 0.5, label.origin[1])
    code, _, err = run(written(built, tmp_path / "core.gds", move), tmp_path, "esilro_core")
    assert code != 0
    assert "lef.tcl: esilro_core: no metal4 under the label G1" in err


def test_magic_without_the_kit(built, tmp_path):
    code, _, err = run(built / "gds/esilro_core.gds", tmp_path, "esilro_core", rcfile="/dev/null")
    assert code != 0
    assert "not sky130A" in err
