"""The two-stage startup and vmin benches against their one-stage forms on the extracted core, outside CI.

The one-stage startup bench runs every transient to 1.2 us, and the one-stage vmin bench runs each bisection step
to 1.2 us, as both benches did before the short stage. Both forms are written here from the same sizing record and
run on every startup run that the sign-off makes for the five corners, the 40 mismatch samples at ss, S1, S2, P1
and P2, and on the vmin session at each corner. A figure that moves more than its tolerance is a miss, and so is a
run that fails in either form.
"""

import argparse
import concurrent.futures
import dataclasses
import resource
import sys
from pathlib import Path

from . import bench, corners, models, netlist, record, startup_post, tile, vmin

# TOLERANCES
SWING_MV = 0.5
FREQUENCY_MHZ = 0.5
T90_SHARE = 0.02
VMIN_STEPS = 1

# SIGN-OFF RUNS OF THE STARTUP ROWS
CONFIGURATION = ("tt", "ss", "ff", "ss_high", "ff_high")
SAMPLED = "ss"
SAMPLES = 40
STRETCH_VDD = 0.06
STRETCH_TEMPS = (-40, 85)
FORMS = ("one_stage", "two_stage")


class CompareError(RuntimeError):
    """Inputs that the comparison cannot run with."""


def startup_cases():
    """(label, Corner, seed) of each startup run of rows B1 to B5 at ss, S1, S2, P1 and P2, at the sign-off's seeds."""
    found = [(name, corners.BY_NAME[name], None) for name in CONFIGURATION]
    sampled = corners.BY_NAME[SAMPLED]
    found += [(f"{SAMPLED} sample {seed}", sampled, seed) for seed in range(1, SAMPLES + 1)]
    for name in CONFIGURATION:
        base = corners.BY_NAME[name]
        found.append((f"{name} 60 mV", dataclasses.replace(base, name=f"{name}_60mv", vdd=STRETCH_VDD), None))
        for temp in STRETCH_TEMPS:
            label = f"{name} {temp:g} C" + (" (P1)" if name == "ss_high" and temp == -40 else "")
            found.append((label, dataclasses.replace(base, name=f"{name}_{temp:g}c", temp=temp), None))
    hot = corners.BY_NAME["ff_high"]
    found.append(("ff_high 85 C 60 mV (P2)", dataclasses.replace(hot, name="ff_high_85c_60mv", temp=85, vdd=STRETCH_VDD), None))
    return found


def write_decks(sizing_path, folder):
    """The one-stage and two-stage startup and vmin decks of one record, {form: {bench: path}}."""
    sizing, folder = record.load(sizing_path), Path(folder)
    built = Path(sizing_path).parent
    core, spirals, leads = (built / "netlist" / name for name in ("esilro_core.spice", "spiral_models.spice", "tile_leads.spice"))
    if missing := [str(path) for path in (core, spirals, leads) if not path.is_file()]:
        raise CompareError(f"no {', '.join(missing)}; run make netlist first")
    coupling = tile.coupling(netlist.tile_plan(sizing), sizing)
    if not all(path.resolve().is_relative_to(bench.ROOT) for path in (core, spirals, leads)):
        raise CompareError(f"the netlists beside {sizing_path} are outside the project, and the decks name them from its root")
    names = [str(path.resolve().relative_to(bench.ROOT)) for path in (core, spirals, leads)]
    decks = {}
    for form in FORMS:
        decks[form] = {}
        for name in ("startup", "vmin"):
            text = netlist.bench_deck(f"{name}.sp.j2", sizing, str(sizing_path), *names, coupling, staged=form == "two_stage")
            decks[form][name] = netlist.write(folder / form / f"{name}.sp", text)
    return decks


def _cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_startup(job):
    """{form: figures} of one case in both forms, with the CPU time of each; a failed run has only "error"."""
    label, corner, seed, decks, core, folder = job
    found = {}
    for form in FORMS:
        start = _cpu()
        try:
            found[form] = bench.startup(decks[form]["startup"], corner, corner.vdd, Path(folder) / form, seed=seed, core=core,
                                        staged=form == "two_stage")
        except (models.ModelError, startup_post.PostError, OSError) as error:
            found[form] = {"error": str(error)}
        found[form]["cpu_s"] = _cpu() - start
    return found


