import math

import numpy as np
import pytest

from conftest import write_raw
from snevo import growth

KICK_END = 2.2e-9
LATE_FROM, PRIOR_FROM = 0.96e-6, 0.72e-6

# The synthetic cases were drawn at 225 MHz, near the thermoelectric core's slowest ring. Each runs at the
# photovoltaic chip's 500 MHz target as well, with its shape in periods kept and the bench's windows in time.
DRAWN_HZ = 225e6
FREQUENCY_HZ = DRAWN_HZ


@pytest.fixture(params=(DRAWN_HZ, 500e6), ids=("225MHz", "500MHz"))
def frequency(request):
    return request.param


def scaled(seconds, frequency):
    """A time of the drawing at 225 MHz, as the same number of periods at frequency."""
    return seconds * DRAWN_HZ / frequency


def kick_window(frequency, to=12e-9):
    return (2e-9, 2e-9 + scaled(to - 2e-9, frequency))


def ring(per_period, plateau, first, stop=1.2e-6, step=0.1e-9, phase=0.0, frequency=DRAWN_HZ):
    """A differential gate voltage that grows by per_period each period and saturates at plateau (van der Pol)."""
    time = np.arange(0, stop + step / 2, step)
    sigma = frequency * math.log(per_period)
    start = first * math.exp(-sigma * scaled(4.4e-9, frequency))
    if sigma > 0:
        envelope = plateau / np.sqrt(1 + ((plateau / start) ** 2 - 1) * np.exp(-2 * sigma * time))
    else:
        envelope = start * np.exp(sigma * time)
    return time, envelope * np.sin(2 * math.pi * frequency * time + phase), sigma


def analyse(time, values, kick=True, frequency=DRAWN_HZ):
    return growth.analyse(time, values, KICK_END, LATE_FROM, PRIOR_FROM, kick_window(frequency) if kick else None)


# SYNTHETIC WAVEFORMS

@pytest.mark.parametrize("per_period", [2.75, 1.1])
def test_growth_rate_of_fast_and_slow_rings(per_period, frequency):
    time, values, sigma = ring(per_period, 0.39, 5e-3, frequency=frequency)
    found = analyse(time, values, frequency=frequency)
    assert found.verdict == "grows" and found.oscillates
    assert found.peaks >= growth.LEAST_PEAKS
    assert found.sigma == pytest.approx(sigma, rel=0.03)


def test_decaying_ring(frequency):
    time, values, sigma = ring(0.655 ** 2, 1.0, 1.8e-3, frequency=frequency)
    found = analyse(time, values, frequency=frequency)
    assert found.verdict == "decays" and not found.oscillates
    assert found.sigma == pytest.approx(sigma, rel=0.02)


def test_decay_into_the_numerical_floor_is_fitted_above_it(frequency):
    time, values, sigma = ring(0.655 ** 2, 1.0, 1.8e-3, frequency=frequency)
    values = values + 1e-10 * np.random.default_rng(7).standard_normal(len(values))
    found = analyse(time, values, frequency=frequency)
    assert found.verdict == "decays"
    assert found.sigma == pytest.approx(sigma, rel=0.02)
    assert found.window[1] < scaled(30e-9, frequency)


def test_small_saturated_oscillation_oscillates(frequency):
    time, values, _ = ring(1.02, 31e-3, 2.5e-3, frequency=frequency)
    found = analyse(time, values, frequency=frequency)
    assert found.oscillates
    assert found.late_peak == pytest.approx(31e-3, rel=0.01)


def test_plateau_under_four_first_peaks_oscillates(frequency):
    """At 57.5 mV on the ss schematic the ring grew from 2.8 mV to a 7.6 mV plateau, and 10% of it lies under the first peak."""
    time, values, sigma = ring(1.01, 7.6e-3, 2.8e-3, frequency=frequency)
    found = analyse(time, values, frequency=frequency)
    assert found.verdict == "grows"
    assert 0.5 * sigma < found.sigma < sigma


def test_ring_that_saturates_within_six_peaks_is_fitted_to_half_its_plateau(frequency):
    """The ff schematic at -40 C grew about 2.3 times a half period from 8.7 mV to a 0.41 V plateau."""
    time, values, sigma = ring(5.3, 0.41, 12e-3, frequency=frequency)
    # Keep the kick's end in periods, since at 2.2 ns a 500 MHz ring has grown past the drawn case's first peak
    kick_end = scaled(KICK_END, frequency)
    times, peaks = growth.half_period_peaks(time, values, kick_end)
    assert len(growth._span(peaks, peaks[0], 0.2 * growth.window_amplitude(time, values, LATE_FROM))) == 3
    found = growth.analyse(time, values, kick_end, LATE_FROM, PRIOR_FROM, kick_window(frequency))
    assert found.verdict == "grows"
    assert found.peaks >= growth.LEAST_PEAKS
    assert 0.75 * sigma < found.sigma < sigma


