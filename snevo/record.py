"""The sizing record: what snevo.sizing chose for one chip, read back with its keys checked."""

import json

from . import config

REQUIRED = {
    "chip": str,
    "device": str,
    "length_um": float,
    "finger_width_um": float,
    "fingers": int,
    "dummies": int,
    "mim": dict,
    "spirals": dict,
    "prediction": dict,
}
MIM = {"width_um": float, "length_um": float, "units": int}
SPIRAL = {"outer_um": float, "turns": int, "width_um": float, "spacing_um": float}
PREDICTION = {"crowding_mhz": float}


class RecordError(ValueError):
    """A sizing record that is missing, garbled or incomplete."""


def _typed(table, wanted, where):
    for key, kind in wanted.items():
        if key not in table:
            raise RecordError(f"{where} has no {key}")
        value = table[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = table[key] = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise RecordError(f"{where}: {key} = {value!r} is not a {kind.__name__}")


def load(path):
    """The record at path as a dict, or RecordError."""
    record = config.read_table(path, json.loads, json.JSONDecodeError, RecordError, "sizing record (run 'make sizing')", "JSON")
    _typed(record, REQUIRED, str(path))
    _typed(record["mim"], MIM, f"{path}: mim")
    _typed(record["prediction"], PREDICTION, f"{path}: prediction")
    if sorted(record["spirals"]) != ["l1", "l2"]:
        raise RecordError(f"{path}: spirals must be l1 and l2, not {sorted(record['spirals'])}")
    for name, geometry in record["spirals"].items():
        _typed(geometry, SPIRAL, f"{path}: spiral {name}")
    if record["fingers"] < 2 or record["fingers"] % 2 or record["dummies"] < 1 or record["mim"]["units"] < 0:
        raise RecordError(f"{path}: fingers must be even and 2 or more, dummies 1 or more, and MIM units 0 or more")
    return record