def run_vmin(job):
    """{form: {"vmin_mv", "cpu_s"}} of the vmin session at one corner in both forms."""
    corner, decks, core, folder = job
    found = {}
    for form in FORMS:
        start = _cpu()
        try:
            header = models.header(corner, vmin.HIGH_MV * 1e-3)
            session = vmin.Session(vmin.session_deck(decks[form]["vmin"], header, core), Path(folder) / form)
            try:
                found[form] = {"vmin_mv": vmin.measure(session, report=lambda line: None)[0]}
            finally:
                session.close()
        except (vmin.VminError, models.ModelError, OSError) as error:
            found[form] = {"error": str(error)}
        found[form]["cpu_s"] = _cpu() - start
    return found


# JUDGEMENT

def startup_misses(old, new):
    """Why two runs of one case disagree beyond the tolerances, as short phrases; an empty list where they agree."""
    if "error" in old or "error" in new:
        return [f"failed: {old.get('error') or new.get('error')}"]
    missed = []
    if old["osc"] != new["osc"]:
        missed.append(f"osc {old['osc']:g} against {new['osc']:g}")
    if abs(new["swing_mv"] - old["swing_mv"]) > SWING_MV:
        missed.append(f"swing moved {new['swing_mv'] - old['swing_mv']:+.3f} mV")
    for name in ("freq_mhz", "t90_us"):
        if (name in old) != (name in new):
            missed.append(f"{name} printed by one form only")
    if "freq_mhz" in old and "freq_mhz" in new and abs(new["freq_mhz"] - old["freq_mhz"]) > FREQUENCY_MHZ:
        missed.append(f"frequency moved {new['freq_mhz'] - old['freq_mhz']:+.3f} MHz")
    if "t90_us" in old and "t90_us" in new and abs(new["t90_us"] - old["t90_us"]) > T90_SHARE * old["t90_us"]:
        missed.append(f"t90 moved {100 * (new['t90_us'] / old['t90_us'] - 1):+.2f}%")
    return missed


def vmin_misses(old, new):
    if "error" in old or "error" in new:
        return [f"failed: {old.get('error') or new.get('error')}"]
    step = (vmin.HIGH_MV - vmin.LOW_MV) / 2 ** vmin.STEPS
    if abs(new["vmin_mv"] - old["vmin_mv"]) > VMIN_STEPS * step + 1e-9:
        return [f"Vdd(min) moved {new['vmin_mv'] - old['vmin_mv']:+.3f} mV, more than {VMIN_STEPS} step of {step:.3f} mV"]
    return []


def largest(pairs):
    """{figure: (difference, label)} of the largest absolute difference of each figure over {label: (old, new)},
    t90 as a share of the one-stage figure. Failed runs and figures absent from either form are left out."""
    found = {}
    for label, (old, new) in pairs.items():
        if "error" in old or "error" in new:
            continue
        for name in ("swing_mv", "freq_mhz", "t90_us", "idd_ua", "vmin_mv"):
            if name not in old or name not in new:
                continue
            difference = new[name] - old[name]
            if name == "t90_us":
                difference /= old[name]
            if name not in found or abs(difference) > abs(found[name][0]):
                found[name] = (difference, label)
    return found


# REPORT

def _figure(found, name, form=".2f"):
    return "failed" if "error" in found else format(found[name], form) if name in found else "none"


