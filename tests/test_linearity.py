import math

import pytest

from measure import linearity


def ramp(codes=256, lsb=0.002, offset=0.01):
    return [offset + lsb * code for code in range(codes)]


def test_ideal_ramp_has_no_error():
    result = linearity.summary(ramp())
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["lsb_v"] == pytest.approx(0.002)


def test_one_raised_code_gives_known_inl_and_dnl():
    levels = ramp()
    levels[100] += 0.5 * 0.002
    inl, dnl, _ = linearity.endpoint_errors(levels)
    assert inl[100] == pytest.approx(0.5)
    assert dnl[99] == pytest.approx(0.5)
    assert dnl[100] == pytest.approx(-0.5)
    result = linearity.summary(levels)
    assert result["inl_code"] == 100
    assert result["inl_lsb"] == pytest.approx(0.5)


def test_falling_output_is_read_with_its_own_sign():
    levels = list(reversed(ramp()))
    levels[40] -= 0.25 * 0.002
    result = linearity.summary(levels)
    assert result["lsb_v"] < 0
    assert result["inl_lsb"] == pytest.approx(0.25)
    assert result["inl_code"] == 40


def test_stuck_code_is_a_dnl_of_minus_one():
    levels = ramp()
    levels[128] = levels[127]
    _, dnl, _ = linearity.endpoint_errors(levels)
    assert dnl[127] == pytest.approx(-1.0)
    assert dnl[128] == pytest.approx(1.0)


def test_worst_keeps_the_larger_magnitude_in_either_order():
    assert linearity.worst([0.1, -0.7, 0.3]) == (-0.7, 1)
    assert linearity.worst([0.3, -0.7, 0.1]) == (-0.7, 1)
    assert linearity.worst([-0.2, 0.6]) == (0.6, 1)
    assert linearity.worst([0.6, -0.2]) == (0.6, 0)


def test_garbled_sweep_fails():
    levels = ramp()
    levels[7] = math.nan
    with pytest.raises(ValueError):
        linearity.summary(levels)
    with pytest.raises(ValueError):
        linearity.summary([0.1, 0.1, 0.1])
    with pytest.raises(ValueError):
        linearity.summary([0.1])
