import numpy as np
import pytest

from benches.test_mode import BenchError, decode, if_error_pct, peak_frequency, summarise, value

VDD = 1.8


def levels_log(count, negative=False, done=True, timeout=False, skip=None):
    lines = []
    for k in range(9):
        if f"count{k}" != skip:
            lines.append(f"count{k}_level = {VDD if count >> k & 1 else 0.0:.6e}")
    for name, state in (("if_negative", negative), ("done", done), ("timeout", timeout)):
        lines.append(f"{name}_level = {VDD if state else 0.0:.6e}")
    return "\n".join(lines)


def test_count_is_decoded_with_count0_as_lsb():
    assert decode(levels_log(260), VDD) == (260, False, True, False)
    assert decode(levels_log(1), VDD)[0] == 1
    assert decode(levels_log(256), VDD)[0] == 256


def test_flags_are_read():
    assert decode(levels_log(254, negative=True), VDD)[1] is True
    assert decode(levels_log(0, done=False, timeout=True), VDD)[2:] == (False, True)


def test_missing_level_fails():
    with pytest.raises(BenchError):
        decode(levels_log(260, skip="count3"), VDD)
    with pytest.raises(BenchError):
        value("count0_level = garbled", "count0_level")


def test_resonance_peak_of_a_complex_pole():
    freqs = np.linspace(50e3, 200e3, 2001)
    for centre in (99.913e3, 137.02e3):
        magnitude = 1 / np.abs(1j * 2 * np.pi * (freqs - centre) + 2 * np.pi * 2e3)
        assert peak_frequency(freqs, magnitude) == pytest.approx(centre, abs=5)


def test_resonance_sweep_that_is_garbled_or_peaks_at_its_edge_fails():
    freqs = np.linspace(50e3, 200e3, 101)
    with pytest.raises(BenchError):
        peak_frequency(freqs, freqs)
    with pytest.raises(BenchError):
        peak_frequency(freqs, np.full(101, np.nan))
    with pytest.raises(BenchError):
        peak_frequency(freqs[:2], freqs[:2])


def test_error_of_the_estimate():
    # 260 cycles at 13 MHz are two periods of 100 kHz
    assert if_error_pct(260, 100e3) == pytest.approx(0.0, abs=1e-9)
    assert if_error_pct(254, 99.913e3) == pytest.approx(2.451, abs=0.01)
    assert if_error_pct(130, 100e3) == pytest.approx(100.0, abs=1e-9)
    with pytest.raises(BenchError):
        if_error_pct(0, 100e3)


def test_worst_run_is_taken_in_either_order():
    good, worse = (260, False, True, False), (250, False, True, False)
    assert summarise([good, worse], 100e3)[0] == pytest.approx(4.0, abs=1e-9)
    assert summarise([worse, good], 100e3)[0] == pytest.approx(4.0, abs=1e-9)
    assert summarise([good, good], 100e3) == (pytest.approx(0.0, abs=1e-9), 0)


def test_wrong_sign_and_unfinished_runs_are_counted():
    good = (260, False, True, False)
    assert summarise([good, (260, True, True, False)], 100e3)[1] == 1
    assert summarise([(0, False, False, True), good], 100e3) == (100.0, 1)
