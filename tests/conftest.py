import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def built():
    """The thermoelectric chip's sizing, netlists and decks, as `make netlist` writes them."""
    folder = ROOT / "build/teg"
    if not (folder / "bench/startup.sp").is_file():
        subprocess.run(["make", "-C", str(ROOT), "netlist"], check=True)
    return folder


@pytest.fixture(scope="session")
def sizing(built):
    return json.loads((built / "sizing.json").read_text())


def need(tool):
    if not shutil.which(tool):
        pytest.fail(f"{tool} is not on the PATH")


def write_raw(path, time, values, name="vdiff"):
    """An ASCII ngspice raw file of one transient vector."""
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
             f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime", f"\t1\t{name}\tvoltage", "Values:"]
    for index, (moment, value) in enumerate(zip(time, values)):
        lines += [f" {index}\t{moment:.15e}", f"\t{value:.15e}"]
    path.write_text("\n".join(lines) + "\n")
    return path
