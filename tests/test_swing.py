import copy
import json
import math
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import iv

from snevo import config, corners, device, frontier, models, sizing, spiral, swing, swing_cases, theory

from conftest import BUILD, ROOT, build_once, chosen_candidate

CASES = {"teg": ROOT / "tests/cases/swing_teg.json", "pv": ROOT / "tests/cases/swing_pv.json"}
# Cases whose prediction misses the allowance at some corner, each listed in signoff/pending as snevo:swing:CHIP
MISSES = {
    ("pv", "rank_5"): "listed in signoff/pending as snevo:swing:pv: no settled swing at ff_low",
    ("pv", "rank_2006"): "listed in signoff/pending as snevo:swing:pv: no settled swing at ff_low",
    ("pv", "rank_2008"): "listed in signoff/pending as snevo:swing:pv: 42 mV under the transient at ff, no settled swing "
                         "at ff_low",
}


# LINEAR NETWORK WITHOUT THE TILE, for the hand cases

def bare_network(**values):
    row = {field.name: 0.0 for field in swing.Network.__dataclass_fields__.values()}
    row |= {"l1_h": 13e-9, "l1_ohm": 5.0, "l2_h": 35e-9, "l2_ohm": 12.0, "drain_f": 3.4e-12, "gate_f": 4.0e-12,
            "gate_drain_f": 0.8e-12, "gate_s": 5e-5, "supply_ohm": 5.0, "gate_ohm": 12.0} | values
    return swing.Network.stack([row])


def linear_signal(gm, gds):
    zero = np.zeros(1)
    return swing.Signal(gm=np.array([gm]), gds=np.array([gds]), gate_by_gate=zero, gate_by_drain=zero,
                        drain_by_gate=zero, drain_by_drain=zero)


def ring_pole(network, gm, gds):
    net = network
    return theory.ring_pole(gm, gds, 0.0, net.l1_h[0], net.l2_h[0], net.l2_ohm[0], net.gate_f[0], net.drain_f[0],
                            net.gate_s[0], net.l1_ohm[0], net.gate_drain_f[0])


def linear_grid(gm, gds):
    """A Grid of one finger whose current is gm VG + gds VD and whose charges are zero."""
    gate = np.arange(device.grid_points(device.GRID_GATE_V)) * device.GRID_STEP_V + device.GRID_GATE_V[0]
    drain = np.arange(device.grid_points(device.GRID_DRAIN_V)) * device.GRID_STEP_V + device.GRID_DRAIN_V[0]
    current = gm * gate[:, None] + gds * drain[None, :]
    return device.Grid(device.GRID_GATE_V, device.GRID_DRAIN_V, device.GRID_STEP_V, current, np.zeros_like(current),
                       np.zeros_like(current))


# HAND CASES

def test_linear_device_balances_where_the_pole_crosses_the_axis():
    """With a linear device the balance vanishes at the gain where the small-signal pole crosses the axis, at the
    pole's frequency, and its real part changes sign there."""
    network, gds = bare_network(), 2e-2
    critical = brentq(lambda gm: ring_pole(network, gm, gds).real, 1e-3, 1.0, xtol=1e-12)
    omega = ring_pole(network, critical, gds).imag
    found, _ = swing.small_balance(network, np.array([omega]), linear_signal(critical, gds))
    by_drain, _ = swing.drain_terms(network, np.array([omega]))
    assert abs(found[0]) < 1e-6 * abs(by_drain[0])

    # Just above the critical gain the balance's real part is negative at its own frequency, just below positive
    for scale, sign in ((1.01, -1), (0.99, 1)):
        signal = linear_signal(critical * scale, gds)
        at = swing.small_frequency(network, np.array([omega]), signal)
        assert np.sign(swing.small_balance(network, at, signal)[0].real[0]) == sign


def test_linear_device_on_the_grid_gives_the_same_balance():
    """The balance over one period of a linear grid equals the closed form at any amplitude."""
    network, gm, gds = bare_network(), 0.3, 2e-2
    balance = swing.Balance(network, linear_grid(gm, gds), [1], 0.1)
    omega = np.array([ring_pole(network, gm, gds).imag])
    closed, ratio = swing.small_balance(network, omega, linear_signal(gm, gds))
    for amplitude in (1e-3, 2e-2):
        found = balance.first_residual(np.array([0]), np.array([amplitude]), omega, np.array([0.09]), ratio)
        assert found[0] == pytest.approx(closed.real[0], rel=1e-6)


