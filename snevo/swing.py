"""The settled gate swing of the ring at a corner, by a harmonic balance of the ring.

The ring is symmetric, so one stage and its network carry the balance, and the other stage runs half a period behind:
its drain and gate hold this stage's odd harmonics in antiphase (the differential mode) and its even ones in phase
(the common mode). Let the drain's fundamental be B cos(wt). The stage's current and its intrinsic gate and drain
charges over one period come from the kit's DC grid of one finger, at the drain's and the gate's waveforms, and their
harmonics balance the linear network's currents at each harmonic, at the drain and at the gate. Divided by B, the
balance has no root at B = 0. It is solved for B > 0, w, the gate's fundamental, the drain's and the gate's harmonics
and the operating point under oscillation, VD0 = VDD less the cycle's mean current times the DC resistance to the
supply.

The solution starts from the small signal at rest, where the network with the devices' small-signal admittances decides
whether the corner grows at all: where it does not, the corner is dead and has no swing. A growing corner takes a first
amplitude from the fundamental alone inside a bracket from a finite amplitude, and Newton's method then settles every
unknown. The predicted swing is half the gate's peak-to-peak, as the startup bench reads it, and the supply current
twice the stage's mean.

Every function works on arrays, one entry a case, so that a search can solve thousands of candidates at once.
"""

import dataclasses
import math

import numpy as np


# SAMPLES OF ONE PERIOD, and the finer ones that read the gate's peak-to-peak at the end
SAMPLES = 32
READ_SAMPLES = 256

# HARMONICS
# The drain clamps near ground while its device conducts and flies up while it is off, so on a core of 40 fingers at ff
# its second to fourth harmonics reach half its fundamental. They move the device's current, and through L2 the gate's
# peaks.
HARMONICS = 4

# SMALL SIGNAL, by differences over the grid, and the frequency's Newton steps
SIGNAL_STEP_V = 1e-3
FREQUENCY_ITERATIONS = 12
FREQUENCY_STEP = 1e-6  # relative

# FIRST AMPLITUDE, from the fundamental with the gate at its small-signal ratio, in V of the drain's amplitude
# The small end is linear to well under 1%.
SMALL_V = 2e-4
EDGE_SHARE = 0.999
AMPLITUDE_ITERATIONS = 12
AMPLITUDE_TOLERANCE = 1e-3  # of log B

# NEWTON'S METHOD ON EVERY UNKNOWN
# A Jacobian of forward differences at the first step and at each of JACOBIAN_AT, Broyden's update between them
NEWTON_ITERATIONS = 24
JACOBIAN_AT = (8, 16)
DIFFERENCE_STEP = 1e-6
# Largest step of log B, log w, each phasor over B (times its size where that is above 1) and VD0 in V
STEP_LIMITS = (0.2, 0.05) + (0.2,) * (4 * HARMONICS - 2) + (0.01,)
SETTLED_STEP = 1e-5
BACKTRACKS = 4
# A stalled case, B within 1% over its last iterations and the residual a hundredth of its first
STALL_ITERATIONS = 6
STALL_SPREAD = 0.01
STALL_FALL = 0.01

# OPERATING POINT AT REST, bisection steps
OPERATING_ITERATIONS = 50

# STATES
SETTLED, DEAD, OFF_GRID, UNSETTLED = "settled", "dead", "beyond the grid", "unsettled"


class SwingError(ValueError):
    """A network, grid or record that the balance cannot be solved with."""


# LINEAR NETWORK OF ONE STAGE

