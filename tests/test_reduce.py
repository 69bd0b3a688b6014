import numpy
import pytest
import scipy.sparse
import scipy.sparse.linalg

from snevo import reduce

# Two fingers: drains reach D through 10 and 30 ohm behind a shared 2 ohm, gates sit on G through 100 ohm each
LADDER = """* two fingers
.subckt pair D G VSS
X0 D__a G__a VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.65
X1 D__b G__b VSS VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.65
Rw0 D D__m 2
Rw1 D__m D__a 10
Rw2 D__m D__b 30
Rw3 G G__a 100
Rw4 G G__b 100
Cw0 D__a VSS 1e-15
Cw1 G__b VSS 2e-15
.ends pair
"""
# A capacitor's piece 0.5 ohm from the port, nearer than the 2 ohm trunk
NEAR = LADDER.replace("Cw1 G__b VSS 2e-15", "Cw1 G__b VSS 2e-15\nRw5 D D__near 0.5\nCw2 D__near VSS 3e-15")


def resistors(text):
    return {(words[1], words[2]): float(words[3]) for words in map(str.split, text.split("\n")) if words and words[0].startswith("R")}


def test_tree_keeps_each_node_resistance():
    text, _ = reduce.reduce(LADDER, "pair")
    found = resistors(text)
    # D: 12 and 32 ohm to the port, sharing 2 ohm; the trunk takes the shared 2 ohm
    assert found[("D", "D__hub")] == pytest.approx(2)
    assert found[("D__hub", "D__a")] == pytest.approx(10)
    assert found[("D__hub", "D__b")] == pytest.approx(30)
    # G: nothing shared, so no trunk
    assert found[("G", "G__a")] == pytest.approx(100)
    assert found[("G", "G__b")] == pytest.approx(100)
    assert text.count("sky130_fd_pr__nfet_03v3_nvt") == 2
    assert "Cw0 D__a VSS 1e-15" in text and "Cw1 G__b VSS 2e-15" in text


def test_node_nearer_than_the_trunk_hangs_from_the_port():
    found = resistors(reduce.reduce(NEAR, "pair")[0])
    assert found[("D", "D__near")] == pytest.approx(0.5)
    assert found[("D", "D__hub")] == pytest.approx(2)


def test_order_of_fingers_does_not_matter():
    swapped = LADDER.replace("Rw1 D__m D__a 10", "Rw1 D__m D__a 30").replace("Rw2 D__m D__b 30", "Rw2 D__m D__b 10")
    found = resistors(reduce.reduce(swapped, "pair")[0])
    assert found[("D__hub", "D__a")] == pytest.approx(30)
    assert found[("D__hub", "D__b")] == pytest.approx(10)
    assert found[("D", "D__hub")] == pytest.approx(2)


@pytest.mark.parametrize("broken", [
    LADDER.replace("Rw0 D D__m 2", "Rw0 D D__m two"),
    LADDER.replace("Rw0 D D__m 2", "Rw0 D D__m -2"),
    LADDER.replace("Rw0 D D__m 2", "Lw0 D D__m 2n"),
    LADDER.replace(".subckt pair", ".subckt other"),
    LADDER.replace("Rw0 D D__m 2", "Rw0 D__x D__m 2"),
    "",
])
def test_garbled_or_incomplete_netlist_fails(broken):
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(broken, "pair")


def network(text, name):
    ports, devices, found, capacitors = reduce.read(text, name)
    return ports, devices, found, capacitors


def resistance(found, port, node):
    """Resistance from node to the grounded port by a sparse solve, a second method beside reduce.transfer."""
    nodes = sorted({one for a, b, _ in found for one in (a, b)} - {port})
    index = {one: n for n, one in enumerate(nodes)}
    rows, columns, values = [], [], []
    for a, b, ohms in found:
        for one, other in ((a, b), (b, a)):
            if one in index:
                rows.append(index[one]), columns.append(index[one]), values.append(1 / ohms)
                if other in index:
                    rows.append(index[one]), columns.append(index[other]), values.append(-1 / ohms)
    matrix = scipy.sparse.csr_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes)))
    current = numpy.zeros(len(nodes))
    current[index[node]] = 1
    return scipy.sparse.linalg.spsolve(matrix.tocsc(), current)[index[node]]


def test_built_core_keeps_devices_capacitance_and_resistance(built):
    magic = built / "extracted/esilro_core.magic.spice"
    ours = built / "extracted/esilro_core.spice"
    _, devices, full, capacitors = network(magic.read_text(), "esilro_core")
    _, kept, tree, kept_capacitors = network(ours.read_text(), "esilro_core")
    assert len(kept) == len(devices)
    assert sum(c for *_, c in kept_capacitors) == pytest.approx(sum(c for *_, c in capacitors))
    for port, position in (("D1", 1), ("G1", 2), ("VSS", 3)):
        node = next(words[position] for words in devices if words[position].startswith(port + "__"))
        inside = [edge for edge in full if edge[0].split("__")[0] == port]
        branch = [edge for edge in tree if edge[0].split("__")[0] == port]
        assert resistance(branch, port, node) == pytest.approx(resistance(inside, port, node), rel=1e-3)
