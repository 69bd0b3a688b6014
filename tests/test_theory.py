import math

import numpy as np
import pytest

from conftest import need
from snevo import models, theory

# One stage of the size of the first core: 12.8 nH and 46.6 nH, 5 pF a gate
L1, L2, C = 12.8e-9, 46.6e-9, 5e-12
RS2, GMD, GP1, N = 15.5, 13.7e-3, 0.5e-3, 1.14


# SECTION I AND II

def test_inverter_minimum_supply_at_300_kelvin():
    # 2 x 25.85 mV x ln 2 = 35.8 mV, the paper's 36 mV
    assert theory.vdd_min_inverter(1, theory.thermal_voltage(300 - 273.15)) == pytest.approx(0.036, abs=0.5e-3)


def test_lossless_ring_needs_half_the_inverter_supply():
    phi_t = theory.thermal_voltage(27)
    assert theory.vdd_min_ilro(1.2, phi_t) == pytest.approx(theory.vdd_min_inverter(1.2, phi_t) / 2)
    assert theory.vdd_min_ilro(1.2, phi_t, gp=1e-3, gmd=1e-3) == pytest.approx(phi_t * math.log(1 + 2.4))
    assert theory.vdd_min_gain(1.2, 1.0, phi_t) == pytest.approx(theory.vdd_min_ilro(1.2, phi_t))


# SECTION III AND APPENDIX C

@pytest.mark.parametrize("n, l1, l2", [(1.0, 10e-9, 90e-9), (1.14, L1, L2), (1.5, 50e-9, 5e-9)])
def test_13_equals_c9(n, l1, l2):
    phi_t = theory.thermal_voltage(27)
    assert theory.vdd_min_esilro(n, l1, l2, phi_t) == pytest.approx(theory.vdd_min_c9(n, l1, l2, phi_t), rel=1e-12)


def test_c7_without_losses_reduces_to_c8():
    omega = 2 * math.pi * theory.frequency_c5(L1, L2, C)
    assert theory.ratio_c7(N, GMD, 0.0, 0.0, L1, L2, C, omega) == pytest.approx(theory.ratio_c8(N, L1, L2), rel=1e-12)


def test_c7_as_a_supply():
    phi_t = theory.thermal_voltage(27)
    omega = 2 * math.pi * theory.frequency_c5(L1, L2, C)
    lossless = theory.vdd_min_c7(N, GMD, 0.0, 0.0, L1, L2, C, omega, phi_t)
    assert lossless == pytest.approx(theory.vdd_min_c9(N, L1, L2, phi_t), rel=1e-12)
    # With R_S2 alone: 1 + n (1 - L2 C w^2) + n R_S2 C / (gmd L1) = 1.2457 + 0.5038 at these values
    lossy = theory.vdd_min_c7(N, GMD, 0.0, RS2, L1, L2, C, omega, phi_t)
    assert lossy == pytest.approx(phi_t * math.log(1.2457 + 1.14 * 15.5 * 5e-12 / (13.7e-3 * 12.8e-9)), rel=1e-4)


def test_c7_losses_raise_the_ratio():
    omega = theory.omega_c4(L1, L2, C, RS2, GMD, GP1)
    lossless = theory.ratio_c8(N, L1, L2)
    assert theory.ratio_c7(N, GMD, GP1, 0.0, L1, L2, C, omega) > lossless
    assert theory.ratio_c7(N, GMD, 0.0, RS2, L1, L2, C, omega) > lossless


def test_c4_equals_c5_for_lossless_inductors():
    assert theory.frequency_c4(L1, L2, C, 0.0, GMD, 0.0) == pytest.approx(theory.frequency_c5(L1, L2, C), rel=1e-12)
    # 1 / (2 pi sqrt(59.4 nH x 5 pF)) = 292.0 MHz
    assert theory.frequency_c5(L1, L2, C) == pytest.approx(292.0e6, rel=1e-3)
    assert theory.frequency_c4(L1, L2, C, RS2, GMD, GP1) < theory.frequency_c5(L1, L2, C)


