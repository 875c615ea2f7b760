"""Behavioural model of the second-order CICFF complex loop, exact between clock events.

States are the complex integrator outputs. With W = Y2 - k1 Y1 + kd D the loop is

    dY1/dt = a1 (X - D) + j wc Y1
    dW/dt  = a2 Y1 + j wc W + j (1 - c) k1 wc Y1 - j wc kd D
    Y2     = W + k1 Y1 - kd D

where c = 1 with the compensation resistors R_S1 (zeros of the summation moved to the IF) and
c = 0 without them. The quantizer samples Y2 at each clock edge and the NRZ DAC applies the
decision tau later. RC error scales a1, a2 and wc alike; k1 and kd are capacitor ratios.
"""

import dataclasses

import numpy as np
from scipy.linalg import expm

FS = 13e6
TS = 1 / FS
IF_HZ = 100e3


@dataclasses.dataclass(frozen=True)
class Loop:
    a1: float = 0.35 / TS
    a2: float = 0.24 / TS
    k1: float = 0.71
    kd: float = 0.03
    wc: float = 2 * np.pi * IF_HZ
    compensated: bool = True
    rc: float = 1.0
    delay: float = 0.12 * TS

    def scaled(self, **changes):
        return dataclasses.replace(self, **changes)

    @property
    def rates(self):
        return self.a1 / self.rc, self.a2 / self.rc, self.wc / self.rc

    def matrices(self):
        """Complex A (2x2) and the input columns for X and D."""
        a1, a2, wc = self.rates
        c = 1.0 if self.compensated else 0.0
        a = np.array([[1j * wc, 0], [a2 + 1j * (1 - c) * self.k1 * wc, 1j * wc]], complex)
        b_x = np.array([a1, 0], complex)
        b_d = np.array([-a1, -1j * wc * self.kd], complex)
        return a, b_x, b_d

    def output(self, state, d):
        return state[1] + self.k1 * state[0] - self.kd * d


def _step(a, b_x, b_d, h):
    """Exact update over h with X and D held: s' = F s + G_x x + G_d d."""
    m = np.zeros((4, 4), complex)
    m[:2, :2], m[:2, 2], m[:2, 3] = a * h, b_x * h, b_d * h
    e = expm(m)
    return e[:2, :2], e[:2, 2], e[:2, 3]


def simulate(loop, x_of_t, n, start_state=(0j, 0j), start_bit=1 + 1j, clip=None):
    """Run n clock cycles. x_of_t(t) gives the complex input (array in, array out).

    Returns the bits (complex, +-1 +-j), and the Y1 and Y2 samples at each clock edge.
    The input is held at its value in the middle of each of the two sub-intervals of a cycle.
    clip, if given, limits each integrator's real and imaginary parts (an OTA's linear range).
    """
    a, b_x, b_d = loop.matrices()
    tau = min(max(loop.delay, 1e-15), TS - 1e-15)
    first = _step(a, b_x, b_d, tau)
    second = _step(a, b_x, b_d, TS - tau)
    times = np.arange(n) * TS
    x_early = x_of_t(times + tau / 2)
    x_late = x_of_t(times + tau + (TS - tau) / 2)
    state = np.array(start_state, complex)
    d_old = start_bit
    bits = np.empty(n, complex)
    y1 = np.empty(n, complex)
    y2 = np.empty(n, complex)
    for k in range(n):
        y1[k] = state[0]
        y2[k] = loop.output(state, d_old)
        d_new = (1.0 if y2[k].real >= 0 else -1.0) + 1j * (1.0 if y2[k].imag >= 0 else -1.0)
        bits[k] = d_new
        f, g_x, g_d = first
        state = f @ state + g_x * x_early[k] + g_d * d_old
        f, g_x, g_d = second
        state = f @ state + g_x * x_late[k] + g_d * d_new
        if clip is not None:
            state = np.clip(state.real, -clip, clip) + 1j * np.clip(state.imag, -clip, clip)
        d_old = d_new
    return bits, y1, y2


def tone(amplitude, frequency):
    return lambda t: amplitude * np.exp(2j * np.pi * frequency * t)


