import numpy as np
import pytest

from measure.decisions import check_decisions
from measure.spectrum import MeasurementError

VDD = 1.8
PERIOD = 1 / 13e6


def waveforms(cycles=40, steps=200, late_flip=None, early_flip=None):
    time = np.arange(cycles * steps) * PERIOD / steps
    phase = (time / PERIOD) % 1
    clock = VDD * (phase < 0.5)
    y2 = 0.3 * np.sin(2 * np.pi * time / (7.3 * PERIOD))
    edge_index = np.floor(time / PERIOD).astype(int)
    decision = y2[(edge_index * steps).clip(0, time.size - 1)] > 0
    latch_q = VDD * decision
    held = np.roll(decision, steps // 2 + 2)
    dout = VDD * held
    if late_flip is not None:
        cycle = slice(late_flip * steps + steps // 2 + 5, (late_flip + 1) * steps + steps // 2 + 2)
        dout[cycle] = VDD - dout[cycle]
    if early_flip is not None:
        cycle = slice(early_flip * steps + 10, (early_flip + 1) * steps)
        latch_q[cycle] = VDD - latch_q[cycle]
    return time, clock, y2, latch_q, dout


def test_right_decisions_give_no_error():
    check = check_decisions(*waveforms(), VDD, start_time=2 * PERIOD)
    assert check.edges >= 35
    assert check.latch_errors == 0 and check.dout_errors == 0


def test_one_wrong_dout_is_counted_with_its_input():
    time, clock, y2, latch_q, dout = waveforms(late_flip=20)
    check = check_decisions(time, clock, y2, latch_q, dout, VDD, start_time=2 * PERIOD)
    assert check.dout_errors == 1 and check.latch_errors == 0
    assert check.worst_error_input == pytest.approx(abs(y2[20 * 200]), rel=0.05)


def test_wrong_latch_is_counted_apart_from_dout():
    time, clock, y2, latch_q, dout = waveforms(early_flip=11)
    check = check_decisions(time, clock, y2, latch_q, dout, VDD, start_time=2 * PERIOD)
    assert check.latch_errors == 1 and check.dout_errors == 0


def test_garbled_or_short_input_fails():
    time, clock, y2, latch_q, dout = waveforms()
    with pytest.raises(MeasurementError):
        check_decisions(time, clock[:-3], y2, latch_q, dout, VDD)
    clock = clock.copy()
    clock[5] = np.nan
    with pytest.raises(MeasurementError):
        check_decisions(time, clock, y2, latch_q, dout, VDD)
    with pytest.raises(MeasurementError):
        check_decisions(time[:300], clock[:300], y2[:300], latch_q[:300], dout[:300], VDD)
