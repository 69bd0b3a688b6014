"""Square spiral inductors on met4 and met5 over a patterned li shield: the drawn path, inductance, loss and plate
capacitance from the geometry, and the values that the spiral models' SPICE text takes."""

import dataclasses
import math

MU0 = 4e-7 * math.pi

# KIT SHEET RESISTANCE, in ohm per square
# The spiral models' SPICE text names these parameters, so a corner that sets res follows the kit.
KIT_PARAMETER = {"met3": "sw_sky130_fd_pr__res_generic_m3_rs", "met4": "sw_sky130_fd_pr__res_generic_m4_rs",
                 "met5": "sw_sky130_fd_pr__res_generic_m5_rs"}
TYPICAL = {"met3": 0.046, "met4": 0.046, "met5": 0.0275}
HIGH = {"met3": 0.053, "met4": 0.053, "met5": 0.032}
LOW = {"met3": 0.039, "met4": 0.039, "met5": 0.022}
# li of the shield from Magic's technology file (resist section), met1 and met2 of its frame from the kit
SHIELD_SHEET = 12.8
FRAME_SHEET = 1 / (1 / 12.8 + 1 / 0.125 + 1 / 0.125)

# KIT TEMPERATURE COEFFICIENTS, tc1 per C and tc2 per C2 about the kit's tref
# The kit's sheets hold at its tref of 30 C, so even the benches' 27 C takes a factor slightly under 1. The
# SPICE text names these parameters and the Python model takes their values. The shield's li and frame keep their
# sheets at every temperature.
REFERENCE_C = 30.0
ROOM_C = 27.0  # of the benches, unless a corner names another
KIT_COEFFICIENT = {"met3": ("tc1sky130_fd_pr__res_generic_m3", "tc2sky130_fd_pr__res_generic_m3"),
                   "met4": ("tc1sky130_fd_pr__res_generic_m4", "tc2sky130_fd_pr__res_generic_m4"),
                   "met5": ("tc1sky130_fd_pr__res_generic_m5", "tc2sky130_fd_pr__res_generic_m5")}
COEFFICIENTS = {"met3": (3.424e-3, -7.739e-7), "met4": (3.424e-3, -7.739e-7), "met5": (3.500e-3, -7.500e-7)}

# CAPACITANCE TO THE SHIELD AND SUBSTRATE, as Magic extracts it
# From Magic's extraction of straight met4 + met5 lines over the drawn strip pattern (doc/spiral.md, section
# Capacitance): per um2 of trace, per um of an open edge, per um of an edge that faces the next turn at 2 um, and
# what an open edge along the shield's frame adds per um.
PLATE_AREA = 11.48e-18
OPEN_EDGE = 79.5e-18
FACING_EDGE = 17.2e-18
FRAME_EDGE = 56.2e-18
CALIBRATED_SPACING_UM = 2.0

# CURRENT-SHEET EXPRESSION, SQUARE SPIRAL
# "Simple Accurate Expressions for Planar Spiral Inductances", section II, Table II
C1, C2, C3, C4 = 1.27, 2.07, 0.18, 0.13
# Modified Wheeler expression of the same section, square spiral
K1, K2 = 2.34, 2.75

# CURRENT CROWDING
# "Analysis of Current Crowding Effects in Multiturn Spiral Inductors", section III: R = Rdc (1 + 0.1 (f/fcrit)^2)
CROWDING = 0.1
CROWDING_SPAN = 3.1

# PATTERNED SHIELD, in um
# The strips are li. The frame around the winding is li, met1 and met2 joined by mcon and via1, cut once at the
# middle of the bottom side and tied to the VSS tab at the middle of the top side.
SHIELD_STRIP_UM = 2.0
SHIELD_PITCH_UM = 4.0
SHIELD_FRAME_UM = 10.0
SHIELD_SLOT_UM = 1.0

# DRAWING RULES, in um
MET5_SPACE = 1.6  # m5.2
# The N pad is W by W and must hold met5's least area of 4 um2 (m5.4)
LEAST_WIDTH = 2.0


class SpiralError(ValueError):
    """A geometry that cannot be drawn or modelled."""


