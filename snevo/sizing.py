"""First sizing of the ESILRO: device parameters at each corner, spiral models, the frequency by (C4) and the
predicted Vdd(min) by (C7)."""

import argparse
import json
import math
from pathlib import Path

from . import config, device, predict, spiral, theory

# STARTING POINTS
# Provisional, from pre-layout start-up runs with the spiral models; the full search replaces them.
STARTING = {
    "teg": {
        "device": "sky130_fd_pr__nfet_03v3_nvt",
        "length_um": 0.65,
        "finger_width_um": 40.0,
        "fingers": 40,
        "dummies": 1,
        "mim": {"width_um": 10.0, "length_um": 10.0, "units": 1},
        "spirals": {
            "l1": {"outer_um": 550.0, "turns": 5, "width_um": 28.0, "spacing_um": 2.0},
            "l2": {"outer_um": 550.0, "turns": 8, "width_um": 16.0, "spacing_um": 2.0},
        },
    },
}

MIM_AREA_F_PER_UM2 = 2e-15  # sw_cap_mim_ca of the kit's typical capacitor corner


class SizingError(RuntimeError):
    """A chip with no starting point, or a sizing that leaves the specification's band."""


# SIZING

def mim_farads(record):
    mim = record["mim"]
    return mim["units"] * mim["width_um"] * mim["length_um"] * MIM_AREA_F_PER_UM2


def spiral_models(record, limits, target_hz, frequency_hz):
    """Each spiral's model at typical sheet resistance, with the crowding term at frequency_hz.

    The self-resonance rule is the sizing's own: one port grounded, at least twice the target frequency.
    """
    models = {}
    for name, geometry in record["spirals"].items():
        shape = spiral.Geometry(**geometry)
        if shape.outer_um > limits["max_outer_um"]:
            raise SizingError(f"spiral {name} is {shape.outer_um:g} um, over the chip's {limits['max_outer_um']:g} um")
        try:
            models[name] = spiral.model(shape, frequency_hz, spiral.TYPICAL, limits["min_width_um"], limits["min_spacing_um"])
            spiral.check_resonance(models[name], target_hz)
        except spiral.SpiralError as error:
            raise SizingError(f"spiral {name}: {error}") from None
    return models


def predictions(record, chip, fingers, spirals):
    """The (C7) and network predictions and the frequencies at each corner for one set of spiral models."""
    mim_f = mim_farads(record)
    load_f = chip["gate_load"]["capacitance_pf"] * 1e-12
    vdd = chip["supply"]["nominal_v"]
    corners = {}
    for corner, finger in fingers.items():
        gate_f = record["fingers"] * finger["cgg_ff"] * 1e-15
        node_f = gate_f + mim_f + spirals["l2"].capacitance_f / 2 + load_f
        drain_f = (spirals["l1"].capacitance_f + spirals["l2"].capacitance_f) / 2
        stage = predict.Stage(device.parameters_of(finger), record["fingers"], spirals["l1"], spirals["l2"], node_f, drain_f,
                              record["fingers"] * finger["cgd_ff"] * 1e-15, 1e-3 / chip["gate_load"]["resistance_kohm"])
        corners[corner] = {
            "finger_id_ua": finger["id_ua"], "finger_gm_ms": finger["gm_ms"], "finger_gds_ms": finger["gds_ms"],
            "finger_cgg_ff": finger["cgg_ff"], "stage_current_ma": record["fingers"] * finger["id_ua"] * 1e-3,
            "n": finger["n"], "specific_ua": finger["specific_ua"], "vt0_mv": finger["vt0_mv"],
            "gate_node_pf": node_f * 1e12, "drain_node_pf": drain_f * 1e12,
            "frequency_c5_mhz": theory.frequency_c5(spirals["l1"].inductance_h, spirals["l2"].inductance_h, node_f) / 1e6,
            "noise_amplitude_uv": 2e6 * math.sqrt(theory.BOLTZMANN * (theory.KELVIN + chip["temperature_c"]) / node_f),
        } | predict.figures(stage, vdd, chip["temperature_c"])
    return corners


