import json
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import need
from snevo import growth, vmin

RESOLUTION_MV = (vmin.HIGH_MV - vmin.LOW_MV) / 2 ** vmin.STEPS


class StandIn:
    """A session whose growth rate is a known line against VDD, zero at threshold_mv."""

    threshold_mv = 52.3

    def __init__(self, deck_text=None, folder=None):
        self.count, self.asked = 0, []

    def step(self, vdd_mv):
        self.count += 1
        self.asked.append(vdd_mv)
        sigma = 4e6 * (vdd_mv - self.threshold_mv)
        return growth.Growth("grows" if sigma > 0 else "decays", sigma=sigma, peaks=10)

    def close(self):
        pass


@pytest.fixture
def record(tmp_path):
    """The record of tests/cases with a (C7) prediction at tt only."""
    values = json.loads((Path(__file__).parent / "cases/sizing_teg.json").read_text())
    values |= {"target": {"temperature_c": 27}, "corners": {"tt": {"vdd_min_c7_mv": 50.0}}}
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(values))
    return path


# BISECTION ON A STAND-IN

@pytest.mark.parametrize("threshold", [10.5, 52.3, 199.5])
def test_bisection_converges_within_the_step_resolution(threshold):
    found, (low, high) = vmin.bisect(lambda vdd: vdd > threshold)
    assert low <= threshold <= high
    assert high - low == pytest.approx(RESOLUTION_MV)
    assert abs(found - threshold) <= RESOLUTION_MV / 2


def test_bisection_checks_both_ends_first_and_takes_a_fixed_count():
    session = StandIn()
    vmin.measure(session, report=lambda line: None)
    assert session.asked[:2] == [vmin.HIGH_MV, vmin.LOW_MV]
    assert session.count == 2 + vmin.STEPS


@pytest.mark.parametrize("oscillates, says", [(lambda vdd: False, "200 mV does not oscillate"),
                                              (lambda vdd: True, "10 mV oscillates")])
def test_bracket_that_does_not_hold_fails(oscillates, says):
    with pytest.raises(vmin.VminError, match=says):
        vmin.bisect(oscillates)


# THE COMMAND

