import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from conftest import build_once
from snevo import record
from snevo.layout import layers as L

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
BUILD = ROOT / "build" / "teg"
TILE = BUILD / "gds" / "esilro.gds"
CORE = BUILD / "gds" / "esilro_core.gds"
NETLIST = BUILD / "netlist"
PLAN = BUILD / "gds" / "esilro_plan.json"


def run(gds, cell="esilro", netlist=NETLIST, plan=PLAN):
    """The check under the KLayout Python: exit code and output lines."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    result = subprocess.run([PYTHON_EXE, "-m", "snevo.layout.tile_check", str(gds), "--cell", cell,
                             "--netlist", str(netlist), "--core", str(CORE), "--plan", str(plan)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.splitlines(), result.stdout + result.stderr


def failed(code, lines):
    return code != 0 and bool(lines) and re.fullmatch(r"tile check: FAIL \(\d+ findings\)", lines[-1])


def findings(lines, word):
    return [line for line in lines[:-1] if line.startswith(word)]


@pytest.fixture(scope="module")
def built(built):
    """The built tile, with its schematic, core and plan record beside it."""
    # A build from before the plan record has the tile's GDS without it
    build_once([TILE, PLAN], "gds")
    return TILE


# SCHEMATIC, as the expected findings word it

def ports(cell):
    lines = (NETLIST / f"{cell}.spice").read_text().splitlines()
    (head,) = [line.split() for line in lines if line.startswith(".subckt")]
    return head[2:]


def schematic():
    """{instance: (cell, {port: net})} of the tile's spirals."""
    found = {}
    for line in (NETLIST / "esilro.spice").read_text().splitlines():
        words = line.split()
        if line.startswith("x") and words[-1].startswith("spiral_"):
            found[words[0]] = (words[-1], dict(zip(ports(words[-1]), words[1:-1])))
    return found


def described(cell, at):
    return f"{cell} from {at['P']} to {at['N']} with its shield on {at['VSS']}"


def missing(instance, cell, at):
    return f"spiral: the schematic has {described(cell, at)} ({instance}), the layout has none"


# MODIFIED COPIES OF THE BUILT TILE

def copy(built):
    library = gdstk.read_gds(built)
    return library, {cell.name: cell for cell in library.cells}


def write(library, tmp_path):
    path = tmp_path / "esilro.gds"
    library.write_gds(path)
    return path


def rebuilt(fault, tmp_path):
    """The tile drawn by a copy of snevo/ with the fault's patch applied, its plan record beside it."""
    shutil.copytree(ROOT / "snevo", tmp_path / "snevo")
    patch = (ROOT / f"tests/faults/{fault}.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, input=patch, text=True, check=True)
    out = tmp_path / "esilro.gds"
    env = dict(os.environ, PYTHONPATH=str(tmp_path))
    subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "snevo.layout.tile", str(BUILD / "sizing.json"), str(out)],
                   cwd=tmp_path, env=env, check=True, capture_output=True, text=True, timeout=300)
    return out


# BUILT TILE

def test_built_tile_passes(built):
    code, lines, output = run(built)
    assert code == 0, output
    assert lines[-1] == "tile check: PASS"
    instances = sorted(line.split()[1] for line in lines[:-1] if line.startswith("match: "))
    assert instances == sorted(["xcore", *schematic()]), output
    assert len(lines) == len(instances) + 1, output


# FAULTS

def test_l2_uncrossed_fails(built, tmp_path):
    gds = rebuilt("tile_l2_uncrossed", tmp_path)
    code, lines, output = run(gds, plan=gds.with_name(PLAN.name))
    assert failed(code, lines), output

    # Each L2 is found on its own stage's drain, D1 and D2 exchanged
    spirals = schematic()
    expected = [missing(name, *spirals[name]) for name in ("xl2a", "xl2b")]
    for name in ("xl2a", "xl2b"):
        cell, at = spirals[name]
        swapped = {port: {"D1": "D2", "D2": "D1"}.get(net, net) for port, net in at.items()}
        expected.append(f"spiral: the layout has {described(cell, swapped)} at ")
    found = findings(lines, "spiral")
    assert len(found) == 4, output
    assert all(any(line.startswith(text) for line in found) for text in expected), output


def test_l1_l2_swapped_fails(built, tmp_path):
    gds = rebuilt("tile_l1_l2_swapped", tmp_path)
    code, lines, output = run(gds, plan=gds.with_name(PLAN.name))
    assert failed(code, lines), output
    spirals = schematic()
    for name in ("xl2a", "xl1b"):
        assert missing(name, *spirals[name]) in lines, output
    for cell in ("spiral_l1", "spiral_l2"):
        assert any(line.startswith(f"spiral: the layout has {cell} from ") for line in lines), output


