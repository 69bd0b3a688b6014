"""Slope factor n, specific current IS and VT0 of a native device at one corner by the gm/ID method of the ACM model,
IS, VT0 and the drain-induced barrier lowering refitted along the ring's DC path, and gms and gmd at any bias by the
all-region ACM expressions.

One ngspice run per device, geometry and corner sweeps VGS at a small VDS (phi_t / 2, for the extraction) and at
VDS = the supply (for the operating-point figures), sweeps a finger with its gate on its drain (the ring's DC path,
VG = VD), then takes the finger's admittances at VGS = VDS = the supply by two small-signal runs, with the models as
the sign-off loads them. Results are cached as JSON beside the deck and reused while the deck text is the same.
"""

import argparse
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import lambertw

from . import models, theory

# SWEEP
# The 03v3 native at L = 0.5 um still gains gm/ID at -0.5 V, so the sweep starts at -0.8 V.
SWEEP_FROM_V = -0.8
SWEEP_TO_V = 0.5
SWEEP_STEP_V = 0.005
POINTS = round((SWEEP_TO_V - SWEEP_FROM_V) / SWEEP_STEP_V) + 1
QUANTITIES = ("gm", "gds", "gmbs")

# ADMITTANCES
# Take the capacitances from the admittances, not from the operating point: BSIM's cgg and cgd there leave out the
# overlap and fringe capacitance, a third of the gate's at the first core's finger.
AC_FREQUENCY_HZ = 100e6

# WEAK-INVERSION FIT, the second method for n
FIT_LEVELS = (1e-4, 1e-2)
FIT_POINTS = 5

# THE RING'S DC PATH, gate on drain from one step up to the supply
# The gm/ID method's IS and VT0 read ID 14 to 18% low and gm 17 to 27% low on this path at 27 C and 85 C, since the
# native at L = 0.6 um loses about 8% of VDS from its barrier. So IS, VT0 and the lowering are fitted here, with n
# kept from the method, over the part of the path that the predictions use.
PATH_STEP_V = 0.0025
PATH_FIT_FROM = 0.3  # of the supply
PATH_FIT_EVALUATIONS = 200
PATH_QUANTITIES = ("id", "gm", "gds")

# DC GRID OF ONE FINGER, for the swing stage
# Over a cycle the gate runs from about -0.2 to 0.4 V while the drain runs from just under ground to three times its
# rest, far from the gate-on-drain path that the ACM fit holds. The grid reaches past both ranges at 5 mV a step, where
# bilinear interpolation of the exponential stays within about 0.3%.
GRID_GATE_V = (-0.3, 0.5)
GRID_DRAIN_V = (-0.1, 0.4)
GRID_STEP_V = 0.005


class DeviceError(models.ModelError):
    """A sweep that is missing, garbled or incomplete, or a curve that the method cannot read."""


# ACM MODEL

def normalised_level(x):
    """u = sqrt(1 + i) - 1 of the inversion level i at (VP - V) / phi_t = x, from u + ln u = x + 1."""
    if x < 500:
        return float(lambertw(math.exp(x + 1)).real)
    u = x + 1 - math.log(x + 1)
    for _ in range(4):
        u -= (u + math.log(u) - x - 1) / (1 + 1 / u)
    return u


@dataclasses.dataclass(frozen=True)
class Parameters:
    """ACM parameters of one finger: slope factor, specific current in A and VT0 in V, at a temperature."""
    n: float
    specific_a: float
    vt0_v: float
    celsius: float = 27.0
    # VT0 falls by dibl times VDS
    dibl: float = 0.0

    @property
    def phi_t(self):
        return theory.thermal_voltage(self.celsius)

    def levels(self, vg, vs, vd):
        """(u_f, u_r) at the source and drain, with voltages referred to the bulk."""
        pinch = (vg - self.vt0_v + self.dibl * (vd - vs)) / self.n
        return normalised_level((pinch - vs) / self.phi_t), normalised_level((pinch - vd) / self.phi_t)

    def currents(self, vg, vs, vd):
        """(ID, gms, gmd) of one finger; gm is (gms - gmd) / n, as (A5) has it, with the lowering in both."""
        forward, reverse = self.levels(vg, vs, vd)
        scale = 2 * self.specific_a / self.phi_t
        drain = self.specific_a * (forward * (forward + 2) - reverse * (reverse + 2))
        gm = scale * (forward - reverse) / self.n
        return drain, scale * forward + self.dibl * gm, scale * reverse + self.dibl * gm