@dataclasses.dataclass(frozen=True)
class Geometry:
    """Outer size edge to edge, turns, trace width and spacing, all in um.

    The winding starts at port P below the bottom-left corner, runs up the left side and turns clockwise inward.
    Its inner end drops to the N pad below the spiral on the met3 underpass. Both pads lie one width and one
    spacing below the outer edge.
    """
    outer_um: float
    turns: int
    width_um: float
    spacing_um: float

    @property
    def pitch_um(self):
        return self.width_um + self.spacing_um

    @property
    def inner_um(self):
        return self.outer_um - 2 * self.turns * self.width_um - 2 * (self.turns - 1) * self.spacing_um

    @property
    def lead_um(self):
        """Pads below the outer edge: one pad width and one spacing."""
        return self.width_um + self.spacing_um

    @property
    def port_y_um(self):
        """Outer end of both pads."""
        return -self.outer_um / 2 - self.lead_um

    def centreline(self):
        """Vertices of the winding's centre line, from the P end to the inner end."""
        a, p = self.outer_um / 2 - self.width_um / 2, self.pitch_um
        points = [(-a, self.port_y_um)]
        for turn in range(self.turns):
            inset = turn * p
            points += [(-a + inset, a - inset), (a - inset, a - inset), (a - inset, -a + inset), (-a + inset + p, -a + inset)]
        return points

    @property
    def length_um(self):
        """Centre-line length of the winding with the P lead."""
        points = self.centreline()
        return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))

    def underpass(self):
        """Centre line of the met3 underpass, from the inner end straight down to the N pad's outer end."""
        x, y = self.centreline()[-1]
        return (x, y), (x, self.port_y_um)

    @property
    def underpass_um(self):
        (_, y0), (_, y1) = self.underpass()
        return y0 - y1

    def pads(self):
        """The P and N pads as (x0, y0, x1, y1), each one width square at the outer end of its lead."""
        half = self.width_um / 2
        found = {}
        for name, x in (("P", self.centreline()[0][0]), ("N", self.underpass()[0][0])):
            found[name] = (x - half, self.port_y_um, x + half, self.port_y_um + self.width_um)
        return found

    def tab(self):
        """The shield's VSS tab on met2, one frame width square above the middle of the frame's top side."""
        top = self.outer_um / 2 + SHIELD_FRAME_UM
        return (-SHIELD_FRAME_UM / 2, top, SHIELD_FRAME_UM / 2, top + SHIELD_FRAME_UM)

    def outline(self):
        """The cell's extent: the frame at the sides, the pads below and the tab above."""
        side = self.outer_um / 2 + SHIELD_FRAME_UM
        return (-side, self.port_y_um, side, self.tab()[3])

    def shield_strips(self):
        """(centre, length) of the strips of one triangle of the shield, in um.

        The strips run from the frame, which lies just outside the winding, toward the centre, across the traces
        above them, and stop a slot short of the diagonals. The other three triangles are the same turned by
        quarter turns.
        """
        reach = self.outer_um / 2
        strips = []
        count = int(reach // SHIELD_PITCH_UM)
        for index in range(-count, count + 1):
            centre = index * SHIELD_PITCH_UM
            length = reach - abs(centre) - SHIELD_STRIP_UM / 2 - SHIELD_SLOT_UM
            if length >= SHIELD_STRIP_UM:
                strips.append((centre, length))
        return strips


def check(geometry, min_width_um=4.0, min_spacing_um=2.0):
    if geometry.turns < 1:
        raise SpiralError(f"{geometry}: a spiral needs at least one turn")
    if geometry.width_um < max(min_width_um, LEAST_WIDTH) or geometry.spacing_um < max(min_spacing_um, MET5_SPACE):
        raise SpiralError(f"{geometry}: width and spacing must be at least {max(min_width_um, LEAST_WIDTH)} and "
                          f"{max(min_spacing_um, MET5_SPACE)} um")
    if geometry.inner_um <= max(geometry.width_um, geometry.spacing_um):
        raise SpiralError(f"{geometry}: the turns do not fit, the inner size is {geometry.inner_um:g} um and must exceed "
                          f"the width and the spacing, so that the last side and the underpass's via fit inside")


# INDUCTANCE

def inductance(geometry):
    """L in henry by the current-sheet expression."""
    outer, inner = geometry.outer_um * 1e-6, geometry.inner_um * 1e-6
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    return MU0 * geometry.turns ** 2 * average * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill ** 2)