def test_dead_linear_device_has_no_swing():
    """Under the critical gain the corner is dead and its record holds no swing."""
    network, gds = bare_network(), 2e-2
    critical = brentq(lambda gm: ring_pole(network, gm, gds).real, 1e-3, 1.0, xtol=1e-12)
    balance = swing.Balance(network, linear_grid(0.9 * critical, gds), [1], 0.1)
    result = balance.solve([ring_pole(network, 0.9 * critical, gds).imag])
    assert result["state"][0] == swing.DEAD
    assert math.isnan(result["swing_v"][0])


@pytest.mark.parametrize("amplitude", [0.01, 0.05, 0.12])
def test_exponential_device_fundamental_is_the_bessel_form(amplitude):
    """An exponential device with its drain held, driven by A cos(wt) on the gate, gives the fundamental
    2 ID0 I_1(A / (n phi_t)) and the mean ID0 I_0(A / (n phi_t))."""
    resting, slope, gate_dc = 1e-4, 1.3 * theory.thermal_voltage(27.0), 0.05

    def current(gate, drain):
        return resting * np.exp((gate - gate_dc) / slope) + 0 * drain

    gate = swing.waveform(np.array([gate_dc]), np.array([amplitude + 0j]))
    drain = swing.waveform(np.array([0.1]), np.array([0j]))
    mean, first = swing.fundamental(current(gate, drain))
    x = amplitude / slope
    assert abs(first[0]) == pytest.approx(2 * resting * iv(1, x), rel=0.01)
    assert mean[0] == pytest.approx(resting * iv(0, x), rel=0.01)
    # In phase with the gate
    assert abs(np.angle(first[0])) < 1e-9


# THE GRID AGAINST NGSPICE

@pytest.mark.parametrize("process", ["ss", "ff"])
def test_grid_interpolation_off_the_grid(tmp_path, process):
    """Points half a step off the grid, over the cycle's range, against a DC sweep of the same finger."""
    finger = ("sky130_fd_pr__nfet_03v3_nvt", 40.0, 0.6)
    grid = device.characterise_grid(*finger, process, tmp_path / "grid")
    half = device.GRID_STEP_V / 2
    gates = np.arange(-0.1 + half, 0.35, 0.05)
    drains = np.arange(-0.03 + half, 0.3, 0.05)
    deck = "\n".join(["Vd d 0 0", "Vg g 0 0", f"Xfinger d g 0 0 {finger[0]} w={finger[1]:g} l={finger[2]:g}",
                      ".control", "save i(vd)",
                      f"dc vd {drains[0]:.6g} {drains[-1] + 1e-6:.6g} 0.05 vg {gates[0]:.6g} {gates[-1] + 1e-6:.6g} 0.05",
                      "write off.raw", ".endc"])
    models.run(deck, process, 0.0, tmp_path / "off", name="off")
    kit = -np.real(models.read_traces(tmp_path / "off/off.raw", {"id": "i(vd)"}, "sweep")["id"])
    kit = kit.reshape(len(gates), len(drains))
    found = grid(gates[:, None], drains[None, :])
    # Points whose current matters, at least 1% of the largest
    mattering = np.abs(kit) > 0.01 * np.abs(kit).max()
    assert mattering.sum() > 20
    assert np.max(np.abs(found[mattering] / kit[mattering] - 1)) < 0.02


def test_grid_of_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(device.DeviceError):
        device.read_grid(tmp_path / "none.raw", "sky130_fd_pr__nfet_03v3_nvt")


def test_grid_of_a_garbled_raw_file_fails(tmp_path):
    (tmp_path / "grid.raw").write_text("Title: not a sweep\nPlotname: nothing\n")
    with pytest.raises(device.DeviceError):
        device.read_grid(tmp_path / "grid.raw", "sky130_fd_pr__nfet_03v3_nvt")


# THE FIXED LIST

@pytest.fixture(scope="module")
def chip_data(device_folder):
    """Per chip: the chip file and the device folder with the search's finger runs and grids."""
    found = {"teg": (config.load(ROOT / "configs/teg.yaml"), device_folder)}
    build_once([ROOT / "build/pv/sizing.json"], "CHIP=pv", "sizing")
    found["pv"] = (config.load(ROOT / "configs/pv.yaml"), copied_device_folder(ROOT / "build/pv/device", device_folder.parent / "pv"))
    return found


