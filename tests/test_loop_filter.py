import numpy as np
import pytest

from benches.loop_filter import Responses, closed, complex_response, first_integrator, fit, second_integrator
from benches.loop_filter import responses as responses_from
from benches.ngspice import BenchError
from measure.spectrum import tone_figures
from model.ctsd import FS, TS, Loop, noise_sequence, run, simulate, tone

CORNER = Loop(a1=0.221 / TS, a2=0.2285 / TS, k1=0.7486, kd=0.0892, g=0.00326 / TS, wc=2 * np.pi * 94.3e3,
              delay=0.508 * TS, dac_gain=0.9997, wc2=2 * np.pi * 100.3e3, loss1=9.3e3, loss2=3.4e3,
              cross1=-0.02, compensation=1.003, lag1=5.5e-9, lag2=4.7e-9)


def coefficients(loop):
    wc2, loss1, loss2 = loop.second_rates
    first = (loop.a1, loop.dac_gain, loop.wc, loss1, loop.cross1, loop.g, loop.lag1)
    second = (loop.a2, loop.k1, loop.c, wc2, loss2, loop.kd, loop.lag2)
    return first, second


def responses(loop):
    freqs = np.geomspace(1e3, 1e7, 201)
    freqs = np.concatenate([-freqs[::-1], freqs])
    s = 2j * np.pi * freqs
    first, second = coefficients(loop)
    t1x, t1d, t12 = first_integrator(s, *first)
    t21, t2d = second_integrator(s, *second)
    y1x, y1d, y2x, y2d = closed(s, first, second)
    ota_freqs = np.geomspace(100, 1e9, 141)
    ota = 800 / (1 + 1j * ota_freqs / 125e3)
    return Responses(freqs, t1x, t1d, t12, t21, t2d, y1x, y1d, y2x, y2d, ota_freqs, ota)


def test_state_space_has_the_fitted_transfer_functions():
    a, b_x, b_d, c_out, e_out = CORNER.state_space()
    first, second = coefficients(CORNER)
    for f in (-300e3, 42e3, 150e3, 2e6):
        s = 2j * np.pi * f
        resolvent = np.linalg.inv(s * np.eye(len(b_x)) - a)
        y1x, y1d, y2x, y2d = closed(np.array([s]), first, second)
        assert c_out @ resolvent @ b_x == pytest.approx(y2x[0], rel=1e-9)
        assert c_out @ resolvent @ b_d + e_out == pytest.approx(y2d[0], rel=1e-9)
        assert (resolvent @ b_x)[1] == pytest.approx(y1x[0], rel=1e-9)


def test_fit_reads_back_every_coefficient():
    fitted = fit(responses(CORNER), CORNER.delay)
    assert fitted.error < 1e-6
    for name in ("a1", "a2", "k1", "kd", "g", "wc", "wc2", "loss1", "loss2", "cross1", "lag1", "lag2", "dac_gain"):
        assert getattr(fitted.loop, name) == pytest.approx(getattr(CORNER, name), rel=1e-4), name
    assert fitted.loop.c == pytest.approx(1.003, rel=1e-4)
    assert fitted.ota_dc_gain_db == pytest.approx(20 * np.log10(800), abs=0.01)
    assert fitted.ota_ugf_hz == pytest.approx(100e6, rel=0.01)


def test_fit_finds_a_reversed_dac_capacitor():
    fitted = fit(responses(CORNER.scaled(kd=-CORNER.kd)), CORNER.delay)
    assert fitted.loop.kd == pytest.approx(-CORNER.kd, rel=1e-4)


def test_fit_fails_on_a_loop_filter_without_gain():
    broken = responses(CORNER)
    broken.ota_gain = broken.ota_gain / 1e4
    with pytest.raises(BenchError):
        fit(broken, CORNER.delay)


def test_ideal_amplifiers_keep_the_complex_model():
    bits = run(Loop(), tone(0.5, 150e3), 2600)
    reference, _, _ = simulate(Loop(), tone(0.5, 150e3), 2600)
    assert np.array_equal(bits, reference)


def test_small_lag_changes_the_figure_little_and_a_long_one_much():
    ideal = tone_figures(run(Loop(), tone(0.5, 150e3), 2600)[520:], 150e3).sndr_db
    small = tone_figures(run(Loop().scaled(lag1=1e-12, lag2=1e-12), tone(0.5, 150e3), 2600)[520:], 150e3).sndr_db
    long = tone_figures(run(Loop().scaled(lag1=0.4 * TS, lag2=0.4 * TS), tone(0.5, 150e3), 2600)[520:], 150e3).sndr_db
    assert small == pytest.approx(ideal, abs=1.0)
    assert long < ideal - 5
    with pytest.raises(ValueError):
        Loop().scaled(lag1=1e-9).state_space()


def test_noise_sequence_has_its_psd_in_band():
    white = 1e-14
    n = 65536
    noise = noise_sequence(white, 0.0, n, seed=5)
    # the loop integrates both holds of a cycle, so their mean is the sequence that it sees
    samples = noise.mean(axis=1)
    spectrum = np.abs(np.fft.fft(samples)) ** 2 / n**2
    freqs = np.fft.fftfreq(n, 1 / FS)
    band = (freqs >= 0) & (freqs <= 200e3)
    assert np.sum(spectrum[band]) == pytest.approx(white * 200e3, rel=0.15)
    flicker = noise_sequence(0.0, white * 1e5, n, seed=5)[:, 0]
    low = np.abs(np.fft.fft(flicker))[1:20].mean()
    high = np.abs(np.fft.fft(flicker))[2000:2100].mean()
    assert low > 10 * high
    assert not np.array_equal(noise_sequence(white, 0.0, 64, seed=1), noise_sequence(white, 0.0, 64, seed=2))


def test_complex_response_of_the_two_paths():
    plus = np.array([2.0 + 1.0j, 0.5 - 0.25j])
    minus = np.array([0.1 + 0.3j, -0.2 + 0.05j])
    m11 = (plus + np.conj(minus)) / 2
    m21 = -1j * (plus - np.conj(minus)) / 2
    matrix = np.empty((2, 2, 2), complex)
    matrix[:, 0, 0], matrix[:, 1, 1], matrix[:, 1, 0], matrix[:, 0, 1] = m11, m11, m21, -m21
    got_plus, got_minus = complex_response(matrix)
    assert np.allclose(got_plus, plus) and np.allclose(got_minus, minus)
    # the other sense of rotation swaps the two halves of the spectrum
    matrix[:, 1, 0], matrix[:, 0, 1] = -m21, m21
    got_plus, got_minus = complex_response(matrix)
    assert np.allclose(got_plus, np.conj(minus)) and np.allclose(got_minus, np.conj(plus))


def test_missing_or_garbled_sweeps_fail(tmp_path):
    with pytest.raises(BenchError):
        responses_from(tmp_path)
    for prefix, vectors in (("alone", 2), ("loop", 4)):
        for drive in ("vin_i", "vin_q", "dac_i", "dac_q"):
            rows = [[f] + [value for _ in range(vectors) for value in (f, 0.5, 0.1)][1:] for f in np.geomspace(1e3, 1e6, 20)]
            np.savetxt(tmp_path / f"{prefix}_{drive}.txt", rows)
    (tmp_path / "ota.txt").write_text("1e3 2.0 nan\n")
    with pytest.raises(BenchError):
        responses_from(tmp_path)
