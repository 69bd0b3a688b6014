"""The datasheet of one chip's esilro tile, in markdown, from the files that `signoff run` leaves and the sizing record.

A row, corner or figure that the files do not hold, or give in two ways that disagree, is an error.
"""

import argparse
import csv
import itertools
import json
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

from . import record, spiral, tile
from .layout import LayoutError, words as _words

ROOT = Path(__file__).resolve().parent.parent

# THE BLOCK
TILE = "esilro"
CORE = "esilro_core"
PORTS = {
    TILE: {"VDD": "supply, through the strap to both L1",
           "VSS": "ground, substrate, guard ring and the spirals' shields",
           "G1": "gate of stage 1, an enhanced-swing output that drives the multiplier",
           "G2": "gate of stage 2, an enhanced-swing output that drives the multiplier"},
    CORE: {"D1": "drain of stage 1, one L1 to VDD and one L2 to G2",
           "D2": "drain of stage 2, one L1 to VDD and one L2 to G1",
           "G1": "gate of stage 1",
           "G2": "gate of stage 2",
           "VSS": "ground, substrate and guard ring"},
}

# SIGN-OFF FILES, under the run folder
REPORT = "report.json"
TABLE = "spec/table.md"
VALUES = "spec/values.csv"
VMIN_LOG = "spec/vmin/{corner}/command.log"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# STATUS
# A base row's status is its item in the spec check, a stretch row's is its note there.
ITEM_STATUS = {"pass": "met", "fail": "missed"}
STRETCH_NOTE = re.compile(r"stretch row (\S+), (met|missed|measured): ")
VERDICTS = {"startup.osc": ("oscillates", "does not oscillate")}
PENDING = {"miss": "a miss", "tool": "a limit of the tools"}

# VMIN COMMAND'S PRINT
VMIN_FIGURES = ("vmin_mv", "predicted_mv", "error_pct")
VMIN_BRACKET = re.compile(r"^bracket (\S+) mV to (\S+) mV after (\d+) runs$")
TOLERANCE = 1e-9


class DatasheetError(RuntimeError):
    """Sign-off files that are missing, garbled or disagree, or a commit that cannot be named."""


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not a finite number")
    return value


def _same(one, other, tolerance=TOLERANCE):
    return abs(one - other) <= tolerance * max(1.0, abs(one), abs(other))


