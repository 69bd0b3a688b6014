import math

import pytest

from snevo import startup_post

LOG = """osc = 1.000000000e+00
swing_mv = 1.950000000e+02
kick_mv = 1.000000000e+01
noise_uv = 5.000000000e+01
cross_first         =  9.600000e-07
cross_last          =  1.000000e-06
grow_first          =  1.000000e-08
grow_second         =  1.700000e-08
reach_t90           =  4.000000e-08
periods = 10
"""


def test_figures_against_hand_values():
    found = startup_post.figures(startup_post.read(LOG))
    # Ten periods in 40 ns is 250 MHz
    assert found["freq_mhz"] == pytest.approx(250.0)
    # Growth constant 7 ns / ln 2; from 50 uV to the first level of 2 x 10 mV, then 30 ns more
    tau = 7e-9 / math.log(2)
    assert found["t90_us"] == pytest.approx((tau * math.log(20e-3 / 50e-6) + 30e-9) * 1e6)


def test_failed_measures_leave_their_figures_out():
    text = LOG.replace("reach_t90           =  4.000000e-08", "Error: measure  reach_t90  when(WHEN) : out of interval")
    found = startup_post.figures(startup_post.read(text))
    assert "t90_us" not in found and "freq_mhz" in found


def test_dead_core_prints_neither_figure():
    found = startup_post.figures(startup_post.read(LOG.replace("osc = 1.0", "osc = 0.0")))
    assert found == {}


def test_crossings_out_of_order_fail():
    text = LOG.replace("cross_last          =  1.000000e-06", "cross_last          =  9.000000e-07")
    with pytest.raises(startup_post.PostError):
        startup_post.figures(startup_post.read(text))


@pytest.mark.parametrize("text", ["", "osc = 1\n", LOG.replace("osc = 1.000000000e+00", "osc = one"), "garbage\n"])
def test_empty_or_garbled_log_fails(text):
    with pytest.raises(startup_post.PostError):
        startup_post.figures(startup_post.read(text))


def test_missing_log_exits_nonzero(tmp_path):
    assert startup_post.main([str(tmp_path)]) == 1


def test_log_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert startup_post.main([str(tmp_path)]) == 0
    assert "freq_mhz = 250" in capsys.readouterr().out
