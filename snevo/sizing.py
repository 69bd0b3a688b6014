"""Sizing of the ESILRO from the chip file alone: device, length, finger width and count, both spirals and the MIM
bank, screened by the (C7) prediction over the search's nine corners, ranked on the start-up source voltage, and the
best confirmed with startup transients at every corner and a Vdd(min) bisection at its predicted worst corner."""

import argparse
import dataclasses
import itertools
import json
import math
import multiprocessing
import re
from pathlib import Path

from scipy.optimize import brentq

from . import config, corners, device, models, predict, spiral, swing, theory

# DESIGN SPACE
FINGER_WIDTHS_UM = (20.0, 30.0, 40.0)
FINGER_COUNTS = tuple(range(16, 81, 8))
DUMMIES = 1
# Lengths from the kit's least for the device to twice it, at this many points rounded down to 10 nm
LENGTH_POINTS = 5
LENGTH_SPAN = 2.0
MIM_UNIT_UM = 10.0
MIM_UNITS = (0, 1, 2, 4)
OUTER_FROM_UM = 300.0
OUTER_STEP_UM = 50.0
TURNS = range(2, 15)
WIDTH_STEP_UM = 4.0
# Wider traces put fcrit well under the oscillation, where the first-order crowding term no longer holds
WIDTH_TO_UM = 28.0
# One spiral a bin of inductance, the one with the highest Q at the target
INDUCTANCE_BIN = 1.2

# TARGETS
SWING_MV = 185.0
BAND_NARROWING = 0.10
T90_US = 1.0
RESONANCE_RATIO = 2.0
# The swing prediction's allowance, the most that the screen's prediction rose above the pre-layout transients of the
# fixed list at the 27 C corners (8.3 mV, tests/cases/swing_CHIP.json, doc/sizing.md, section Swing prediction), and
# the most that it may fall under them. The screen guards against the first; the second only costs candidates.
SWING_ALLOWANCE_MV = 10.0
SWING_UNDER_MV = 30.0
# The screen's lead table's representative core, fingers of the widest width at the device's least length
TABLE_FINGERS = 48
TABLE_MIM_UNITS = 1
# Weight of a shortfall at 27 C against one at -40 C or 85 C, when no candidate meets the targets
ROOM_WEIGHT = 3.0
ROOM_C = 27.0

# Corners at which Vdd(min) is taken, as the specification's B6 names them
VMIN_CORNERS = ("tt", "ss", "ff")
# Drawable candidates confirmed after the best of each group, those predicted to start at all nine corners and those
# at the 27 C corners only. A confirmation ends mostly in the short stage, about 60 s of CPU for nine runs.
FALLBACKS = 2

# The screen's strap and drain leads, one stage's, in squares of the met4 and met5 stack. The tile's plans gave 0.17 to
# 0.24 ohm typical at 27 C over cores of 40 to 80 fingers and L1 of 300 to 600 um, so the screen takes 14 squares,
# 0.24 ohm, and the record takes the drawn plan's own.
SCREEN_LEAD_SQUARES = 14.0

