"""Image rejection of the loop model with the I/Q errors of the first complex integrator.

Four AC sweeps of integrator1, loaded by integrator2 in its resistive reset and fed by the bias
cell, drive in turn the I input, the Q input, the I DAC input and the Q DAC input, and record y1
of both paths. From the transfer matrices at the IF follow each path's input gain, DAC gain,
resonance, phase and the capacitive part of its cross-coupling. The loop model then runs with
these as errors between the paths, and the ratio of a -6 dBFS tone at +150 kHz to its image at
-150 kHz in the complex output is the figure.
Run by signoff as a command bench, once for each mismatch sample: it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""

import dataclasses
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.ngspice import BenchError, ngspice  # noqa: E402
from benches import trim  # noqa: E402
from measure.edges import read_wrdata  # noqa: E402
from measure.spectrum import MeasurementError, image_rejection  # noqa: E402
from model.ctsd import TS, IntegratorPath, Loop, simulate_paths, tone  # noqa: E402

IF_HZ = 100e3
SWEEP_POINTS, SWEEP_START, SWEEP_STOP = 151, 50e3, 200e3
# the first-order model of each path must hold over the sweep to this relative error
FIT_LIMIT = 0.01

TONE_HZ = 150e3
LEVEL_DBFS = -6.0
SETTLE = 520
# a whole number of tone periods (260 samples hold three), long enough that the noise in the
# image's bins lies near -82 dBFS
RECORD = 260 * 2000

# each drive is a pair of sources, phased 0 and 180 degrees in the deck
DRIVES = {
    "vin_i": ("vip", "vin"),
    "vin_q": ("vqp", "vqn"),
    "dac_i": ("vdip", "vdin"),
    "dac_q": ("vdqp", "vdqn"),
}

AC_BODY = """
vsupply vdd 0 {vdd}
vcm_source cm 0 {vdd/2}
xbias ibias1 ibias2 ibias3 ibias4 vocm vdd 0 bias
* differential drives, switched on one pair at a time
vip source_ip cm dc 0 ac 0 0
vin source_in cm dc 0 ac 0 180
vqp source_qp cm dc 0 ac 0 0
vqn source_qn cm dc 0 ac 0 180
rip source_ip vin_i_p 300
rin source_in vin_i_n 300
rqp source_qp vin_q_p 300
rqn source_qn vin_q_n 300
vdip dac_source_ip cm dc 0 ac 0 0
vdin dac_source_in cm dc 0 ac 0 180
vdqp dac_source_qp cm dc 0 ac 0 0
vdqn dac_source_qn cm dc 0 ac 0 180
rdip dac_source_ip dac_i_p 300
rdin dac_source_in dac_i_n 300
rdqp dac_source_qp dac_q_p 300
rdqn dac_source_qn dac_q_n 300
* the second integrator's reset also opens the split-zero feedback, so that y1 is integrator1's own
* response under its loop load
vreset1 reset1 0 0
vreset1b reset1_b 0 {vdd}
vreset2 reset2 0 {vdd}
vreset2b reset2_b 0 0
xint1 vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n vg_i_p vg_i_n vg_q_p vg_q_n
+ y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset1 reset1_b reset2 reset2_b
+ {trim} vocm ibias1 ibias2 vdd 0 integrator1
xint2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n
+ reset2 reset2_b {trim} vocm ibias3 ibias4 vdd 0 integrator2
.control
{control}
.endc
"""


def ac_body(control, code=trim.POWER_UP):
    return AC_BODY.replace("{control}", control).replace("{trim}", trim.nodes(code))


def sweep_lines():
    lines = ["save v(y1_i_p) v(y1_i_n) v(y1_q_p) v(y1_q_n)"]
    for drive, (positive, negative) in DRIVES.items():
        lines += [f"alter @{positive}[acmag] = 0.5", f"alter @{negative}[acmag] = 0.5",
                  f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
                  "let y_i = v(y1_i_p) - v(y1_i_n)", "let y_q = v(y1_q_p) - v(y1_q_n)",
                  f"wrdata {drive}.txt y_i y_q",
                  f"alter @{positive}[acmag] = 0", f"alter @{negative}[acmag] = 0"]
    return "\n".join(lines)


def read_sweep(path):
    """Frequencies and the complex y1_i and y1_q of one sweep."""
    try:
        freqs, (y_i, y_q) = read_wrdata(path, 2, values=2)
    except MeasurementError as error:
        raise BenchError(str(error)) from None
    if len(freqs) < 3:
        raise BenchError(f"{path} holds {len(freqs)} frequencies")
    return freqs, np.column_stack([y_i, y_q])


def transfers(folder):
    """Frequencies and the transfer matrices from (x_i, x_q) and from (d_i, d_q) to (y1_i, y1_q),
    each (frequencies, 2, 2) with the drive as the column. A drive is 1 V differential."""
    sweeps = {drive: read_sweep(folder / f"{drive}.txt") for drive in DRIVES}
    freqs = sweeps["vin_i"][0]
    for drive, (other, _) in sweeps.items():
        if other.shape != freqs.shape or not np.allclose(other, freqs, rtol=1e-9, atol=0):
            raise BenchError(f"the sweep of {drive} is on other frequencies than that of vin_i")
    h_x = np.stack([sweeps["vin_i"][1], sweeps["vin_q"][1]], axis=2)
    h_d = np.stack([sweeps["dac_i"][1], sweeps["dac_q"][1]], axis=2)
    return freqs, h_x, h_d


@dataclasses.dataclass(frozen=True)
class PathCoefficients:
    """One path of integrator1 as a first-order integrator: gains and resonance in rad/s, the
    phase lead of its integration at the IF in radians, and the capacitance from the other path's
    y1 into its virtual ground over its integrating capacitor (positive when it is connected like
R_C1)."""

    input_gain: float
    dac_gain: float
    resonance: float
    phase: float
    cross_capacitance: float = 0.0

    @property
    def loss(self):
        return 2 * np.pi * IF_HZ * np.tan(self.phase)


def first_order(path_i, path_q):
    """E, A, B_x and B_d of the two paths: E d/dt y1 = A y1 + B_x x + B_d d."""
    e = np.array([[1.0, path_i.cross_capacitance], [-path_q.cross_capacitance, 1.0]])
    a = np.array([[-path_i.loss, -path_i.resonance], [path_q.resonance, -path_q.loss]])
    return e, a, np.diag([path_i.input_gain, path_q.input_gain]), -np.diag([path_i.dac_gain, path_q.dac_gain])


def extract(freqs, h_x, h_d):
    """Each path's coefficients at the IF, and the largest relative error of that first-order model
    over the sweep.

    With E = [[1, c_i], [-c_q, 1]], A = [[-l_i, -r_i], [r_q, -l_q]], B_x = diag(ax_i, ax_q) and
    B_d = -diag(ad_i, ad_q):

        M = H_x^-1 = B_x^-1 (j w E - A)
        B_x M H_d = B_d

    so at the IF ax = w / Im(M_pp), l = ax Re(M_pp), r_i = ax_i Re(M_iq), r_q = -ax_q Re(M_qi),
    c_i = ax_i Im(M_iq) / w, c_q = -ax_q Im(M_qi) / w, ad = -(B_x M H_d)_pp, and the phase lead
    is atan(l / w).
    """
    at = np.flatnonzero(np.isclose(freqs, IF_HZ, rtol=0, atol=1e-3))
    if at.size != 1:
        raise BenchError(f"the sweep has no point at the IF ({IF_HZ:g} Hz)")
    omega = 2 * np.pi * IF_HZ
    try:
        inverse = np.linalg.inv(h_x)
    except np.linalg.LinAlgError:
        raise BenchError("the input transfer matrix is singular") from None
    m = inverse[at[0]]
    input_gain = omega / m.diagonal().imag
    if np.any(input_gain <= 0):
        raise BenchError("y1 does not integrate the input with the sign of the loop")
    loss = input_gain * m.diagonal().real
    resonance = np.array([input_gain[0] * m[0, 1].real, -input_gain[1] * m[1, 0].real])
    cross_capacitance = np.array([input_gain[0] * m[0, 1].imag, -input_gain[1] * m[1, 0].imag]) / omega
    dac_gain = -(np.diag(input_gain) @ m @ h_d[at[0]]).diagonal().real
    if np.any(resonance <= 0) or np.any(dac_gain <= 0):
        raise BenchError("the cross-coupling or the DAC input acts with the wrong sign")
    paths = [PathCoefficients(input_gain[k], dac_gain[k], resonance[k], float(np.arctan2(loss[k], omega)), cross_capacitance[k])
             for k in range(2)]

    # first-order model against the whole sweep
    e, a, b_x, b_d = first_order(*paths)
    errors = []
    for f, measured, h in zip(freqs, inverse, h_d):
        model = np.linalg.inv(b_x) @ (2j * np.pi * f * e - a)
        errors.append(np.linalg.norm(measured - model) / np.linalg.norm(model))
        errors.append(np.linalg.norm(b_x @ measured @ h - b_d) / np.linalg.norm(b_d))
    return paths[0], paths[1], float(max(errors))


def model_paths(path_i, path_q):
    """The paths' errors for the loop model: each gain and resonance over the mean of both paths,
    and each phase and cross capacitance less their mean. What both paths share is the corner's,
    not the mismatch's."""
    pair = (path_i, path_q)

    def mean(name):
        return sum(getattr(path, name) for path in pair) / 2

    return tuple(IntegratorPath(input_gain=path.input_gain / mean("input_gain"), dac_gain=path.dac_gain / mean("dac_gain"),
                                resonance=path.resonance / mean("resonance"), phase=path.phase - mean("phase"),
                                cross_capacitance=path.cross_capacitance - mean("cross_capacitance"))
                 for path in pair)


