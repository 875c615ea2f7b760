import numpy as np
import pytest

from measure.spectrum import MeasurementError, spectrum
from model.ctsd import FS, IF_HZ, SPLIT_HZ, TS, Loop, between_edges, map_ntf, ntf, ntf_zeros, peak_swing, simulate, tone
from model.loop import (GridPoint, record_sqnr, res_length, swing_scaled, t_network, t_network_noise, thermal_noise,
                        worst, zero_offsets)


def zero_frequencies(loop):
    return np.sort(np.angle(ntf_zeros(loop)) / (2 * np.pi) * FS)


def test_split_feedback_puts_the_zeros_at_if_plus_minus_58_khz():
    loop = Loop()
    frequencies = zero_frequencies(loop)
    assert frequencies == pytest.approx([IF_HZ - SPLIT_HZ, IF_HZ + SPLIT_HZ], abs=2e3)
    assert np.abs(ntf_zeros(loop)) == pytest.approx([1, 1], abs=0.005)
    # the notches are where the zeros say, and the IF itself is no longer one
    assert np.all(np.abs(ntf(loop, frequencies / FS)) < 0.005)
    assert np.abs(ntf(loop, IF_HZ / FS))[0] > 5 * np.abs(ntf(loop, frequencies / FS)).max()


def test_zeros_move_with_the_rc_product():
    offsets = [offset for offset, _ in zero_offsets(Loop().scaled(rc=0.73))]
    assert sorted(offsets) == pytest.approx([-SPLIT_HZ / 0.73, SPLIT_HZ / 0.73], abs=2e3)


def test_without_feedback_both_zeros_sit_at_the_if():
    loop = Loop().scaled(g=0.0)
    assert zero_frequencies(loop) == pytest.approx([IF_HZ, IF_HZ], abs=100)
    assert np.abs(ntf_zeros(loop)) == pytest.approx([1, 1], abs=1e-9)


def test_wrong_sign_of_the_feedback_moves_the_zeros_off_the_circle():
    right, wrong = Loop(), Loop().scaled(g=-Loop().g)
    radius = np.abs(ntf_zeros(wrong))
    assert np.max(np.abs(radius - 1)) > 0.02
    assert np.abs(zero_frequencies(wrong) - zero_frequencies(right)).max() > 2e3


def test_mapping_of_a_known_ntf_without_delay():
    # (1 - 1/z)^2 with an NRZ DAC and no delay: k1 a1 Ts = 1.5, a1 a2 Ts^2 = 1
    loop, error = map_ntf(np.array([1.0, 1.0]), np.array([0.0, 0.0]), 0.0, a1_ts=1.0)
    assert error < 1e-9
    assert loop.k1 == pytest.approx(1.5, abs=1e-6)
    assert loop.a2 * TS == pytest.approx(1.0, abs=1e-6)
    assert loop.kd == pytest.approx(0.0, abs=1e-6)


def test_mapped_split_ntf_keeps_its_zeros():
    split = np.exp(2j * np.pi * SPLIT_HZ / FS)
    loop, error = map_ntf(np.array([1 / split, split]), np.array([0.6, 0.6]), 0.513 * TS, a1_ts=0.3)
    assert error < 0.05
    assert loop.g > 0
    assert zero_frequencies(loop) == pytest.approx([IF_HZ - SPLIT_HZ, IF_HZ + SPLIT_HZ], abs=2e3)


@pytest.fixture(scope="module")
def fast_corner():
    loop = Loop().scaled(rc=0.73, delay=0.57 * TS)
    source = tone(10 ** (-3 / 20), 150e3)
    return loop, source, between_edges(loop, source, 3000, 16), simulate(loop, source, 3000)


def test_true_peak_is_at_least_the_edge_sample(fast_corner):
    _, _, (bits, y1, y2), (edge_bits, edge_y1, edge_y2) = fast_corner
    assert np.array_equal(bits, edge_bits)
    assert y1[:, 0] == pytest.approx(edge_y1, abs=1e-12)
    assert y2[:, 0] == pytest.approx(edge_y2, abs=1e-12)
    assert peak_swing(y1[500:]) >= peak_swing(edge_y1[500:])
    assert peak_swing(y2[500:]) >= peak_swing(edge_y2[500:])
    # with the DAC switching mid-cycle the first integrator peaks well between the edges
    assert peak_swing(y1[500:]) > peak_swing(edge_y1[500:]) + 0.03


