"""Frequency and start-up time of one startup run, from the measures in its log.

The deck leaves the period crossings, the growth crossings and the 90% crossing in may_fail, since a dead core has
none. Here they are read and combined, and a figure whose inputs are missing is not printed at all.
"""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ALWAYS = ("osc", "kick_mv", "noise_uv", "periods")
MAY_FAIL = ("cross_first", "cross_last", "grow_first", "grow_second", "reach_t90")


class PostError(RuntimeError):
    """A log that cannot be read as one startup run."""


def read(text):
    """{name: value} of the 'name = number' lines; a measure that failed is absent."""
    values, failed = {}, set()
    for line in text.split("\n"):
        match = re.match(r"\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", line, re.I)
        if match:
            failed.add((match[1] or match[2]).lower())
            continue
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match and match[1].lower() in ALWAYS + MAY_FAIL:
            word = match[2]
            if word.lower() == "failed":
                failed.add(match[1].lower())
            elif NUMBER.fullmatch(word):
                values[match[1].lower()] = float(word)
            else:
                raise PostError(f"cannot read the value of {match[1]} in: {line.strip()}")
    if missing := [name for name in ALWAYS if name not in values]:
        raise PostError(f"the log has no {', '.join(missing)}: it is not a finished startup run")
    return {name: value for name, value in values.items() if name not in failed}


def figures(values):
    """freq_mhz and t90_us of a run that oscillates, where their measures exist."""
    found = {}
    if values["osc"] > 0.5 and "cross_first" in values and "cross_last" in values:
        span = values["cross_last"] - values["cross_first"]
        if span <= 0:
            raise PostError(f"the period crossings are out of order: {values['cross_first']} then {values['cross_last']}")
        found["freq_mhz"] = values["periods"] / span / 1e6
    if values["osc"] > 0.5 and all(name in values for name in ("grow_first", "grow_second", "reach_t90")):
        rise = values["grow_second"] - values["grow_first"]
        noise, start = values["noise_uv"] * 1e-6, 2e-3 * values["kick_mv"]
        if rise <= 0 or noise <= 0 or start <= noise:
            raise PostError(f"the growth crossings give no growth time constant (rise {rise}, start {start}, noise {noise})")
        # Growth from thermal noise to the first level, then the kicked run's own time from there to 90%.
        tau = rise / math.log(2)
        found["growth_ns"] = tau * 1e9
        found["t90_kick_us"] = values["reach_t90"] * 1e6
        found["t90_us"] = (tau * math.log(start / noise) + values["reach_t90"] - values["grow_first"]) * 1e6
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not folder.parts or not log.is_file():
        print(f"Error: no run.log in {folder}", file=sys.stderr)
        return 1
    try:
        found = figures(read(log.read_text(errors="replace")))
    except PostError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
