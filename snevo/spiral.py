"""Square spiral inductors on met4 and met5: inductance, loss and plate capacitance from the drawn geometry."""

import dataclasses
import math

MU0 = 4e-7 * math.pi

# MAGIC TECHNOLOGY FILE, TYPICAL VALUES
# Sheet resistance in ohm per square (resist section)
SHEET = {"met3": 0.047, "met4": 0.047, "met5": 0.029, "li": 12.8}
# met4 to local interconnect, the patterned shield, in F/um2 and F/um (defaultoverlap, defaultsideoverlap)
SHIELD_AREA = 11.67e-18
SHIELD_PERIMETER = 39.71e-18
# met4 to bare substrate (defaultareacap, defaultperimeter), for plates with no shield
SUBSTRATE_AREA = 8.42e-18
SUBSTRATE_PERIMETER = 36.68e-18

# CURRENT-SHEET EXPRESSION, SQUARE SPIRAL
# "Simple Accurate Expressions for Planar Spiral Inductances", section II, Table II
C1, C2, C3, C4 = 1.27, 2.07, 0.18, 0.13

# PATTERNED SHIELD
SHIELD_STRIP_UM = 2.0
SHIELD_PITCH_UM = 4.0


class SpiralError(ValueError):
    """A geometry that cannot be drawn or modelled."""


@dataclasses.dataclass(frozen=True)
class Geometry:
    outer_um: float
    turns: int
    width_um: float
    spacing_um: float

    @property
    def inner_um(self):
        return self.outer_um - 2 * self.turns * self.width_um - 2 * (self.turns - 1) * self.spacing_um

    @property
    def length_um(self):
        """Centre-line length of the winding, four sides a turn."""
        return sum(4 * (self.outer_um - self.width_um - 2 * turn * (self.width_um + self.spacing_um)) for turn in range(self.turns))

    @property
    def underpass_um(self):
        """Inner end to outside the winding, on met3 under the turns."""
        return self.turns * (self.width_um + self.spacing_um) + self.width_um


def check(geometry, min_width_um=4.0, min_spacing_um=2.0):
    if geometry.turns < 1:
        raise SpiralError(f"{geometry}: a spiral needs at least one turn")
    if geometry.width_um < min_width_um or geometry.spacing_um < min_spacing_um:
        raise SpiralError(f"{geometry}: width and spacing must be at least {min_width_um} and {min_spacing_um} um")
    if geometry.inner_um <= 0:
        raise SpiralError(f"{geometry}: the turns do not fit, the inner size is {geometry.inner_um:g} um")


def inductance(geometry):
    """L in henry by the current-sheet expression."""
    outer, inner = geometry.outer_um * 1e-6, geometry.inner_um * 1e-6
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    return MU0 * geometry.turns ** 2 * average * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill ** 2)


def stack_sheet():
    """met4 and met5 in parallel, joined by via4 along the whole trace."""
    return 1 / (1 / SHEET["met4"] + 1 / SHEET["met5"])


def series_resistance(geometry):
    """Winding on the stack, plus the met3 underpass and an outer lead of the same length on the stack."""
    winding = stack_sheet() * geometry.length_um / geometry.width_um
    crossing = (SHEET["met3"] + stack_sheet()) * geometry.underpass_um / geometry.width_um
    return winding + crossing


def plate_capacitance(geometry, shielded=True):
    """met4 plate to the patterned li shield (or to bare substrate), area and perimeter of the winding."""
    area, perimeter = (SHIELD_AREA, SHIELD_PERIMETER) if shielded else (SUBSTRATE_AREA, SUBSTRATE_PERIMETER)
    return geometry.length_um * geometry.width_um * area + 2 * geometry.length_um * perimeter


def shield_resistance(geometry):
    """Series resistance of the li shield seen by one half plate.

    The strips run from the outer frame to the centre, so each carries its share of the plate current over half
    the outer size; a distributed strip shows a third of its end-to-end resistance.
    """
    strip = SHEET["li"] * (geometry.outer_um / 2) / SHIELD_STRIP_UM
    strips = 4 * (geometry.outer_um / 2) / SHIELD_PITCH_UM
    return 2 * (strip / 3) / strips


@dataclasses.dataclass(frozen=True)
class Model:
    geometry: Geometry
    inductance_h: float
    resistance_ohm: float
    capacitance_f: float
    shield_ohm: float

    def quality(self, frequency_hz):
        return 2 * math.pi * frequency_hz * self.inductance_h / self.resistance_ohm

    def self_resonance_hz(self):
        """One port grounded: L against the half plate at the other port."""
        return 1 / (2 * math.pi * math.sqrt(self.inductance_h * self.capacitance_f / 2))

    def figures(self, frequency_hz):
        return {"inductance_nh": self.inductance_h * 1e9, "resistance_ohm": self.resistance_ohm,
                "capacitance_pf": self.capacitance_f * 1e12, "shield_ohm": self.shield_ohm,
                "quality": self.quality(frequency_hz), "self_resonance_mhz": self.self_resonance_hz() / 1e6,
                "length_um": self.geometry.length_um, "inner_um": self.geometry.inner_um}


def model(geometry, min_width_um=4.0, min_spacing_um=2.0):
    check(geometry, min_width_um, min_spacing_um)
    return Model(geometry, inductance(geometry), series_resistance(geometry), plate_capacitance(geometry), shield_resistance(geometry))
