import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from conftest import ROOT, build_once
from snevo import sizing as sizing_module

CHIPS = sorted(path.stem for path in (ROOT / "configs").glob("*.yaml"))

# File times in the copies, in seconds since 1970, all in the past and in this order
SOURCES, SIZED, TOUCHED, SIZED_AGAIN, TOUCHED_AGAIN = 1.0e9, 1.1e9, 1.2e9, 1.3e9, 1.4e9


def chip_words():
    """Every chip's name and specification, and the harvesters that name them in prose."""
    words = {"thermoelectric", "photovoltaic"}
    for name in CHIPS:
        chip = yaml.safe_load((ROOT / "configs" / f"{name}.yaml").read_text())
        words |= {chip["chip"], chip["specification"]}
    return words


def naming_lines(folder, words):
    """path:line of every line under folder that names one of words as a whole word."""
    pattern = re.compile(r"(?<![A-Za-z0-9])(" + "|".join(map(re.escape, sorted(words))) + r")(?![A-Za-z0-9])", re.I)
    found = []
    for path in sorted(Path(folder).rglob("*")):
        if path.is_file() and path.suffix in (".py", ".j2", ".tcl"):
            found += [f"{path.relative_to(folder)}:{number}" for number, line in enumerate(path.read_text().splitlines(), 1)
                      if pattern.search(line)]
    return found


def tracked_copy(target):
    """Every tracked file as the working tree holds it, with its time kept, and the Python environment linked."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        if (ROOT / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target / name)
            os.utime(target / name, (SOURCES, SOURCES))
    (target / ".venv").symlink_to(ROOT / ".venv")
    return target


def digests(folder):
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in folder.rglob("*") if path.is_file() and ".venv" not in path.parts}


def sized(target, chips, stamp):
    """Stand-in sizing records, newer than every source."""
    for chip in chips:
        record = target / "build" / chip / "sizing.json"
        record.parent.mkdir(parents=True, exist_ok=True)
        record.write_text("{}\n")
        os.utime(record, (stamp, stamp))


def up_to_date(target, chip):
    """make -q on the chip's sizing record: True when it would not run the search."""
    run = subprocess.run(["make", "-q", "-C", str(target), f"CHIP={chip}", f"build/{chip}/sizing.json"], capture_output=True)
    assert run.returncode in (0, 1), run.stderr.decode()
    return run.returncode == 0


# CHIP FILES

def test_each_chip_has_its_files():
    assert CHIPS == ["pv", "teg"]
    for name in CHIPS:
        chip = yaml.safe_load((ROOT / "configs" / f"{name}.yaml").read_text())
        assert chip["chip"] == name and chip["specification"] == f"esilro_{name}"
        assert (ROOT / "signoff" / f"esilro_{name}.toml").is_file()
        assert (ROOT / "signoff" / f"esilro_{name}.limits.toml").is_file()


def test_no_module_names_a_chip():
    assert naming_lines(ROOT / "snevo", chip_words()) == []


def test_chip_names_are_found_as_words_only(tmp_path):
    (tmp_path / "one.py").write_text("integer = 1\nstep = 'pvt'\n")
    (tmp_path / "two.j2").write_text("* fine\n.include build/teg/sizing.json\n")
    (tmp_path / "three.py").write_text("NAME = 'ESILRO_PV'\n")
    assert naming_lines(tmp_path, {"teg", "pv", "esilro_pv"}) == ["three.py:1", "two.j2:2"]


def test_both_chips_are_sized_by_the_same_rule(tmp_path):
    commands = {}
    for chip in CHIPS:
        run = subprocess.run(["make", "-n", "-C", str(ROOT), f"CHIP={chip}", f"BUILD=build/nochip_{chip}",
                              f"build/nochip_{chip}/sizing.json"], capture_output=True, text=True, check=True)
        lines = [line for line in run.stdout.splitlines() if "snevo.sizing" in line]
        commands[chip] = [line.replace(f"nochip_{chip}", "BUILD").replace(f"configs/{chip}.yaml", "CHIP") for line in lines]
    assert len(commands["teg"]) == 1 and commands["teg"] == commands["pv"]


def test_a_chip_file_changes_only_its_own_build(tmp_path):
    target = tracked_copy(tmp_path)
    sized(target, CHIPS, SIZED)
    assert all(up_to_date(target, chip) for chip in CHIPS)

    os.utime(target / "configs/pv.yaml", (TOUCHED, TOUCHED))
    assert up_to_date(target, "teg") and not up_to_date(target, "pv")

    sized(target, ["pv"], SIZED_AGAIN)
    os.utime(target / "configs/teg.yaml", (TOUCHED_AGAIN, TOUCHED_AGAIN))
    assert up_to_date(target, "pv") and not up_to_date(target, "teg")


def test_a_shared_module_changes_both_builds(tmp_path):
    target = tracked_copy(tmp_path)
    sized(target, CHIPS, SIZED)
    os.utime(target / "snevo/predict.py", (TOUCHED, TOUCHED))
    assert not any(up_to_date(target, chip) for chip in CHIPS)


@pytest.fixture(scope="module")
def pv_sizing():
    """The photovoltaic chip's sizing record, made by its search where the build holds none."""
    record = ROOT / "build/pv/sizing.json"
    build_once([record], "CHIP=pv", "sizing")
    return record


def test_the_pv_build_changes_no_tracked_file(tmp_path, pv_sizing):
    target = tracked_copy(tmp_path)
    (target / "build/pv").mkdir(parents=True)
    shutil.copy2(pv_sizing, target / "build/pv/sizing.json")
    os.utime(target / "build/pv/sizing.json", (SIZED, SIZED))
    before = digests(target)

    subprocess.run(["make", "-C", str(target), "CHIP=pv", "netlist", "gds"], check=True, capture_output=True)
    after = digests(target)
    changed = [name for name, digest in before.items() if after.get(name) != digest]
    added = [name for name in after.keys() - before.keys() if not name.startswith("build/pv/") and "__pycache__" not in name]
    assert changed == [] and added == []
    assert (target / "build/pv/gds/esilro.gds").is_file() and (target / "build/pv/netlist/esilro.spice").is_file()
    assert not (target / "build/teg").exists()


# LIMITS OF A CHIP FILE

def test_a_band_that_no_spiral_can_reach_names_the_limit(tmp_path):
    chip = yaml.safe_load((ROOT / "configs/pv.yaml").read_text())
    chip["frequency"]["target_mhz"] = 5000
    (tmp_path / "nochip.yaml").write_text(yaml.safe_dump(chip))
    with pytest.raises(sizing_module.SizingError, match=r"spirals: max_outer_um = 600 um"):
        sizing_module.main([str(tmp_path / "nochip.yaml"), str(tmp_path / "sizing.json")])
