"""Vdd(min) of one sizing at one corner: (C7) solved for the supply, with gms and gmd from the ACM model at the ring's
DC operating point and the spiral models' losses at the frequency of (C4).

Each gate sits on the other stage's drain through L2, so in DC both sit at VDD less the stage current's drop through
L1 and the tile's strap and drain leads, VG = VD = VDD - I R. Every figure below takes its bias there.

Beside it stand the lossless (13) and (C9), and the ring's small-signal network, a second calculation that adds
what the paper's stage of Fig. 4 leaves out: the drain node's capacitance, each gate's capacitance to its own
drain, L1's series loss in place of its parallel image, and the gate load's conductance.
"""

import dataclasses
import functools
import math

from scipy.optimize import brentq

from . import device, spiral, theory

# SUPPLY SEARCH
SEARCH_FROM_V = 0.001
SEARCH_TO_V = 0.5
SEARCH_STEP_V = 0.002
ITERATIONS = 8

# OPERATING POINT, safeguarded Newton on VG = VD in [0, VDD]
OPERATING_ITERATIONS = 60
OPERATING_TOLERANCE_V = 1e-9
OPERATING_FLOOR_V = 1e-3


@dataclasses.dataclass(frozen=True)
class Stage:
    """One stage of the ring. gate_f is the paper's C, with cgd in it, and drain_f the spiral plates on the drain.
    gate_drain_f (the stage's cgd) and load_s (the gate load's conductance) are in farad and siemens, and supply_ohm
    the DC resistance from the supply to the drain."""
    finger: device.Parameters
    fingers: int
    l1: spiral.Model
    l2: spiral.Model
    gate_f: float
    drain_f: float
    gate_drain_f: float
    load_s: float
    supply_ohm: float = 0.0

    def bias(self, vdd, start=None):
        """VG = VD of the stage at the supply vdd, in V."""
        return operating_voltage(self, vdd, start)

    def operating_point(self, vdd):
        """{gate and drain in mV, stage current in uA, drop in mV} at vdd; a point under the floor fails."""
        voltage = self.bias(vdd)
        if voltage < OPERATING_FLOOR_V:
            raise theory.TheoryError(
                f"at {vdd * 1e3:g} mV the drop through {self.supply_ohm:g} ohm leaves {voltage * 1e3:.3g} mV on the "
                f"drains, under the floor of {OPERATING_FLOOR_V * 1e3:g} mV: no operating point of the ring")
        return {"gate_drain_mv": voltage * 1e3, "stage_current_ua": self.current(vdd) * 1e6,
                "drop_mv": (vdd - voltage) * 1e3}

    def current(self, vdd):
        """The stage's drain current at its operating point, in A."""
        voltage = self.bias(vdd)
        return self.fingers * self.finger.currents(voltage, 0.0, voltage)[0]

    def transconductances(self, vdd):
        """(gms, gmd) of the stage at its operating point, VS = 0."""
        voltage = self.bias(vdd)
        _, source, drain = self.finger.currents(voltage, 0.0, voltage)
        return self.fingers * source, self.fingers * drain

    def plate_loss(self, omega):
        """Parallel conductance of the half plates through the shield, (at the drain, at the gate)."""
        half = {name: (one.capacitance_f / 2) ** 2 * one.shield_ohm for name, one in (("l1", self.l1), ("l2", self.l2))}
        return omega ** 2 * (half["l1"] + half["l2"]), omega ** 2 * half["l2"]

    def losses(self, omega):
        """(G_P1, R_S2) at omega. The gate node's parallel losses (load and plate) move into R_S2 in series form."""
        drain_plate, gate_plate = self.plate_loss(omega)
        gp1 = theory.parallel_conductance(self.l1.resistance_ohm, self.l1.inductance_h, omega) + drain_plate
        rs2 = self.l2.resistance_ohm + (self.load_s + gate_plate) / (omega * self.gate_f) ** 2
        return gp1, rs2

    def omega_c4(self, vdd):
        """(C4), computed once a stage and supply."""
        return omega_c4(self, vdd)

    def iterate_c4(self, vdd):
        """(C4), iterated, since G_P1 and R_S2 depend on the frequency."""
        _, gmd = self.transconductances(vdd)
        omega = 2 * math.pi * theory.frequency_c5(self.l1.inductance_h, self.l2.inductance_h, self.gate_f)
        for _ in range(ITERATIONS):
            gp1, rs2 = self.losses(omega)
            omega = theory.omega_c4(self.l1.inductance_h, self.l2.inductance_h, self.gate_f, rs2, gmd, gp1)
        return omega

    def margin_c7(self, vdd):
        """gms/gmd over what (C7) asks for, less one."""
        gms, gmd = self.transconductances(vdd)
        omega = self.omega_c4(vdd)
        gp1, rs2 = self.losses(omega)
        asked = theory.ratio_c7(self.finger.n, gmd, gp1, rs2, self.l1.inductance_h, self.l2.inductance_h, self.gate_f, omega)
        return gms / gmd / asked - 1

    def pole(self, vdd):
        """The network's differential-mode pole at vdd, with the plate losses taken at its own frequency."""
        gms, gmd = self.transconductances(vdd)
        omega = self.omega_c4(vdd)
        for _ in range(ITERATIONS):
            drain_plate, gate_plate = self.plate_loss(omega)
            pole = theory.ring_pole((gms - gmd) / self.finger.n, gmd, drain_plate, self.l1.inductance_h,
                                    self.l2.inductance_h, self.l2.resistance_ohm, self.gate_f - self.gate_drain_f,
                                    self.drain_f, self.load_s + gate_plate, self.l1.resistance_ohm, self.gate_drain_f)
            omega = pole.imag
        return pole

    def margin_network(self, vdd):
        """Growth rate of the network's pole over its magnitude."""
        pole = self.pole(vdd)
        return pole.real / abs(pole)


