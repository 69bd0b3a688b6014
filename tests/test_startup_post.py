import math

import numpy as np
import pytest

from conftest import write_raw
from snevo import startup_post

LOG = """short_osc = 1.0000000000e+00
short_swing_mv = 1.9500000000e+02
short_change_mv = 1.0000000000e-02
stage = 1
osc = 1.000000000e+00
swing_mv = 1.950000000e+02
kick_mv = 1.000000000e+01
noise_uv = 5.000000000e+01
cross_first         =  9.600000e-07
cross_last          =  1.000000e-06
periods = 10
kick_end_ns = 2.2
prior_from_us = 0.72
late_from_us = 0.96
"""
FREQUENCY_HZ, PLATEAU, START = 225e6, 0.39, 1e-3
SIGMA = FREQUENCY_HZ * math.log(2.75)


@pytest.fixture
def raw(tmp_path):
    """vdiff.raw of a ring that grows 2.75 times a period from 1 mV at t = 0 to a 0.39 V plateau (van der Pol)."""
    time = np.arange(0, 1.2e-6, 0.1e-9)
    envelope = PLATEAU / np.sqrt(1 + ((PLATEAU / START) ** 2 - 1) * np.exp(-2 * SIGMA * time))
    return write_raw(tmp_path / "vdiff.raw", time, envelope * np.sin(2 * math.pi * FREQUENCY_HZ * time))


def test_figures_against_hand_values(raw):
    found = startup_post.figures(startup_post.read(LOG), raw)
    # Ten periods in 40 ns is 250 MHz
    assert found["freq_mhz"] == pytest.approx(250.0)
    assert found["growth_ns"] == pytest.approx(1e9 / SIGMA, rel=0.02)
    # The envelope reaches 90% where exp(-2 sigma t) = (1 / 0.81 - 1) / ((plateau / start)^2 - 1), and the
    # small-signal line from 1 mV passes the 50 uV noise amplitude at ln(50 uV / 1 mV) / sigma.
    reach = math.log(((PLATEAU / START) ** 2 - 1) * 0.81 / 0.19) / (2 * SIGMA)
    assert found["t90_kick_us"] == pytest.approx(reach * 1e6, rel=0.02)
    assert found["t90_us"] == pytest.approx((reach - math.log(50e-6 / START) / SIGMA) * 1e6, rel=0.02)


def test_noise_amplitude_moves_t90_by_its_logarithm(raw):
    low = startup_post.figures(startup_post.read(LOG), raw)
    high = startup_post.figures(startup_post.read(LOG.replace("noise_uv = 5.0", "noise_uv = 10.0")), raw)
    assert low["t90_us"] - high["t90_us"] == pytest.approx(math.log(2) / SIGMA * 1e6, rel=0.02)


def test_failed_measures_leave_their_figures_out(raw):
    text = LOG.replace("cross_last          =  1.000000e-06", "Error: measure  cross_last  when(WHEN) : out of interval")
    found = startup_post.figures(startup_post.read(text), raw)
    assert "freq_mhz" not in found and "t90_us" in found


def test_oscillating_run_without_its_raw_file_fails(tmp_path):
    with pytest.raises(startup_post.PostError, match="no raw file"):
        startup_post.figures(startup_post.read(LOG), tmp_path / "vdiff.raw")
    with pytest.raises(startup_post.PostError):
        startup_post.figures(startup_post.read(LOG))


def test_oscillating_run_whose_envelope_decays_fails(tmp_path):
    time = np.arange(0, 1.2e-6, 0.1e-9)
    values = 2e-3 * np.exp(-20e6 * time) * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    with pytest.raises(startup_post.PostError, match="decays"):
        startup_post.figures(startup_post.read(LOG), write_raw(tmp_path / "vdiff.raw", time, values))


def test_dead_core_prints_neither_figure(tmp_path):
    dead = LOG.replace("osc = 1.0", "osc = 0.0").replace("stage = 1", "stage = 2")
    found = startup_post.figures(startup_post.read(dead), tmp_path / "vdiff.raw")
    assert found == {}


def test_crossings_out_of_order_fail(raw):
    text = LOG.replace("cross_last          =  1.000000e-06", "cross_last          =  9.000000e-07")
    with pytest.raises(startup_post.PostError):
        startup_post.figures(startup_post.read(text), raw)


@pytest.mark.parametrize("text", ["", "osc = 1\n", LOG.replace("osc = 1.000000000e+00", "osc = one"), "garbage\n",
                                  LOG.replace("kick_end_ns = 2.2\n", "")])
def test_empty_or_garbled_log_fails(text, raw):
    with pytest.raises(startup_post.PostError):
        startup_post.figures(startup_post.read(text), raw)


# THE SHORT STAGE

@pytest.mark.parametrize("name", ["short_osc", "short_swing_mv", "short_change_mv", "stage"])
def test_log_without_a_short_stage_figure_fails(name):
    text = "\n".join(line for line in LOG.split("\n") if not line.startswith(f"{name} "))
    with pytest.raises(startup_post.PostError, match=name):
        startup_post.read(text)


@pytest.mark.parametrize("old, new", [("short_osc = 1.0000000000e+00", "short_osc = 1.0000000000e+0x"),
                                      ("short_swing_mv = 1.95", "short_swing_mv = nan1.95"),
                                      ("stage = 1", "stage = first")])
def test_log_with_a_garbled_short_stage_figure_fails(old, new):
    with pytest.raises(startup_post.PostError):
        startup_post.read(LOG.replace(old, new))


@pytest.mark.parametrize("short_osc, stage, osc", [(1, 2, 1), (0, 1, 1), (1, 1, 0), (0.5, 2, 0), (0, 3, 0)])
def test_stage_that_does_not_follow_the_short_verdict_fails(short_osc, stage, osc):
    text = (LOG.replace("short_osc = 1.0000000000e+00", f"short_osc = {short_osc}")
            .replace("stage = 1", f"stage = {stage}").replace("\nosc = 1.000000000e+00", f"\nosc = {osc}"))
    with pytest.raises(startup_post.PostError):
        startup_post.read(text)


def test_run_that_went_on_reads_its_own_verdict():
    for osc in (0, 1):
        text = (LOG.replace("short_osc = 1.0000000000e+00", "short_osc = 0").replace("stage = 1", "stage = 2")
                .replace("\nosc = 1.000000000e+00", f"\nosc = {osc}"))
        assert startup_post.read(text)["osc"] == osc


def test_one_stage_log_is_read_only_when_asked_for():
    text = "\n".join(line for line in LOG.split("\n") if not line.startswith(("short_", "stage ")))
    assert startup_post.read(text, staged=False)["osc"] == 1
    with pytest.raises(startup_post.PostError):
        startup_post.read(text)


def test_missing_log_exits_nonzero(tmp_path):
    assert startup_post.main([str(tmp_path)]) == 1


def test_log_prints_figures(raw, capsys):
    (raw.parent / "run.log").write_text(LOG)
    assert startup_post.main([str(raw.parent)]) == 0
    assert "freq_mhz = 250" in capsys.readouterr().out


def test_log_without_its_raw_file_exits_nonzero(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert startup_post.main([str(tmp_path)]) == 1