def inductance_wheeler(geometry):
    """L in henry by the modified Wheeler expression, the second closed form."""
    outer, inner = geometry.outer_um * 1e-6, geometry.inner_um * 1e-6
    average, fill = (outer + inner) / 2, (outer - inner) / (outer + inner)
    return K1 * MU0 * geometry.turns ** 2 * average / (1 + K2 * fill)


# RESISTANCE

def warmed(value, coefficients, celsius):
    """A kit sheet resistance at celsius, from its tc1 and tc2 about the kit's tref."""
    tc1, tc2 = coefficients
    rise = celsius - REFERENCE_C
    return value * (1 + tc1 * rise + tc2 * rise ** 2)


def sheets_at(sheet, celsius):
    """Each metal's sheet at celsius by its own coefficients."""
    return {metal: warmed(value, COEFFICIENTS[metal], celsius) for metal, value in sheet.items()}


def stack_sheet(sheet):
    """met4 and met5 in parallel, joined by via4 along the whole trace."""
    return 1 / (1 / sheet["met4"] + 1 / sheet["met5"])


def crowding_per_sheet(geometry):
    """fcrit over the stack's sheet resistance, in Hz per ohm: fcrit = 3.1 (W + S) Rsheet / (2 pi mu0 W^2)."""
    width, spacing = geometry.width_um * 1e-6, geometry.spacing_um * 1e-6
    return CROWDING_SPAN * (width + spacing) / (2 * math.pi * MU0 * width ** 2)


def critical_frequency(geometry, sheet=TYPICAL, celsius=ROOM_C):
    """fcrit on the stack's sheet at celsius.

    fcrit goes as the metal's resistivity, so it rises with the sheet when the winding warms and the crowding term
    falls.
    """
    return crowding_per_sheet(geometry) * stack_sheet(sheets_at(sheet, celsius))


def winding_squares(geometry):
    return geometry.length_um / geometry.width_um


def underpass_squares(geometry):
    return geometry.underpass_um / geometry.width_um


def winding_resistance(geometry, frequency_hz=0.0, sheet=TYPICAL, celsius=ROOM_C):
    """The winding and P lead on the stack at celsius, with the crowding term at frequency_hz."""
    direct = stack_sheet(sheets_at(sheet, celsius)) * winding_squares(geometry)
    return direct * (1 + CROWDING * (frequency_hz / critical_frequency(geometry, sheet, celsius)) ** 2)


def underpass_resistance(geometry, sheet=TYPICAL, celsius=ROOM_C):
    return sheets_at(sheet, celsius)["met3"] * underpass_squares(geometry)


def series_resistance(geometry, frequency_hz=0.0, sheet=TYPICAL, celsius=ROOM_C):
    return winding_resistance(geometry, frequency_hz, sheet, celsius) + underpass_resistance(geometry, sheet, celsius)


# PLATE AND SHIELD

def open_edge_um(geometry):
    """Edges with no turn beside them: outside the first turn, along the frame, and inside the last."""
    return 4 * (geometry.outer_um + geometry.inner_um)


def plate_capacitance(geometry):
    """The winding to the shield, its frame and the substrate between the strips, by area and by edge.

    An edge that faces the next turn 2 um away couples about a fifth of what an open edge does, since the turn
    beside it shields its fringe field. The leads' crossings over the frame are left out.
    """
    if geometry.turns > 1 and geometry.spacing_um != CALIBRATED_SPACING_UM:
        raise SpiralError(f"{geometry}: the facing edges' capacitance is known at {CALIBRATED_SPACING_UM:g} um spacing only")
    facing = 2 * geometry.length_um - open_edge_um(geometry)
    edges = open_edge_um(geometry) * OPEN_EDGE + 4 * geometry.outer_um * FRAME_EDGE + facing * FACING_EDGE
    return geometry.length_um * geometry.width_um * PLATE_AREA + edges