@dataclasses.dataclass
class Network:
    """One stage of the ring and its network, each field an array with one entry a case, in SI units.

    l1 runs from the supply to the drain and l2 from the drain to the other stage's gate, each with its series R.
    l1_h and l2_h hold the mirrored spiral's mutual inductance (l1_mirror_h, l2_mirror_h) as the differential mode
    adds it, and mutual_h couples the two branches, of which cross_mutual_h is M(l1a, l2b). The drain and the gate
    each hold a capacitance to ground, their half plates through the shield's resistance, and the gate the load's
    conductance. gate_drain_f joins each gate to its own stage's drain, cross_f each drain to the other stage's gate,
    drain_pair_f the drains and gate_pair_f the gates. The devices' intrinsic charges are not in it. supply_ohm and
    gate_ohm are the DC resistances of the two branches.
    """
    l1_h: np.ndarray
    l1_ohm: np.ndarray
    l2_h: np.ndarray
    l2_ohm: np.ndarray
    mutual_h: np.ndarray
    l1_mirror_h: np.ndarray
    l2_mirror_h: np.ndarray
    cross_mutual_h: np.ndarray
    drain_pair_f: np.ndarray
    gate_pair_f: np.ndarray
    drain_f: np.ndarray
    gate_f: np.ndarray
    gate_drain_f: np.ndarray
    cross_f: np.ndarray
    gate_s: np.ndarray
    drain_plate_f: np.ndarray
    drain_plate_ohm: np.ndarray
    l2_plate_f: np.ndarray
    l2_plate_ohm: np.ndarray
    supply_ohm: np.ndarray
    gate_ohm: np.ndarray

    def __post_init__(self):
        values = {field.name: np.atleast_1d(np.asarray(getattr(self, field.name), dtype=float))
                  for field in dataclasses.fields(self)}
        sizes = {len(value) for value in values.values()}
        if len(sizes) != 1:
            raise SwingError(f"the network's fields hold different numbers of cases: {sorted(sizes)}")
        for name, value in values.items():
            if not np.all(np.isfinite(value)) or (not name.endswith("mutual_h") and np.any(value < 0)):
                raise SwingError(f"the network's {name} holds a value that is negative or not finite")
            setattr(self, name, value)
        if np.any(self.l1_h <= 0) or np.any(self.l2_h <= 0):
            raise SwingError("the network needs both inductances above zero")

    def __len__(self):
        return len(self.l1_h)

    def take(self, index):
        return Network(**{field.name: getattr(self, field.name)[index] for field in dataclasses.fields(self)})

    @staticmethod
    def stack(rows):
        """A Network from a list of {field: scalar}."""
        return Network(**{field.name: [row[field.name] for row in rows] for field in dataclasses.fields(Network)})


def branches(network, omega, mode=-1):
    """(s, z1, z2, zm, det) of the two branches at omega in a mode: -1 differential (the other stage's drain and gate
    in antiphase), +1 common. z1 and z2 are the branches' impedances, zm their mutual one and det that of the pair.

    l1b and l2b are wired so that each mirrored pair's mutual adds in the differential mode, so in the common mode it
    takes away, and the branches' mutual is M(l1a, l2a) - mode M(l1a, l2b), folded into mutual_h and cross_mutual_h.
    """
    s = 1j * np.asarray(omega, dtype=float)
    net = network
    z1 = net.l1_ohm + s * (net.l1_h - (1 + mode) * net.l1_mirror_h)
    z2 = net.l2_ohm + s * (net.l2_h - (1 + mode) * net.l2_mirror_h)
    zm = s * (net.mutual_h - (1 + mode) * net.cross_mutual_h)
    determinant = z1 * z2 - zm ** 2
    return s, z1, z2, zm, determinant


def shunts(network, s):
    """(drain, gate) admittances to ground: capacitance, half plates through the shield, and the gate's load."""
    net = network
    l2_plate = s * net.l2_plate_f / (1 + s * net.l2_plate_f * net.l2_plate_ohm)
    drain = s * net.drain_f + s * net.drain_plate_f / (1 + s * net.drain_plate_f * net.drain_plate_ohm) + l2_plate
    return drain, s * net.gate_f + net.gate_s + l2_plate


def gate_terms(network, omega, mode=-1):
    """(across, known) of the gate node, G across = known + the current into the devices' gates over D."""
    s, z1, z2, zm, determinant = branches(network, omega, mode)
    _, gate = shunts(network, s)
    net = network
    own, cross = s * net.gate_drain_f, s * net.cross_f
    a, b = z1 / determinant, zm / determinant
    return a + gate + own + cross + (1 - mode) * s * net.gate_pair_f, a + b + mode * own + cross


