import math

import numpy as np
import pytest

from conftest import need
from snevo import pole

# THE TANK, L = 20 nH, C = 20 pF, R = 500 ohm near 252 MHz
INDUCTANCE = 20e-9
CAPACITANCE = 20e-12
RESISTANCE = 500.0
FREQUENCY = np.linspace(0.6, 1.4, pole.POINTS) * 250e6


def tank(frequency_hz, inductance, capacitance, resistance):
    """Impedance of a parallel RLC."""
    s = 2j * math.pi * np.asarray(frequency_hz)
    return 1 / (1 / resistance + s * capacitance + 1 / (s * inductance))


def tank_pole(inductance, capacitance, resistance):
    """Root with positive frequency of C s^2 + s / R + 1 / L."""
    roots = np.roots([capacitance, 1 / resistance, 1 / inductance])
    return complex(roots[np.argmax(roots.imag)])


def hand_pole(inductance, capacitance, resistance):
    """-1/(2RC) + j sqrt(1/(LC) - 1/(2RC)^2)."""
    sigma = 1 / (2 * resistance * capacitance)
    return complex(-sigma, math.sqrt(1 / (inductance * capacitance) - sigma ** 2))


def test_tank_pole_against_a_hand_calculation():
    """1/(2RC) = 1/(2 * 500 * 20e-12) = 5e7 and sqrt(1/(LC) - 5e7^2) = sqrt(2.5e18 - 2.5e15) = 1.5803481e9."""
    assert tank_pole(INDUCTANCE, CAPACITANCE, RESISTANCE) == pytest.approx(complex(-5e7, 1.5803480629e9), rel=1e-9)
    assert tank_pole(INDUCTANCE, CAPACITANCE, -RESISTANCE) == pytest.approx(complex(5e7, 1.5803480629e9), rel=1e-9)
    assert hand_pole(INDUCTANCE, CAPACITANCE, RESISTANCE) == pytest.approx(complex(-5e7, 1.5803480629e9), rel=1e-9)


# FIT OF AN IMPEDANCE

def assert_close(found, wanted, share):
    """Both parts of a pole within a share of their own size."""
    assert found.real == pytest.approx(wanted.real, rel=share)
    assert found.imag == pytest.approx(wanted.imag, rel=share)


@pytest.mark.parametrize("resistance", [RESISTANCE, -RESISTANCE], ids=["decaying", "growing"])
def test_fit_recovers_the_tank_pole(resistance):
    found = pole.fit_pole(FREQUENCY, tank(FREQUENCY, INDUCTANCE, CAPACITANCE, resistance))
    assert_close(found, tank_pole(INDUCTANCE, CAPACITANCE, resistance), 1e-3)


@pytest.mark.parametrize("background", [
    lambda frequency: 5.0,
    lambda frequency: 100 / (1 + 1j * frequency / 3e9),
    lambda frequency: tank(frequency, 5e-9, 2e-12, 300),
], ids=["series resistance", "far real pole", "far resonance"])
def test_fit_holds_with_a_background(background):
    impedance = tank(FREQUENCY, INDUCTANCE, CAPACITANCE, RESISTANCE) + background(FREQUENCY)
    assert_close(pole.fit_pole(FREQUENCY, impedance), tank_pole(INDUCTANCE, CAPACITANCE, RESISTANCE), 1e-2)


@pytest.mark.parametrize("impedance", [
    np.full(len(FREQUENCY), 500 + 0j),
    500 / (1 + 2j * math.pi * FREQUENCY * 500 * 1e-12),
    tank(FREQUENCY, INDUCTANCE, CAPACITANCE, 5.0),
    tank(FREQUENCY, INDUCTANCE, 4 * CAPACITANCE, RESISTANCE),
    np.zeros(len(FREQUENCY), complex),
], ids=["resistor", "low-pass", "overdamped tank", "resonance below the band", "zero"])
def test_fit_without_a_resonance_in_band_fails(impedance):
    with pytest.raises(pole.PoleError):
        pole.fit_pole(FREQUENCY, impedance)


# POLE-ZERO LOGS

GROWING = "pole(3) = 3.4404111890e+08,1.4386895330e+09\npole(4) = 3.4404111890e+08,-1.438689533e+09\n"
DECAYING = "pole(5) = -2.000000000e+07,1.6000000000e+09\npole(6) = -2.000000000e+07,-1.600000000e+09\n"
OUTSIDE = "pole(1) = 9.0000000000e+08,1.0000000000e+08\npole(2) = 9.0000000000e+08,-1.000000000e+08\n"
BAND = (200e6, 300e6)


