"""The frontier of a chip's screen: the predicted worst 27 C swing of every candidate that the start screen passes,
against its start-up source voltage, as a table and a plot in build/CHIP/report/.

A frontier point is a candidate that swings more, at its worst 27 C corner, than every candidate of a lower source
voltage: what each millivolt of swing costs the harvester. Candidates whose swing is not settled at some 27 C corner
have no worst swing, and the table counts them.
"""

import argparse
import math
import sys
from pathlib import Path

from . import config, sizing

TABLE = "frontier.md"
PLOT = "frontier.png"
# The specification's B2, drawn on the plot for reference
SWING_LIMIT_MV = 150.0
# The corner whose most swing the report names, the tightest on both chips
NAMED_CORNER = "ss_high"


class FrontierError(RuntimeError):
    """A screen's result that gives no frontier."""


def points(passed):
    """(source voltage in mV, worst swing in mV or None, worst corner, rank, entry) of every entry of the screen,
    in the screen's order."""
    if not passed:
        raise FrontierError("the screen passed no candidate, so there is no frontier")
    found = []
    for rank, entry in enumerate(passed, 1):
        corner, swing = sizing.worst_swing(entry[5])
        found.append((entry[0] * 1e3, swing, corner, rank, entry))
    return found


def frontier(found):
    """The frontier points of points(), in order of source voltage: each swings more than every point before it."""
    best, front = -math.inf, []
    for point in sorted((point for point in found if point[1] is not None), key=lambda point: (point[0], -point[1])):
        if point[1] > best:
            front.append(point)
            best = point[1]
    return front


def most_at(found, corner):
    """(swing in mV, point) of the most swing predicted at corner, or None where no candidate settles there."""
    settled = [(point[4][5][corner][1], point) for point in found if point[4][5].get(corner, (None, None))[1] is not None]
    return max(settled, key=lambda pair: (pair[0], -pair[1][0])) if settled else None


def sizes(candidate):
    return (f"{candidate.fingers} x {candidate.finger_width_um:g} x {candidate.length_um:g} um, MIM {candidate.mim_units}, "
            f"L1 {candidate.l1.outer_um:g}/{candidate.l1.turns}/{candidate.l1.width_um:g}, "
            f"L2 {candidate.l2.outer_um:g}/{candidate.l2.turns}/{candidate.l2.width_um:g}")


def table(chip, found, front):
    """The markdown report."""
    unsettled = sum(point[1] is None for point in found)
    lines = [f"# Frontier of {chip['chip']}", "",
             f"Predicted worst swing at the 27 C corners against the start-up source voltage, for the {len(found)} "
             f"candidates that the start screen passes. {unsettled} have no settled swing at some 27 C corner and are "
             "left out. Ranks are the screen's.", "",
             "| source voltage mV | worst swing mV | worst corner | rank | sizes |", "|---|---|---|---|---|"]
    lines += [f"| {voltage:.2f} | {swing:.1f} | {corner} | {rank} | {sizes(entry[1])} |"
              for voltage, swing, corner, rank, entry in front]
    top = most_at(found, NAMED_CORNER)
    lines += [""]
    if top:
        swing, (voltage, _, _, rank, entry) = top
        lines.append(f"Most swing at {NAMED_CORNER}: {swing:.1f} mV, rank {rank} ({sizes(entry[1])}), {voltage:.2f} mV of "
                     "source voltage.")
    else:
        lines.append(f"No candidate has a settled swing at {NAMED_CORNER}.")
    return "\n".join(lines) + "\n"


def plot(chip, found, front, path):
    """Every candidate's worst swing against its source voltage, the frontier and the specification's B2 limit."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    settled = [point for point in found if point[1] is not None]
    axes.scatter([point[0] for point in settled], [point[1] for point in settled], s=2, color="0.7",
                 label="screened candidates")
    axes.step([point[0] for point in front], [point[1] for point in front], where="post", color="C0", label="frontier")
    axes.axhline(SWING_LIMIT_MV, color="C3", linestyle="--", label="B2, 150 mV")
    axes.set_xlabel("start-up source voltage (mV)")
    axes.set_ylabel("predicted worst 27 C swing (mV)")
    axes.set_title(f"{chip['chip']}: swing against start-up source voltage")
    axes.legend(loc="lower right")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def write(chip, passed, folder):
    """The table and the plot into folder; returns a summary for the sizing record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = points(passed)
    front = frontier(found)
    (folder / TABLE).write_text(table(chip, found, front))
    plot(chip, found, front, folder / PLOT)
    top = most_at(found, NAMED_CORNER)
    summary = {"candidates": len(found), "unsettled": sum(point[1] is None for point in found),
               "points": [{"source_voltage_mv": voltage, "worst_swing_mv": swing, "worst_corner": corner, "rank": rank}
                          for voltage, swing, corner, rank, _ in front]}
    if top:
        swing, (voltage, _, _, rank, entry) = top
        summary["most_at_" + NAMED_CORNER] = {"swing_mv": swing, "rank": rank, "source_voltage_mv": voltage,
                                              "sizes": sizes(entry[1])}
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="workers for the screen")
    args = parser.parse_args(argv)
    try:
        chip = config.load(args.config)
        build = Path("build") / chip["chip"]
        passed, _ = sizing.screen(chip, build / "device", args.jobs)
        summary = write(chip, passed, build / "report")
    except (config.ConfigError, sizing.SizingError, FrontierError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"frontier of {len(summary['points'])} points in {build / 'report' / TABLE} and {build / 'report' / PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
