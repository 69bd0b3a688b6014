"""The frozen per-chip YAML file, read with its keys checked."""

import math
import re
from pathlib import Path

import yaml

from . import models, spiral
from .models import CORNERS

REQUIRED = ("chip", "specification", "supply", "source", "frequency", "corners", "temperature_c", "gate_load", "spirals",
            "devices")


class ConfigError(ValueError):
    """A chip file that is missing, garbled or incomplete."""


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(table, key, where, zero=False):
    """table[key] as a float, above zero, or zero and above where zero is allowed."""
    if not isinstance(table, dict):
        raise ConfigError(f"{where} must be a table, not {table!r}")
    value = table.get(key)
    if not _finite(value) or value < 0 or (value == 0 and not zero):
        raise ConfigError(f"{where}: {key} must be {'a number of 0 or more' if zero else 'a positive number'}, not {value!r}")
    return float(value)


def read_table(path, parse, garbled, error, what, language):
    """The table in a file, read by parse; a missing file, a parse error or anything but a table raises error."""
    path = Path(path)
    try:
        table = parse(path.read_text())
    except FileNotFoundError:
        raise error(f"no {what} at {path}") from None
    except garbled as problem:
        raise error(f"{path} is not {language}: {problem}") from None
    if not isinstance(table, dict):
        raise error(f"{path} holds no table")
    return table


def kit_devices(corner):
    """Names of the subcircuits that the model library loads at a corner, its nested includes followed."""
    names, seen = set(), set()
    files = [Path(line.split(None, 1)[1]) for line in models.lines(corner) if line.startswith(".include ")]
    while files:
        path = files.pop().resolve()
        if path in seen:
            continue
        seen.add(path)
        try:
            text = path.read_text()
        except OSError as problem:
            raise ConfigError(f"the model library at corner {corner} includes {path}, which cannot be read: {problem}") from None
        for card, word in re.findall(r'(?im)^[ \t]*\.(subckt|include)[ \t]+"?([^"\s]+)', text):
            if card.lower() == "subckt":
                names.add(word)
            else:
                files.append(path.parent / word)
    return names


def load(path):
    chip = read_table(path, yaml.safe_load, yaml.YAMLError, ConfigError, "chip file", "YAML")

    # Keys and numbers
    for key in REQUIRED:
        if key not in chip:
            raise ConfigError(f"{path} has no {key}")
    _number(chip["supply"], "nominal_v", f"{path}: supply")
    _number(chip["supply"], "stretch_v", f"{path}: supply")
    _number(chip["source"], "resistance_ohm", f"{path}: source", zero=True)
    _number(chip["frequency"], "target_mhz", f"{path}: frequency")
    _number(chip["frequency"], "tolerance_pct", f"{path}: frequency")
    _number(chip["gate_load"], "capacitance_pf", f"{path}: gate_load")
    _number(chip["gate_load"], "resistance_kohm", f"{path}: gate_load")
    for key in ("max_outer_um", "min_width_um", "min_spacing_um"):
        _number(chip["spirals"], key, f"{path}: spirals")
    if not isinstance(chip["corners"], list) or not chip["corners"] or any(corner not in CORNERS for corner in chip["corners"]):
        raise ConfigError(f"{path}: corners must be a list of {', '.join(CORNERS)}, not {chip['corners']!r}")
    if not _finite(chip["temperature_c"]):
        raise ConfigError(f"{path}: temperature_c must be a number, not {chip['temperature_c']!r}")

    # Room for one spiral
    # One turn at the least width and spacing is the smallest geometry, and the largest outer size fits it best.
    limits = chip["spirals"]
    least = spiral.Geometry(limits["max_outer_um"], 1, max(limits["min_width_um"], spiral.LEAST_WIDTH),
                            max(limits["min_spacing_um"], spiral.MET5_SPACE))
    try:
        spiral.check(least, limits["min_width_um"], limits["min_spacing_um"])
    except spiral.SpiralError as problem:
        raise ConfigError(f"{path}: spirals: max_outer_um = {limits['max_outer_um']!r} leaves no room for one turn "
                          f"{least.width_um:g} um wide ({problem})") from None

    # Devices in the kit
    devices = chip["devices"]
    if not isinstance(devices, list) or not devices or not all(isinstance(name, str) for name in devices):
        raise ConfigError(f"{path}: devices must be a list of the kit's device names, not {devices!r}")
    try:
        kit = {corner: kit_devices(corner) for corner in chip["corners"]}
    except models.ModelError as problem:
        raise ConfigError(f"{path}: devices cannot be checked against the kit: {problem}") from None
    for corner, names in kit.items():
        missing = [name for name in devices if name not in names]
        if missing:
            raise ConfigError(f"{path}: devices: the kit's models at corner {corner} ({models.library()}) have no "
                              f"{', '.join(missing)}")
    return chip


def band_mhz(chip):
    """(lowest, highest) frequency that the specification allows."""
    target, tolerance = chip["frequency"]["target_mhz"], chip["frequency"]["tolerance_pct"] / 100
    return target * (1 - tolerance), target * (1 + tolerance)
