import pytest
import yaml

from conftest import ROOT
from snevo import config

CHIP = ROOT / "configs/teg.yaml"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
DROP = object()


def chip_file(folder, *changes):
    """configs/teg.yaml with each (table, key, value) set, a key dropped where its value is DROP, None for the top."""
    chip = yaml.safe_load(CHIP.read_text())
    for table, key, value in changes:
        where = chip if table is None else chip[table]
        if value is DROP:
            del where[key]
        else:
            where[key] = value
    path = folder / "chip.yaml"
    path.write_text(yaml.safe_dump(chip))
    return path


def test_chip_file_loads():
    chip = config.load(CHIP)
    assert chip["source"]["resistance_ohm"] == 5
    assert chip["devices"] == [NATIVE, "sky130_fd_pr__nfet_05v0_nvt"]


@pytest.mark.parametrize("key", config.REQUIRED)
def test_missing_key_fails(tmp_path, key):
    with pytest.raises(config.ConfigError, match=f"has no {key}"):
        config.load(chip_file(tmp_path, (None, key, DROP)))


# GARBLED, NEGATIVE AND TOO SMALL
@pytest.mark.parametrize("table, key, value, says", [
    ("source", "resistance_ohm", DROP, "resistance_ohm"),
    ("source", "resistance_ohm", "five", "resistance_ohm"),
    ("source", "resistance_ohm", float("nan"), "resistance_ohm"),
    ("source", "resistance_ohm", True, "resistance_ohm"),
    ("source", "resistance_ohm", -0.001, "resistance_ohm must be a number of 0 or more"),
    (None, "source", 5, "source must be a table"),
    ("supply", "stretch_v", "low", "stretch_v"),
    ("spirals", "max_outer_um", "large", "max_outer_um"),
    (None, "temperature_c", "warm", "temperature_c"),
    (None, "temperature_c", float("inf"), "temperature_c"),
    (None, "devices", NATIVE, "devices must be a list"),
    (None, "devices", [], "devices must be a list"),
    (None, "devices", [NATIVE, 3], "devices must be a list"),
])
def test_garbled_value_fails(tmp_path, table, key, value, says):
    with pytest.raises(config.ConfigError, match=says):
        config.load(chip_file(tmp_path, (table, key, value)))


def test_source_resistance_of_zero_loads(tmp_path):
    assert config.load(chip_file(tmp_path, ("source", "resistance_ohm", 0)))["source"]["resistance_ohm"] == 0


@pytest.mark.parametrize("outer_um", [5, 12])
def test_spiral_limit_too_small_fails(tmp_path, outer_um):
    # One turn 4 um wide leaves outer - 8 um inside, which must exceed the 4 um width
    with pytest.raises(config.ConfigError, match="max_outer_um"):
        config.load(chip_file(tmp_path, ("spirals", "max_outer_um", outer_um)))


def test_spiral_limit_just_large_enough_loads(tmp_path):
    config.load(chip_file(tmp_path, ("spirals", "max_outer_um", 12.5)))


@pytest.mark.parametrize("outer_um, loads", [(6, False), (6.5, True)])
def test_spiral_limit_at_the_least_drawn_width(tmp_path, outer_um, loads):
    # A 1 um width limit is under the drawn least of 2 um, which then sets the turn: 2.5 um inside at 6.5 um outer
    path = chip_file(tmp_path, ("spirals", "max_outer_um", outer_um), ("spirals", "min_width_um", 1))
    if loads:
        config.load(path)
    else:
        with pytest.raises(config.ConfigError, match="max_outer_um"):
            config.load(path)


# DEVICES IN THE KIT
def test_device_the_kit_lacks_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="have no nokit"):
        config.load(chip_file(tmp_path, (None, "devices", [NATIVE, "nokit"])))


def test_kit_devices_at_each_corner():
    for corner in ("tt", "ss", "ff"):
        names = config.kit_devices(corner)
        assert NATIVE in names and "sky130_fd_pr__nfet_05v0_nvt" in names, corner
        assert "nokit" not in names


def fake_kit(root, included):
    """A model library whose tt section includes first.spice, which includes included."""
    combined = root / "sky130A/libs.tech/combined"
    (combined / "nested").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib tt\n.include first.spice\n.endl tt\n")
    (combined / "first.spice").write_text(f'.subckt first d g s b\n.ends\n.include "{included}"\n')
    (combined / "nested/second.spice").write_text(".SUBCKT nokit d g s b\n.ends\n")
    return root


def test_kit_devices_follow_nested_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, "nested/second.spice")))
    assert config.kit_devices("tt") == {"first", "nokit"}


def test_unreadable_include_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, "nested/none.spice")))
    with pytest.raises(config.ConfigError, match="none.spice"):
        config.kit_devices("tt")


def test_devices_without_the_kit_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(config.ConfigError, match="cannot be checked.*PDK_ROOT"):
        config.load(CHIP)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match="cannot be checked.*no model library"):
        config.load(CHIP)
