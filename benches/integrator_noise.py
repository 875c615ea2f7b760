"""Input-referred noise of the first complex integrator, from ngspice's noise analysis.

Integrator1 is loaded by integrator2 held in its resistive reset, with the split-zero T networks
connected and the DAC inputs at the common mode through the switch resistance. Each path is driven
by a floating source centred on the common mode.

ngspice refers the noise of y1_i to the I source alone, but y1_i also carries the Q path's noise
through the cross-coupling, and below the IF it is mostly the Q input that reaches y1_i. The
path's own input noise is therefore the output noise over the sum of the power gains from both
inputs. This holds when both paths have the same input noise, which is checked.

The model bench runs the deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR.
"""

import math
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
from measure.spectrum import BAND, FS, MeasurementError  # noqa: E402

BOLTZMANN = 1.380649e-23
SWEEP = "dec 20 100 10meg"
PATHS = ("i", "q")

FIT_BAND_HZ = (1e3, 1e6)
# largest relative departure of white + flicker / f from any point of the fit band. the amplifier's noise
# rises above 500 khz as the impedance of c1 falls, 5 % over the fit at 1 mhz at ss_hot
FIT_TOLERANCE = 0.10
RECORD = 65536
LOW_HZ = FS / RECORD

# ngspice's own gain and the ac sweep's must agree to this relative error
GAIN_TOLERANCE = 1e-3
SYMMETRY_TOLERANCE = 0.02
# the input and DAC resistor pairs of one path, at 0.8 times their typical 450.6 kohm to cover the
# low corner and the cold temperature coefficient, set the lowest white floor that is accepted
RESISTOR_FLOOR_OHMS = 4 * 0.8 * 450.6e3
# the point at the bottom of the sweep must rise this far over the floor, or the MOS flicker is missing
FLICKER_RISE = 2.0

BODY = """
vsupply vdd 0 {vdd}
vcm_source cm 0 {vdd/2}
xbias ibias1 ibias2 ibias3 ibias4 vocm vdd 0 bias
* floating drives, each centred on the common mode
vdrive_i drive_ip drive_in dc 0 ac 1
ecentre_i drive_in cm drive_ip drive_in -0.5
vdrive_q drive_qp drive_qn dc 0 ac 0
ecentre_q drive_qn cm drive_qp drive_qn -0.5
rip drive_ip vin_i_p 300
rin drive_in vin_i_n 300
rqp drive_qp vin_q_p 300
rqn drive_qn vin_q_n 300
* dac switches at the common mode
rdip cm dac_i_p 300
rdin cm dac_i_n 300
rdqp cm dac_q_p 300
rdqn cm dac_q_n 300
* integrator2 in reset so that y2 is a low-impedance node, with the split-zero networks left on
vreset1 reset1 0 0
vreset1b reset1_b 0 {vdd}
vreset2 reset2 0 {vdd}
vreset2b reset2_b 0 0
vsplit split_off 0 0
vsplitb split_off_b 0 {vdd}
xint1 vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n vg_i_p vg_i_n vg_q_p vg_q_n
+ y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset1 reset1_b split_off split_off_b
+ {trim} vocm ibias1 ibias2 vdd 0 integrator1
xint2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n
+ reset2 reset2_b {trim} vocm ibias3 ibias4 vdd 0 integrator2
.control
noise v(y1_i_p,y1_i_n) vdrive_i {sweep}
setplot noise1
let output_psd = onoise_spectrum * onoise_spectrum
let input_psd = inoise_spectrum * inoise_spectrum
wrdata noise_i.txt output_psd input_psd
alter @vdrive_i[acmag] = 0
alter @vdrive_q[acmag] = 1
noise v(y1_q_p,y1_q_n) vdrive_q {sweep}
setplot noise3
let output_psd = onoise_spectrum * onoise_spectrum
let input_psd = inoise_spectrum * inoise_spectrum
wrdata noise_q.txt output_psd input_psd
ac {sweep}
let y_i = v(y1_i_p) - v(y1_i_n)
let y_q = v(y1_q_p) - v(y1_q_n)
wrdata drive_q.txt y_i y_q
alter @vdrive_i[acmag] = 1
alter @vdrive_q[acmag] = 0
ac {sweep}
let y_i = v(y1_i_p) - v(y1_i_n)
let y_q = v(y1_q_p) - v(y1_q_n)
wrdata drive_i.txt y_i y_q
.endc
""".replace("{sweep}", SWEEP).replace("{trim}", trim.nodes(trim.POWER_UP))


def path_psd(folder, path):
    """Frequencies and the input noise of one path ("i" or "q") in V^2/Hz, differential, with the
    other path's share in its output taken out."""
    folder = Path(folder)
    other = PATHS[1 - PATHS.index(path)]
    freqs, (output_psd, referred_psd) = read_wrdata(folder / f"noise_{path}.txt", 2)
    gains = {}
    for drive in PATHS:
        drive_freqs, outputs = read_wrdata(folder / f"drive_{drive}.txt", 2, values=2)
        if drive_freqs.shape != freqs.shape or not np.allclose(drive_freqs, freqs, rtol=1e-9, atol=0):
            raise MeasurementError(f"the sweep of drive_{drive} is on other frequencies than noise_{path}")
        gains[drive] = np.abs(outputs[PATHS.index(path)]) ** 2
    if np.any(output_psd <= 0) or np.any(referred_psd <= 0) or np.any(gains[path] <= 0):
        raise MeasurementError(f"the noise or gain of path {path} is not positive")

    error = np.max(np.abs(output_psd / gains[path] / referred_psd - 1))
    if error > GAIN_TOLERANCE:
        raise MeasurementError(f"ngspice's gain of path {path} departs from the ac sweep by {error * 100:.2f} %")
    return freqs, output_psd / (gains[path] + gains[other])


