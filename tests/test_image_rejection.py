import dataclasses

import numpy as np
import pytest

from benches.model_mismatch import (FIT_LIMIT, IF_HZ, BenchError, PathCoefficients, extract, first_order, model_paths,
                                    read_sweep, show, transfers)
from measure.spectrum import FS, MeasurementError, image_rejection
from model.ctsd import TS, IntegratorPath, Loop, path_matrices, simulate, simulate_paths, tone

TONE_HZ = 150e3
SETTLE = 520
RECORD = 260 * 400


def model_rejection(paths):
    bits, _, _ = simulate_paths(Loop(), paths, tone(0.5, TONE_HZ), SETTLE + RECORD)
    return image_rejection(bits[SETTLE:], TONE_HZ)


# model


@pytest.mark.parametrize("error", [0.01, -0.01])
@pytest.mark.parametrize("path", [0, 1])
def test_input_gain_error_gives_the_closed_form_image(error, path):
    # (1 + e) cos + j sin holds (1 + e/2) e^jwt and (e/2) e^-jwt. the loop's stf is 0.4 dB higher
    # at -150 khz than at +150 khz, and the noise next to the image moves it by a few tenths of a dB
    paths = [IntegratorPath(), IntegratorPath()]
    paths[path] = IntegratorPath(input_gain=1 + error)
    figures = model_rejection(tuple(paths))
    assert not figures.noise_limited
    assert figures.rejection_db == pytest.approx(20 * np.log10((2 + error) / abs(error)), abs=1.0)


def test_quarter_of_the_error_gives_12_db_more():
    coarse = model_rejection((IntegratorPath(input_gain=1.02), IntegratorPath()))
    fine = model_rejection((IntegratorPath(input_gain=1.005), IntegratorPath()))
    assert fine.rejection_db - coarse.rejection_db == pytest.approx(12.0, abs=1.5)


def test_input_gain_error_is_an_image_at_the_input():
    error = 0.01
    source = tone(0.5, TONE_HZ)

    def skewed(t):
        x = source(t)
        return (1 + error) * x.real + 1j * x.imag

    bits, y1, _ = simulate_paths(Loop(), (IntegratorPath(input_gain=1 + error), IntegratorPath()), source, 3000)
    reference_bits, reference_y1, _ = simulate(Loop(), skewed, 3000)
    assert np.array_equal(bits, reference_bits)
    assert y1 == pytest.approx(reference_y1, abs=1e-9)


@pytest.mark.parametrize("loop", [Loop(), Loop().scaled(rc=0.87, delay=0.45 * TS), Loop().scaled(compensated=False)])
def test_equal_paths_reproduce_the_complex_loop(loop):
    source = tone(0.5, TONE_HZ)
    bits, y1, y2 = simulate_paths(loop, (IntegratorPath(), IntegratorPath()), source, 3000, start_state=(0.1 - 0.2j, 0.05j), start_bit=-1 + 1j)
    reference = simulate(loop, source, 3000, start_state=(0.1 - 0.2j, 0.05j), start_bit=-1 + 1j)
    assert np.array_equal(bits, reference[0])
    assert y1 == pytest.approx(reference[1], abs=1e-9)
    assert y2 == pytest.approx(reference[2], abs=1e-9)


def test_equal_gains_on_both_paths_scale_a1():
    source = tone(0.5, TONE_HZ)
    same = IntegratorPath(input_gain=1.03, dac_gain=1.03)
    bits, y1, _ = simulate_paths(Loop(), (same, same), source, 3000)
    reference_bits, reference_y1, _ = simulate(Loop().scaled(a1=Loop().a1 * 1.03), source, 3000)
    assert np.array_equal(bits, reference_bits)
    assert y1 == pytest.approx(reference_y1, abs=1e-9)


def quarter_turn():
    turn = np.array([[0.0, -1.0], [1.0, 0.0]])
    return np.kron(np.eye(2), turn)


def test_equal_paths_commute_with_a_quarter_turn_and_unequal_do_not():
    # multiplying every complex quantity by j commutes with a complex loop, whatever its loss
    turn = quarter_turn()
    same = IntegratorPath(input_gain=1.01, dac_gain=0.99, resonance=1.02, phase=0.01, cross_capacitance=-0.02)
    a, b_x, b_d = path_matrices(Loop(), (same, same))
    input_turn = np.array([[0.0, -1.0], [1.0, 0.0]])
    assert a @ turn == pytest.approx(turn @ a, abs=1e-6)
    assert b_x @ input_turn == pytest.approx(turn @ b_x, abs=1e-6)
    assert b_d @ input_turn == pytest.approx(turn @ b_d, abs=1e-6)
    for paths in ((IntegratorPath(resonance=1.01), IntegratorPath()), (IntegratorPath(), IntegratorPath(phase=0.01)),
                  (IntegratorPath(cross_capacitance=0.01), IntegratorPath()), (IntegratorPath(), IntegratorPath(cross_capacitance=0.01))):
        a, _, _ = path_matrices(Loop(), paths)
        assert np.abs(a @ turn - turn @ a).max() > 1e3


