import fcntl
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from snevo import sizing as sizing_module, spiral

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/teg"

# Build outputs that the tests read
NEEDED = ["sizing.json", "bench/startup.sp", "netlist/esilro.spice", "netlist/esilro_core.spice",
          "netlist/spiral_l1.spice", "netlist/spiral_l2.spice", "gds/esilro_core.gds", "gds/spiral_l1.gds",
          "gds/spiral_l2.gds", "gds/esilro.gds", "extracted/esilro_core.spice", "extracted/esilro_core.magic.spice"]


def build_once(needed, *arguments):
    """Run make with the arguments unless every needed file exists, under the tests' build lock."""
    # Each xdist worker holds the lock over both the look and the make, so a second worker waits for the first one's
    # build and never remakes files that the first is reading.
    lock = ROOT / "build/tests.lock"
    lock.parent.mkdir(exist_ok=True)
    with lock.open("w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        if not all(path.is_file() for path in needed):
            subprocess.run(["make", "-C", str(ROOT), *arguments], check=True)


@pytest.fixture(scope="session")
def built():
    """The thermoelectric chip's build, as `make netlist gds extract` writes it."""
    # Every test that reads build/teg comes through here
    build_once([BUILD / name for name in NEEDED], "netlist", "gds", "extract")
    return BUILD


@pytest.fixture(scope="session")
def sizing(built):
    return json.loads((built / "sizing.json").read_text())


@pytest.fixture(scope="module")
def device_folder(built, tmp_path_factory):
    """The search's cached finger runs, copied."""
    # Copy only the caches. One that the models have made stale then runs again in this worker's folder and not in
    # build/teg/device
    folder = tmp_path_factory.mktemp("device")
    for cache in list((built / "device").glob("*/device.json")) + list((built / "device").glob("*/grid.npz")):
        (folder / cache.parent.name).mkdir(exist_ok=True)
        shutil.copy2(cache, folder / cache.parent.name / cache.name)
    return folder


def chosen_candidate(sizing):
    """The record's sizes as a Candidate."""
    return sizing_module.Candidate(sizing["device"], sizing["length_um"], sizing["finger_width_um"], sizing["fingers"],
                                   sizing["mim"]["units"], *(spiral.Geometry(**sizing["spirals"][name]) for name in ("l1", "l2")))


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
