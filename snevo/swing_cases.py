"""The fixed list of candidates that holds the swing prediction to transients: each case file names its chip and its
candidates, and this generator writes their pre-layout startup transients at the seven 27 C corners into the same
file, with the digest of what made them.

Each candidate's record and netlists come from snevo.sizing and snevo.netlist as a confirmation makes them, with the
tile's lead model, and its runs go to build/CHIP/swing_cases/NAME/. The digest covers the bench's templates, the
model lines of the corners, and the code of the spirals, the tile's leads, the netlists, the bench's reading and the
devices, so a case file whose transients are stale no longer matches it.

    python -m snevo.swing_cases tests/cases/swing_CHIP.json -j 6
"""

import argparse
import concurrent.futures
import hashlib
import json
import statistics
import sys
from pathlib import Path

from . import batch, config, models, netlist, sizing, spiral, swing

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ("startup.sp.j2", "ring.j2", "startup_measure.j2", "spiral_models.spice.j2", "tile_leads.spice.j2",
             "esilro_core.spice.j2")
CODE = ("snevo/spiral.py", "snevo/tile.py", "snevo/netlist.py", "snevo/startup_post.py", "snevo/device.py",
        "snevo/layout/core.py")
FIGURES = ("osc", "swing_mv", "freq_mhz", "idd_ua")
SIZES = {"device": str, "length_um": float, "finger_width_um": float, "fingers": int, "mim_units": int, "l1": dict,
         "l2": dict}
GEOMETRY = {"outer_um": float, "turns": int, "width_um": float, "spacing_um": float}


class CaseError(ValueError):
    """A case file or candidate that is missing or garbled."""


def digest():
    """SHA-256 of the bench templates, the model lines of the 27 C corners and the code that the transients and the
    prediction's devices depend on."""
    hashed = hashlib.sha256()
    for name in TEMPLATES:
        hashed.update((netlist.TEMPLATES / name).read_bytes())
    for corner in sizing.room_corners():
        hashed.update("\n".join(models.lines(corner)).encode())
    for name in CODE:
        hashed.update((ROOT / name).read_bytes())
    return hashed.hexdigest()


def typed(entry, wanted, where):
    """Every key of wanted in entry, of its type; an int stands for a float."""
    if not isinstance(entry, dict):
        raise CaseError(f"{where} is not a table")
    for key, kind in wanted.items():
        value = entry.get(key)
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise CaseError(f"{where}: {key} = {value!r} is not a {kind.__name__}")


def candidate_of(entry, where):
    """A sizing.Candidate from a case's sizes, every key present and of its type."""
    typed(entry, SIZES, where)
    for name in ("l1", "l2"):
        typed(entry[name], GEOMETRY, f"{where}: {name}")
    try:
        return sizing.Candidate(entry["device"], float(entry["length_um"]), float(entry["finger_width_um"]),
                                entry["fingers"], entry["mim_units"], spiral.Geometry(**entry["l1"]),
                                spiral.Geometry(**entry["l2"]))
    except (TypeError, spiral.SpiralError) as error:
        raise CaseError(f"{where}: a spiral's geometry is garbled: {error}") from None


def load(path):
    """(chip name, {name: (Candidate, case)}) of a case file, every candidate's sizes checked."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise CaseError(f"no case file at {path}") from None
    except json.JSONDecodeError as error:
        raise CaseError(f"{path} is not JSON: {error}") from None
    if not isinstance(found, dict) or not isinstance(found.get("chip"), str) or not isinstance(found.get("cases"), dict):
        raise CaseError(f"{path} names no chip or holds no cases")
    if not found["cases"]:
        raise CaseError(f"{path} holds no case")
    return found["chip"], {name: (candidate_of(case, f"{path}: case {name}"), case)
                           for name, case in found["cases"].items()}


def transients_of(case, where):
    """{corner: figures} of a case's transients at every 27 C corner, each figure a number and osc 0 or 1."""
    runs = case.get("transients")
    if not isinstance(runs, dict):
        raise CaseError(f"{where} holds no transients")
    found = {}
    for corner in sizing.room_corners():
        figures = runs.get(corner.name)
        if not isinstance(figures, dict) or figures.get("osc") not in (0, 1):
            raise CaseError(f"{where} has no run at {corner.name} with osc 0 or 1")
        wanted = FIGURES if figures["osc"] else ("osc", "idd_ua")
        for name in wanted:
            if not isinstance(figures.get(name), (int, float)) or isinstance(figures.get(name), bool):
                raise CaseError(f"{where}: {name} at {corner.name} is not a number")
        found[corner.name] = figures
    return found


