import json
import math

import pytest

from conftest import chosen_candidate
from snevo import config, corners, device, record, spiral
from snevo import sizing as sizing_module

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
def test_band_edge_just_past_and_just_inside(sizing, device_folder, margin, fails):
    """The chosen candidate against a band whose lower edge sits 1 MHz above or below its lowest pole frequency."""
    chip = config.load(CHIP)
    candidate = chosen_candidate(sizing)
    target_hz = chip["frequency"]["target_mhz"] * 1e6
    fingers_at = sizing_module.fingers_of(chip, candidate, device_folder)
    models_at = {(name, corner.name): sizing_module.spiral_at(getattr(candidate, name), corner, target_hz)
                 for name in ("l1", "l2") for corner in corners.SEARCH}
    lowest = min(stage.pole(0.1).imag / (2e6 * math.pi)
                 for stage in sizing_module.stages_of(chip, candidate, fingers_at, target_hz,
                                                     {"stack": sizing_module.SCREEN_LEAD_SQUARES}).values())
    found = sizing_module.judge(chip, candidate, fingers_at,
                                lambda corner: (models_at[("l1", corner.name)], models_at[("l2", corner.name)]),
                                corners.SEARCH, 0.1, (lowest + margin, 1e4), 5.0)
    assert (found is None) == fails


@pytest.mark.parametrize("scale, fails", [(1.001, True), (0.999, False)])
def test_self_resonance_rule_just_past_and_just_inside(sizing, scale, fails):
    """A target at half of L2's self-resonance, 0.1% above or below it: L2 leaves the spirals searched, or every
    spiral kept resonates above twice the target."""
    chip = config.load(CHIP)
    resonance = sizing["spiral_models"]["l2"]["self_resonance_mhz"]
    target = resonance / 2 * scale
    chip["frequency"]["target_mhz"] = target
    options = sizing_module.spiral_options(chip, target * 1e6)
    assert all(spiral.model(one).self_resonance_hz() >= 2 * target * 1e6 for one in options)
    if fails:
        assert spiral.Geometry(**sizing["spirals"]["l2"]) not in options


def test_no_spiral_within_the_limits_fails():
    chip = config.load(CHIP)
    chip["frequency"]["target_mhz"] = 5000
    with pytest.raises(sizing_module.SizingError, match="no spiral within"):
        sizing_module.spiral_options(chip, 5e9)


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


# THE SEARCH'S CHOICE
# Transients of a candidate that meets every target at all nine corners, and copies just past one target

def meeting_figures():
    return {corner.name: {"osc": 1.0, "swing_mv": 200.0, "freq_mhz": 290.0, "t90_us": 0.05, "idd_ua": 3000.0}
            for corner in corners.SEARCH}


def entry(voltage, figures=None):
    return {"source_voltage_mv": voltage, "figures": figures or meeting_figures(), "rank": voltage}


@pytest.mark.parametrize("first, second", [(50.0, 52.0), (52.0, 50.0)])
def test_lowest_source_voltage_is_taken(first, second):
    chip = config.load(CHIP)
    chosen, missed = sizing_module.pick([entry(first), entry(second)], chip)
    assert chosen["source_voltage_mv"] == 50.0 and missed == []


PAST = {"swing": ("swing_mv", 184.9), "frequency low": ("freq_mhz", 195 * 1.1 - 0.1),
        "frequency high": ("freq_mhz", 405 * 0.9 + 0.1), "t90": ("t90_us", 1.001), "start": ("osc", 0.0)}
INSIDE = {"swing": 185.0, "frequency low": 195 * 1.1 + 0.1, "frequency high": 405 * 0.9 - 0.1, "t90": 1.0}


@pytest.mark.parametrize("corner", [one.name for one in corners.SEARCH])
@pytest.mark.parametrize("target", sorted(PAST))
def test_candidate_just_past_a_target_is_rejected(target, corner):
    chip = config.load(CHIP)
    name, value = PAST[target]
    figures = meeting_figures()
    figures[corner] = figures[corner] | {name: value}
    chosen, _ = sizing_module.pick([entry(50.0, figures), entry(52.0)], chip)
    assert chosen["source_voltage_mv"] == 52.0
    missed = sizing_module.shortfalls(chip, figures)
    assert [(found[0], found[1]) for found in missed] == [(target.split()[0], corner)]