def complex_block(z):
    """A complex factor acting on (real, imaginary) pairs."""
    return np.array([[z.real, -z.imag], [z.imag, z.real]])


def test_equal_cross_capacitance_divides_the_first_integrator_by_one_less_jc():
    loop, c = Loop(), 0.03
    a, b_x, b_d = path_matrices(loop, (IntegratorPath(cross_capacitance=c), IntegratorPath(cross_capacitance=c)))
    a_complex, b_x_complex, b_d_complex = loop.matrices()
    factor = 1 / (1 - 1j * c)
    assert a[:2, :2] == pytest.approx(complex_block(a_complex[0, 0] * factor), rel=1e-12)
    assert a[:2, 2:] == pytest.approx(complex_block(a_complex[0, 1] * factor), rel=1e-12)
    assert b_x[:2] == pytest.approx(complex_block(b_x_complex[0] * factor), rel=1e-12)
    assert b_d[:2] == pytest.approx(complex_block(b_d_complex[0] * factor), rel=1e-12)
    plain, _, _ = path_matrices(loop)
    assert a[2:] == pytest.approx(plain[2:], rel=1e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_cross_capacitance_acts_as_a_capacitor_beside_the_coupling_resistor(order):
    # the first integrators alone (g = 0), each row the currents into one virtual ground over its
    # integrating capacitor
    c = [0.02, -0.01]
    if order:
        c.reverse()
    loop = Loop().scaled(g=0.0)
    a, b_x, _ = path_matrices(loop, (IntegratorPath(cross_capacitance=c[0], resonance=1.01), IntegratorPath(cross_capacitance=c[1])))
    w = 2 * np.pi * 130e3
    nodes = np.array([[1j * w, 1.01 * loop.wc + 1j * w * c[0]], [-(loop.wc + 1j * w * c[1]), 1j * w]])
    expected = np.linalg.solve(nodes, loop.a1 * np.eye(2))
    found = np.linalg.solve(1j * w * np.eye(2) - a[:2, :2], b_x[:2])
    assert found == pytest.approx(expected, rel=1e-9)


def test_phase_is_a_lead_at_the_if():
    # the first integrator of one path alone: a1 / (jw + l), at the loop's IF
    a, _, _ = path_matrices(Loop(), (IntegratorPath(phase=np.radians(2.0)), IntegratorPath()))
    loss = -a[0, 0] - Loop().g * Loop().k1
    assert np.degrees(np.arctan(loss / Loop().wc)) == pytest.approx(2.0, abs=1e-9)
    assert a[1, 1] == pytest.approx(-Loop().g * Loop().k1)


# spectrum


def record(tone_amplitude, image_amplitude, noise_sigma, n=260 * 100, seed=5):
    t = np.arange(n) / FS
    rng = np.random.default_rng(seed)
    noise = noise_sigma / np.sqrt(2) * (rng.normal(size=n) + 1j * rng.normal(size=n))
    return tone_amplitude * np.exp(2j * np.pi * TONE_HZ * t) + image_amplitude * np.exp(-2j * np.pi * TONE_HZ * t) + noise


def test_known_image_in_either_order():
    figures = image_rejection(record(0.5, 0.5e-3, 1e-4), TONE_HZ)
    assert figures.rejection_db == pytest.approx(60.0, abs=0.3)
    assert figures.tone_dbfs == pytest.approx(-6.02, abs=0.05)
    assert not figures.noise_limited
    swapped = image_rejection(record(0.5e-3, 0.5, 1e-4), TONE_HZ)
    assert swapped.rejection_db == pytest.approx(-60.0, abs=0.3)


def test_image_in_the_noise_gives_the_bound_that_the_noise_sets():
    quiet = image_rejection(record(0.5, 0.5e-4, 1e-2), TONE_HZ)
    assert quiet.noise_limited
    # the bound lies 10 dB below the tone over the noise, and below the true 80 dB
    assert quiet.rejection_db == pytest.approx(quiet.tone_dbfs - quiet.noise_dbfs - 10, abs=1e-9)
    assert quiet.rejection_db < 80 - 10
    # white noise of power sigma^2 puts sigma^2 / n in each bin
    assert quiet.noise_dbfs == pytest.approx(10 * np.log10(5 * 1e-4 / 26000), abs=1.0)


def test_image_rejection_of_a_garbled_record_fails():
    with pytest.raises(MeasurementError):
        image_rejection(np.full(4096, np.nan), TONE_HZ)
    with pytest.raises(MeasurementError):
        image_rejection(record(0.5, 0.0, 1e-3), 0.0)
    with pytest.raises(MeasurementError):
        image_rejection(np.zeros(4096, complex), TONE_HZ)


# bench


def coefficients(input_gain_ts, dac_gain_ts, resonance_hz, lead_deg):
    return PathCoefficients(input_gain_ts / TS, dac_gain_ts / TS, 2 * np.pi * resonance_hz, np.radians(lead_deg))


def responses(path_i, path_q, freqs):
    e, a, b_x, b_d = first_order(path_i, path_q)
    h_x = np.array([np.linalg.solve(2j * np.pi * f * e - a, b_x) for f in freqs])
    h_d = np.array([np.linalg.solve(2j * np.pi * f * e - a, b_d) for f in freqs])
    return h_x, h_d


def write_sweeps(folder, freqs, h_x, h_d):
    columns = {"vin_i": h_x[:, :, 0], "vin_q": h_x[:, :, 1], "dac_i": h_d[:, :, 0], "dac_q": h_d[:, :, 1]}
    for drive, y in columns.items():
        data = np.column_stack([freqs, y[:, 0].real, y[:, 0].imag, freqs, y[:, 1].real, y[:, 1].imag])
        np.savetxt(folder / f"{drive}.txt", data, fmt="%.8e")


FREQS = np.linspace(50e3, 200e3, 151)


@pytest.mark.parametrize("order", [0, 1])
def test_coefficients_of_a_known_pair_of_paths_in_either_order(tmp_path, order, capsys):
    pair = [coefficients(0.2350, 0.2345, 100.3e3, 0.9), coefficients(0.2340, 0.2352, 99.8e3, 0.8)]
    if order:
        pair.reverse()
    write_sweeps(tmp_path, FREQS, *responses(*pair, FREQS))
    path_i, path_q, fit_error = extract(*transfers(tmp_path))
    for found, known in zip((path_i, path_q), pair):
        assert found.input_gain == pytest.approx(known.input_gain, rel=1e-6)
        assert found.dac_gain == pytest.approx(known.dac_gain, rel=1e-6)
        assert found.resonance == pytest.approx(known.resonance, rel=1e-6)
        assert found.phase == pytest.approx(known.phase, abs=1e-7)
    assert fit_error < 1e-6

    show(path_i, path_q, fit_error)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    first, second = pair
    assert float(printed["input_gain_error_pct"]) == pytest.approx((first.input_gain / second.input_gain - 1) * 100, abs=1e-4)
    assert float(printed["dac_gain_error_pct"]) == pytest.approx((first.dac_gain / second.dac_gain - 1) * 100, abs=1e-4)
    assert float(printed["resonance_error_pct"]) == pytest.approx((first.resonance / second.resonance - 1) * 100, abs=1e-4)
    assert float(printed["phase_error_deg"]) == pytest.approx(-0.1 if order else 0.1, abs=1e-4)
    assert float(printed["phase_i_deg"]) == pytest.approx(-89.2 if order else -89.1, abs=1e-4)
    assert float(printed["input_gain_q_ts"]) == pytest.approx(0.2350 if order else 0.2340, abs=1e-6)

    paths = model_paths(path_i, path_q)
    assert paths[0].input_gain / paths[1].input_gain == pytest.approx(path_i.input_gain / path_q.input_gain)
    assert paths[0].input_gain + paths[1].input_gain == pytest.approx(2.0)
    assert paths[0].phase - paths[1].phase == pytest.approx(path_i.phase - path_q.phase)
    assert paths[0].phase + paths[1].phase == pytest.approx(0.0, abs=1e-12)


def circuit_responses(paths, freqs):
    """Transfers written as currents into each virtual ground over its integrating capacitor: the
    input, the DAC, the loss, and the coupling resistor R_C1 with a capacitor beside it."""
    path_i, path_q = paths
    h_x, h_d = [], []
    for f in freqs:
        w = 2 * np.pi * f
        nodes = np.array([[1j * w + path_i.loss, path_i.resonance + 1j * w * path_i.cross_capacitance],
                          [-(path_q.resonance + 1j * w * path_q.cross_capacitance), 1j * w + path_q.loss]])
        h_x.append(np.linalg.solve(nodes, np.diag([path_i.input_gain, path_q.input_gain])))
        h_d.append(np.linalg.solve(nodes, -np.diag([path_i.dac_gain, path_q.dac_gain])))
    return np.array(h_x), np.array(h_d)


@pytest.mark.parametrize("order", [0, 1])
def test_capacitive_cross_coupling_is_fitted_back_in_either_order(tmp_path, order, capsys):
    # near the extracted layout's 1.4 % and 2.9 % of the integrating capacitor, from the opposite
    # output to R_C1
    pair = [dataclasses.replace(coefficients(0.2209, 0.2209, 94.05e3, 0.65), cross_capacitance=-0.0137),
            dataclasses.replace(coefficients(0.2214, 0.2216, 94.38e3, 0.64), cross_capacitance=-0.0294)]
    if order:
        pair.reverse()
    write_sweeps(tmp_path, FREQS, *circuit_responses(pair, FREQS))
    path_i, path_q, fit_error = extract(*transfers(tmp_path))
    for found, known in zip((path_i, path_q), pair):
        assert found.cross_capacitance == pytest.approx(known.cross_capacitance, rel=1e-6)
        assert found.input_gain == pytest.approx(known.input_gain, rel=1e-6)
        assert found.dac_gain == pytest.approx(known.dac_gain, rel=1e-6)
        assert found.resonance == pytest.approx(known.resonance, rel=1e-6)
        assert found.phase == pytest.approx(known.phase, abs=1e-7)
    assert fit_error < 1e-6

    # left out, the same coupling breaks the first-order fit
    e, a, b_x, _ = first_order(dataclasses.replace(path_i, cross_capacitance=0.0), dataclasses.replace(path_q, cross_capacitance=0.0))
    h_x, _ = circuit_responses(pair, [150e3])
    plain = np.linalg.inv(b_x) @ (2j * np.pi * 150e3 * e - a)
    assert np.linalg.norm(np.linalg.inv(h_x[0]) - plain) / np.linalg.norm(plain) > FIT_LIMIT

    show(path_i, path_q, fit_error)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cross_capacitance_i_pct"]) == pytest.approx(-2.94 if order else -1.37, abs=1e-3)
    assert float(printed["cross_capacitance_error_pct"]) == pytest.approx(-1.57 if order else 1.57, abs=1e-3)

    paths = model_paths(path_i, path_q)
    assert paths[0].cross_capacitance == pytest.approx(-0.00785 if order else 0.00785, rel=1e-6)
    assert paths[0].cross_capacitance + paths[1].cross_capacitance == pytest.approx(0.0, abs=1e-12)


def test_equal_paths_give_no_model_error():
    same = dataclasses.replace(coefficients(0.235, 0.235, 100e3, 0.9), cross_capacitance=-0.02)
    assert model_paths(same, same) == (IntegratorPath(), IntegratorPath())


def test_missing_or_garbled_sweep_fails(tmp_path):
    pair = [coefficients(0.235, 0.235, 100e3, 0.9)] * 2
    h_x, h_d = responses(*pair, FREQS)
    with pytest.raises(BenchError):
        transfers(tmp_path)
    write_sweeps(tmp_path, FREQS, h_x, h_d)
    (tmp_path / "dac_q.txt").write_text("frequency y_i\n garbled\n")
    with pytest.raises(BenchError):
        transfers(tmp_path)
    (tmp_path / "dac_q.txt").unlink()
    with pytest.raises(BenchError):
        transfers(tmp_path)


def test_sweep_with_nan_missing_columns_or_unequal_frequencies_fails(tmp_path):
    pair = [coefficients(0.235, 0.235, 100e3, 0.9)] * 2
    h_x, h_d = responses(*pair, FREQS)
    write_sweeps(tmp_path, FREQS, h_x, h_d)
    data = np.loadtxt(tmp_path / "vin_i.txt")
    path = tmp_path / "broken.txt"
    for broken in (np.where(np.arange(data.size).reshape(data.shape) == 40, np.nan, data), data[:, :4],
                   np.column_stack([data[:, :3], data[:, 3] * 1.01, data[:, 4:]]), data[:2]):
        np.savetxt(path, broken)
        with pytest.raises(BenchError):
            read_sweep(path)
    write_sweeps(tmp_path, FREQS * 1.001, h_x, h_d)
    np.savetxt(tmp_path / "vin_i.txt", data)
    with pytest.raises(BenchError):
        transfers(tmp_path)


def test_sweep_without_the_if_or_with_a_wrong_sign_fails():
    pair = [coefficients(0.235, 0.235, 100e3, 0.9)] * 2
    freqs = FREQS[FREQS != IF_HZ]
    with pytest.raises(BenchError):
        extract(freqs, *responses(*pair, freqs))
    h_x, h_d = responses(*pair, FREQS)
    with pytest.raises(BenchError):
        extract(FREQS, h_x, -h_d)
    with pytest.raises(BenchError):
        extract(FREQS, -h_x, h_d)


def test_response_that_is_not_a_first_order_integrator_is_seen():
    pair = [coefficients(0.235, 0.235, 100e3, 0.9)] * 2
    h_x, h_d = responses(*pair, FREQS)
    # an extra pole at 300 kHz on every transfer
    pole = 1 / (1 + 1j * FREQS / 300e3)
    _, _, fit_error = extract(FREQS, h_x * pole[:, None, None], h_d * pole[:, None, None])
    assert fit_error > 0.05
