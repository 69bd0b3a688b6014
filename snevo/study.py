"""Short studies of the design-review cases and of spiral geometries: variants of the sizing record and its startup
bench, at each corner.

Each case writes its own core schematic, spiral and lead models and deck under build/study/CASE/ and runs the startup
bench there, one ngspice thread per run. --core runs every case on an extracted core in place of its schematic.
"""

import argparse
import concurrent.futures
import copy
import json
from pathlib import Path

from . import bench, netlist, spiral, tile

# PLAN'S STARTING POINT, as the architecture gives it
PLAN = {
    "device": "sky130_fd_pr__nfet_03v3_nvt", "length_um": 0.5, "finger_width_um": 10.0, "fingers": 40, "dummies": 1,
    "mim": {"width_um": 10.0, "length_um": 10.0, "units": 0},
    "spirals": {"l1": {"outer_um": 500.0, "turns": 6, "width_um": 34.0, "spacing_um": 2.0},
                "l2": {"outer_um": 700.0, "turns": 15, "width_um": 18.0, "spacing_um": 2.0}},
}
NO_RESISTANCE = 1e-3
SUBSTRATE_OHM = 60.0  # each half plate, the low end of the review's estimate for the whole 700 um plate
# met4 to bare substrate by area and edge, as the plan took the plate (Magic's defaultareacap and defaultperimeter)
PLAN_AREA = 8.42e-18
PLAN_EDGE = 36.68e-18


def plan_values(geometry, plate_ohm, crossing):
    """A spiral of the plan as older plans had it: DC loss, plate over bare substrate, crossing optional."""
    shape = spiral.Geometry(**geometry)
    values = spiral.spice_values(shape, 0.0)
    values["half_plate_pf"] = shape.length_um * (shape.width_um * PLAN_AREA + 2 * PLAN_EDGE) / 2 * 1e12
    values["shield_ohm"] = plate_ohm
    if not crossing:
        values["underpass_squares"] = 0.0
    return values


def plan(base, load_pf=0.0, plate_ohm=NO_RESISTANCE, crossing=False):
    record = copy.deepcopy(base) | copy.deepcopy(PLAN)
    record["gate_load"] = {"capacitance_pf": load_pf, "resistance_kohm": 1e9}
    return record, {name: plan_values(geometry, plate_ohm, crossing) for name, geometry in PLAN["spirals"].items()}


def design(base, fingers=None, resistance_scale=1.0, spirals=None):
    record = copy.deepcopy(base)
    if fingers:
        record["fingers"] = fingers
    if spirals:
        record["spirals"] = copy.deepcopy(spirals)
    return record, netlist.spiral_values(record, resistance_scale)


def cases(base):
    return {
        "plan": plan(base),
        "plan_gate_load_3pf": plan(base, load_pf=3.0),
        "plan_substrate_60ohm": plan(base, plate_ohm=SUBSTRATE_OHM),
        "plan_crossings": plan(base, crossing=True),
        "design": design(base),
        "design_without_leads": design(base),
        "design_uncoupled": design(base),
        "design_wired_alike": design(base),
        "design_third_width": design(base, fingers=2 * round(base["fingers"] / 6)),
        "design_spiral_r_doubled": design(base, resistance_scale=2.0),
    }


def pair(text):
    """L1 and L2 as outer,turns,width,spacing in um each, split by a slash, as a record's spirals."""
    try:
        shapes = [shape.split(",") for shape in text.split("/")]
        return {name: {"outer_um": float(outer), "turns": int(turns), "width_um": float(width), "spacing_um": float(spacing)}
                for name, (outer, turns, width, spacing) in zip(("l1", "l2"), shapes, strict=True)}
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not outer,turns,width,spacing/outer,turns,width,spacing") from None


def pair_name(spirals):
    return "spirals_" + "_".join(f"{shape['outer_um']:g}-{shape['turns']}-{shape['width_um']:g}" for shape in spirals.values())


