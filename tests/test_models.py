import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, need
from snevo import corners, models


def test_lines_load_the_combined_library():
    lines = models.lines("tt")
    assert any("libs.tech/combined" in line for line in lines)
    assert not any("libs.tech/ngspice" in line for line in lines)
    assert models.lines("ss") != lines
    assert any("_mm" in line or "mismatch" in line.lower() for line in models.lines("tt", mismatch=True))


def test_unknown_corner_fails():
    with pytest.raises(models.ModelError):
        models.lines("nokit")


def relative(line):
    """A card with the kit's folder taken off, for libraries under another PDK_ROOT."""
    return re.sub(r"\S*/libs\.tech/combined/", "", line.strip())


# RES AND CAP CORNERS AGAINST THE SIGN-OFF
# Heads of the run.sp that `signoff sim signoff/esilro_teg.toml op --corner NAME --schematic [--samples 2]` wrote, with
# NAME's [[corner]] from snevo/corners.py added to a scratch copy of signoff/esilro_teg.limits.toml

@pytest.mark.parametrize("fixture, name, seed", [("signoff_ss_high.spice", "ss_high", None),
                                                 ("signoff_ss_cold_high_sample_2.spice", "ss_cold_high", 2)])
def test_res_cap_corner_matches_signoff_card_for_card(fixture, name, seed):
    theirs = (ROOT / "tests/fixtures" / fixture).read_text().strip().split("\n")[1:]
    ours = models.header(corners.BY_NAME[name], 0.1, seed=seed)
    assert [relative(line) for line in ours] == [relative(line) for line in theirs]


def test_res_cap_corner_swaps_only_the_res_and_cap_files():
    typical, high, low = (models.lines(corners.BY_NAME[name]) for name in ("ss", "ss_high", "ss_low"))
    assert models.lines("ss") == typical
    changed = [(a, b, c) for a, b, c in zip(typical, high, low) if not a == b == c]
    assert [relative(line) for line in changed[0]] == [".include continuous/parameters_res_nom.spice",
                                                        ".include continuous/parameters_res_high.spice",
                                                        ".include continuous/parameters_res_low.spice"]
    assert len(changed) == 4 and len(typical) == len(high) == len(low)


def test_corner_brings_its_temperature():
    assert ".temp 85" in models.header(corners.BY_NAME["ff_hot_high"], 0.1)
    assert ".temp -40" in models.header(corners.BY_NAME["ss_cold_high"], 0.1, temp=-40)
    assert ".temp 85" in models.header("ff", 0.1, 85)
    with pytest.raises(models.ModelError, match="at -40 C, not 27 C"):
        models.header(corners.BY_NAME["ss_cold_high"], 0.1, temp=27)


@pytest.mark.parametrize("res, cap, wrong", [("medium", "medium", "res 'medium'"), ("high", "nokit", "cap 'nokit'"),
                                             ("high", "typical", "both typical"), ("typical", "low", "both typical")])
def test_wrong_res_or_cap_fails(res, cap, wrong):
    with pytest.raises(corners.CornerError, match=wrong):
        corners.Corner("probe", "ss", res, cap)


def test_wrong_process_or_temperature_fails():
    with pytest.raises(corners.CornerError, match="process 'nokit' is not one of tt, ss, ff"):
        corners.Corner("probe", "nokit", "high", "high")
    with pytest.raises(corners.CornerError, match="temp"):
        corners.Corner("probe", "ss", temp="hot")


def library_copy(folder, section_lines):
    """A library of one ss section, in folder, that includes the kit's own files by their whole paths."""
    (folder / "sky130.lib.spice").write_text(".lib ss\n" + "\n".join(section_lines) + "\n.endl ss\n")
    return folder / "sky130.lib.spice"


def test_section_without_the_typical_files_fails(monkeypatch, tmp_path):
    cards = [line for line in models.lines("ss") if "parameters_res_nom" not in line]
    monkeypatch.setattr(models, "library", lambda: library_copy(tmp_path, cards))
    assert models.lines("ss") == cards
    with pytest.raises(models.ModelError, match="parameters_res_nom.* 0 times, not once"):
        models.lines(corners.BY_NAME["ss_high"])


def test_kit_without_the_variant_files_fails(monkeypatch, tmp_path):
    """Every typical file copied beside the library, none of the high ones."""
    cards = []
    for line in models.lines("ss"):
        source = Path(line.split(None, 1)[1]) if line.startswith(".include ") else None
        if source and re.search(r"_nom\.spice$|res_typical__cap_typical", source.name):
            (tmp_path / source.parent.name).mkdir(exist_ok=True)
            (tmp_path / source.parent.name / source.name).write_text("* stand-in\n")
            line = f".include {source.parent.name}/{source.name}"
        cards.append(line)
    monkeypatch.setattr(models, "library", lambda: library_copy(tmp_path, cards))
    with pytest.raises(models.ModelError, match="no parameters_res_high.spice in the kit for res high and cap high"):
        models.lines(corners.BY_NAME["ss_high"])


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(models.ModelError):
        models.lines("tt")


def test_operating_point_matches_signoff_at_tt(built, sizing, tmp_path):
    """One native finger at VGS = VDS = 100 mV, by these model lines and by the sign-off's, within 1%."""
    need("ngspice")
    need("signoff")
    body = "\n".join(["Vd d 0 0.1", "Vg g 0 0.1",
                      f"Xf d g 0 0 {sizing['device']} w={sizing['finger_width_um']:g} l={sizing['length_um']:g}",
                      ".op", ".control", "run", "let finger_ua = -1e6 * i(vd)", "print finger_ua", ".endc"])
    text = models.run(body, "tt", 0.1, tmp_path)
    ours = float(re.search(r"(?m)^finger_ua\s*=\s*(\S+)", text)[1]) * sizing["fingers"]
    # Keep signoff out of build/signoff/esilro_teg, which it empties first and which holds the sign-off's reports
    done = subprocess.run(["signoff", "sim", "signoff/esilro_teg.toml", "op", "--corner", "tt", "--schematic",
                           "--out", str(tmp_path / "signoff")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = re.search(r"stage_id_ua=(\S+?)[,\s]", done.stdout + "\n")
    assert found, done.stdout + done.stderr
    assert float(found[1]) == pytest.approx(ours, rel=0.01)
