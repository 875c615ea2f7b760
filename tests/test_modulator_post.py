import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.modulator_post import SETTLE, RECORD, read_bits
from measure.spectrum import FS, MeasurementError, complex_record, tone_figures
from model.ctsd import Loop, simulate, tone
from tests.edge_waveforms import drive_edges, waveforms, write_edges

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8


def write_bits(path, bits_i, bits_q, step=1 / FS):
    t = np.arange(len(bits_i)) * step
    columns = np.column_stack([t, VDD * bits_i, t, VDD * bits_q])
    np.savetxt(path, columns)


@pytest.fixture(scope="module")
def loop_bits():
    bits, _, _ = simulate(Loop(), tone(0.5, 150e3), SETTLE + RECORD)
    return (bits.real > 0).astype(float), (bits.imag > 0).astype(float)


def write_drive_edges(path, bits_i, bits_q, deviation):
    drives = [drive_edges(bits_i, 0.90e-9, 1.10e-9, deviation), drive_edges(1 - bits_i, 0.95e-9, 1.05e-9, deviation),
              drive_edges(bits_q, 0.85e-9, 1.15e-9, deviation), drive_edges(1 - bits_q, 1.00e-9, 1.20e-9, deviation)]
    write_edges(path, *waveforms(len(bits_i), drives), digits=8)


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "modulator_post.py"), "--folder", str(folder), "--vdd", str(VDD)],
                          capture_output=True, text=True)


def test_model_stream_reads_back(tmp_path, loop_bits):
    write_bits(tmp_path / "bits.txt", *loop_bits)
    write_drive_edges(tmp_path / "edges.txt", *loop_bits, 0.0)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stdout
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    direct = tone_figures(complex_record(loop_bits[0][SETTLE:], loop_bits[1][SETTLE:]), 150e3)
    assert float(values["sndr_db"]) == pytest.approx(direct.sndr_db, abs=0.01)
    assert float(values["sndr_db"]) > 55
    assert float(values["tone_side_db"]) > 40
    assert float(values["signal_dbfs"]) == pytest.approx(-6.0, abs=0.3)
    # wrdata's 9 significant digits leave well under 1 ps of the budget's 10 ps
    assert 0 <= float(values["dac_edge_spread_ps"]) < 1.0


def test_edge_spread_is_printed(tmp_path, loop_bits):
    write_bits(tmp_path / "bits.txt", *loop_bits)
    for deviation in (10e-12, 20e-12):
        write_drive_edges(tmp_path / "edges.txt", *loop_bits, deviation)
        done = run_post(tmp_path)
        assert done.returncode == 0, done.stdout
        values = dict(line.split(" = ") for line in done.stdout.splitlines())
        assert float(values["dac_edge_spread_ps"]) == pytest.approx(deviation * 1e12, rel=0.01)


def test_swapped_paths_put_the_tone_on_the_wrong_side(tmp_path, loop_bits):
    write_bits(tmp_path / "bits.txt", loop_bits[1], loop_bits[0])
    write_drive_edges(tmp_path / "edges.txt", *loop_bits, 0.0)
    values = dict(line.split(" = ") for line in run_post(tmp_path).stdout.splitlines())
    assert float(values["tone_side_db"]) < 0


def test_reader_fails_on_short_missing_or_garbled_input(tmp_path, loop_bits):
    with pytest.raises(MeasurementError):
        read_bits(tmp_path / "absent.txt", VDD)
    with pytest.raises(MeasurementError):
        read_bits(CASES / "bits_garbled.txt", VDD)
    write_bits(tmp_path / "short.txt", loop_bits[0][:100], loop_bits[1][:100])
    with pytest.raises(MeasurementError):
        read_bits(tmp_path / "short.txt", VDD)
    write_bits(tmp_path / "slow.txt", *loop_bits, step=2 / FS)
    with pytest.raises(MeasurementError):
        read_bits(tmp_path / "slow.txt", VDD)
    middle = loop_bits[0].copy()
    middle[SETTLE + 5] = 0.5
    write_bits(tmp_path / "middle.txt", middle, loop_bits[1])
    with pytest.raises(MeasurementError):
        read_bits(tmp_path / "middle.txt", VDD)


def test_post_exits_nonzero_without_bits(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "error:" in done.stdout


def test_post_exits_nonzero_without_edges_or_with_a_garbled_edge_file(tmp_path, loop_bits):
    write_bits(tmp_path / "bits.txt", *loop_bits)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "edges.txt" in done.stdout
    (tmp_path / "edges.txt").write_text(" 0.0 0.0 0.0 0.0\n 1e-9 1.8 1e-9 0.0\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "error:" in done.stdout
