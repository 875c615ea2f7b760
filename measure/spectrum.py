"""Complex output spectrum of the modulator: SNDR, tone side, image rejection, offset and the shaped-noise estimate.

The record is the complex bit stream d = d_i + j d_q (each +-1). Full scale is a complex tone of
amplitude 1 (0 dBFS), so a -6 dBFS tone has amplitude 0.5 on each path.
"""

import dataclasses

import numpy as np

FS = 13e6
BAND = (0.0, 200e3)
TONE_GUARD_BINS = 2


class MeasurementError(ValueError):
    """The record can't give a figure: too short, not finite, or the tone is not where it was asked."""


@dataclasses.dataclass
class Spectrum:
    freqs: np.ndarray
    power: np.ndarray
    fs: float
    n: int
    offset: complex

    @property
    def bin_hz(self):
        return self.fs / self.n

    def index(self, frequency):
        return int(round(frequency / self.bin_hz)) % self.n


def complex_record(bits_i, bits_q):
    """Combine two +-1 (or 0/1) streams into one complex record."""
    bits_i, bits_q = np.asarray(bits_i, float), np.asarray(bits_q, float)
    if bits_i.shape != bits_q.shape or bits_i.ndim != 1:
        raise MeasurementError("the I and Q records differ in length")
    if bits_i.size == 0:
        raise MeasurementError("the record is empty")
    for bits in (bits_i, bits_q):
        if not np.all(np.isfinite(bits)):
            raise MeasurementError("the record holds a value that is not a number")
    if set(np.unique(np.concatenate([bits_i, bits_q]))) <= {0.0, 1.0}:
        bits_i, bits_q = 2 * bits_i - 1, 2 * bits_q - 1
    return bits_i + 1j * bits_q


def spectrum(record, fs=FS):
    """Hann-windowed power spectrum, scaled so that a tone of amplitude A sums to A**2 over its bins.

    The window-weighted mean is taken out first and returned as the offset, so that the bins
    near DC keep their noise and the offset is reported on its own.
    """
    record = np.asarray(record, complex)
    n = record.size
    if n < 64:
        raise MeasurementError(f"a record of {n} samples is too short for a spectrum")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a value that is not a number")
    window = np.hanning(n + 1)[:n]
    offset = np.sum(window * record) / np.sum(window)
    values = np.fft.fft(window * (record - offset))
    power = np.abs(values) ** 2 / (n * np.sum(window ** 2))
    freqs = np.fft.fftfreq(n, 1 / fs)
    return Spectrum(freqs, power, fs, n, complex(offset))


def _band_bins(spec, band=BAND):
    low, high = band
    return np.flatnonzero((spec.freqs >= low - 1e-9) & (spec.freqs <= high + 1e-9))


def _tone_bins(spec, tone_hz):
    centre = spec.index(tone_hz)
    return {(centre + step) % spec.n for step in range(-TONE_GUARD_BINS, TONE_GUARD_BINS + 1)}


@dataclasses.dataclass
class ToneFigures:
    sndr_db: float
    signal_dbfs: float
    noise_dbfs: float
    tone_side_db: float
    offset: complex


def tone_figures(record, tone_hz, fs=FS, band=BAND):
    """SNDR over the complex band, the tone's margin over its mirror, and the offset."""
    spec = spectrum(record, fs)
    if not band[0] <= tone_hz <= band[1]:
        raise MeasurementError(f"the tone at {tone_hz:g} Hz is outside the band")
    tone = _tone_bins(spec, tone_hz)
    mirror = _tone_bins(spec, -tone_hz)
    in_band = set(_band_bins(spec, band).tolist())
    signal = sum(spec.power[k] for k in tone)
    noise = sum(spec.power[k] for k in in_band - tone)
    image = sum(spec.power[k] for k in mirror)
    if signal <= 0 or noise <= 0:
        raise MeasurementError("no signal or no noise in the band")
    return ToneFigures(
        sndr_db=10 * np.log10(signal / noise),
        signal_dbfs=10 * np.log10(signal),
        noise_dbfs=10 * np.log10(noise),
        tone_side_db=10 * np.log10(signal / max(image, 1e-30)),
        offset=spec.offset,
    )


