"""Behavioural model of the second-order CICFF complex loop, exact between clock events.

States are the complex integrator outputs. With W = Y2 - k1 Y1 + kd D the loop is

    dY1/dt = a1 (X - D) + j wc Y1 - g Y2
    dW/dt  = a2 Y1 + j wc W + j (1 - c) k1 wc Y1 - j wc kd D
    Y2     = W + k1 Y1 - kd D

where c = 1 with the compensation resistors R_S1 (zeros of the summation moved to the IF) and
c = 0 without them. g is the local feedback of the second integrator's output into the first
integrator of the same path (T network), which splits the NTF zeros to IF +- sqrt(g a2). The
quantizer samples Y2 at each clock edge and the NRZ DAC applies the decision tau later. RC error
scales a1, a2, g and wc alike; k1 and kd are capacitor ratios.

Mismatch between the I and Q paths of the first integrator breaks the complex symmetry, so the
path-resolved form writes that integrator per path, with Y1 = y1_i + j y1_q, X = x_i + j x_q and
D = d_i + j d_q:

    dy1_i/dt + cx_i dy1_q/dt = a1 (gx_i x_i - gd_i d_i) - r_i wc y1_q - l_i y1_i - g y2_i
    dy1_q/dt - cx_q dy1_i/dt = a1 (gx_q x_q - gd_q d_q) + r_q wc y1_i - l_q y1_q - g y2_q
    l = wc tan(phi)

gx and gd scale the input and DAC gains, r the resonance, and the loss l leads the path's phase
at the IF by phi. cx is the capacitance from the other path's y1 into this path's virtual ground
over the integrating capacitor. It is positive when connected like R_C1, so that it adds j w cx
to r wc in the cross-coupling. The two rows are solved for dy1_i/dt and dy1_q/dt. The second
integrator keeps its complex form. With gx = gd = r = 1 and phi = cx = 0 on both paths this is
the complex loop above. Equal cx on both paths divides the first integrator's rates by 1 - j cx
and keeps the complex symmetry.
"""

import dataclasses

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares
from scipy.signal import butter, lfilter

FS = 13e6
TS = 1 / FS
IF_HZ = 100e3
SPLIT_HZ = 58e3


