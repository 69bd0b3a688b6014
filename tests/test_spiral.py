import math
import re

import pytest

from snevo import models, netlist, spiral

# One geometry: 400 um outer, 4 turns of 20 um at 2 um spacing
GEOMETRY = spiral.Geometry(outer_um=400, turns=4, width_um=20, spacing_um=2)
STACK_TYPICAL = 1 / (1 / 0.046 + 1 / 0.0275)
STACK_HIGH = 1 / (1 / 0.053 + 1 / 0.032)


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
    # 5034 um / 20 um = 251.7 squares on met4 and met5 in parallel (46 and 27.5 mohm), 98 / 20 on met3 (46 mohm)
    winding = STACK_TYPICAL * 5034 / 20
    underpass = 0.046 * 98 / 20
    assert winding == pytest.approx(4.332, rel=0.001)
    assert spiral.series_resistance(GEOMETRY) == pytest.approx(winding + underpass, rel=1e-6), "series R off the hand calculation"

    # fcrit = 3.1 x 22 um x Rsheet / (2 pi mu0 (20 um)^2) = 371.7 MHz; at 300 MHz the winding rises 6.5%
    critical = 3.1 * 22e-6 * STACK_TYPICAL / (2 * math.pi * 4e-7 * math.pi * 20e-6 ** 2)
    assert critical == pytest.approx(371.65e6, rel=0.001)
    crowded = winding * (1 + 0.1 * (300e6 / critical) ** 2) + underpass
    assert crowded == pytest.approx(4.840, rel=0.001)
    assert spiral.series_resistance(GEOMETRY, 300e6) == pytest.approx(crowded, rel=1e-6), "series R off the hand calculation"

    # The kit's high corner: 53 and 32 mohm on the stack, 53 on met3
    high = STACK_HIGH * 5034 / 20 * (1 + 0.1 * (300e6 / (critical / STACK_TYPICAL * STACK_HIGH)) ** 2) + 0.053 * 98 / 20
    assert spiral.series_resistance(GEOMETRY, 300e6, spiral.HIGH) == pytest.approx(high, rel=1e-6), "series R off the hand calculation"


def test_capacitance_and_quality_by_hand():
    # 5034 um x 20 um at 11.48 aF/um2, 4 x (400 + 228) um of open edge at 79.5 aF/um, the rest facing at 17.2 aF/um,
    # and 56.2 aF/um more on the 4 x 400 um along the frame
    hand = 5034 * 20 * 11.48e-18 + 2512 * 79.5e-18 + (2 * 5034 - 2512) * 17.2e-18 + 1600 * 56.2e-18
    assert hand == pytest.approx(1.5754e-12, rel=0.001)
    model = spiral.model(GEOMETRY, 300e6)
    assert model.capacitance_f == pytest.approx(hand, rel=1e-6), "plate capacitance off the hand calculation"
    # 2 pi x 300 MHz x 8.345 nH / 4.840 ohm
    assert model.quality(300e6) == pytest.approx(3.250, rel=0.002), "Q off the hand calculation"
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


# SPICE TEXT AGAINST THE KIT'S RES CORNERS

@pytest.mark.parametrize("section, sheet", [("tt", spiral.TYPICAL), ("hh", spiral.HIGH)])
def test_spice_model_follows_the_kit_sheet(tmp_path, sizing, section, sheet):
    """One operating point of spiral_model_l2 at DC, its series R against the Python model's."""
    text = netlist.spiral_models(sizing, "build/teg/sizing.json")
    body = f".lib {models.library()} {section}\n{text}\nV1 p 0 1m\nxl p 0 0 spiral_model_l2\n.op\n.control\nrun\nprint -i(v1)\n.endc\n"
    log = models.run_deck(body, tmp_path, "op", f"spiral model at {section}")
    current = float(re.search(r"(?m)^-i\(v1\)\s*=\s*(\S+)", log)[1])
    shape = spiral.Geometry(**sizing["spirals"]["l2"])
    expected = spiral.series_resistance(shape, sizing["prediction"]["crowding_mhz"] * 1e6, sheet)
    assert 1e-3 / current == pytest.approx(expected, rel=1e-4)