def copied_device_folder(source, target):
    target.mkdir(exist_ok=True)
    for cache in list(source.glob("*/device.json")) + list(source.glob("*/grid.npz")):
        (target / cache.parent.name).mkdir(exist_ok=True)
        shutil.copy2(cache, target / cache.parent.name / cache.name)
    return target


def case_names(chip):
    _, cases = swing_cases.load(CASES[chip])
    return [pytest.param(chip, name, marks=pytest.mark.xfail(strict=True, reason=MISSES[(chip, name)]))
            if (chip, name) in MISSES else (chip, name) for name in cases]


@pytest.fixture(scope="module")
def predictions(chip_data):
    """{(chip, name): (screen's prediction, plan's prediction, transients)} at the 27 C corners."""
    found = {}
    for chip, path in CASES.items():
        chip_file, folder = chip_data[chip]
        _, cases = swing_cases.load(path)
        names = [corner.name for corner in sizing.room_corners()]
        for name, (candidate, case) in cases.items():
            screen = sizing.screen_swing(chip_file, candidate, folder, names)
            planned = sizing.record_swing(chip_file, candidate, folder, names)
            found[(chip, name)] = (screen, planned, swing_cases.transients_of(case, f"{path}: {name}"))
    return found


@pytest.mark.parametrize("chip", sorted(CASES))
def test_fixed_list_is_current(chip):
    """The transients were made by the bench, models and code of today; else remake them with snevo.swing_cases."""
    found = json.loads(CASES[chip].read_text())
    assert found["digest"] == swing_cases.digest(), f"stale transients: python -m snevo.swing_cases {CASES[chip]}"


@pytest.mark.parametrize("chip", sorted(CASES))
def test_fixed_list_covers_the_design_space(chip):
    _, cases = swing_cases.load(CASES[chip])
    candidates = [candidate for candidate, _ in cases.values()]
    assert len(candidates) >= 12
    assert len({candidate.fingers for candidate in candidates}) >= 3
    assert len({candidate.mim_units for candidate in candidates}) >= 2
    assert len({(candidate.l1, candidate.l2) for candidate in candidates}) >= 6


@pytest.mark.parametrize("chip, name", case_names("teg") + case_names("pv"))
def test_prediction_within_the_allowance(predictions, chip, name):
    """The screen's prediction against the pre-layout transient at every 27 C corner: the same start verdict, and
    the swing at most the sizing code's allowance above the transient's and at most its under-bound below."""
    screen, _, transients = predictions[(chip, name)]
    errors = swing_cases.errors(screen, transients)
    assert swing_cases.beyond(errors, sizing.SWING_ALLOWANCE_MV, sizing.SWING_UNDER_MV) == []


@pytest.mark.parametrize("value, fails", [(9.9, False), (10.1, True), (-29.9, False), (-30.1, True), (None, True)])
def test_error_just_inside_and_just_past_each_bound(value, fails):
    found = swing_cases.beyond({"tt": 1.0, "ss": value}, 10.0, 30.0)
    assert found == ([("ss", value)] if fails else [])


def test_stand_in_against_the_plan(predictions, capsys):
    """The screen's stand-in for the leads and coupling against the tile's own plan over the fixed list."""
    largest = (0.0, None)
    for key, (screen, planned, _) in predictions.items():
        for corner in screen:
            assert screen[corner]["state"] == planned[corner]["state"] or swing.SETTLED not in (
                screen[corner]["state"], planned[corner]["state"]), f"{key} at {corner}"
            if screen[corner]["state"] == planned[corner]["state"] == swing.SETTLED:
                difference = screen[corner]["swing_mv"] - planned[corner]["swing_mv"]
                if abs(difference) > abs(largest[0]):
                    largest = (difference, f"{key[0]} {key[1]} at {corner}")
    with capsys.disabled():
        print(f"\nlargest stand-in difference from the plan: {largest[0]:+.1f} mV, {largest[1]}")
    assert abs(largest[0]) <= sizing.SWING_ALLOWANCE_MV / 2


def test_error_report_of_a_small_list(tmp_path, chip_data):
    """The report's tables hold each case and each 27 C corner, and its figures are the errors' own."""
    found = json.loads(CASES["teg"].read_text())
    found["cases"] = {name: case for name, case in found["cases"].items() if name == "rank_1263"}
    path = tmp_path / "one.json"
    path.write_text(json.dumps(found))
    text = swing_cases.report(path, chip_data["teg"][1])
    assert "| rank_1263 |" in text
    for corner in sizing.room_corners():
        assert f"| {corner.name} |" in text
    _, cases = swing_cases.load(path)
    candidate, case = cases["rank_1263"]
    errors = swing_cases.errors(sizing.screen_swing(config.load(ROOT / "configs/teg.yaml"), candidate, chip_data["teg"][1],
                                                    ["ss_high"] + [c.name for c in sizing.room_corners() if c.name != "ss_high"]),
                                swing_cases.transients_of(case, "rank_1263"))
    assert f"| ss_high | {errors['ss_high']:+.1f} | {errors['ss_high']:+.1f} |" in text