@dataclasses.dataclass(frozen=True)
class Loop:
    a1: float = 0.2348 / TS
    a2: float = 0.2281 / TS
    k1: float = 0.7517
    kd: float = 0.0861
    g: float = 0.003452 / TS
    wc: float = 2 * np.pi * IF_HZ
    compensated: bool = True
    rc: float = 1.0
    delay: float = 0.513 * TS
    dac_gain: float = 1.0
    wc2: float | None = None
    loss1: float = 0.0
    loss2: float = 0.0
    cross1: float = 0.0
    compensation: float | None = None
    lag1: float = 0.0
    lag2: float = 0.0

    def scaled(self, **changes):
        return dataclasses.replace(self, **changes)

    @property
    def rates(self):
        return self.a1 / self.rc, self.a2 / self.rc, self.wc / self.rc, self.g / self.rc

    @property
    def c(self):
        if self.compensation is not None:
            return self.compensation
        return 1.0 if self.compensated else 0.0

    @property
    def second_rates(self):
        """wc2, loss1 and loss2 after the RC scaling."""
        wc2 = self.wc if self.wc2 is None else self.wc2
        return wc2 / self.rc, self.loss1 / self.rc, self.loss2 / self.rc

    @property
    def lagged(self):
        if (self.lag1 > 0) != (self.lag2 > 0):
            raise ValueError("give both OTAs a lag, or neither")
        return self.lag1 > 0

    def matrices(self):
        """Complex A (2x2) and the input columns for X and D, with ideal OTAs."""
        a1, a2, wc, g = self.rates
        wc2, loss1, loss2 = self.second_rates
        k1, kd, c = self.k1, self.kd, self.c
        a = np.array([[1j * wc - loss1 - g * k1, -g],
                      [a2 + 1j * (1 - c) * k1 * wc2 - loss2 * k1, 1j * wc2 - loss2]], complex)
        b_x = np.array([a1, 0], complex)
        b_d = np.array([-a1 * self.dac_gain + g * kd, -(1j * wc2 - loss2) * kd], complex)
        a[0], b_x[0], b_d[0] = (row / (1 - 1j * self.cross1) for row in (a[0], b_x[0], b_d[0]))
        return a, b_x, b_d

    def state_space(self):
        """A, the columns for X and D, and the quantizer's view y = C s + e d of the held decision d.

        With ideal OTAs the states are (Y1, W). Each OTA's output otherwise follows its integrated
        charge with its own time constant, and the states are (V1, Y1, W, Y2):

            dV1/dt = a1 X - a1 gd D + j wc Y1 - l1 V1 - g Y2 + j cx dY1/dt
            dY1/dt = (V1 - Y1) / lag1
            dW/dt  = a2 Y1 + j wc2 Y2 - j c k1 wc2 Y1 - l2 V2,    V2 = W + k1 Y1 - kd D
            dY2/dt = (V2 - Y2) / lag2
        """
        if not self.lagged:
            a, b_x, b_d = self.matrices()
            return a, b_x, b_d, np.array([self.k1, 1.0], complex), -self.kd
        a1, a2, wc, g = self.rates
        wc2, loss1, loss2 = self.second_rates
        k1, kd, c, cx = self.k1, self.kd, self.c, self.cross1
        follow1, follow2 = 1 / self.lag1, 1 / self.lag2
        a = np.array([
            [-loss1 + 1j * cx * follow1, 1j * wc - 1j * cx * follow1, 0.0, -g],
            [follow1, -follow1, 0.0, 0.0],
            [0.0, a2 - 1j * c * k1 * wc2 - loss2 * k1, -loss2, 1j * wc2],
            [0.0, k1 * follow2, follow2, -follow2],
        ], complex)
        b_x = np.array([a1, 0, 0, 0], complex)
        b_d = np.array([-a1 * self.dac_gain, 0, loss2 * kd, -kd * follow2], complex)
        return a, b_x, b_d, np.array([0, 0, 0, 1.0], complex), 0.0


def _step(a, b_x, b_d, h):
    """Exact update over h with X and D held: s' = F s + G_x x + G_d d."""
    size = len(b_x)
    m = np.zeros((size + 2, size + 2), complex)
    m[:size, :size], m[:size, size], m[:size, size + 1] = a * h, b_x * h, b_d * h
    e = expm(m)
    return e[:size, :size], e[:size, size], e[:size, size + 1]


def _delay(loop):
    return min(max(loop.delay, 1e-15), TS - 1e-15)


def _integrate(loop, x_of_t, n, start_state, start_bit, clip):
    """Clock-edge states, the decisions, and the inputs held over the two parts of each cycle."""
    a, b_x, b_d = loop.matrices()
    tau = _delay(loop)
    (f1, gx1, gd1), (f2, gx2, gd2) = _step(a, b_x, b_d, tau), _step(a, b_x, b_d, TS - tau)
    times = np.arange(n) * TS
    x_early = np.asarray(x_of_t(times + tau / 2), complex)
    x_late = np.asarray(x_of_t(times + tau + (TS - tau) / 2), complex)

    # scalar arithmetic, because numpy calls on 2-vectors dominate the run time
    p11, p12, p21, p22 = (complex(v) for v in f1.ravel())
    q11, q12, q21, q22 = (complex(v) for v in f2.ravel())
    u1, u2, v1, v2 = complex(gx1[0]), complex(gx1[1]), complex(gd1[0]), complex(gd1[1])
    r1, r2, w1, w2 = complex(gx2[0]), complex(gx2[1]), complex(gd2[0]), complex(gd2[1])
    k1, kd = loop.k1, loop.kd
    s1, s2 = complex(start_state[0]), complex(start_state[1])
    d_old = complex(start_bit)
    states = np.empty((n, 2), complex)
    bits = np.empty(n, complex)
    held = np.empty(n, complex)
    for k, (xe, xl) in enumerate(zip(x_early.tolist(), x_late.tolist())):
        states[k] = s1, s2
        held[k] = d_old
        y = s2 + k1 * s1 - kd * d_old
        d_new = complex(1.0 if y.real >= 0 else -1.0, 1.0 if y.imag >= 0 else -1.0)
        bits[k] = d_new
        s1, s2 = p11 * s1 + p12 * s2 + u1 * xe + v1 * d_old, p21 * s1 + p22 * s2 + u2 * xe + v2 * d_old
        s1, s2 = q11 * s1 + q12 * s2 + r1 * xl + w1 * d_new, q21 * s1 + q22 * s2 + r2 * xl + w2 * d_new
        if clip is not None:
            s1 = complex(min(max(s1.real, -clip), clip), min(max(s1.imag, -clip), clip))
            s2 = complex(min(max(s2.real, -clip), clip), min(max(s2.imag, -clip), clip))
        d_old = d_new
    return states, bits, held, x_early, x_late