def threshold_ratio(vds, phi_t):
    """gm/ID at VG = VT0 over its weak-inversion value, for a given VDS: if = 3 at the source, ir from VDS."""
    reverse = normalised_level(-vds / phi_t)
    return 2 / (3 + reverse), reverse * (reverse + 2)


# EXTRACTION

def extract(sweep, vds, celsius=27.0):
    """Parameters from a sweep at small VDS: n from the peak of gm/ID, VT0 where gm/ID falls to the ratio of
    threshold_ratio, and IS from ID there."""
    phi_t = theory.thermal_voltage(celsius)
    gate, drain, ratio = sweep["vg"], sweep["id"], sweep["gm"] / sweep["id"]
    peak = int(np.argmax(ratio))
    if peak == 0:
        raise DeviceError(f"gm/ID peaks at the first point ({gate[0]:g} V), so the sweep does not reach weak inversion")
    n = 1 / (phi_t * ratio[peak])
    fall, reverse = threshold_ratio(vds, phi_t)
    below = np.nonzero(ratio[peak:] < fall * ratio[peak])[0]
    if not below.size:
        raise DeviceError(f"gm/ID never falls to {fall:.3f} of its peak, so the sweep does not reach VT0")
    k = peak + int(below[0])
    share = (fall * ratio[peak] - ratio[k - 1]) / (ratio[k] - ratio[k - 1])
    vt0 = gate[k - 1] + share * (gate[k] - gate[k - 1])
    at_vt0 = math.exp(np.interp(vt0, gate, np.log(drain)))
    return Parameters(n=n, specific_a=at_vt0 / (3 - reverse), vt0_v=float(vt0), celsius=celsius)


def slope_factor_fit(sweep, specific_a, celsius=27.0):
    """Second method for n: a least-squares line through log ID against VG where ID / IS lies in FIT_LEVELS."""
    low, high = FIT_LEVELS
    chosen = (sweep["id"] > low * specific_a) & (sweep["id"] < high * specific_a)
    if chosen.sum() < FIT_POINTS:
        raise DeviceError(f"only {int(chosen.sum())} points lie between {low:g} and {high:g} IS; the fit needs {FIT_POINTS}")
    slope = np.polyfit(sweep["vg"][chosen], np.log(sweep["id"][chosen]), 1)[0]
    return 1 / (theory.thermal_voltage(celsius) * slope)


# SWEEP DECK AND ITS RAW FILES

def probe(device, instance="xfinger"):
    return f"@m.{instance}.m{device}"


def path_points(vdd):
    return round(vdd / PATH_STEP_V)


def deck(device, width_um, length_um, vds_small, vds_supply):
    """The body of the sweep deck, after the model lines: two DC sweeps of VGS, one of the gate-on-drain finger and a
    small-signal run from each port at VGS = VDS = vds_supply, each written to a raw file."""
    saved = " ".join(f"{probe(device)}[{name}]" for name in QUANTITIES)
    saved_path = " ".join(f"{probe(device, 'xpath')}[{name}]" for name in ("gm", "gds"))
    sweep = f"dc vg {SWEEP_FROM_V} {SWEEP_TO_V} {SWEEP_STEP_V}"
    path_sweep = f"dc vp {PATH_STEP_V:g} {path_points(vds_supply) * PATH_STEP_V:.6g} {PATH_STEP_V:g}"
    small_signal = f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}"
    return "\n".join([
        f"Vd d 0 {vds_small:.6g}", "Vg g 0 0",
        f"Xfinger d g 0 0 {device} w={width_um:g} l={length_um:g}",
        "Vp p 0 0",
        f"Xpath p p 0 0 {device} w={width_um:g} l={length_um:g}",
        ".control", f"save i(vp) {saved_path}",
        path_sweep, "write path.raw",
        f"save i(vd) i(vg) {saved}",
        sweep, "write small.raw",
        f"alter vd dc = {vds_supply:.6g}",
        sweep, "write supply.raw",
        f"alter vg dc = {vds_supply:.6g}", "alter @vg[acmag] = 1",
        small_signal, "write gate.raw",
        "alter @vg[acmag] = 0", "alter @vd[acmag] = 1",
        small_signal, "write drain.raw",
        ".endc"])


