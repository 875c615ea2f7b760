import numpy as np
import pytest

from benches.test_mode import (BenchError, comparator_offset_check, comparator_offset_lines, decode, first_count,
                               if_error_pct, level_measures, offset_runs, run_tag, summarise, value)
from benches.resonance import peak_frequency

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


def test_typical_and_fast_corners_run_the_input_offsets_alone():
    for corner in ("tt", "ff_cold", "ff_hot"):
        assert offset_runs(corner) == [(0.006, 0.0, False), (-0.006, 0.0, True)]


def test_slow_corners_add_comparator_offsets_against_the_input_offset():
    for corner in ("ss_cold", "ss_hot"):
        runs = offset_runs(corner)
        assert runs[:2] == [(0.006, 0.0, False), (-0.006, 0.0, True)]
        assert sorted(runs[2:]) == sorted([(0.006, -0.02, False), (-0.006, 0.02, False)])


def test_one_run_a_corner_runs_the_trim():
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        assert sum(trimmed for _, _, trimmed in offset_runs(corner)) == 1


def test_every_run_has_its_own_name():
    tags = [run_tag(*setting) for setting in offset_runs("ss_hot")]
    assert tags[:2] == ["p6mv", "m6mv_trim"]
    assert "p6mv_cmp_m20mv" in tags and "m6mv_cmp_p20mv" in tags
    assert len(set(tags)) == len(tags) == 4


def trim_waveforms(path, counts, rises_us):
    """int1_reset pulses of 0.5 us rising at rises_us, and the count that each rise leaves in force
    (the count changes 10 ns before the rise, as the logic updates it on the same clock edge)."""
    time = np.arange(0, 60e-6, 5e-9)
    reset = np.zeros_like(time)
    count = np.zeros_like(time, dtype=int)
    for rise, value_ in zip(rises_us, counts):
        reset[(time >= rise * 1e-6) & (time < rise * 1e-6 + 0.5e-6)] = VDD
        count[time >= rise * 1e-6 - 10e-9] = value_
    columns = [time, reset]
    for k in range(9):
        columns += [time, np.where(count >> k & 1, VDD, 0.0)]
    np.savetxt(path, np.column_stack(columns))


def test_first_count_is_read_after_the_first_measurement(tmp_path):
    # the test's own reset at 2 us is not a measurement's end; 347 ends the first, 262 the second
    trim_waveforms(tmp_path / "trim.txt", [0, 347, 262], [2.0, 30.0, 52.0])
    assert first_count(tmp_path / "trim.txt", VDD) == 347
    trim_waveforms(tmp_path / "other.txt", [0, 201, 347], [2.0, 20.0, 40.0])
    assert first_count(tmp_path / "other.txt", VDD) == 201


def test_first_count_of_a_trim_that_never_ends_a_measurement_is_none(tmp_path):
    trim_waveforms(tmp_path / "trim.txt", [0], [2.0])
    assert first_count(tmp_path / "trim.txt", VDD) is None


def test_garbled_trim_waveforms_fail(tmp_path):
    (tmp_path / "trim.txt").write_text("0 0 1\n1e-9 nan 2\n")
    with pytest.raises(BenchError):
        first_count(tmp_path / "trim.txt", VDD)
    with pytest.raises(BenchError):
        first_count(tmp_path / "missing.txt", VDD)


def test_comparator_offset_is_added_to_the_kit_threshold_of_each_inp_device():
    assert comparator_offset_lines(0.0) == []
    lines = comparator_offset_lines(0.02)
    for comparator in ("xquant_i", "xquant_q"):
        device = f"@m.xdut.{comparator}.xinp.msky130_fd_pr__nfet_01v8_lvt[delvto]"
        assert f"let delvto_{comparator} = {device}" in lines
        assert f"alter {device} = delvto_{comparator} + 0.02" in lines
    assert "alter @m.xdut.xquant_i.xinp.msky130_fd_pr__nfet_01v8_lvt[delvto] = delvto_xquant_i + -0.02" \
        in comparator_offset_lines(-0.02)


def test_offset_is_set_before_the_transient():
    lines = level_measures(VDD, -0.02).splitlines()
    alters = [n for n, line in enumerate(lines) if line.startswith("alter ")]
    assert len(alters) == 2
    assert max(alters) < next(n for n, line in enumerate(lines) if line.startswith("tran "))
    assert not any(line.startswith("alter ") for line in level_measures(VDD).splitlines())


def test_offset_check_fails_unless_both_devices_moved_as_asked():
    log = "shift_xquant_i = 2.000000e-02\nshift_xquant_q = 2.000000e-02\n"
    comparator_offset_check(log, 0.02)
    comparator_offset_check("", 0.0)
    with pytest.raises(BenchError):
        comparator_offset_check(log, -0.02)
    with pytest.raises(BenchError):
        comparator_offset_check("shift_xquant_i = 2.000000e-02\n", 0.02)
    with pytest.raises(BenchError):
        comparator_offset_check("shift_xquant_i = 2.000000e-02\nshift_xquant_q = 0.000000e+00\n", 0.02)
