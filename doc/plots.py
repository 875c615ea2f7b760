"""Draws the datasheet's curves, one PNG a subcommand."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.ctsd import FS, IF_HZ, Loop, ntf, stf  # noqa: E402

BAND_HZ = (0.0, 200e3)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CSV_HEADER = ["level_dbfs", "sndr_db_seed_1", "sndr_db_seed_2"]
LOG_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
COUNTED_PERIODS = 2
SIZE_IN = (7, 3.6)
DPI = 100


class PlotError(RuntimeError):
    pass


# model bench csv

def read_sndr_csv(path):
    """Levels and the SNDR of each seed, from the model bench's sndr_vs_level.csv."""
    try:
        with open(path, newline="") as table:
            rows = list(csv.reader(table))
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    if not rows or [cell.strip() for cell in rows[0]] != CSV_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(CSV_HEADER)}")
    body = [row for row in rows[1:] if any(cell.strip() for cell in row)]
    if len(body) < 3:
        raise PlotError(f"{path}: {len(body)} levels, fewer than three")
    try:
        values = np.array([[float(cell) for cell in row] for row in body])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(CSV_HEADER):
        raise PlotError(f"{path}: a row does not have {len(CSV_HEADER)} columns")
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{path}: a value is not a number")
    levels = values[:, 0]
    if np.unique(levels).size != levels.size:
        raise PlotError(f"{path}: a level appears twice")
    order = np.argsort(levels)
    return levels[order], values[order, 1:].T


def peak(levels, sndr):
    """Level and SNDR of the highest point."""
    best = int(np.argmax(sndr))
    return float(levels[best]), float(sndr[best])


# test-mode logs

def read_log(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        if line.startswith("error:"):
            raise PlotError(f"{path}: the bench stopped, {line}")
        match = LOG_LINE.match(line)
        if match:
            values[match[1]] = match[2]
        elif re.match(r"\s*\w+\s*=", line):
            raise PlotError(f"{path}: garbled line '{line}'")
    return values


def read_test_mode(folder):
    """{corner: (resonance in kHz, {tag: count})} from test_mode/<corner>/command.log of every corner."""
    runs = {}
    for corner in CORNERS:
        path = Path(folder) / "test_mode" / corner / "command.log"
        values = read_log(path)
        if "resonance_khz" not in values:
            raise PlotError(f"{path} has no resonance_khz line")
        try:
            resonance = float(values["resonance_khz"])
        except ValueError:
            raise PlotError(f"{path}: resonance_khz = {values['resonance_khz']} is not a number") from None
        if not math.isfinite(resonance) or resonance <= 0:
            raise PlotError(f"{path}: resonance_khz = {values['resonance_khz']} is not a positive frequency")
        counts = {}
        for name, text in values.items():
            if name.startswith("count_"):
                if not re.fullmatch(r"\d+", text):
                    raise PlotError(f"{path}: {name} = {text} is not a count")
                counts[name[len("count_"):]] = int(text)
        if not counts:
            raise PlotError(f"{path} has no count_<tag> line")
        runs[corner] = (resonance, counts)
    return runs


def rc_product(resonance_khz):
    return IF_HZ / 1e3 / resonance_khz


def ideal_count(rc):
    """Clock cycles in the counted periods of a ringing at IF / rc (260 rc at 13 MHz)."""
    return COUNTED_PERIODS * FS / IF_HZ * rc


# figures

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path)


def draw_ntf_stf(path, title):
    plt = pyplot()
    loops = (("with R_S1", Loop(), "-", ("tab:blue", "tab:orange")),
             ("without R_S1", Loop().scaled(compensated=False), "--", ("tab:purple", "tab:red")))
    wide = np.linspace(-1.5e6, 1.5e6, 3001)
    narrow = np.linspace(-100e3, 300e3, 2001)
    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, gridspec_kw={"width_ratios": (3, 2)})
    for axis, freqs in zip(axes, (wide, narrow)):
        for label, loop, style, (ntf_colour, stf_colour) in loops:
            axis.plot(freqs / 1e3, 20 * np.log10(np.abs(ntf(loop, freqs / FS))), style, color=ntf_colour,
                      linewidth=0.9, label=f"NTF, {label}")
            axis.plot(freqs / 1e3, 20 * np.log10(np.abs(stf(loop, freqs))), style, color=stf_colour,
                      linewidth=0.9, label=f"STF, {label}")
        axis.axvspan(BAND_HZ[0] / 1e3, BAND_HZ[1] / 1e3, color="tab:green", alpha=0.12)
        axis.set_xlim(freqs[0] / 1e3, freqs[-1] / 1e3)
        axis.set_xlabel("frequency (kHz)")
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylim(-80, 20)
    axes[1].set_ylim(-70, 10)
    axes[0].set_ylabel("magnitude (dB)")
    axes[0].legend(loc="lower left", fontsize=7)
    figure.suptitle(title, fontsize=9)
    save(figure, path)


