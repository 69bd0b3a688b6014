import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from snevo.layout import layers as L

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

FOUR = ["dummy", "active", "active", "active", "active", "dummy"]

# SYNTHETIC LAYOUT, in um
GATE = 0.5
SOURCE_DRAIN = 0.6
WIDTH = 2.0
ROW_PITCH = 6.0
STRIPE = 0.5
LEFT = -2.0
BOTTOM = -2.0


def run(gds, *extra):
    """The check under the KLayout Python: exit code and output lines."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    result = subprocess.run([PYTHON_EXE, "-m", "snevo.layout.check", str(gds), *extra],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    return result.returncode, lines, result.stdout + result.stderr


def failed(code, lines):
    return code != 0 and bool(lines) and re.fullmatch(r"layout check: FAIL \(\d+ findings\)", lines[-1])


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def array(cell, x0, y0, kinds, tie_to, lvid=True):
    """A row of fingers on one diffusion; returns its right edge.

    Kinds: "dummy" (poly tied by li to the stripe at tie_to), "active", "floating" (a
    dummy's poly with no tie) and "none" (the finger's place kept with no poly).
    """
    x = x0 + SOURCE_DRAIN
    fingers = []
    for kind in kinds:
        fingers.append((x, kind))
        x += GATE + SOURCE_DRAIN
    rect(cell, L.DIFF, x0, y0, x, y0 + WIDTH)
    if lvid:
        rect(cell, L.LVID, x0 - 0.1, y0 - 0.1, x + 0.1, y0 + WIDTH + 0.1)

    # Fingers, with the actives joined by a bar below
    for gx, kind in fingers:
        if kind == "none":
            continue
        rect(cell, L.POLY, gx, y0 - 0.6, gx + GATE, y0 + WIDTH + 0.6)
        if kind == "dummy":
            centre = gx + GATE / 2
            square(cell, L.LICON, centre, y0 + WIDTH + 0.385, 0.17)
            rect(cell, L.LI, centre - 0.125, y0 + WIDTH + 0.2, centre + 0.125, tie_to + STRIPE / 2)
    active = [gx for gx, kind in fingers if kind == "active"]
    if active:
        rect(cell, L.POLY, min(active), y0 - 1.1, max(active) + GATE, y0 - 0.5)
    return x


def stripe(cell, x0, y0, x1, y1, psdm=True):
    rect(cell, L.TAP, x0, y0, x1, y1)
    rect(cell, L.LI, x0, y0, x1, y1)
    if psdm:
        rect(cell, L.PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def vss_stack(cell, x, y, via2=True):
    """Tap to met4 at one place, by licon, mcon and via1 to via3."""
    square(cell, L.LICON, x, y, 0.17)
    square(cell, L.MCON, x, y, 0.17)
    square(cell, L.MET1, x, y, 0.45)
    square(cell, L.VIA1, x, y, 0.15)
    square(cell, L.MET2, x, y, 0.45)
    if via2:
        square(cell, L.VIA2, x, y, 0.2)
    square(cell, L.MET3, x, y, 0.6)
    square(cell, L.VIA3, x, y, 0.2)
    square(cell, L.MET4, x, y, 1.0)


def synthetic(tmp_path, rows=(FOUR,), cell_name="esilro_core", ring_gap=None, psdm_gap=False,
              via2=True, label="VSS", label_at=None, lvid=True, outside=None, rotate=False,
              name="case.gds"):
    """A ring of p+ tap stripes around rows of native fingers, tied to a VSS pad on met4."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = gdstk.Cell(cell_name)

    # Rows, each with a tap stripe above it
    right = 0.0
    tops = []
    for k, kinds in enumerate(rows):
        y0 = k * ROW_PITCH
        tops.append(y0 + WIDTH + 1.5)
        right = max(right, array(cell, 0.0, y0, kinds, tops[-1], lvid))
    ring_right = right + 1.5
    top = tops[-1] + STRIPE

    # Ring: vertical stripes, then the horizontal ones, abutting at their ends
    stripe(cell, LEFT, BOTTOM + STRIPE, LEFT + STRIPE, top - STRIPE)
    middle = WIDTH / 2
    if ring_gap is None and not psdm_gap:
        stripe(cell, ring_right, BOTTOM + STRIPE, ring_right + STRIPE, top - STRIPE)
    elif psdm_gap:
        stripe(cell, ring_right, BOTTOM + STRIPE, ring_right + STRIPE, top - STRIPE, psdm=False)
        rect(cell, L.PSDM, ring_right - 0.125, BOTTOM, ring_right + STRIPE + 0.125, middle - 0.25)
        rect(cell, L.PSDM, ring_right - 0.125, middle + 0.25, ring_right + STRIPE + 0.125, top)
    else:
        stripe(cell, ring_right, BOTTOM + STRIPE, ring_right + STRIPE, middle - ring_gap / 2)
        stripe(cell, ring_right, middle + ring_gap / 2, ring_right + STRIPE, top - STRIPE)
    for y in [BOTTOM] + tops:
        stripe(cell, LEFT, y, ring_right + STRIPE, y + STRIPE)

    # VSS pad on the ring's bottom left corner
    pad = (LEFT + STRIPE / 2, BOTTOM + STRIPE / 2)
    vss_stack(cell, *pad, via2=via2)
    if label:
        cell.add(gdstk.Label(label, label_at or pad, layer=L.MET4[0], texttype=L.TEXT_DATATYPE))

    # A native row outside the ring
    if outside:
        array(cell, ring_right + 3.0, 0.0, outside, 0.0)

    if rotate:
        turned = gdstk.Cell(cell_name)
        turned.add(gdstk.Reference(cell, rotation=math.pi / 2))
        turned.flatten()
        cell = turned
    library.add(cell)
    path = tmp_path / name
    library.write_gds(path)
    return path