# ERRORS AND THEIR WORST

@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_error_in_both_orders(order):
    errors = dict(zip(order, (-4.0, 6.5) if order[0] == "tt" else (6.5, -4.0)))
    assert swing_cases.worst_error(errors) == ("ss", 6.5)
    errors = dict(zip(order, (-7.0, 6.5) if order[0] == "tt" else (6.5, -7.0)))
    assert swing_cases.worst_error(errors) == ("tt", -7.0)


def test_errors_of_a_start_verdict_that_differs():
    """A corner predicted to settle where the transient is dead, or the other way round, has no error and is the
    worst."""
    transients = {"tt": {"osc": 1, "swing_mv": 180.0}, "ss": {"osc": 0, "idd_ua": 10.0}}
    screen = {"tt": {"state": swing.SETTLED, "swing_mv": 182.0}, "ss": {"state": swing.SETTLED, "swing_mv": 150.0}}
    errors = swing_cases.errors(screen, transients)
    assert errors == {"tt": pytest.approx(2.0), "ss": None}
    assert swing_cases.worst_error(errors) == ("ss", None)
    dead = {"tt": {"state": swing.SETTLED, "swing_mv": 182.0}, "ss": {"state": swing.DEAD}}
    assert swing_cases.errors(dead, transients) == {"tt": pytest.approx(2.0), "ss": 0.0}


def test_errors_need_every_corner():
    with pytest.raises(swing_cases.CaseError):
        swing_cases.errors({"tt": {"state": swing.SETTLED, "swing_mv": 1.0}}, {"ss": {"osc": 0}})


@pytest.mark.parametrize("change", ["drop_fingers", "turns_text", "no_transients", "osc_half", "not_json"])
def test_missing_or_garbled_candidate_fails(tmp_path, change):
    found = json.loads(CASES["teg"].read_text())
    name = next(iter(found["cases"]))
    case = found["cases"][name]
    if change == "drop_fingers":
        del case["fingers"]
    elif change == "turns_text":
        case["l2"]["turns"] = "ten"
    elif change == "no_transients":
        del case["transients"]
    elif change == "osc_half":
        case["transients"]["ss"]["osc"] = 0.5
    path = tmp_path / "cases.json"
    path.write_text("{" if change == "not_json" else json.dumps(found))
    with pytest.raises(swing_cases.CaseError):
        _, cases = swing_cases.load(path)
        swing_cases.transients_of(cases[name][1], name)


# THE SCREEN'S SWING STAGE

def test_vectorised_stage_equals_one_candidate_at_a_time(chip_data):
    """Two candidates of one geometry solved together, in both orders, give what each gives alone."""
    chip, folder = chip_data["teg"]
    _, cases = swing_cases.load(CASES["teg"])
    same = [candidate for candidate, _ in cases.values() if (candidate.device, candidate.length_um,
                                                             candidate.finger_width_um) == ("sky130_fd_pr__nfet_03v3_nvt", 0.6, 40.0)]
    first, second = same[0], same[-1]
    names = ["ss_high"]
    alone = [sizing.screen_swing(chip, one, folder, names)["ss_high"] for one in (first, second)]
    for pair, expected in (((first, second), alone), ((second, first), alone[::-1])):
        together = sizing.screen_swings(chip, list(pair), folder, names)
        assert [entry["ss_high"]["swing_mv"] for entry in together] == pytest.approx(
            [entry["swing_mv"] for entry in expected], rel=1e-6)


def test_worst_swing_picks_the_least_in_both_orders():
    for order in (("tt", "ss_high"), ("ss_high", "tt")):
        swings = {name: (swing.SETTLED, {"tt": 190.0, "ss_high": 171.0}[name]) for name in order}
        assert sizing.worst_swing(swings) == ("ss_high", 171.0)
    assert sizing.worst_swing({"tt": (swing.SETTLED, 190.0), "ss": (swing.UNSETTLED, None)}) == ("ss", None)
    with pytest.raises(sizing.SizingError):
        sizing.worst_swing({})