@pytest.mark.parametrize("target", sorted(INSIDE))
def test_candidate_just_inside_a_target_is_kept(target):
    chip = config.load(CHIP)
    figures = meeting_figures()
    figures["ss_cold_high"] = figures["ss_cold_high"] | {PAST[target][0]: INSIDE[target]}
    assert sizing_module.shortfalls(chip, figures) == []


def test_nearest_weighs_room_temperature_ahead():
    # Equal shortfalls, one at 27 C and one at -40 C: the cold one is nearer
    chip = config.load(CHIP)
    room, cold = meeting_figures(), meeting_figures()
    room["ss"] = room["ss"] | {"swing_mv": 180.0}
    cold["ss_cold_high"] = cold["ss_cold_high"] | {"swing_mv": 180.0}
    for order in ([entry(50.0, room), entry(52.0, cold)], [entry(52.0, cold), entry(50.0, room)]):
        chosen, missed = sizing_module.pick(order, chip)
        assert chosen["source_voltage_mv"] == 52.0 and missed[0][1] == "ss_cold_high"


def test_failed_run_is_a_shortfall():
    chip = config.load(CHIP)
    figures = meeting_figures()
    figures["ff"] = {"error": "ngspice failed"}
    assert [found[0] for found in sizing_module.shortfalls(chip, figures)] == ["run"]
    with pytest.raises(sizing_module.SizingError):
        sizing_module.pick([], chip)


def test_source_voltage_by_hand(sizing, device_folder):
    """Vdd(min) at the worst of tt, ss and ff, plus both stages' current at the operating point there through the
    source's 5 ohm."""
    search = sizing["search"]
    worst = sizing["prediction"]["worst_corner"]
    volts = search["corners"][worst]["vdd_min_c7_mv"] * 1e-3
    finger = sizing_module.fingers_of(config.load(CHIP), chosen_candidate(sizing), device_folder)[(worst, 27.0)]
    resistance = search["corners"][worst]["supply_ohm"]

    # ACM by hand: i = u (u + 2) at the source and the drain, with VP = (VG - VT0 + sigma VD) / n at VG = VD = V
    phi_t = 1.380649e-23 * (273.15 + 27) / 1.602176634e-19

    def stage_current(voltage):
        pinch = (voltage - finger["path_vt0_mv"] * 1e-3 + finger["dibl"] * voltage) / finger["n"]
        forward, reverse = (device.normalised_level(x / phi_t) for x in (pinch, pinch - voltage))
        return sizing["fingers"] * finger["path_specific_ua"] * 1e-6 * (forward * (forward + 2) - reverse * (reverse + 2))

    # Operating point by plain halving
    low, high = 0.0, volts
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if middle + resistance * stage_current(middle) < volts else (low, middle)
    hand_mv = (volts + 2 * stage_current(low) * 5.0) * 1e3

    assert search["source_resistance_ohm"] == 5.0
    assert search["source_voltage_mv"] == pytest.approx(hand_mv, rel=1e-4)


# THE SCREEN AT FF, 85 C WITH HIGH PASSIVES

