"""The envelope growth rate of one kicked run, from the peaks of the differential gate voltage in its raw file.

After the kick the ring grows or decays as exp(sigma t) while it is small. sigma is the slope of a least-squares line
through the logarithm of successive half-period peaks. Two levels a factor of 2 apart are not used, because a ring
that grows 2.75 times a period crosses both on neighbouring edges.
"""

import dataclasses
import math

import numpy as np

from . import models

# FITTING RULES
FLOOR_RATIO = 0.01
FLOOR_V = 1e-6
LEAST_PEAKS = 4
GROWN_RATIO = 2.0
TOP_RATIO = 0.1
PLATEAU_RATIO = 0.5
SATURATED_KICKS = 3.0
SETTLE = 0.05
TURN_TOLERANCE = 0.05


class GrowthError(RuntimeError):
    """A raw file that cannot be read, or a run whose growth rate cannot be fitted."""


@dataclasses.dataclass
class Growth:
    """What one run did: verdict 'grows', 'decays' or 'saturated', and the fitted line where there is one."""

    verdict: str
    sigma: float | None = None
    intercept: float | None = None
    window: tuple = ()
    peaks: int = 0
    late_peak: float = 0.0
    kick: float = 0.0
    reach_90: float | None = None

    @property
    def oscillates(self):
        return self.verdict in ("grows", "saturated")

    def time_at(self, level):
        """When the fitted envelope passes a level."""
        return (math.log(level) - self.intercept) / self.sigma


def read_raw(path, name="vdiff"):
    """(time, values) of one vector of an ngspice raw file; missing, garbled or short files raise GrowthError."""
    traces = models.read_traces(path, {"time": "time", "values": name}, "raw file", GrowthError)
    time, values = np.abs(np.real(traces["time"])), np.real(traces["values"])
    if len(time) < 3 or len(time) != len(values) or not np.all(np.isfinite(values)) or np.any(np.diff(time) < 0):
        raise GrowthError(f"{path} holds no usable transient of {name} ({len(values)} points)")
    return time, values


def half_period_peaks(time, values, after=0.0):
    """(times, magnitudes) of the largest excursion between successive zero crossings, for peaks after a time.

    The excursion is taken from the run's first point, its operating point, so a mismatch offset does not bias the
    peaks. A parabola through the largest sample and its neighbours refines each peak.
    """
    excursion = values - values[0]
    sign = np.sign(excursion)
    # Samples at exactly zero take the sign before them, so a crossing through a zero sample still counts.
    sign = sign[np.maximum.accumulate(np.where(sign != 0, np.arange(len(sign)), 0))]
    crossings = np.nonzero(sign[1:] * sign[:-1] < 0)[0] + 1
    times, magnitudes = [], []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        index = start + int(np.argmax(np.abs(excursion[start:stop])))
        peak_time, peak = time[index], abs(excursion[index])
        if start < index < stop - 1:
            peak_time, peak = _vertex(time[index - 1:index + 2], np.abs(excursion[index - 1:index + 2]))
        if peak_time > after:
            times.append(peak_time)
            magnitudes.append(peak)
    return np.array(times), np.array(magnitudes)


def _vertex(times, values):
    """Time and value at the top of the parabola through three points, in coordinates about the middle one."""
    before, after = times[0] - times[1], times[2] - times[1]
    rise_before, rise_after = (values[0] - values[1]) / before, (values[2] - values[1]) / after
    curvature = (rise_before - rise_after) / (before - after)
    slope = rise_before - curvature * before
    if curvature >= 0:
        return times[1], values[1]
    top = -slope / (2 * curvature)
    if not before <= top <= after:
        return times[1], values[1]
    return times[1] + top, values[1] - slope * slope / (4 * curvature)


