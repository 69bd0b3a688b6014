import math
import re

import pytest

from snevo import models, netlist, spiral, tile

# One geometry: 400 um outer, 4 turns of 20 um at 2 um spacing
GEOMETRY = spiral.Geometry(outer_um=400, turns=4, width_um=20, spacing_um=2)
# Sheet factors at 27 C, 3 C under the kit's tref, met3 and met4 alike
MET4_27 = 1 - 3 * 3.424e-3 - 9 * 7.739e-7
MET5_27 = 1 - 3 * 3.5e-3 - 9 * 7.5e-7


def test_drawn_path():
    # Centre lines 190 um from the middle; P lead from 222 um below it; each side 22 um in from the last
    assert GEOMETRY.inner_um == 228
    assert GEOMETRY.centreline()[:3] == [(-190, -222), (-190, 190), (190, 190)]
    assert GEOMETRY.length_um == (412 + 380 + 380 + 358) + (358 + 336 + 336 + 314) + (314 + 292 + 292 + 270) + (270 + 248 + 248 + 226)
    # Inner end at (-102, -124), down to the pads' outer end at -222
    assert GEOMETRY.underpass() == ((-102, -124), (-102, -222))
    assert GEOMETRY.underpass_um == 98


def test_inductance_by_hand():
    average, fill = (400 + 228) / 2 * 1e-6, (400 - 228) / (400 + 228)
    hand = 4e-7 * math.pi * 16 * average * 1.27 / 2 * (math.log(2.07 / fill) + 0.18 * fill + 0.13 * fill ** 2)
    # 2.0106e-5 H/m x 314e-6 m x 0.635 x (2.0226 + 0.0493 + 0.0098) = 8.345 nH
    assert hand == pytest.approx(8.345e-9, rel=0.001)
    assert spiral.inductance(GEOMETRY) == pytest.approx(hand, rel=1e-6), "inductance off the hand calculation"


def test_wheeler_agrees_for_both_spirals(sizing):
    for name, geometry in sizing["spirals"].items():
        shape = spiral.Geometry(**geometry)
        assert spiral.inductance_wheeler(shape) == pytest.approx(spiral.inductance(shape), rel=0.05), name


def test_resistance_by_hand():
    # Typical sheets at 27 C
    met4, met5 = 0.046 * MET4_27, 0.0275 * MET5_27
    stack = 1 / (1 / met4 + 1 / met5)

    # 5034 um / 20 um = 251.7 squares on met4 and met5 in parallel, 98 / 20 on met3
    winding = stack * 5034 / 20
    underpass = met4 * 98 / 20
    assert winding == pytest.approx(4.287, rel=0.001)
    assert spiral.series_resistance(GEOMETRY) == pytest.approx(winding + underpass, rel=1e-6), "series R off the hand calculation"

    # fcrit = 3.1 x 22 um x Rsheet / (2 pi mu0 (20 um)^2) = 367.8 MHz; at 300 MHz the winding rises 6.7%
    critical = 3.1 * 22e-6 * stack / (2 * math.pi * 4e-7 * math.pi * 20e-6 ** 2)
    assert critical == pytest.approx(367.78e6, rel=0.001)
    crowded = winding * (1 + 0.1 * (300e6 / critical) ** 2) + underpass
    assert crowded == pytest.approx(4.795, rel=0.001)
    assert spiral.series_resistance(GEOMETRY, 300e6) == pytest.approx(crowded, rel=1e-6), "series R off the hand calculation"

    # The kit's high corner: 53 and 32 mohm on the stack, 53 on met3
    high_stack = 1 / (1 / (0.053 * MET4_27) + 1 / (0.032 * MET5_27))
    high = high_stack * 5034 / 20 * (1 + 0.1 * (300e6 / (critical / stack * high_stack)) ** 2) + 0.053 * MET4_27 * 98 / 20
    assert spiral.series_resistance(GEOMETRY, 300e6, spiral.HIGH) == pytest.approx(high, rel=1e-6), "series R off the hand calculation"


