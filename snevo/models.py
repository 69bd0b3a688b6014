"""The device-model lines of every simulation, written as the sign-off loads them, and a plain ngspice runner."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss", "ff")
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


def lines(corner, mismatch=False):
    """Model lines for tt, ss or ff; mismatch takes the _mm section."""
    if corner not in CORNERS:
        raise ModelError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return list(_cards(library(), corner + "_mm" * mismatch))


def header(corner, vdd, temp=27, seed=None):
    """Models, seed, temperature and the supply parameter, as the first lines of a deck."""
    return lines(corner, seed is not None) + [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]


def run(body, corner, vdd, folder, name="run", temp=27, seed=None, minutes=20):
    """Run a deck body at one corner in its own folder with one thread; returns the log text."""
    return run_deck("\n".join(header(corner, vdd, temp, seed)) + f"\n{body}", folder, name, f"{name} at {corner}", minutes)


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