def simulate(loop, x_of_t, n, start_state=(0j, 0j), start_bit=1 + 1j, clip=None):
    """Run n clock cycles. x_of_t(t) gives the complex input (array in, array out).

    Returns the bits (complex, +-1 +-j), and the Y1 and Y2 samples at each clock edge.
    The input is held at its value in the middle of each of the two sub-intervals of a cycle.
    clip, if given, limits each integrator's real and imaginary parts (an OTA's linear range).
    """
    states, bits, held, _, _ = _integrate(loop, x_of_t, n, start_state, start_bit, clip)
    y1 = states[:, 0]
    y2 = states[:, 1] + loop.k1 * y1 - loop.kd * held
    return bits, y1, y2


def between_edges(loop, x_of_t, n, substeps=16, start_state=(0j, 0j), start_bit=1 + 1j):
    """Y1 and Y2 on a grid of points within every cycle, for swings at their true peak.

    Each cycle is cut into about substeps equal parts on either side of the DAC edge, and Y2 is
    taken on both sides of that edge, where the direct path kd steps it. Column 0 is the clock
    edge itself. Returns the bits and two (n, points) arrays.
    """
    states, bits, held, x_early, x_late = _integrate(loop, x_of_t, n, start_state, start_bit, None)
    a, b_x, b_d = loop.matrices()
    tau = _delay(loop)
    early = max(1, round(substeps * tau / TS))
    late = max(1, substeps - early)
    f1, gx1, gd1 = _step(a, b_x, b_d, tau)

    # before the DAC edge, old decision
    parts = [_step(a, b_x, b_d, tau * m / early) for m in range(early + 1)]
    y1_columns, y2_columns = [], []
    for f, gx, gd in parts:
        s = states @ f.T + np.outer(x_early, gx) + np.outer(held, gd)
        y1_columns.append(s[:, 0])
        y2_columns.append(s[:, 1] + loop.k1 * s[:, 0] - loop.kd * held)

    # from the DAC edge to just before the next clock edge, new decision
    at_edge = states @ f1.T + np.outer(x_early, gx1) + np.outer(held, gd1)
    for m in range(late):
        f, gx, gd = _step(a, b_x, b_d, (TS - tau) * m / late)
        s = at_edge @ f.T + np.outer(x_late, gx) + np.outer(bits, gd)
        y1_columns.append(s[:, 0])
        y2_columns.append(s[:, 1] + loop.k1 * s[:, 0] - loop.kd * bits)
    return bits, np.column_stack(y1_columns), np.column_stack(y2_columns)


def peak_swing(values):
    """Largest |Re| or |Im|, the peak of either path's differential voltage."""
    values = np.asarray(values)
    return float(max(np.abs(values.real).max(), np.abs(values.imag).max()))


def tone(amplitude, frequency):
    return lambda t: amplitude * np.exp(2j * np.pi * frequency * t)


def dt_system(loop):
    """The loop sampled at the clock edges: z[k+1] = A z[k] + B d[k], y2[k] = C z[k], z = (Y1, W, d[k-1])."""
    a, b_x, b_d = loop.matrices()
    tau = _delay(loop)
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