def drain_terms(network, omega, mode=-1):
    """(by_drain, by_gate): the current out of the drain into the network is by_drain D + by_gate G, with G the gate
    that the drain feeds through L2."""
    s, z1, z2, zm, determinant = branches(network, omega, mode)
    drain, _ = shunts(network, s)
    net = network
    own, cross = s * net.gate_drain_f, s * net.cross_f
    by_drain = (z1 + z2 + 2 * zm) / determinant + drain + (1 - mode) * s * net.drain_pair_f + own + cross
    return by_drain, -(zm + z1) / determinant - mode * own - cross


# ONE PERIOD OF THE DEVICE

def waveform(dc, phasor, samples=SAMPLES):
    """dc + Re(phasor e^jt) at samples points of one period, broadcast along the first axis."""
    turn = np.exp(2j * math.pi * np.arange(samples) / samples)
    return np.asarray(dc, dtype=float)[..., None] + np.real(np.asarray(phasor)[..., None] * turn)


def fundamental(values):
    """(mean, fundamental phasor) of samples of one period along the last axis."""
    samples = values.shape[-1]
    turn = np.exp(-2j * math.pi * np.arange(samples) / samples)
    return values.mean(axis=-1), 2 * np.mean(values * turn, axis=-1)



# SMALL SIGNAL

@dataclasses.dataclass
class Signal:
    """Small-signal figures of a stage's devices, each an array: the current's gm and gds, and the intrinsic charges'
    derivatives, gate charge by gate and by drain voltage and drain charge likewise, in S and F."""
    gm: np.ndarray
    gds: np.ndarray
    gate_by_gate: np.ndarray
    gate_by_drain: np.ndarray
    drain_by_gate: np.ndarray
    drain_by_drain: np.ndarray


def small_balance(network, omega, signal):
    """(F, gate ratio): the balance at the drain over the drain's phasor at omega with the devices' small-signal
    figures, and stage 1's gate over its drain.

    The other stage's gate sits at minus stage 1's, and its devices' gate charge likewise, so the gate's node gives
    stage 1's gate ratio in closed form, and F is the devices' drain current with the network's."""
    s = 1j * np.asarray(omega, dtype=float)
    across, known = gate_terms(network, omega)
    ratio = -(known + s * signal.gate_by_drain) / (across + s * signal.gate_by_gate)
    device = signal.gm * ratio + signal.gds + s * (signal.drain_by_gate * ratio + signal.drain_by_drain)
    by_drain, by_gate = drain_terms(network, omega)
    return device + by_drain - by_gate * ratio, ratio


def small_frequency(network, omega, signal, iterations=FREQUENCY_ITERATIONS):
    """omega where the small-signal balance's imaginary part vanishes, by Newton's method from omega."""
    for _ in range(iterations):
        step = omega * FREQUENCY_STEP
        here = small_balance(network, omega, signal)[0].imag
        slope = (small_balance(network, omega + step, signal)[0].imag - here) / step
        move = np.where(slope != 0, -here / np.where(slope != 0, slope, 1), 0.0)
        omega = np.clip(omega + move, omega / 2, omega * 2)
    return omega


# THE BALANCE

