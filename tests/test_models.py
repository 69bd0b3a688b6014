import re
import subprocess

import pytest

from conftest import ROOT, need
from snevo import models


def test_lines_load_the_combined_library():
    lines = models.lines("tt")
    assert any("libs.tech/combined" in line for line in lines)
    assert not any("libs.tech/ngspice" in line for line in lines)
    assert models.lines("ss") != lines
    assert any("_mm" in line or "mismatch" in line.lower() for line in models.lines("tt", mismatch=True))


def test_unknown_corner_fails():
    with pytest.raises(models.ModelError):
        models.lines("nokit")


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
    done = subprocess.run(["signoff", "sim", "signoff/esilro_teg.toml", "op", "--corner", "tt", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = re.search(r"stage_id_ua=(\S+?)[,\s]", done.stdout + "\n")
    assert found, done.stdout + done.stderr
    assert float(found[1]) == pytest.approx(ours, rel=0.01)