def errors(predicted, transients):
    """{corner: predicted less simulated swing in mV} at every corner of the transients. Both dead is 0; a corner
    where one starts and the other does not, or where the prediction did not settle, is None."""
    if set(predicted) != set(transients):
        raise CaseError(f"the prediction's corners {sorted(predicted)} are not the transients' {sorted(transients)}")
    found = {}
    for corner, run in transients.items():
        state = predicted[corner]["state"]
        if state == swing.SETTLED and run["osc"]:
            found[corner] = predicted[corner]["swing_mv"] - run["swing_mv"]
        elif state == swing.DEAD and not run["osc"]:
            found[corner] = 0.0
        else:
            found[corner] = None
    return found


def worst_error(found):
    """(corner, error) of the largest error in size, the first corner without one where there is such."""
    if not found:
        raise CaseError("no error to take the worst of")
    for corner, value in found.items():
        if value is None:
            return corner, None
    corner = max(found, key=lambda key: abs(found[key]))
    return corner, found[corner]


def beyond(found, over, under):
    """[(corner, error)] of the errors above over or under -under, and of the corners without one."""
    return [(corner, value) for corner, value in found.items() if value is None or not -under <= value <= over]


def _run(job):
    name, deck, corner, folder = job
    return name, corner.name, batch.run_one((deck, corner, folder, None))


def generate(path, jobs):
    """Write each case's transients and the digest into the case file at path."""
    path = Path(path)
    chip_name, cases = load(path)
    chip = config.load(ROOT / "configs" / f"{chip_name}.yaml")
    build = ROOT / "build" / chip_name
    work = []
    for name, (candidate, _) in cases.items():
        folder = build / "swing_cases" / name
        folder.mkdir(parents=True, exist_ok=True)
        record = sizing.build_record(chip, candidate, build / "device")
        (folder / "sizing.json").write_text(json.dumps(record, indent=2) + "\n")
        # The decks name their netlists from the project root
        relative = folder.relative_to(ROOT)
        netlist.write_all(str(relative / "sizing.json"), str(relative))
        work += [(name, folder / "bench/startup.sp", corner, folder / "batch" / corner.name) for corner in sizing.room_corners()]

    found = {name: {} for name in cases}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for done, (name, corner, figures) in enumerate(pool.map(_run, work), 1):
            if "error" in figures:
                raise CaseError(f"the run of {name} at {corner} failed: {figures['error']}")
            found[name][corner] = {key: figures[key] for key in FIGURES if key in figures}
            print(f"{name} at {corner}: {figures.get('swing_mv')} mV ({done} of {len(work)})", flush=True)

    text = json.loads(path.read_text())
    for name in cases:
        text["cases"][name]["transients"] = found[name]
    text["digest"] = digest()
    path.write_text(json.dumps(text, indent=1) + "\n")


def report(path, folder=None):
    """The screen's and the record's prediction against the case file's transients: each case's worst error, and
    per corner the median and the worst, in mV, as a markdown text. folder holds the device runs, the chip's
    build/CHIP/device by default."""
    chip_name, cases = load(path)
    chip = config.load(ROOT / "configs" / f"{chip_name}.yaml")
    folder = folder or ROOT / "build" / chip_name / "device"
    names = [corner.name for corner in sizing.room_corners()]
    found = {"screen": {}, "record": {}}
    for name, (candidate, case) in cases.items():
        runs = transients_of(case, f"{path}: case {name}")
        found["screen"][name] = errors(sizing.screen_swing(chip, candidate, folder, names), runs)
        found["record"][name] = errors(sizing.record_swing(chip, candidate, folder, names), runs)

    def cell(value):
        return "none" if value is None else f"{value:+.1f}"

    lines = [f"# Swing prediction against the transients of {path}", "",
             "Predicted less simulated swing in mV; none where one starts and the other does not, or the prediction "
             "did not settle.", "", "| case | screen's worst | record's worst |", "|---|---|---|"]
    for name in cases:
        screen, record = (worst_error(found[which][name]) for which in ("screen", "record"))
        lines.append(f"| {name} | {cell(screen[1])} at {screen[0]} | {cell(record[1])} at {record[0]} |")
    lines += ["", "| corner | screen's median | screen's worst | record's median | record's worst | cases without one |",
              "|---|---|---|---|---|---|"]
    for corner in names:
        row = [corner]
        for which in ("screen", "record"):
            values = [one[corner] for one in found[which].values() if one[corner] is not None]
            row += [cell(statistics.median(values)) if values else "none",
                    cell(max(values, key=abs)) if values else "none"]
        row.append(str(sum(one[corner] is None for one in found["screen"].values())))
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cases", help="a case file, tests/cases/swing_CHIP.json")
    parser.add_argument("-j", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--errors", action="store_true", help="print the prediction's errors against the file's "
                        "transients in place of making them")
    args = parser.parse_args(argv)
    try:
        if args.errors:
            print(report(args.cases), end="")
        else:
            generate(args.cases, args.j)
    except (CaseError, config.ConfigError, sizing.SizingError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
