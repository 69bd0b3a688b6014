import json

import pytest

from snevo import config, record, sizing

CHIP = "configs/teg.yaml"


def test_record_matches_the_chip(sizing):
    low, high = config.band_mhz(config.load(CHIP))
    assert (low, high) == pytest.approx((195, 405))
    for entry in sizing["corners"].values():
        assert low <= entry["frequency_c4_mhz"] <= high
    assert sizing["fingers"] >= 1 and sizing["mim"]["units"] >= 0


def test_chip_file_errors(tmp_path):
    with pytest.raises(config.ConfigError):
        config.load(tmp_path / "none.yaml")
    (tmp_path / "garbled.yaml").write_text("chip: [teg\n")
    with pytest.raises(config.ConfigError):
        config.load(tmp_path / "garbled.yaml")
    text = (config.Path(CHIP)).read_text()
    (tmp_path / "nokit.yaml").write_text(text.replace("corners: [tt, ss, ff]", "corners: [tt, nokit]"))
    with pytest.raises(config.ConfigError):
        config.load(tmp_path / "nokit.yaml")
    (tmp_path / "noload.yaml").write_text(text.replace("capacitance_pf: 0.5", "capacitance_pf: -1"))
    with pytest.raises(config.ConfigError):
        config.load(tmp_path / "noload.yaml")


def test_unknown_chip_fails(tmp_path):
    chip = config.load(CHIP) | {"chip": "nokit"}
    with pytest.raises(sizing.SizingError):
        sizing.size(chip, tmp_path)


def test_record_errors(tmp_path):
    with pytest.raises(record.RecordError):
        record.load(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{fingers")
    with pytest.raises(record.RecordError):
        record.load(tmp_path / "garbled.json")
    good = json.loads(open("tests/cases/sizing_teg.json").read())
    spirals = good["spirals"]
    for broken in ({k: v for k, v in good.items() if k != "fingers"}, good | {"fingers": 0}, good | {"fingers": "40"},
                   {k: v for k, v in good.items() if k != "spirals"}, good | {"spirals": {"l1": spirals["l1"]}},
                   good | {"spirals": spirals | {"l2": spirals["l2"] | {"turns": "8"}}}, good | {"prediction": {}}):
        (tmp_path / "broken.json").write_text(json.dumps(broken))
        with pytest.raises(record.RecordError):
            record.load(tmp_path / "broken.json")


@pytest.mark.parametrize("margin, fails", [(1.0, True), (-1.0, False)])
def test_band_edge_just_past_and_just_inside(tmp_path, margin, fails):
    """The lowest predicted frequency against a band whose lower edge sits 1 MHz above or below it, same target."""
    chip = config.load(CHIP)
    lowest = min(entry["frequency_c4_mhz"] for entry in sizing.size(chip, tmp_path / "first")["corners"].values())
    target = chip["frequency"]["target_mhz"]
    chip["frequency"]["tolerance_pct"] = 100 * (1 - (lowest + margin) / target)
    if fails:
        with pytest.raises(sizing.SizingError, match="leave the band"):
            sizing.size(chip, tmp_path / "second")
    else:
        assert sizing.size(chip, tmp_path / "second")["fingers"] == 40


@pytest.mark.parametrize("scale, fails", [(1.001, True), (0.999, False)])
def test_self_resonance_rule_just_past_and_just_inside(tmp_path, scale, fails):
    """A target at half of L2's self-resonance, 0.1% above or below it."""
    chip = config.load(CHIP)
    resonance = sizing.size(chip, tmp_path / "first")["spiral_models"]["l2"]["self_resonance_mhz"]
    chip["frequency"]["target_mhz"] = resonance / 2 * scale
    if fails:
        with pytest.raises(sizing.SizingError, match="spiral l2: .*self-resonance"):
            sizing.size(chip, tmp_path / "second")
    else:
        assert sizing.size(chip, tmp_path / "second")["spiral_models"]["l2"]["self_resonance_mhz"] == pytest.approx(resonance)


def test_record_holds_the_prediction(sizing):
    corners = sizing["corners"]
    for entry in corners.values():
        assert entry["vdd_min_13_mv"] == pytest.approx(entry["vdd_min_c9_mv"])
        assert entry["vdd_min_13_mv"] < entry["vdd_min_c7_mv"] < 1e3 * sizing["target"]["vdd_v"]
        assert entry["vdd_min_network_mv"] == pytest.approx(entry["vdd_min_c7_mv"], rel=0.15)
        assert 1.0 < entry["n"] < 1.6 and entry["specific_ua"] > 0
    worst = sizing["prediction"]["worst_corner"]
    assert sizing["prediction"]["vdd_min_c7_mv"] == max(entry["vdd_min_c7_mv"] for entry in corners.values())
    assert corners[worst]["vdd_min_c7_mv"] == sizing["prediction"]["vdd_min_c7_mv"]
