import pytest

from snevo import plate

NETLIST = """* SPICE3 file created from line.ext - technology: sky130A

C0 SH A 39.1452f
C1 A w_0_n4800# 41.8071f
C2 SH w_0_n4800# 0.42178p
"""


def test_net_capacitance_sums_every_capacitor_on_the_net():
    assert plate.net_capacitance(NETLIST, ["A"]) == pytest.approx(80.9523e-15)
    assert plate.net_capacitance(NETLIST, ["SH"]) == pytest.approx(39.1452e-15 + 0.42178e-12)


def test_units():
    assert plate.farads("2.5p") == pytest.approx(2.5e-12)
    assert plate.farads("7a") == pytest.approx(7e-18)
    assert plate.farads("1e-15") == pytest.approx(1e-15)


@pytest.mark.parametrize("text, names, says", [
    (NETLIST, ["Q"], "no capacitor"),
    (NETLIST + "R0 A B 1\n", ["A"], "unexpected line"),
    (NETLIST.replace("39.1452f", "lots"), ["A"], "cannot be read"),
    (NETLIST + "C3 A\n", ["A"], "cannot be read"),
    ("C0 P N 1f\n", ["P", "N"], "merged"),
    ("", ["P", "N"], "no capacitor"),
])
def test_garbled_or_empty_netlists_fail(text, names, says):
    with pytest.raises(plate.PlateError, match=says):
        plate.net_capacitance(text, names)


def test_fit_recovers_the_coefficients():
    coefficients = (11.5e-18, 80e-18, 17e-18)
    rows = []
    for length, width, count in plate.LINES:
        shape = plate.edges(length, width, count)
        rows.append((*shape, sum(c * x for c, x in zip(coefficients, shape))))
    assert plate.fit(rows) == pytest.approx(coefficients, rel=1e-9)


def test_fit_refuses_lines_that_cannot_separate_the_terms():
    rows = [(*plate.edges(200, 20, 1), 81e-15), (*plate.edges(400, 40, 1), 254e-15)]
    with pytest.raises(plate.PlateError, match="do not separate"):
        plate.fit(rows)
