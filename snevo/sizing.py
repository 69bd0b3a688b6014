"""First sizing of the ESILRO: device operating points at each corner, spiral models, and the frequency by (C4)."""

import argparse
import json
import math
import re
from pathlib import Path

from . import config, models, spiral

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
            "l1": {"outer_um": 500.0, "turns": 7, "width_um": 30.0, "spacing_um": 2.0},
            "l2": {"outer_um": 600.0, "turns": 12, "width_um": 20.0, "spacing_um": 2.0},
        },
    },
}

MIM_AREA_F_PER_UM2 = 2e-15  # sw_cap_mim_ca of the kit's typical capacitor corner
BOLTZMANN = 1.380649e-23


class SizingError(RuntimeError):
    """A chip with no starting point, or a sizing that leaves the specification's band."""


# OPERATING POINT OF ONE FINGER

def finger_point(device, width_um, length_um, corner, vdd, folder):
    """ID, gm, gds and cgg of one finger at VGS = VDS = vdd."""
    probe = f"@m.xfinger.m{device}"
    body = "\n".join([
        "Vd d 0 {vdd}", "Vg g 0 {vdd}",
        f"Xfinger d g 0 0 {device} w={width_um:g} l={length_um:g}",
        ".op", ".control", "run",
        "let finger_id = -i(vd)",
        f"let finger_gm = {probe}[gm]", f"let finger_gds = {probe}[gds]", f"let finger_cgg = {probe}[cgg]",
        "print finger_id finger_gm finger_gds finger_cgg", ".endc"])
    text = models.run(body, corner, vdd, folder, name=f"finger_{corner}")
    found = {}
    for key in ("id", "gm", "gds", "cgg"):
        match = re.search(rf"(?m)^finger_{key}\s*=\s*(\S+)", text)
        if not match:
            raise SizingError(f"no finger_{key} in the operating point at {corner}; see {folder}")
        found[key] = float(match[1])
    if found["id"] <= 0 or found["gds"] <= 0 or found["cgg"] <= 0:
        raise SizingError(f"the finger at {corner} gives {found}, which no stage can use")
    return found


# FREQUENCY

def frequency_c5(l1_h, l2_h, c_f):
    """Lossless ESILRO frequency in Hz, (C5)."""
    return 1 / (2 * math.pi * math.sqrt((l1_h + l2_h) * c_f))


def frequency_c4(l1_h, l2_h, c_f, rs2_ohm, gmd_s, rs1_ohm):
    """ESILRO frequency in Hz by (C4); G_P1 is L1's series loss seen in parallel, so it is iterated with omega."""
    omega = 2 * math.pi * frequency_c5(l1_h, l2_h, c_f)
    for _ in range(50):
        gp1 = rs1_ohm / (omega * l1_h) ** 2
        omega = 1 / math.sqrt((l1_h + l2_h + l1_h * rs2_ohm * (gmd_s + gp1)) * c_f)
    return omega / (2 * math.pi)


# SIZING

def size(chip, folder):
    start = STARTING.get(chip["chip"])
    if not start:
        raise SizingError(f"there is no starting point for the chip {chip['chip']!r}")
    record = {"chip": chip["chip"], "provisional": True} | json.loads(json.dumps(start))
    limits = chip["spirals"]
    spirals = {}
    for name, geometry in record["spirals"].items():
        shape = spiral.Geometry(**geometry)
        if shape.outer_um > limits["max_outer_um"]:
            raise SizingError(f"spiral {name} is {shape.outer_um:g} um, over the chip's {limits['max_outer_um']:g} um")
        spirals[name] = spiral.model(shape, limits["min_width_um"], limits["min_spacing_um"])
    mim = record["mim"]
    mim_f = mim["units"] * mim["width_um"] * mim["length_um"] * MIM_AREA_F_PER_UM2
    load_f = chip["gate_load"]["capacitance_pf"] * 1e-12
    vdd = chip["supply"]["nominal_v"]
    low, high = config.band_mhz(chip)
    corners = {}
    for corner in chip["corners"]:
        point = finger_point(record["device"], record["finger_width_um"], record["length_um"], corner, vdd, Path(folder))
        gate_f = record["fingers"] * point["cgg"]
        node_f = gate_f + mim_f + spirals["l2"].capacitance_f / 2 + load_f
        gmd = record["fingers"] * point["gds"]
        l1, l2 = spirals["l1"], spirals["l2"]
        c4 = frequency_c4(l1.inductance_h, l2.inductance_h, node_f, l2.resistance_ohm, gmd, l1.resistance_ohm)
        corners[corner] = {
            "finger_id_ua": point["id"] * 1e6, "finger_gm_ms": point["gm"] * 1e3, "finger_gds_ms": point["gds"] * 1e3,
            "finger_cgg_ff": point["cgg"] * 1e15, "stage_current_ma": record["fingers"] * point["id"] * 1e3,
            "gate_node_pf": node_f * 1e12, "frequency_c4_mhz": c4 / 1e6,
            "frequency_c5_mhz": frequency_c5(l1.inductance_h, l2.inductance_h, node_f) / 1e6,
            "noise_amplitude_uv": 2e6 * math.sqrt(BOLTZMANN * (273.15 + chip["temperature_c"]) / node_f),
        }
    predicted = [entry["frequency_c4_mhz"] for entry in corners.values()]
    record["target"] = {"frequency_mhz": chip["frequency"]["target_mhz"], "band_mhz": [low, high], "vdd_v": vdd}
    record["gate_load"] = dict(chip["gate_load"])
    record["mim"]["capacitance_pf"] = mim_f * 1e12
    record["spiral_models"] = {name: one.figures(min(predicted) * 1e6) for name, one in spirals.items()}
    record["corners"] = corners
    record["step_ns"] = 1e3 / chip["frequency"]["target_mhz"] / 20
    if not all(low <= frequency <= high for frequency in predicted):
        raise SizingError(f"the predicted frequencies {[round(f) for f in predicted]} MHz leave the band {low:g} to {high:g} MHz")
    return record


def report(record):
    lines = [f"sizing of {record['chip']} (provisional: {record['provisional']})",
             f"  {record['fingers']} fingers of {record['finger_width_um']:g} um x {record['length_um']:g} um per stage, "
             f"{record['dummies']} dummy at each end, MIM {record['mim']['units']} x {record['mim']['width_um']:g} x {record['mim']['length_um']:g} um"]
    for name, figures in record["spiral_models"].items():
        lines.append(f"  {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    for corner, entry in record["corners"].items():
        lines.append(f"  {corner}: " + ", ".join(f"{key} {value:.4g}" for key, value in entry.items()))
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
