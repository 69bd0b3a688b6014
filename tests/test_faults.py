import shutil
import subprocess

import gdstk

from conftest import ROOT

# Faults whose build must leave the sizing record as the clean build wrote it, with that build and what it changes
NO_RESIZING = {"native_w_third": ("netlist", "build/teg/netlist/esilro_core.spice"),
               "spiral_q_halved": ("netlist", "build/teg/netlist/spiral_models.spice"),
               "tile_l2_uncrossed": ("gds", "build/teg/gds/esilro.gds"),
               "tile_l1_l2_swapped": ("gds", "build/teg/gds/esilro.gds"),
               "tile_g1_label_on_g2": ("gds", "build/teg/gds/esilro.gds"),
               "shield_loop_closed": ("gds", "build/teg/gds/spiral_l1.gds"),
               "via4_side_removed": ("gds", "build/teg/gds/spiral_l2.gds"),
               "spiral_ports_swapped": ("gds", "build/teg/gds/spiral_l1.gds")}


def copy_project(target):
    """The sources and the built sizing record, with their times kept, and the Python environment linked."""
    for folder in ("snevo", "configs"):
        shutil.copytree(ROOT / folder, target / folder)
    for name in ("Makefile", "requirements.txt"):
        shutil.copy2(ROOT / name, target / name)
    (target / "build/teg").mkdir(parents=True)
    shutil.copy2(ROOT / "build/teg/sizing.json", target / "build/teg/sizing.json")
    (target / ".venv").symlink_to(ROOT / ".venv")


def test_fault_builds_keep_the_sizing(tmp_path, built):
    for name, (target_name, changed) in NO_RESIZING.items():
        target = tmp_path / name
        copy_project(target)
        patch = (ROOT / f"tests/faults/{name}.patch").read_text()
        subprocess.run(["patch", "-p1", "--quiet"], cwd=target, input=patch, text=True, check=True)
        subprocess.run(["make", target_name], cwd=target, check=True, capture_output=True, text=True)
        assert (target / "build/teg/sizing.json").read_bytes() == (built / "sizing.json").read_bytes(), name
        # The patch reached what it changes
        assert content(target / changed) != content(ROOT / changed), name


def content(path):
    """A netlist's text, or a GDS file's shapes, labels and references, without its time stamps."""
    if path.suffix != ".gds":
        return path.read_text()
    library = gdstk.read_gds(path)
    return sorted((cell.name, sorted((polygon.layer, polygon.datatype, polygon.points.round(3).tobytes()) for polygon in cell.polygons),
                   sorted((label.text, label.layer, label.texttype, tuple(label.origin)) for label in cell.labels),
                   sorted((reference.cell.name, tuple(reference.origin), reference.rotation, reference.x_reflection)
                          for reference in cell.references)) for cell in library.cells)