def dt_system(loop):
    """The loop sampled at the clock edges: z[k+1] = A z[k] + B d[k], y2[k] = C z[k], z = (Y1, W, d[k-1])."""
    a, b_x, b_d = loop.matrices()
    tau = min(max(loop.delay, 1e-15), TS - 1e-15)
    f1, _, g1 = _step(a, b_x, b_d, tau)
    f2, _, g2 = _step(a, b_x, b_d, TS - tau)
    big_a = np.zeros((3, 3), complex)
    big_a[:2, :2] = f2 @ f1
    big_a[:2, 2] = f2 @ g1
    big_b = np.array([g2[0], g2[1], 1.0], complex)
    big_c = np.array([loop.k1, 1.0, -loop.kd], complex)
    return big_a, big_b, big_c


def loop_filter(loop, f_norm):
    """L(e^j2pif) from the bit to -Y2 (f in cycles per sample), so that NTF = 1 / (1 + L)."""
    big_a, big_b, big_c = dt_system(loop)
    values = []
    for f in np.atleast_1d(f_norm):
        z = np.exp(2j * np.pi * f)
        values.append(-big_c @ np.linalg.solve(z * np.eye(3) - big_a, big_b))
    return np.array(values)


def ntf(loop, f_norm):
    return 1 / (1 + loop_filter(loop, f_norm))


def impulse(loop, n=16):
    """First n samples of the DT loop filter's impulse response (the bit to -Y2)."""
    big_a, big_b, big_c = dt_system(loop)
    state = big_b.copy()
    response = np.zeros(n, complex)
    for k in range(1, n):
        response[k] = -big_c @ state
        state = big_a @ state
    return response


def target_ntf(h_inf, f0_norm=IF_HZ / FS):
    """Second-order NTF with both zeros at the IF and a maximally flat highpass denominator
    whose out-of-band peak is h_inf, rotated from DC to the IF. Returns (zeros, poles) in z."""
    from scipy.signal import butter

    def peak(cutoff):
        _, den = butter(2, cutoff, "high")
        w = np.linspace(0, np.pi, 2048)
        z = np.exp(1j * w)
        return np.max(np.abs((1 - 1 / z) ** 2 / (den[0] + den[1] / z + den[2] / z**2)))

    low, high = 1e-4, 0.99
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if peak(middle) < h_inf else (low, middle)
    _, den = butter(2, (low + high) / 2, "high")
    rotation = np.exp(2j * np.pi * f0_norm)
    return np.array([rotation, rotation]), np.roots(den) * rotation


def dt_impulse(zeros, poles, n=16):
    """Impulse response of L = 1/NTF - 1 = (D - N)/N for the monic NTF N/D."""
    numerator, denominator = np.poly(zeros), np.poly(poles)
    difference = denominator - numerator
    response = np.zeros(n, complex)
    state = np.zeros(n + len(numerator), complex)
    impulse_in = np.zeros(n, complex)
    impulse_in[0] = 1
    for k in range(n):
        acc = sum(difference[i] * (impulse_in[k - i] if k - i >= 0 else 0) for i in range(len(difference)))
        acc -= sum(numerator[i] * response[k - i] for i in range(1, len(numerator)) if k - i >= 0)
        response[k] = acc / numerator[0]
    del state
    return response


def map_ntf(zeros, poles, delay, a1_ts, samples=12):
    """Impulse-invariant mapping: the CT products k1 a1, a1 a2 and the direct path kd whose
    sampled NRZ response, with the given delay, matches the DT loop filter of the NTF."""
    target = dt_impulse(zeros, poles, samples)
    basis = []
    for k1a1, a1a2, kd in ((1.0, 0.0, 0.0), (0.0, 1.0, 0.0), (0.0, 0.0, 1.0)):
        # unit a1 so that a1 a2 and k1 a1 enter linearly
        probe = Loop(a1=1 / TS, a2=a1a2 / TS, k1=k1a1, kd=kd, delay=delay)
        basis.append(impulse(probe, samples))
    matrix = np.column_stack(basis)
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]), rcond=None)
    k1a1, a1a2, kd = solution
    a1 = a1_ts / TS
    return Loop(a1=a1, a2=a1a2 / TS**2 / a1, k1=k1a1 / (a1 * TS), kd=kd, delay=delay), float(np.max(np.abs(matrix @ solution - target)))
