"""Each complex integrator of the loop filter in place, from AC analyses of the two integrators
together at one corner, fitted to the loop model's coefficients.

The first sweep holds the second integrator in its resistive reset with the split-zero feedback
open, so that y1 is the first integrator's own response to its input (T1x) and its DAC input
(T1d). The second sweep runs both integrators, and the split-zero feedback into the first (T12)
and the second integrator's responses to y1 (T21) and to its DAC input (T2d) follow from
Y1 = T1x X + T1d D + T12 Y2 and Y2 = T21 Y1 + T2d D. A third sweep reads the OTA's own gain in
place, the ratio of y1 to its virtual ground. A drive is 1 V differential.
"""

import dataclasses

import numpy as np

from benches.model_mismatch import DRIVES, ac_body
from benches import trim
from benches.ngspice import BenchError, ngspice
from measure.edges import read_wrdata
from measure.spectrum import MeasurementError
from model.ctsd import TS, Loop

SWEEP = "dec 50 1k 10meg"
# the first-order integrators are fitted over this band of |f|, and each OTA's lag above it
FIT_BAND_HZ = (5e3, 1e6)
LAG_BAND_HZ = (1e6, 6.5e6)
# the split-zero feedback through the T networks, whose resistors' own capacitance turns its phase
# above the band
FEEDBACK_BAND_HZ = 250e3
# the fitted loop filter must hold over the bands to this rms relative error
FIT_LIMIT = 0.03
OTA_SWEEP = "dec 20 100 1g"


def sweep_lines(sweep, outputs, prefix):
    vectors = [f"{output}_{path}" for output in outputs for path in ("i", "q")]
    lines = []
    for drive, (positive, negative) in DRIVES.items():
        lines += [f"alter @{positive}[acmag] = 0.5", f"alter @{negative}[acmag] = 0.5", f"ac {sweep}"]
        lines += [f"let {vector} = v({vector}_p) - v({vector}_n)" for vector in vectors]
        lines += [f"wrdata {prefix}_{drive}.txt {' '.join(vectors)}",
                  f"alter @{positive}[acmag] = 0", f"alter @{negative}[acmag] = 0"]
    return lines


def control_lines(vdd):
    lines = ["save v(y1_i_p) v(y1_i_n) v(y1_q_p) v(y1_q_n) v(y2_i_p) v(y2_i_n) v(y2_q_p) v(y2_q_n) v(vg_i_p) v(vg_i_n)"]

    # first integrator alone, the second in reset and the split-zero feedback open
    lines += sweep_lines(SWEEP, ("y1",), "alone")

    # both integrators running
    lines += ["alter vreset2 = 0", f"alter vreset2b = {vdd}"]
    lines += sweep_lines(SWEEP, ("y1", "y2"), "loop")

    # amplifier gain in place
    positive, negative = DRIVES["vin_i"]
    lines += [f"alter @{positive}[acmag] = 0.5", f"alter @{negative}[acmag] = 0.5", f"ac {OTA_SWEEP}",
              "let ota = (v(y1_i_p) - v(y1_i_n)) / (v(vg_i_p) - v(vg_i_n))", "wrdata ota.txt ota"]
    return "\n".join(lines)


def read_transfer(path, outputs):
    try:
        freqs, values = read_wrdata(path, 2 * outputs, values=2)
    except MeasurementError as error:
        raise BenchError(str(error)) from None
    if len(freqs) < 10:
        raise BenchError(f"{path} holds {len(freqs)} frequencies")
    return freqs, values


def complex_response(matrix):
    """H(+f) and H(-f) of a complex-symmetric pair from its 2 x 2 transfer matrices (drive as the
    column): a positive-frequency input drives I with 1 and Q with -j."""
    sym = (matrix[:, 0, 0] + matrix[:, 1, 1]) / 2
    anti = (matrix[:, 1, 0] - matrix[:, 0, 1]) / 2
    return sym + 1j * anti, np.conj(sym - 1j * anti)


@dataclasses.dataclass
class Responses:
    """Complex responses on signed frequencies (Hz), both halves of each sweep."""

    freqs: np.ndarray
    t1x: np.ndarray
    t1d: np.ndarray
    t12: np.ndarray
    t21: np.ndarray
    t2d: np.ndarray
    y1x: np.ndarray
    y1d: np.ndarray
    y2x: np.ndarray
    y2d: np.ndarray
    ota_freqs: np.ndarray
    ota_gain: np.ndarray


