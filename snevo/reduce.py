"""The core's parasitic netlist for the benches: Magic's R and C extraction, its resistor networks reduced to trees.

Magic's network of esilro_core holds about 17000 resistors among 1100 nodes, and a startup run on it takes about
18 minutes of CPU, which the sign-off's 120 mismatch runs cannot afford. Every capacitor and device stays as Magic
wrote it. Each net's resistor network is replaced by a trunk from the port to a hub and one branch from the hub to
each node that a device or capacitor touches. The branch makes each node's resistance to the port exact, and the
trunk carries the mean resistance that two device terminals share. With it, the network's resistance to the port
when every terminal draws the same current, as parallel fingers do, is the same as Magic's.
"""

import argparse
import collections
import re
import shutil
import subprocess
from pathlib import Path

import numpy

from . import record

LEAST_OHM = 1e-3


class ReduceError(RuntimeError):
    """A netlist that cannot be read or reduced."""


def read(text, name):
    """(ports, devices, resistors, capacitors) of .subckt name; devices keep their words after the nodes."""
    found = re.search(rf"(?ms)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise ReduceError(f"no .subckt {name} in the netlist")
    ports = found[1].split()
    devices, resistors, capacitors = [], [], []
    for line in found[2].split("\n"):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        letter = words[0][0].upper()
        if letter == "X" and len(words) >= 6:
            devices.append(words)
        elif letter in "RC" and len(words) == 4:
            try:
                value = float(words[3])
            except ValueError:
                raise ReduceError(f"cannot read the value in: {line.strip()}") from None
            if value <= 0:
                raise ReduceError(f"a value that is not positive: {line.strip()}")
            (resistors if letter == "R" else capacitors).append((words[1], words[2], value))
        else:
            raise ReduceError(f"an element that is no device, resistor or capacitor: {line.strip()}")
    if not devices:
        raise ReduceError(f".subckt {name} holds no device")
    return ports, devices, resistors, capacitors


def components(resistors):
    """Groups of nodes joined by resistors, each with its resistors: [(nodes, resistors)]."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in resistors:
        parent[root(a)] = root(b)
    groups = collections.defaultdict(lambda: (set(), []))
    for node in list(parent):
        groups[root(node)][0].add(node)
    for edge in resistors:
        groups[root(edge[0])][1].append(edge)
    return list(groups.values())


def transfer(resistors, nodes, port, kept):
    """Transfer resistances among the kept nodes with the port grounded, as a matrix in kept's order."""
    order = [node for node in sorted(nodes) if node != port]
    index = {node: n for n, node in enumerate(order)}
    laplacian = numpy.zeros((len(order), len(order)))
    for a, b, ohms in resistors:
        conductance = 1 / ohms
        for node, other in ((a, b), (b, a)):
            if node in index:
                laplacian[index[node], index[node]] += conductance
                if other in index:
                    laplacian[index[node], index[other]] -= conductance
    columns = numpy.zeros((len(order), len(kept)))
    for n, node in enumerate(kept):
        columns[index[node], n] = 1
    try:
        solved = numpy.linalg.solve(laplacian, columns)
    except numpy.linalg.LinAlgError:
        raise ReduceError(f"the network of {port} has a node with no path to it") from None
    return solved[[index[node] for node in kept], :]


def tree(kept, terminals, matrix):
    """(trunk ohms, {node: (on the hub, branch ohms)}) for one net.

    The trunk is the mean resistance that two device terminals share. A node nearer the port than that, such as a
    capacitor's piece beside it, hangs from the port itself, so that every node keeps its own resistance.
    """
    chosen = [n for n, node in enumerate(kept) if node in terminals]
    shared = matrix[numpy.ix_(chosen, chosen)][~numpy.eye(len(chosen), dtype=bool)] if len(chosen) > 1 else numpy.zeros(1)
    trunk = max(float(numpy.mean(shared)), 0.0)
    branches = {}
    for n, node in enumerate(kept):
        own = float(matrix[n, n])
        branches[node] = (True, max(own - trunk, LEAST_OHM)) if own >= trunk else (False, max(own, LEAST_OHM))
    return trunk, branches


def reduce(text, name):
    """The reduced netlist's text and a summary of what it did."""
    ports, devices, resistors, capacitors = read(text, name)
    terminals = {node for words in devices for node in words[1:5]}
    touched = terminals | {node for a, b, _ in capacitors for node in (a, b)}
    lines, summary, count = [], [], 0
    for nodes, inside in components(resistors):
        roots = [port for port in ports if port in nodes] + ["0"] * ("0" in nodes)
        if not roots:
            raise ReduceError(f"a resistor network reaches no port: {sorted(nodes)[:3]}")
        port = roots[0]
        # Another port in the same network is joined by a tie resistor; it stays a kept node.
        kept = sorted((touched | set(roots[1:])) & nodes - {port})
        if not kept:
            continue
        trunk, branches = tree(kept, terminals, transfer(inside, nodes, port, kept))
        hub = f"{port}__hub" if trunk > LEAST_OHM else port
        if hub != port:
            lines.append(f"Rtrunk{count} {port} {hub} {trunk:.6g}")
        for node, (on_hub, ohms) in branches.items():
            lines.append(f"Rbranch{count}_{len(lines)} {hub if on_hub else port} {node} {ohms:.6g}")
        count += 1
        summary.append(f"{port}: {len(inside)} resistors among {len(nodes)} nodes to {len(branches)} branches, trunk {trunk:.4g} ohm")
    devices_text = [" ".join(words) for words in devices]
    capacitors_text = [f"Cw{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(capacitors)]
    body = "\n".join([f".subckt {name} {' '.join(ports)}", *devices_text, *lines, *capacitors_text, f".ends {name}", ""])
    return body, summary


# MAGIC'S EXTRACTION

MAGIC_CONFIG = """kind = "analog"
kit = "sky130"
name = "magic_rc_{chip}"

[[cell]]
name = "{cell}"
layout = "{gds}"
schematic = "{schematic}"
ports = "D1 D2 G1 G2 VSS"
parasitics = "rc"
"""


def extract(chip, cell, build):
    """Magic's R and C netlist of the cell, by `signoff extract` on a configuration of this cell alone."""
    config = build / "magic_rc.toml"
    config.write_text(f"# Written by snevo.reduce for `signoff extract`; not a sign-off configuration\n" + MAGIC_CONFIG.format(
        chip=chip, cell=cell, gds=build / f"gds/{cell}.gds", schematic=build / f"netlist/{cell}.spice"))
    if not shutil.which("signoff"):
        raise ReduceError("signoff is not on the PATH")
    done = subprocess.run(["signoff", "extract", str(config), cell], capture_output=True, text=True, timeout=1800)
    made = Path("build/extracted") / f"{cell}.spice"
    if done.returncode or not made.is_file():
        raise ReduceError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-400:]}")
    target = build / f"extracted/{cell}.magic.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(made, target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("sizing", help="the chip's sizing record, in its build folder")
    parser.add_argument("--cell", default="esilro_core")
    parser.add_argument("--magic", help="reduce this Magic netlist instead of extracting one")
    args = parser.parse_args(argv)
    sizing_path = Path(args.sizing)
    chip, build = record.load(sizing_path)["chip"], sizing_path.parent
    source = Path(args.magic) if args.magic else extract(chip, args.cell, build)
    text, summary = reduce(source.read_text(), args.cell)
    out = build / f"extracted/{args.cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {args.cell}, Magic's R and C extraction with each net's resistors reduced to a tree by snevo.reduce\n{text}")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