def check_sources(freqs, psd, temperature_c):
    """Fail unless the white floor holds the resistors' thermal noise and the low end rises with flicker."""
    freqs, psd = np.asarray(freqs, float), np.asarray(psd, float)
    in_band = (freqs >= FIT_BAND_HZ[0] * (1 - 1e-9)) & (freqs <= FIT_BAND_HZ[1] * (1 + 1e-9))
    if not np.any(in_band):
        raise MeasurementError("the sweep holds no point between 1 kHz and 1 MHz")
    floor = np.min(psd[in_band])
    resistors = 4 * BOLTZMANN * (temperature_c + 273.15) * RESISTOR_FLOOR_OHMS
    if floor < resistors:
        raise MeasurementError(f"the white floor of {floor:.3g} V^2/Hz lies below the {resistors:.3g} V^2/Hz "
                               "of the input and DAC resistors, so the poly resistors make no noise")
    if psd[0] < FLICKER_RISE * floor:
        raise MeasurementError(f"the noise at {freqs[0]:g} Hz is only {psd[0] / floor:.2f} times the floor, "
                               "so the MOS flicker noise is missing")


def input_noise(folder, temperature_c=None):
    """Frequencies and the I path's differential input noise in V^2/Hz, from 100 Hz to 10 MHz.

    Runs the deck in folder, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The temperature for the
    resistor check is $SIGNOFF_TEMP unless given.
    """
    folder = Path(folder)
    if temperature_c is None:
        try:
            temperature_c = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise BenchError("SIGNOFF_TEMP is not set to a temperature") from None
    ngspice(folder, "integrator_noise", BODY)
    freqs, psd_i = path_psd(folder, "i")
    _, psd_q = path_psd(folder, "q")
    # the I path stands for both where the noise is fitted; above it the drawn bank switches of the
    # two paths part by a few percent (4.3 % at 10 MHz at tt), which no figure uses
    fitted = (freqs >= FIT_BAND_HZ[0]) & (freqs <= FIT_BAND_HZ[1])
    asymmetry = np.max(np.abs(psd_q[fitted] / psd_i[fitted] - 1))
    if asymmetry > SYMMETRY_TOLERANCE:
        raise MeasurementError(f"the input noise of the two paths differs by up to {asymmetry * 100:.1f} % in the fit band")
    check_sources(freqs, psd_i, temperature_c)
    return freqs, psd_i


def fit(freqs, psd, band=FIT_BAND_HZ):
    """white, flicker and the largest relative departure of white + flicker / f from the points in band."""
    freqs, psd = np.asarray(freqs, float), np.asarray(psd, float)
    if freqs.ndim != 1 or freqs.shape != psd.shape:
        raise MeasurementError("the spectrum and its frequencies differ in length")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(psd))):
        raise MeasurementError("the spectrum holds a value that is not a number")
    if np.any(psd <= 0):
        raise MeasurementError("the spectrum holds a point that is not positive")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")
    low, high = band
    chosen = (freqs >= low * (1 - 1e-9)) & (freqs <= high * (1 + 1e-9))
    if np.count_nonzero(chosen) < 5:
        raise MeasurementError(f"fewer than five points between {low:g} and {high:g} Hz")

    # each point weighted by its own level, so that every decade counts alike
    f, p = freqs[chosen], psd[chosen]
    rows = np.column_stack([1 / p, 1 / (f * p)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(p), rcond=None)
    if white <= 0:
        raise MeasurementError("the fit finds no white floor")
    if flicker <= 0:
        raise MeasurementError("the fit finds no flicker noise")
    departure = float(np.max(np.abs(rows @ [white, flicker] - 1)))
    return float(white), float(flicker), departure


def fit_noise(freqs, psd, band=FIT_BAND_HZ, tolerance=FIT_TOLERANCE):
    """white (V^2/Hz) and flicker (V^2, the coefficient of 1/f) of psd = white + flicker / f, fitted by
    least squares over band. Fails when the fit departs from any point there by more than tolerance."""
    white, flicker, departure = fit(freqs, psd, band)
    if departure > tolerance:
        raise MeasurementError(f"white + flicker / f departs from the spectrum by {departure * 100:.1f} %, "
                               f"more than {tolerance * 100:.0f} %")
    return white, flicker


def band_noise_dbfs(white, flicker, band=BAND, low_hz=LOW_HZ):
    """Thermal and flicker power in band, in dBFS of the complex signal, as (thermal, flicker).

    With independent I and Q paths of one-sided PSD S(f) each, the complex noise has the two-sided
    PSD S(|f|), so its power in a band of positive frequencies is the integral of S over it. Full
    scale is a complex tone of amplitude 1 V, a power of 1 V^2. The flicker integral starts at
    low_hz, the lowest frequency that a record resolves (13 MHz / 65536 by default), where the band
    starts lower.
    """
    low, high = band
    values = (white, flicker, low, high, low_hz)
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a noise coefficient or band edge is not a number")
    if white <= 0 or flicker <= 0:
        raise MeasurementError("the white and flicker coefficients must be positive")
    if not 0 <= low < high or not 0 < low_hz < high:
        raise MeasurementError(f"the band {low:g} to {high:g} Hz, from {low_hz:g} Hz, is empty")
    thermal = white * (high - low)
    flicker_power = flicker * math.log(high / max(low, low_hz))
    return 10 * math.log10(thermal), 10 * math.log10(flicker_power)

