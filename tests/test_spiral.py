import math

import pytest

from snevo import spiral

# One geometry: 400 um outer, 4 turns of 20 um at 2 um spacing
GEOMETRY = spiral.Geometry(outer_um=400, turns=4, width_um=20, spacing_um=2)


def test_geometry():
    # 400 - 2 x 4 x 20 - 2 x 3 x 2 = 228 um inside; centre lines 380, 336, 292, 248 um a side
    assert GEOMETRY.inner_um == 228
    assert GEOMETRY.length_um == 4 * (380 + 336 + 292 + 248)


def test_inductance_by_hand():
    average, fill = (400 + 228) / 2 * 1e-6, (400 - 228) / (400 + 228)
    hand = 4e-7 * math.pi * 16 * average * 1.27 / 2 * (math.log(2.07 / fill) + 0.18 * fill + 0.13 * fill ** 2)
    # 2.0106e-5 H/m x 314e-6 m x 0.635 x (2.0226 + 0.0493 + 0.0098) = 8.345 nH
    assert hand == pytest.approx(8.345e-9, rel=0.001)
    assert spiral.inductance(GEOMETRY) == pytest.approx(hand, rel=1e-6)


def test_resistance_by_hand():
    # met4 47 and met5 29 mohm per square in parallel, 5024 um / 20 um = 251.2 squares
    sheet = 1 / (1 / 0.047 + 1 / 0.029)
    winding = sheet * 5024 / 20
    # Underpass of 4 x 22 + 20 = 108 um on met3, and as much lead on the stack
    crossing = (0.047 + sheet) * 108 / 20
    assert winding == pytest.approx(4.505, rel=0.001)
    assert spiral.series_resistance(GEOMETRY) == pytest.approx(winding + crossing, rel=1e-6)


def test_capacitance_and_quality_by_hand():
    # 5024 um x 20 um of met4 over the li shield at 11.67 aF/um2, and 2 x 5024 um of edge at 39.71 aF/um
    hand = 5024 * 20 * 11.67e-18 + 2 * 5024 * 39.71e-18
    assert hand == pytest.approx(1.572e-12, rel=0.001)
    model = spiral.model(GEOMETRY)
    assert model.capacitance_f == pytest.approx(hand, rel=1e-6)
    omega_l = 2 * math.pi * 300e6 * spiral.inductance(GEOMETRY)
    assert model.quality(300e6) == pytest.approx(omega_l / model.resistance_ohm, rel=1e-6)
    assert 2.5 < model.quality(300e6) < 3.5


@pytest.mark.parametrize("geometry", [
    spiral.Geometry(outer_um=100, turns=4, width_um=20, spacing_um=2),
    spiral.Geometry(outer_um=400, turns=0, width_um=20, spacing_um=2),
    spiral.Geometry(outer_um=400, turns=4, width_um=3.99, spacing_um=2),
    spiral.Geometry(outer_um=400, turns=4, width_um=20, spacing_um=1.99),
])
def test_geometry_that_cannot_be_drawn_fails(geometry):
    with pytest.raises(spiral.SpiralError):
        spiral.model(geometry)


def test_inner_size_at_zero_fails_and_just_above_is_drawn():
    # 2 x 4 x 20 + 2 x 3 x 2 = 172 um of turns
    with pytest.raises(spiral.SpiralError):
        spiral.model(spiral.Geometry(outer_um=172, turns=4, width_um=20, spacing_um=2))
    assert spiral.model(spiral.Geometry(outer_um=173, turns=4, width_um=20, spacing_um=2)).geometry.inner_um == 1


def test_width_at_the_limit_is_drawn():
    assert spiral.model(spiral.Geometry(outer_um=400, turns=4, width_um=4.0, spacing_um=2.0)).inductance_h > 0