def findings(lines, word):
    return [line for line in lines[:-1] if word in line]


# PASSING LAYOUTS

def test_closed_ring_and_dummies_pass(tmp_path):
    code, lines, output = run(synthetic(tmp_path))
    assert code == 0, output
    assert lines == ["layout check: PASS"]


def test_fingers_along_y_pass(tmp_path):
    code, lines, output = run(synthetic(tmp_path, rotate=True))
    assert code == 0, output


def test_two_arrays_pass(tmp_path):
    code, lines, output = run(synthetic(tmp_path, rows=(FOUR, FOUR)))
    assert code == 0, output


def test_other_cell_name(tmp_path):
    gds = synthetic(tmp_path, cell_name="ring_test")
    code, lines, output = run(gds, "--cell", "ring_test")
    assert code == 0, output
    code, lines, output = run(gds)
    assert failed(code, lines), output
    assert "no cell esilro_core" in output


# GUARD RING

@pytest.mark.parametrize("gap", [0.5, 0.005])
def test_ring_cut_open_fails(tmp_path, gap):
    code, lines, output = run(synthetic(tmp_path, ring_gap=gap))
    assert failed(code, lines), output
    rings = findings(lines, "guard ring")
    assert rings and all("no closed p+ tap ring" in line for line in rings), output
    assert not findings(lines, "dummy"), output


def test_ring_without_psdm_fails(tmp_path):
    code, lines, output = run(synthetic(tmp_path, psdm_gap=True))
    assert failed(code, lines), output
    assert findings(lines, "guard ring"), output


def test_ring_not_on_vss_fails(tmp_path):
    code, lines, output = run(synthetic(tmp_path, via2=False))
    assert failed(code, lines), output
    rings = findings(lines, "guard ring")
    assert rings and all("not connected to VSS" in line for line in rings), output


def test_native_gate_outside_ring_fails(tmp_path):
    code, lines, output = run(synthetic(tmp_path, outside=["active"]))
    assert failed(code, lines), output
    rings = findings(lines, "guard ring")
    assert len(rings) == 1 and "array 2 at (11.700, 0.000)" in rings[0], output


def test_gate_outside_ring_without_lvid_is_not_native(tmp_path):
    gds = synthetic(tmp_path, outside=["active"])
    library = gdstk.read_gds(gds)
    (top,) = library.top_level()
    outside = [p for p in top.polygons if (p.layer, p.datatype) == L.LVID and p.bounding_box()[0][0] > 9]
    assert len(outside) == 1
    top.remove(*outside)
    library.write_gds(gds)
    code, lines, output = run(gds)
    assert code == 0, output


# DUMMIES

@pytest.mark.parametrize("rotate", [False, True])
@pytest.mark.parametrize("end, kinds", [
    ("first", ["none"] + FOUR[1:]),
    ("last", FOUR[:-1] + ["none"]),
])
def test_missing_dummy_fails(tmp_path, end, kinds, rotate):
    code, lines, output = run(synthetic(tmp_path, rows=(kinds,), rotate=rotate))
    assert failed(code, lines), output
    dummies = findings(lines, "dummy")
    side = {("first", False): "left", ("last", False): "right",
            ("first", True): "bottom", ("last", True): "top"}[(end, rotate)]
    assert len(dummies) == 1 and f"the {end} ({side}) end" in dummies[0], output
    assert not findings(lines, "guard ring"), output


def test_dummy_not_on_vss_fails(tmp_path):
    code, lines, output = run(synthetic(tmp_path, rows=(FOUR[:-1] + ["floating"],)))
    assert failed(code, lines), output
    dummies = findings(lines, "dummy")
    assert len(dummies) == 1 and "last (right) end" in dummies[0], output


@pytest.mark.parametrize("broken", [0, 1])
def test_one_of_two_arrays_without_dummy_fails(tmp_path, broken):
    rows = [FOUR, FOUR]
    rows[broken] = FOUR[:-1] + ["none"]
    code, lines, output = run(synthetic(tmp_path, rows=tuple(rows)))
    assert failed(code, lines), output
    dummies = findings(lines, "dummy")
    assert len(dummies) == 1 and f"array {broken + 1} at (0.000, {broken * ROW_PITCH:.3f})" in dummies[0], output