def test_command_prints_vmin_prediction_and_error(built, record, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(vmin, "Session", StandIn)
    assert vmin.main([str(built / "bench/vmin.sp"), str(record), "--corner", "tt", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.split("\n") if " = " in line}
    assert abs(found["vmin_mv"] - StandIn.threshold_mv) <= RESOLUTION_MV / 2
    assert found["predicted_mv"] == 50.0
    # 100 (predicted - vmin) / vmin: a prediction under the bisection is a negative error
    assert found["error_pct"] == pytest.approx(100 * (50.0 - found["vmin_mv"]) / found["vmin_mv"], abs=1e-3)
    assert found["error_pct"] < 0


@pytest.mark.parametrize("threshold", [250.0, 5.0])
def test_command_exits_nonzero_when_the_bracket_fails(built, record, tmp_path, monkeypatch, threshold):
    monkeypatch.setattr(vmin, "Session", type("Shifted", (StandIn,), {"threshold_mv": threshold}))
    assert vmin.main([str(built / "bench/vmin.sp"), str(record), "--corner", "tt", "--folder", str(tmp_path)]) == 1


def test_command_outside_the_signoff_needs_a_corner(built, record, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert vmin.main([str(built / "bench/vmin.sp"), str(record)]) == 1


def test_unfitted_step_fails_the_command(built, record, tmp_path, monkeypatch):
    class Unfitted(StandIn):
        def step(self, vdd_mv):
            raise vmin.VminError(f"step at {vdd_mv} mV: the envelope is not monotonic")

    monkeypatch.setattr(vmin, "Session", Unfitted)
    assert vmin.main([str(built / "bench/vmin.sp"), str(record), "--corner", "tt", "--folder", str(tmp_path)]) == 1


# INPUTS

def test_prediction_of_a_corner(record):
    assert vmin.prediction(record, "tt", "tt", "27") == 50.0


def test_prediction_of_a_searched_corner(record, tmp_path):
    # A corner of the search reads its own entry, at its own temperature
    found = json.loads(record.read_text())
    found["search"] = {"corners": {"ss_cold_high": {"vdd_min_c7_mv": 61.5}}}
    path = tmp_path / "searched.json"
    path.write_text(json.dumps(found))
    assert vmin.prediction(path, "ss_cold_high", "ss", -40) == 61.5
    with pytest.raises(vmin.VminError, match="not at 27 C"):
        vmin.prediction(path, "ss_cold_high", "ss", 27)


@pytest.mark.parametrize("process, temp, says", [("ss", 27, "no \\(C7\\) prediction"), ("tt", 85, "not at 85 C")])
def test_prediction_missing_or_at_another_temperature_fails(record, process, temp, says):
    with pytest.raises(vmin.VminError, match=says):
        vmin.prediction(record, process, process, temp)


def test_prediction_from_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(vmin.VminError, match="no sizing record"):
        vmin.prediction(tmp_path / "sizing.json", "tt", "tt", 27)
    (tmp_path / "sizing.json").write_text("{")
    with pytest.raises(vmin.VminError):
        vmin.prediction(tmp_path / "sizing.json", "tt", "tt", 27)


def test_windows_line_is_read_in_seconds(built, sizing):
    found = vmin.windows((built / "bench/vmin.sp").read_text())
    assert found["kick_end_ns"] == pytest.approx(2.2e-9)
    # Steps of 100 target periods, the late window the last 20 and the settle tolerance scaled to it
    period = 1e-6 / sizing["target"]["frequency_mhz"]
    assert found["late_from_us"] == pytest.approx(80 * period, rel=1e-3)
    assert found["prior_from_us"] == pytest.approx(60 * period, rel=1e-3)
    assert found["settle"] == pytest.approx(0.05 * 20 * period / 0.24e-6, rel=1e-3)


def test_step_runs_100_target_periods(built, sizing):
    text = (built / "bench/vmin.sp").read_text()
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)u", text)[1])
    assert stop == pytest.approx(100 / sizing["target"]["frequency_mhz"], rel=1e-3)


@pytest.mark.parametrize("garbled", [" settle=x", " settle=nan", " settle=-"])
def test_garbled_windows_line_fails(built, garbled):
    text = (built / "bench/vmin.sp").read_text().replace(" settle=", garbled)
    with pytest.raises(vmin.VminError, match="cannot be read"):
        vmin.windows(text)


def test_deck_without_its_windows_line_fails(built):
    text = (built / "bench/vmin.sp").read_text().replace("* windows:", "* window:")
    with pytest.raises(vmin.VminError, match="windows line"):
        vmin.windows(text)


def test_session_on_a_deck_that_ngspice_refuses_fails(built, tmp_path):
    need("ngspice")
    text = "* broken\n" + (built / "bench/vmin.sp").read_text().split("\n", 1)[1].replace("esilro_core", "nocell")
    with pytest.raises(vmin.VminError):
        session = vmin.Session(text, tmp_path)
        try:
            session.step(100)
        finally:
            session.close()


# THE REAL CORE, SCHEMATIC

@pytest.fixture(scope="module")
def session_tt(built, tmp_path_factory):
    need("ngspice")
    from snevo import models
    session = vmin.Session(vmin.session_deck(built / "bench/vmin.sp", models.header("tt", 0.2)),
                           tmp_path_factory.mktemp("vmin_tt"))
    yield session
    session.close()


def test_bisection_against_the_growth_rate_interpolated_to_zero(session_tt):
    """The second method: sigma at three supplies about Vdd(min), a line through them, and its zero."""
    found, _ = vmin.measure(session_tt, report=lambda line: None)
    supplies = [found - 1.5, found, found + 1.5]
    rates = [session_tt.step(vdd).sigma for vdd in supplies]
    assert None not in rates
    slope, offset = np.polyfit(supplies, rates, 1)
    assert slope > 0
    assert abs(-offset / slope - found) <= RESOLUTION_MV


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_10_mv_bracket_end_decays_without_error(built, tmp_path, corner):
    need("ngspice")
    from snevo import models
    session = vmin.Session(vmin.session_deck(built / "bench/vmin.sp", models.header(corner, 0.01)), tmp_path)
    try:
        found = session.step(vmin.LOW_MV)
    finally:
        session.close()
    assert found.verdict == "decays" and found.sigma < 0
    assert found.window[1] < 100e-9
