"""The ring's differential-mode pole as ngspice sees it, by its pole-zero analysis and by a fit of the gate impedance.

Both methods take a deck body that holds the circuit with its gate nodes g1 and g2, so a prediction can be held
against either.
"""

import cmath
import math
import re
from pathlib import Path

import numpy as np

from . import models

# IMPEDANCE SWEEP
POINTS = 400
BAND = (0.6, 1.4)
DATA = "impedance.data"

# FIT RULES
# Refuse a fit whose normalised columns are this close to dependent. A network without a resonance fits any
# denominator with a matching numerator, so its least-squares answer is arbitrary.
DEPENDENT = 1e-9

# NGSPICE CARDS
ZERO_CARDS = "Iprobe 0 g1 dc 0\n.control\npz g1 0 g1 0 cur pol\nprint all\n.endc"
IMPEDANCE_CARDS = ("Iac1 0 g1 dc 0 ac 1\nIac2 0 g2 dc 0 ac 1 180\n.control\nac lin {points} {low:.9e} {high:.9e}\n"
                   "wrdata {data} v(g1) v(g2)\n.endc")
POLE_LINE = re.compile(r"(?m)^pole\(\d+\) = (\S+),(\S+)$")
ANY_POLE_LINE = re.compile(r"(?m)^pole\(.*$")
# On the ring the search always ends at its trial limit while looking for more roots than the circuit's matrix holds.
# Muller's iteration has converged on each pole printed before that, so those stand. Aberrations void the whole log.
OUT_OF_TRIALS = re.compile(r"Pole-zero iteration limit reached")
ABERRATIONS = re.compile(r"Pole-zero converging to numerical aberrations")


class PoleError(models.ModelError):
    """A pole-zero log or impedance sweep that gives no pole."""


# POLE-ZERO ANALYSIS

def zero_pole(body, corner, vdd, folder, band_hz):
    """The in-band pole of ngspice's pole-zero analysis, or None where ngspice found none before giving up."""
    text = models.run(f"{body}\n{ZERO_CARDS}", corner, vdd, folder, name="zero_pole")
    return parse_poles(text, band_hz)


def parse_poles(text, band_hz):
    """The pole with the largest real part among those of a pz log whose frequency lies in band_hz, in rad/s.

    Returns None where ngspice warns of aberrations, or ran out of trials before it printed a pole in band.
    """
    if ABERRATIONS.search(text):
        return None
    out_of_trials = bool(OUT_OF_TRIALS.search(text))

    # Pole lines
    pairs = POLE_LINE.findall(text)
    if not pairs and out_of_trials:
        return None
    if not pairs:
        raise PoleError("ngspice printed neither poles nor a warning that it gave up")
    if len(pairs) != len(ANY_POLE_LINE.findall(text)):
        raise PoleError("a pole line of the ngspice log is not of the form pole(N) = real,imaginary")
    try:
        poles = [complex(float(real), float(imaginary)) for real, imaginary in pairs]
    except ValueError:
        raise PoleError("a pole of the ngspice log is not a pair of numbers") from None
    if not all(cmath.isfinite(pole) for pole in poles):
        raise PoleError("ngspice printed a pole that is not finite")

    # In-band choice
    low, high = (2 * math.pi * edge for edge in band_hz)
    inside = [pole for pole in poles if low <= pole.imag <= high]
    if not inside and out_of_trials:
        return None
    if not inside:
        raise PoleError(f"no pole of {poles} lies between {band_hz[0]:g} and {band_hz[1]:g} Hz")
    return max(inside, key=lambda pole: pole.real)


# IMPEDANCE FIT

def impedance_pole(body, corner, vdd, folder, centre_hz, points=POINTS):
    """The pole of a two-pole fit to the differential gate impedance over 0.6 to 1.4 times centre_hz, in rad/s."""
    low, high = (share * centre_hz for share in BAND)
    cards = IMPEDANCE_CARDS.format(points=points, low=low, high=high, data=DATA)
    models.run(f"{body}\n{cards}", corner, vdd, folder, name="impedance_pole")
    return fit_pole(*read_impedance(Path(folder) / DATA, points))


def read_impedance(path, points):
    """(frequency in Hz, v(g1) - v(g2)) of a wrdata file of a sweep of points frequencies."""
    path = Path(path)
    if not path.is_file():
        raise PoleError(f"ngspice wrote no impedance data at {path}")
    lines = path.read_text().splitlines()
    if not any(line.strip() for line in lines):
        raise PoleError(f"{path} is empty")
    try:
        table = np.loadtxt(lines, ndmin=2)
    except ValueError as problem:
        raise PoleError(f"{path} is not a table of numbers: {problem}") from None

    # Shape and values
    if table.shape[1] != 6:
        raise PoleError(f"{path} has {table.shape[1]} columns, not frequency, re and im of v(g1) and of v(g2)")
    if len(table) != points:
        raise PoleError(f"{path} holds {len(table)} frequencies, not the {points} asked")
    if not np.all(np.isfinite(table)):
        raise PoleError(f"{path} holds a value that is not finite")
    if not np.array_equal(table[:, 0], table[:, 3]):
        raise PoleError(f"{path} has different frequencies for v(g1) and v(g2)")

    return table[:, 0], (table[:, 1] + 1j * table[:, 2]) - (table[:, 4] + 1j * table[:, 5])


def fit_pole(frequency_hz, impedance):
    """The pole with positive frequency of a fit Z = (c0 + c1 x + c2 x^2 + c3 x^3) / (x^2 + b1 x + b0), in rad/s.

    Levy's linearisation multiplies out the denominator, so one linear least-squares solve on the stacked real and
    imaginary parts gives all six coefficients. x is s over the mean of |s|, to keep the columns of like size.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency_hz.shape != impedance.shape or frequency_hz.ndim != 1 or len(frequency_hz) < 3:
        raise PoleError(f"the fit needs at least 3 frequencies with one impedance each, not {impedance.shape}")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(impedance))):
        raise PoleError("the impedance data holds a value that is not finite")

    # Scaled frequency
    s = 2j * math.pi * frequency_hz
    scale = np.mean(np.abs(s))
    x = s / scale

    # Levy system
    columns = np.column_stack([-impedance, -impedance * x, np.ones_like(x), x, x ** 2, x ** 3])
    matrix = np.vstack([columns.real, columns.imag])
    product = impedance * x ** 2
    target = np.concatenate([product.real, product.imag])

    # Dependence check
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise PoleError("the impedance is zero, so the fit is ill-posed")
    singular = np.linalg.svd(matrix / norms, compute_uv=False)
    if singular[-1] < DEPENDENT * singular[0]:
        raise PoleError("the impedance shows no resonance, so the fit is ill-posed")

    # Denominator roots
    solution = np.linalg.lstsq(matrix / norms, target, rcond=None)[0] / norms
    b0, b1 = solution[0], solution[1]
    if b1 ** 2 >= 4 * b0:
        raise PoleError(f"the fit gives two real roots, not a complex pair (b0 {b0:.6g}, b1 {b1:.6g})")
    pole = scale * complex(-b1 / 2, math.sqrt(b0 - b1 ** 2 / 4))

    # Band check
    if not frequency_hz.min() <= pole.imag / (2 * math.pi) <= frequency_hz.max():
        raise PoleError(f"the fitted pole {pole:.6g} lies outside the swept band, so the data shows no resonance")
    return pole