def test_record_holds_the_swing_at_nine_corners(sizing):
    """The chip's record gives the balance's swing, frequency and Idd at each corner, or the state without them."""
    for name in (corner.name for corner in corners.SEARCH):
        entry = sizing["search"]["corners"][name]["swing"]
        if entry["state"] == swing.SETTLED:
            assert entry["swing_mv"] > 0 and entry["frequency_mhz"] > 0 and entry["idd_ua"] > 0
        else:
            assert set(entry) == {"state"}


def test_dead_corner_record_holds_no_swing(chip_data, sizing):
    """The chosen thermoelectric core is predicted dead at ff_hot_high, and the record holds no swing there."""
    chip, folder = chip_data["teg"]
    found = sizing_record_swing(chip, chosen_candidate(sizing), folder)
    assert found["ff_hot_high"] == {"state": swing.DEAD}


def sizing_record_swing(chip, candidate, folder):
    return sizing.record_swing(chip, candidate, folder, ["ff_hot_high"])


# THE FRONTIER

def entry(voltage_mv, swings, fingers=16):
    candidate = sizing.Candidate("sky130_fd_pr__nfet_03v3_nvt", 0.6, 40.0, fingers, 0, spiral.Geometry(600.0, 4, 28.0, 2.0),
                                 spiral.Geometry(400.0, 8, 12.0, 2.0))
    return (voltage_mv * 1e-3, candidate, "ss", 0.05, (), swings)


def test_frontier_keeps_only_improving_points():
    passed = [entry(50, {"ss": (swing.SETTLED, 140.0)}), entry(55, {"ss": (swing.SETTLED, 130.0)}),
              entry(60, {"ss": (swing.SETTLED, 160.0)}), entry(58, {"ss": (swing.UNSETTLED, None)})]
    found = frontier.points(passed)
    front = frontier.frontier(found)
    assert [(point[0], point[1]) for point in front] == [(pytest.approx(50.0), 140.0), (pytest.approx(60.0), 160.0)]
    # The same points in the other order give the same frontier
    assert [point[3] for point in frontier.frontier(frontier.points(passed[::-1]))] == [4, 2]


def test_frontier_names_the_most_swing_at_ss_high(tmp_path):
    passed = [entry(50, {"ss_high": (swing.SETTLED, 140.0)}, 16), entry(60, {"ss_high": (swing.SETTLED, 160.0)}, 24)]
    chip = {"chip": "teg"}
    summary = frontier.write(chip, passed, tmp_path)
    assert summary["most_at_ss_high"]["swing_mv"] == 160.0
    assert summary["most_at_ss_high"]["rank"] == 2
    assert (tmp_path / frontier.PLOT).stat().st_size > 1000
    assert "Most swing at ss_high: 160.0 mV, rank 2" in (tmp_path / frontier.TABLE).read_text()


def test_empty_screen_has_no_frontier():
    with pytest.raises(frontier.FrontierError):
        frontier.points([])


# THE SCREEN'S LEAD TABLE AND CROWDING

@pytest.mark.parametrize("placed", [[(0, 2), (0, 5), (1, 3)], [(1, 3), (0, 5), (0, 2)]])
def test_nearest_placed_pair_in_both_orders(placed):
    assert sizing.nearest_placed(0, 3, placed) == (0, 2)
    assert sizing.nearest_placed(0, 4, placed) == (0, 5)
    assert sizing.nearest_placed(0, 2, placed) == (0, 2)
    assert sizing.nearest_placed(2, 3, placed) is None


def test_nearest_placed_takes_the_lower_at_a_tie():
    assert sizing.nearest_placed(0, 3, [(0, 4), (0, 2)]) == (0, 2)


@pytest.mark.parametrize("name", ["ss_high", "ff_low"])
def test_crowded_resistance_equals_the_spiral_model(name):
    """The swing stage's series R at a candidate's frequency, from the parts it keeps, against snevo.spiral's model."""
    corner = corners.BY_NAME[name]
    geometry = spiral.Geometry(550.0, 10, 20.0, 2.0)
    at_target = sizing.spiral_at(geometry, corner, 300e6)
    for frequency in (250e6, 420e6):
        found = sizing.crowded(at_target, sizing.crowding_parts(geometry, corner), frequency)
        assert found.resistance_ohm == pytest.approx(sizing.spiral_at(geometry, corner, frequency).resistance_ohm, rel=1e-12)
        assert found.resistance_ohm != pytest.approx(at_target.resistance_ohm, rel=1e-3)
