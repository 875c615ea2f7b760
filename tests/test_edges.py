import numpy as np
import pytest

from measure.edges import crossings, dac_edge_spread, edge_delays, loop_delay, read_edges
from measure.spectrum import MeasurementError
from tests.edge_waveforms import TS, VDD, clock_falls, drive_edges, waveforms, write_edges

CYCLES = 400
START = 40 * TS


@pytest.fixture(scope="module")
def bits():
    generator = np.random.default_rng(7)
    bits_i = generator.integers(0, 2, CYCLES)
    bits_q = generator.integers(0, 2, CYCLES)
    return bits_i, bits_q


def four_drives(bits, deviation=0.0):
    bits_i, bits_q = bits
    return [drive_edges(bits_i, 0.90e-9, 1.10e-9, deviation),
            drive_edges(1 - bits_i, 0.95e-9, 1.05e-9, deviation),
            drive_edges(bits_q, 0.80e-9, 1.30e-9, deviation),
            drive_edges(1 - bits_q, 1.00e-9, 1.20e-9, deviation)]


def spread(drives, start=START):
    time, clock, waves = waveforms(CYCLES, drives)
    return dac_edge_spread(time, clock, waves, VDD, start)


def test_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert crossings(time, values, 0.9, "rise") == pytest.approx([1.5])
    assert crossings(time, values, 0.9, "fall") == pytest.approx([3.5])
    assert crossings(time, values, 0.45, "rise") == pytest.approx([1.25])


def test_delays_are_taken_from_the_falling_clock_edge(bits):
    time, clock, waves = waveforms(CYCLES, four_drives(bits))
    rise = edge_delays(time, clock, waves[2], VDD, START, "rise")
    fall = edge_delays(time, clock, waves[2], VDD, START, "fall")
    assert rise == pytest.approx(np.full(rise.size, 0.80e-9), abs=1e-13)
    assert fall == pytest.approx(np.full(fall.size, 1.30e-9), abs=1e-13)


def test_known_spread_reads_back(bits):
    assert spread(four_drives(bits, 10e-12)) == pytest.approx(10e-12, rel=0.01)
    assert spread(four_drives(bits, 20e-12)) == pytest.approx(20e-12, rel=0.01)


def test_rise_and_fall_delays_are_kept_apart(bits):
    assert spread(four_drives(bits)) < 0.01e-12


def test_edge_from_the_rising_clock_edge_is_seen(bits):
    drives = four_drives(bits)
    first, edges = drives[0]
    rising = [n for n in range(len(edges)) if edges[n] > START and n % 2 == first]
    moved = edges.copy()
    moved[rising[5]] += TS / 2
    drives[0] = (first, moved)
    count = len(rising)
    total = sum(int(np.sum(edges > START)) for _, edges in drives)
    assert spread(drives) == pytest.approx(TS / 2 * np.sqrt((1 - 1 / count) / total), rel=0.01)


def test_too_few_edges_fail(bits):
    drives = four_drives(bits)
    drives[2] = (1, np.array([]))
    with pytest.raises(MeasurementError):
        spread(drives)
    with pytest.raises(MeasurementError):
        spread(four_drives(bits), start=(CYCLES - 2) * TS)


def test_edge_before_any_clock_edge_fails(bits):
    drives = four_drives(bits)
    first, edges = drives[1]
    drives[1] = (first, np.concatenate([[clock_falls(1)[0] - 5e-9], edges]))
    with pytest.raises(MeasurementError):
        spread(drives, start=0.0)


def test_file_reads_back(tmp_path, bits):
    time, clock, waves = waveforms(CYCLES, four_drives(bits, 10e-12))
    write_edges(tmp_path / "edges.txt", time, clock, waves)
    read_time, read_clock, read_waves = read_edges(tmp_path / "edges.txt")
    assert len(read_waves) == 4
    assert dac_edge_spread(read_time, read_clock, read_waves, VDD, START) == pytest.approx(10e-12, rel=0.01)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_missing_garbled_or_short_file_fails(tmp_path, bits):
    with pytest.raises(MeasurementError):
        read_edges(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text(" 0.0 0.0 0.0\n 1e-9 x 1e-9 y\n")
    with pytest.raises(MeasurementError):
        read_edges(tmp_path / "garbled.txt")
    time, clock, waves = waveforms(CYCLES, four_drives(bits))
    write_edges(tmp_path / "three.txt", time, clock, waves[:3])
    with pytest.raises(MeasurementError):
        read_edges(tmp_path / "three.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        read_edges(tmp_path / "empty.txt")
    columns = [time, clock] + [value for wave in waves for value in (time, wave)]
    columns[4] = time + 1e-12
    np.savetxt(tmp_path / "grids.txt", np.column_stack(columns))
    with pytest.raises(MeasurementError):
        read_edges(tmp_path / "grids.txt")
    waves[3][10] = np.nan
    write_edges(tmp_path / "nan.txt", time, clock, waves)
    with pytest.raises(MeasurementError):
        read_edges(tmp_path / "nan.txt")


def _dac_steps(rise_delay, fall_delay, cycles=12, period=76.92e-9, vdd=1.8):
    time = np.linspace(0, cycles * period, cycles * 2000 + 1)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    dac = np.full_like(time, -0.5)
    for k in range(1, cycles):
        delay = rise_delay if k % 2 else fall_delay
        level = 0.5 if k % 2 else -0.5
        dac[time >= k * period + delay] = level
    return time, clock, dac


def test_loop_delay_takes_the_mean_of_both_directions():
    time, clock, dac = _dac_steps(40e-9, 38e-9)
    delay, rise, fall = loop_delay(time, clock, dac, 1.8, 0.1e-6)
    assert rise == pytest.approx(40e-9, abs=0.1e-9)
    assert fall == pytest.approx(38e-9, abs=0.1e-9)
    assert delay == pytest.approx(39e-9, abs=0.1e-9)
    delay_swapped, rise, fall = loop_delay(*_dac_steps(38e-9, 40e-9)[:3], 1.8, 0.1e-6)
    assert (rise, fall) == (pytest.approx(38e-9, abs=0.1e-9), pytest.approx(40e-9, abs=0.1e-9))
    assert delay_swapped == pytest.approx(delay, abs=0.1e-9)


def test_loop_delay_counts_from_the_rising_clock_edge():
    time, clock, dac = _dac_steps(10e-9, 10e-9)
    delay, _, _ = loop_delay(time, 1.8 - clock, dac, 1.8, 0.1e-6)
    assert delay == pytest.approx(10e-9 + 76.92e-9 / 2, abs=0.1e-9)


def test_loop_delay_without_edges_fails():
    time, clock, dac = _dac_steps(40e-9, 38e-9)
    with pytest.raises(MeasurementError):
        loop_delay(time, clock, np.full_like(time, -0.5), 1.8, 0.1e-6)
    with pytest.raises(MeasurementError):
        loop_delay(time, np.zeros_like(time), dac, 1.8, 0.1e-6)