def report(startup, vmins, misses):
    """The markdown table of both forms, case by case, with the largest differences and the misses."""
    lines = ["# Startup and vmin benches, one stage against two", "",
             "| case | stage | osc | swing mV | freq MHz | t90 us | idd uA | CPU s |", "|---" * 8 + "|"]
    for label, found in startup.items():
        old, new = found["one_stage"], found["two_stage"]
        stage = "failed" if "error" in new else f"{new.get('stage', 0):g}"
        lines.append(f"| {label} | {stage} | " + " | ".join(
            f"{_figure(old, name, form)} / {_figure(new, name, form)}"
            for name, form in (("osc", "g"), ("swing_mv", ".2f"), ("freq_mhz", ".2f"), ("t90_us", ".4f"), ("idd_ua", ".0f"), ("cpu_s", ".1f"))) + " |")
    lines += ["", "| vmin session | Vdd(min) mV | CPU s |", "|---|---|---|"]
    for name, found in vmins.items():
        old, new = found["one_stage"], found["two_stage"]
        lines.append(f"| {name} | {_figure(old, 'vmin_mv', '.3f')} / {_figure(new, 'vmin_mv', '.3f')} | "
                     f"{_figure(old, 'cpu_s', '.1f')} / {_figure(new, 'cpu_s', '.1f')} |")
    every = startup | {f"vmin {name}": found for name, found in vmins.items()}
    pairs = {label: (found["one_stage"], found["two_stage"]) for label, found in every.items()}
    lines += ["", "Largest differences, two stages less one:", ""]
    for name, (difference, label) in largest(pairs).items():
        lines.append(f"- {name}: {100 * difference:+.3f}% at {label}" if name == "t90_us" else f"- {name}: {difference:+.4g} at {label}")
    cpu = {form: sum(found[form]["cpu_s"] for found in every.values()) for form in FORMS}
    lines += ["", f"CPU time of all runs: {cpu['one_stage']:.0f} s one-stage, {cpu['two_stage']:.0f} s two-stage.", ""]
    lines += ["Misses:", ""] + [f"- {label}: {'; '.join(why)}" for label, why in misses.items()] if misses else ["No misses."]
    return "\n".join(lines) + "\n"


def compare(sizing_path, core, folder, jobs, say=print):
    """Run both forms of every case, write the report into the folder and return {label: misses}."""
    folder = Path(folder)
    if not Path(core).is_file():
        raise CompareError(f"no extracted core at {core}; run make extract first")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise CompareError(f"the worker count must be 1 or more, not {jobs!r}")
    decks = write_decks(sizing_path, folder / "decks")
    core = Path(core).resolve()

    # RUNS, the long vmin sessions first
    jobs_vmin = {name: (corners.BY_NAME[name], decks, core, folder / "vmin" / name) for name in CONFIGURATION}
    jobs_startup = {label: (label, corner, seed, decks, core, folder / "startup" / label.replace(" ", "_").replace("(", "").replace(")", ""))
                    for label, corner, seed in startup_cases()}
    startup, vmins = {}, {}
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        futures = {pool.submit(run_vmin, job): ("vmin", name) for name, job in jobs_vmin.items()}
        futures |= {pool.submit(run_startup, job): ("startup", label) for label, job in jobs_startup.items()}
        for future in concurrent.futures.as_completed(futures):
            kind, label = futures[future]
            (vmins if kind == "vmin" else startup)[label] = future.result()
            say(f"{kind} {label} done ({len(startup) + len(vmins)} of {len(futures)})")

    # JUDGEMENT AND REPORT
    startup = {label: startup[label] for label in jobs_startup}
    vmins = {name: vmins[name] for name in jobs_vmin}
    misses = {label: why for label, found in startup.items() if (why := startup_misses(found["one_stage"], found["two_stage"]))}
    misses |= {f"vmin {name}": why for name, found in vmins.items() if (why := vmin_misses(found["one_stage"], found["two_stage"]))}
    (folder / "compare_benches.md").write_text(report(startup, vmins, misses))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizing", help="the chip's sizing.json")
    parser.add_argument("--core", required=True, help="the extracted esilro_core netlist")
    parser.add_argument("--out", required=True, help="the comparison's folder, build/CHIP/compare")
    parser.add_argument("-j", type=int, default=2, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    try:
        misses = compare(args.sizing, args.core, args.out, args.j)
    except (CompareError, record.RecordError, corners.CornerError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"report in {Path(args.out) / 'compare_benches.md'}")
    if misses:
        print(f"Error: {len(misses)} cases differ beyond the tolerances: {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