@functools.lru_cache(maxsize=4096)
def omega_c4(stage, vdd):
    """The stage's (C4) frequency, kept, since the margin, the pole and the search's crowding term all ask for it."""
    return stage.iterate_c4(vdd)


@functools.lru_cache(maxsize=4096)
def operating_voltage(stage, vdd, start=None):
    """V + R I(V) = vdd solved for V within [0, vdd], from start (vdd if none). Each step is Newton's where it lands
    inside the bracket and a halving where it does not, so the iteration converges from either side."""
    resistance = stage.supply_ohm
    if resistance < 0 or vdd <= 0:
        raise theory.TheoryError(f"no operating point at {vdd!r} V with {resistance!r} ohm")
    low, high = 0.0, vdd
    voltage = vdd if start is None else min(max(start, low), high)
    for _ in range(OPERATING_ITERATIONS):
        drain, source, reverse = stage.finger.currents(voltage, 0.0, voltage)
        miss = voltage + resistance * stage.fingers * drain - vdd
        if abs(miss) <= OPERATING_TOLERANCE_V:
            return voltage
        if miss > 0:
            high = voltage
        else:
            low = voltage

        # dI/dV along VG = VD is gm + gmd
        slope = 1 + resistance * stage.fingers * ((source - reverse) / stage.finger.n + reverse)
        step = voltage - miss / slope
        voltage = step if low < step < high else (low + high) / 2
    raise theory.TheoryError(f"the operating point at {vdd * 1e3:g} mV with {resistance:g} ohm did not settle within "
                             f"{OPERATING_TOLERANCE_V * 1e3:g} mV in {OPERATING_ITERATIONS} iterations")


def lowest_supply(margin):
    """The lowest supply on the search grid from which margin turns positive, refined; inf where it never does."""
    steps = round((SEARCH_TO_V - SEARCH_FROM_V) / SEARCH_STEP_V)
    low = SEARCH_FROM_V
    if margin(low) > 0:
        raise theory.TheoryError(f"start-up is predicted already at {low * 1e3:g} mV, below any supply the method holds for")
    for step in range(1, steps + 1):
        high = SEARCH_FROM_V + step * SEARCH_STEP_V
        if margin(high) > 0:
            return brentq(margin, low, high, xtol=1e-7)
        low = high
    return math.inf


def millivolts(volts):
    """A supply in mV for the record, None where start-up is never predicted."""
    return volts * 1e3 if math.isfinite(volts) else None


def figures(stage, vdd, celsius):
    """Predicted supplies in mV (None where start-up is never predicted), and frequencies at vdd."""
    phi_t = theory.thermal_voltage(celsius)
    n, l1, l2 = stage.finger.n, stage.l1.inductance_h, stage.l2.inductance_h
    pole = stage.pole(vdd)
    return stage.operating_point(vdd) | {
        "vdd_min_c7_mv": millivolts(lowest_supply(stage.margin_c7)),
        "vdd_min_13_mv": theory.vdd_min_esilro(n, l1, l2, phi_t) * 1e3,
        "vdd_min_c9_mv": theory.vdd_min_c9(n, l1, l2, phi_t) * 1e3,
        "vdd_min_network_mv": millivolts(lowest_supply(stage.margin_network)),
        "frequency_c4_mhz": stage.omega_c4(vdd) / (2e6 * math.pi),
        "frequency_pole_mhz": pole.imag / (2e6 * math.pi),
        "growth_pole_per_us": pole.real * 1e-6,
    }
