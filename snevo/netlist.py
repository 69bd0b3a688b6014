"""Netlists and decks from the sizing record, written with Jinja2."""

import argparse
from pathlib import Path

import jinja2

from . import record, spiral, tile
from .layout import LayoutError

TEMPLATES = Path(__file__).parent / "templates"

# STARTUP BENCH WINDOWS, the long stage
STOP_US = 1.2
LATE_FROM_US = 0.96
PRIOR_FROM_US = 0.72
FLOOR_MV = 50
SETTLE = 0.05
PERIODS = 10

# SHORT STAGE AND VMIN STEPS, in target periods
# The short stage's windows are longer than the vmin step's. The swing is a sampled maximum, and at ff a window of
# 20 periods read up to 0.56 mV under the long stage's 72, where one of 40 read within 0.4 mV.
SHORT_PERIODS = 120
SHORT_WINDOW_PERIODS = 40
VMIN_PERIODS = 100
VMIN_WINDOW_PERIODS = 20

# KICK, the same in every run of both benches
KICK_UA = 20
KICK_DELAY_NS = 1
KICK_WIDTH_NS = 1
KICK_EDGE_NS = 0.1
KICK_FROM_NS = 2


def render(name, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(name).render(**values)


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def scaled_settle(window_us):
    """The settle tolerance for windows of another length, the same change per period as the long stage's."""
    return SETTLE * window_us / (STOP_US - LATE_FROM_US)


def staged_windows(target_mhz, periods, window_periods):
    """Stop, late and prior window starts in us of a run of so many target periods, and its settle tolerance."""
    period_us = 1 / target_mhz
    return {"stop": f"{periods * period_us:.4g}", "late_from": f"{(periods - window_periods) * period_us:.4g}",
            "prior_from": f"{(periods - 2 * window_periods) * period_us:.4g}",
            "settle": f"{scaled_settle(window_periods * period_us):.4g}"}


def measure_values(sizing, staged=True):
    """The window, kick and level settings that the startup and vmin benches take.

    staged=False leaves out the startup bench's short stage and gives the vmin bench the long stage's windows, as
    both benches were before the short stage. Only the bench comparison asks for that.
    """
    target = sizing["target"]["frequency_mhz"]
    kick_end = KICK_DELAY_NS + KICK_WIDTH_NS + 2 * KICK_EDGE_NS
    long_windows = {"stop": STOP_US, "late_from": LATE_FROM_US, "prior_from": PRIOR_FROM_US, "settle": SETTLE}
    # Close the kick window one target period after the kick, before a fast ring has grown out of it
    values = {**long_windows, "floor_mv": FLOOR_MV, "periods": PERIODS, "step": f"{sizing['step_ns']:.4g}",
              "first_to": f"{1 + 1e3 / target:.4g}",
              "noise_uv": f"{min(entry['noise_amplitude_uv'] for entry in sizing['corners'].values()):.4g}",
              "kick_ua": KICK_UA, "kick_delay_ns": KICK_DELAY_NS, "kick_width_ns": KICK_WIDTH_NS,
              "kick_end_ns": f"{kick_end:.4g}", "kick_from_ns": KICK_FROM_NS, "kick_to_ns": f"{kick_end + 1e3 / target:.4g}"}
    if not staged:
        return values | {"vmin": long_windows}
    short = staged_windows(target, SHORT_PERIODS, SHORT_WINDOW_PERIODS)
    return values | {"short_periods": SHORT_PERIODS, "short_stop": short["stop"], "short_late_from": short["late_from"],
                     "short_prior_from": short["prior_from"], "short_settle": short["settle"],
                     "vmin": staged_windows(target, VMIN_PERIODS, VMIN_WINDOW_PERIODS)}


def bench_deck(template, sizing, sizing_path, core, spirals, leads, coupling=None, staged=True):
    """The startup or vmin bench on the given core, spiral and lead netlists, named from the project root, with the
    spirals' magnetic coupling in the tile as {(instance, instance): k}.

    Studies pass leads=None for the ring without the tile, its spirals on the core's ports and uncoupled.
    """
    load = sizing["gate_load"]
    return render(template, sizing_path=sizing_path, core=core, spirals=spirals, leads=leads, vdd=sizing["target"]["vdd_v"],
                  coupling=coupling or {}, load_pf=load["capacitance_pf"], load_kohm=load["resistance_kohm"],
                  **measure_values(sizing, staged))


def tile_plan(sizing):
    try:
        return tile.plan_for(sizing)
    except (tile.TileError, LayoutError) as error:
        raise record.RecordError(f"the tile of the record cannot be planned: {error}") from None


def tile_leads(sizing, sizing_path, plan=None):
    """The lead model's SPICE text, from the tile's plan for this record."""
    values = tile.spice_values(plan or tile_plan(sizing))
    tree = {}
    for name, counts in values["tree"].items():
        terms = [f"{count:.6g}*tree" if metals == ("met2", "met3") else f"{count:.6g}*met2"
                 for metals, count in counts.items()]
        tree[name] = " + ".join(terms)
    sheets = {tile.STACK: "stack", tile.MET4: "met4", tile.MET5: "met5"}
    resistance = {one.name: " + ".join(f"{count:.6g}*{sheets[layers]}" for layers, count in one.squares.items() if count)
                  for one in values["leads"]}
    bars = [("l2a", "trunk_upper"), ("l2b", "trunk_upper"), ("l1a", "trunk_lower"), ("l1b", "trunk_lower")]
    return render("tile_leads.spice.j2", sizing_path=sizing_path, leads=values["leads"], couplings=values["couplings"], resistance=resistance,
                  tree=tree, bars=bars, kit={"met2": tile.MET2_PARAMETER, **spiral.KIT_PARAMETER},
                  tc={"met2": tile.MET2_KIT_COEFFICIENT, **spiral.KIT_COEFFICIENT}, tref=spiral.REFERENCE_C)


def spiral_values(sizing, resistance_scale=1.0):
    """Each spiral's model values, computed here from the record's geometry and never read from the record.

    A change to snevo/spiral.py, a planted fault among them, thus reaches the benches without a new sizing.
    """
    frequency_hz = sizing["prediction"]["crowding_mhz"] * 1e6
    try:
        return {name: spiral.spice_values(spiral.Geometry(**geometry), frequency_hz, resistance_scale)
                for name, geometry in sizing["spirals"].items()}
    except spiral.SpiralError as error:
        raise record.RecordError(f"a spiral of the record cannot be modelled: {error}") from None


def spiral_models(sizing, sizing_path, spirals=None):
    """The spiral models' SPICE text, from spiral_values or from the values given."""
    return render("spiral_models.spice.j2", spirals=spirals or spiral_values(sizing), sizing_path=sizing_path,
                  frequency_hz=sizing["prediction"]["crowding_mhz"] * 1e6, kit=spiral.KIT_PARAMETER,
                  tc=spiral.KIT_COEFFICIENT, tref=spiral.REFERENCE_C)


def write_all(sizing_path, folder):
    """Every netlist and deck of one chip into folder (build/CHIP): paths in decks are from the project root."""
    sizing, folder = record.load(sizing_path), Path(folder)
    core = write(folder / "netlist/esilro_core.spice", render("esilro_core.spice.j2", sizing=sizing, sizing_path=sizing_path))
    spirals = write(folder / "netlist/spiral_models.spice", spiral_models(sizing, sizing_path))
    for name, values in spiral_values(sizing).items():
        write(folder / f"netlist/spiral_{name}.spice", render("spiral_cell.spice.j2", spiral_name=name, values=values, sizing_path=sizing_path))
    plan = tile_plan(sizing)
    leads = write(folder / "netlist/tile_leads.spice", tile_leads(sizing, sizing_path, plan))
    coupling = tile.coupling(plan, sizing)
    write(folder / "netlist/esilro.spice", render("esilro.spice.j2", sizing_path=sizing_path))
    write(folder / "bench/startup.sp", bench_deck("startup.sp.j2", sizing, sizing_path, core, spirals, leads, coupling))
    write(folder / "bench/vmin.sp", bench_deck("vmin.sp.j2", sizing, sizing_path, core, spirals, leads, coupling))
    write(folder / "bench/op.sp", render("op.sp.j2", core=core, vdd=sizing["target"]["vdd_v"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizing")
    parser.add_argument("folder", help="the chip's build folder, relative to the project root")
    args = parser.parse_args(argv)
    write_all(args.sizing, args.folder)


if __name__ == "__main__":
    main()