class Balance:
    """The balance of N cases that share one finger's grid."""

    def __init__(self, network, grid, fingers, vdd):
        self.network = network
        self.grid = grid
        self.fingers = np.atleast_1d(np.asarray(fingers, dtype=float))
        if len(self.fingers) != len(network) or np.any(self.fingers < 1):
            raise SwingError("each case needs one finger count of 1 or more")
        if not vdd > 0:
            raise SwingError(f"the supply must be above zero, not {vdd!r}")
        self.vdd = float(vdd)

    def gate_share(self, index):
        """VG0 / VD0: the gate sits on the other drain through L2, with the load's resistance to ground."""
        net = self.network
        return 1 / (1 + net.gate_ohm[index] * net.gate_s[index])

    def supply(self, index, stage_mean, drain_dc):
        """The drain's DC voltage that the supply leaves for a stage current, with the load's current in L1."""
        net = self.network
        load = drain_dc * self.gate_share(index) * net.gate_s[index]
        return self.vdd - net.supply_ohm[index] * (stage_mean + load)

    def rest(self, index):
        """The drain's DC voltage at rest, by bisection of V = supply(I(V)) within [drain grid edge, VDD]."""
        low = np.full(len(index), self.grid.drain_v[0])
        high = np.full(len(index), self.vdd)
        share = self.gate_share(index)
        for _ in range(OPERATING_ITERATIONS):
            middle = (low + high) / 2
            current = self.fingers[index] * self.grid(middle * share, middle)
            above = middle > self.supply(index, current, middle)
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return (low + high) / 2

    def signal(self, index, drain_dc):
        """The devices' small-signal figures at rest, by central differences over the grid."""
        gate_dc = drain_dc * self.gate_share(index)
        step = SIGNAL_STEP_V
        values = {}
        for name, (gate, drain) in (("gate", (step, 0.0)), ("drain", (0.0, step))):
            upper = self.grid.sample(gate_dc + gate, drain_dc + drain)
            lower = self.grid.sample(gate_dc - gate, drain_dc - drain)
            values[name] = [self.fingers[index] * (one - other) / (2 * step) for one, other in zip(upper, lower)]
        return Signal(gm=values["gate"][0], gds=values["drain"][0], gate_by_gate=values["gate"][1],
                      gate_by_drain=values["drain"][1], drain_by_gate=values["gate"][2], drain_by_drain=values["drain"][2])

    def first_residual(self, index, amplitude, omega, drain_dc, ratio):
        """The balance at the drain over B from the fundamental alone, stage 1's gate at ratio times its drain."""
        gate = waveform(drain_dc * self.gate_share(index), ratio * amplitude)
        drain = waveform(drain_dc, amplitude + 0j)
        fingers = self.fingers[index][:, None]
        current, _, drain_charge = self.grid.sample(gate, drain)
        network = self.network.take(index)
        by_drain, by_gate = drain_terms(network, omega)
        total = fundamental(fingers * current)[1] + 1j * omega * fundamental(fingers * drain_charge)[1]
        return (total / amplitude + by_drain - by_gate * ratio).real

    def edge(self, index, ratio, drain_dc):
        """The largest drain amplitude that keeps both fundamentals on the grid."""
        gate_dc = drain_dc * self.gate_share(index)
        reach = np.minimum(drain_dc - self.grid.drain_v[0], self.grid.drain_v[1] - drain_dc)
        gate_reach = np.minimum(self.grid.gate_v[1] - gate_dc, gate_dc - self.grid.gate_v[0])
        return EDGE_SHARE * np.minimum(reach, gate_reach / np.abs(ratio))

    def first_amplitude(self, index, omega, drain_dc, ratio):
        """B where the fundamental's real part vanishes, by the Illinois method on log B between SMALL_V, where it
        is negative, and the grid's edge. Where it is still negative at the edge, the edge."""
        low = np.full(len(index), SMALL_V)
        high = self.edge(index, ratio, drain_dc)
        f_low = self.first_residual(index, low, omega, drain_dc, ratio)
        f_high = self.first_residual(index, high, omega, drain_dc, ratio)
        a, b, fa, fb = np.log(low), np.log(high), f_low.copy(), f_high.copy()
        side = np.zeros(len(index), dtype=int)
        active = (f_high > 0) & (f_low < 0)
        for _ in range(AMPLITUDE_ITERATIONS):
            rows = np.nonzero(active)[0]
            if not len(rows):
                break
            c = (a[rows] * fb[rows] - b[rows] * fa[rows]) / (fb[rows] - fa[rows])
            fc = self.first_residual(index[rows], np.exp(c), omega[rows], drain_dc[rows], ratio[rows])
            below = fc < 0
            # Replace the end whose sign fc shares, and halve the other end's value when the same end moves twice
            lows, highs = rows[below], rows[~below]
            fb[lows] = np.where(side[lows] == -1, fb[lows] / 2, fb[lows])
            a[lows], fa[lows], side[lows] = c[below], fc[below], -1
            fa[highs] = np.where(side[highs] == 1, fa[highs] / 2, fa[highs])
            b[highs], fb[highs], side[highs] = c[~below], fc[~below], 1
            active[rows] = b[rows] - a[rows] > AMPLITUDE_TOLERANCE
        return np.exp(np.where(f_high > 0, np.where(side == -1, a, b), np.log(high)))

    @staticmethod
    def unknowns(amplitude, omega, ratio, drain_dc):
        """Newton's unknowns as columns: log B, log w, stage 1's gate fundamental over B, then from the second harmonic
        on its drain's and its gate's phasor over B, each as real and imaginary parts, and last VD0."""
        count = len(amplitude)
        columns = [np.log(amplitude), np.log(omega), ratio.real, ratio.imag]
        columns += [np.zeros(count)] * (4 * (HARMONICS - 1))
        return np.stack(columns + [drain_dc], axis=-1)

    @staticmethod
    def unpack(unknowns):
        """(B, w, gate phasors over B for harmonics 1 to HARMONICS, drain phasors over B likewise, VD0)."""
        count = len(unknowns)
        gate = unknowns[:, 2:-1:4] + 1j * unknowns[:, 3:-1:4]
        drain = np.concatenate([np.ones((count, 1)), unknowns[:, 4:-1:4] + 1j * unknowns[:, 5:-1:4]], axis=-1)
        return np.exp(unknowns[:, 0]), np.exp(unknowns[:, 1]), gate, drain, unknowns[:, -1]

    def waves(self, index, unknowns, samples=SAMPLES):
        """(gate, drain) samples of stage 1 with every harmonic."""
        amplitude, _, gate, drain, drain_dc = self.unpack(unknowns)
        turn = np.exp(2j * math.pi * np.outer(np.arange(1, HARMONICS + 1), np.arange(samples)) / samples)
        return (drain_dc[:, None] * self.gate_share(index)[:, None] + np.real((amplitude[:, None] * gate) @ turn),
                drain_dc[:, None] + np.real((amplitude[:, None] * drain) @ turn))

    def residual(self, index, unknowns):
        """The balance with every harmonic over B, as real columns: at each harmonic the drain's node and the gate's,
        each in the harmonic's mode, then the operating point.

        The half circuit's gate is the other stage's, which runs half a period behind, so its phasors and its devices'
        gate charge at harmonic k are (-1)^k times stage 1's."""
        amplitude, omega, gate, drain, drain_dc = self.unpack(unknowns)
        fingers = self.fingers[index][:, None]
        current, gate_charge, drain_charge = (2 * np.fft.fft(fingers * values, axis=-1)[:, :HARMONICS + 1] / SAMPLES
                                              for values in self.grid.sample(*self.waves(index, unknowns)))
        network = self.network.take(index)
        columns = []
        for order in range(1, HARMONICS + 1):
            mode, k = (-1) ** order, order - 1
            frequency = order * omega
            other_gate = mode * gate[:, k]
            device = (current[:, order] + 1j * frequency * drain_charge[:, order]) / amplitude
            by_drain, by_gate = drain_terms(network, frequency, mode)
            columns.append(device + by_drain * drain[:, k] + by_gate * other_gate)
            across, known = gate_terms(network, frequency, mode)
            columns.append(other_gate * across - known * drain[:, k]
                           + 1j * frequency * mode * gate_charge[:, order] / amplitude)

        # Operating point, as a conductance over B like the rest
        miss = (drain_dc - self.supply(index, current[:, 0].real / 2, drain_dc)) / (amplitude * network.supply_ohm)
        parts = []
        for column in columns:
            parts += [column.real, column.imag]
        return np.stack(parts + [miss], axis=-1)

    def jacobian(self, index, unknowns, miss):
        size = unknowns.shape[1]
        found = np.empty((len(index), size, size))
        for column in range(size):
            moved = unknowns.copy()
            moved[:, column] += DIFFERENCE_STEP
            found[:, :, column] = (self.residual(index, moved) - miss) / DIFFERENCE_STEP
        return found

    def newton(self, index, unknowns):
        """(unknowns, settled) by Newton's method with Broyden's update between fresh Jacobians. Each step is held
        within STEP_LIMITS by one factor and halved, up to BACKTRACKS times, while it does not lower the residual's
        norm, since the grid's bilinear faces leave the balance without a continuous slope."""
        settled = np.zeros(len(index), dtype=bool)
        live = np.arange(len(index))
        history = np.full((len(index), NEWTON_ITERATIONS), np.nan)
        miss = self.residual(index, unknowns)
        start = np.linalg.norm(miss, axis=-1)
        jacobian = self.jacobian(index, unknowns, miss)
        for iteration in range(1, NEWTON_ITERATIONS + 1):
            try:
                step = np.linalg.solve(jacobian, -miss[..., None])[..., 0]
            except np.linalg.LinAlgError:
                step = np.stack([np.linalg.lstsq(one, -row, rcond=None)[0] for one, row in zip(jacobian, miss)])
            limits = np.array(STEP_LIMITS)[None, :].repeat(len(live), axis=0)
            size = np.maximum(np.hypot(unknowns[live, 2::2][:, :-1], unknowns[live, 3::2]), 1.0)
            limits[:, 2:-1:2] *= size
            limits[:, 3:-1:2] *= size
            factor = np.minimum(1.0, np.min(limits / np.maximum(np.abs(step), 1e-300), axis=-1))
            step *= factor[:, None]

            # Backtrack where the residual grows
            norm = np.linalg.norm(miss, axis=-1)
            new_miss = self.residual(index[live], unknowns[live] + step)
            for _ in range(BACKTRACKS):
                worse = np.nonzero(np.linalg.norm(new_miss, axis=-1) > norm)[0]
                if not len(worse):
                    break
                step[worse] /= 2
                new_miss[worse] = self.residual(index[live[worse]], unknowns[live[worse]] + step[worse])
            unknowns[live] += step
            history[live, iteration - 1] = unknowns[live, 0]
            done = (np.abs(step) < SETTLED_STEP).all(axis=-1) & (np.linalg.norm(new_miss, axis=-1) <= norm)
            settled[live[done]] = True
            keep = ~done
            live, step, jacobian, new_miss, miss = live[keep], step[keep], jacobian[keep], new_miss[keep], miss[keep]
            if not len(live) or iteration == NEWTON_ITERATIONS:
                break
            if iteration in JACOBIAN_AT:
                jacobian = self.jacobian(index[live], unknowns[live], new_miss)
            else:
                change = new_miss - miss - np.einsum("nij,nj->ni", jacobian, step)
                jacobian = jacobian + np.einsum("ni,nj->nij", change, step) / np.einsum("ni,ni->n", step, step)[:, None, None]
            miss = new_miss

        # A case whose residual stalls on the grid's faces is settled where B has held still over its last iterations
        # and the residual has fallen far from where it started
        last = history[:, -STALL_ITERATIONS:]
        fallen = np.linalg.norm(self.residual(index, unknowns), axis=-1) < STALL_FALL * start
        stalled = np.isfinite(last).all(axis=-1) & (np.ptp(last, axis=-1) < STALL_SPREAD) & fallen
        return unknowns, settled | stalled

    def solve(self, omega_start):
        """{state, swing_v, omega, gain, drain_v, drain_dc_v, stage_mean_a, supply_a} of every case, each an array;
        the figures are nan where the state is not settled. gain is stage 2's gate over stage 1's drain at the
        fundamental, the H of the plan."""
        count = len(self.network)
        omega = np.atleast_1d(np.asarray(omega_start, dtype=float)).copy()
        if len(omega) != count or not np.all(np.isfinite(omega)) or np.any(omega <= 0):
            raise SwingError("each case needs a finite starting frequency above zero")
        everyone = np.arange(count)
        names = ("swing_v", "omega", "gain", "drain_v", "drain_dc_v", "stage_mean_a", "supply_a")
        result = {"state": np.full(count, SETTLED, dtype=object)} | {
            name: np.full(count, np.nan, dtype=complex if name == "gain" else float) for name in names}
        state = result["state"]

        # Small signal at rest: the frequency, and whether the ring grows at all
        drain_dc = self.rest(everyone)
        signal = self.signal(everyone, drain_dc)
        omega = small_frequency(self.network, omega, signal)
        growth, ratio = small_balance(self.network, omega, signal)
        state[~(growth.real < 0)] = DEAD
        live = np.nonzero(state == SETTLED)[0]
        if not len(live):
            return result

        # First amplitude, then every unknown
        amplitude = self.first_amplitude(live, omega[live], drain_dc[live], ratio[live])
        unknowns, settled = self.newton(live, self.unknowns(amplitude, omega[live], ratio[live], drain_dc[live]))
        gate, drain = self.waves(live, unknowns, READ_SAMPLES)
        amplitude, omega, gate_phasors, _, drain_dc = self.unpack(unknowns)
        inside = ((gate.min(axis=-1) >= self.grid.gate_v[0]) & (gate.max(axis=-1) <= self.grid.gate_v[1])
                  & (drain.min(axis=-1) >= self.grid.drain_v[0]) & (drain.max(axis=-1) <= self.grid.drain_v[1]))
        state[live[~settled]] = UNSETTLED
        state[live[settled & ~inside]] = OFF_GRID
        keep = settled & inside & (amplitude > 0)
        state[live[settled & inside & ~keep]] = UNSETTLED
        ok = live[keep]

        # Figures of the settled cases
        gate, drain, drain_dc = gate[keep], drain[keep], drain_dc[keep]
        mean = (self.fingers[ok][:, None] * self.grid(gate, drain)).mean(axis=-1)
        load = drain_dc * self.gate_share(ok) * self.network.gate_s[ok]
        result["swing_v"][ok] = (gate.max(axis=-1) - gate.min(axis=-1)) / 2
        result["omega"][ok] = omega[keep]
        result["gain"][ok] = -gate_phasors[keep, 0]
        result["drain_v"][ok] = amplitude[keep]
        result["drain_dc_v"][ok] = drain_dc
        result["stage_mean_a"][ok] = mean
        result["supply_a"][ok] = 2 * (mean + load)
        return result