@pytest.mark.parametrize("order", [(OUTSIDE, GROWING, DECAYING), (OUTSIDE, DECAYING, GROWING)])
def test_parse_takes_the_in_band_pole_with_the_largest_real_part(order):
    text = "No. of Data Rows : 1\n" + "".join(order) + "Note: Simulation executed from .control section\n"
    assert pole.parse_poles(text, BAND) == complex(3.4404111890e8, 1.4386895330e9)


LIMIT = "Warning: Pole-zero iteration limit reached; giving up after 331 trials\n"
ABERRATIONS = "Warning: Pole-zero converging to numerical aberrations; giving up after 90 trials\n"


def test_poles_printed_before_the_trial_limit_stand():
    assert pole.parse_poles(f"{GROWING}{LIMIT}", BAND) == complex(3.4404111890e8, 1.4386895330e9)


@pytest.mark.parametrize("text", [LIMIT, OUTSIDE + LIMIT, GROWING + ABERRATIONS, ABERRATIONS],
                         ids=["limit alone", "limit with none in band", "aberrations with a pole", "aberrations alone"])
def test_parse_gives_none_where_ngspice_found_no_pole(text):
    assert pole.parse_poles(text, BAND) is None


@pytest.mark.parametrize("text", [
    "pole(1) = -2.0e+07,fault\n",
    "pole(1) = -2.0e+07, 1.6e+09\n" + GROWING,
    "pole(1) = nan,1.6e+09\n",
    "No. of Data Rows : 1\nNote: Simulation executed from .control section\n",
    OUTSIDE,
], ids=["word", "space", "not finite", "nothing", "none in band"])
def test_parse_of_a_garbled_log_fails(text):
    with pytest.raises(pole.PoleError):
        pole.parse_poles(text, BAND)


# WRDATA FILES

def write_data(path, frequency, first, second):
    """A wrdata table of v(g1) and v(g2), each vector after its own frequency column."""
    columns = [frequency, first.real, first.imag, frequency, second.real, second.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def test_read_gives_the_difference_of_the_gates(tmp_path):
    impedance = tank(FREQUENCY, INDUCTANCE, CAPACITANCE, RESISTANCE)
    path = write_data(tmp_path / "impedance.data", FREQUENCY, impedance / 2, -impedance / 2)
    frequency, found = pole.read_impedance(path, len(FREQUENCY))
    assert frequency == pytest.approx(FREQUENCY, rel=1e-10)
    assert found == pytest.approx(impedance, rel=1e-9)


def test_read_of_a_missing_short_or_broken_file_fails(tmp_path):
    impedance = tank(FREQUENCY, INDUCTANCE, CAPACITANCE, RESISTANCE)
    with pytest.raises(pole.PoleError, match="no impedance data"):
        pole.read_impedance(tmp_path / "missing.data", len(FREQUENCY))

    (tmp_path / "empty.data").write_text("")
    with pytest.raises(pole.PoleError, match="is empty"):
        pole.read_impedance(tmp_path / "empty.data", len(FREQUENCY))

    short = write_data(tmp_path / "short.data", FREQUENCY[:-1], impedance[:-1], -impedance[:-1])
    with pytest.raises(pole.PoleError, match="not the 400 asked"):
        pole.read_impedance(short, len(FREQUENCY))

    broken = impedance.copy()
    broken[7] = complex(math.nan, 1.0)
    path = write_data(tmp_path / "broken.data", FREQUENCY, broken, -impedance)
    with pytest.raises(pole.PoleError, match="not finite"):
        pole.read_impedance(path, len(FREQUENCY))


# THE TANK IN NGSPICE

# Give each gate 1 fF to ground as well, so the tank has as many poles as its matrix has rows and ngspice's search
# ends without a warning. The 1 fF and the 1 Gohm legs move the pole by less than 1e-4 of its size.
TANK_DECK = """R1 g1 g2 500
L1 g1 g2 20n
C1 g1 g2 20p
Rg1 g1 0 1g
Rg2 g2 0 1g
Cg1 g1 0 1f
Cg2 g2 0 1f"""


def test_both_methods_find_the_tank_pole_in_ngspice(tmp_path):
    need("ngspice")
    wanted = hand_pole(INDUCTANCE, CAPACITANCE, RESISTANCE)
    zero = pole.zero_pole(TANK_DECK, "tt", 0.1, tmp_path / "zero", BAND)
    fitted = pole.impedance_pole(TANK_DECK, "tt", 0.1, tmp_path / "impedance", 250e6)
    assert zero is not None
    assert_close(zero, wanted, 5e-3)
    assert_close(fitted, wanted, 5e-3)
