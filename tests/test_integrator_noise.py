import math

import numpy as np
import pytest

from benches.integrator_noise import (BenchError, band_noise_dbfs, check_sources, fit_noise, input_noise,
                                      path_psd)
from measure.spectrum import MeasurementError

FREQS = np.logspace(2, 7, 101)
WHITE = 4e-14
FLICKER = 3e-11


def write_columns(path, pairs):
    """A wrdata file: for each vector the frequency and its value columns."""
    columns = []
    for values in pairs:
        columns.append(FREQS)
        columns += [values.real, values.imag] if np.iscomplexobj(values) else [values]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")


def gains():
    """Unequal transfers from each drive to y1_i and y1_q, so that a swapped pair shows."""
    s = 2j * np.pi * FREQS
    resonance, loss = 2 * np.pi * 100e3, 2 * np.pi * 9e3
    common = (s + loss) ** 2 + resonance ** 2
    return {"ii": 5e5 * (s + loss) / common, "qi": 6e5 * resonance / common,
            "iq": -4e5 * resonance / common, "qq": 5.5e5 * (s + loss) / common}


def write_sweeps(folder, psd_i, psd_q, gain_error=0.0):
    h = gains()
    output_i = np.abs(h["ii"]) ** 2 * psd_i + np.abs(h["iq"]) ** 2 * psd_q
    output_q = np.abs(h["qq"]) ** 2 * psd_q + np.abs(h["qi"]) ** 2 * psd_i
    write_columns(folder / "noise_i.txt", [output_i, output_i / np.abs(h["ii"]) ** 2 * (1 + gain_error)])
    write_columns(folder / "noise_q.txt", [output_q, output_q / np.abs(h["qq"]) ** 2])
    write_columns(folder / "drive_i.txt", [h["ii"], h["qi"]])
    write_columns(folder / "drive_q.txt", [h["iq"], h["qq"]])


def test_known_white_and_flicker_fit_back():
    for white, flicker in ((WHITE, FLICKER), (6.5e-14, 2e-12)):
        fitted = fit_noise(FREQS, white + flicker / FREQS)
        assert fitted == pytest.approx((white, flicker), rel=0.01)


def test_fit_uses_only_its_band():
    psd = WHITE + FLICKER / FREQS
    psd[FREQS > 1.5e6] *= 10
    assert fit_noise(FREQS, psd) == pytest.approx((WHITE, FLICKER), rel=0.01)


def test_spectrum_of_another_shape_fails():
    with pytest.raises(MeasurementError):
        fit_noise(FREQS, WHITE + 3e-8 / FREQS ** 2)
    # a spectrum that rises with frequency needs a negative flicker coefficient
    with pytest.raises(MeasurementError, match="flicker"):
        fit_noise(FREQS, WHITE * (1 + FREQS / 1e5), tolerance=10)


def test_negative_or_missing_points_fail():
    for bad in (-1e-14, 0.0, np.nan, np.inf):
        psd = WHITE + FLICKER / FREQS
        psd[40] = bad
        with pytest.raises(MeasurementError):
            fit_noise(FREQS, psd)
    with pytest.raises(MeasurementError):
        fit_noise(FREQS[:-1], WHITE + FLICKER / FREQS)
    with pytest.raises(MeasurementError):
        fit_noise(FREQS[:3], WHITE + FLICKER / FREQS[:3])


def test_band_power_against_hand_values():
    # 4e-14 * 200e3 = 8e-9 and 3e-11 * ln(200e3 / 198.36) = 2.0748e-10
    assert band_noise_dbfs(WHITE, FLICKER) == pytest.approx((-80.969, -96.830), abs=0.01)
    # half the band, and the flicker from 1 kHz
    assert band_noise_dbfs(WHITE, FLICKER, band=(0, 100e3))[0] == pytest.approx(-83.979, abs=0.01)
    assert band_noise_dbfs(WHITE, FLICKER, low_hz=1e3)[1] == pytest.approx(-97.987, abs=0.01)
    # a band that starts above the lowest resolved frequency
    assert band_noise_dbfs(WHITE, FLICKER, band=(50e3, 200e3)) == pytest.approx((-82.218, -103.810), abs=0.01)


