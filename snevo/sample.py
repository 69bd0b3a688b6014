"""Pre-layout startup runs of more screened candidates than the search confirms, for the study of its targets.

The screen runs as the search runs it, and drawable candidates are taken in one of two orders. --every K takes every
K-th rank of the ranking on the start-up source voltage. --step-up H takes, in the ranking's order, those whose
drain-to-gate step-up at ss_high is H or more. Each candidate's record, netlists and runs go to
build/CHIP/sample/rank_N/, and the table to build/CHIP/report/sample.md.
"""

import argparse
import concurrent.futures
import json
import math
import sys
from pathlib import Path

from . import batch, config, corners, netlist, sizing

STEP_UP_CORNER = "ss_high"
COLUMNS = ("swing_mv", "freq_mhz")


class SampleError(RuntimeError):
    """An order, count or corner list that a sample cannot be drawn with."""


def step_up(stage, omega):
    """|V(gate) / V(drain)| of one stage at omega: L2 and its series loss into the gate node's capacitance."""
    _, rs2 = stage.losses(omega)
    return 1 / abs(complex(1 - omega ** 2 * stage.l2.inductance_h * stage.gate_f, omega * rs2 * stage.gate_f))


def step_up_of(chip, candidate, fingers_at):
    """The step-up at ss_high, at the frequency of (C4) there."""
    corner = corners.BY_NAME[STEP_UP_CORNER]
    target_hz = chip["frequency"]["target_mhz"] * 1e6
    l1, l2 = (sizing.spiral_at(geometry, corner, target_hz) for geometry in (candidate.l1, candidate.l2))
    stage = sizing.stage_of(chip, fingers_at[(corner.process, corner.temp)], candidate.fingers, candidate.mim_units,
                            l1, l2, corner.cap, sizing.screen_leads_ohm(corner))
    return step_up(stage, stage.omega_c4(chip["supply"]["nominal_v"]))


def select(passed, count, every=None, least_step_up=None, drawable=None, step_up_at=None):
    """(rank, entry) of up to count drawable entries of passed, by one of the two orders."""
    if (every is None) == (least_step_up is None):
        raise SampleError("give one order, --every or --step-up")
    if count < 1 or (every is not None and every < 1):
        raise SampleError(f"count and every must be 1 or more, not {count} and {every}")
    chosen = []
    for rank in range(1, len(passed) + 1, every or 1):
        if len(chosen) == count:
            break
        candidate = passed[rank - 1][1]
        if least_step_up is not None and step_up_at(candidate) < least_step_up:
            continue
        if drawable(candidate):
            chosen.append((rank, passed[rank - 1]))
    if not chosen:
        raise SampleError("no drawable candidate in that order")
    return chosen


def best(found, corner):
    """(swing in mV, rank) of the largest swing at corner among runs that oscillate, else None."""
    swings = [(figures[corner]["swing_mv"], rank) for rank, figures in found.items()
              if figures.get(corner, {}).get("osc", 0) >= 0.5 and "swing_mv" in figures[corner]]
    return max(swings) if swings else None


def _run(job):
    rank, deck, corner, folder = job
    return rank, corner.name, batch.run_one((deck, corner, folder, None))


def table(chosen, found, names):
    """The markdown report: one row a candidate, swing and frequency a corner, the best swing a corner below."""
    lines = ["# Sample of screened candidates", "",
             "Pre-layout startup runs, swing in mV and frequency in MHz, `failed` where a run failed.", "",
             "| rank | source voltage mV | sizes | " + " | ".join(names) + " |", "|---" * (len(names) + 3) + "|"]
    for rank, (voltage, candidate, *_) in chosen:
        spirals = [f"{name} {one.outer_um:g}/{one.turns}/{one.width_um:g}"
                   for name, one in (("L1", candidate.l1), ("L2", candidate.l2))]
        sizes = (f"{candidate.fingers} x {candidate.finger_width_um:g} x {candidate.length_um:g}, "
                 f"MIM {candidate.mim_units}, " + ", ".join(spirals))
        cells = []
        for name in names:
            figures = found[rank][name]
            if "error" in figures:
                cells.append("failed")
            else:
                cells.append(" / ".join(batch.cell(figures, column) for column in COLUMNS))
        lines.append(f"| {rank} | {voltage * 1e3:.2f} | {sizes} | " + " | ".join(cells) + " |")
    lines += ["", "Largest swing a corner:", ""]
    for name in names:
        top = best(found, name)
        lines.append(f"- {name}: " + (f"{top[0]:.1f} mV at rank {top[1]}" if top else "no run oscillates"))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("--every", type=int, help="every K-th rank")
    parser.add_argument("--step-up", type=float, help="least drain-to-gate step-up at ss_high")
    parser.add_argument("--count", type=int, required=True, help="drawable candidates to run")
    parser.add_argument("--corners", default=",".join(corner.name for corner in corners.SEARCH))
    parser.add_argument("-j", type=int, default=2, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    try:
        chip = config.load(args.config)
        names = [corner.name for corner in corners.chosen(args.corners)]
        if args.j < 1:
            raise SampleError(f"the worker count must be 1 or more, not {args.j}")
        build = Path("build") / chip["chip"]
        passed, _ = sizing.screen(chip, build / "device", args.j)
        fingers_cache = {}

        def step_up_at(candidate):
            key = (candidate.device, candidate.length_um, candidate.finger_width_um)
            if key not in fingers_cache:
                fingers_cache[key] = sizing.fingers_of(chip, candidate, build / "device")
            return step_up_of(chip, candidate, fingers_cache[key])

        chosen = select(passed, args.count, args.every, args.step_up,
                        lambda candidate: not sizing.undrawable(candidate), step_up_at)
    except (SampleError, corners.CornerError, config.ConfigError, sizing.SizingError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    # RECORDS AND NETLISTS
    jobs = []
    for rank, (_, candidate, *_) in chosen:
        folder = build / "sample" / f"rank_{rank}"
        folder.mkdir(parents=True, exist_ok=True)
        record = sizing.build_record(chip, candidate, build / "device")
        (folder / "sizing.json").write_text(json.dumps(record, indent=2) + "\n")
        netlist.write_all(str(folder / "sizing.json"), str(folder))
        jobs += [(rank, folder / "bench/startup.sp", corners.BY_NAME[name], folder / "batch" / name) for name in names]

    # RUNS
    found = {rank: {} for rank, _ in chosen}
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        for done, (rank, name, figures) in enumerate(pool.map(_run, jobs), 1):
            found[rank][name] = figures
            swing = figures.get("swing_mv", math.nan)
            print(f"rank {rank} at {name}: swing {swing:.1f} mV ({done} of {len(jobs)} done)", flush=True)

    report = build / "report" / "sample.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(table(chosen, found, names))
    print(f"table in {report}")
    failed = sum("error" in figures for one in found.values() for figures in one.values())
    if failed:
        print(f"Error: {failed} of {len(jobs)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