# NETWORKS OF A CANDIDATE

def coupling_of(table, first, second):
    """k between two instances of a {(instance, instance): k} table, in either order."""
    if (first, second) in table:
        return table[(first, second)]
    if (second, first) in table:
        return table[(second, first)]
    raise SwingError(f"the coupling table has no pair {first} and {second}")


def branch_coupling(table, l1, l2):
    """{l1_h, l2_h, l1_mirror_h, l2_mirror_h, mutual_h, cross_mutual_h} from the tile's k table.

    l1b and l2b are wired so that each mirrored pair's mutual adds in the differential mode, and the current of each
    branch flows P to N in both of its spirals, so L1 gains M(l1a, l1b), L2 gains M(l2a, l2b), and the branches share
    M(l1a, l2a) + M(l1a, l2b).
    """
    product = math.sqrt(l1.inductance_h * l2.inductance_h)
    mirror_1 = l1.inductance_h * coupling_of(table, "l1a", "l1b")
    mirror_2 = l2.inductance_h * coupling_of(table, "l2a", "l2b")
    cross = product * coupling_of(table, "l1a", "l2b")
    return {"l1_h": l1.inductance_h + mirror_1, "l2_h": l2.inductance_h + mirror_2, "l1_mirror_h": mirror_1,
            "l2_mirror_h": mirror_2, "mutual_h": product * coupling_of(table, "l1a", "l2a") + cross,
            "cross_mutual_h": cross}