def model_image(paths, record=RECORD):
    """Image figures of the model with these path errors, for a -6 dBFS tone at +150 kHz."""
    source = tone(10 ** (LEVEL_DBFS / 20), TONE_HZ)
    bits, _, _ = simulate_paths(Loop(), paths, source, SETTLE + record)
    return image_rejection(bits[SETTLE:], TONE_HZ)


def show(path_i, path_q, fit_error):
    for name, path in (("i", path_i), ("q", path_q)):
        print(f"input_gain_{name}_ts = {path.input_gain * TS:.6f}")
        print(f"dac_gain_{name}_ts = {path.dac_gain * TS:.6f}")
        print(f"phase_{name}_deg = {np.degrees(path.phase) - 90:.5f}")
        print(f"resonance_{name}_khz = {path.resonance / (2e3 * np.pi):.4f}")
        print(f"cross_capacitance_{name}_pct = {path.cross_capacitance * 100:.4f}")
    print(f"fit_error_pct = {fit_error * 100:.4f}")
    print(f"input_gain_error_pct = {(path_i.input_gain / path_q.input_gain - 1) * 100:.5f}")
    print(f"dac_gain_error_pct = {(path_i.dac_gain / path_q.dac_gain - 1) * 100:.5f}")
    print(f"resonance_error_pct = {(path_i.resonance / path_q.resonance - 1) * 100:.5f}")
    print(f"phase_error_deg = {np.degrees(path_i.phase - path_q.phase):.5f}")
    print(f"cross_capacitance_error_pct = {(path_i.cross_capacitance - path_q.cross_capacitance) * 100:.5f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        ngspice(folder, "paths", ac_body(sweep_lines()))
        path_i, path_q, fit_error = extract(*transfers(folder))
        show(path_i, path_q, fit_error)
        if fit_error > FIT_LIMIT:
            raise BenchError(f"integrator1 departs from a first-order integrator by {fit_error * 100:.2f} % over the sweep")
        figures = model_image(model_paths(path_i, path_q))
    except (BenchError, MeasurementError) as error:
        print(f"error: {error}")
        return 1
    print(f"image_dbfs = {figures.image_dbfs:.2f}")
    print(f"image_noise_dbfs = {figures.noise_dbfs:.2f}")
    if figures.noise_limited:
        print("note: the image lies within 10 dB of the noise in its bins, so image_rejection_db is the bound that the noise sets")
    print(f"image_rejection_db = {figures.rejection_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
