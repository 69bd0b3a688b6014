"""The layout check of esilro_core: a closed p+ tap ring on VSS around every native device, and dummies at both ends of each array.

R/C extraction and LVS see neither, so this check is their only guard. It runs under the
KLayout Python ($PYTHON_EXE), which has no gdstk, and prints one line per finding.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import layers as L

TOP = "esilro_core"
VSS = "VSS"

# A GDSII stream opens with a HEADER record of six bytes
GDS_HEADER = b"\x00\x06\x00\x02"

# Metals that can carry a port label, from the bottom
METALS = {"li": L.LI, "met1": L.MET1, "met2": L.MET2, "met3": L.MET3, "met4": L.MET4}


class CheckError(Exception):
    """An input that the check cannot judge."""


def _name(spec):
    return f"{spec[0]}/{spec[1]}"


# INPUT

def read(path, cell_name):
    """The layout and its cell, or a CheckError that says why not."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDSII stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, cell


def vss_labels(layout, cell):
    """VSS labels in the cell itself, as (metal name, point in dbu)."""
    found = []
    for metal, spec in METALS.items():
        index = layout.find_layer(spec[0], L.TEXT_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string.strip() == VSS:
                found.append((metal, shape.text_pos))
    return found


# CONNECTIVITY

def extract(layout, cell):
    """Nets of the flattened cell, from tap and diffusion up to met4 and the MIM top plate."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def make(name, spec):
        return l2n.make_layer(layout.layer(spec[0], spec[1]), name)

    diff, tap, poly = make("diff", L.DIFF), make("tap", L.TAP), make("poly", L.POLY)
    psdm = make("psdm", L.PSDM)
    licon, li, mcon = make("licon", L.LICON), make("li", L.LI), make("mcon", L.MCON)
    met1, via1, met2 = make("met1", L.MET1), make("via1", L.VIA1), make("met2", L.MET2)
    via2, met3, via3 = make("via2", L.VIA2), make("met3", L.MET3), make("via3", L.VIA3)
    met4, capm = make("met4", L.MET4), make("capm", L.CAPM)

    # Derived conductors
    source_drain = diff - poly
    ptap = tap & psdm
    ntap = tap - psdm
    l2n.register(source_drain, "source_drain")
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")

    # A via3 on capm lands on the MIM top plate, not on the met3 bottom plate under it
    via3_plate = via3 & capm
    via3_metal = via3 - capm
    l2n.register(via3_plate, "via3_plate")
    l2n.register(via3_metal, "via3_metal")

    # Stack
    stack = [source_drain, ptap, ntap, poly]
    for layer in stack + [licon, li, mcon, met1, via1, met2, via2, met3, via3_metal, met4, capm, via3_plate]:
        l2n.connect(layer)
    for layer in stack:
        l2n.connect(layer, licon)
    for lower, upper in [(licon, li), (li, mcon), (mcon, met1), (met1, via1), (via1, met2),
                         (met2, via2), (via2, met3), (met3, via3_metal), (via3_metal, met4),
                         (capm, via3_plate), (via3_plate, met4)]:
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    metals = {"li": li, "met1": met1, "met2": met2, "met3": met3, "met4": met4}
    return l2n, {"ptap": ptap, "poly": poly}, metals


def vss_shapes(l2n, conductors, metals, labels, dbu):
    """ptap and poly on the nets of the VSS labels, and findings for labels on no metal."""
    findings = []
    found = {name: kdb.Region() for name in conductors}
    landed = 0
    for metal, point in labels:
        net = l2n.probe_net(metals[metal], point)
        if net is None:
            findings.append(f"VSS label at {_point(point, dbu)} um sits on no {metal} shape")
            continue
        landed += 1
        for name, layer in conductors.items():
            found[name] += l2n.shapes_of_net(net, layer, True)
    return found, landed, findings


# GEOMETRY

def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _point(point, dbu):
    return f"({_um(point.x, dbu)}, {_um(point.y, dbu)})"


def _box(box, dbu):
    return f"({_um(box.left, dbu)}, {_um(box.bottom, dbu)}) to ({_um(box.right, dbu)}, {_um(box.top, dbu)})"


def _key(polygon):
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top)


def region(layout, cell, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def arrays(diff, gates):
    """Merged diffusions that carry native gates, each with its gates, ordered bottom to top and left to right."""
    found = []
    for polygon in diff.each():
        on = gates.interacting(kdb.Region(polygon))
        if not on.is_empty():
            found.append((polygon.bbox(), list(on.each())))
    found.sort(key=lambda item: (item[0].bottom, item[0].left))
    return found


def ends(gate_list):
    """The axis along which the fingers repeat (0 for x), and the first and last gates along it."""
    centres = [polygon.bbox().center() for polygon in gate_list]
    spread_x = max(c.x for c in centres) - min(c.x for c in centres)
    spread_y = max(c.y for c in centres) - min(c.y for c in centres)
    axis = 0 if spread_x >= spread_y else 1

    def along(polygon):
        centre = polygon.bbox().center()
        return centre.x if axis == 0 else centre.y

    low = min(along(p) for p in gate_list)
    high = max(along(p) for p in gate_list)
    first = [p for p in gate_list if along(p) == low]
    last = [p for p in gate_list if along(p) == high]
    return axis, low == high, first, last


# CHECKS

def ring_findings(name, gate_list, tied, untied):
    """Gates of one array that no closed ring on VSS encloses."""
    outside = [g for g in gate_list if _key(g) not in tied and _key(g) not in untied]
    floating = [g for g in gate_list if _key(g) not in tied and _key(g) in untied]
    findings = []
    if outside:
        findings.append(f"guard ring: {name}: {len(outside)} of {len(gate_list)} native gates "
                        f"lie in no closed p+ tap ring")
    if floating:
        findings.append(f"guard ring: {name}: the closed p+ tap ring around {len(floating)} of "
                        f"{len(gate_list)} native gates is not connected to VSS")
    return findings


def dummy_findings(name, gate_list, on_vss, dbu):
    """Dummies on VSS at both ends of one array, with devices between them."""
    axis, single, first, last = ends(gate_list)
    if single:
        return [f"dummy: {name}: all {len(gate_list)} gates sit at one place, so it cannot have "
                f"a dummy at both ends and devices between"]
    findings = []
    labels = ("left", "right") if axis == 0 else ("bottom", "top")
    coordinate = "x" if axis == 0 else "y"
    for end, side, group in (("first", labels[0], first), ("last", labels[1], last)):
        for gate in group:
            if _key(gate) in on_vss:
                continue
            centre = gate.bbox().center()
            at = centre.x if axis == 0 else centre.y
            findings.append(f"dummy: {name}: no dummy at the {end} ({side}) end; the gate at "
                            f"{coordinate} = {_um(at, dbu)} um is not on VSS")
    devices = [g for g in gate_list if _key(g) not in on_vss]
    if not devices:
        findings.append(f"dummy: {name}: all {len(gate_list)} gates are on VSS, so there are no devices between the dummies")
    return findings


def check(path, cell_name=TOP):
    """Findings on the cell; an empty list passes."""
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    labels = vss_labels(layout, cell)
    layout.flatten(cell.cell_index(), -1, True)

    # Native gates
    poly = region(layout, cell, L.POLY)
    diff = region(layout, cell, L.DIFF)
    lvid = region(layout, cell, L.LVID)
    gates = (poly & diff).overlapping(lvid)
    if gates.is_empty():
        raise CheckError(f"{cell_name} has no native device: no poly over diffusion inside the LVID mark "
                         f"({_name(L.LVID)})")
    if not labels:
        raise CheckError(f"{cell_name} has no VSS label on any metal text layer (datatype {L.TEXT_DATATYPE}) "
                         f"in its top level")

    # Nets on VSS
    l2n, conductors, metals = extract(layout, cell)
    vss, landed, findings = vss_shapes(l2n, conductors, metals, labels, dbu)
    if not landed:
        findings.append("guard ring and dummy checks not run: no VSS label lands on metal")
        return findings

    # Rings, closed or not, on VSS or not
    ptap = region(layout, cell, L.TAP) & region(layout, cell, L.PSDM)
    ptap.merge()
    rings = kdb.Region([polygon for polygon in ptap.each() if polygon.holes()])
    tied_rings = rings.overlapping(vss["ptap"])
    untied_rings = rings.not_overlapping(vss["ptap"])
    tied = {_key(g) for g in gates.inside(tied_rings.holes()).each()}
    untied = {_key(g) for g in gates.inside(untied_rings.holes()).each()}
    on_vss = {_key(g) for g in gates.overlapping(vss["poly"]).each()}

    # Per array
    for number, (box, gate_list) in enumerate(arrays(diff, gates), 1):
        name = f"array {number} at {_box(box, dbu)} um"
        findings += ring_findings(name, gate_list, tied, untied)
        findings += dummy_findings(name, gate_list, on_vss, dbu)
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the tap ring and the dummies of the ESILRO core's native devices.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default=TOP)
    args = parser.parse_args(argv)
    return verdict("layout check", check, args.gds, args.cell)


def verdict(title, judge, gds, cell):
    """Print the findings of judge(gds, cell) and the verdict; the exit code."""
    # Anything that stops the check is a finding, never a pass
    try:
        findings = judge(gds, cell)
    except CheckError as error:
        findings = [f"error: {error}"]
    except Exception as error:
        findings = [f"error: the check stopped: {type(error).__name__}: {error}"]

    for finding in findings:
        print(finding)
    if findings:
        print(f"{title}: FAIL ({len(findings)} findings)")
        return 1
    print(f"{title}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
