"""Startup transients of one bench deck over a list of corners, for the sizing search.

Each run has its own folder under --out and one ngspice thread, and -j runs go at once. The table goes to the chip's
report folder, one row a corner in the order given. A run that fails is a failed row and makes the exit non-zero.
"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

from . import bench, corners, models, record, startup_post

COLUMNS = ("swing_mv", "freq_mhz", "t90_us", "idd_ua", "osc")
ALWAYS = ("swing_mv", "idd_ua", "osc")
REPORT = "report/startup_batch.md"


class BatchError(RuntimeError):
    """A deck, worker count or report that a batch cannot run with."""


def missing(found):
    """Figures of COLUMNS that a run should have printed and did not. A dead core has no frequency or t90."""
    wanted = COLUMNS if found.get("osc", 0) >= 0.5 else ALWAYS
    return [name for name in wanted if name not in found]


def run_one(job):
    """Figures of one run, or {"error": why} for a run that failed."""
    deck, corner, folder, core = job
    try:
        # Remove the last batch's raw file first, so that a run which writes none cannot be read from it.
        (folder / startup_post.RAW).unlink(missing_ok=True)
        # Leave the seed out. A seed selects the kit's mismatch section, and without one the header fixes seed=1.
        found = bench.startup(deck, corner, corner.vdd, folder, core=core)
    except (models.ModelError, startup_post.PostError, OSError) as error:
        return {"error": str(error)}
    if absent := missing(found):
        return {"error": f"the run at {corner.name} printed no {', '.join(absent)}; see {folder / 'run.log'}"}
    return {name: found[name] for name in COLUMNS if name in found}


def cell(found, name):
    if "error" in found:
        return "failed"
    return f"{found[name]:.4g}" if name in found else "none"


def table(deck, found, core=None):
    """The markdown report of a batch, failed runs listed under the table with their reasons."""
    lines = ["# Startup batch", "",
             f"Startup transients of {deck}" + (f", core {core}." if core else "."), "",
             "| corner | " + " | ".join(COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    lines += [f"| {name} | " + " | ".join(cell(values, column) for column in COLUMNS) + " |" for name, values in found.items()]
    if failed := {name: values["error"] for name, values in found.items() if "error" in values}:
        lines += ["", "Failed runs:", ""] + [f"- {name}: {error}" for name, error in failed.items()]
    return "\n".join(lines) + "\n"


def progress(name, found, done, total):
    if "error" in found:
        return f"{name}: failed, {found['error']} ({done} of {total} done)"
    return (f"{name}: swing {cell(found, 'swing_mv')} mV, freq {cell(found, 'freq_mhz')} MHz, t90 {cell(found, 't90_us')} us, "
            f"idd {cell(found, 'idd_ua')} uA ({done} of {total} done)")


def print_line(line):
    print(line, flush=True)


def run(deck, chosen, jobs, out, report, core=None, say=print_line):
    """{corner name: figures} of one startup run at each Corner of chosen, in its order. A failed run has only "error"."""
    deck, out, report = Path(deck), Path(out), Path(report)
    if not deck.is_file():
        raise BatchError(f"no startup deck at {deck} (run 'make netlist')")
    if core and not Path(core).is_file():
        raise BatchError(f"no core netlist at {core}")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise BatchError(f"the worker count must be 1 or more, not {jobs!r}")
    if not chosen or not all(isinstance(corner, corners.Corner) for corner in chosen):
        raise BatchError(f"a batch runs at one or more Corners, not at {chosen!r}")
    if len({corner.name for corner in chosen}) != len(chosen):
        raise BatchError(f"the corners {', '.join(corner.name for corner in chosen)} name one run folder twice")
    core = Path(core).resolve() if core else None

    # RUNS
    runs = {corner.name: (deck, corner, out / corner.name, core) for corner in chosen}
    found = {}
    with concurrent.futures.ProcessPoolExecutor(min(jobs, len(runs))) as pool:
        futures = {pool.submit(run_one, job): name for name, job in runs.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            found[name] = future.result()
            say(progress(name, found[name], len(found), len(runs)))

    # REPORT
    found = {name: found[name] for name in runs}
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(table(deck, found, core))
    return found


def report_path(deck, sizing=None):
    """build/CHIP/report/startup_batch.md, CHIP from the sizing record beside the deck's bench folder or given."""
    sizing = Path(sizing) if sizing else Path(deck).resolve().parent.parent / "sizing.json"
    return bench.ROOT / "build" / record.load(sizing)["chip"] / REPORT


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the chip's startup.sp, written by snevo.netlist")
    parser.add_argument("--corners", default=",".join(corners.BY_NAME), help="corner names, comma-separated, all by default")
    parser.add_argument("-j", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--out", required=True, help="the folder of the run folders, one a corner")
    parser.add_argument("--core", help="an extracted esilro_core netlist in place of the schematic")
    parser.add_argument("--sizing", help="the sizing record that names the chip, by default the deck's build folder's")
    parser.add_argument("--report", help=f"the table's path, build/CHIP/{REPORT} by default")
    args = parser.parse_args(argv)
    try:
        chosen = corners.chosen(args.corners)
        report = Path(args.report) if args.report else report_path(args.deck, args.sizing)
        found = run(args.deck, chosen, args.j, args.out, report, args.core)
    except (BatchError, corners.CornerError, record.RecordError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"table in {report}")
    if failed := [name for name, values in found.items() if "error" in values]:
        print(f"Error: {len(failed)} of {len(found)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
