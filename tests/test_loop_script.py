import numpy as np
import pytest

from model.ctsd import Loop
from model.loop import (elements, keeps_cd_fixed, thermal_noise, trim_bank, trim_code, trim_codes, trim_scale, trimmed_kd)


def test_code_law_at_known_rc_products():
    assert trim_code(1.0) == 12
    assert trim_code(0.87) == 19
    assert trim_code(1.16) == 6
    assert trim_code(1.33) == 1
    # ends of the untrimmed range land on the last codes
    assert trim_code(0.70) == 31
    assert trim_code(1.36) == 0


def test_code_law_clamps_at_both_ends():
    assert trim_code(0.5) == 31
    assert trim_code(0.69) == 31
    assert trim_code(1.5) == 0
    assert trim_code(3.0) == 0


def test_code_brings_the_rc_product_within_half_a_step():
    for rc in np.arange(0.71, 1.34, 0.005):
        assert abs(rc * trim_scale(trim_code(rc)) - 1) <= 0.5 / 45 * rc + 1e-12


def test_code_law_rejects_a_missing_rc_product():
    for rc in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            trim_code(rc)


def test_scale_of_the_bank():
    assert trim_scale(12) == pytest.approx(1.0, abs=1e-15)
    assert trim_scale(0) == pytest.approx(33 / 45)
    assert trim_scale(31) == pytest.approx(64 / 45)
    for code in (-1, 32):
        with pytest.raises(ValueError):
            trim_scale(code)


def test_untrimmed_grid_reaches_every_code():
    spans = trim_codes()
    assert sorted(spans) == list(range(32))
    assert spans[31][0] == pytest.approx(0.70)
    assert spans[12][0] <= 1.0 <= spans[12][1]
    assert spans[0][1] == pytest.approx(1.36)
    assert list(spans) == sorted(spans, reverse=True)


def test_kd_with_cd_fixed_follows_one_over_the_scale():
    kd = 0.0861
    assert trimmed_kd(kd, 12) == pytest.approx(kd)
    assert trimmed_kd(kd, 31) == pytest.approx(kd * 45 / 64)
    assert trimmed_kd(kd, 0) == pytest.approx(kd * 45 / 33)


def test_kd_with_cd_on_the_two_largest_bits():
    kd, bits = 0.0861, 0b11000
    # code 7: no large bit set, so only C2 moves
    assert trimmed_kd(kd, 7, bits) == pytest.approx(kd * 33 / 40)
    # code 31: bits 16 and 8 follow, the three small ones do not
    assert trimmed_kd(kd, 31, bits) == pytest.approx(kd * 57 / 64)
    assert trimmed_kd(kd, 24, bits) == pytest.approx(kd)
    assert trimmed_kd(kd, 12, bits) == pytest.approx(kd * 41 / 45)


def test_the_two_options_differ_where_they_should():
    kd, bits = 0.0861, 0b11000
    fixed, on_bits = trimmed_kd(kd, 31), trimmed_kd(kd, 31, bits)
    assert fixed == pytest.approx(0.0605, abs=1e-4)
    assert on_bits == pytest.approx(0.0767, abs=1e-4)
    assert trimmed_kd(kd, 0) == pytest.approx(0.1174, abs=1e-4)
    assert trimmed_kd(kd, 0, bits) == pytest.approx(kd)


def test_decision_on_cd():
    assert keeps_cd_fixed(67.5, 68.2)
    assert keeps_cd_fixed(69.0, 68.2)
    assert not keeps_cd_fixed(66.9, 68.2)
    assert not keeps_cd_fixed(-np.inf, 68.2)
    assert keeps_cd_fixed(68.2, -np.inf)
    for fixed, on_bits in ((np.nan, 68.2), (-np.inf, -np.inf)):
        with pytest.raises(ValueError):
            keeps_cd_fixed(fixed, on_bits)


def test_trim_bank_values():
    unit, fixed, steps = trim_bank(0.45e-12)
    assert unit == pytest.approx(10e-15)
    assert fixed == pytest.approx(330e-15)
    assert steps == pytest.approx([10e-15, 20e-15, 40e-15, 80e-15, 160e-15])
    assert fixed + sum(steps[2:4]) == pytest.approx(0.45e-12)
    _, _, steps = trim_bank(45e-15, 0b11000)
    assert steps == pytest.approx([0, 0, 0, 8e-15, 16e-15])


def test_elements_of_the_rescaled_integrators():
    resistors, capacitors = map(dict, elements(Loop()))
    assert resistors["R_in = R_dac"] == pytest.approx(332e3, rel=0.005)
    assert resistors["R_C1"] == pytest.approx(1.614e6, rel=0.005)
    assert resistors["R2"] == pytest.approx(1.25 * 674.4e3, rel=0.005)
    assert resistors["Ra, each arm"] == pytest.approx(720e3)
    assert resistors["Rm, midpoint to midpoint"] == pytest.approx(0.72 * 68.1e3, rel=0.01)
    assert capacitors["C1"] == pytest.approx(0.986e-12)
    assert capacitors["Ck1 = k1 C2"] == pytest.approx(0.8 * 375.9e-15, rel=0.005)
    assert capacitors["Cd = kd C2"] == pytest.approx(0.8 * 43.1e-15, rel=0.01)


def test_noise_of_the_lowered_first_integrator():
    figures = thermal_noise(Loop())
    assert figures["total"] == pytest.approx(-80.9 + 10 * np.log10(0.72), abs=0.1)
    assert figures["R_in"] == pytest.approx(figures["R_dac"])
