"""Closed forms of "On the Minimum Supply Voltage for MOSFET Oscillators", as plain functions of numbers.

Equation numbers are the paper's. Supplies and thermal voltages are in volts, conductances in siemens, inductances
in henry, capacitances in farad, resistances in ohm and frequencies in hertz.
"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class TheoryError(ValueError):
    """Inputs outside the range where a closed form holds."""


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def _positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise TheoryError(f"{name} must be positive, not {value!r}")


# SECTION I, THE CMOS INVERTER

def vdd_min_inverter(n, phi_t):
    """(1): the lowest supply at which the inverter's midpoint gain reaches one."""
    _positive(n=n, phi_t=phi_t)
    return 2 * phi_t * math.log(1 + n)


# SECTION II, THE INDUCTIVE-LOAD RING

def vdd_min_ilro(n, phi_t, gp=0.0, gmd=1.0):
    """(7): the lossy inductive-load ring, with inductor loss gp against the drain transconductance gmd."""
    _positive(n=n, phi_t=phi_t, gmd=gmd)
    return phi_t * math.log(1 + n * (1 + gp / gmd))


def vdd_min_gain(n, gain, phi_t):
    """(9): the supply at which the triode stage in weak inversion reaches the voltage gain asked for."""
    _positive(n=n, gain=gain, phi_t=phi_t)
    return phi_t * math.log(1 + n * gain)


# SECTION III AND APPENDIX C, THE ENHANCED-SWING RING

def vdd_min_esilro(n, l1, l2, phi_t):
    """(13): (9) with the gain L1 / (L1 + L2) of (12) that the L2 step-up leaves to the transistor."""
    _positive(l1=l1, l2=l2)
    return vdd_min_gain(n, l1 / (l1 + l2), phi_t)


def ratio_c8(n, l1, l2):
    """(C8): the gms/gmd that lossless inductors ask for at the frequency of (C5)."""
    _positive(n=n, l1=l1, l2=l2)
    return 1 + n * l1 / (l1 + l2)


def vdd_min_c9(n, l1, l2, phi_t):
    """(C9): (C8) turned into a drain-source voltage by the weak-inversion ratio (6)."""
    _positive(phi_t=phi_t)
    return phi_t * math.log(ratio_c8(n, l1, l2))


def ratio_c7(n, gmd, gp1, rs2, l1, l2, c, omega):
    """(C7): the gms/gmd that start-up asks for, with L1's parallel loss gp1 and L2's series loss rs2."""
    _positive(n=n, gmd=gmd, l1=l1, l2=l2, c=c, omega=omega)
    detune = 1 - l2 * c * omega ** 2
    return 1 + n * detune + n / gmd * (gp1 * detune + rs2 * c / l1)


def vdd_min_c7(n, gmd, gp1, rs2, l1, l2, c, omega, phi_t):
    """(C7) turned into a supply by the weak-inversion ratio (6), for a gmd held fixed; a lower bound, since the
    triode device at the supply is in moderate inversion and its gms/gmd grows slower than (6)."""
    return phi_t * math.log(ratio_c7(n, gmd, gp1, rs2, l1, l2, c, omega))


def omega_c4(l1, l2, c, rs2, gmd, gp1):
    """(C4): the angular frequency at which one stage turns the phase by pi, in rad/s."""
    _positive(l1=l1, l2=l2, c=c)
    return 1 / math.sqrt((l1 + l2 + l1 * rs2 * (gmd + gp1)) * c)


def frequency_c4(l1, l2, c, rs2, gmd, gp1):
    return omega_c4(l1, l2, c, rs2, gmd, gp1) / (2 * math.pi)


def frequency_c5(l1, l2, c):
    """(C5): (C4) for lossless inductors."""
    return frequency_c4(l1, l2, c, 0.0, 0.0, 0.0)


def parallel_conductance(rs, inductance, omega):
    """A series loss rs of an inductor seen as a parallel conductance at omega, for a high Q."""
    return rs / (omega * inductance) ** 2


def stage_transfer(s, gm, gmd, gp1, l1, l2, rs2, c):
    """(C1): vout / vin of the stage of Fig. 4 at the complex frequency s."""
    _positive(l1=l1, l2=l2, c=c)
    return -gm / (s * c + (gmd + gp1 + 1 / (s * l1)) * (l2 * c * s ** 2 + rs2 * c * s + 1))