def test_spiral_removed_fails(built, tmp_path):
    library, cells = copy(built)
    top = cells["esilro"]
    (reference,) = [one for one in top.references if one.cell.name == "spiral_l2" and not one.x_reflection]
    top.remove(reference)

    code, lines, output = run(write(library, tmp_path))
    assert failed(code, lines), output
    assert len(findings(lines, "spiral: the schematic has spiral_l2 from ")) == 1, output
    assert not findings(lines, "spiral: the layout has"), output


def test_met4_onto_winding_fails(built, tmp_path):
    library, cells = copy(built)
    top = cells["esilro"]
    reference = next(one for one in top.references if one.cell.name == "spiral_l1")
    (label,) = [one for one in cells["spiral_l1"].labels if one.text == "N"]
    width = record.load(BUILD / "sizing.json")["spirals"]["l1"]["width_um"]

    # From the N pad's centre, under the lead, 10 um past the pad into the outer turn
    x, y = label.origin
    bridge = gdstk.rectangle((x - width / 2, y), (x + width / 2, y + width / 2 + 10), layer=L.MET4[0],
                             datatype=L.MET4[1])
    bridge.transform(rotation=reference.rotation, x_reflection=reference.x_reflection, translation=reference.origin)
    top.add(bridge)

    code, lines, output = run(write(library, tmp_path))
    assert failed(code, lines), output
    at = f"spiral_l1 at ({reference.origin[0]:.3f}, {reference.origin[1]:.3f}) um"
    body = findings(lines, "body")
    assert len(body) == 1, output
    assert body[0].startswith(f"body: a met4 shape of the top level overlaps the met4 body of {at}, within "), output


# PORT LABELS AGAINST THE PLAN

def plan_shapes(net, metal):
    """The net's rectangles on one metal from the built plan record, in um."""
    nets = json.loads(PLAN.read_text())["nets"]
    return [[value / 1000 for value in shape[1:]] for shape in nets[net]["shapes"] if shape[0] == metal]


def widest(net, metal):
    """The net's largest rectangle on one metal, in um."""
    return max(plan_shapes(net, metal), key=lambda area: (area[2] - area[0]) * (area[3] - area[1]))


def middle(area):
    return ((area[0] + area[2]) / 2, (area[1] + area[3]) / 2)


def port_label(cells, text):
    (found,) = [one for one in cells["esilro"].labels if one.text == text]
    return found


def at(point, metal):
    return f"label at ({point[0]:.3f}, {point[1]:.3f}) um on {metal}"


def moved(built, tmp_path, text, point, layer=L.MET5):
    """A copy of the tile with the port's label at point on layer, and that label's words in a finding."""
    library, cells = copy(built)
    label = port_label(cells, text)
    label.origin = point
    label.layer = layer[0]
    return write(library, tmp_path), at(label.origin, {L.MET2: "met2", L.MET4: "met4", L.MET5: "met5"}[layer])


def side(area, beyond=0.0):
    """The middle of a rectangle's long left or lower side, beyond um outward."""
    if area[3] - area[1] > area[2] - area[0]:
        return (area[0] - beyond, middle(area)[1])
    return (middle(area)[0], area[1] - beyond)


def test_label_along_its_own_lead_passes(built, tmp_path):
    # On the lead's edge, the last point that is still on it
    gds, _ = moved(built, tmp_path, "G1", side(widest("G1", "met5")))
    code, lines, output = run(gds)
    assert code == 0 and lines[-1] == "tile check: PASS", output


def test_label_just_off_its_own_lead_fails(built, tmp_path):
    gds, where = moved(built, tmp_path, "G1", side(widest("G1", "met5"), 0.005))
    code, lines, output = run(gds)
    assert failed(code, lines), output
    assert findings(lines, "port") == [f"port G1: {where} lies on no metal of the plan, not on G1's lead"], output


def test_g1_label_on_g2_lead_fails(built, tmp_path):
    gds, where = moved(built, tmp_path, "G1", middle(widest("G2", "met5")))
    code, lines, output = run(gds)
    assert failed(code, lines), output
    assert findings(lines, "port") == [f"port G1: {where} lies on the lead of G2, not on G1's"], output


def test_g1_label_on_g2_patch_fails(built, tmp_path):
    gds = rebuilt("tile_g1_label_on_g2", tmp_path)
    code, lines, output = run(gds, plan=gds.with_name(PLAN.name))
    assert failed(code, lines), output
    library, cells = copy(gds)
    where = at(port_label(cells, "G2").origin, "met5")
    assert findings(lines, "port") == [f"port G1: {where} lies on the lead of G2, not on G1's"], output


