import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.ctsd import FS, IF_HZ, Loop, input_response, ntf, stf

SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parents[1] / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


# loop model

def test_input_response_of_the_lowpass_prototype():
    loop = Loop(wc=0.0, g=0.0)
    freqs = np.array([-300e3, 20e3, 1e6])
    s = 2j * np.pi * freqs
    expected = loop.k1 * loop.a1 / s + loop.a1 * loop.a2 / s**2
    assert np.allclose(input_response(loop, freqs), expected, rtol=1e-9)


def test_input_response_peaks_at_the_positive_if():
    loop = Loop(g=0.0)
    above, below = np.abs(input_response(loop, [IF_HZ + 5e3, -IF_HZ - 5e3]))
    assert above > 20 * below


def test_stf_is_unity_in_band_and_the_ntf_times_the_input_response():
    loop = Loop()
    band = np.linspace(0, 200e3, 41)
    gain = 20 * np.log10(np.abs(stf(loop, band)))
    assert np.all(np.abs(gain) < 0.5)
    freqs = np.array([-1e6, 600e3])
    assert np.allclose(stf(loop, freqs), input_response(loop, freqs) * ntf(loop, freqs / FS))


# model bench csv

def write(path, text):
    path.write_text(text)
    return path


def test_csv_is_read_and_sorted(tmp_path):
    path = write(tmp_path / "a.csv", "level_dbfs,sndr_db_seed_1,sndr_db_seed_2\n-3,60,61\n-90,-20,-19\n-6,66,65\n")
    levels, (first, second) = plots.read_sndr_csv(path)
    assert levels.tolist() == [-90, -6, -3]
    assert first.tolist() == [-20, 66, 60]
    assert second.tolist() == [-19, 65, 61]


@pytest.mark.parametrize("text", [
    "",
    "level,sndr_db_seed_1,sndr_db_seed_2\n-3,60,61\n-6,66,65\n-9,63,62\n",
    "level_dbfs,sndr_db_seed_1,sndr_db_seed_2\n-3,60,61\n-6,66,65\n",
    "level_dbfs,sndr_db_seed_1,sndr_db_seed_2\n-3,60,61\n-6,sixty,65\n-9,63,62\n",
    "level_dbfs,sndr_db_seed_1,sndr_db_seed_2\n-3,60,61\n-6,66\n-9,63,62\n",
    "level_dbfs,sndr_db_seed_1,sndr_db_seed_2\n-3,60,61\n-6,nan,65\n-9,63,62\n",
    "level_dbfs,sndr_db_seed_1,sndr_db_seed_2\n-3,60,61\n-3,66,65\n-9,63,62\n",
])
def test_garbled_csv_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_sndr_csv(write(tmp_path / "bad.csv", text))


def test_missing_csv_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_sndr_csv(tmp_path / "none.csv")


def test_peak_in_either_order():
    levels = np.array([-9.0, -6.0, -3.0])
    assert plots.peak(levels, np.array([50.0, 60.0, 66.0])) == (-3.0, 66.0)
    assert plots.peak(levels, np.array([66.0, 60.0, 50.0])) == (-9.0, 66.0)


# test-mode logs

def fake_spec(folder, skip=None, lines=None):
    for corner in plots.CORNERS:
        log = folder / "test_mode" / corner / "command.log"
        log.parent.mkdir(parents=True)
        if corner == skip:
            continue
        text = "resonance_khz = 80.000\ncount_p6mv = 325\nif_negative_p6mv = 0\ncount_m6mv = 327\nif_error_pct = 0.5\n"
        log.write_text(lines if lines is not None and corner == "ss_hot" else text)
    return folder


def test_logs_are_read(tmp_path):
    runs = plots.read_test_mode(fake_spec(tmp_path))
    assert list(runs) == list(plots.CORNERS)
    resonance, counts = runs["tt"]
    assert resonance == 80.0
    assert counts == {"p6mv": 325, "m6mv": 327}
    assert plots.rc_product(resonance) == pytest.approx(1.25)
    assert plots.ideal_count(1.25) == pytest.approx(325.0)
    assert plots.ideal_count(1.0) == pytest.approx(260.0)


@pytest.mark.parametrize("lines", [
    "resonance_khz = 71.3\n",
    "count_p6mv = 364\n",
    "resonance_khz = 71.3\ncount_p6mv = 36x\n",
    "resonance_khz = none\ncount_p6mv = 364\n",
    "resonance_khz = -71.3\ncount_p6mv = 364\n",
    "error: ngspice failed in resonance\n",
    "resonance_khz = 71.3\ncount_p6mv = 364\nerror: ngspice failed in test_mode_m6mv\n",
    "resonance_khz = 71.3\ncount_p6mv = 36 4\ncount_m6mv = 364\n",
])
def test_log_without_a_line_fails(tmp_path, lines):
    with pytest.raises(plots.PlotError):
        plots.read_test_mode(fake_spec(tmp_path, lines=lines))


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.read_test_mode(fake_spec(tmp_path, skip="ff_hot"))


# drawing

def test_each_plot_writes_a_png(tmp_path):
    assert plots.main(["ntf-stf", "--output", str(tmp_path / "a.png")]) == 0
    csv = write(tmp_path / "a.csv", "level_dbfs,sndr_db_seed_1,sndr_db_seed_2\n-30,40,41\n-6,66,65\n0,50,52\n")
    assert plots.main(["sndr-level", str(csv), "--output", str(tmp_path / "b.png")]) == 0
    assert plots.main(["test-mode", str(fake_spec(tmp_path / "spec")), "--output", str(tmp_path / "c.png")]) == 0
    for name in ("a", "b", "c"):
        assert (tmp_path / f"{name}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_a_missing_input_fails_the_command(tmp_path):
    assert plots.main(["test-mode", str(tmp_path), "--output", str(tmp_path / "c.png")]) == 1
    assert not (tmp_path / "c.png").exists()