def extrinsic(finger, intrinsic):
    """(gate to ground, gate to drain, drain to ground) in F of one finger beyond its intrinsic charges: the finger's
    admittances at VGS = VDS = the supply less the charges' capacitances (cgg, cgd, cdd) at the same bias."""
    gate, gate_drain, drain = intrinsic
    overlap = finger["cgd_ff"] * 1e-15 - gate_drain
    found = (finger["cgg_ff"] * 1e-15 - gate - overlap, overlap, finger["cdd_ff"] * 1e-15 - drain - overlap)
    if min(found) < 0:
        raise SwingError(f"the finger's admittances fall under its intrinsic capacitance: {found} F")
    return found


def bare_row(finger, intrinsic, fingers, mim_f, load, l1, l2, leads_ohm, table):
    """The network of a core and its spirals with leads_ohm in L1's branch and k from a tile's table, and no other
    lead. finger is one finger's figures at the corner, intrinsic its charges' (cgg, cgd, cdd) at the same bias, load
    the chip file's gate_load, l1 and l2 spiral models at the corner."""
    gate, gate_drain, drain = (fingers * value for value in extrinsic(finger, intrinsic))
    return branch_coupling(table, l1, l2) | {
        "l1_ohm": l1.resistance_ohm + leads_ohm, "l2_ohm": l2.resistance_ohm,
        "drain_pair_f": 0.0, "gate_pair_f": 0.0, "drain_f": drain,
        "gate_f": gate + mim_f + load["capacitance_pf"] * 1e-12, "gate_drain_f": gate_drain, "cross_f": 0.0,
        "gate_s": 1e-3 / load["resistance_kohm"], "drain_plate_f": l1.capacitance_f / 2,
        "drain_plate_ohm": l1.shield_ohm, "l2_plate_f": l2.capacitance_f / 2, "l2_plate_ohm": l2.shield_ohm,
        "supply_ohm": l1.resistance_ohm + leads_ohm, "gate_ohm": l2.resistance_ohm}