def read_checked(path, wanted, points, what):
    """{key: values} of a DC sweep's raw file, ID into the device, every trace of points finite values."""
    sweep = {key: values.astype(float) for key, values in models.read_traces(path, wanted, what, DeviceError).items()}
    sweep["id"] = -sweep["id"]
    if any(len(values) != points for values in sweep.values()):
        raise DeviceError(f"{path} holds {len(next(iter(sweep.values())))} points where the {what} has {points}")
    if not all(np.isfinite(values).all() for values in sweep.values()):
        raise DeviceError(f"{path} holds a point that is not a number")
    return sweep


def read_sweep(path, device):
    """{vg, id, gm, gds, gmbs} of one raw file, every point finite, ID and gm positive."""
    wanted = {"vg": "v(v-sweep)", "id": "i(vd)"} | {name: f"{probe(device)}[{name}]" for name in QUANTITIES}
    sweep = read_checked(path, wanted, POINTS, "sweep")
    if (sweep["id"] <= 0).any() or (sweep["gm"] <= 0).any():
        bad = float(sweep["vg"][np.argmin(np.minimum(sweep["id"], sweep["gm"]))])
        raise DeviceError(f"{path}: ID or gm is not positive at VG = {bad:g} V")
    return sweep


def read_path(path, device, vdd):
    """{v, id, gm, gds} of the gate-on-drain sweep, every point finite and positive."""
    wanted = {"v": "v(v-sweep)", "id": "i(vp)"} | {name: f"{probe(device, 'xpath')}[{name}]" for name in ("gm", "gds")}
    sweep = read_checked(path, wanted, path_points(vdd), "path sweep")
    if any((sweep[name] <= 0).any() for name in PATH_QUANTITIES):
        raise DeviceError(f"{path}: ID, gm or gds is not positive on the path")
    return sweep


def path_errors(parameters, sweep, vdd):
    """log(ACM / kit) of ID, gm and gds at each path point from PATH_FIT_FROM of the supply up, three a point."""
    errors = []
    for voltage, drain, gm, gds in zip(sweep["v"], sweep["id"], sweep["gm"], sweep["gds"]):
        if voltage < PATH_FIT_FROM * vdd - 1e-9:
            continue
        model_drain, gms, gmd = parameters.currents(voltage, 0.0, voltage)
        model_gm = (gms - gmd) / parameters.n
        if min(model_drain, model_gm, gmd) <= 0:
            errors += [math.inf] * 3
            continue
        errors += [math.log(model_drain / drain), math.log(model_gm / gm), math.log(gmd / gds)]
    return errors


def fit_path(parameters, sweep, vdd):
    """parameters with IS, VT0 and the lowering fitted to ID, gm and gds along the path, n kept; and the largest
    error of each in %."""
    def shifted(values):
        specific, vt0, lowering = values
        return dataclasses.replace(parameters, specific_a=specific * 1e-6, vt0_v=vt0, dibl=lowering)

    start = (parameters.specific_a * 1e6, parameters.vt0_v, 0.05)
    bounds = ((start[0] / 100, -0.5, -0.2), (start[0] * 100, 0.5, 0.5))
    try:
        found = least_squares(lambda values: path_errors(shifted(values), sweep, vdd), start, bounds=bounds,
                              max_nfev=PATH_FIT_EVALUATIONS)
    except ValueError as error:
        raise DeviceError(f"the path fit cannot start: {error}") from None
    if not found.success:
        raise DeviceError(f"the path fit did not converge in {PATH_FIT_EVALUATIONS} evaluations: {found.message}")
    fitted = shifted(found.x)
    errors = np.abs(np.array(path_errors(fitted, sweep, vdd)).reshape(-1, 3)).max(axis=0)
    return fitted, {name: 100 * (math.exp(value) - 1) for name, value in zip(PATH_QUANTITIES, errors)}