def draw_sndr_level(levels, curves, path, title):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for seed, (sndr, colour) in enumerate(zip(curves, ("tab:blue", "tab:orange")), start=1):
        level, best = peak(levels, sndr)
        axes.plot(levels, sndr, ".-", color=colour, linewidth=0.9, markersize=3, label=f"seed {seed}")
        axes.plot(level, best, "o", color=colour, fillstyle="none",
                  label=f"seed {seed} peak, {best:.1f} dB at {level:g} dBFS")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlim(min(levels[0], -90), max(levels[-1], 0) + 2)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("in-band SNDR (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, path)


def draw_test_mode(runs, path, title):
    plt = pyplot()
    figure, (counts_axis, error_axis) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, gridspec_kw={"width_ratios": (3, 2)})
    rcs = [rc_product(resonance) for resonance, _ in runs.values()]
    line = np.linspace(min(0.7, *rcs), max(1.45, *rcs), 2)
    counts_axis.plot(line, ideal_count(line), color="gray", linewidth=0.9, label="2 fs / f_res")
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for (corner, (resonance, counts)), colour in zip(runs.items(), colours):
        rc = rc_product(resonance)
        values = np.array(list(counts.values()), float)
        counts_axis.plot([rc] * len(values), values, "o", color=colour, fillstyle="none",
                         label=f"{corner}, f_res {resonance:.1f} kHz")
        counts_axis.annotate(corner, (rc, values.max()), textcoords="offset points", xytext=(0, 6),
                             ha="center", fontsize=7)
        # a run that timed out has count 0 and is left out of the error panel only
        estimate_error = np.full(values.shape, np.nan)
        estimate_error[values > 0] = (ideal_count(rc) / values[values > 0] - 1) * 100
        error_axis.plot([rc] * len(values), estimate_error, "o", color=colour, fillstyle="none")
    counts_axis.set_xlabel("RC product (100 kHz / f_res)")
    counts_axis.set_ylabel("test-mode count (cycles)")
    counts_axis.legend(loc="upper left", fontsize=7)
    error_axis.axhline(0, color="gray", linewidth=0.9)
    error_axis.set_xlim(counts_axis.get_xlim())
    error_axis.margins(y=0.15)
    error_axis.set_xlabel("RC product (100 kHz / f_res)")
    error_axis.set_ylabel("2 fs / count against f_res (%)")
    for axis in (counts_axis, error_axis):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.suptitle(title, fontsize=9)
    save(figure, path)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    ntf_stf = commands.add_parser("ntf-stf", help="NTF and STF of the nominal loop model, with and without R_S1")
    ntf_stf.add_argument("--output", default=str(ROOT / "doc" / "ntf_stf.png"))
    ntf_stf.add_argument("--title", default="model: nominal Loop(), with and without R_S1 (doc/plots.py ntf-stf)")

    sndr_level = commands.add_parser("sndr-level", help="SNDR against input level from the model bench's CSV")
    sndr_level.add_argument("csv")
    sndr_level.add_argument("--output", default=str(ROOT / "doc" / "sndr_vs_level.png"))
    sndr_level.add_argument("--title", help="name the corner and the run (default: the CSV's path)")

    test_mode = commands.add_parser("test-mode", help="test-mode counts of every corner against the RC product")
    test_mode.add_argument("spec_folder", help="signoff's spec folder, which holds test_mode/<corner>/command.log")
    test_mode.add_argument("--output", default=str(ROOT / "doc" / "test_mode_count.png"))
    test_mode.add_argument("--title", help="name the run (default: the folder's path)")

    args = parser.parse_args(argv)
    try:
        if args.command == "ntf-stf":
            draw_ntf_stf(args.output, args.title)
            band = np.linspace(*BAND_HZ, 401)
            for name, loop in (("compensated", Loop()), ("uncompensated", Loop().scaled(compensated=False))):
                gain = 20 * np.log10(np.abs(stf(loop, band)))
                print(f"stf_band_db_{name} = {gain.min():.2f} to {gain.max():.2f}")
        elif args.command == "sndr-level":
            levels, curves = read_sndr_csv(args.csv)
            title = args.title or f"model, SNDR against input level ({args.csv})"
            draw_sndr_level(levels, curves, args.output, title)
            for seed, sndr in enumerate(curves, start=1):
                level, best = peak(levels, sndr)
                print(f"sndr_peak_db_seed_{seed} = {best:.2f} at {level:g} dBFS")
        else:
            runs = read_test_mode(args.spec_folder)
            title = args.title or f"test mode, transistors with integrator1 extracted ({args.spec_folder})"
            draw_test_mode(runs, args.output, title)
            for corner, (resonance, counts) in runs.items():
                print(f"{corner}: rc {rc_product(resonance):.3f}, ideal count {ideal_count(rc_product(resonance)):.1f}, "
                      + ", ".join(f"{tag} {count}" for tag, count in counts.items()))
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