def input_response(loop, freqs_hz):
    """H_x(j 2 pi f) = C (sI - A)^-1 b_x, the continuous-time path from X to the quantizer input."""
    a, b_x, _, c_out, _ = loop.state_space()
    identity = np.eye(len(b_x))
    return np.array([c_out @ np.linalg.solve(2j * np.pi * f * identity - a, b_x) for f in np.atleast_1d(freqs_hz)])


def stf(loop, freqs_hz):
    """H_x(j 2 pi f) NTF(e^(j 2 pi f Ts)), since the input is filtered in continuous time before the sampler."""
    freqs_hz = np.atleast_1d(np.asarray(freqs_hz, float))
    return input_response(loop, freqs_hz) * ntf(loop, freqs_hz / FS)


def ntf_zeros(loop):
    """NTF zeros in z (the sampled loop filter's poles), the delay state's pole at the origin left out."""
    poles = np.linalg.eigvals(dt_system(loop)[0])
    poles = np.delete(poles, np.argmin(np.abs(poles)))
    return poles[np.argsort(np.angle(poles))]


def impulse(loop, n=16):
    """First n samples of the DT loop filter's impulse response (the bit to -Y2)."""
    big_a, big_b, big_c = dt_system(loop)
    state = big_b.copy()
    response = np.zeros(n, complex)
    for k in range(1, n):
        response[k] = -big_c @ state
        state = big_a @ state
    return response


def target_ntf(h_inf, split_norm=0.0):
    """Lowpass prototype of a second-order NTF: zeros at +-split_norm (cycles per sample) and a
    maximally flat highpass denominator whose out-of-band peak is h_inf. Returns (zeros, poles) in z."""
    zeros = np.exp(2j * np.pi * np.array([-split_norm, split_norm]))
    numerator = np.real(np.poly(zeros))
    z = np.exp(1j * np.linspace(0, np.pi, 2048))

    def peak(cutoff):
        _, den = butter(2, cutoff, "high")
        return np.max(np.abs(np.polyval(numerator, z) / np.polyval(den, z)))

    low, high = 1e-4, 0.99
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if peak(middle) < h_inf else (low, middle)
    _, den = butter(2, (low + high) / 2, "high")
    return zeros, np.roots(den)


def dt_impulse(zeros, poles, n=16):
    """Impulse response of L = 1/NTF - 1 = (D - N)/N for the monic NTF N/D."""
    numerator, denominator = np.poly(zeros), np.poly(poles)
    unit = np.zeros(n)
    unit[0] = 1
    return lfilter(np.real(denominator - numerator), np.real(numerator), unit)


def split_rate(a2, k1, split):
    """g that puts the prototype's poles, roots of s^2 + g k1 s + g a2, at +-j split rad/s."""
    discriminant = a2**2 - (k1 * split) ** 2
    if discriminant < 0:
        raise ValueError("no real g reaches this split with the given a2 and k1")
    return 2 * (a2 - np.sqrt(discriminant)) / k1**2


def map_ntf(zeros, poles, delay, a1_ts, samples=16):
    """Impulse-invariant mapping of a lowpass prototype NTF to (a2, k1, kd, g) at the given a1.

    The fit is made on the prototype (wc = 0), where the sampled NRZ response is real. The
    complex loop is its translation to the IF by R_C and R_S1, which is exact in continuous time.
    Mapping the rotated DT NTF instead would ask for complex coefficients, because the DAC pulse
    does not rotate within the cycle. With g = 0 the fit is linear in k1 a1, a1 a2 and kd. The
    split feedback goes through Y2 = W + k1 Y1, so g also damps the poles by g k1 / 2. g is then
    tied to a2 and k1 so that the zeros keep their frequency exactly, and the rest is a nonlinear
    least-squares fit started from the unsplit solution. Returns the loop and the largest error
    of the fitted impulse response.
    """
    target = dt_impulse(zeros, poles, samples)
    a1 = a1_ts / TS
    split = float(np.max(np.abs(np.angle(zeros)))) / TS

    def build(a2_ts, k1, kd):
        g = split_rate(a2_ts / TS, k1, split) if split > 0 else 0.0
        return Loop(a1=a1, a2=a2_ts / TS, k1=k1, kd=kd, g=g, delay=delay)

    def response(loop):
        return impulse(loop.scaled(wc=0.0), samples).real

    units = ((0.0, 1.0, 0.0), (1.0, 0.0, 0.0), (0.0, 0.0, 1.0))
    basis = [response(Loop(a1=a1, a2=a2_ts / a1_ts / TS, k1=k1 / a1_ts, kd=kd, g=0.0, delay=delay)) for a2_ts, k1, kd in units]
    (k1a1, a1a2, kd), *_ = np.linalg.lstsq(np.column_stack(basis), target, rcond=None)
    guess = [a1a2 / a1_ts, k1a1 / a1_ts, kd]
    if split > 0:

        def residual(x):
            try:
                return response(build(*x)) - target
            except ValueError:
                return np.full(samples, 1e3)

        guess = least_squares(residual, guess, x_scale="jac", xtol=1e-14, ftol=1e-14).x
    loop = build(*guess)
    return loop, float(np.max(np.abs(response(loop) - target)))


