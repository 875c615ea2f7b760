"""Timing of the DAC drive edges against the clock edge that launches them.

Each edge of a drive follows the last falling edge of the clock before it. Its delay is compared
with the mean delay of the same drive's edges in the same direction, because the rising and falling
paths through the drivers differ by a fixed amount that the loop's delay compensation takes up. What
is left is the edge's timing error, which the loop sees as a white error at its input.
"""

import numpy as np

from measure.spectrum import MeasurementError

VECTORS = 5
MIN_EDGES = 10


def crossings(time, values, threshold, direction):
    """Times at which values cross threshold upwards (direction "rise") or downwards ("fall").

    Between two timepoints the waveform is taken as a straight line.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("the waveform and its time axis differ in length")
    high = values > threshold
    if direction == "rise":
        start = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "fall":
        start = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"unknown direction {direction!r}")
    before, after = values[start], values[start + 1]
    share = (threshold - before) / (after - before)
    return time[start] + share * (time[start + 1] - time[start])


def read_wrdata(path, vectors, values=1):
    """The scale and the vectors of ngspice's wrdata columns: for each vector a scale column (time
    or frequency) and one value column, or two (real and imaginary) with values=2, which come back
    complex."""
    width = 1 + values
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if data.shape[1] != width * vectors:
        raise MeasurementError(f"{path} has {data.shape[1]} columns, not the {width * vectors} of {vectors} vectors")
    if len(data) < 2:
        raise MeasurementError(f"{path} holds fewer than two points")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    scale = data[:, 0]
    for column in range(width, width * vectors, width):
        if not np.array_equal(data[:, column], scale):
            raise MeasurementError(f"{path}: the vectors are on different grids")
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: the scale runs backwards")
    if values == 2:
        return scale, [data[:, column + 1] + 1j * data[:, column + 2] for column in range(0, width * vectors, width)]
    return scale, [data[:, column + 1] for column in range(0, width * vectors, width)]


def read_edges(path):
    """Time, clock and drive waveforms for the five vectors clock, d_i, d_i_b, d_q and d_q_b."""
    time, waveforms = read_wrdata(path, VECTORS)
    return time, waveforms[0], waveforms[1:]


def edge_delays(time, clock, drive, vdd, start_time, direction):
    """Delays of a drive's edges in one direction after start_time from the last falling clock edge."""
    clock_edges = crossings(time, clock, vdd / 2, "fall")
    edges = crossings(time, drive, vdd / 2, direction)
    edges = edges[edges > start_time]
    launch = np.searchsorted(clock_edges, edges, side="left") - 1
    if np.any(launch < 0):
        first = edges[launch < 0][0]
        raise MeasurementError(f"a drive edge at {first * 1e9:.3f} ns has no falling clock edge before it")
    return edges - clock_edges[launch]


def dac_edge_spread(time, clock, drives, vdd, start_time, min_edges=MIN_EDGES):
    """Rms timing error of the drive edges after start_time, in seconds.

    For each drive and each direction apart, an edge's error is its delay from the last falling
    clock edge less the mean delay of that drive's edges in that direction.
    """
    if len(drives) == 0:
        raise MeasurementError("no drive waveform")
    errors = []
    for number, drive in enumerate(drives):
        for direction in ("rise", "fall"):
            delays = edge_delays(time, clock, drive, vdd, start_time, direction)
            if delays.size < min_edges:
                raise MeasurementError(
                    f"drive {number} has {delays.size} {direction} edges after {start_time * 1e6:.2f} us, "
                    f"fewer than {min_edges}")
            errors.append(delays - delays.mean())
    return float(np.sqrt(np.mean(np.concatenate(errors) ** 2)))


def loop_delay(time, clock, dac, vdd, start_time, min_edges=4):
    """Excess loop delay in seconds: from each rising clock edge (the decision) to the next zero
    crossing of the DAC's differential output, the mean of the rising and the falling outputs' means.

    Returns the delay and the rising and falling means. Every output edge must follow a rising clock
    edge within one period.
    """
    clock_edges = crossings(time, clock, vdd / 2, "rise")
    period = np.median(np.diff(clock_edges)) if clock_edges.size > 1 else None
    means = []
    for direction in ("rise", "fall"):
        edges = crossings(time, dac, 0.0, direction)
        edges = edges[edges > start_time]
        if edges.size < min_edges:
            raise MeasurementError(f"the DAC output has {edges.size} {direction} edges after {start_time * 1e6:.2f} us, "
                                   f"fewer than {min_edges}")
        launch = np.searchsorted(clock_edges, edges, side="left") - 1
        if np.any(launch < 0):
            raise MeasurementError("a DAC edge has no rising clock edge before it")
        delays = edges - clock_edges[launch]
        if period is None or np.any(delays > period):
            raise MeasurementError("a DAC edge lies more than a clock period after its rising clock edge")
        means.append(float(delays.mean()))
    return (means[0] + means[1]) / 2, means[0], means[1]
