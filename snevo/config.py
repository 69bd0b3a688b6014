"""The frozen per-chip YAML file, read with its keys checked."""

from pathlib import Path

import yaml

from .models import CORNERS


class ConfigError(ValueError):
    """A chip file that is missing, garbled or incomplete."""


def _number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ConfigError(f"{where}: {key} must be a positive number, not {value!r}")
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


def load(path):
    chip = read_table(path, yaml.safe_load, yaml.YAMLError, ConfigError, "chip file", "YAML")
    for key in ("chip", "specification", "supply", "frequency", "corners", "temperature_c", "gate_load", "spirals"):
        if key not in chip:
            raise ConfigError(f"{path} has no {key}")
    _number(chip["supply"], "nominal_v", f"{path}: supply")
    _number(chip["frequency"], "target_mhz", f"{path}: frequency")
    _number(chip["frequency"], "tolerance_pct", f"{path}: frequency")
    _number(chip["gate_load"], "capacitance_pf", f"{path}: gate_load")
    _number(chip["gate_load"], "resistance_kohm", f"{path}: gate_load")
    for key in ("max_outer_um", "min_width_um", "min_spacing_um"):
        _number(chip["spirals"], key, f"{path}: spirals")
    if not isinstance(chip["corners"], list) or not chip["corners"] or any(corner not in CORNERS for corner in chip["corners"]):
        raise ConfigError(f"{path}: corners must be a list of {', '.join(CORNERS)}, not {chip['corners']!r}")
    return chip


def band_mhz(chip):
    """(lowest, highest) frequency that the specification allows."""
    target, tolerance = chip["frequency"]["target_mhz"], chip["frequency"]["tolerance_pct"] / 100
    return target * (1 - tolerance), target * (1 + tolerance)
