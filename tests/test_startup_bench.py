import math

import pytest

from conftest import need
from snevo import bench, growth, models, netlist, startup_post

FREQUENCY_HZ = 250e6
TARGET_MHZ = 300
NOISE_UV = 50.0
SETTINGS = {"stop": 1.2, "late_from": 0.96, "prior_from": 0.72, "floor_mv": 50, "settle": 0.05, "periods": 10,
            "step": "0.1", "first_to": "5", "noise_uv": NOISE_UV, "kick_end_ns": 2.2, "kick_from_ns": 2, "kick_to_ns": 12}
SHORT = netlist.staged_windows(TARGET_MHZ, netlist.SHORT_PERIODS, netlist.SHORT_WINDOW_PERIODS)
SHORT_SETTINGS = {"short_periods": netlist.SHORT_PERIODS, "short_stop": SHORT["stop"], "short_late_from": SHORT["late_from"],
                  "short_prior_from": SHORT["prior_from"], "short_settle": SHORT["settle"]}
SHORT_LATE_US, SHORT_PRIOR_US = float(SHORT["late_from"]), float(SHORT["prior_from"])
SHORT_WINDOW_US, SHORT_TOLERANCE = SHORT_LATE_US - SHORT_PRIOR_US, float(SHORT["settle"])


def synthetic(folder, first, second=None, staged=True):
    """The startup measures on B-source gates: G1 = vdd + first(t) sin, G2 = vdd - second(t) sin, 1 mA supply."""
    need("ngspice")
    second = second or first
    phase = f"sin(2*pi*{FREQUENCY_HZ:g}*time)"
    settings = SETTINGS | SHORT_SETTINGS if staged else SETTINGS
    body = "\n".join([
        ".param vdd=0.1", "Vdd vdd 0 {vdd}", "Rdd vdd 0 100",
        f"Bg1 g1 0 V = 0.1 + ({first}) * {phase}", f"Bg2 g2 0 V = 0.1 - ({second}) * {phase}",
        ".tran 0.1n 1.2u 0 0.1n", netlist.render("startup_measure.j2", **settings)])
    text = models.run_deck(body, folder, "synthetic")
    found = bench.values(text)
    found.update(startup_post.figures(startup_post.read(text, staged), folder / startup_post.RAW))
    return found, text


def run_end_us(folder):
    """The last time point of the run's vdiff.raw, in us."""
    return growth.read_raw(folder / startup_post.RAW)[0][-1] * 1e6


# SYNTHETIC WAVEFORMS

def test_saturated_oscillation_starts(tmp_path):
    found, _ = synthetic(tmp_path, "min(1e-3 * exp(time / 30n), 0.2)")
    assert found["osc"] == 1
    assert found["swing_mv"] == pytest.approx(200, rel=0.01)
    assert found["freq_mhz"] == pytest.approx(250, rel=0.005)
    assert found["idd_ua"] == pytest.approx(1000, rel=0.001)
    # From thermal noise to 90% of the differential amplitude 2 x 0.2 V at a 30 ns growth constant
    assert found["growth_ns"] == pytest.approx(30, rel=0.1)
    assert found["t90_us"] == pytest.approx(30e-3 * math.log(0.9 * 0.4 / (NOISE_UV * 1e-6)), rel=0.1)


def test_decaying_oscillation_is_dead(tmp_path):
    found, _ = synthetic(tmp_path, "0.05 * exp(-time / 100n)")
    assert found["osc"] == 0
    assert "t90_us" not in found and "freq_mhz" not in found


def test_still_growing_oscillation_is_not_settled(tmp_path):
    found, _ = synthetic(tmp_path, "min(1e-3 * exp(time / 200n), 0.5)")
    assert found["swing_mv"] > SETTINGS["floor_mv"]
    assert found["osc"] == 0
    assert "t90_us" not in found


def test_never_starting_core_is_dead(tmp_path):
    found, text = synthetic(tmp_path, "0")
    assert found["osc"] == 0
    assert "t90_us" not in found
    assert "cross_first" not in startup_post.read(text)


def test_swing_takes_the_smaller_gate_in_either_order(tmp_path):
    small_first, _ = synthetic(tmp_path / "a", "min(1e-3 * exp(time / 30n), 0.15)", "min(1e-3 * exp(time / 30n), 0.2)")
    small_second, _ = synthetic(tmp_path / "b", "min(1e-3 * exp(time / 30n), 0.2)", "min(1e-3 * exp(time / 30n), 0.15)")
    assert small_first["swing_mv"] == pytest.approx(150, rel=0.01)
    assert small_second["swing_mv"] == pytest.approx(150, rel=0.01)


def test_swing_just_under_the_floor_is_dead(tmp_path):
    found, _ = synthetic(tmp_path, "min(1e-3 * exp(time / 30n), 0.049)")
    assert found["osc"] == 0


# THE REAL DECK

def test_deck_at_10_mv_prints_osc_0_without_error(built, tmp_path):
    need("ngspice")
    found = bench.startup(built / "bench/startup.sp", "tt", 0.01, tmp_path)
    assert found["osc"] == 0
    assert "t90_us" not in found and "freq_mhz" not in found
    text = (tmp_path / "run.log").read_text()
    errors = [line for line in text.split("\n") if line.strip().lower().startswith("error") and "measure" not in line]
    assert not errors


def test_kick_first_cycle_swing_of_dead_core_below_10_mv(built, tmp_path):
    need("ngspice")
    found = bench.startup(built / "bench/startup.sp", "ff", 0.01, tmp_path)
    assert found["osc"] == 0
    assert 0 < found["first_swing_mv"] < 10