@dataclasses.dataclass(frozen=True)
class IntegratorPath:
    """One path of the first integrator against the loop: gx (input_gain), gd (dac_gain) and
    r (resonance) as factors, phi (phase), the lead at the IF in radians, and cx
    (cross_capacitance) as a ratio."""

    input_gain: float = 1.0
    dac_gain: float = 1.0
    resonance: float = 1.0
    phase: float = 0.0
    cross_capacitance: float = 0.0


def path_matrices(loop, paths=(IntegratorPath(), IntegratorPath())):
    """Real A (4x4) and the input columns for (x_i, x_q) and (d_i, d_q), state (y1_i, y1_q, w_i, w_q)."""
    a1, a2, wc, g = loop.rates
    c = 1.0 if loop.compensated else 0.0
    k1, kd = loop.k1, loop.kd
    path_i, path_q = paths
    loss_i, loss_q = wc * np.tan(path_i.phase), wc * np.tan(path_q.phase)

    # y2 = w + k1 y1 - kd d on each path
    a = np.array([
        [-loss_i - g * k1, -path_i.resonance * wc, -g, 0.0],
        [path_q.resonance * wc, -loss_q - g * k1, 0.0, -g],
        [a2, -(1 - c) * k1 * wc, 0.0, -wc],
        [(1 - c) * k1 * wc, a2, wc, 0.0],
    ])
    b_x = np.array([[a1 * path_i.input_gain, 0.0], [0.0, a1 * path_q.input_gain], [0.0, 0.0], [0.0, 0.0]])
    b_d = np.array([
        [-a1 * path_i.dac_gain + g * kd, 0.0],
        [0.0, -a1 * path_q.dac_gain + g * kd],
        [0.0, wc * kd],
        [-wc * kd, 0.0],
    ])

    # first integrator solved for dy1/dt, E = [[1, cx_i], [-cx_q, 1]]
    cx_i, cx_q = path_i.cross_capacitance, path_q.cross_capacitance
    e_inverse = np.array([[1.0, -cx_i], [cx_q, 1.0]]) / (1.0 + cx_i * cx_q)
    a[:2], b_x[:2], b_d[:2] = e_inverse @ a[:2], e_inverse @ b_x[:2], e_inverse @ b_d[:2]
    return a, b_x, b_d


def _hold(a, b, h):
    """Exact update over h with every input held: s' = F s + G u."""
    size, inputs = b.shape
    m = np.zeros((size + inputs, size + inputs))
    m[:size, :size], m[:size, size:] = a * h, b * h
    e = expm(m)
    return e[:size, :size], e[:size, size:]


