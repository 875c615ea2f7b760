"""Figures of the modulator transient from the files that the deck wrote: the bit streams (bits.txt)
and the clock and DAC drive waveforms (edges.txt)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.edges import dac_edge_spread, read_edges, read_wrdata  # noqa: E402
from measure.spectrum import FS, MeasurementError, complex_record, spectrum, tone_figures  # noqa: E402

TONE_HZ = 150e3
SETTLE = 260
RECORD = 2080


def read_bits(path, vdd):
    """Samples of dout_i and dout_q on the clock grid, as 0/1, from ngspice's wrdata columns."""
    time, waveforms = read_wrdata(path, 2)
    if len(time) < SETTLE + RECORD:
        raise MeasurementError(f"{path} holds {len(time)} samples, fewer than {SETTLE + RECORD}")
    steps = np.diff(time) * FS
    if not np.allclose(steps, 1.0, atol=1e-3):
        raise MeasurementError(f"{path}: samples are not one clock period apart")
    levels = np.column_stack(waveforms)
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided[SETTLE:SETTLE + RECORD]):
        raise MeasurementError(f"{path}: {int(undecided.sum())} samples lie between the logic levels")
    bits = (levels > vdd / 2).astype(float)
    return bits[SETTLE:SETTLE + RECORD, 0], bits[SETTLE:SETTLE + RECORD, 1]


def plot(record, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = spectrum(record)
    order = np.argsort(spec.freqs)
    freqs, power = spec.freqs[order] / 1e3, 10 * np.log10(np.maximum(spec.power[order], 1e-16))
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(freqs, power, linewidth=0.7)
    axes.axvspan(0, 200, color="tab:green", alpha=0.12, label="signal band")
    axes.set_xlim(-1500, 1500)
    axes.set_ylim(-120, 0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def transient_figures(folder, vdd):
    """The figures of the bit streams and drive edges in folder, as name: value."""
    bits_i, bits_q = read_bits(folder / "bits.txt", vdd)
    record = complex_record(bits_i, bits_q)
    figures = tone_figures(record, TONE_HZ)
    time, clock, drives = read_edges(folder / "edges.txt")
    edge_spread = dac_edge_spread(time, clock, drives, vdd, SETTLE / FS)
    return record, {
        "sndr_db": f"{figures.sndr_db:.2f}",
        "tone_side_db": f"{figures.tone_side_db:.2f}",
        "signal_dbfs": f"{figures.signal_dbfs:.2f}",
        "offset_i": f"{figures.offset.real:.4f}",
        "offset_q": f"{figures.offset.imag:.4f}",
        "dac_edge_spread_ps": f"{edge_spread * 1e12:.2f}",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--plot", help="write the output spectrum to this PNG")
    parser.add_argument("--title", default="modulator output spectrum")
    args = parser.parse_args()
    try:
        record, figures = transient_figures(Path(args.folder), args.vdd)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    if args.plot:
        plot(record, args.plot, args.title)
    return 0

if __name__ == "__main__":
    sys.exit(main())
