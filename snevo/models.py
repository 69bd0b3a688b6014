"""The device-model lines of every simulation, written as the sign-off loads them, and a plain ngspice runner."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .corners import PROCESSES as CORNERS, Corner

# Typical resistor and capacitor files of a process section, and those that the sign-off puts in their place
RESCAP = (
    (re.compile(r"/parameters_res_nom\.spice$"), "/parameters_res_{res}.spice"),
    (re.compile(r"/parameters_cap_nom\.spice$"), "/parameters_cap_{cap}.spice"),
    (re.compile(r"/res_typical__cap_typical\.spice$"), "/res_{res}__cap_{cap}.spice"),
    (re.compile(r"/res_typical__cap_typical__lin\.spice$"), "/res_{res}__cap_{cap}__lin.spice"),
)
SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class ModelError(RuntimeError):
    """A corner, library or ngspice run that cannot give the figures asked for."""


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise ModelError(f"no model library at {path}")
    return path


def _cards(path, section):
    """The dot cards of one section, with its nested sections written out and include paths made whole."""
    found = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise ModelError(f"{path.name} has no section {section}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _cards(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def _parts(corner):
    """Process, res and cap of a Corner or of a plain process name."""
    if isinstance(corner, Corner):
        return corner.process, corner.res, corner.cap
    if corner not in CORNERS:
        raise ModelError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return corner, "typical", "typical"


def _temperature(corner, temp):
    """A Corner's own temperature, or temp for a plain process name, 27 C if none is given."""
    if not isinstance(corner, Corner):
        return 27 if temp is None else temp
    if temp is not None and temp != corner.temp:
        raise ModelError(f"corner {corner.name} is at {corner.temp:g} C, not {temp:g} C")
    return corner.temp


def _rescap(cards, section, res, cap):
    """A process section's cards with the high or low resistor and capacitor files in place of the typical ones."""
    for pattern, replacement in RESCAP:
        places = [index for index, card in enumerate(cards) if card.startswith(".include ") and pattern.search(card)]
        if len(places) != 1:
            raise ModelError(f"section {section} includes {pattern.pattern} {len(places)} times, not once")
        path = Path(pattern.sub(replacement.format(res=res, cap=cap), cards[places[0]].split(None, 1)[1]))
        if not path.is_file():
            raise ModelError(f"no {path.name} in the kit for res {res} and cap {cap}")
        cards[places[0]] = f".include {path}"
    return cards


def lines(corner, mismatch=False):
    """Model lines for a Corner or the plain process tt, ss or ff; mismatch takes the _mm section.

    The kit's hh, ll, hl and lh sections hold tt devices only. For res and cap high or low we take the process
    section and swap its res and cap parameter files and its rescap files, as the sign-off does.
    """
    process, res, cap = _parts(corner)
    section = process + "_mm" * mismatch
    cards = list(_cards(library(), section))
    return cards if res == cap == "typical" else _rescap(cards, section, res, cap)


def header(corner, vdd, temp=None, seed=None):
    """Models, seed, temperature and the supply parameter, as the first lines of a deck; a Corner brings its temp."""
    return lines(corner, seed is not None) + [f".option seed={seed or 1}", f".temp {_temperature(corner, temp)}",
                                              f".param vdd={vdd}"]


def run(body, corner, vdd, folder, name="run", temp=None, seed=None, minutes=20):
    """Run a deck body at one corner in its own folder with one thread; returns the log text."""
    title = f"{name} at {getattr(corner, 'name', corner)}"
    return run_deck("\n".join(header(corner, vdd, temp, seed)) + f"\n{body}", folder, name, title, minutes)


def run_deck(body, folder, name="run", title="deck", minutes=20):
    """Run a deck body as it is, with the sign-off's ngspice settings; returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title}\n{body}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise ModelError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice ran past {minutes} minutes on {deck}") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b(?!.*measure)|simulation\(s\) aborted|Timestep too small", text):
        raise ModelError(f"ngspice failed on {deck}; see {folder / (name + '.log')}")
    return text


def read_traces(path, wanted, what, error=ModelError):
    """{key: values} of the traces that wanted names, from one raw file that ngspice wrote; failures raise error."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise error(f"ngspice wrote no {what} at {path}")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        return {key: np.asarray(raw.get_trace(names[name.lower()]).get_wave()) for key, name in wanted.items()}
    except KeyError as missing:
        raise error(f"{path} has no trace {missing}") from None
    except Exception as problem:
        raise error(f"{path} is not a raw file that can be read: {problem}") from None
