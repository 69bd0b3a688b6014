import json
from collections import defaultdict
from pathlib import Path

import gdstk
import pytest

from snevo import record
from snevo.layout import LayoutError, core, fet_array
from snevo.layout import layers as L

CASES = Path(__file__).parent / "cases"


def sizing(tmp_path, **changes):
    values = json.loads((CASES / "sizing_teg.json").read_text())
    mim = changes.pop("mim", {})
    values.update(changes)
    values["mim"].update(mim)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(values))
    return path


def build(tmp_path, **changes):
    path = sizing(tmp_path, **changes)
    out = core.write(path, tmp_path / "gds" / "esilro_core.gds")
    library = gdstk.read_gds(out)
    (top,) = library.top_level()
    assert top.name == "esilro_core"
    return record.load(path), top


def shapes(cell, layer):
    return [p for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def gates(cell):
    """Gate pieces, poly over diffusion inside the LVID mark, as (x0, x1, height) in nm."""
    lvid = shapes(cell, L.LVID)
    pieces = gdstk.boolean(shapes(cell, L.POLY), shapes(cell, L.DIFF), "and")
    found = []
    for piece in pieces:
        (x0, y0), (x1, y1) = piece.bounding_box()
        if all(gdstk.inside([((x0 + x1) / 2, (y0 + y1) / 2)], lvid)):
            found.append((round(x0 * 1000), round(x1 * 1000), round((y1 - y0) * 1000)))
    return found


def fingers(cell):
    """Summed gate width of each gate column in x, in nm."""
    columns = defaultdict(int)
    for x0, x1, height in gates(cell):
        columns[(x0, x1)] += height
    return columns


# READ BACK

@pytest.mark.parametrize("changes", [
    {},
    {"fingers": 12, "finger_width_um": 5.0, "length_um": 0.5, "mim": {"units": 0}},
    {"fingers": 10, "dummies": 2, "finger_width_um": 26.0, "mim": {"units": 3, "width_um": 5.0, "length_um": 8.0}},
])
def test_fingers_and_mim_match_record(tmp_path, changes):
    sized, top = build(tmp_path, **changes)
    columns = fingers(top)
    per_stage = sized["fingers"] + 2 * sized["dummies"]
    assert len(columns) == 2 * per_stage
    width = round(sized["finger_width_um"] * 1000)
    length = round(sized["length_um"] * 1000)
    assert set(columns.values()) == {width}
    assert {x1 - x0 for x0, x1 in columns} == {length}

    mim = sized["mim"]
    capm = shapes(top, L.CAPM)
    assert len(capm) == 2 * mim["units"]
    assert sum(p.area() for p in capm) == pytest.approx(2 * mim["units"] * mim["width_um"] * mim["length_um"])


def test_rows_split_past_latchup_reach(tmp_path):
    widest = fet_array.ROW_MOST
    assert len(fet_array.row_widths(widest)) == 1
    assert len(fet_array.row_widths(widest + 5)) == 2
    sized, top = build(tmp_path, finger_width_um=(widest + 5) / 1000, fingers=10)
    assert set(fingers(top).values()) == {widest + 5}
    assert len(gates(top)) == 2 * 2 * (10 + 2 * sized["dummies"])


def test_ports_on_met4(tmp_path):
    _, top = build(tmp_path)
    texts = {lab.text: lab for lab in top.labels}
    assert set(texts) == {"D1", "D2", "G1", "G2", "VSS"}
    pads = shapes(top, L.MET4)
    for lab in texts.values():
        assert (lab.layer, lab.texttype) == (L.MET4[0], L.TEXT_DATATYPE)
        assert any(gdstk.inside([lab.origin], [pad])[0] for pad in pads)


# BAD RECORDS

@pytest.mark.parametrize("count", [0, 11])
def test_zero_or_odd_fingers_fails(tmp_path, count):
    with pytest.raises(SystemExit, match="fingers must be even and 2 or more"):
        core.main([str(sizing(tmp_path, fingers=count)), str(tmp_path / "out.gds")])
    assert not (tmp_path / "out.gds").exists()


def test_odd_row_fails():
    with pytest.raises(LayoutError, match="even finger count"):
        fet_array.plan(11, 1, 650)


def test_missing_key_fails(tmp_path):
    path = tmp_path / "sizing.json"
    values = json.loads((CASES / "sizing_teg.json").read_text())
    del values["finger_width_um"]
    path.write_text(json.dumps(values))
    with pytest.raises(SystemExit, match="has no finger_width_um"):
        core.main([str(path), str(tmp_path / "out.gds")])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"chip": "teg", "fingers": 2')
    with pytest.raises(SystemExit, match="is not JSON"):
        core.main([str(path), str(tmp_path / "out.gds")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no sizing record"):
        core.main([str(tmp_path / "absent.json"), str(tmp_path / "out.gds")])


def test_off_grid_width_fails(tmp_path):
    with pytest.raises(LayoutError, match="not on the 0.005 um grid"):
        build(tmp_path, finger_width_um=20.002)


def test_other_device_fails(tmp_path):
    with pytest.raises(LayoutError, match="the only one that the core draws"):
        build(tmp_path, device="sky130_fd_pr__nfet_05v0_nvt")


def test_length_just_below_dummy_contact_fails(tmp_path):
    least = L.LICON_SIZE + 2 * L.POLY_PAST_LICON
    build(tmp_path, length_um=round(least, 3))
    with pytest.raises(LayoutError, match="dummy's gate contact"):
        build(tmp_path, length_um=round(least - L.GRID, 3))


def test_mim_unit_just_below_capm_width_fails(tmp_path):
    build(tmp_path, mim={"width_um": L.CAPM_WIDTH, "length_um": 5.0})
    with pytest.raises(LayoutError, match="capm width"):
        build(tmp_path, mim={"width_um": L.CAPM_WIDTH - L.GRID, "length_um": 5.0})