@pytest.mark.parametrize("gate", ["G1", "G2"])
def test_vdd_label_on_gate_lead_fails(built, tmp_path, gate):
    library, cells = copy(built)
    gds, where = moved(built, tmp_path, "VDD", tuple(port_label(cells, gate).origin))
    code, lines, output = run(gds)
    assert failed(code, lines), output
    assert findings(lines, "port") == [f"port VDD: {where} lies on the lead of {gate}, not on VDD's"], output


def test_label_on_wrong_metal_fails(built, tmp_path):
    library, cells = copy(built)
    gds, where = moved(built, tmp_path, "G1", tuple(port_label(cells, "G1").origin), L.MET4)
    code, lines, output = run(gds)
    assert failed(code, lines), output
    assert findings(lines, "port") == [f"port G1: {where} is not on met5, the metal that the plan gives its label"], output


def test_missing_label_fails(built, tmp_path):
    library, cells = copy(built)
    cells["esilro"].remove(port_label(cells, "G2"))
    code, lines, output = run(write(library, tmp_path))
    assert failed(code, lines), output
    assert findings(lines, "port") == ["port G2: the top cell has no G2 label"], output


def test_duplicate_label_fails(built, tmp_path):
    library, cells = copy(built)
    first = port_label(cells, "VSS")
    second = middle(widest("VSS", "met2"))
    assert tuple(first.origin) != second
    cells["esilro"].add(gdstk.Label("VSS", second, layer=L.MET2[0], texttype=L.TEXT_DATATYPE))

    code, lines, output = run(write(library, tmp_path))
    assert failed(code, lines), output
    (found,) = findings(lines, "port")
    assert found.startswith("port VSS: the top cell has 2 VSS labels, at "), output
    assert at(first.origin, "met2")[len("label at "):] in found and at(second, "met2")[len("label at "):] in found, output


def test_plan_lead_not_drawn_fails(built, tmp_path):
    plan = json.loads(PLAN.read_text())
    shape = next(one for one in plan["nets"]["G1"]["shapes"] if one[0] == "met5")
    shape[2] += 1000
    shape[4] += 1000
    (tmp_path / PLAN.name).write_text(json.dumps(plan))

    code, lines, output = run(built, plan=tmp_path / PLAN.name)
    assert failed(code, lines), output
    assert findings(lines, "plan: the met5 of G1's lead within "), output


def test_core_shape_removed_fails(built, tmp_path):
    library, cells = copy(built)
    core = cells["esilro_core"]
    core.remove(next(polygon for polygon in core.polygons if (polygon.layer, polygon.datatype) == L.VIA3))

    code, lines, output = run(write(library, tmp_path))
    assert failed(code, lines), output
    assert findings(lines, "core: on via3 (70/44) the esilro_core in the tile differs from "), output


# INPUTS THAT CANNOT BE JUDGED

def test_unparsed_schematic_line_fails(built, tmp_path):
    netlist = tmp_path / "netlist"
    shutil.copytree(NETLIST, netlist)
    text = (netlist / "esilro.spice").read_text()
    (netlist / "esilro.spice").write_text(text.replace(".ends esilro", "R1 VDD VSS 1k\n.ends esilro"))
    code, lines, output = run(built, netlist=netlist)
    assert failed(code, lines), output
    assert re.search(r"line \d+ is not understood: R1 VDD VSS 1k", output), output


def test_missing_plan_fails(built, tmp_path):
    code, lines, output = run(built, plan=tmp_path / "absent.json")
    assert failed(code, lines), output
    assert "no plan record at" in output


def test_garbled_plan_fails(built, tmp_path):
    plan = tmp_path / PLAN.name
    plan.write_text(PLAN.read_text()[:100])
    code, lines, output = run(built, plan=plan)
    assert failed(code, lines), output
    assert "is not a plan record" in output


def test_plan_without_port_fails(built, tmp_path):
    record = json.loads(PLAN.read_text())
    del record["nets"]["G2"]
    plan = tmp_path / PLAN.name
    plan.write_text(json.dumps(record))
    code, lines, output = run(built, plan=plan)
    assert failed(code, lines), output
    assert "gives no metal or no label metal for the port G2" in output


def test_missing_file_fails(tmp_path):
    code, lines, output = run(tmp_path / "absent.gds")
    assert failed(code, lines), output
    assert "no GDS file" in output


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(os.urandom(4096))
    code, lines, output = run(gds)
    assert failed(code, lines), output
    assert "not a GDSII stream" in output


def test_missing_cell_fails(built):
    code, lines, output = run(built, cell="esilro_tile")
    assert failed(code, lines), output
    assert "no cell esilro_tile" in output