@pytest.mark.parametrize("rise, starts", [(0.045, 1), (0.06, 0)])
def test_settling_just_inside_and_just_past_the_limit(tmp_path, rise, starts):
    """The envelope still rises linearly through both late windows; 5% between them is the limit."""
    ramp = f"0.2 * (1 + {rise} * (time - 0.96u) / 0.24u)"
    found, _ = synthetic(tmp_path, f"min(1e-3 * exp(time / 30n), {ramp})")
    assert found["osc"] == starts
    # The same line rises faster against its level in the short stage's windows, so the run goes on.
    assert found["stage"] == 2


# TWO STAGES

def test_run_settled_in_the_short_stage_ends_there_with_the_full_runs_figures(tmp_path):
    wave = "min(1e-3 * exp(time / 30n), 0.2)"
    short, _ = synthetic(tmp_path / "short", wave)
    full, _ = synthetic(tmp_path / "full", wave, staged=False)
    assert short["stage"] == 1 and short["short_osc"] == 1
    assert run_end_us(tmp_path / "short") == pytest.approx(float(SHORT["stop"]), rel=0.01)
    assert run_end_us(tmp_path / "full") == pytest.approx(1.2, rel=0.001)
    assert short["osc"] == full["osc"] == 1
    assert short["swing_mv"] == pytest.approx(full["swing_mv"], abs=0.5)
    assert short["freq_mhz"] == pytest.approx(full["freq_mhz"], abs=0.5)
    assert short["t90_us"] == pytest.approx(full["t90_us"], rel=0.02)
    assert short["idd_ua"] == pytest.approx(full["idd_ua"], rel=0.001)


def rising(change):
    """An envelope whose late window's peak-to-peak is (1 + change) times the prior one's in the short stage.

    It grows fast enough to meet the line before the short stage's prior window opens."""
    return f"min(1e-3 * exp(time / 10n), 0.2 * (1 + {change} * (time - {SHORT_LATE_US}u) / {SHORT_WINDOW_US}u))"


def falling(change):
    """An envelope whose late window's peak-to-peak is (1 - change) times the prior one's in the short stage, and
    that keeps falling to a floor of 0.12 V."""
    line = f"0.2 * (1 - {change} * (time - {SHORT_PRIOR_US}u) / {SHORT_WINDOW_US}u)"
    return f"min(1e-3 * exp(time / 10n), max({line}, 0.12))"


# The change against the late window's peak-to-peak is c / (1 + c) rising and c / (1 - c) falling.
@pytest.mark.parametrize("shape, change, stage", [
    (rising, 1.1 * SHORT_TOLERANCE / (1 - 1.1 * SHORT_TOLERANCE), 2),
    (rising, 0.9 * SHORT_TOLERANCE / (1 - 0.9 * SHORT_TOLERANCE), 1),
    (falling, 1.1 * SHORT_TOLERANCE / (1 + 1.1 * SHORT_TOLERANCE), 2),
    (falling, 0.9 * SHORT_TOLERANCE / (1 + 0.9 * SHORT_TOLERANCE), 1)])
def test_short_stage_settle_tolerance_just_past_and_just_inside(tmp_path, shape, change, stage):
    found, _ = synthetic(tmp_path, shape(change))
    assert found["stage"] == stage
    assert run_end_us(tmp_path) == pytest.approx(1.2 if stage == 2 else float(SHORT["stop"]), rel=0.01)
    if stage == 2:
        # On to the long stage's windows, where the line has moved on
        assert found["short_osc"] == 0
        assert startup_post.read((tmp_path / "synthetic.log").read_text())["late_from_us"] == SETTINGS["late_from"]
    else:
        assert found["osc"] == 1


def test_short_stage_tolerance_is_the_long_ones_per_period():
    assert SHORT_TOLERANCE / SHORT_WINDOW_US == pytest.approx(SETTINGS["settle"] / 0.24, rel=0.01)


def test_run_below_the_floor_in_the_short_stage_that_starts_later_goes_on(tmp_path):
    found, _ = synthetic(tmp_path, "min(1e-6 * exp(time / 40n), 0.2)")
    assert found["short_osc"] == 0 and found["short_swing_mv"] < SETTINGS["floor_mv"]
    assert found["stage"] == 2
    assert run_end_us(tmp_path) == pytest.approx(1.2, rel=0.001)
    assert found["osc"] == 1
    assert found["swing_mv"] == pytest.approx(200, rel=0.01)


def test_dead_run_goes_the_full_length_and_prints_osc_0(tmp_path):
    found, text = synthetic(tmp_path, "0")
    assert found["stage"] == 2 and found["osc"] == 0
    assert run_end_us(tmp_path) == pytest.approx(1.2, rel=0.001)
    errors = [line for line in text.split("\n") if line.strip().lower().startswith("error") and "measure" not in line]
    assert not errors


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_t90_does_not_move_with_the_kick(built, tmp_path, corner):
    """Kicks of 0.2, 2 and 20 uA, two decades; the growth from thermal noise is fitted, so t90 must stay within 5%."""
    need("ngspice")
    found = {kick: bench.startup(built / "bench/startup.sp", corner, 0.1, tmp_path / str(kick), kick_ua=kick)
             for kick in (0.2, 2, 20)}
    t90 = [entry["t90_us"] for entry in found.values()]
    assert max(t90) < 1.05 * min(t90)
    assert found[0.2]["kick_mv"] < 0.02 * found[20]["kick_mv"]