def read_admittances(folder):
    """(y11, y12, y21, y22) of one finger in siemens, from the runs driven at the gate and at the drain."""
    found = {}
    for port in ("gate", "drain"):
        path = Path(folder) / f"{port}.raw"
        currents = models.read_traces(path, {"gate": "i(vg)", "drain": "i(vd)"}, "small-signal run", DeviceError)
        if any(len(values) != 1 for values in currents.values()):
            raise DeviceError(f"{path} holds {len(currents['gate'])} points where the run has one")
        # A source's current flows into its + node, so the current into the device is its negative
        found[port] = [-complex(currents[name][0]) for name in ("gate", "drain")]
    (y11, y21), (y12, y22) = found["gate"], found["drain"]
    values = (y11, y12, y21, y22)
    if not all(np.isfinite([value.real for value in values] + [value.imag for value in values])):
        raise DeviceError(f"the small-signal runs in {folder} hold a value that is not a number")
    if not (y11.imag > 0 and y12.imag < 0 and y21.real > 0 and y22.real > 0):
        raise DeviceError(f"the admittances in {folder} have the wrong sense: {values}")
    return values


# ONE DEVICE AT ONE CORNER

def point(sweep, vg):
    """Every quantity of a sweep at one VG, interpolated between its points."""
    return {key: float(np.interp(vg, sweep["vg"], values)) for key, values in sweep.items() if key != "vg"}


def characterise(device, width_um, length_um, corner, vdd, folder, celsius=27.0):
    """Parameters and operating point of one finger at VGS = VDS = vdd, from the cache or a new run."""
    folder = Path(folder) / f"{device}_{width_um:g}x{length_um:g}_{corner}_{celsius:g}C"
    vds_small = theory.thermal_voltage(celsius) / 2
    text = "\n".join(models.header(corner, vdd, celsius)) + "\n" + deck(device, width_um, length_um, vds_small, vdd)
    cache = folder / "device.json"
    if cache.is_file():
        try:
            found = json.loads(cache.read_text())
        except json.JSONDecodeError:
            found = {}
        if found.get("deck") == text and isinstance(found.get("result"), dict):
            return found["result"]
    models.run_deck(text, folder, "sweep", f"gm/ID sweeps of {device} at {corner}")
    small, supply = read_sweep(folder / "small.raw", device), read_sweep(folder / "supply.raw", device)
    y11, y12, y21, y22 = read_admittances(folder)
    omega = 2 * math.pi * AC_FREQUENCY_HZ
    method = extract(small, vds_small, celsius)
    parameters, errors = fit_path(method, read_path(folder / "path.raw", device, vdd), vdd)
    simulated = point(supply, vdd)
    drain, gms, gmd = parameters.currents(vdd, 0.0, vdd)
    result = {
        "device": device, "width_um": width_um, "length_um": length_um, "corner": corner, "vdd_v": vdd,
        "celsius": celsius, "n": method.n, "specific_ua": method.specific_a * 1e6, "vt0_mv": method.vt0_v * 1e3,
        "n_fit": slope_factor_fit(small, method.specific_a, celsius),
        # Fitted along the ring's DC path, what the predictions use
        "path_specific_ua": parameters.specific_a * 1e6, "path_vt0_mv": parameters.vt0_v * 1e3, "dibl": parameters.dibl,
        "path_error_pct": errors,
        # Simulated at VGS = VDS = vdd; gms is -dID/dVS = gm + gds + gmbs with the bulk as reference
        "id_ua": simulated["id"] * 1e6, "gm_ms": simulated["gm"] * 1e3, "gds_ms": simulated["gds"] * 1e3,
        "gms_ms": (simulated["gm"] + simulated["gds"] + simulated["gmbs"]) * 1e3,
        # From the admittances at the same bias
        "cgg_ff": y11.imag / omega * 1e15, "cgd_ff": -y12.imag / omega * 1e15, "cdd_ff": y22.imag / omega * 1e15,
        "ac_gm_ms": y21.real * 1e3, "ac_gds_ms": y22.real * 1e3,
        # The ACM model at the same bias
        "acm_id_ua": drain * 1e6, "acm_gms_ms": gms * 1e3, "acm_gmd_ms": gmd * 1e3,
    }
    cache.write_text(json.dumps({"deck": text, "result": result}, indent=2) + "\n")
    return result


# DC GRID

