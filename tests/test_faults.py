import shutil
import subprocess

from conftest import ROOT

# Faults whose build must leave the sizing record as the clean build wrote it
NO_RESIZING = ["spiral_q_halved"]


def copy_project(target):
    """The sources and the built sizing record, with their times kept, and the Python environment linked."""
    for folder in ("snevo", "configs"):
        shutil.copytree(ROOT / folder, target / folder)
    for name in ("Makefile", "requirements.txt"):
        shutil.copy2(ROOT / name, target / name)
    (target / "build/teg").mkdir(parents=True)
    shutil.copy2(ROOT / "build/teg/sizing.json", target / "build/teg/sizing.json")
    (target / ".venv").symlink_to(ROOT / ".venv")


def test_spiral_fault_build_keeps_the_sizing(tmp_path, built):
    for name in NO_RESIZING:
        target = tmp_path / name
        copy_project(target)
        patch = (ROOT / f"tests/faults/{name}.patch").read_text()
        subprocess.run(["patch", "-p1", "--quiet"], cwd=target, input=patch, text=True, check=True)
        subprocess.run(["make", "netlist"], cwd=target, check=True, capture_output=True, text=True)
        assert (target / "build/teg/sizing.json").read_bytes() == (built / "sizing.json").read_bytes(), name
        # The patch reached the spiral models
        clean = (built / "netlist/spiral_models.spice").read_text()
        faulty = (target / "build/teg/netlist/spiral_models.spice").read_text()
        assert faulty != clean, name