# the Hann window spreads a bin's power over it and its two neighbours in the ratio 1 : 4 : 1
HANN_LEAKAGE = np.array([1.0, 4.0, 1.0]) / 6.0
# floor fractions u of the profile search: zero, then 40 a decade from 1e-12 to 1
FLOOR_GRID = np.concatenate([[0.0], np.logspace(-12, 0, 481)])
FLOOR_REFINE = 201


def _leaked(law):
    """The periodogram's mean for a noise density that follows law bin by bin (circular)."""
    padded = np.concatenate([law[-1:], law, law[:1]])
    return np.convolve(padded, HANN_LEAKAGE, mode="valid")


def _profile(fractions, law, power):
    """-log-likelihood of the bins, less a constant, for each floor fraction u, with the scale at its best.

    The mean of bin k is c g_k with g_k = u + (1 - u) law_k / mean(law). Each bin of a periodogram is
    exponential about its mean, so -log L = sum(log(c g_k) + P_k / (c g_k)), which is least at
    c = mean(P_k / g_k), where it is N log c + sum(log g_k) + N.
    """
    relative = law / law.mean()
    shapes = fractions[:, None] + (1 - fractions[:, None]) * relative[None, :]
    scale = np.mean(power[None, :] / shapes, axis=1)
    return len(law) * np.log(scale) + np.sum(np.log(shapes), axis=1), scale


def shaped_noise_estimate(record, tone_hz, zeros_hz, fs=FS, band=BAND, span_hz=1e6):
    """In-band noise from a fit of the second-order shaped-noise law plus a flat floor.

    zeros_hz holds the two NTF zeros, or one frequency for a double zero. Within span_hz of their
    mean (tone bins and their mirror left out) the bins are fitted by
    P(f) = A |2 sin(pi (f - f1) / fs) 2 sin(pi (f - f2) / fs)|**2 + F, and the fitted law is
    summed over the band. The law is compared with the bins as the Hann window leaks it into its
    neighbours, so that a bin at a zero keeps the power that leaks in. The fit is the maximum
    likelihood of the bins, each exponential about its mean, with A and F both non-negative: the
    scale has a closed form for each floor fraction, and the fraction is searched on a grid from
    zero to one and refined about the best point. Least squares would let the large bins far from
    the zeros set the floor, and their scatter would swamp the band. The floor F keeps excess
    in-band noise (folded or thermal) in the figure, which the shaped law alone would miss.
    Returns (signal over fitted noise in dB, A, F).
    """
    zeros = np.atleast_1d(np.asarray(zeros_hz, float))
    if zeros.size == 1:
        zeros = np.repeat(zeros, 2)
    if zeros.size != 2 or not np.all(np.isfinite(zeros)):
        raise MeasurementError("the shaped-noise law needs one or two finite zero frequencies")
    spec = spectrum(record, fs)
    tone = _tone_bins(spec, tone_hz) | _tone_bins(spec, -tone_hz)
    near = np.array([k for k in np.flatnonzero(np.abs(spec.freqs - zeros.mean()) <= span_hz) if k not in tone])
    if len(near) < 16:
        raise MeasurementError("too few bins near the noise zeros for the fit")
    shape = np.ones_like(spec.freqs)
    for zero in zeros:
        shape *= np.abs(2 * np.sin(np.pi * (spec.freqs - zero) / fs)) ** 2
    law = _leaked(shape)[near]
    power = spec.power[near]
    if not np.all(law > 0) or not np.all(power > 0):
        raise MeasurementError("the law or the record vanishes near the zeros")

    # coarse grid, then two finer grids between the best point's neighbours
    fractions = FLOOR_GRID
    for _ in range(3):
        cost, scale = _profile(fractions, law, power)
        best = int(np.argmin(cost))
        low, high = fractions[max(best - 1, 0)], fractions[min(best + 1, len(fractions) - 1)]
        fraction, best_scale = fractions[best], scale[best]
        fractions = np.linspace(low, high, FLOOR_REFINE)
    slope = best_scale * (1 - fraction) / law.mean()
    floor = best_scale * fraction

    band_bins = _band_bins(spec, band)
    noise = slope * np.sum(shape[band_bins]) + floor * len(band_bins)
    signal = sum(spec.power[k] for k in _tone_bins(spec, tone_hz))
    if not np.isfinite(noise) or noise <= 0 or signal <= 0:
        raise MeasurementError("the fit gives no noise or the record no signal")
    return 10 * np.log10(signal / noise), slope, floor