def simulate_paths(loop, paths, x_of_t, n, start_state=(0j, 0j), start_bit=1 + 1j):
    """simulate() on the path-resolved loop, paths = (I, Q): the bits and the Y1 and Y2 samples
    at each clock edge, complex as there."""
    a, b_x, b_d = path_matrices(loop, paths)
    tau = _delay(loop)
    f1, g1 = _hold(a, np.hstack([b_x, b_d]), tau)
    f2, g2 = _hold(a, np.hstack([b_x, b_d]), TS - tau)

    # over a cycle: s' = F s + (input drive) + (old decision) + (new decision)
    f = f2 @ f1
    times = np.arange(n) * TS
    x_early = np.asarray(x_of_t(times + tau / 2), complex)
    x_late = np.asarray(x_of_t(times + tau + (TS - tau) / 2), complex)
    drive = (np.column_stack([x_early.real, x_early.imag]) @ (f2 @ g1[:, :2]).T
             + np.column_stack([x_late.real, x_late.imag]) @ g2[:, :2].T)
    old_column, new_column = f2 @ g1[:, 2:], g2[:, 2:]
    levels = (-1.0, 1.0)
    feedback = {(old_i, old_q, new_i, new_q): tuple((old_column @ (old_i, old_q) + new_column @ (new_i, new_q)).tolist())
                for old_i in levels for old_q in levels for new_i in levels for new_q in levels}

    # scalar arithmetic, as in _integrate
    (f00, f01, f02, f03), (f10, f11, f12, f13), (f20, f21, f22, f23), (f30, f31, f32, f33) = f.tolist()
    k1, kd = loop.k1, loop.kd
    s0, s1, s2, s3 = start_state[0].real, start_state[0].imag, start_state[1].real, start_state[1].imag
    old_i, old_q = (1.0 if start_bit.real >= 0 else -1.0), (1.0 if start_bit.imag >= 0 else -1.0)
    states, held, bits = [], [], []
    for u0, u1, u2, u3 in drive.tolist():
        states.append((s0, s1, s2, s3))
        held.append((old_i, old_q))
        new_i = 1.0 if s2 + k1 * s0 - kd * old_i >= 0 else -1.0
        new_q = 1.0 if s3 + k1 * s1 - kd * old_q >= 0 else -1.0
        bits.append((new_i, new_q))
        v0, v1, v2, v3 = feedback[old_i, old_q, new_i, new_q]
        s0, s1, s2, s3 = (f00 * s0 + f01 * s1 + f02 * s2 + f03 * s3 + u0 + v0,
                          f10 * s0 + f11 * s1 + f12 * s2 + f13 * s3 + u1 + v1,
                          f20 * s0 + f21 * s1 + f22 * s2 + f23 * s3 + u2 + v2,
                          f30 * s0 + f31 * s1 + f32 * s2 + f33 * s3 + u3 + v3)
        old_i, old_q = new_i, new_q

    states, held, bits = np.array(states), np.array(held), np.array(bits)
    y1 = states[:, 0] + 1j * states[:, 1]
    w = states[:, 2] + 1j * states[:, 3]
    y2 = w + k1 * y1 - kd * (held[:, 0] + 1j * held[:, 1])
    return bits[:, 0] + 1j * bits[:, 1], y1, y2


def run(loop, x_of_t, n, noise=None, start_state=None, start_bit=1 + 1j):
    """The bits of n clock cycles of the loop in its state-space form, ideal or lagged OTAs alike.

    The input is held at its value in the middle of each part of a cycle, before and after the
    DAC edge, and noise, an (n, 2) complex array of input-referred samples for those two parts,
    is added to it.
    """
    tau = _delay(loop)
    times = np.arange(n) * TS
    x_early = np.asarray(x_of_t(times + tau / 2), complex)
    x_late = np.asarray(x_of_t(times + tau + (TS - tau) / 2), complex)
    if noise is not None:
        x_early, x_late = x_early + noise[:, 0], x_late + noise[:, 1]
    size = len(loop.state_space()[1])
    start = np.zeros((1, size), complex) if start_state is None else np.asarray(start_state, complex).reshape(1, size)
    return run_batch(loop, x_early[None], x_late[None], start, np.array([start_bit]))[0]


