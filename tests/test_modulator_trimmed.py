import pytest

from benches.modulator_trimmed import code_of
from benches.ngspice import BenchError


def test_code_from_levels():
    assert code_of([True, False, False, False, False]) == 1
    assert code_of([False, False, False, False, True]) == 16
    assert code_of([True, True, False, True, True]) == 27
    assert code_of([False] * 5) == 0


def test_code_needs_five_levels():
    with pytest.raises(BenchError):
        code_of([True, False, True])