def test_large_saturated_oscillation_grows_at_its_small_signal_rate(frequency):
    time, values, sigma = ring(2.2, 0.312, 2.5e-3, frequency=frequency)
    found = analyse(time, values, frequency=frequency)
    assert found.verdict == "grows"
    assert found.sigma == pytest.approx(sigma, rel=0.03)
    assert found.late_peak == pytest.approx(0.312, rel=0.01)


def test_core_that_never_starts():
    time = np.arange(0, 1.2e-6, 0.1e-9)
    found = analyse(time, np.zeros(len(time)))
    assert found.verdict == "decays" and found.sigma is None and found.peaks == 0


# A ring that reaches its plateau in three half periods, with the kick window closed before it grows
def short_kick(frequency):
    return kick_window(frequency, to=3e-9)


def test_saturated_before_four_peaks_fit(frequency):
    time, values, _ = ring(20.0, 0.4, 20e-3, frequency=frequency)
    assert growth.analyse(time, values, KICK_END, LATE_FROM, PRIOR_FROM, short_kick(frequency)).verdict == "saturated"
    with pytest.raises(growth.GrowthError, match="growth window"):
        analyse(time, values, kick=False, frequency=frequency)


# LIMITS

@pytest.mark.parametrize("kicks, rise, saturated", [(3.03, 1.0, True), (2.97, 1.0, False),
                                                    (None, 1.052, True), (None, 1.053, False)])
def test_saturation_just_inside_and_just_past_each_limit(kicks, rise, saturated, frequency):
    """The plateau against three kicks, and settling: late and prior windows within 5% of the late one (1/0.95)."""
    time, values, _ = ring(20.0, 0.4, 20e-3, frequency=frequency)
    window = short_kick(frequency)
    if kicks:
        kick = growth.window_amplitude(time, values, *window)
        values = values * np.where(time >= scaled(20e-9, frequency), kicks * kick / 0.4, 1.0)
    values = values * np.where(time >= LATE_FROM, rise, 1.0)
    if saturated:
        assert growth.analyse(time, values, KICK_END, LATE_FROM, PRIOR_FROM, window).verdict == "saturated"
    else:
        with pytest.raises(growth.GrowthError):
            growth.analyse(time, values, KICK_END, LATE_FROM, PRIOR_FROM, window)


@pytest.mark.parametrize("rise, saturated", [(1.0139, True), (1.0142, False)])
def test_saturation_with_a_scaled_settle_tolerance(rise, saturated, frequency):
    """The vmin bench's short steps pass a tolerance of 0.01389, so 1/(1 - 0.01389) is the limit."""
    time, values, _ = ring(20.0, 0.4, 20e-3, frequency=frequency)
    values = values * np.where(time >= LATE_FROM, rise, 1.0)
    window = short_kick(frequency)
    if saturated:
        assert growth.analyse(time, values, KICK_END, LATE_FROM, PRIOR_FROM, window, 0.01389).verdict == "saturated"
    else:
        with pytest.raises(growth.GrowthError):
            growth.analyse(time, values, KICK_END, LATE_FROM, PRIOR_FROM, window, 0.01389)


@pytest.mark.parametrize("ratio, fitted", [(0.2, False), (0.25, True)])
def test_three_peaks_above_the_floor_decay_unfitted_and_four_are_fitted(ratio, fitted, frequency):
    times = scaled(np.arange(8) * 2.2e-9 + 4.4e-9, frequency)
    time, values = _from_peaks(times, 1e-3 * ratio ** np.arange(8))
    found = growth.analyse(time, values, *(scaled(moment, frequency) for moment in (3.3e-9, 15e-9, 10e-9)))
    assert found.verdict == "decays"
    assert found.peaks == (4 if fitted else 3)
    assert (found.sigma is not None) == fitted


@pytest.mark.parametrize("scale, kept", [(1.001, 8), (0.999, 7)])
def test_floor_is_one_percent_of_the_first_peak(scale, kept, frequency):
    times = scaled(np.arange(12) * 2.2e-9 + 4.4e-9, frequency)
    peaks = 1e-3 * 0.5 ** np.arange(12)
    peaks[7] = 0.01e-3 * scale
    time, values = _from_peaks(times, peaks)
    assert growth.analyse(time, values, *(scaled(moment, frequency) for moment in (3.3e-9, 25e-9, 20e-9))).peaks == kept