def _read(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no {what} at {path}; run 'signoff run' first") from None
    except OSError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None


# SIGN-OFF CONFIGURATION

def _toml(path):
    try:
        return tomllib.loads(_read(path, "sign-off configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None


def configuration(path):
    """The sign-off configuration with its includes, as {name, chip, corners, rows, benches, cells}.

    Includes are named from the project's root, as the sign-off names them, and their tables come first.
    """
    own = _toml(path)
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    for include in own.get("include", []):
        included = _toml(ROOT / include)
        for key in merged:
            merged[key] += included.get(key, [])
    for key in merged:
        merged[key] += own.get(key, [])
    if "name" not in own or "chip" not in own.get("vars", {}):
        raise DatasheetError(f"{path} names no sign-off (name) or no chip (vars.chip)")

    # Rows
    rows = {}
    for spec in merged["spec"]:
        name = spec.get("name")
        if not name or name in rows or not spec.get("about") or not spec.get("figure"):
            raise DatasheetError(f"{path}: a spec row without a name, about or figure, or named twice: {spec!r}")
        for key in ("min", "max"):
            if key in spec:
                _number(spec[key], f"{path}: row {name}: {key}")
        rows[name] = spec
    corners = [corner["name"] for corner in merged["corner"]]
    if not corners or not rows:
        raise DatasheetError(f"{path} and its includes hold no corner or no spec row")
    cells = {cell["name"]: cell.get("ports", "").split() for cell in merged["cell"]}
    return {"name": own["name"], "chip": own["vars"]["chip"], "corners": corners, "rows": rows,
            "benches": {bench["name"] for bench in merged["bench"]}, "cells": cells}


def places(row, config):
    """(corner, settings) at which values.csv must hold the row, or None for a cell's figure, which has one line."""
    if row["figure"].split(".")[0] not in config["benches"]:
        return None
    at = row.get("at", {})
    options = [value if isinstance(value, list) else [value] for value in at.values()]
    return [(corner, tuple((key, float(value)) for key, value in zip(at, chosen)))
            for corner in row.get("corners", config["corners"]) for chosen in itertools.product(*options)]


def _describe(place):
    corner, settings = place
    return " ".join([corner] + [f"{key}={value:g}" for key, value in settings])


# SIGN-OFF FILES

def read_values(path, config):
    """{row: [(where, text, value, place)]} from values.csv, in the configuration's order of places."""
    lines = list(csv.reader(_read(path, "spec/values.csv").splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number} is not understood: {','.join(line)}")
        name, where, text, unit, _ = line
        if name not in config["rows"]:
            raise DatasheetError(f"{path} line {number} names row {name}, which the configuration does not hold")
        row = config["rows"][name]
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{path} line {number}: row {name} at {where} is in {unit!r}, not {row.get('unit', '')!r}")
        place = _place(where, row, config, f"{path} line {number}")
        if place in [entry[3] for entry in found.get(name, [])]:
            raise DatasheetError(f"{path} line {number} gives row {name} at {where} a second time")
        found.setdefault(name, []).append((where, text, _number(text, f"{path}: row {name} at {where}"), place))

    # Every row, at every place
    ordered = {}
    for name, row in config["rows"].items():
        if name not in found:
            raise DatasheetError(f"{path} holds no line of row {name} ({row['about']})")
        wanted = places(row, config)
        if wanted is None:
            if len(found[name]) != 1:
                raise DatasheetError(f"{path} holds {len(found[name])} lines of row {name}, a cell's figure, not one")
            ordered[name] = found[name]
            continue
        by_place = {entry[3]: entry for entry in found[name]}
        if missing := [_describe(place) for place in wanted if place not in by_place]:
            raise DatasheetError(f"{path} holds no figure of row {name} at corner {_words(missing)}")
        ordered[name] = [by_place[place] for place in wanted]
    return ordered


def _place(where, row, config, what):
    """(corner, settings) of a where text such as 'ff_high temp=85 vdd=0.06' or 'tt, mean of 40 samples'."""
    if places(row, config) is None:
        return where
    head, _, tail = where.partition(", ")
    samples = f"{row.get('statistic', 'mean')} of {row['samples']} samples" if "samples" in row else ""
    words = head.split()
    if not words or tail != samples:
        raise DatasheetError(f"{what}: row {row['name']} at {where!r} is not understood")
    settings = []
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise DatasheetError(f"{what}: row {row['name']} at {where!r} is not understood")
        settings.append((key, _number(value, f"{what}: row {row['name']} at {where!r}, {key}")))
    return words[0], tuple(settings)


def read_report(path):
    try:
        report = json.loads(_read(path, "sign-off report"))
        spec = report["checks"]["spec"]
        items, notes, figures = spec["items"], spec["notes"], report["figures"]
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} holds no spec check with items and notes, or no figures: {error}") from None
    if not isinstance(items, list) or not isinstance(notes, list) or not isinstance(figures, dict):
        raise DatasheetError(f"{path}: the spec check's items, notes or figures are garbled")
    if not all(isinstance(report.get(key), str) for key in ("name", "verdict", "version")):
        raise DatasheetError(f"{path} gives no name, verdict or signoff version")
    return report


def statuses(report, config, path):
    """{row: (status, pending)}, from the spec check's items and stretch notes; the report's corners checked."""
    spec = report["checks"]["spec"]
    items = {item.get("name"): item for item in spec["items"] if isinstance(item, dict)}
    notes = {}
    for note in spec["notes"]:
        if match := STRETCH_NOTE.match(str(note)):
            if match[1] in notes:
                raise DatasheetError(f"{path} notes stretch row {match[1]} twice")
            notes[match[1]] = match[2]

    # Corners
    listed = items.get("corners", {}).get("text")
    if not isinstance(listed, str):
        raise DatasheetError(f"{path} lists no corners in its spec check")
    if missing := [corner for corner in config["corners"] if corner not in listed.split(", ")]:
        raise DatasheetError(f"{path} lists no run at corner {_words(missing)} of {config['name']}")

    # Rows
    found = {}
    for name, row in config["rows"].items():
        if row.get("stretch"):
            if name not in notes:
                raise DatasheetError(f"{path} gives no status of stretch row {name}")
            found[name] = (notes[name], None)
        elif name not in items:
            raise DatasheetError(f"{path} gives no status of row {name}")
        elif items[name].get("status") not in ITEM_STATUS:
            raise DatasheetError(f"{path} gives row {name} the status {items[name].get('status')!r}, neither pass nor fail")
        else:
            pending = items[name].get("pending")
            found[name] = (ITEM_STATUS[items[name]["status"]], pending.split(":")[0] if pending else None)
    return found


def read_table(path, config):
    """{row: (worst, unit, where, status)} of the sign-off's table.md, its lines matched to rows by their about text."""
    lines = [line.strip() for line in _read(path, "spec/table.md").splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) != {"-"}:
        raise DatasheetError(f"{path} does not begin with the header of the specification table")
    about = {row["about"]: name for name, row in config["rows"].items()}
    found = {}
    for line, words in zip(lines[2:], cells[2:]):
        if len(words) != len(TABLE_HEADER) or words[0] not in about or about[words[0]] in found:
            raise DatasheetError(f"{path}: the line {line} is not understood")
        found[about[words[0]]] = (words[2], words[3], words[4], words[-1])
    if missing := [name for name in config["rows"] if name not in found]:
        raise DatasheetError(f"{path} holds no line of row {_words(missing)}")
    return found


def read_vmin(path):
    """{vmin_mv, predicted_mv, error_pct, bracket} of one vmin command's log."""
    found = {}
    for line in _read(path, "vmin command log").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in VMIN_FIGURES:
            if name in found:
                raise DatasheetError(f"{path} prints {name} twice")
            found[name] = _number(value, f"{path}: {name}")
        elif match := VMIN_BRACKET.match(line):
            found["bracket"] = (_number(match[1], f"{path}: bracket"), _number(match[2], f"{path}: bracket"))
    if missing := [name for name in VMIN_FIGURES + ("bracket",) if name not in found]:
        raise DatasheetError(f"{path} prints no {_words(missing)}")
    return found


# MARGINS

def margin(row, value):
    """(margin, limit) to the nearer limit, positive inside it; None for a row without a limit."""
    found = []
    if "min" in row:
        found.append((value - row["min"], row["min"]))
    if "max" in row:
        found.append((row["max"] - value, row["max"]))
    return min(found, key=lambda pair: pair[0]) if found else None


# COMMIT

def commit(root=ROOT):
    """(commit, count of paths that differ from it) of the checkout at root."""
    found = []
    for words in (["rev-parse", "HEAD"], ["status", "--porcelain"]):
        try:
            result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, timeout=120)
        except FileNotFoundError:
            raise DatasheetError("git is not on the PATH, so the datasheet cannot name its commit") from None
        except subprocess.TimeoutExpired:
            raise DatasheetError(f"git {' '.join(words)} in {root} did not finish in 120 s") from None
        if result.returncode:
            raise DatasheetError(f"git {' '.join(words)} in {root} failed: {result.stderr.strip()}")
        found.append(result.stdout)
    head = found[0].strip()
    if not re.fullmatch(r"[0-9a-f]{40}", head):
        raise DatasheetError(f"git rev-parse HEAD in {root} printed {head!r}, not a commit")
    return head, len(found[1].splitlines())


# SIZES

def _size(outline):
    """(width, height) in um of an outline in nm."""
    return (outline[2] - outline[0]) / 1000, (outline[3] - outline[1]) / 1000


def sizes(sizing, report, path):
    """{cell: (width, height) in um} of the tile and the core from the tile's plan, held to the sign-off's areas."""
    try:
        plan = tile.plan_for(sizing)
    except (tile.TileError, LayoutError, spiral.SpiralError, record.RecordError) as error:
        raise DatasheetError(f"the tile of the sizing record cannot be planned: {error}") from None
    found = {TILE: _size(plan.outline), CORE: _size(plan.pins["outline"])}
    for cell, (width, height) in found.items():
        area = report["figures"].get(f"{cell}.area_um2")
        if not isinstance(area, (int, float)) or isinstance(area, bool):
            raise DatasheetError(f"{path} gives no figure {cell}.area_um2")
        if not _same(width * height, area, 1e-6):
            raise DatasheetError(f"the sizing record plans {cell} at {width:g} um x {height:g} um, but {path} gives "
                                 f"{area:g} um2; the record is not the one signed off")
    return found


# DATASHEET

def _limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = [f"at least {row['min']:g}" if "min" in row else None, f"at most {row['max']:g}" if "max" in row else None]
    bounds = [bound for bound in bounds if bound]
    return " and ".join(bounds) + unit if bounds else "no limit"


def _status(row, said):
    return said + (" (stretch)" if row.get("stretch") else "")


def rows_table(config, values, status):
    """The table of rows: every row at every place, its limit, figure, margin and status."""
    lines = ["| Row | Where | Limit | Figure | Margin | Row status |", "|---|---|---|---|---|---|"]
    for name, row in config["rows"].items():
        unit = f" {row['unit']}" if row.get("unit") else ""
        for where, text, value, _ in values[name]:
            pair = margin(row, value)
            if row["figure"] in VERDICTS and "samples" not in row:
                if value not in (0.0, 1.0):
                    raise DatasheetError(f"row {name} at {where}: {text!r} is not a verdict of 0 or 1")
                figure, shown = VERDICTS[row["figure"]][value == 0.0], "verdict"
            else:
                figure = f"{text}{unit}"
                shown = "none" if pair is None else f"{pair[0]:+.6g}{unit}"
                if pair is not None and "min" in row and "max" in row:
                    shown += f" to {pair[1]:g}{unit}"
            lines.append(f"| {name} | {where} | {_limit(row)} | {figure} | {shown} | {_status(row, status[name][0])} |")
    return lines


def spiral_rows(sizing):
    """{spiral: figures} of snevo.spiral for the record's geometry, R and Q at the record's crowding frequency."""
    frequency_hz = sizing["prediction"]["crowding_mhz"] * 1e6
    found = {}
    for key in ("l1", "l2"):
        geometry = spiral.Geometry(**sizing["spirals"][key])
        try:
            found[key] = geometry, spiral.figures(geometry, frequency_hz)
        except spiral.SpiralError as error:
            raise DatasheetError(f"the record's spiral {key} cannot be modelled: {error}") from None
    return found


def crossings(path):
    """The crossings report's lines below its title, its table checked for a header and even lines."""
    lines = _read(path, "crossings report").splitlines()
    table = [line for line in lines if line.startswith("|")]
    if not lines or not lines[0].startswith("# ") or len(table) < 3 or not table[0].startswith("| corner |"):
        raise DatasheetError(f"{path} is not a crossings report of snevo.batch")
    if uneven := [line for line in table if line.count("|") != table[0].count("|")]:
        raise DatasheetError(f"{path}: the line {uneven[0]} is not understood")
    return lines[1:]


def vmin_figures(config, values, run):
    """{corner: figures of its vmin log}, each log held to its row's figure in values.csv."""
    found = {}
    for name, row in config["rows"].items():
        if not row["figure"].startswith("vmin."):
            continue
        for where, _, value, (corner, _) in values[name]:
            printed = read_vmin(run / VMIN_LOG.format(corner=corner))
            figure = printed[row["figure"].split(".", 1)[1]]
            if not _same(figure, value, 1e-6):
                raise DatasheetError(f"row {name} at {where} reads {value:g}, but its vmin log prints {figure:g}")
            found[corner] = printed
    return found


def build(sizing_path, run, config_path=None, crossings_path=None, command=None, root=ROOT):
    """(datasheet text, table of rows) of one chip's sign-off."""
    run = Path(run)
    paths = {"report": run / REPORT, "table": run / TABLE, "values": run / VALUES}
    report = read_report(paths["report"])
    config_path = Path(config_path) if config_path else ROOT / "signoff" / f"{report['name']}.toml"
    config = configuration(config_path)
    if report["name"] != config["name"]:
        raise DatasheetError(f"{paths['report']} is of {report['name']!r}, {config_path} of {config['name']!r}")
    try:
        sizing = record.load(sizing_path)
    except record.RecordError as error:
        raise DatasheetError(str(error)) from None
    if sizing["chip"] != config["chip"]:
        raise DatasheetError(f"{sizing_path} is of chip {sizing['chip']}, {config_path} of chip {config['chip']}")

    # Rows and statuses, as the sign-off gives them
    # Take each status from the report and never from a margin, so that nothing reads as met that the report missed
    values = read_values(paths["values"], config)
    status = statuses(report, config, paths["report"])
    summary = read_table(paths["table"], config)
    table = rows_table(config, values, status)

    # Source, block, sizes, Vdd(min), spirals and crossings
    head, changed = commit(root)
    try:
        signoff_config = config_path.resolve().relative_to(ROOT)
    except ValueError:
        signoff_config = config_path
    source = {"commit": head + (f", with {changed} paths of the working tree changed from it" if changed else ""),
              "sign-off": f"`signoff run {signoff_config}`, signoff {report['version']}, in {run}",
              "datasheet": f"`{command or 'python -m snevo.datasheet'}`",
              "verdict": report["verdict"] + _open_checks(report)}
    ports = block(config, config_path)
    cells = sizes(sizing, report, paths["report"])
    vmin = vmin_figures(config, values, run)
    spirals = spiral_rows(sizing)
    crossing_lines = crossings(crossings_path) if crossings_path else None

    # TEXT
    chip = config["chip"]
    lines = [f"# esilro, chip {chip}", "",
             f"esilro is the ESILRO cold-start oscillator tile on SKY130 that the {chip} chip places. It holds "
             f"esilro_core, two spiral_l1 and two spiral_l2, their leads, the VDD strap and the VSS tree. We made this "
             f"datasheet from the sizing record and the sign-off {config['name']}.", "",
             "| item | value |", "| --- | --- |"]
    lines += [f"| {item} | {value} |" for item, value in source.items()]
    lines += ["", "## The block", "", "| cell | port | meaning |", "| --- | --- | --- |"]
    lines += [f"| {cell} | {port} | {meaning} |" for cell, port, meaning in ports]
    lines += ["", "| cell | size | area |", "| --- | --- | --- |"]
    lines += [f"| {cell} | {width:.2f} um x {height:.2f} um | {width * height:.1f} um2 |"
              for cell, (width, height) in cells.items()]
    lines += ["", "The sizes are those of the tile's plan in snevo/tile.py, whose areas equal the sign-off's.", ""]
    lines += sizing_lines(sizing, spirals)
    lines += specification_lines(config, values, status, summary, table)
    lines += vmin_lines(vmin) + spiral_lines(sizing, spirals)
    lines += ["## Crossings", ""]
    if crossing_lines is None:
        lines += ["No crossings report was given (make crossings writes one).", ""]
    else:
        lines += [f"From {crossings_path}, written by make crossings.", ""] + crossing_lines
    return "\n".join(lines).rstrip("\n") + "\n", table


def _open_checks(report):
    open_checks = [name for name, check in report["checks"].items()
                   if isinstance(check, dict) and check.get("status") not in ("pass", "n/a")]
    return f", open or failed: {_words(open_checks)}" if open_checks else ""


def block(config, path):
    """(cell, port, meaning) of the tile's and the core's ports, as the configuration lists them."""
    found = []
    for cell in (TILE, CORE):
        if cell not in config["cells"]:
            raise DatasheetError(f"{path} and its includes hold no cell {cell}")
        for port in config["cells"][cell]:
            if port not in PORTS[cell]:
                raise DatasheetError(f"{path}: cell {cell} has port {port}, which the datasheet cannot describe")
            found.append((cell, port, PORTS[cell][port]))
    return found


def sizing_lines(sizing, spirals):
    mim, target, load = sizing["mim"], sizing["target"], sizing["gate_load"]
    dummies = "dummy" if sizing["dummies"] == 1 else "dummies"
    units = "unit" if mim["units"] == 1 else "units"
    lines = ["## Sizing", "", "| item | value |", "| --- | --- |",
             f"| device | {sizing['device']}, L = {sizing['length_um']:g} um |",
             f"| fingers a stage | {sizing['fingers']} of {sizing['finger_width_um']:g} um, {sizing['dummies']} {dummies} "
             f"at each end of each row |",
             f"| MIM bank a gate | {mim['units']} {units} of {mim['width_um']:g} um x {mim['length_um']:g} um |"
             if mim["units"] else "| MIM bank a gate | none |"]
    lines += [f"| {key.upper()} | {geometry.outer_um:g} um outer, {geometry.turns} turns of {geometry.width_um:g} um at "
              f"{geometry.spacing_um:g} um spacing |" for key, (geometry, _) in spirals.items()]
    lines.append(f"| gate load | {load['capacitance_pf']:g} pF and {load['resistance_kohm']:g} kohm on each gate |")
    if all(key in target for key in ("frequency_mhz", "band_mhz", "vdd_v", "temperature_c")):
        low, high = target["band_mhz"]
        lines.append(f"| target | {target['frequency_mhz']:g} MHz within {low:g} to {high:g} MHz, at "
                     f"{target['vdd_v'] * 1000:g} mV and {target['temperature_c']:g} C |")
    lines.append("")
    if sizing.get("provisional"):
        lines += ["The sizing record is provisional.", ""]
    return lines


def specification_lines(config, values, status, summary, table):
    lines = ["## Specification", "",
             f"The benches run on the extracted core with the tile's model, at the corners {_words(config['corners'])} "
             f"unless a row's place says otherwise. The margin is the figure's distance to its limit in the row's unit, "
             f"positive inside it, and to the nearer limit where a row has two. The status is the sign-off report's, and "
             f"the worst figure and its place are those of the sign-off's table.", "",
             "| Row | About | Worst | Where | Status |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {row['about']} | {summary[name][0]} {summary[name][1]} | {summary[name][2]} | {summary[name][3]} |"
              for name, row in config["rows"].items()]
    lines += [""] + table + [""]
    for name, (_, kind) in status.items():
        if kind:
            lines += [f"The sign-off holds row {name} open on its pending list, as {PENDING.get(kind, kind)}.", ""]

    # Supply current
    for name, row in config["rows"].items():
        if row["figure"] == "startup.idd_ua":
            least = min(values[name], key=lambda entry: entry[2])
            greatest = max(values[name], key=lambda entry: entry[2])
            unit = row.get("unit", "")
            lines += ["### Supply current", "",
                      f"Row {name} gives the supply current, the startup bench's late-window mean, from {least[1]} {unit} "
                      f"at {least[0]} to {greatest[1]} {unit} at {greatest[0]}.", ""]
    return lines


def vmin_lines(vmin):
    if not vmin:
        return []
    lines = ["## Vdd(min)", "",
             "The vmin bench bisects the supply on the sign of the growth rate at each corner. The prediction is the "
             "sizing record's (C7) for the corner.", "",
             "| corner | bisected | bracket | predicted (C7) | error |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {corner} | {found['vmin_mv']:.2f} mV | {found['bracket'][0]:.2f} to {found['bracket'][1]:.2f} mV | "
              f"{found['predicted_mv']:.2f} mV | {found['error_pct']:+.1f}% |" for corner, found in vmin.items()]
    return lines + [""]


def spiral_lines(sizing, spirals):
    crowding = sizing["prediction"]["crowding_mhz"]
    lines = ["## Spirals", "",
             "No field solver was used. Each figure is the project's spiral model in snevo/spiral.py, computed from the "
             "record's geometry, as the netlist computes it.", "",
             "- L is the current-sheet expression of \"Simple Accurate Expressions for Planar Spiral Inductances\" "
             "(section II) for a square spiral.",
             f"- R is the winding on met4 and met5 in parallel and the met3 underpass at the kit's typical sheet "
             f"resistances and {spiral.ROOM_C:g} C, with the crowding term of \"Analysis of Current Crowding Effects in "
             f"Multiturn Spiral Inductors\" (section III) at {crowding:.1f} MHz, the sizing's predicted frequency. Q is "
             f"2 pi f L / R there.",
             "- C is the plate capacitance to the shield and substrate, from coefficients fitted to Magic's capacitance "
             "extraction of the drawn strip pattern.",
             "- The self-resonance is 1/(2 pi sqrt(L C/2)), with one port grounded.", "",
             "| spiral | L | R at DC | R with crowding | Q | C | self-resonance |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    lines += [f"| spiral_{key} | {found['inductance_nh']:.2f} nH | {found['resistance_dc_ohm']:.2f} ohm | "
              f"{found['resistance_ohm']:.2f} ohm | {found['quality']:.2f} | {found['capacitance_pf']:.2f} pF | "
              f"{found['self_resonance_mhz']:.0f} MHz |" for key, (_, found) in spirals.items()]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizing", help="the chip's sizing.json")
    parser.add_argument("run", help="the sign-off's folder, build/signoff/esilro_CHIP")
    parser.add_argument("--out", required=True, help="the datasheet, build/CHIP/datasheet.md")
    parser.add_argument("--config", help="the sign-off configuration, signoff/NAME.toml of the report's name by default")
    parser.add_argument("--crossings", help="a crossings report to include, such as build/CHIP/report/crossings.md")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "snevo.datasheet", *(sys.argv[1:] if argv is None else argv)])
    try:
        text, table = build(args.sizing, args.run, args.config, args.crossings, command)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (DatasheetError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("\n".join(table))
    print(f"datasheet in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