def grid_points(span):
    return round((span[1] - span[0]) / GRID_STEP_V) + 1


def grid_deck(device, width_um, length_um):
    """The body of the grid deck after the model lines: ID of one finger over VD (inner) and VG (outer)."""
    drain, gate = GRID_DRAIN_V, GRID_GATE_V
    return "\n".join([
        "Vd d 0 0", "Vg g 0 0",
        f"Xfinger d g 0 0 {device} w={width_um:g} l={length_um:g}",
        ".control", f"save i(vd) {probe(device)}[qg] {probe(device)}[qd]",
        f"dc vd {drain[0]:g} {drain[1]:g} {GRID_STEP_V:g} vg {gate[0]:g} {gate[1]:g} {GRID_STEP_V:g}",
        "write grid.raw", ".endc"])


@dataclasses.dataclass(frozen=True)
class Grid:
    """ID of one finger in A and its intrinsic gate and drain charges in C on a regular grid, each table[gate index,
    drain index], from gate_v[0] and drain_v[0] in steps of step_v.

    BSIM's charges leave out the overlap, fringe and junction capacitance, which the swing stage takes as linear
    capacitors from the finger's admittances."""
    gate_v: tuple
    drain_v: tuple
    step_v: float
    current: np.ndarray = dataclasses.field(compare=False, repr=False)
    gate_charge: np.ndarray = dataclasses.field(compare=False, repr=False)
    drain_charge: np.ndarray = dataclasses.field(compare=False, repr=False)

    def __call__(self, vg, vd):
        """ID in A at any VG and VD."""
        return self.at(self.current, vg, vd)

    def charges(self, vg, vd):
        """(gate charge, drain charge) in C at any VG and VD."""
        return self.at(self.gate_charge, vg, vd), self.at(self.drain_charge, vg, vd)

    def capacitances(self, vg, vd):
        """(cgg, cgd, cdd) of the intrinsic charges in F at one bias, by central differences over one step, with
        cgd = -dQg/dVD and cdd = dQd/dVD as BSIM has them."""
        step = self.step_v
        gate = (self.charges(vg + step, vd)[0] - self.charges(vg - step, vd)[0]) / (2 * step)
        upper, lower = self.charges(vg, vd + step), self.charges(vg, vd - step)
        return float(gate), float(-(upper[0] - lower[0]) / (2 * step)), float((upper[1] - lower[1]) / (2 * step))

    def sample(self, vg, vd):
        """(ID, gate charge, drain charge) at any VG and VD, with one set of interpolation weights."""
        weights = self.weights(vg, vd)
        return tuple(self.blend(table, *weights) for table in (self.current, self.gate_charge, self.drain_charge))

    def weights(self, vg, vd):
        vg = np.clip(np.asarray(vg, dtype=float), self.gate_v[0], self.gate_v[1])
        vd = np.clip(np.asarray(vd, dtype=float), self.drain_v[0], self.drain_v[1])
        x = (vg - self.gate_v[0]) / self.step_v
        y = (vd - self.drain_v[0]) / self.step_v
        i = np.minimum(x.astype(int), self.current.shape[0] - 2)
        j = np.minimum(y.astype(int), self.current.shape[1] - 2)
        return i, j, x - i, y - j

    @staticmethod
    def blend(table, i, j, u, v):
        return ((1 - u) * ((1 - v) * table[i, j] + v * table[i, j + 1])
                + u * ((1 - v) * table[i + 1, j] + v * table[i + 1, j + 1]))

    def at(self, table, vg, vd):
        """A table's value at any VG and VD by bilinear interpolation, broadcast; off the grid each voltage is held at
        its edge, which leaves the gate's lower edge exact, since the device is off there."""
        return self.blend(table, *self.weights(vg, vd))