def ring_determinant(s, gm, gmd, gp1, l1, l2, rs2, c, cd=0.0, gout=0.0, rs1=0.0, cgd=0.0):
    """Determinant of the two-stage ring's nodal equations in its differential mode, with G2 = -G1 and D2 = -D1.

    The unknowns are the drain and gate voltages of one stage. It adds what the stage of Fig. 4 leaves out: cd
    (drain node capacitance), gout (gate node conductance), rs1 (L1's series loss) and cgd (each gate's capacitance
    to its own drain). With those at zero it vanishes exactly where stage_transfer(s) = -1.
    """
    _positive(l1=l1, l2=l2, c=c)
    return _determinant(s, gm, gmd, gp1, l1, l2, rs2, c, cd, gout, rs1, cgd)


def _determinant(s, gm, gmd, gp1, l1, l2, rs2, c, cd, gout, rs1, cgd):
    coupling = 1 / (s * l2 + rs2)
    drain = gmd + gp1 + 1 / (s * l1 + rs1) + s * cd + s * cgd + coupling
    gate = s * c + gout + s * cgd + coupling
    return drain * gate - (gm - s * cgd + coupling) * (coupling - s * cgd)


def ring_pole(gm, gmd, gp1, l1, l2, rs2, c, cd=0.0, gout=0.0, rs1=0.0, cgd=0.0):
    """The complex frequency s of the ring's differential mode, a zero of ring_determinant near the axis.

    Its real part is the small-signal growth rate and its imaginary part the angular frequency while the ring grows.
    Newton's method starts on the imaginary axis at the lossless frequency of (C5).
    """
    _positive(l1=l1, l2=l2, c=c)
    values = (gm, gmd, gp1, l1, l2, rs2, c, cd, gout, rs1, cgd)
    s = 2j * math.pi * frequency_c5(l1, l2, c)
    for _ in range(60):
        step = abs(s) * 1e-7
        miss = _determinant(s, *values)
        slope = (_determinant(s + step, *values) - _determinant(s - step, *values)) / (2 * step)
        s -= miss / slope
        if abs(miss / slope) < 1e-9 * abs(s):
            return s
    raise TheoryError(f"no pole of the ring's differential mode near {s:.4g}")


# SECTION IV AND APPENDIX D, THE ENHANCED-SWING COLPITTS

def esco_u(c1, c2, l1, l2):
    """(17)."""
    _positive(c1=c1, c2=c2, l1=l1, l2=l2)
    return (1 + c2 / c1 - l1 / l2) / 2


def esco_gain(c1, c2, l1, l2):
    """(16): the drain to source voltage ratio a."""
    u = esco_u(c1, c2, l1, l2)
    return u + math.sqrt(u ** 2 + l1 / l2)


def esco_gain_optimum(g1, g2, gmd):
    """(24): the a that asks the least gms of (23)."""
    if g1 + gmd <= 0 or g1 < 0 or g2 < 0 or gmd < 0:
        raise TheoryError(f"conductances must not be negative and g1 + gmd must be positive: {g1}, {g2}, {gmd}")
    return 1 + math.sqrt((g1 + g2) / (g1 + gmd))


def esco_gms_required(a, gmd, g1, g2):
    """(23): the least source transconductance for start-up at gain a."""
    if not a > 1:
        raise TheoryError(f"the ESCO gain a must exceed one, not {a!r}")
    return a * gmd + a ** 2 * g1 / (a - 1) + g2 / (a - 1)


def vdd_min_esco(c1, c2, l1, l2, phi_t):
    """(29), its logarithmic form, for lossless inductors and C2 much less than C1."""
    _positive(c1=c1, c2=c2, l1=l1, l2=l2, phi_t=phi_t)
    return phi_t * math.log(1 + c2 / c1 / (1 + l1 / l2))


def esco_equivalent_capacitance(c1, c2, l1, l2):
    """(D4), the lower root: the only one at which the loop gain is positive."""
    _positive(c1=c1, c2=c2, l1=l1, l2=l2)
    ratio = l2 / l1
    return ((c1 + c2) * ratio + c1 - math.sqrt(((c1 + c2) * ratio - c1) ** 2 + 4 * ratio * c1 ** 2)) / 2


def esco_frequency(c1, c2, l1, l2):
    """(D3) with the capacitance of (D4)."""
    return 1 / (2 * math.pi * math.sqrt(l1 * esco_equivalent_capacitance(c1, c2, l1, l2)))


# CORNERS

def worst(values):
    """The key of the greatest value: the corner that asks the highest supply."""
    if not values:
        raise TheoryError("no values to pick the worst of")
    if any(not isinstance(value, (int, float)) or math.isnan(value) for value in values.values()):
        raise TheoryError(f"cannot rank {values}")
    return max(values, key=values.get)
