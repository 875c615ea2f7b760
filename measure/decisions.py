"""Quantizer decisions in the modulator transient against the loop filter's output.

At each rising clock edge the comparator samples y2. Its decision should reach the SR latch
(latch_q, read just before the next falling edge) and then dout (read just before the next rising
edge) with the sign of y2 at the edge.
"""

import dataclasses

import numpy as np

from measure.edges import crossings
from measure.spectrum import MeasurementError


@dataclasses.dataclass
class DecisionCheck:
    edges: int
    latch_errors: int
    dout_errors: int
    worst_error_input: float
    errors_at: np.ndarray


def check_decisions(time, clock, y2, latch_q, dout, vdd, start_time=0.0):
    """Compare the sign of y2 at each rising clock edge with latch_q and dout after it.

    latch_q is read 45 % of a period after the edge and dout just before the next rising edge.
    Returns the counts of wrong decisions and the largest |y2| at which one was made.
    """
    time = np.asarray(time, float)
    waveforms = [np.asarray(values, float) for values in (clock, y2, latch_q, dout)]
    if any(values.shape != time.shape for values in waveforms) or time.size < 2:
        raise MeasurementError("the waveforms are empty or of unequal length")
    if not all(np.all(np.isfinite(values)) for values in [time] + waveforms):
        raise MeasurementError("a waveform holds a value that is not a number")
    clock, y2, latch_q, dout = waveforms
    edges = crossings(time, clock, vdd / 2, "rise")
    edges = edges[edges >= start_time]
    if edges.size < 3:
        raise MeasurementError("fewer than three rising clock edges in the record")
    period = float(np.median(np.diff(edges)))
    edges = edges[edges + period < time[-1]]
    sampled = np.interp(edges, time, y2)
    want = sampled > 0
    latch = np.interp(edges + 0.45 * period, time, latch_q) > vdd / 2
    out = np.interp(edges + period - 0.02 * period, time, dout) > vdd / 2
    wrong = (out != want) | (latch != want)
    worst = float(np.max(np.abs(sampled[wrong]))) if np.any(wrong) else 0.0
    return DecisionCheck(int(edges.size), int(np.sum(latch != want)), int(np.sum(out != want)), worst, edges[wrong])