def shield_resistance(geometry):
    """Series resistance of the shield seen by one half plate, strips and frame.

    Each strip is tied to the frame at its outer end and takes plate current evenly along the part that the turns
    cover, out to the winding's inner edge. A strip of resistance r per um covered over c carries J c and
    dissipates J^2 r c^3 / 3, so the strips together show (r / 3) sum(c^3) / sum(c)^2. The frame takes the
    strips' current evenly along each half, from the cut to the tab, and its halves are in parallel. Each half
    plate has half of the strips and half of the current, so it sees twice the whole.
    """
    band = (geometry.outer_um - geometry.inner_um) / 2
    covered = [min(length, band) for _, length in geometry.shield_strips()] * 4
    per_um = SHIELD_SHEET / SHIELD_STRIP_UM
    strips = per_um / 3 * sum(c ** 3 for c in covered) / sum(covered) ** 2
    half_frame = FRAME_SHEET * 2 * (geometry.outer_um + SHIELD_FRAME_UM) / SHIELD_FRAME_UM
    return 2 * (strips + half_frame / 3 / 2)


# MODEL

@dataclasses.dataclass(frozen=True)
class Model:
    """Pi model: L and series R between the ports, half the plate at each port through the shield's resistance."""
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


def model(geometry, frequency_hz=0.0, sheet=TYPICAL, min_width_um=4.0, min_spacing_um=2.0, celsius=ROOM_C):
    """The pi model with the series R at frequency_hz (crowding in), the given sheet resistances and celsius."""
    check(geometry, min_width_um, min_spacing_um)
    return Model(geometry, inductance(geometry), series_resistance(geometry, frequency_hz, sheet, celsius),
                 plate_capacitance(geometry), shield_resistance(geometry))


def check_resonance(one, target_hz, ratio=2.0):
    """A spiral resonating with one port grounded below ratio times the target frequency is refused."""
    resonance = one.self_resonance_hz()
    if resonance < ratio * target_hz:
        raise SpiralError(f"{one.geometry}: self-resonance {resonance / 1e6:.1f} MHz is under {ratio:g} times the "
                          f"target of {target_hz / 1e6:g} MHz")
    return resonance


def figures(geometry, frequency_hz, celsius=ROOM_C):
    """What the sizing report prints: L, R typical and high with and without crowding, C, Q and self-resonance, all
    at celsius."""
    typical = model(geometry, frequency_hz, TYPICAL, celsius=celsius)
    high = series_resistance(geometry, frequency_hz, HIGH, celsius)
    return {"inductance_nh": typical.inductance_h * 1e9,
            "resistance_dc_ohm": series_resistance(geometry, 0.0, TYPICAL, celsius),
            "resistance_ohm": typical.resistance_ohm,
            "resistance_high_dc_ohm": series_resistance(geometry, 0.0, HIGH, celsius),
            "resistance_high_ohm": high,
            "critical_mhz": critical_frequency(geometry, TYPICAL, celsius) / 1e6,
            "capacitance_pf": typical.capacitance_f * 1e12, "shield_ohm": typical.shield_ohm,
            "quality": typical.quality(frequency_hz),
            "quality_high": 2 * math.pi * frequency_hz * typical.inductance_h / high,
            "self_resonance_mhz": typical.self_resonance_hz() / 1e6,
            "length_um": geometry.length_um, "underpass_um": geometry.underpass_um, "inner_um": geometry.inner_um}


def spice_values(geometry, frequency_hz, resistance_scale=1.0):
    """The numbers that the spiral model's SPICE text combines with the kit's sheet and temperature parameters."""
    check(geometry, LEAST_WIDTH, MET5_SPACE)
    return {"inductance_nh": inductance(geometry) * 1e9,
            "winding_squares": winding_squares(geometry), "underpass_squares": underpass_squares(geometry),
            "crowding_per_sheet": crowding_per_sheet(geometry), "frequency_hz": frequency_hz,
            "half_plate_pf": plate_capacitance(geometry) / 2 * 1e12, "shield_ohm": shield_resistance(geometry),
            "resistance_scale": resistance_scale}