def test_c1_turns_pi_at_c4_and_reaches_one_at_c7():
    """At the frequency of (C4) the stage of (C1) is real; with gm set from (C7) its gain is exactly minus one."""
    omega = theory.omega_c4(L1, L2, C, RS2, GMD, GP1)
    ratio = theory.ratio_c7(N, GMD, GP1, RS2, L1, L2, C, omega)
    gm = (ratio * GMD - GMD) / N
    assert theory.stage_transfer(1j * omega, gm, GMD, GP1, L1, L2, RS2, C) == pytest.approx(-1, abs=1e-9)
    assert abs(theory.stage_transfer(1j * omega, 1.01 * gm, GMD, GP1, L1, L2, RS2, C)) > 1


def test_ring_pole_sits_on_the_axis_at_the_c7_threshold():
    omega = theory.omega_c4(L1, L2, C, RS2, GMD, GP1)
    gm = (theory.ratio_c7(N, GMD, GP1, RS2, L1, L2, C, omega) - 1) * GMD / N
    pole = theory.ring_pole(gm, GMD, GP1, L1, L2, RS2, C)
    assert pole.real == pytest.approx(0, abs=1e-6 * omega)
    assert pole.imag == pytest.approx(omega, rel=1e-9)
    assert theory.stage_transfer(pole, gm, GMD, GP1, L1, L2, RS2, C) == pytest.approx(-1, abs=1e-9)
    # 10% more gm gives a growing ring, 10% less a decaying one
    assert theory.ring_pole(1.1 * gm, GMD, GP1, L1, L2, RS2, C).real > 0
    assert theory.ring_pole(0.9 * gm, GMD, GP1, L1, L2, RS2, C).real < 0


def test_ring_pole_against_a_transient_of_the_same_linear_network(tmp_path):
    """A second simulation: the linear ring in ngspice, kicked, grows at the pole's rate and frequency."""
    need("ngspice")
    gm, cd, gout, rs1, cgd = 22e-3, 4.2e-12, 1e-4, 5.2, 0.5e-12
    pole = theory.ring_pole(gm, GMD, GP1, L1, L2, RS2, C - cgd, cd, gout, rs1, cgd)
    body = "\n".join([
        f"Gm1 d1 0 g1 0 {gm}", f"Gm2 d2 0 g2 0 {gm}",
        *(f"R{name}{k} {node}{k} 0 {1 / value}" for k in (1, 2) for name, node, value in
          (("d", "d", GMD + GP1), ("g", "g", gout))),
        *(f"L1{k} d{k} m{k} {L1}\nR1{k} m{k} 0 {rs1}" for k in (1, 2)),
        f"L21 d1 n1 {L2}", f"R21 n1 g2 {RS2}", f"L22 d2 n2 {L2}", f"R22 n2 g1 {RS2}",
        *(f"Cg{k} g{k} 0 {C - cgd}\nCd{k} d{k} 0 {cd}\nCm{k} g{k} d{k} {cgd}" for k in (1, 2)),
        "Ikick 0 g1 pulse(0 1u 0.1n 0.05n 0.05n 0.5n 1)",
        ".tran 0.01n 80n 0 0.01n", ".control", "run", "let vdiff = v(g1) - v(g2)",
        "wrdata ring.txt vdiff", ".endc"])
    models.run_deck(body, tmp_path, "ring")
    time, wave = np.loadtxt(tmp_path / "ring.txt", unpack=True)
    late = time > 20e-9
    time, wave = time[late], wave[late]
    rising = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    crossings = time[rising] - wave[rising] * (time[rising + 1] - time[rising]) / (wave[rising + 1] - wave[rising])
    peaks = [np.max(wave[a:b]) for a, b in zip(rising, rising[1:])]
    period = np.diff(crossings).mean()
    growth = np.polyfit(np.arange(len(peaks)) * period, np.log(peaks), 1)[0]
    assert 1 / period == pytest.approx(pole.imag / (2 * math.pi), rel=0.01)
    assert growth == pytest.approx(pole.real, rel=0.03)


def test_ring_determinant_on_the_paper_stage_is_the_stage_condition():
    """det = (gate admittance) x (drain admittance with the loaded L2 branch) x (1 + H), the same zeros."""
    s = complex(2e8, 1.5e9)
    values = (30e-3, GMD, GP1, L1, L2, RS2, C)
    gate = s * C + 1 / (s * L2 + RS2)
    drain = GMD + GP1 + 1 / (s * L1) + 1 / (s * L2 + RS2 + 1 / (s * C))
    expected = gate * drain * (1 + theory.stage_transfer(s, *values))
    assert theory.ring_determinant(s, *values) == pytest.approx(expected, rel=1e-9)