# Leads of each branch in the tile's plan, stage 1's and stage 2's, and the nets that sit on the drain and the gate
L1_LEADS = (("vdd_l1a", "d1_l1a"), ("vdd_l1b", "d2_l1b"))
L2_LEADS = (("d1_l2a", "g2_l2a"), ("d2_l2b", "g1_l2b"))
DRAIN_NETS, GATE_NETS = ("d1", "d2"), ("g1", "g2")


def lead_terms(lead_models, couplings, tree_ohm, lead_ohm):
    """What a tile's leads add to a bare row: their R and L in series with their branches, the mean of both stages,
    their C to ground on the drain or gate they serve, the coupling C between nets mapped onto the ring's modes, and
    the VSS tree's run to each shield.

    lead_models and couplings are tile.model's, tree_ohm tile.tree_resistance's at the corner and lead_ohm a function
    of a lead model that gives its R at the corner.
    """
    leads = {one.name: one for one in lead_models}
    found = {}

    def mean(names, value):
        return sum(value(leads[name]) for pair in names for name in pair) / 2

    # Series R and L, both stages averaged
    for branch, names in (("l1", L1_LEADS), ("l2", L2_LEADS)):
        found[f"{branch}_ohm"] = mean(names, lead_ohm)
        found[f"{branch}_h"] = mean(names, lambda one: one.inductance_h)

    # Each lead's C to ground on the drain or the gate it serves; the supply's leads sit on AC ground
    found["drain_f"] = sum(one.ground_f / 2 for one in lead_models if one.net in DRAIN_NETS)
    found["gate_f"] = sum(one.ground_f / 2 for one in lead_models if one.net in GATE_NETS)

    # Coupling C between nets, each pair of nets as its mode sees it
    def pair(one, other):
        return couplings.get(tuple(sorted((one, other))), 0.0)

    found["drain_pair_f"] = pair("d1", "d2")
    found["gate_pair_f"] = pair("g1", "g2")
    found["drain_f"] += (pair("d1", "vdd") + pair("d2", "vdd")) / 2
    found["gate_f"] += (pair("g1", "vdd") + pair("g2", "vdd")) / 2
    found["gate_drain_f"] = (pair("d1", "g1") + pair("d2", "g2")) / 2
    found["cross_f"] = (pair("d1", "g2") + pair("d2", "g1")) / 2

    # VSS tree from each shield, in series with its plate's shield resistance
    found["drain_plate_ohm"] = (tree_ohm["l1a"] + tree_ohm["l1b"]) / 2
    found["l2_plate_ohm"] = (tree_ohm["l2a"] + tree_ohm["l2b"]) / 2
    return found


def with_leads(row, terms):
    """A bare row with a tile's lead terms added, the DC resistances following the branches."""
    row = row | {name: row[name] + value for name, value in terms.items()}
    return row | {"supply_ohm": row["l1_ohm"], "gate_ohm": row["l2_ohm"]}


def plan_row(finger, intrinsic, fingers, mim_f, load, l1, l2, lead_models, couplings, table, tree_ohm, lead_ohm):
    """The network of a candidate whose tile is planned: the bare row with its tile's lead terms and the spirals' k
    from the plan (table, tile.coupling's)."""
    return with_leads(bare_row(finger, intrinsic, fingers, mim_f, load, l1, l2, 0.0, table),
                      lead_terms(lead_models, couplings, tree_ohm, lead_ohm))