def responses(folder):
    def matrices(prefix, outputs):
        columns = {}
        freqs = None
        for drive in DRIVES:
            f, values = read_transfer(folder / f"{prefix}_{drive}.txt", outputs)
            if freqs is None:
                freqs = f
            elif f.shape != freqs.shape or not np.allclose(f, freqs, rtol=1e-9, atol=0):
                raise BenchError(f"the sweep of {drive} is on other frequencies")
            columns[drive] = values
        result = []
        for output in range(outputs):
            result.append({kind: np.stack([np.column_stack(columns[f"{kind}_i"][2 * output:2 * output + 2]),
                                          np.column_stack(columns[f"{kind}_q"][2 * output:2 * output + 2])], axis=2)
                           for kind in ("vin", "dac")})
        return freqs, result

    def both(matrix):
        plus, minus = complex_response(matrix)
        return np.concatenate([minus[::-1], plus])

    freqs, (alone,) = matrices("alone", 1)
    loop_freqs, (y1, y2) = matrices("loop", 2)
    if not np.allclose(freqs, loop_freqs, rtol=1e-9, atol=0):
        raise BenchError("the two sweeps are on other frequencies")
    signed = np.concatenate([-freqs[::-1], freqs])
    t1x, t1d = both(alone["vin"]), both(alone["dac"])
    y1x, y1d, y2x, y2d = both(y1["vin"]), both(y1["dac"]), both(y2["vin"]), both(y2["dac"])
    t12 = (y1x - t1x) / y2x
    t21 = y2x / y1x
    t2d = y2d - t21 * y1d

    try:
        ota_freqs, (ota,) = read_wrdata(folder / "ota.txt", 1, values=2)
    except MeasurementError as error:
        raise BenchError(str(error)) from None
    return Responses(signed, t1x, t1d, t12, t21, t2d, y1x, y1d, y2x, y2d, ota_freqs, ota)


def run(folder, vdd, code=trim.POWER_UP):
    ngspice(folder, "loop_filter", ac_body(control_lines(vdd), code))
    return responses(folder)


def _in_band(freqs, band):
    low, high = band
    return (np.abs(freqs) >= low) & (np.abs(freqs) <= high)


def first_integrator(s, a1, dac_gain, wc1, loss1, cross, g, lag1):
    """T1x, T1d and T12 of the loop model's first integrator, whose OTA output follows its
    integrated charge with the time constant lag1, inside the cross-coupling too."""
    common = 1 / ((s + loss1) * (1 + s * lag1) - 1j * (wc1 + cross * s))
    return a1 * common, -a1 * dac_gain * common, -g * common


def second_integrator(s, a2, k1, compensation, wc2, loss2, kd, lag2):
    """T21 and T2d of the loop model's second integrator, in the same form."""
    common = 1 / ((s + loss2) * (1 + s * lag2) - 1j * wc2)
    return (a2 + k1 * (s - 1j * compensation * wc2)) * common, -kd * s * common


@dataclasses.dataclass
class Fit:
    loop: Loop
    error: float
    ota_dc_gain_db: float
    ota_ugf_hz: float


def _relative(measured, model):
    error = 1 - model / measured
    return np.concatenate([error.real, error.imag])


def closed(s, first, second):
    """Y1 and Y2 of the running loop filter for X = 1 and for D = 1, from the integrators'
    coefficients: Y1 = T1x X + T1d D + T12 Y2 and Y2 = T21 Y1 + T2d D."""
    t1x, t1d, t12 = first_integrator(s, *first)
    t21, t2d = second_integrator(s, *second)
    ring = 1 - t12 * t21
    y1x = t1x / ring
    y1d = (t1d + t12 * t2d) / ring
    return y1x, y1d, t21 * y1x, t21 * y1d + t2d