# Tile variants by case name: no tile, the tile's leads with no magnetic coupling, and l2b and l1b wired P to N like
# their mirrored neighbours, which flips the sign of each coupling between one of them and another spiral
WITHOUT_LEADS = "design_without_leads"
UNCOUPLED = "design_uncoupled"
WIRED_ALIKE = "design_wired_alike"
REVERSED = {"l2b", "l1b"}


def write(case, folder):
    """Core schematic, spiral and lead models and startup deck of one case; returns the deck."""
    record, spirals = case
    folder = Path(folder)
    core = netlist.write(folder / "esilro_core.spice", netlist.render("esilro_core.spice.j2", sizing=record, sizing_path=str(folder)))
    models = netlist.write(folder / "spiral_models.spice", netlist.spiral_models(record, str(folder), spirals))
    leads, coupling = None, None
    if folder.name != WITHOUT_LEADS:
        plan = netlist.tile_plan(record)
        leads = netlist.write(folder / "tile_leads.spice", netlist.tile_leads(record, str(folder), plan)).resolve().relative_to(bench.ROOT)
        coupling = tile.coupling(plan, record)
        if folder.name == UNCOUPLED:
            coupling = {pair: 0.0 for pair in coupling}
        if folder.name == WIRED_ALIKE:
            coupling = {pair: -k if len(REVERSED & set(pair)) == 1 else k for pair, k in coupling.items()}
    deck = netlist.bench_deck("startup.sp.j2", record, str(folder), core.resolve().relative_to(bench.ROOT),
                              models.resolve().relative_to(bench.ROOT), leads, coupling)
    return netlist.write(folder / "startup.sp", deck)


def run(chosen, corners, jobs, core=None):
    runs = []
    for name, case in chosen.items():
        deck = write(case, bench.ROOT / "build/study" / name)
        runs += [(name, corner, deck, core) for corner in corners]
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        found = list(pool.map(_one, runs))
    columns = ("osc", "swing_mv", "freq_mhz", "t90_us", "growth_ns", "idd_ua")
    print("| case | corner | " + " | ".join(columns) + " |")
    print("|---" * (len(columns) + 2) + "|")
    for (name, corner, _, _), values in zip(runs, found):
        print(f"| {name} | {corner} | " + " | ".join(f"{values[key]:.4g}" if key in values else "none" for key in columns) + " |")


def _one(job):
    name, corner, deck, core = job
    return bench.startup(deck, corner, 0.1, deck.parent / corner, core=core)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="case names; all when none is given")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--sizing", required=True, help="a chip's build/CHIP/sizing.json")
    parser.add_argument("--core", help="an extracted esilro_core netlist in place of each case's schematic")
    parser.add_argument("--spirals", type=pair, action="append", default=[],
                        help="a case with other spirals, L1/L2 as outer,turns,width,spacing each; repeat for more")
    parser.add_argument("-j", type=int, default=2, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    base = json.loads(Path(args.sizing).read_text())
    found = cases(base)
    spirals = {pair_name(shapes): design(base, spirals=shapes) for shapes in args.spirals}
    chosen = {name: case for name, case in found.items() if name in args.cases} | spirals
    if not args.cases and not spirals:
        chosen = found
    run(chosen, args.corners.split(","), args.j, Path(args.core).resolve() if args.core else None)
    frequency_hz = base["prediction"]["crowding_mhz"] * 1e6
    for name, (record, _) in spirals.items():
        for which, shape in record["spirals"].items():
            found = spiral.figures(spiral.Geometry(**shape), frequency_hz)
            print(f"{name} {which}: L {found['inductance_nh']:.2f} nH, R {found['resistance_ohm']:.2f} ohm, "
                  f"C {found['capacitance_pf']:.2f} pF, Q {found['quality']:.2f}, self-resonance {found['self_resonance_mhz']:.0f} MHz")


if __name__ == "__main__":
    main()