def _from_peaks(times, peaks):
    """A waveform whose half-period peaks are the given ones, at the given times, after a bump before them."""
    half = times[1] - times[0]
    time = np.arange(0, times[-1] + 2 * half, half / 110)
    values = np.zeros(len(time))
    times, peaks = np.concatenate([[times[0] - half], times]), np.concatenate([[peaks[0]], peaks])
    for moment, peak, sign in zip(times, peaks, np.resize([-1, 1], len(peaks))):
        inside = np.abs(time - moment) < half / 2
        values[inside] = sign * peak * np.cos(math.pi * (time[inside] - moment) / half)
    return time, values


def test_envelope_that_turns_is_not_monotonic(frequency):
    time, values, _ = ring(1.05, 1.0, 2.5e-3, frequency=frequency)
    beat = 1 + 0.3 * np.sin(2 * math.pi * 20e6 * frequency / DRAWN_HZ * time)
    with pytest.raises(growth.GrowthError, match="not monotonic"):
        analyse(time, values * beat, frequency=frequency)


def test_turn_just_inside_and_just_past_the_tolerance(frequency):
    times = scaled(np.arange(12) * 2.2e-9 + 4.4e-9, frequency)
    windows = [scaled(moment, frequency) for moment in (3.3e-9, 25e-9, 20e-9)]
    for turn, fails in ((0.049, False), (0.051, True)):
        logs = np.log(1e-3) + 0.02 * np.arange(12)
        logs[8:] -= 0.02 * 2 + turn
        time, values = _from_peaks(times, np.exp(logs))
        if fails:
            with pytest.raises(growth.GrowthError, match="not monotonic"):
                growth.analyse(time, values, *windows)
        else:
            assert growth.analyse(time, values, *windows).verdict == "grows"


# PEAKS

@pytest.mark.parametrize("positive, negative", [(1.0, 0.5), (0.5, 1.0)])
def test_peaks_of_unequal_halves_in_both_orders(positive, negative):
    time = np.arange(0, 40e-9, 0.1e-9)
    carrier = np.sin(2 * math.pi * FREQUENCY_HZ * time)
    values = np.where(carrier > 0, positive, negative) * carrier
    _, peaks = growth.half_period_peaks(time, values)
    assert peaks[0] == pytest.approx(negative, rel=1e-3) and peaks[1] == pytest.approx(positive, rel=1e-3)


def test_parabola_finds_the_peak_between_samples():
    time = np.arange(0, 40e-9, 0.3e-9)
    values = 2e-3 * np.sin(2 * math.pi * FREQUENCY_HZ * time)
    times, peaks = growth.half_period_peaks(time, values)
    assert np.all(np.abs(peaks / 2e-3 - 1) < 1e-3)
    sampled = [np.max(np.abs(values[(time > moment - 1e-9) & (time < moment + 1e-9)])) for moment in times]
    assert min(sampled) < 2e-3 * (1 - 5e-3)


def test_offset_of_the_operating_point_is_removed():
    time, values, sigma = ring(2.75, 0.39, 5e-3)
    assert analyse(time, values + 4e-4).sigma == pytest.approx(analyse(time, values).sigma, rel=1e-9)


def test_envelope_reaches_interpolates_in_the_logarithm():
    times, peaks = np.array([1.0, 2.0, 3.0]), np.array([1.0, 4.0, 16.0])
    assert growth.envelope_reaches(times, peaks, 8.0) == pytest.approx(2.5)
    assert growth.envelope_reaches(times, peaks, 17.0) is None


# FILES

def test_raw_file_round_trip(tmp_path):
    time, values, sigma = ring(2.75, 0.39, 5e-3)
    read_time, read_values = growth.read_raw(write_raw(tmp_path / "vdiff.raw", time, values))
    assert np.allclose(read_values, values) and np.allclose(read_time, time)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(growth.GrowthError, match="no raw file"):
        growth.read_raw(tmp_path / "vdiff.raw")


@pytest.mark.parametrize("text", ["", "garbage\n", "Title: x\nPlotname: Transient Analysis\nFlags: real\n"
                                  "No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tvdiff\tvoltage\n"
                                  "Values:\n 0\t0\n\t1\n"])
def test_garbled_raw_file_fails(tmp_path, text):
    (tmp_path / "vdiff.raw").write_text(text)
    with pytest.raises(growth.GrowthError):
        growth.read_raw(tmp_path / "vdiff.raw")


def test_raw_file_without_the_vector_fails(tmp_path):
    time, values, _ = ring(2.75, 0.39, 5e-3)
    with pytest.raises(growth.GrowthError):
        growth.read_raw(write_raw(tmp_path / "vdiff.raw", time, values, name="v(g1)"))
