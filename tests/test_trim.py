import pytest

from benches import trim
from benches.ngspice import BenchError


def test_law_at_the_target_keeps_the_code():
    assert trim.next_code(260) == 12
    assert trim.next_code(260, 3) == 3


def test_law_against_the_formula():
    # (33 + 12) 260 / 300 - 33 = 6.0 and / 230 - 33 = 17.87
    assert trim.next_code(300) == 6
    assert trim.next_code(230) == 18
    # from another code the count scales with its own capacitance: (33 + 20) 260 / 280 - 33 = 16.2
    assert trim.next_code(280, 20) == 16


def test_law_rounds_half_up():
    # (33 + 12) 260 / 200 - 33 = 25.5 exactly, and / 201 - 33 = 25.2
    assert trim.next_code(200) == 26
    assert trim.next_code(201) == 25


def test_law_clamps_at_both_ends():
    assert trim.next_code(400) == 0
    assert trim.next_code(150) == 31


def test_law_refuses_no_count():
    with pytest.raises(BenchError):
        trim.next_code(0)


def test_nodes_of_the_power_up_code():
    # 12 = 01100: trim2 and trim3 high, their complements low
    assert trim.nodes(12) == "0 0 vdd vdd 0 vdd vdd 0 0 vdd"
    assert trim.nodes(1) == "vdd 0 0 0 0 0 vdd vdd vdd vdd"


def test_nodes_refuse_a_code_outside_the_bank():
    for code in (-1, 32):
        with pytest.raises(BenchError):
            trim.nodes(code)


def integrator(f_at_code12):
    """Counts of an integrator whose resonance scales with 45 / (33 + code)."""
    return lambda code: trim.count_of(f_at_code12 * 45 / (33 + code))


def test_sequence_centres_a_slow_integrator():
    count0, code, last, failed = trim.sequence(integrator(75e3))
    assert count0 == 347
    assert not failed
    assert abs(last - 260) <= trim.STEP_COUNT
    assert code == 1


def test_sequence_centres_a_fast_integrator():
    count0, code, last, failed = trim.sequence(integrator(130e3))
    assert count0 == 200
    assert not failed
    assert code == 26


def test_sequence_restores_the_power_up_code_when_clamped():
    count0, code, last, failed = trim.sequence(integrator(60e3))
    assert failed
    assert code == trim.POWER_UP
    assert last > 260 + trim.MISS_COUNT


def test_sequence_corrects_once_at_most():
    measured = []

    def measure(code):
        measured.append(code)
        return {12: 300, 6: 240}.get(code, 262)

    count0, code, last, failed = trim.sequence(measure)
    assert measured == [12, 6, trim.next_code(240, 6)]
    assert (count0, last, failed) == (300, 262, False)


def test_count_of_two_periods():
    assert trim.count_of(100e3) == 260
    assert trim.count_of(50e3) == 520
    with pytest.raises(BenchError):
        trim.count_of(0)