def run_batch(loop, x_early, x_late, start_states, start_bits):
    """run() on several records at once: x_early and x_late are (records, n) inputs already held,
    start_states (records, states) and start_bits (records,)."""
    a, b_x, b_d, c_out, e_out = loop.state_space()
    tau = _delay(loop)
    f1, gx1, gd1 = _step(a, b_x, b_d, tau)
    f2, gx2, gd2 = _step(a, b_x, b_d, TS - tau)

    # over a cycle: s' = F s + (input drive) + (old decision) + (new decision)
    f_transposed = (f2 @ f1).T
    early_column, late_column = f2 @ gx1, gx2
    old_column, new_column = f2 @ gd1, gd2

    def decide(values):
        return np.where(values.real >= 0, 1.0, -1.0) + 1j * np.where(values.imag >= 0, 1.0, -1.0)

    states = np.array(start_states, complex)
    old = decide(np.asarray(start_bits, complex))
    records, n = x_early.shape
    bits = np.empty((records, n), complex)
    for k in range(n):
        new = decide(states @ c_out + e_out * old)
        bits[:, k] = new
        states = (states @ f_transposed + np.outer(x_early[:, k], early_column) + np.outer(x_late[:, k], late_column)
                  + np.outer(old, old_column) + np.outer(new, new_column))
        old = new
    return bits


def noise_sequence(white, flicker, n, seed, low_hz=None):
    """Input-referred noise for run(): independent I and Q sequences with the one-sided PSD
    white + flicker / f (V^2/Hz, differential), at the two holds of each cycle.

    A seeded Gaussian sequence at two samples a cycle is shaped in frequency. The PSD is cut to
    zero below low_hz (default: the record's first bin) and at DC.
    """
    rng = np.random.default_rng(seed)
    rate = 2 * FS
    count = 2 * n
    freqs = np.fft.rfftfreq(count, 1 / rate)
    low = freqs[1] if low_hz is None else low_hz
    psd = np.zeros_like(freqs)
    above = freqs >= low
    psd[above] = white + flicker / freqs[above]

    # a unit Gaussian sequence at this rate has a one-sided PSD of 2 / rate
    paths = []
    for _ in range(2):
        spectrum = np.fft.rfft(rng.standard_normal(count)) * np.sqrt(psd * rate / 2)
        paths.append(np.fft.irfft(spectrum, count))
    return (paths[0] + 1j * paths[1]).reshape(n, 2)


def sndr_curve(loop, levels_dbfs, record, seed, white=0.0, flicker=0.0, tone_hz=150e3, settle=520, starts=1):
    """In-band SNDR of the loop for a complex tone at each level, from one seed, which sets the
    noise sequence and the starting state of each run. With several starts a level's SNDR is its
    mean signal over its mean noise, because near overload a record's figure depends on where the
    loop starts as much as on its length."""
    from measure.spectrum import tone_figures

    rng = np.random.default_rng(seed)
    size = len(loop.state_space()[1])
    n = settle + record
    tau = _delay(loop)
    times = np.arange(n) * TS
    amplitudes = np.repeat(10 ** (np.asarray(levels_dbfs, float) / 20), starts)
    x_early = np.outer(amplitudes, np.exp(2j * np.pi * tone_hz * (times + tau / 2)))
    x_late = np.outer(amplitudes, np.exp(2j * np.pi * tone_hz * (times + tau + (TS - tau) / 2)))
    if white > 0 or flicker > 0:
        for row in range(len(amplitudes)):
            noise = noise_sequence(white, flicker, n, int(rng.integers(2**31)))
            x_early[row] += noise[:, 0]
            x_late[row] += noise[:, 1]
    states = 0.1 * (rng.standard_normal((len(amplitudes), size)) + 1j * rng.standard_normal((len(amplitudes), size)))
    bits = run_batch(loop, x_early, x_late, states, np.full(len(amplitudes), 1 + 1j))
    figures = [tone_figures(row[settle:], tone_hz) for row in bits]
    signal = np.array([10 ** (figure.signal_dbfs / 10) for figure in figures]).reshape(-1, starts).mean(axis=1)
    noise = np.array([10 ** (figure.noise_dbfs / 10) for figure in figures]).reshape(-1, starts).mean(axis=1)
    return 10 * np.log10(signal / noise)
