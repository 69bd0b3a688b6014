"""Frequency, growth rate and start-up time of one startup run, from the measures in its log and its vdiff.raw.

The deck leaves the period crossings in may_fail, since a dead core has none. Here they are read and combined,
and a figure whose inputs are missing is not printed at all. The deck judges a short stage first and ends there
when the run has settled above the floor, so its log must hold the short stage's verdict and the stage it ended in.
The growth rate and the 90% time come from the peaks in vdiff.raw, and a run that oscillates but whose growth rate
cannot be fitted is an error.
"""

import os
import re
import sys
from pathlib import Path

from . import growth

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ALWAYS = ("osc", "kick_mv", "noise_uv", "periods", "kick_end_ns", "prior_from_us", "late_from_us")
SHORT_STAGE = ("short_osc", "short_swing_mv", "short_change_mv", "stage")
MAY_FAIL = ("cross_first", "cross_last")
RAW = "vdiff.raw"


class PostError(RuntimeError):
    """A log that cannot be read as one startup run."""


def read(text, staged=True):
    """{name: value} of the 'name = number' lines; a measure that failed is absent.

    staged=False reads the log of a one-stage deck, which only the bench comparison writes.
    """
    wanted = ALWAYS + SHORT_STAGE if staged else ALWAYS
    values, failed = {}, set()
    for line in text.split("\n"):
        match = re.match(r"\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", line, re.I)
        if match:
            failed.add((match[1] or match[2]).lower())
            continue
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match and match[1].lower() in wanted + MAY_FAIL:
            word = match[2]
            if word.lower() == "failed":
                failed.add(match[1].lower())
            elif NUMBER.fullmatch(word):
                values[match[1].lower()] = float(word)
            else:
                raise PostError(f"cannot read the value of {match[1]} in: {line.strip()}")
    if missing := [name for name in wanted if name not in values]:
        raise PostError(f"the log has no {', '.join(missing)}: it is not a finished startup run")
    if staged:
        _check_stages(values)
    return {name: value for name, value in values.items() if name not in failed}


def _check_stages(values):
    """A run ends in the short stage exactly when that stage has settled above the floor, and then oscillates."""
    if values["short_osc"] not in (0, 1) or values["stage"] not in (1, 2) or values["osc"] not in (0, 1):
        raise PostError(f"osc {values['osc']:g}, short_osc {values['short_osc']:g} and stage {values['stage']:g} must "
                        f"be 0 or 1, 0 or 1 and 1 or 2")
    if (values["stage"] == 1) != (values["short_osc"] == 1):
        raise PostError(f"the run ended in stage {values['stage']:g} with a short-stage osc of {values['short_osc']:g}")
    if values["stage"] == 1 and values["osc"] != 1:
        raise PostError("the run ended in the short stage, but its figures read osc = 0")


def figures(values, raw=None):
    """freq_mhz, growth_ns and t90_us of a run that oscillates, where their inputs exist."""
    found = {}
    if values["osc"] < 0.5:
        return found
    if "cross_first" in values and "cross_last" in values:
        span = values["cross_last"] - values["cross_first"]
        if span <= 0:
            raise PostError(f"the period crossings are out of order: {values['cross_first']} then {values['cross_last']}")
        found["freq_mhz"] = values["periods"] / span / 1e6
    if raw is None:
        raise PostError("an oscillating run needs its vdiff.raw for the growth rate")
    try:
        fit = growth.analyse(*growth.read_raw(raw), values["kick_end_ns"] * 1e-9, values["late_from_us"] * 1e-6,
                             values["prior_from_us"] * 1e-6)
    except growth.GrowthError as error:
        raise PostError(str(error)) from None
    if fit.verdict != "grows":
        raise PostError(f"the run oscillates, but its envelope fit says it {fit.verdict} (sigma {fit.sigma})")
    found["growth_ns"] = 1e9 / fit.sigma
    found["fit_peaks"] = fit.peaks
    if fit.reach_90 is None:
        raise PostError("the run oscillates, but its peak envelope never reaches 90% of the late amplitude")
    # Growth from thermal noise along the fitted line, then the kicked run's own time to 90%.
    found["t90_kick_us"] = fit.reach_90 * 1e6
    found["t90_us"] = (fit.reach_90 - fit.time_at(values["noise_uv"] * 1e-6)) * 1e6
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not folder.parts or not log.is_file():
        print(f"Error: no run.log in {folder}", file=sys.stderr)
        return 1
    try:
        found = figures(read(log.read_text(errors="replace")), folder / RAW)
    except PostError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