@pytest.mark.parametrize("name, kept", [
    ("dead_at_ff_hot_high", False), ("starts_at_ff_hot_high", True),
    pytest.param("dead_but_predicted_to_start", False, marks=pytest.mark.xfail(
        strict=True, reason="listed in signoff/pending as snevo:screen:ff_hot_high")),
])
def test_screen_against_the_transient_at_the_hot_corner(device_folder, name, kept):
    """Candidates whose pre-layout transients at ff_hot_high are known: two of the ranking before the operating point,
    one dead there and one starting, and one that the search confirmed with it, dead there. All start at the 27 C
    corners, and the screen must have each dead one predicted dead at ff_hot_high."""
    entry = json.loads(open("tests/cases/screen_candidates.json").read())[name]
    candidate = sizing_module.Candidate(entry["device"], entry["length_um"], entry["finger_width_um"], entry["fingers"],
                                        entry["mim_units"], spiral.Geometry(**entry["l1"]), spiral.Geometry(**entry["l2"]))
    chip = config.load(CHIP)
    target_hz = chip["frequency"]["target_mhz"] * 1e6
    fingers_at = sizing_module.fingers_of(chip, candidate, device_folder)
    models_at = {(name, corner.name): sizing_module.spiral_at(getattr(candidate, name), corner, target_hz)
                 for name in ("l1", "l2") for corner in corners.SEARCH}
    found = sizing_module.judge(chip, candidate, fingers_at,
                                lambda corner: (models_at[("l1", corner.name)], models_at[("l2", corner.name)]),
                                corners.SEARCH, 0.1, sizing_module.band(chip), chip["source"]["resistance_ohm"])
    assert found is not None
    assert ("ff_hot_high" not in found[4]) == kept
    hot = sizing_module.stages_of(chip, candidate, fingers_at, target_hz,
                                  {"stack": sizing_module.SCREEN_LEAD_SQUARES})["ff_hot_high"]
    assert (hot.pole(0.1).real > 0) == kept


# THE SEARCH'S CONFIRMATIONS

def run_search(monkeypatch, tmp_path, dead, meets):
    """The search over made-up screened entries, dead giving each rank's corners predicted dead and meets the ranks
    whose transients meet every target; returns the ranks confirmed and the chosen rank."""
    chip = config.load(CHIP)
    geometry = spiral.Geometry(500.0, 4, 20.0, 2.0)
    passed = [(0.05 + rank * 1e-3, sizing_module.Candidate("device", 0.6, 40.0, rank, 0, geometry, geometry), "ss", 0.045,
               dead[rank - 1], {"ss_high": ("settled", 150.0 + rank)}) for rank in range(1, len(dead) + 1)]
    confirmed = []

    def confirm(chip, candidate, folder, jobs, device_folder):
        confirmed.append(candidate.fingers)
        figures = meeting_figures()
        if candidate.fingers not in meets:
            figures["ss_high"]["swing_mv"] = 150.0 + candidate.fingers / 100
        record = {"search": {}, "prediction": {"worst_corner": "ss", "vdd_min_c7_mv": 45.0}}
        return {"record": record, "figures": figures, "source_voltage_mv": 50.0 + candidate.fingers}

    monkeypatch.setattr(sizing_module, "screen", lambda chip, folder, jobs: (passed, {"screened": len(passed)}))
    monkeypatch.setattr(sizing_module, "undrawable", lambda candidate: "")
    monkeypatch.setattr(sizing_module, "confirm", confirm)
    monkeypatch.setattr(sizing_module, "bisect", lambda folder, record: {})
    record = sizing_module.search(chip, tmp_path)
    return confirmed, record["search"]["rank"]


def test_second_group_is_confirmed_where_the_first_misses(monkeypatch, tmp_path):
    dead = [()] * 4 + [("ff_hot_high",)] * 4
    confirmed, rank = run_search(monkeypatch, tmp_path, dead, meets=set())
    assert confirmed == [1, 2, 3, 5, 6, 7]
    # Every one misses by the swing at ss_high alone, least for the largest finger count
    assert rank == 7


@pytest.mark.parametrize("meets, confirmed_ranks", [({2}, [1, 2]), ({6}, [1, 2, 3, 5, 6])])
def test_confirmation_stops_at_the_first_that_meets(monkeypatch, tmp_path, meets, confirmed_ranks):
    dead = [()] * 4 + [("ff_hot_high",)] * 4
    confirmed, rank = run_search(monkeypatch, tmp_path, dead, meets)
    assert confirmed == confirmed_ranks
    assert rank == max(meets)


def test_second_group_alone_is_confirmed_in_its_order(monkeypatch, tmp_path):
    dead = [("ss_cold_high",), ("ff_hot_high",), ()]
    confirmed, _ = run_search(monkeypatch, tmp_path, dead, meets=set())
    assert confirmed == [3, 1, 2]
