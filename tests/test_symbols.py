import os
import shutil
import subprocess

import pytest

from conftest import ROOT, build_once

VIEWS = ROOT / "views"
CELLS = ("esilro", "esilro_core")

# One testbench a symbol, each pin on a net of the pin's name
BENCHES = {cell: ROOT / f"tests/cases/{cell}_symbol.sch" for cell in CELLS}
CHIPS = ("teg", "pv")

# Lines that xschem prints on every start
STARTUP = ("Using run time directory", "Sourcing ", "Created ")


class SymbolError(Exception):
    pass


# NETLIST

def netlist(folder, cell, views=VIEWS):
    """The cell's testbench as xschem netlists it in batch mode, with the symbols found in views."""
    tool = shutil.which("xschem")
    if tool is None:
        raise SymbolError("xschem is not on the PATH")
    bench = BENCHES[cell]
    rc = folder / "xschemrc"
    rc.write_text(f"set XSCHEM_LIBRARY_PATH ${{XSCHEM_SHAREDIR}}/xschem_library:{views}\n")
    output = folder / "netlist"
    output.mkdir()

    # xschem keeps its own files under HOME/.xschem, so HOME is the run folder
    environment = dict(os.environ, HOME=str(folder))
    command = [tool, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rc), "-o", str(output), str(bench)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise SymbolError("xschem did not finish in 120 s")

    said = [line for line in result.stderr.splitlines() if line.strip() and not line.startswith(STARTUP)]
    if result.returncode != 0 or said:
        raise SymbolError(f"xschem exited with {result.returncode}: {' / '.join(said)}")
    path = output / f"{bench.stem}.spice"
    if not path.is_file():
        raise SymbolError(f"xschem wrote no {path.name}")
    return path.read_text()


def statements(text):
    """Words of each SPICE line, continuations joined and comments dropped."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1].extend(line[1:].split())
        elif line.strip() and not line.startswith("*"):
            found.append(line.split())
    return found


def instance(text, cell):
    """Nets of the one instance of cell in a netlist, in pin order."""
    found = [words for words in statements(text) if words[0][0] in "xX" and words[-1] == cell]
    if len(found) != 1:
        raise SymbolError(f"the netlist has {len(found)} instances of {cell}, not one")
    return found[0][1:-1]


def ports(path, cell):
    """Ports of cell's .subckt line."""
    if not path.is_file():
        raise SymbolError(f"no netlist at {path}")
    found = [words[2:] for words in statements(path.read_text()) if words[:2] == [".subckt", cell]]
    if len(found) != 1:
        raise SymbolError(f"{path} has {len(found)} .subckt lines of {cell}, not one")
    return found[0]


def misplaced(nets, ports):
    """Pins whose net does not name the .subckt's port at the same position."""
    if len(nets) != len(ports):
        return [f"{len(nets)} pins against {len(ports)} ports"]
    pairs = enumerate(zip(nets, ports), 1)
    return [f"pin {index} on {net}, port {port}" for index, (net, port) in pairs if net != port]


# BUILDS AND NETLISTS

@pytest.fixture(scope="module")
def subckts(built):
    """Each chip's netlist folder."""
    build_once([ROOT / "build/pv/netlist" / f"{cell}.spice" for cell in CELLS], "CHIP=pv", "netlist")
    return {"teg": built / "netlist", "pv": ROOT / "build/pv/netlist"}


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """Each testbench's netlist with the committed symbols."""
    return {cell: netlist(tmp_path_factory.mktemp("xschem"), cell) for cell in CELLS}


def swapped(tmp_path, cell, first, second):
    """A copy of the views with two pin boxes of cell's symbol in each other's place in the pin order."""
    views = tmp_path / "views"
    shutil.copytree(VIEWS, views)
    path = views / f"{cell}.sym"
    lines = path.read_text().splitlines()
    a, b = (lines.index(next(line for line in lines if line.startswith("B 5 ") and f"name={name} " in line))
            for name in (first, second))
    lines[a], lines[b] = lines[b], lines[a]
    path.write_text("\n".join(lines) + "\n")
    return views


# TESTS

@pytest.mark.parametrize("chip", CHIPS)
@pytest.mark.parametrize("cell", CELLS)
def test_symbol_follows_built_subckt(committed, subckts, chip, cell):
    assert misplaced(instance(committed[cell], cell), ports(subckts[chip] / f"{cell}.spice", cell)) == []


@pytest.mark.parametrize("cell, first, second, expected", [
    ("esilro", "G1", "G2", ["pin 3 on G2, port G1", "pin 4 on G1, port G2"]),
    ("esilro_core", "D1", "VSS", ["pin 1 on VSS, port D1", "pin 5 on D1, port VSS"]),
])
def test_swapped_pins_fail(subckts, tmp_path, cell, first, second, expected):
    text = netlist(tmp_path, cell, swapped(tmp_path, cell, first, second))
    assert misplaced(instance(text, cell), ports(subckts["teg"] / f"{cell}.spice", cell)) == expected


@pytest.mark.parametrize("chip", CHIPS)
def test_reordered_subckt_fails(committed, subckts, tmp_path, chip):
    text = (subckts[chip] / "esilro.spice").read_text()
    assert ".subckt esilro VDD VSS G1 G2\n" in text
    path = tmp_path / "esilro.spice"
    path.write_text(text.replace(".subckt esilro VDD VSS G1 G2\n", ".subckt esilro VSS VDD G1 G2\n"))
    assert misplaced(instance(committed["esilro"], "esilro"), ports(path, "esilro")) == ["pin 1 on VDD, port VSS",
                                                                               "pin 2 on VSS, port VDD"]


def test_pin_count_differs_fails():
    assert misplaced(["D1", "D2", "G1", "G2"], ["D1", "D2", "G1", "G2", "VSS"]) == ["4 pins against 5 ports"]
    assert misplaced(["D1", "D2", "G1", "G2", "VSS"], ["D1", "D2", "G1", "G2"]) == ["5 pins against 4 ports"]


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SymbolError, match="xschem is not on the PATH"):
        netlist(tmp_path, "esilro")


def test_symbols_not_found_fail(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(SymbolError, match="xschem exited with 10: .*Symbol not found: esilro.sym"):
        netlist(tmp_path, "esilro", tmp_path / "empty")


def test_garbled_symbol_fails(tmp_path):
    views = tmp_path / "views"
    shutil.copytree(VIEWS, views)
    (views / "esilro.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\nK {type=primitive\nB 5 -2.5\n")
    with pytest.raises(SymbolError, match="xschem exited"):
        netlist(tmp_path, "esilro", views)


def test_missing_instance_fails(committed):
    text = "\n".join(line for line in committed["esilro"].splitlines() if not line.startswith("x1 "))
    with pytest.raises(SymbolError, match="0 instances of esilro, not one"):
        instance(text, "esilro")
    with pytest.raises(SymbolError, match="2 instances of esilro_core, not one"):
        instance(committed["esilro_core"] * 2, "esilro_core")


def test_missing_or_garbled_subckt_fails(subckts, tmp_path):
    with pytest.raises(SymbolError, match="no netlist"):
        ports(tmp_path / "esilro.spice", "esilro")
    path = tmp_path / "esilro.spice"
    path.write_text((subckts["teg"] / "esilro.spice").read_text().replace(".subckt esilro ", ".subckt other "))
    with pytest.raises(SymbolError, match="0 .subckt lines of esilro"):
        ports(path, "esilro")
