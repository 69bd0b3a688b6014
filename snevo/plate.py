"""The spiral plate's capacitance as Magic extracts it: the calibration lines behind the model's coefficients, and
the drawn spirals against the model.

`calibrate` draws straight met4 + met5 lines over the shield's strip pattern, alone and five abreast at 2 um, and
fits the model's area, open-edge and facing-edge coefficients to Magic's figures. One line drawn again with the
shield's frame beside it gives what an edge along the frame adds. `compare` extracts each built
spiral cell and prints its total capacitance beside the model's.
"""

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import record, spiral

MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}

# CALIBRATION LINES, in um: length, width, lines abreast
LINES = [(200, 10, 1), (200, 20, 1), (400, 20, 1), (200, 40, 1), (400, 40, 1), (400, 20, 5), (400, 10, 5)]
FRAMED = (400, 20, 1)
STITCH_PITCH_UM = 9.0
VIA4_UM = 0.8


class PlateError(RuntimeError):
    """An extraction that did not run or cannot be read."""


# MAGIC

def extract(gds, cell, folder):
    """Magic's capacitance-only netlist of one cell, as text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    script.write_text(f"gds read {Path(gds).resolve()}\nload {cell}\nselect top cell\nextract do resistance off\n"
                      f"extract all\next2spice cthresh 0\next2spice -o {cell}.spice\nquit -noprompt\n")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlateError("PDK_ROOT is not set")
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(root, MAGICRC)), script.name],
                              cwd=folder, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise PlateError("magic is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise PlateError(f"magic ran past 30 minutes on {gds}") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    netlist = folder / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise PlateError(f"magic wrote no netlist of {cell}; see {folder / 'magic.log'}")
    return netlist.read_text()


def farads(text):
    value = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([afpn]?)F?", text)
    if not value:
        raise PlateError(f"capacitance {text!r} cannot be read")
    return float(value[1]) * UNITS.get(value[2], 1.0)


def net_capacitance(text, names):
    """Total capacitance from the net that carries any of names to every other net."""
    total, found = 0.0, False
    for line in text.splitlines():
        if not line.strip() or line.startswith(("*", ".")):
            continue
        words = line.split()
        if not words[0][0] in "Cc":
            raise PlateError(f"unexpected line in a capacitance-only netlist: {line!r}")
        if len(words) < 4:
            raise PlateError(f"capacitor line cannot be read: {line!r}")
        ends = set(words[1:3])
        if ends & set(names):
            if ends <= set(names):
                raise PlateError(f"capacitor between two of {names}, which Magic should have merged: {line!r}")
            total += farads(words[3])
            found = True
    if not found:
        raise PlateError(f"no capacitor on the net of {names}")
    return total


# CALIBRATION

def draw_lines(path, length, width, count, framed=False):
    """count lines of met4 under met5, stitched by via4, joined at one end, over the shield's strips; with framed,
    the shield's frame of li, met1 and met2 runs along the top edge."""
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("line")
    height = count * (width + spiral.CALIBRATED_SPACING_UM) - spiral.CALIBRATED_SPACING_UM
    for index in range(count):
        bottom = index * (width + spiral.CALIBRATED_SPACING_UM)
        for layer in (71, 72):
            cell.add(gdstk.rectangle((0, bottom), (length, bottom + width), layer=layer, datatype=20))
        for step in range(int((length - 2) // STITCH_PITCH_UM)):
            x = 1 + STITCH_PITCH_UM * step
            cell.add(gdstk.rectangle((x, bottom + width / 2 - VIA4_UM / 2), (x + VIA4_UM, bottom + width / 2 + VIA4_UM / 2),
                                     layer=71, datatype=44))
    if count > 1:
        cell.add(gdstk.rectangle((-4, 0), (0, height), layer=72, datatype=20))

    # Strips across the lines, tied by a bar below
    x = spiral.SHIELD_PITCH_UM / 4
    while x + spiral.SHIELD_STRIP_UM <= length:
        cell.add(gdstk.rectangle((x, -20), (x + spiral.SHIELD_STRIP_UM, height + 20), layer=67, datatype=20))
        x += spiral.SHIELD_PITCH_UM
    cell.add(gdstk.rectangle((0, -24), (length, -20), layer=67, datatype=20))
    if framed:
        for layer in (67, 68, 69):
            cell.add(gdstk.rectangle((-20, height), (length + 20, height + spiral.SHIELD_FRAME_UM), layer=layer, datatype=20))
    cell.add(gdstk.Label("A", (length / 2, width / 2), layer=72, texttype=5))
    cell.add(gdstk.Label("SH", (length / 2, -22), layer=67, texttype=5))
    library.write_gds(str(path))


def edges(length, width, count):
    """(area, open edge, facing edge) of count lines abreast, in um2 and um."""
    area = count * length * width
    opened = 2 * length + 2 * count * width
    facing = 2 * (count - 1) * length
    return area, opened, facing


def fit(rows):
    """Least-squares area, open-edge and facing-edge coefficients from (area, open, facing, farads) rows."""
    matrix = np.array([row[:3] for row in rows], dtype=float)
    values = np.array([row[3] for row in rows], dtype=float)
    if np.linalg.matrix_rank(matrix) < 3:
        raise PlateError("the calibration lines do not separate area, open edges and facing edges")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def calibrate(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for length, width, count in LINES:
        name = f"line_{length}x{width}x{count}"
        draw_lines(folder / f"{name}.gds", length, width, count)
        found = net_capacitance(extract(folder / f"{name}.gds", "line", folder / name), ["A"])
        rows.append((*edges(length, width, count), found))
        print(f"{name}: {found * 1e15:.2f} fF")
    area, opened, facing = fit(rows)

    # Edge along the frame
    length, width, count = FRAMED
    draw_lines(folder / "line_framed.gds", length, width, count, framed=True)
    framed = net_capacitance(extract(folder / "line_framed.gds", "line", folder / "line_framed"), ["A"])
    bare = rows[LINES.index(FRAMED)][3]
    frame_edge = (framed - bare) / length
    print(f"line_framed: {framed * 1e15:.2f} fF")
    print(f"area {area * 1e18:.2f} aF/um2, open edge {opened * 1e18:.1f} aF/um, facing edge {facing * 1e18:.1f} aF/um, "
          f"edge along the frame adds {frame_edge * 1e18:.1f} aF/um")
    print(f"model: area {spiral.PLATE_AREA * 1e18:.2f}, open edge {spiral.OPEN_EDGE * 1e18:.1f}, "
          f"facing edge {spiral.FACING_EDGE * 1e18:.1f}, frame edge {spiral.FRAME_EDGE * 1e18:.1f}")
    return area, opened, facing, frame_edge


# DRAWN SPIRALS

def compare(sizing_path, gds_folder, folder):
    sizing = record.load(sizing_path)
    for name, geometry in sizing["spirals"].items():
        cell = f"spiral_{name}"
        found = net_capacitance(extract(Path(gds_folder) / f"{cell}.gds", cell, Path(folder) / cell), ["P", "N"])
        modelled = spiral.plate_capacitance(spiral.Geometry(**geometry))
        print(f"{cell}: Magic {found * 1e12:.3f} pF, model {modelled * 1e12:.3f} pF, model over Magic {modelled / found - 1:+.1%}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["calibrate", "compare"])
    parser.add_argument("--sizing", help="a chip's build/CHIP/sizing.json, for compare")
    parser.add_argument("--gds", help="the same chip's build/CHIP/gds, for compare")
    parser.add_argument("--folder", default="build/plate")
    args = parser.parse_args(argv)
    if args.what == "calibrate":
        calibrate(args.folder)
    elif not (args.sizing and args.gds):
        parser.error("compare needs --sizing and --gds")
    else:
        compare(args.sizing, args.gds, args.folder)


if __name__ == "__main__":
    main()