def test_resistance_by_hand_at_85_c():
    # 55 C over the kit's tref of 30 C
    met4 = 0.046 * (1 + 3.424e-3 * 55 - 7.739e-7 * 55 ** 2)
    met5 = 0.0275 * (1 + 3.5e-3 * 55 - 7.5e-7 * 55 ** 2)
    assert met4 == pytest.approx(0.054555, rel=1e-5)
    assert met5 == pytest.approx(0.0327314, rel=1e-5)
    assert spiral.sheets_at(spiral.TYPICAL, 85) == pytest.approx({"met3": met4, "met4": met4, "met5": met5}, rel=1e-9)

    # The winding on the warm stack, the crowding term on the warm stack's fcrit
    stack = 1 / (1 / met4 + 1 / met5)
    critical = 3.1 * 22e-6 * stack / (2 * math.pi * 4e-7 * math.pi * 20e-6 ** 2)
    hand = stack * 5034 / 20 * (1 + 0.1 * (300e6 / critical) ** 2) + met4 * 98 / 20
    assert spiral.critical_frequency(GEOMETRY, celsius=85) == pytest.approx(critical, rel=1e-9)
    assert spiral.series_resistance(GEOMETRY, 300e6, celsius=85) == pytest.approx(hand, rel=1e-9), "series R off the hand calculation"
    assert spiral.model(GEOMETRY, 300e6, celsius=85).resistance_ohm == pytest.approx(hand, rel=1e-9)
    assert spiral.figures(GEOMETRY, 300e6, 85)["resistance_ohm"] == pytest.approx(hand, rel=1e-9)


def test_sheets_at_the_kit_tref_are_the_kit_sheets():
    assert spiral.sheets_at(spiral.HIGH, 30) == spiral.HIGH


def test_coefficients_are_the_kit_file_values():
    """Each tc1 and tc2 that the Python model takes, against the value that its kit parameter has in the kit's file."""
    text = (models.library().parent / "continuous/models_resistors.spice").read_text()
    named = {metal: zip(spiral.KIT_COEFFICIENT[metal], spiral.COEFFICIENTS[metal]) for metal in spiral.COEFFICIENTS}
    named["met2"] = zip(tile.MET2_KIT_COEFFICIENT, tile.MET2_COEFFICIENTS)
    for pairs in named.values():
        for name, value in pairs:
            found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
            assert len(found) == 1, f"the kit's file holds {name} {len(found)} times"
            assert float(found[0]) == value, name


def test_capacitance_and_quality_by_hand():
    # 5034 um x 20 um at 11.48 aF/um2, 4 x (400 + 228) um of open edge at 79.5 aF/um, the rest facing at 17.2 aF/um,
    # and 56.2 aF/um more on the 4 x 400 um along the frame
    hand = 5034 * 20 * 11.48e-18 + 2512 * 79.5e-18 + (2 * 5034 - 2512) * 17.2e-18 + 1600 * 56.2e-18
    assert hand == pytest.approx(1.5754e-12, rel=0.001)
    model = spiral.model(GEOMETRY, 300e6)
    assert model.capacitance_f == pytest.approx(hand, rel=1e-6), "plate capacitance off the hand calculation"
    # 2 pi x 300 MHz x 8.345 nH / 4.795 ohm
    assert model.quality(300e6) == pytest.approx(3.280, rel=0.002), "Q off the hand calculation"
    # One port grounded: 8.345 nH against 0.788 pF
    assert model.self_resonance_hz() == pytest.approx(1 / (2 * math.pi * math.sqrt(8.345e-9 * hand / 2)), rel=0.001)


def test_shield_resistance_by_hand():
    # Strips every 4 um out to 196 um from the middle, each 198 - |x| long, covered out to the 86 um band
    covered = [min(198 - abs(4 * index), 86) for index in range(-49, 50)] * 4
    strips = (12.8 / 2) / 3 * sum(c ** 3 for c in covered) / sum(covered) ** 2
    # Frame halves of 2 x 410 um over 10 um of li, met1 and met2 in parallel, a third each, the two in parallel
    frame = 1 / (1 / 12.8 + 2 / 0.125) * 2 * 410 / 10 / 3 / 2
    assert frame == pytest.approx(0.850, rel=0.001)
    hand = 2 * (strips + frame)
    assert spiral.shield_resistance(GEOMETRY) == pytest.approx(hand, rel=1e-9), "shield R off the hand calculation"
    assert 2 < hand < 5


def resonant(frequency_hz):
    """A model whose self-resonance with one port grounded is frequency_hz."""
    inductance = 38e-9
    capacitance = 2 / (inductance * (2 * math.pi * frequency_hz) ** 2)
    return spiral.Model(GEOMETRY, inductance, 10.0, capacitance, 1.0)


def test_self_resonance_rule_on_each_side():
    assert spiral.check_resonance(resonant(600.6e6), 300e6) == pytest.approx(600.6e6)
    with pytest.raises(spiral.SpiralError, match="under 2 times"):
        spiral.check_resonance(resonant(599.4e6), 300e6)