# MIM capacitance per um2 by the kit's cap corner (sw_cap_mim_ca)
MIM_AREA_F_PER_UM2 = {"typical": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
SHEETS = {"typical": spiral.TYPICAL, "high": spiral.HIGH, "low": spiral.LOW}


class SizingError(RuntimeError):
    """A chip file that leaves nothing to search, or a search that cannot run."""


# DEVICES

def kit_lengths(name):
    """Lengths to try for a device, in um: from the least that the kit's bins hold for a finger, up to twice that."""
    text = (models.library().parent / "continuous/models_fet.spice").read_text()
    body = re.search(rf"(?ms)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    if not body:
        raise SizingError(f"the kit has no device {name}")
    bins = [tuple(float(value) * 1e6 for value in found)
            for found in re.findall(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s*\n\+\s*wmax\s*=\s*(\S+)", body[0])]
    usable = [(low, high) for low, high, narrow, wide in bins if narrow <= min(FINGER_WIDTHS_UM) and wide >= max(FINGER_WIDTHS_UM)]
    if not usable:
        raise SizingError(f"no bin of {name} holds fingers of {min(FINGER_WIDTHS_UM):g} to {max(FINGER_WIDTHS_UM):g} um")
    least = min(low for low, _ in usable)
    most = min(max(high for _, high in usable), LENGTH_SPAN * least)
    step = (most - least) / (LENGTH_POINTS - 1)
    # Take 5 nm off before rounding to 10 nm, so that the longest stays inside the bin's lmax
    return sorted({round(least + index * step - 0.005, 2) if index else round(least, 2) for index in range(LENGTH_POINTS)})


def process_temperatures():
    """The process and temperature pairs of the search's corners, each once: what a device geometry is run at."""
    return sorted({(corner.process, corner.temp) for corner in corners.SEARCH})


def parallel(function, work, jobs):
    """function over work in jobs processes, in order; in this process where jobs is 1."""
    if jobs > 1:
        # One item a task, since the items differ in cost and a chunk of the dearest ones would finish alone
        with multiprocessing.get_context("spawn").Pool(jobs) as pool:
            return pool.map(function, work, chunksize=1)
    return [function(one) for one in work]


def _characterise(job):
    """One finger's figures, or {"error": why} where the method cannot read the device there."""
    try:
        return device.characterise(*job)
    except device.DeviceError as error:
        return {"error": str(error)}


def _grid(job):
    """One finger's DC grid, or {"error": why} where ngspice cannot give it."""
    try:
        return device.characterise_grid(*job)
    except device.DeviceError as error:
        return {"error": str(error)}


def grids_of(keys, folder, jobs=1, pairs=None):
    """{(device, length, width): {(process, temp): Grid}} of each geometry at the search's process and temperature
    pairs, or those given; a grid that cannot be run fails the search."""
    pairs = pairs or process_temperatures()
    work = [(name, width, length, process, str(folder), temp) for name, length, width in keys for process, temp in pairs]
    found = {key: {} for key in keys}
    for (name, width, length, process, _, temp), grid in zip(work, parallel(_grid, work, jobs)):
        if isinstance(grid, dict):
            raise SizingError(f"no DC grid of {name} {width:g} x {length:g} um at {process}, {temp:g} C: {grid['error']}")
        found[(name, length, width)][(process, temp)] = grid
    return found


def characterise_all(chip, folder, jobs=1):
    """{(device, length, width): {(process, temp): finger}} at every process and temperature of the search."""
    vdd = chip["supply"]["nominal_v"]
    keys = [(name, length, width) for name in chip["devices"] for length in kit_lengths(name) for width in FINGER_WIDTHS_UM]
    work = [(name, width, length, process, vdd, str(folder), temp)
            for name, length, width in keys for process, temp in process_temperatures()]
    results = parallel(_characterise, work, jobs)
    found, excluded = {key: {} for key in keys}, {}
    for (name, width, length, process, _, _, temp), result in zip(work, results):
        if "error" in result:
            excluded[f"{name} {width:g} x {length:g} um at {process}, {temp:g} C"] = result["error"]
        found[(name, length, width)][(process, temp)] = result
    # A geometry that cannot be read at one corner leaves the search, and the report names it
    usable = {key: fingers for key, fingers in found.items() if not any("error" in one for one in fingers.values())}
    if not usable:
        raise SizingError(f"no device geometry can be characterised at every corner: {excluded}")
    return usable, excluded


# SPIRALS

def spiral_options(chip, target_hz):
    """Geometries within the chip's limits that meet the self-resonance rule, one a bin of inductance."""
    limits = chip["spirals"]
    spacing = spiral.CALIBRATED_SPACING_UM
    if spacing < limits["min_spacing_um"]:
        raise SizingError(f"the spiral model holds at {spacing:g} um spacing only, under the chip's least of "
                          f"{limits['min_spacing_um']:g} um")
    best = {}
    outers = [OUTER_FROM_UM + step * OUTER_STEP_UM
              for step in range(int((limits["max_outer_um"] - OUTER_FROM_UM) / OUTER_STEP_UM + 1e-9) + 1)]
    widths = [limits["min_width_um"] + step * WIDTH_STEP_UM
              for step in range(int((WIDTH_TO_UM - limits["min_width_um"]) / WIDTH_STEP_UM + 1e-9) + 1)]
    for outer, turns, width in itertools.product(outers, TURNS, widths):
        geometry = spiral.Geometry(outer, turns, width, spacing)
        try:
            one = spiral.model(geometry, target_hz, spiral.TYPICAL, limits["min_width_um"], spacing)
            spiral.check_resonance(one, target_hz, RESONANCE_RATIO)
        except spiral.SpiralError:
            continue
        key = round(math.log(one.inductance_h * 1e9) / math.log(INDUCTANCE_BIN))
        quality = one.quality(target_hz)
        if key not in best or (quality, -outer) > best[key][0]:
            best[key] = ((quality, -outer), geometry)
    if not best:
        raise SizingError(f"no spiral within the chip file's limits (spirals: max_outer_um = {limits['max_outer_um']:g} um, "
                          f"min_width_um = {limits['min_width_um']:g} um) resonates above {RESONANCE_RATIO:g} times the "
                          f"target of {target_hz / 1e6:g} MHz, so none can reach the band")
    return [geometry for _, geometry in sorted(best.values(), key=lambda entry: spiral.inductance(entry[1]))]


def spiral_at(geometry, corner, frequency_hz):
    """The spiral's model at a corner's res and temperature."""
    return spiral.model(geometry, frequency_hz, SHEETS[corner.res], celsius=corner.temp)


# ONE CANDIDATE

@dataclasses.dataclass(frozen=True)
class Candidate:
    device: str
    length_um: float
    finger_width_um: float
    fingers: int
    mim_units: int
    l1: spiral.Geometry
    l2: spiral.Geometry

    def record(self):
        """The candidate as the sizing record's sizes."""
        return {"device": self.device, "length_um": self.length_um, "finger_width_um": self.finger_width_um,
                "fingers": self.fingers, "dummies": DUMMIES,
                "mim": {"width_um": MIM_UNIT_UM, "length_um": MIM_UNIT_UM, "units": self.mim_units},
                "spirals": {"l1": dataclasses.asdict(self.l1), "l2": dataclasses.asdict(self.l2)}}


def mim_farads(units, cap="typical"):
    return units * MIM_UNIT_UM ** 2 * MIM_AREA_F_PER_UM2[cap]


def stage_of(chip, finger, fingers, mim_units, l1, l2, cap, leads_ohm):
    """One stage at a corner, from one finger's figures, the spiral models and the leads' resistance there.

    The spiral model holds one series R, with the crowding term in it, at DC as well, so the drop takes L1's R as the
    benches do."""
    gate_f = fingers * finger["cgg_ff"] * 1e-15
    node_f = gate_f + mim_farads(mim_units, cap) + l2.capacitance_f / 2 + chip["gate_load"]["capacitance_pf"] * 1e-12
    drain_f = (l1.capacitance_f + l2.capacitance_f) / 2
    return predict.Stage(device.parameters_of(finger), fingers, l1, l2, node_f, drain_f,
                         fingers * finger["cgd_ff"] * 1e-15, 1e-3 / chip["gate_load"]["resistance_kohm"],
                         l1.resistance_ohm + leads_ohm)


def leads_at(squares, corner):
    """Ohms of leads given as {layers: squares} at the corner's res and temperature."""
    from . import tile

    return sum(count * tile.sheet_of(layers, SHEETS[corner.res], corner.temp) for layers, count in squares.items())


def screen_leads_ohm(corner):
    """Ohms of the screen's SCREEN_LEAD_SQUARES at the corner."""
    return leads_at({"stack": SCREEN_LEAD_SQUARES}, corner)


def drawn_leads(candidate):
    """{layers: squares} of one stage's strap and drain leads in the candidate's tile, the mean of both stages."""
    from . import tile

    found = {}
    leads = {lead.name: lead for lead in tile.model(tile.plan_for(candidate.record()))[0]}
    for name in ("vdd_l1a", "d1_l1a", "vdd_l1b", "d2_l1b"):
        for layers, count in leads[name].squares.items():
            found[layers] = found.get(layers, 0.0) + count / 2
    return found


def vdd_min(stage, high):
    """(C7) Vdd(min) in V by bracketing between 1 mV and high, where the margin is known to be positive."""
    return brentq(stage.margin_c7, predict.SEARCH_FROM_V, high, xtol=1e-6)


def supply_current(stage, vdd):
    """Both stages' current at the operating point, in A."""
    return 2 * stage.current(vdd)


def source_voltage(vmin_v, current_a, resistance_ohm):
    """What the harvester must hold at its open terminals for a cold start: Vdd(min) + Idd(Vdd(min)) x R."""
    return vmin_v + current_a * resistance_ohm


# SCREEN

def band(chip):
    """The specification's band narrowed on each side, in MHz."""
    low, high = config.band_mhz(chip)
    return low * (1 + BAND_NARROWING), high * (1 - BAND_NARROWING)


def screen_device(job):
    """Every candidate of one device geometry that the predictions start at the 27 C corners inside the band, as
    (source voltage in V, Candidate, worst tt/ss/ff corner, Vdd(min) there, corners predicted dead, predicted swing);
    and the counts screened and refused. The predicted swing is {corner: (state, swing in mV or None)} at the 27 C
    corners."""
    chip, key, fingers_at, options, models_at, folder, table, crowding = job
    name, length, width = key
    vdd = chip["supply"]["nominal_v"]
    resistance = chip["source"]["resistance_ohm"]
    low, high = band(chip)
    # The 27 C corners first, hardest first, so that most candidates fail at the first
    order = sorted(corners.SEARCH, key=lambda corner: (corner.temp != ROOM_C, corner.process != "ss", corner.res != "high"))
    passed, spirals, count, refused = [], [], 0, 0
    for count_fingers, units, (one, l1), (other, l2) in itertools.product(FINGER_COUNTS, MIM_UNITS, enumerate(options),
                                                                          enumerate(options)):
        count += 1
        candidate = Candidate(name, length, width, count_fingers, units, l1, l2)
        try:
            found = judge(chip, candidate, fingers_at,
                          lambda corner: (models_at[(one, corner.name)], models_at[(other, corner.name)]),
                          order, vdd, (low, high), resistance)
        except (theory.TheoryError, ValueError):
            # A candidate whose network has no ring pole, or whose margin brackets no supply, is not ranked
            refused += 1
            continue
        if found:
            passed.append(found)
            spirals.append((one, other))
    if not passed:
        return [], count, refused

    # Grids only for a geometry with candidates to predict, at the 27 C pairs
    grids = grids_of([key], folder, 1, sorted({(corner.process, corner.temp) for corner in room_corners()}))[key]
    swings = swing_stage(chip, passed, spirals, fingers_at, models_at, grids, table, crowding)
    return [entry[:5] + (found,) for entry, found in zip(passed, swings)], count, refused


def start_pole(stage, vdd, limits):
    """The network pole where (C7) starts the stage at vdd and the pole grows inside the band, else None. (C7) leaves
    out the drain's capacitance and cgd, and at ff, 85 C it can pass a ring whose network pole decays."""
    if stage.margin_c7(vdd) <= 0:
        return None
    pole = stage.pole(vdd)
    low, high = limits
    return pole if pole.real > 0 and low <= pole.imag / (2e6 * math.pi) <= high else None


def judge(chip, candidate, fingers_at, models_of, order, vdd, limits, resistance):
    """(source voltage, candidate, worst corner, Vdd(min) there, corners predicted dead, {corner: pole} at 27 C, the
    highest (C4) frequency in Hz) of a candidate that the predictions start at every 27 C corner, else None. The dead
    corners are those at -40 C and 85 C where they do not. The highest (C4) frequency is where the candidate's record
    would take the spirals' crowding term."""
    stages, dead, poles = {}, [], {}
    for corner in order:
        l1, l2 = models_of(corner)
        stage = stage_of(chip, fingers_at[(corner.process, corner.temp)], candidate.fingers, candidate.mim_units, l1,
                         l2, corner.cap, screen_leads_ohm(corner))
        pole = start_pole(stage, vdd, limits)
        if pole is None:
            if corner.temp == ROOM_C:
                return None
            dead.append(corner.name)
        elif corner.temp == ROOM_C:
            poles[corner.name] = pole
        stages[corner.name] = stage
    supplies = {corner: vdd_min(stages[corner], vdd) for corner in VMIN_CORNERS}
    worst = theory.worst(supplies)
    current = supply_current(stages[worst], supplies[worst])
    crowding = max(stage.omega_c4(vdd) for stage in stages.values()) / (2 * math.pi)
    return (source_voltage(supplies[worst], current, resistance), candidate, worst, supplies[worst], tuple(dead), poles,
            crowding)


# SWING STAGE

def room_corners():
    """The search's corners at 27 C, in its order."""
    return [corner for corner in corners.SEARCH if corner.temp == ROOM_C]


def stand_in_terms(tile_, corner):
    """The lead terms of a lead table's tile at a corner, less its strap and drain leads' R, whose place the screen's
    lead squares take."""
    from . import tile

    sheet = SHEETS[corner.res]
    terms = swing.lead_terms(tile_["leads"], tile_["couplings"], tile.tree_resistance(tile_["tree"], sheet, corner.temp),
                             lambda one: tile.lead_resistance(one, sheet, corner.temp))
    return terms | {"l1_ohm": 0.0}


def stand_in_row(chip, candidate, finger, intrinsic, l1, l2, corner, tile_, terms=None):
    """The network of a screened candidate: the representative tile of its pair of spirals from the lead table, with
    the screen's lead squares in L1's branch in place of that tile's strap and drain leads. terms are
    stand_in_terms(tile_, corner), where the caller has them."""
    row = swing.bare_row(finger, intrinsic, candidate.fingers, mim_farads(candidate.mim_units, corner.cap),
                         chip["gate_load"], l1, l2, screen_leads_ohm(corner), tile_["k"])
    return swing.with_leads(row, terms or stand_in_terms(tile_, corner))


def settled_swings(chip, candidates, rows_of, grids, starts, names):
    """[{corner: {state, swing_mv, frequency_mhz, idd_ua, drain_dc_mv}}] of candidates of one device geometry at the
    named corners, with rows_of(index, corner) giving each one's network row and starts[index][corner] the network
    pole's frequency in Hz. A state other than settled holds no figures."""
    found = [{} for _ in candidates]
    if not candidates:
        return found
    vdd = chip["supply"]["nominal_v"]
    for corner in [corner for corner in corners.SEARCH if corner.name in names]:
        rows = [rows_of(index, corner) for index in range(len(candidates))]
        balance = swing.Balance(swing.Network.stack(rows), grids[(corner.process, corner.temp)],
                                [candidate.fingers for candidate in candidates], vdd)
        result = balance.solve([2 * math.pi * start[corner.name] for start in starts])
        for index, state in enumerate(result["state"]):
            found[index][corner.name] = {"state": str(state)}
            if state == swing.SETTLED:
                found[index][corner.name] |= {"swing_mv": float(result["swing_v"][index]) * 1e3,
                                              "frequency_mhz": float(result["omega"][index]) / (2e6 * math.pi),
                                              "idd_ua": float(result["supply_a"][index]) * 1e6,
                                              "drain_dc_mv": float(result["drain_dc_v"][index]) * 1e3}
    return found


def swing_stage(chip, passed, spirals, fingers_at, models_at, grids, table, crowding):
    """{corner: (state, swing in mV or None)} at the 27 C corners for each entry of passed, all of one device geometry,
    with the screen's lead squares, the lead table's tile of each pair of spirals (spirals holds the pair's indices)
    and the spirals' crowding term at each candidate's highest (C4) frequency, from crowding_parts."""
    vdd = chip["supply"]["nominal_v"]
    intrinsic = {pair: grid.capacitances(vdd, vdd) for pair, grid in grids.items()}
    terms = {}

    def rows_of(index, corner):
        one, other = spirals[index]
        pair = (corner.process, corner.temp)
        frequency = passed[index][6]
        l1, l2 = (crowded(models_at[(which, corner.name)], crowding[(which, corner.name)], frequency)
                  for which in (one, other))
        if (one, other, corner.name) not in terms:
            terms[(one, other, corner.name)] = stand_in_terms(table[(one, other)], corner)
        return stand_in_row(chip, passed[index][1], fingers_at[pair], intrinsic[pair], l1, l2, corner, table[(one, other)],
                            terms[(one, other, corner.name)])

    starts = [{name: pole.imag / (2 * math.pi) for name, pole in entry[5].items()} for entry in passed]
    found = settled_swings(chip, [entry[1] for entry in passed], rows_of, grids, starts,
                           [corner.name for corner in room_corners()])
    return [{name: (value["state"], value.get("swing_mv")) for name, value in one.items()} for one in found]


def crowding_parts(geometry, corner):
    """(winding R at DC, fcrit, underpass R) of a spiral at a corner's res and temperature, from which crowded gives
    its series R at any frequency as snevo.spiral's model has it."""
    sheet = SHEETS[corner.res]
    return (spiral.winding_resistance(geometry, 0.0, sheet, corner.temp),
            spiral.critical_frequency(geometry, sheet, corner.temp), spiral.underpass_resistance(geometry, sheet, corner.temp))


def crowded(model, parts, frequency_hz):
    """model with its series R at frequency_hz."""
    winding, critical, underpass = parts
    resistance = winding * (1 + spiral.CROWDING * (frequency_hz / critical) ** 2) + underpass
    return dataclasses.replace(model, resistance_ohm=resistance)


def screen_swings(chip, candidates, folder, names):
    """The screen's prediction for candidates of one device geometry at the named 27 C corners, as settled_swings
    gives it: the screen's lead squares, the lead table's tile of each pair, and spiral models whose crowding term
    sits at each candidate's highest (C4) frequency with the screen's leads, as the swing stage takes them."""
    from .layout import core as core_layout

    if len({(one.device, one.length_um, one.finger_width_um) for one in candidates}) != 1:
        raise SizingError("the screen's swing stage takes candidates of one device geometry")
    vdd = chip["supply"]["nominal_v"]
    target_hz = chip["frequency"]["target_mhz"] * 1e6
    options = spiral_options(chip, target_hz)
    pins = core_layout.pins(table_record(chip, options[0], options[0]))
    fingers_at = fingers_of(chip, candidates[0], folder)
    key = (candidates[0].device, candidates[0].length_um, candidates[0].finger_width_um)
    grids = grids_of([key], folder)[key]
    tiles = [tile_of_pair(chip, options, options.index(one.l1), options.index(one.l2), pins) for one in candidates]

    screened = [stages_of(chip, one, fingers_at, target_hz, {"stack": SCREEN_LEAD_SQUARES}) for one in candidates]
    crowding = [max(stage.omega_c4(vdd) for stage in stages.values()) / (2 * math.pi) for stages in screened]

    def rows_of(index, corner):
        pair = (corner.process, corner.temp)
        one = candidates[index]
        l1, l2 = (spiral_at(geometry, corner, crowding[index]) for geometry in (one.l1, one.l2))
        return stand_in_row(chip, one, fingers_at[pair], grids[pair].capacitances(vdd, vdd), l1, l2, corner, tiles[index])

    starts = [pole_frequencies(stages, vdd) for stages in screened]
    return settled_swings(chip, candidates, rows_of, grids, starts, names)


def screen_swing(chip, candidate, folder, names):
    """screen_swings of one candidate."""
    return screen_swings(chip, [candidate], folder, names)[0]


def record_swing(chip, candidate, folder, names=None):
    """The record's prediction for a drawable candidate at the named corners (all nine by default): its tile's plan
    and the spiral models' crowding at the highest (C4) frequency, as build_record takes them."""
    fingers_at, _, crowding_hz, stages = record_stages(chip, candidate, folder)
    key = (candidate.device, candidate.length_um, candidate.finger_width_um)
    return planned_swing(chip, candidate, fingers_at, grids_of([key], folder)[key], crowding_hz,
                         pole_frequencies(stages, chip["supply"]["nominal_v"]), names=names)


def planned_swing(chip, candidate, fingers_at, grids, frequency_hz, starts_hz, plan=None, names=None):
    """{corner: {state, swing_mv, frequency_mhz, idd_ua, drain_dc_mv}} at the named corners (all nine by default) of
    a candidate whose tile is planned, with the plan's leads, coupling and VSS tree and the spiral models' crowding at
    frequency_hz. starts_hz gives each corner's starting frequency, the network pole's. A state other than settled
    holds no figures."""
    from . import tile

    plan = plan or tile.plan_for(candidate.record())
    lead_models, couplings = tile.model(plan)
    table = tile.coupling(plan, candidate.record())
    vdd = chip["supply"]["nominal_v"]

    def rows_of(_, corner):
        sheet = SHEETS[corner.res]
        grid = grids[(corner.process, corner.temp)]
        l1, l2 = (spiral_at(geometry, corner, frequency_hz) for geometry in (candidate.l1, candidate.l2))
        return swing.plan_row(fingers_at[(corner.process, corner.temp)], grid.capacitances(vdd, vdd), candidate.fingers,
                              mim_farads(candidate.mim_units, corner.cap), chip["gate_load"], l1, l2, lead_models,
                              couplings, table, tile.tree_resistance(plan.tree_runs, sheet, corner.temp),
                              lambda one: tile.lead_resistance(one, sheet, corner.temp))

    names = names or [corner.name for corner in corners.SEARCH]
    return settled_swings(chip, [candidate], rows_of, grids, [starts_hz], names)[0]


def pole_frequencies(stages, vdd):
    """{corner: Hz} of each stage's network pole, where the balance starts its search; (C5) where there is no pole."""
    found = {}
    for name, stage in stages.items():
        try:
            found[name] = stage.pole(vdd).imag / (2 * math.pi)
        except theory.TheoryError:
            found[name] = theory.frequency_c5(stage.l1.inductance_h, stage.l2.inductance_h, stage.gate_f)
    return found


def worst_swing(swings):
    """(corner, swing in mV) of the least predicted swing, or (corner, None) where a corner has none."""
    if not swings:
        raise SizingError("no predicted swing to take the worst of")
    for name, (_, value) in swings.items():
        if value is None:
            return name, None
    name = min(swings, key=lambda key: swings[key][1])
    return name, swings[name][1]


def table_record(chip, l1, l2):
    """The representative core of the screen's lead table with two spirals, as a sizing record that the tile plans."""
    name = chip["devices"][0]
    candidate = Candidate(name, kit_lengths(name)[0], max(FINGER_WIDTHS_UM), TABLE_FINGERS, TABLE_MIM_UNITS, l1, l2)
    return {"chip": chip["chip"]} | candidate.record()


def _tile_of_pair(job):
    """The lead model, coupling C, spirals' k and VSS runs of a tile around the representative core, or None where
    the tile cannot place the pair."""
    from . import layout, tile

    record, pins = job
    try:
        plan = tile.plan(record, pins)
    except (tile.TileError, layout.LayoutError):
        return None
    lead_models, couplings = tile.model(plan)
    return {"leads": lead_models, "couplings": couplings, "k": tile.coupling(plan, record), "tree": plan.tree_runs}


def nearest_placed(one, other, placed):
    """The pair that stands in for (one, other) where the tile cannot place it: the same L1 with the nearest L2 in
    the spirals' order of inductance, the lower one first at a tie; None where no pair with that L1 is placed."""
    found = sorted((abs(second - other), second) for first, second in placed if first == one)
    return (one, found[0][1]) if found else None


def tile_of_pair(chip, options, one, other, pins):
    """The lead table's entry for one pair, computed alone, by the same rule as lead_table."""
    found = _tile_of_pair((table_record(chip, options[one], options[other]), pins))
    if found is not None:
        return found
    for second in sorted(range(len(options)), key=lambda index: (abs(index - other), index)):
        if second != other and (found := _tile_of_pair((table_record(chip, options[one], options[second]), pins))):
            return found
    raise SizingError(f"no tile around the representative core places L1 {options[one]}")


def lead_table(chip, options, jobs=1):
    """{(L1 index, L2 index): tile} for every pair of spirals, each tile planned around the representative core.

    The spirals' places, and so their k and most of the leads, depend on the pair and little on the core. A pair that
    the tile cannot place around that core takes the tile of the pair with the same L1 and the nearest L2 in the
    spirals' order, and fails the screen where there is none."""
    from .layout import core as core_layout

    pins = core_layout.pins(table_record(chip, options[0], options[0]))
    pairs = list(itertools.product(range(len(options)), repeat=2))
    found = dict(zip(pairs, parallel(_tile_of_pair, [(table_record(chip, options[one], options[other]), pins)
                                                     for one, other in pairs], jobs)))
    placed = [pair for pair, value in found.items() if value is not None]
    for (one, other), tile_ in list(found.items()):
        if tile_ is None:
            stand_in = nearest_placed(one, other, placed)
            if stand_in is None:
                raise SizingError(f"no tile around the representative core places L1 {options[one]}")
            found[(one, other)] = found[stand_in]
    return found


def screen(chip, folder, jobs=1):
    """Candidates that pass the screen, those predicted to start at all nine corners first, each group best first;
    and the counts screened and passed."""
    target_hz = chip["frequency"]["target_mhz"] * 1e6
    options = spiral_options(chip, target_hz)
    models_at = {(index, corner.name): spiral_at(geometry, corner, target_hz)
                 for index, geometry in enumerate(options) for corner in corners.SEARCH}
    devices, excluded = characterise_all(chip, folder, jobs)
    table = lead_table(chip, options, jobs)
    crowding = {(index, corner.name): crowding_parts(geometry, corner)
                for index, geometry in enumerate(options) for corner in room_corners()}
    work = [(chip, key, fingers_at, options, models_at, str(folder), table, crowding) for key, fingers_at in devices.items()]
    results = parallel(screen_device, work, jobs)
    passed = sorted((entry for found, _, _ in results for entry in found),
                    key=lambda entry: (bool(entry[4]), entry[0], entry[1].fingers))
    return passed, {"screened": sum(count for _, count, _ in results), "refused": sum(refused for *_, refused in results),
                    "passed": sum(not entry[4] for entry in passed), "passed_at_27_c": len(passed), "spirals": len(options),
                    "devices": len(devices), "excluded": excluded}


# PREDICTIONS OF ONE CANDIDATE

def fingers_of(chip, candidate, folder):
    """{(process, temp): finger} of the candidate's device geometry, from the cache or new runs."""
    vdd = chip["supply"]["nominal_v"]
    return {(process, temp): device.characterise(candidate.device, candidate.finger_width_um, candidate.length_um,
                                                 process, vdd, folder, temp)
            for process, temp in process_temperatures()}


def stages_of(chip, candidate, fingers_at, frequency_hz, leads, fingers=None, resistance_scale=1.0):
    """{corner name: Stage} at the nine corners, with leads as {layers: squares}; fingers and resistance_scale stand
    in for the planted faults."""
    found = {}
    for corner in corners.SEARCH:
        l1, l2 = (spiral_at(geometry, corner, frequency_hz) for geometry in (candidate.l1, candidate.l2))
        l1, l2 = (dataclasses.replace(one, resistance_ohm=one.resistance_ohm * resistance_scale) for one in (l1, l2))
        found[corner.name] = stage_of(chip, fingers_at[(corner.process, corner.temp)], fingers or candidate.fingers,
                                      candidate.mim_units, l1, l2, corner.cap, leads_at(leads, corner))
    return found


def predicted(chip, stages):
    """Per corner: the operating point and (C7) Vdd(min) with Idd there, and frequency and Idd at the nominal
    supply."""
    vdd = chip["supply"]["nominal_v"]
    found = {}
    for name, stage in stages.items():
        lowest = predict.lowest_supply(stage.margin_c7)
        found[name] = stage.operating_point(vdd) | {"supply_ohm": stage.supply_ohm,
                       "vdd_min_c7_mv": predict.millivolts(lowest),
                       "idd_at_vdd_min_ua": supply_current(stage, lowest) * 1e6 if math.isfinite(lowest) else None,
                       "frequency_c4_mhz": stage.omega_c4(vdd) / (2e6 * math.pi),
                       "frequency_pole_mhz": stage.pole(vdd).imag / (2e6 * math.pi),
                       "idd_ua": supply_current(stage, vdd) * 1e6}
    return found


def fault_predictions(chip, candidate, fingers_at, frequency_hz, leads):
    """(C7) Vdd(min) in mV at each corner under each planted fault that changes the design's sizes or models."""
    faults = {"native_w_third": {"fingers": 2 * round(candidate.fingers / 6)}, "spiral_q_halved": {"resistance_scale": 2.0}}
    return {name: {corner: entry["vdd_min_c7_mv"]
                   for corner, entry in predicted(chip, stages_of(chip, candidate, fingers_at, frequency_hz, leads,
                                                                  **change)).items()}
            for name, change in faults.items()}


# RECORD

def record_stages(chip, candidate, folder):
    """(fingers_at, drawn leads, crowding frequency in Hz, {corner: Stage}) of a drawable candidate, the crowding term
    at the highest (C4) frequency that its stages predict with the spiral models at the target."""
    target_hz = chip["frequency"]["target_mhz"] * 1e6
    fingers_at = fingers_of(chip, candidate, folder)
    leads = drawn_leads(candidate)
    first = predicted(chip, stages_of(chip, candidate, fingers_at, target_hz, leads))
    crowding_hz = max(entry["frequency_c4_mhz"] for entry in first.values()) * 1e6
    return fingers_at, leads, crowding_hz, stages_of(chip, candidate, fingers_at, crowding_hz, leads)


def build_record(chip, candidate, folder):
    """The sizing record of one candidate, with the crowding term at the highest frequency that it predicts."""
    vdd = chip["supply"]["nominal_v"]
    fingers_at, leads, crowding_hz, stages = record_stages(chip, candidate, folder)
    nine = predicted(chip, stages)
    record = {"chip": chip["chip"], "provisional": False} | candidate.record()
    record["target"] = {"frequency_mhz": chip["frequency"]["target_mhz"], "band_mhz": list(config.band_mhz(chip)),
                        "vdd_v": vdd, "temperature_c": ROOM_C}
    record["gate_load"] = dict(chip["gate_load"])
    record["mim"]["capacitance_pf"] = mim_farads(candidate.mim_units) * 1e12
    record["spiral_models"] = {name: spiral.figures(geometry, crowding_hz)
                               for name, geometry in (("l1", candidate.l1), ("l2", candidate.l2))}

    # Locked corners at 27 C, as the benches and the vmin command read them
    record["corners"] = {}
    for name in VMIN_CORNERS:
        stage, finger = stages[name], fingers_at[(name, ROOM_C)]
        record["corners"][name] = {
            "finger_id_ua": finger["id_ua"], "finger_gm_ms": finger["gm_ms"], "finger_gds_ms": finger["gds_ms"],
            "finger_cgg_ff": finger["cgg_ff"], "stage_current_ma": candidate.fingers * finger["id_ua"] * 1e-3,
            "n": finger["n"], "specific_ua": finger["specific_ua"], "vt0_mv": finger["vt0_mv"],
            "gate_node_pf": stage.gate_f * 1e12, "drain_node_pf": stage.drain_f * 1e12,
            "noise_amplitude_uv": 2e6 * math.sqrt(theory.BOLTZMANN * (theory.KELVIN + ROOM_C) / stage.gate_f),
        } | predict.figures(stage, vdd, ROOM_C)
    supplies = {name: math.inf if entry["vdd_min_c7_mv"] is None else entry["vdd_min_c7_mv"]
                for name, entry in record["corners"].items()}
    worst = theory.worst(supplies)
    record["prediction"] = {"worst_corner": worst, "vdd_min_c7_mv": record["corners"][worst]["vdd_min_c7_mv"],
                            "crowding_mhz": crowding_hz / 1e6, "lead_squares": leads}
    record["step_ns"] = 1e3 / chip["frequency"]["target_mhz"] / 20

    # The nine corners, the start-up source voltage and the planted faults
    resistance = chip["source"]["resistance_ohm"]
    current = nine[worst]["idd_at_vdd_min_ua"] * 1e-6
    record["search"] = {"corners": nine, "source_resistance_ohm": resistance,
                        "source_voltage_mv": source_voltage(nine[worst]["vdd_min_c7_mv"] * 1e-3, current, resistance) * 1e3,
                        "faults": fault_predictions(chip, candidate, fingers_at, crowding_hz, leads)}

    # Settled swing at the nine corners, with the tile's plan
    key = (candidate.device, candidate.length_um, candidate.finger_width_um)
    grids = grids_of([key], folder)[key]
    for name, swung in planned_swing(chip, candidate, fingers_at, grids, crowding_hz, pole_frequencies(stages, vdd)).items():
        record["search"]["corners"][name]["swing"] = swung
    return record


# CONFIRMATION

def shortfalls(chip, figures):
    """Every target that a candidate's transients miss, as (target, corner, text, weighted relative size)."""
    low, high = band(chip)
    found = []
    for corner in corners.SEARCH:
        weight = ROOM_WEIGHT if corner.temp == ROOM_C else 1.0
        entry = figures.get(corner.name) or {"error": "no run"}
        if "error" in entry:
            found.append(("run", corner.name, f"the run failed: {entry['error']}", 2 * weight))
            continue
        if not entry.get("osc"):
            found.append(("start", corner.name, "no start", weight))
            continue
        swing, frequency, t90 = entry.get("swing_mv"), entry.get("freq_mhz"), entry.get("t90_us")
        if swing is None or swing < SWING_MV:
            found.append(("swing", corner.name, f"{swing} mV, {SWING_MV - (swing or 0):.1f} mV under {SWING_MV:g} mV",
                          weight * (SWING_MV - (swing or 0)) / SWING_MV))
        if frequency is None or not low <= frequency <= high:
            edge = low if (frequency or 0) < low else high
            found.append(("frequency", corner.name, f"{frequency} MHz, outside {low:.1f} to {high:.1f} MHz",
                          weight * abs((frequency or 0) - edge) / edge))
        if t90 is None or t90 > T90_US:
            found.append(("t90", corner.name, f"{t90} us, over {T90_US:g} us",
                          weight * (((t90 or 2 * T90_US) - T90_US) / T90_US)))
    return found


def pick(entries, chip):
    """The entry with the lowest source voltage among those whose transients meet every target, else the nearest;
    each entry holds source_voltage_mv and figures."""
    if not entries:
        raise SizingError("no candidate was confirmed")
    judged = [(entry, shortfalls(chip, entry["figures"])) for entry in entries]
    meeting = [entry for entry, missed in judged if not missed]
    if meeting:
        return min(meeting, key=lambda entry: entry["source_voltage_mv"]), []
    entry, missed = min(judged, key=lambda pair: (sum(size for *_, size in pair[1]), pair[0]["source_voltage_mv"]))
    return entry, missed


def confirm(chip, candidate, folder, jobs, device_folder):
    """The candidate's record and its pre-layout startup transients at the nine corners, from its own netlists."""
    from . import batch, netlist

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = build_record(chip, candidate, device_folder)
    path = folder / "sizing.json"
    path.write_text(json.dumps(record, indent=2) + "\n")
    netlist.write_all(str(path), str(folder))
    figures = batch.run(folder / "bench/startup.sp", list(corners.SEARCH), jobs, folder / "batch", folder / "startup_batch.md",
                        say=lambda line: print(f"  {line}", flush=True))
    return {"record": record, "figures": figures, "source_voltage_mv": record["search"]["source_voltage_mv"]}


def bisect(folder, record):
    """Vdd(min) of the candidate's schematic at its predicted worst corner, in mV, by the vmin bench's session."""
    from . import vmin

    worst = record["prediction"]["worst_corner"]
    header = models.header(worst, vmin.HIGH_MV * 1e-3, ROOM_C)
    session = vmin.Session(vmin.session_deck(Path(folder) / "bench/vmin.sp", header), Path(folder) / "vmin")
    try:
        value, bracket = vmin.measure(session, report=lambda line: print(f"  vmin {worst}: {line}", flush=True))
    finally:
        session.close()
    return {"corner": worst, "vdd_min_mv": value, "bracket_mv": list(bracket),
            "predicted_mv": record["prediction"]["vdd_min_c7_mv"]}


def undrawable(candidate):
    """Why the candidate's tile cannot be planned, or an empty string."""
    from . import layout, tile

    try:
        tile.plan_for(candidate.record())
    except (tile.TileError, layout.LayoutError) as error:
        return str(error)
    return ""


def search(chip, folder, jobs=1):
    """Screen, confirm the best candidate predicted to start at all nine corners and at most FALLBACKS more; where
    none meets the targets, do the same among those predicted to start at the 27 C corners only; and return the
    chosen record."""
    from . import frontier

    folder = Path(folder)
    passed, counts = screen(chip, folder / "device", jobs)
    if not passed:
        raise SizingError(f"no candidate of {counts['screened']} starts at the 27 C corners inside the band by the "
                          f"prediction")
    summary = frontier.write(chip, passed, folder / "report")
    confirmed, undrawn = [], []
    for group in (False, True):
        tried = 0
        for rank, (_, candidate, _, _, dead, _) in enumerate(passed, 1):
            if bool(dead) != group or tried > FALLBACKS or (confirmed and not confirmed[-1]["missed"]):
                continue
            # A candidate whose leads do not fit its pads cannot be drawn as a tile, and does not count as a fallback
            if why := undrawable(candidate):
                undrawn.append({"rank": rank, "reason": why})
                continue
            print(f"confirming rank {rank}: {candidate}", flush=True)
            confirmed.append(confirm(chip, candidate, folder / f"rank_{rank}", jobs, folder / "device")
                             | {"rank": rank, "dead": list(dead)})
            confirmed[-1]["missed"] = shortfalls(chip, confirmed[-1]["figures"])
            tried += 1
    chosen, missed = pick(confirmed, chip)
    record = chosen["record"]
    record["search"] |= {
        "counts": counts, "rank": chosen["rank"], "transients": chosen["figures"], "undrawn": undrawn,
        "predicted_dead": chosen["dead"],
        "shortfalls": [{"target": target, "corner": corner, "figure": text} for target, corner, text, _ in missed],
        "confirmed": [{"rank": entry["rank"], "source_voltage_mv": entry["source_voltage_mv"],
                       "shortfalls": len(entry["missed"]), "predicted_dead": entry["dead"],
                       "starts": [name for name, figures in entry["figures"].items() if figures.get("osc")]}
                      for entry in confirmed],
        "ranked": [{"source_voltage_mv": voltage * 1e3, "worst_corner": worst, "vdd_min_c7_mv": lowest * 1e3,
                    "predicted_dead": list(dead), "swing_mv": {name: value for name, (_, value) in swings.items()}}
                   | dataclasses.asdict(candidate)
                   for voltage, candidate, worst, lowest, dead, swings in passed[:5]],
        "frontier": summary}
    record["search"]["vmin"] = bisect(folder / f"rank_{chosen['rank']}", record)
    return record


# REPORT

PREDICTED = ("vdd_min_c7_mv", "vdd_min_network_mv", "vdd_min_13_mv", "vdd_min_c9_mv")


def _cell(value, form=".1f"):
    return "none" if value is None else format(value, form)


def report(record):
    search = record["search"]
    counts = search["counts"]
    lines = [f"sizing of {record['chip']}: {counts['screened']} candidates screened over {counts['devices']} device "
             f"geometries and {counts['spirals']} spirals, {counts['passed']} predicted to start at all nine corners and "
             f"{counts['passed_at_27_c']} at the 27 C corners, rank {search['rank']} chosen"]
    if search["predicted_dead"]:
        lines.append(f"  no confirmed candidate predicted to start at all nine corners met the targets; the chosen one is "
                     f"predicted dead at {', '.join(search['predicted_dead'])}")
    lines.append(f"  {record['device']}, {record['fingers']} fingers of {record['finger_width_um']:g} um x "
                 f"{record['length_um']:g} um per stage, {record['dummies']} dummy at each end, MIM {record['mim']['units']} x "
                 f"{record['mim']['width_um']:g} x {record['mim']['length_um']:g} um")
    lines.append(f"  spirals, series R typical and high with crowding at {record['prediction']['crowding_mhz']:.1f} MHz and at DC:")
    for name, figures in record["spiral_models"].items():
        lines.append(f"  {name} {record['spirals'][name]}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    transients = search["transients"]
    lines.append("  per corner, predicted against the pre-layout startup transients:")
    lines.append("    corner        Vdd(min) C7  Idd there   f pole   Idd 100 mV |  swing     freq      t90      Idd  osc")
    for name, entry in search["corners"].items():
        run = transients.get(name) or {}
        lines.append(f"    {name:13} {_cell(entry['vdd_min_c7_mv']):>8} mV {_cell(entry['idd_at_vdd_min_ua'], '.0f'):>6} uA "
                     f"{entry['frequency_pole_mhz']:6.1f} MHz {entry['idd_ua']:7.0f} uA | "
                     f"{_cell(run.get('swing_mv')):>6} {_cell(run.get('freq_mhz')):>8} {_cell(run.get('t90_us'), '.4f'):>8} "
                     f"{_cell(run.get('idd_ua'), '.0f'):>8} {_cell(run.get('osc'), '.0f'):>4}")
    lines.append("  per corner, the balance's settled swing, frequency and Idd against the transients:")
    for name, entry in search["corners"].items():
        run, swung = transients.get(name) or {}, entry.get("swing", {})
        if swung.get("state") == swing.SETTLED:
            predicted_ = f"{swung['swing_mv']:6.1f} mV {swung['frequency_mhz']:6.1f} MHz {swung['idd_ua']:6.0f} uA"
        else:
            predicted_ = f"{swung.get('state', 'none'):>29}"
        lines.append(f"    {name:13} {predicted_} | {_cell(run.get('swing_mv')):>6} mV {_cell(run.get('freq_mhz')):>6} MHz "
                     f"{_cell(run.get('idd_ua'), '.0f'):>6} uA")
    lines.append("  operating point at 100 mV, gate and drain, stage current, drop:")
    for name, entry in search["corners"].items():
        lines.append(f"    {name:13} {entry['gate_drain_mv']:6.2f} mV {entry['stage_current_ua']:6.0f} uA "
                     f"{entry['drop_mv']:6.2f} mV through {entry['supply_ohm']:.3f} ohm")
    vmin = search["vmin"]
    lines.append(f"  Vdd(min) at {vmin['corner']}: {vmin['vdd_min_mv']:.2f} mV bisected, {vmin['predicted_mv']:.2f} mV by (C7)")
    lines.append(f"  start-up source voltage {search['source_voltage_mv']:.2f} mV by (C7) with "
                 f"{search['source_resistance_ohm']:g} ohm")
    for missed in search["shortfalls"]:
        lines.append(f"  target missed: {missed['target']} at {missed['corner']}, {missed['figure']}")
    lines.append("  predicted Vdd(min) in mV at the locked corners, worst " + record["prediction"]["worst_corner"] + ":")
    lines.append("    corner     (C7)  network     (13)     (C9)")
    for corner, entry in record["corners"].items():
        lines.append(f"    {corner:6}" + "".join(f"{_cell(entry[key]):>9}" for key in PREDICTED))
    for name, entries in search["faults"].items():
        lines.append(f"  fault {name}, (C7) Vdd(min) in mV: " + ", ".join(f"{corner} {_cell(value)}" for corner, value in entries.items()))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="workers for the screen and the transients")
    args = parser.parse_args(argv)
    out = Path(args.out)
    record = search(config.load(args.config), out.parent, args.jobs)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=2) + "\n")
    text = report(record)
    report_folder = out.parent / "report"
    report_folder.mkdir(parents=True, exist_ok=True)
    (report_folder / "sizing.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