def test_band_power_of_bad_coefficients_fails():
    for white, flicker in ((math.nan, FLICKER), (WHITE, -FLICKER), (0.0, FLICKER)):
        with pytest.raises(MeasurementError):
            band_noise_dbfs(white, flicker)
    with pytest.raises(MeasurementError):
        band_noise_dbfs(WHITE, FLICKER, band=(200e3, 0))
    with pytest.raises(MeasurementError):
        band_noise_dbfs(WHITE, FLICKER, low_hz=0)


def test_the_other_paths_share_is_taken_out(tmp_path):
    psd_i = WHITE + FLICKER / FREQS
    psd_q = 2 * WHITE + FLICKER / FREQS
    write_sweeps(tmp_path, psd_i, psd_q)
    h = gains()
    expected_i = (np.abs(h["ii"]) ** 2 * psd_i + np.abs(h["iq"]) ** 2 * psd_q) / (np.abs(h["ii"]) ** 2 + np.abs(h["iq"]) ** 2)
    expected_q = (np.abs(h["qq"]) ** 2 * psd_q + np.abs(h["qi"]) ** 2 * psd_i) / (np.abs(h["qq"]) ** 2 + np.abs(h["qi"]) ** 2)
    assert path_psd(tmp_path, "i")[1] == pytest.approx(expected_i, rel=1e-6)
    assert path_psd(tmp_path, "q")[1] == pytest.approx(expected_q, rel=1e-6)

    write_sweeps(tmp_path, psd_i, psd_i)
    freqs, psd = path_psd(tmp_path, "i")
    assert freqs == pytest.approx(FREQS)
    assert psd == pytest.approx(psd_i, rel=1e-6)


def test_ngspice_gain_that_departs_from_the_sweep_fails(tmp_path):
    write_sweeps(tmp_path, np.full(FREQS.size, WHITE), np.full(FREQS.size, WHITE), gain_error=0.01)
    with pytest.raises(MeasurementError):
        path_psd(tmp_path, "i")


def test_missing_or_garbled_sweep_fails(tmp_path):
    psd = WHITE + FLICKER / FREQS
    write_sweeps(tmp_path, psd, psd)
    (tmp_path / "drive_q.txt").unlink()
    with pytest.raises(MeasurementError):
        path_psd(tmp_path, "i")

    write_sweeps(tmp_path, psd, psd)
    (tmp_path / "noise_i.txt").write_text(" 1.0e+02  4.0e-14  1.0e+02  garbled\n 1.1e+02  4.0e-14\n")
    with pytest.raises(MeasurementError):
        path_psd(tmp_path, "i")

    write_sweeps(tmp_path, psd, psd)
    write_columns(tmp_path / "noise_i.txt", [psd])
    with pytest.raises(MeasurementError):
        path_psd(tmp_path, "i")


def test_sweeps_on_other_frequencies_fail(tmp_path):
    psd = WHITE + FLICKER / FREQS
    write_sweeps(tmp_path, psd, psd)
    data = np.loadtxt(tmp_path / "drive_q.txt")
    data[:, [0, 3]] *= 1.01
    np.savetxt(tmp_path / "drive_q.txt", data)
    with pytest.raises(MeasurementError):
        path_psd(tmp_path, "i")


def test_resistor_and_flicker_checks():
    check_sources(FREQS, WHITE + FLICKER / FREQS, 27)
    # input and DAC resistors silent: the floor of the amplifiers alone
    with pytest.raises(MeasurementError, match="resistors"):
        check_sources(FREQS, 1e-15 + FLICKER / FREQS, 27)
    # the same floor is too low at 125 C
    with pytest.raises(MeasurementError, match="resistors"):
        check_sources(FREQS, 2.6e-14 + FLICKER / FREQS, 125)
    check_sources(FREQS, 2.6e-14 + FLICKER / FREQS, 27)
    with pytest.raises(MeasurementError, match="flicker"):
        check_sources(FREQS, np.full(FREQS.size, WHITE), 27)


def test_input_noise_without_a_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(BenchError):
        input_noise(tmp_path)