@dataclasses.dataclass
class ImageFigures:
    rejection_db: float
    tone_dbfs: float
    image_dbfs: float
    noise_dbfs: float
    noise_limited: bool


IMAGE_MARGIN_DB = 10.0
NOISE_BINS = (5, 50)


def image_rejection(record, tone_hz, fs=FS, margin_db=IMAGE_MARGIN_DB):
    """The tone over its image at -tone_hz in a complex record.

    The noise that falls in the image's bins is taken as their count times the mean power of the
    bins 5 to 50 away on either side. The image counts only where it stands margin_db above that
    noise. Otherwise noise_limited is set and the figure is the tone over margin_db above the
    noise, the least rejection that the record can show.
    """
    spec = spectrum(record, fs)
    tone = _tone_bins(spec, tone_hz)
    image = _tone_bins(spec, -tone_hz)
    if tone & image:
        raise MeasurementError(f"a tone at {tone_hz:g} Hz can't be told from its image")
    centre = spec.index(-tone_hz)
    low, high = NOISE_BINS
    around = {(centre + sign * step) % spec.n for step in range(low, high + 1) for sign in (-1, 1)} - tone
    signal = sum(spec.power[k] for k in tone)
    mirror = sum(spec.power[k] for k in image)
    noise = float(np.mean([spec.power[k] for k in around])) * len(image)
    if signal <= 0 or noise <= 0:
        raise MeasurementError("no tone, or no noise next to its image")
    floor = noise * 10 ** (margin_db / 10)
    limited = mirror < floor
    return ImageFigures(
        rejection_db=10 * np.log10(signal / max(mirror, floor)),
        tone_dbfs=10 * np.log10(signal),
        image_dbfs=10 * np.log10(max(mirror, 1e-30)),
        noise_dbfs=10 * np.log10(noise),
        noise_limited=bool(limited),
    )


@dataclasses.dataclass
class LevelFigures:
    peak_sndr_db: float
    peak_level_dbfs: float
    floor_dbfs: float
    dr_db: float


FLOOR_MARGIN_DB = 20.0


def level_figures(levels_dbfs, sndr_db, margin_db=FLOOR_MARGIN_DB):
    """Peak SNDR and dynamic range from SNDR against input level.

    The dynamic range runs from the level at which SNDR would be 0 dB up to the level of the peak.
    That floor is the median of level - SNDR over the points that lie at least margin_db below the
    peak in both level and SNDR and above 0 dB, where SNDR follows the level dB for dB.
    """
    levels, sndr = np.asarray(levels_dbfs, float), np.asarray(sndr_db, float)
    if levels.shape != sndr.shape or levels.ndim != 1 or levels.size < 3:
        raise MeasurementError("the levels and the SNDR figures differ in length, or there are fewer than three")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndr))):
        raise MeasurementError("a level or an SNDR figure is not a number")
    if np.unique(levels).size != levels.size:
        raise MeasurementError("a level appears twice")
    best = int(np.argmax(sndr))
    low = (levels <= levels[best] - margin_db) & (sndr <= sndr[best] - margin_db) & (sndr > 0)
    if np.count_nonzero(low) < 2:
        raise MeasurementError(f"fewer than two levels lie {margin_db:g} dB below the peak with an SNDR above 0 dB")
    floor = float(np.median(levels[low] - sndr[low]))
    return LevelFigures(float(sndr[best]), float(levels[best]), floor, float(levels[best] - floor))