def read_grid(path, device):
    """A Grid from the grid deck's raw file, every point finite and the sweep in the deck's order."""
    traces = models.read_traces(path, {"vd": "v(v-sweep)", "id": "i(vd)", "qg": f"{probe(device)}[qg]",
                                       "qd": f"{probe(device)}[qd]"}, "grid", DeviceError)
    gates, drains = grid_points(GRID_GATE_V), grid_points(GRID_DRAIN_V)
    if any(len(values) != gates * drains for values in traces.values()):
        raise DeviceError(f"{path} holds {len(traces['id'])} points where the grid has {gates * drains}")
    values = {key: np.real(found).astype(float).reshape(gates, drains) for key, found in traces.items()}
    if not all(np.isfinite(found).all() for found in values.values()):
        raise DeviceError(f"{path} holds a point that is not a number")
    # ngspice saves only the inner sweep's voltage, so the outer one is taken from the deck's order
    drain_axis = GRID_DRAIN_V[0] + GRID_STEP_V * np.arange(drains)
    if np.abs(values["vd"] - drain_axis[None, :]).max() > 1e-6:
        raise DeviceError(f"{path} does not sweep VD from {GRID_DRAIN_V[0]:g} to {GRID_DRAIN_V[1]:g} V inside each VG")
    # A source's current flows into its + node, so the current into the drain is its negative
    return Grid(GRID_GATE_V, GRID_DRAIN_V, GRID_STEP_V, -values["id"], values["qg"], values["qd"])


def characterise_grid(device, width_um, length_um, corner, folder, celsius=27.0):
    """The DC grid of one finger at a process corner and temperature, from the cache or a new run."""
    folder = Path(folder) / f"{device}_{width_um:g}x{length_um:g}_{corner}_{celsius:g}C"
    text = "\n".join(models.header(corner, 0.0, celsius)) + "\n" + grid_deck(device, width_um, length_um)
    cache = folder / "grid.npz"
    if cache.is_file():
        try:
            with np.load(cache) as found:
                if str(found["deck"]) == text:
                    return Grid(GRID_GATE_V, GRID_DRAIN_V, GRID_STEP_V, found["current"], found["gate_charge"],
                                found["drain_charge"])
        except (OSError, KeyError, ValueError):
            pass
    models.run_deck(text, folder, "grid", f"DC grid of {device} at {corner}")
    grid = read_grid(folder / "grid.raw", device)
    np.savez(cache, deck=np.array(text), current=grid.current, gate_charge=grid.gate_charge,
             drain_charge=grid.drain_charge)
    return grid


def parameters_of(result):
    """The ACM parameters that the predictions use, fitted along the ring's DC path."""
    return Parameters(n=result["n"], specific_a=result["path_specific_ua"] * 1e-6, vt0_v=result["path_vt0_mv"] * 1e-3,
                      celsius=result["celsius"], dibl=result["dibl"])


# TABLE

COLUMNS = ("n", "n by log ID fit", "IS per um", "VT0", "path IS per um", "path VT0", "DIBL", "ID per um", "gm/ID",
           "gms/gmd", "ACM ID per um", "ACM gms/gmd", "cgg per um")


def row(result):
    width = result["width_um"]
    return [f"{result['n']:.3f}", f"{result['n_fit']:.3f}", f"{result['specific_ua'] / width * 1e3:.1f} nA",
            f"{result['vt0_mv']:.1f} mV", f"{result['path_specific_ua'] / width * 1e3:.1f} nA",
            f"{result['path_vt0_mv']:.1f} mV", f"{result['dibl']:.3f}",
            f"{result['id_ua'] / width:.3f} uA", f"{result['gm_ms'] / result['id_ua'] * 1e3:.2f}/V",
            f"{result['gms_ms'] / result['gds_ms']:.2f}", f"{result['acm_id_ua'] / width:.3f} uA",
            f"{result['acm_gms_ms'] / result['acm_gmd_ms']:.2f}", f"{result['cgg_ff'] / width:.3f} fF"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device")
    parser.add_argument("--width", type=float, required=True, help="finger width in um")
    parser.add_argument("--length", type=float, required=True, help="length in um")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--vdd", type=float, default=0.1)
    parser.add_argument("--folder", default="build/device")
    args = parser.parse_args(argv)
    print(f"| device | W x L | corner | {' | '.join(COLUMNS)} |")
    print("|---" * (len(COLUMNS) + 3) + "|")
    for corner in args.corners.split(","):
        result = characterise(args.device, args.width, args.length, corner, args.vdd, args.folder)
        name = args.device.removeprefix("sky130_fd_pr__")
        print(f"| {name} | {args.width:g} x {args.length:g} | {corner} | {' | '.join(row(result))} |")


if __name__ == "__main__":
    main()