def fit(responses, delay):
    """The loop model's coefficients from the responses, and the rms relative error of the fitted
    loop filter over the fit and lag bands, the worst of its four responses. The rms is taken
    because the running loop filter resonates at the split zeros, where a pole moved by a small
    fraction of its frequency gives a large error at a single point.

    The second integrator is fitted to T21 and T2d. The first is fitted to its own responses, which
    hold the few per cent of split-zero feedback that the shunt switch leaves in the first sweep,
    and then to Y1 of the running loop filter with the measured T21 and T2d, which hold no such
    error.
    """
    from scipy.optimize import least_squares

    s = 2j * np.pi * responses.freqs
    wide = (np.abs(responses.freqs) >= FIT_BAND_HZ[0]) & (np.abs(responses.freqs) <= LAG_BAND_HZ[1])
    near = (np.abs(responses.freqs) >= FIT_BAND_HZ[0]) & (np.abs(responses.freqs) <= FEEDBACK_BAND_HZ)
    nominal = Loop()
    wc = nominal.wc

    # coefficients in units of 1/Ts, wc and Ts, so that all are near 1
    def first(x):
        a1, dac_gain, wc1, loss1, cross, g, lag1 = x
        return a1 / TS, dac_gain, wc1 * wc, loss1 * wc, cross, g / TS, lag1 * TS

    def second(x):
        a2, k1, compensation, wc2, loss2, kd, lag2 = x
        return a2 / TS, k1, compensation, wc2 * wc, loss2 * wc, kd, lag2 * TS

    def first_residual(x):
        t1x, t1d, t12 = first_integrator(s, *first(x))
        return np.concatenate([_relative(responses.t1x[wide], t1x[wide]), _relative(responses.t1d[wide], t1d[wide]),
                               _relative(responses.t12[near], t12[near])])

    def second_residual(x):
        t21, t2d = second_integrator(s, *second(x))
        return np.concatenate([_relative(responses.t21[wide], t21[wide]), _relative(responses.t2d[wide], t2d[wide])])

    def running_residual(x):
        t1x, t1d, t12 = first_integrator(s, *first(x))
        ring = 1 - t12 * responses.t21
        return np.concatenate([_relative(responses.y1x[wide], (t1x / ring)[wide]),
                               _relative(responses.y1d[wide], ((t1d + t12 * responses.t2d) / ring)[wide])])

    # from the nominal loop, with a small loss so that no model sits on its pole
    start1 = [nominal.a1 * TS, 1.0, 1.0, 0.01, 0.0, nominal.g * TS, 0.05]
    start2 = [nominal.a2 * TS, nominal.k1, 1.0, 1.0, 0.01, nominal.kd, 0.05]
    x2 = least_squares(second_residual, start2, x_scale="jac").x
    x1 = least_squares(first_residual, start1, x_scale="jac").x
    x1 = least_squares(running_residual, x1, x_scale="jac").x
    x = np.concatenate([x1, x2])

    a1, dac_gain, wc1, loss1, cross, g, lag1 = first(x[:7])
    a2, k1, compensation, wc2, loss2, kd, lag2 = second(x[7:])
    if min(a1, a2, k1, g, lag1, lag2) <= 0:
        raise BenchError("a fitted coefficient of the loop filter has the wrong sign")
    loop = Loop(a1=a1, a2=a2, k1=k1, kd=kd, g=g, wc=wc1, delay=delay, dac_gain=dac_gain, wc2=wc2, loss1=loss1,
                loss2=loss2, cross1=cross, compensation=compensation, lag1=lag1, lag2=lag2)
    measured = (responses.y1x, responses.y1d, responses.y2x, responses.y2d)
    model = closed(s, first(x[:7]), second(x[7:]))
    error = max(float(np.sqrt(np.mean(np.abs(1 - fitted[wide] / value[wide]) ** 2))) for value, fitted in zip(measured, model))

    # amplifier in place
    gain = np.abs(responses.ota_gain)
    below = np.flatnonzero(gain < 1)
    if gain[0] <= 1 or below.size == 0:
        raise BenchError("the OTA's gain in place does not cross unity within the sweep")
    k = below[0]
    share = np.log(gain[k - 1]) / (np.log(gain[k - 1]) - np.log(gain[k]))
    ugf = float(np.exp(np.log(responses.ota_freqs[k - 1]) + share * np.log(responses.ota_freqs[k] / responses.ota_freqs[k - 1])))
    return Fit(loop, error, float(20 * np.log10(gain[0])), ugf)


def check(fitted):
    if fitted.error > FIT_LIMIT:
        raise BenchError(f"the fitted loop filter departs from its responses by {fitted.error * 100:.1f} %")