# SECTION IV AND APPENDIX D

def test_esco_gain_tends_to_colpitts_as_l2_grows():
    c1, c2, l1 = 1.54e-9, 440e-12, 9.8e-3
    limit = 1 + c2 / c1
    misses = [abs(theory.esco_gain(c1, c2, l1, l1 * ratio) - limit) for ratio in (1, 10, 100, 1000, 10000)]
    assert all(later < earlier for earlier, later in zip(misses, misses[1:]))
    assert misses[-1] < 1e-4


def test_esco_gain_of_the_prototype():
    # (16) and (17) with the section VI prototype: u = (1 + 0.2857 - 1) / 2 = 0.1429, a = u + sqrt(u^2 + 1) = 1.1530
    assert theory.esco_gain(1.54e-9, 440e-12, 9.8e-3, 9.8e-3) == pytest.approx(1.1530, rel=1e-4)


def test_classical_colpitts():
    g1 = 1e-3
    assert theory.esco_gain_optimum(g1, 0.0, 0.0) == 2
    assert theory.esco_gms_required(2, 0.0, g1, 0.0) == pytest.approx(4 * g1)
    # 2 is the least: both neighbours ask more
    assert theory.esco_gms_required(1.9, 0.0, g1, 0.0) > 4 * g1 < theory.esco_gms_required(2.1, 0.0, g1, 0.0)


def test_esco_optimum_minimises_23():
    g1, g2, gmd = 1e-4, 3e-4, 2e-4
    best = theory.esco_gain_optimum(g1, g2, gmd)
    least = theory.esco_gms_required(best, gmd, g1, g2)
    assert all(theory.esco_gms_required(best * factor, gmd, g1, g2) > least for factor in (0.95, 1.05))


def test_esco_minimum_supply():
    phi_t = theory.thermal_voltage(27)
    assert theory.vdd_min_esco(1e-9, 1e-10, 1e-6, 1e-6, phi_t) == pytest.approx(phi_t * math.log(1.05))


def test_d4_satisfies_d1_to_d3_at_its_own_frequency():
    c1, c2, l1, l2 = 1.54e-9, 440e-12, 9.8e-3, 9.8e-3
    omega = 2 * math.pi * theory.esco_frequency(c1, c2, l1, l2)
    c2_tank = c2 - 1 / (omega ** 2 * l2)
    equivalent = c1 * c2_tank / (c1 + c2_tank)
    assert equivalent == pytest.approx(theory.esco_equivalent_capacitance(c1, c2, l1, l2), rel=1e-9)
    assert omega ** 2 * l1 * equivalent == pytest.approx(1, rel=1e-12)
    # The paper's prototype: 112 kHz by (D3) and (D4)
    assert theory.esco_frequency(c1, c2, l1, l2) == pytest.approx(112e3, rel=0.02)


# CORNERS

@pytest.mark.parametrize("values, worst", [
    ({"tt": 45.0, "ss": 50.0, "ff": 46.0}, "ss"),
    ({"ss": 50.0, "tt": 45.0, "ff": 46.0}, "ss"),
    ({"tt": 50.0, "ss": 45.0, "ff": 46.0}, "tt"),
    ({"ff": 46.0, "ss": 45.0, "tt": 50.0}, "tt"),
    ({"tt": 45.0, "ss": math.inf}, "ss"),
])
def test_worst_corner_in_both_orders(values, worst):
    assert theory.worst(values) == worst


@pytest.mark.parametrize("values", [{}, {"tt": None}, {"tt": math.nan, "ss": 1.0}, {"tt": "45"}])
def test_worst_of_nothing_or_garbage_fails(values):
    with pytest.raises(theory.TheoryError):
        theory.worst(values)


@pytest.mark.parametrize("call", [
    lambda: theory.vdd_min_inverter(0, 0.025),
    lambda: theory.ratio_c8(1.1, 0, 1e-9),
    lambda: theory.esco_gms_required(1.0, 0, 1e-3, 0),
    lambda: theory.omega_c4(1e-9, 1e-9, -1e-12, 0, 0, 0),
])
def test_inputs_outside_the_forms_fail(call):
    with pytest.raises(theory.TheoryError):
        call()