def size(chip, folder):
    start = STARTING.get(chip["chip"])
    if not start:
        raise SizingError(f"there is no starting point for the chip {chip['chip']!r}")
    record = {"chip": chip["chip"], "provisional": True} | json.loads(json.dumps(start))
    vdd = chip["supply"]["nominal_v"]
    low, high = config.band_mhz(chip)
    target_hz = chip["frequency"]["target_mhz"] * 1e6
    fingers = {corner: device.characterise(record["device"], record["finger_width_um"], record["length_um"], corner, vdd,
                                           folder, chip["temperature_c"])
               for corner in chip["corners"]}

    # CROWDING AT THE PREDICTED FREQUENCY
    # The first pass takes the term at the target; the second at the highest frequency that the first predicts.
    first = predictions(record, chip, fingers, spiral_models(record, chip["spirals"], target_hz, target_hz))
    crowding_hz = max(entry["frequency_c4_mhz"] for entry in first.values()) * 1e6
    spirals = spiral_models(record, chip["spirals"], target_hz, crowding_hz)
    corners = predictions(record, chip, fingers, spirals)

    predicted = [entry["frequency_c4_mhz"] for entry in corners.values()]
    record["target"] = {"frequency_mhz": chip["frequency"]["target_mhz"], "band_mhz": [low, high], "vdd_v": vdd,
                        "temperature_c": chip["temperature_c"]}
    record["gate_load"] = dict(chip["gate_load"])
    record["mim"]["capacitance_pf"] = mim_farads(record) * 1e12
    record["spiral_models"] = {name: spiral.figures(one.geometry, crowding_hz) for name, one in spirals.items()}
    record["corners"] = corners
    supplies = {corner: math.inf if entry["vdd_min_c7_mv"] is None else entry["vdd_min_c7_mv"] for corner, entry in corners.items()}
    worst = theory.worst(supplies)
    record["prediction"] = {"worst_corner": worst, "vdd_min_c7_mv": corners[worst]["vdd_min_c7_mv"],
                            "crowding_mhz": crowding_hz / 1e6}
    record["step_ns"] = 1e3 / chip["frequency"]["target_mhz"] / 20
    if not all(low <= frequency <= high for frequency in predicted):
        raise SizingError(f"the predicted frequencies {[round(f) for f in predicted]} MHz leave the band {low:g} to {high:g} MHz")
    return record


PREDICTED = ("vdd_min_c7_mv", "vdd_min_network_mv", "vdd_min_13_mv", "vdd_min_c9_mv")


def report(record):
    lines = [f"sizing of {record['chip']} (provisional: {record['provisional']})",
             f"  {record['fingers']} fingers of {record['finger_width_um']:g} um x {record['length_um']:g} um per stage, "
             f"{record['dummies']} dummy at each end, MIM {record['mim']['units']} x {record['mim']['width_um']:g} x {record['mim']['length_um']:g} um"]
    lines.append(f"  spirals, series R typical and high with crowding at {record['prediction']['crowding_mhz']:.1f} MHz and at DC:")
    for name, figures in record["spiral_models"].items():
        lines.append(f"  {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    for corner, entry in record["corners"].items():
        lines.append(f"  {corner}: " + ", ".join(f"{key} {value:.4g}" for key, value in entry.items() if key not in PREDICTED))
    lines.append(f"  predicted Vdd(min) in mV, worst corner {record['prediction']['worst_corner']}:")
    lines.append("    corner     (C7)  network     (13)     (C9)")
    for corner, entry in record["corners"].items():
        cells = ["none" if entry[key] is None else f"{entry[key]:.1f}" for key in PREDICTED]
        lines.append(f"    {corner:6}" + "".join(f"{cell:>9}" for cell in cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    out = Path(args.out)
    record = size(config.load(args.config), out.parent / "device")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=2) + "\n")
    print(report(record))


if __name__ == "__main__":
    main()
