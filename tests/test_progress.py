import pytest

from benches.progress import ProgressError, minutes_left, parse, report


def test_counts_in_order():
    assert parse("cycle 130 of 2600\ncycle 260 of 2600\n") == [(130, 2600), (260, 2600)]


def test_time_left_at_the_mean_rate():
    # 130 of 2600 cycles in 390 s: 3 s a cycle, 2470 cycles to go
    assert minutes_left(130, 2600, 390.0) == pytest.approx(123.5)
    assert minutes_left(2600, 2600, 7800.0) == 0
    assert "about 124 min left" in report("modulator", 130, 2600, 390.0)
    assert report("modulator", 2600, 2600, 7800.0).endswith("after 130.0 min, transient done")


@pytest.mark.parametrize("text", [
    "cycle 130 of\n",
    "cycles 130 of 2600\n",
    "cycle 2700 of 2600\n",
    "cycle 260 of 2600\ncycle 130 of 2600\n",
    "cycle 130 of 2600\ncycle 260 of 2080\n",
])
def test_garbled_or_out_of_order_fails(text):
    with pytest.raises(ProgressError):
        parse(text)