@pytest.mark.parametrize("geometry, says", [
    (spiral.Geometry(outer_um=100, turns=4, width_um=20, spacing_um=2), "turns do not fit"),
    (spiral.Geometry(outer_um=400, turns=0, width_um=20, spacing_um=2), "at least one turn"),
    (spiral.Geometry(outer_um=400, turns=4, width_um=3.99, spacing_um=2), "width and spacing"),
    (spiral.Geometry(outer_um=400, turns=4, width_um=20, spacing_um=1.99), "width and spacing"),
    (spiral.Geometry(outer_um=400, turns=4, width_um=20, spacing_um=3), "2 um spacing only"),
])
def test_geometry_that_cannot_be_drawn_fails(geometry, says):
    with pytest.raises(spiral.SpiralError, match=says):
        spiral.model(geometry)


def test_inner_size_at_the_width_fails_and_just_above_is_drawn():
    # 2 x 4 x 20 + 2 x 3 x 2 = 172 um of turns, and the inner size must exceed the 20 um width
    with pytest.raises(spiral.SpiralError):
        spiral.model(spiral.Geometry(outer_um=192, turns=4, width_um=20, spacing_um=2))
    assert spiral.model(spiral.Geometry(outer_um=193, turns=4, width_um=20, spacing_um=2)).geometry.inner_um == 21


# SPICE TEXT AGAINST THE KIT'S RES CORNERS AND TEMPERATURES

def op_resistance(log, name):
    return float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)[1])


@pytest.mark.parametrize("section, sheet, celsius", [("tt", spiral.TYPICAL, 27), ("hh", spiral.HIGH, 27),
                                                     ("tt", spiral.TYPICAL, 85), ("tt", spiral.TYPICAL, -40),
                                                     ("hh", spiral.HIGH, 85)])
def test_spice_model_follows_the_kit_sheet(tmp_path, sizing, section, sheet, celsius):
    """One operating point of spiral_model_l2 at DC, its series R against the Python model's at the same temperature."""
    text = netlist.spiral_models(sizing, "build/teg/sizing.json")
    body = (f".lib {models.library()} {section}\n.temp {celsius}\n{text}\nV1 p 0 1m\nxl p 0 0 spiral_model_l2\n.op\n"
            ".control\nrun\nlet spiral = -1m/i(v1)\nprint spiral\n.endc\n")
    log = models.run_deck(body, tmp_path, "op", f"spiral model at {section} and {celsius} C")
    shape = spiral.Geometry(**sizing["spirals"]["l2"])
    expected = spiral.series_resistance(shape, sizing["prediction"]["crowding_mhz"] * 1e6, sheet, celsius)
    assert op_resistance(log, "spiral") == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("celsius", [85, -40])
def test_spice_model_against_the_kit_resistors(tmp_path, sizing, celsius):
    """spiral_model_l2 without crowding against the kit's own met4 and met5 resistors in parallel and the met3 one in
    series, each with the spiral's squares, in one ngspice run at celsius.

    ngspice drops the tref of the kit's resistor models with a warning and takes them about tnom, 27 C unless set, so
    the deck sets tnom to the kit's tref. At 1000 um wide the kit's dw moves the network by under 1e-4.
    """
    values = {name: spiral.spice_values(spiral.Geometry(**geometry), 0.0) for name, geometry in sizing["spirals"].items()}
    text = netlist.spiral_models(sizing, "build/teg/sizing.json", values)
    winding, underpass = 1000 * values["l2"]["winding_squares"], 1000 * values["l2"]["underpass_squares"]

    # Lengths and widths in um, since the kit's library sets scale to 1e-6
    kit = (f"Rmet4 k k_inner sky130_fd_pr__res_generic_m4 w=1000 l={winding:.6g}\n"
           f"Rmet5 k k_inner sky130_fd_pr__res_generic_m5 w=1000 l={winding:.6g}\n"
           f"Rmet3 k_inner 0 sky130_fd_pr__res_generic_m3 w=1000 l={underpass:.6g}\n")
    body = (f".options tnom={spiral.REFERENCE_C:g}\n{text}\nV1 p 0 1m\nxl p 0 0 spiral_model_l2\nV2 k 0 1m\n{kit}.op\n"
            ".control\nrun\nlet spiral = -1m/i(v1)\nlet kit = -1m/i(v2)\nprint spiral\nprint kit\n.endc\n")
    log = models.run(body, "tt", sizing["target"]["vdd_v"], tmp_path, "kit", temp=celsius)
    assert op_resistance(log, "spiral") == pytest.approx(op_resistance(log, "kit"), rel=2e-4), "spiral R off the kit's resistors"

    # And the Python model's at DC
    shape = spiral.Geometry(**sizing["spirals"]["l2"])
    assert op_resistance(log, "spiral") == pytest.approx(spiral.series_resistance(shape, 0.0, spiral.TYPICAL, celsius), rel=1e-4)
