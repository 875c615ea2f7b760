from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import FS, MeasurementError, complex_record, level_figures, shaped_noise_estimate, spectrum, tone_figures

CASES = Path(__file__).resolve().parent / "cases"
N = 2080
TONE = 150e3


def tone(amplitude, frequency, n=N):
    t = np.arange(n) / FS
    return amplitude * np.exp(2j * np.pi * frequency * t)


def white(sigma, n=N, seed=7):
    rng = np.random.default_rng(seed)
    return sigma / np.sqrt(2) * (rng.normal(size=n) + 1j * rng.normal(size=n))


def in_band_fraction():
    bins = int(200e3 / (FS / N)) + 1
    return (bins - 5) / N


def test_coherent_tone_power_and_sndr():
    noise_sigma = 1e-3
    figures = tone_figures(tone(0.5, TONE) + white(noise_sigma), TONE)
    assert figures.signal_dbfs == pytest.approx(-6.02, abs=0.05)
    expected = 10 * np.log10(0.25 / (noise_sigma**2 * in_band_fraction()))
    assert figures.sndr_db == pytest.approx(expected, abs=1.0)


def test_factor_of_two_in_amplitude_is_seen():
    one = tone_figures(tone(0.5, TONE) + white(1e-3), TONE)
    two = tone_figures(tone(0.25, TONE) + white(1e-3), TONE)
    assert one.sndr_db - two.sndr_db == pytest.approx(6.02, abs=0.6)


def test_noncoherent_tone_leaks_and_lowers_sndr():
    # 2048 samples put 150 kHz on bin 23.63: Hann leakage outside +-2 bins caps the figure
    leaky = tone_figures(tone(0.5, TONE, 2048) + white(1e-4, 2048), TONE)
    clean = tone_figures(tone(0.5, TONE) + white(1e-4), TONE)
    assert clean.sndr_db > 75
    assert leaky.sndr_db < clean.sndr_db - 10


def test_tone_side_sign():
    right = tone_figures(tone(0.5, TONE) + tone(0.005, -TONE) + white(1e-4), TONE)
    assert right.tone_side_db == pytest.approx(40.0, abs=0.5)
    mirrored = tone_figures(tone(0.5, -TONE) + tone(0.005, TONE) + white(1e-4), TONE)
    assert mirrored.tone_side_db == pytest.approx(-40.0, abs=0.5)


def test_mirror_tone_reads_as_wrong_side():
    wrong = tone(0.5, -TONE) + tone(0.02, TONE) + white(1e-4)
    figures = tone_figures(wrong, TONE)
    assert figures.tone_side_db < 0
    assert figures.signal_dbfs == pytest.approx(-33.98, abs=0.1)


def test_offset_is_reported_and_removed():
    figures = tone_figures(tone(0.5, TONE) + white(1e-3) + (0.05 - 0.02j), TONE)
    assert figures.offset.real == pytest.approx(0.05, abs=2e-3)
    assert figures.offset.imag == pytest.approx(-0.02, abs=2e-3)
    without = tone_figures(tone(0.5, TONE) + white(1e-3), TONE)
    assert figures.sndr_db == pytest.approx(without.sndr_db, abs=0.3)


def test_noise_next_to_dc_counts():
    # noise placed only in bins 1 and 2 must lower the figure
    base = tone(0.5, TONE) + white(1e-4)
    low = 1e-2 * np.exp(2j * np.pi * (FS / N) * 1.0 * np.arange(N) / FS)
    assert tone_figures(base + low, TONE).sndr_db < tone_figures(base, TONE).sndr_db - 20


def test_bits_to_complex_record():
    record = complex_record([1, 0, 1], [0, 0, 1])
    assert list(record) == [1 - 1j, -1 - 1j, 1 + 1j]
    with pytest.raises(MeasurementError):
        complex_record([1, 0], [1])
    with pytest.raises(MeasurementError):
        complex_record([1, np.nan], [1, 0])
    with pytest.raises(MeasurementError):
        complex_record([], [])


def test_garbled_record_fails():
    with pytest.raises(MeasurementError):
        spectrum(np.array([1.0, np.inf] * 100))
    with pytest.raises(MeasurementError):
        spectrum(np.ones(10))


def test_shaped_noise_fit_keeps_a_flat_floor():
    n = 2080
    freqs = np.fft.fftfreq(n, 1 / FS)
    rng = np.random.default_rng(3)
    shape = np.abs(2 * np.sin(np.pi * (freqs - 100e3) / FS)) ** 4
    shaped = np.fft.ifft(np.sqrt(shape * 1e3) * (rng.normal(size=n) + 1j * rng.normal(size=n))) * np.sqrt(n)
    record = tone(0.5, TONE, n) + shaped * 1e-3
    snr_shaped, _, floor_small = shaped_noise_estimate(record, TONE, 100e3)
    floored = record + white(10 ** (-62 / 20) / np.sqrt(in_band_fraction()), n, seed=11)
    snr_floor, _, floor = shaped_noise_estimate(floored, TONE, 100e3)
    true_floor = tone_figures(floored, TONE).sndr_db
    assert floor > 10 * max(floor_small, 1e-30)
    assert snr_floor < snr_shaped - 5
    assert snr_floor == pytest.approx(true_floor, abs=3.0)


