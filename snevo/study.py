"""Short studies of the design-review cases: variants of the sizing record and its startup bench, at each corner.

Each case writes its own core schematic, spiral models and deck under build/study/CASE/ and runs the pre-layout
startup bench there, one ngspice thread per run.
"""

import argparse
import concurrent.futures
import copy
import json
from pathlib import Path

from . import bench, netlist, spiral

# PLAN'S STARTING POINT, as the architecture gives it
PLAN = {
    "device": "sky130_fd_pr__nfet_03v3_nvt", "length_um": 0.5, "finger_width_um": 10.0, "fingers": 40, "dummies": 1,
    "mim": {"width_um": 10.0, "length_um": 10.0, "units": 0},
    "spirals": {"l1": {"outer_um": 500.0, "turns": 6, "width_um": 34.0, "spacing_um": 2.0},
                "l2": {"outer_um": 700.0, "turns": 15, "width_um": 18.0, "spacing_um": 2.0}},
}
NO_RESISTANCE = 1e-3
SUBSTRATE_OHM = 60.0  # each half plate, the low end of the review's estimate for the whole 700 um plate


def figures(geometry, shielded=True, crossing=True, plate_ohm=None):
    """A spiral's model figures with parts of the model switched off, as older plans had them."""
    shape = spiral.Geometry(**geometry)
    model = spiral.model(shape)
    found = model.figures(300e6)
    found["capacitance_pf"] = spiral.plate_capacitance(shape, shielded) * 1e12
    if not crossing:
        found["resistance_ohm"] = spiral.stack_sheet() * shape.length_um / shape.width_um
    found["shield_ohm"] = model.shield_ohm if plate_ohm is None else plate_ohm
    return found


def plan(base, load_pf=0.0, plate_ohm=NO_RESISTANCE, crossing=False):
    record = copy.deepcopy(base) | copy.deepcopy(PLAN)
    record["spiral_models"] = {name: figures(geometry, shielded=False, crossing=crossing, plate_ohm=plate_ohm)
                               for name, geometry in PLAN["spirals"].items()}
    record["gate_load"] = {"capacitance_pf": load_pf, "resistance_kohm": 1e9}
    return record


def design(base, fingers=None, resistance_scale=1.0):
    record = copy.deepcopy(base)
    if fingers:
        record["fingers"] = fingers
    for figures_of in record["spiral_models"].values():
        figures_of["resistance_ohm"] *= resistance_scale
    return record


def cases(base):
    return {
        "plan": plan(base),
        "plan_gate_load_3pf": plan(base, load_pf=3.0),
        "plan_substrate_60ohm": plan(base, plate_ohm=SUBSTRATE_OHM),
        "plan_crossings": plan(base, crossing=True),
        "design": design(base),
        "design_third_width": design(base, fingers=2 * round(base["fingers"] / 6)),
        "design_spiral_r_doubled": design(base, resistance_scale=2.0),
    }


def write(record, folder):
    """Core schematic, spiral models and startup deck of one case; returns the deck."""
    folder = Path(folder)
    core = netlist.write(folder / "esilro_core.spice", netlist.render("esilro_core.spice.j2", sizing=record, sizing_path=str(folder)))
    spirals = netlist.write(folder / "spiral_models.spice", netlist.render("spiral_models.spice.j2", sizing=record, sizing_path=str(folder)))
    deck = netlist.startup_deck(record, str(folder), core.resolve().relative_to(bench.ROOT), spirals.resolve().relative_to(bench.ROOT))
    return netlist.write(folder / "startup.sp", deck)


def run(names, corners, sizing_path, jobs):
    base = json.loads(Path(sizing_path).read_text())
    chosen = {name: record for name, record in cases(base).items() if not names or name in names}
    runs = []
    for name, record in chosen.items():
        deck = write(record, bench.ROOT / "build/study" / name)
        runs += [(name, corner, deck) for corner in corners]
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        found = list(pool.map(_one, runs))
    columns = ("osc", "swing_mv", "freq_mhz", "t90_us", "t90_kick_us", "idd_ua")
    print("| case | corner | " + " | ".join(columns) + " |")
    print("|---" * (len(columns) + 2) + "|")
    for (name, corner, _), values in zip(runs, found):
        print(f"| {name} | {corner} | " + " | ".join(f"{values[key]:.4g}" if key in values else "none" for key in columns) + " |")


def _one(job):
    name, corner, deck = job
    return bench.startup(deck, corner, 0.1, deck.parent / corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="case names; all when none is given")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--sizing", default="build/teg/sizing.json")
    parser.add_argument("-j", type=int, default=2, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    run(args.cases, args.corners.split(","), args.sizing, args.j)


if __name__ == "__main__":
    main()