def envelope_reaches(times, peaks, level):
    """When the peak envelope first reaches a level, interpolated in its logarithm between two peaks, or None."""
    above = np.nonzero(peaks >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return float(times[0])
    low, high = math.log(peaks[index - 1]), math.log(peaks[index])
    share = (math.log(level) - low) / (high - low)
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def window_amplitude(time, values, start, stop=math.inf):
    """Half the peak-to-peak of the excursion between two times."""
    chosen = values[(time >= start) & (time <= stop)]
    if len(chosen) < 2:
        raise GrowthError(f"the run holds no samples between {start:g} s and {stop:g} s")
    return 0.5 * float(np.max(chosen) - np.min(chosen))


def analyse(time, values, kick_end, late_from, prior_from, kick_window=None, settle=SETTLE):
    """The verdict and the growth line of one run.

    Peaks after the kick count, down to a floor of 1% of the first (at least 1 uV), where ngspice's numerical
    floor makes them non-monotonic. A run with fewer than four such peaks is decaying. A run whose envelope never
    doubles is fitted over all its peaks. A run that doubles is fitted from twice its first peak to 10% of its
    late-window peak-to-peak amplitude, so the window stays below saturation. Where that holds fewer than four peaks
    (a ring growing 1.7 times a half period or faster), the window starts at the first peak instead, and where even
    that holds fewer than four (2.3 times a half period), it reaches half the plateau. Near Vdd(min)
    the plateau is so small that the window is empty, and there the fit runs from the first peak to half the
    plateau, where a limit cycle of the van der Pol kind still grows at three quarters of its small-signal rate.
    """
    times, peaks = half_period_peaks(time, values, kick_end)
    late = window_amplitude(time, values, late_from)
    prior = window_amplitude(time, values, prior_from, late_from)
    kick = window_amplitude(time, values, *kick_window) if kick_window else 0.0
    found = Growth("decays", late_peak=late, kick=kick, reach_90=envelope_reaches(times, peaks, 0.9 * late))
    if len(peaks) == 0:
        return found
    floor = max(FLOOR_RATIO * peaks[0], FLOOR_V)
    below = np.nonzero(peaks < floor)[0]
    if len(below):
        times, peaks = times[:below[0]], peaks[:below[0]]
    found.peaks = len(peaks)
    if len(peaks) < LEAST_PEAKS:
        return found

    # CHOOSE THE WINDOW
    first, late_top = peaks[0], TOP_RATIO * 2 * late
    if peaks.max() < GROWN_RATIO * first:
        chosen = _span(peaks, 0, math.inf)
    elif late_top < GROWN_RATIO * first:
        chosen = _span(peaks, first, PLATEAU_RATIO * late)
    else:
        chosen = _span(peaks, GROWN_RATIO * first, late_top)
        if len(chosen) < LEAST_PEAKS:
            chosen = _span(peaks, first, late_top)
        if len(chosen) < LEAST_PEAKS:
            chosen = _span(peaks, first, PLATEAU_RATIO * late)
    if len(chosen) < LEAST_PEAKS:
        if kick and late > SATURATED_KICKS * kick and abs(late - prior) < settle * late:
            found.verdict = "saturated"
            return found
        raise GrowthError(f"only {len(chosen)} peaks lie in the growth window of a run that grew from "
                          f"{first:.3g} V to {late:.3g} V, and it has not saturated above three times the kick")

    # FIT AND CHECK THE ENVELOPE
    window_times, logs = times[chosen], np.log(peaks[chosen])
    sigma, intercept = np.polyfit(window_times, logs, 1)
    _check_monotonic(logs, sigma)
    found.verdict = "grows" if sigma > 0 else "decays"
    found.sigma, found.intercept = float(sigma), float(intercept)
    found.window = (float(window_times[0]), float(window_times[-1]))
    found.peaks = len(chosen)
    return found


def _span(peaks, low, high):
    """Indices of consecutive peaks from the first at or above low, up to the first above high."""
    start = np.nonzero(peaks >= low)[0]
    if len(start) == 0:
        return np.arange(0)
    start = start[0]
    over = np.nonzero(peaks[start:] > high)[0]
    return np.arange(start, start + (over[0] if len(over) else len(peaks) - start))


def _check_monotonic(logs, sigma):
    """Each period's mean peak must move with the fit, within 5%; a beat or a turning envelope fails."""
    pairs = len(logs) // 2
    means = 0.5 * (logs[0:2 * pairs:2] + logs[1:2 * pairs:2])
    steps = np.diff(means) * (1 if sigma > 0 else -1)
    if len(steps) and steps.min() < -TURN_TOLERANCE:
        raise GrowthError(f"the envelope turns by {-steps.min():.3f} nepers against its fit within the window: it is not monotonic")