def test_array_of_dummies_only_fails(tmp_path):
    code, lines, output = run(synthetic(tmp_path, rows=(["dummy", "dummy", "dummy"],)))
    assert failed(code, lines), output
    assert any("no devices between" in line for line in findings(lines, "dummy")), output


def test_single_gate_array_fails(tmp_path):
    code, lines, output = run(synthetic(tmp_path, rows=(["dummy"],)))
    assert failed(code, lines), output
    assert findings(lines, "dummy"), output


# INPUTS THAT CANNOT BE JUDGED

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


def test_truncated_file_fails(tmp_path):
    gds = synthetic(tmp_path)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    code, lines, output = run(gds)
    assert failed(code, lines), output
    assert "cannot be read" in output


def test_missing_cell_fails(tmp_path):
    code, lines, output = run(synthetic(tmp_path, cell_name="other"))
    assert failed(code, lines), output
    assert "no cell esilro_core" in output


@pytest.mark.parametrize("label", [None, "VDD"])
def test_missing_vss_label_fails(tmp_path, label):
    code, lines, output = run(synthetic(tmp_path, label=label))
    assert failed(code, lines), output
    assert "no VSS label" in output


def test_vss_label_off_metal_fails(tmp_path):
    code, lines, output = run(synthetic(tmp_path, label_at=(-10.0, -10.0)))
    assert failed(code, lines), output
    assert "sits on no met4 shape" in output


def test_no_native_device_fails(tmp_path):
    code, lines, output = run(synthetic(tmp_path, lvid=False))
    assert failed(code, lines), output
    assert "no native device" in output


# THE BUILT CORE

def core_copy(built, tmp_path):
    out = tmp_path / "esilro_core.gds"
    subprocess.run([sys.executable, "-m", "snevo.layout.core", str(built / "sizing.json"), str(out)],
                   cwd=ROOT, check=True, timeout=300)
    library = gdstk.read_gds(out)
    (top,) = library.top_level()
    return out, library, top


def on(top, layer):
    return [p for p in top.polygons if (p.layer, p.datatype) == layer]


def first_row(top):
    """The lowest, then leftmost diffusion."""
    return min(on(top, L.DIFF), key=lambda p: (p.bounding_box()[0][1], p.bounding_box()[0][0]))


def test_core_passes(built, tmp_path):
    out, library, top = core_copy(built, tmp_path)
    code, lines, output = run(out)
    assert code == 0, output
    assert lines == ["layout check: PASS"]


def test_core_ring_cut_fails(built, tmp_path):
    out, library, top = core_copy(built, tmp_path)

    # A band across the ring's outer left stripe, level with the first row
    taps = on(top, L.TAP)
    left = min(p.bounding_box()[0][0] for p in taps)
    stripe = min(p.bounding_box()[1][0] - p.bounding_box()[0][0] for p in taps)
    (_, y0), (_, y1) = first_row(top).bounding_box()
    band = gdstk.rectangle((left - 0.2, (y0 + y1) / 2 - 0.5), (left + stripe + 0.2, (y0 + y1) / 2 + 0.5))
    cut = 0
    for layer in (L.TAP, L.LICON, L.LI, L.MCON, L.MET1):
        for polygon in on(top, layer):
            if gdstk.boolean(polygon, band, "and"):
                top.remove(polygon)
                top.add(*gdstk.boolean(polygon, band, "not", layer=layer[0], datatype=layer[1]))
                cut += 1
    assert cut >= 3
    library.write_gds(out)

    code, lines, output = run(out)
    assert failed(code, lines), output
    rings = findings(lines, "guard ring")
    assert rings and all("no closed p+ tap ring" in line for line in rings), output
    assert not findings(lines, "dummy"), output


@pytest.mark.parametrize("end", ["first", "last"])
def test_core_dummy_removed_fails(built, tmp_path, end):
    out, library, top = core_copy(built, tmp_path)

    # The end finger of the first row's diffusion
    (x0, y0), (x1, y1) = first_row(top).bounding_box()
    fingers = [p for p in on(top, L.POLY)
               if p.bounding_box()[0][0] >= x0 and p.bounding_box()[1][0] <= x1
               and p.bounding_box()[0][1] < y0 and p.bounding_box()[1][1] > y1]
    pick = min if end == "first" else max
    top.remove(pick(fingers, key=lambda p: p.bounding_box()[0][0]))
    library.write_gds(out)

    code, lines, output = run(out)
    assert failed(code, lines), output
    dummies = findings(lines, "dummy")
    side = "left" if end == "first" else "right"
    assert len(dummies) == 1 and f"{end} ({side}) end" in dummies[0], output
    assert not findings(lines, "guard ring"), output