def test_finer_substeps_change_the_peak_little(fast_corner):
    loop, source, (_, y1, y2), _ = fast_corner
    _, fine_y1, fine_y2 = between_edges(loop, source, 3000, 64)
    assert peak_swing(fine_y1[500:]) == pytest.approx(peak_swing(y1[500:]), abs=0.01)
    assert peak_swing(fine_y2[500:]) == pytest.approx(peak_swing(y2[500:]), abs=0.01)
    assert peak_swing(fine_y1[500:]) >= peak_swing(y1[500:]) - 1e-12


def test_peak_swing_takes_either_path_in_both_orders():
    assert peak_swing(np.array([0.3 + 0.5j, -0.6 + 0.1j])) == pytest.approx(0.6)
    assert peak_swing(np.array([-0.6 + 0.1j, 0.3 + 0.5j])) == pytest.approx(0.6)
    assert peak_swing(np.array([0.1 - 0.7j, 0.2])) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        peak_swing(np.array([]))


def test_worst_of_the_grid_in_both_orders():
    good = GridPoint(1.0, 0.51, 72.0, 0.3, 0.7, 0.2, 0.6)
    bad = GridPoint(0.73, 0.57, 66.0, 0.6, 0.4, 0.5, 0.3)
    assert worst([good, bad]) == (66.0, 0.6, 0.7)
    assert worst([bad, good]) == (66.0, 0.6, 0.7)


def test_swing_scaling_keeps_bits_and_zeros():
    loop = Loop()
    scaled = swing_scaled(loop, 0.5, 0.4, margin=1.0)
    source = tone(0.5, 150e3)
    bits, y1, y2 = simulate(loop, source, 2000)
    scaled_bits, scaled_y1, scaled_y2 = simulate(scaled, source, 2000)
    assert np.array_equal(bits, scaled_bits)
    assert scaled_y1 == pytest.approx(y1 * 0.7 / 0.5, abs=1e-9)
    assert scaled_y2 == pytest.approx(y2 * 0.8 / 0.4, abs=1e-9)
    assert ntf_zeros(scaled) == pytest.approx(ntf_zeros(loop), abs=1e-9)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        record_sqnr(np.ones(600, complex))


def test_t_network_values():
    shunt = t_network(31.4e6)
    assert 2e6 + 1e12 / (shunt / 2) == pytest.approx(31.4e6)
    assert shunt == pytest.approx(68.0e3, rel=0.01)
    with pytest.raises(ValueError):
        t_network(1.5e6)
    assert res_length(348e3) == pytest.approx(348.8, abs=0.05)


def test_t_network_noise_is_that_of_its_port_resistance():
    # a passive network shorted at its far end makes 4kT Re(Y) at the other port
    arm, shunt = 1e6, 34e3
    assert t_network_noise(arm, shunt) == pytest.approx(1 / (arm + arm * shunt / (arm + shunt)), rel=1e-9)
    assert t_network_noise(arm, 1e15) == pytest.approx(1 / (2 * arm), rel=1e-6)


def test_noise_figure_follows_the_spectrum_convention():
    figures = thermal_noise(Loop())
    density = 10 ** (figures["total"] / 10) / 200e3
    n = 2**16
    rng = np.random.default_rng(3)
    sigma = np.sqrt(density * FS / 2)
    record = sigma * (rng.normal(size=n) + 1j * rng.normal(size=n))
    spec = spectrum(record)
    in_band = (spec.freqs >= 0) & (spec.freqs <= 200e3)
    assert 10 * np.log10(spec.power[in_band].sum()) == pytest.approx(figures["total"], abs=0.3)
    assert figures["total"] > max(value for name, value in figures.items() if name != "total")
    assert "T network" not in thermal_noise(Loop().scaled(g=0.0))