def _level_curve():
    levels = np.arange(-90.0, 1.0, 3.0)
    sndr = np.where(levels <= -6, levels + 80.0, 74.0 - 8 * (levels + 6))
    return levels, sndr


def test_level_figures_of_a_known_curve():
    levels, sndr = _level_curve()
    figures = level_figures(levels, sndr)
    assert figures.peak_sndr_db == pytest.approx(74.0)
    assert figures.peak_level_dbfs == pytest.approx(-6.0)
    assert figures.floor_dbfs == pytest.approx(-80.0)
    assert figures.dr_db == pytest.approx(74.0)


def test_level_figures_take_the_peak_in_either_order():
    levels, sndr = _level_curve()
    forward = level_figures(levels, sndr)
    backward = level_figures(levels[::-1], sndr[::-1])
    assert backward == forward
    sndr[-4] = 74.5
    assert level_figures(levels, sndr).peak_level_dbfs == pytest.approx(-9.0)
    assert level_figures(levels[::-1], sndr[::-1]).peak_level_dbfs == pytest.approx(-9.0)


def test_level_figures_fail_without_a_floor_or_on_bad_input():
    levels, sndr = _level_curve()
    with pytest.raises(MeasurementError):
        level_figures(levels[-8:], sndr[-8:])
    sndr[3] = np.nan
    with pytest.raises(MeasurementError):
        level_figures(levels, sndr)
    with pytest.raises(MeasurementError):
        level_figures(levels, sndr[:-1])


def _split_law(freqs, zeros):
    law = np.ones_like(freqs)
    for zero in zeros:
        law *= np.abs(2 * np.sin(np.pi * (freqs - zero) / FS)) ** 2
    return law


def test_shaped_noise_fit_with_split_zeros_reads_back_the_band_noise():
    n = 2080
    freqs = np.fft.fftfreq(n, 1 / FS)
    zeros = (42e3, 158e3)
    law = _split_law(freqs, zeros)
    band = (freqs >= -1e-9) & (freqs <= 200e3 + 1e-9)
    estimates = []
    for seed in range(16):
        rng = np.random.default_rng(seed)
        shaped = np.fft.ifft(np.sqrt(law * 1e3) * (rng.normal(size=n) + 1j * rng.normal(size=n))) * np.sqrt(n) * 1e-3
        estimates.append(shaped_noise_estimate(tone(0.5, TONE, n) + shaped, TONE, zeros)[0])
    # each bin of the complex Gaussian sequence holds 2e-3 law / n on average
    expected = 10 * np.log10(0.25 / np.sum(law[band] * 2e-3 / n))
    assert np.mean(estimates) == pytest.approx(expected, abs=1.0)
    assert np.std(estimates) / 4 < 0.5
    # a double zero at the mean of the split ones under-reads the noise near the band edges
    assert shaped_noise_estimate(tone(0.5, TONE, n) + shaped, TONE, 100e3)[0] != pytest.approx(estimates[-1], abs=0.5)


def test_shaped_noise_fit_needs_finite_zeros():
    with pytest.raises(MeasurementError):
        shaped_noise_estimate(tone(0.5, TONE), TONE, (np.nan, 158e3))
    with pytest.raises(MeasurementError):
        shaped_noise_estimate(tone(0.5, TONE), TONE, (42e3, 100e3, 158e3))


def test_shaped_noise_fit_settles_on_a_transistor_record_without_floor():
    # the ff_hot record of the b57f01e CI run: its noise follows the shaped law with almost no
    # floor, and the fit that cut the floor and the law in turn ended 4 dB under the record's own
    # in-band noise (61.72 against an SNDR of 65.78)
    lines = [line for line in (CASES / "modulator_bits_ff_hot.txt").read_text().splitlines() if not line.startswith("#")]
    bits_i, bits_q = (np.array([int(c) for c in line]) for line in lines)
    record = complex_record(bits_i, bits_q)
    snr = shaped_noise_estimate(record, TONE, (51.8e3, 194.4e3))[0]
    assert snr == pytest.approx(tone_figures(record, TONE).sndr_db, abs=2.0)
    # and the same record with the zeros swapped for one double zero far from both still settles
    assert np.isfinite(shaped_noise_estimate(record, TONE, 100e3)[0])


def test_shaped_noise_fit_of_a_model_record_whose_floor_drifts_to_zero():
    # a model record at tt from the CI run of 579df9a, on which the reweighted fit's floor shrank by
    # a few per cent a round and did not settle in its 100 rounds, so the modulator bench stopped
    lines = [line for line in (CASES / "model_bits_tt_slow_fit.txt").read_text().splitlines() if not line.startswith("#")]
    bits_i, bits_q = (np.array([int(c) for c in line]) for line in lines)
    record = complex_record(bits_i, bits_q)
    snr, slope, floor = shaped_noise_estimate(record, TONE, (42.377e3, 159.080e3))
    assert snr == pytest.approx(tone_figures(record, TONE).sndr_db, abs=2.0)
    assert slope > 0 and floor >= 0
    assert shaped_noise_estimate(record, TONE, (159.080e3, 42.377e3))[0] == pytest.approx(snr, abs=1e-9)
