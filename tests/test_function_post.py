import pytest

from measure import function_post, stimulus


def test_interpolation_finds_known_points_and_midpoints():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 3.0, -1.0]
    assert function_post.sample(times, values, 1.0) == pytest.approx(1.0)
    assert function_post.sample(times, values, 1.5) == pytest.approx(2.0)
    assert function_post.sample(times, values, 3.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        function_post.sample(times, values, 4.5)


def test_errors_against_the_end_point_line():
    codes = [0, 255, 64, 128]
    lsb = 0.5 / 255
    levels = [0.001, 0.001 + 255 * lsb, 0.001 + 64.3 * lsb, 0.001 + 127.6 * lsb]
    errors = function_post.errors_lsb(codes, levels)
    assert errors[2] == pytest.approx(0.3)
    assert errors[3] == pytest.approx(-0.4)


def test_falling_output_uses_its_own_line():
    codes = [0, 255, 100]
    levels = [0.5, 0.0, 0.5 - (100 + 0.25) * 0.5 / 255]
    assert function_post.errors_lsb(codes, levels)[2] == pytest.approx(0.25)


def test_sequence_without_end_codes_fails():
    with pytest.raises(ValueError):
        function_post.errors_lsb([1, 2, 3], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        function_post.errors_lsb([0, 255], [0.2, 0.2])


def test_sample_times_follow_the_clock():
    times = stimulus.sample_times_ns(3)
    assert times[1] - times[0] == pytest.approx(stimulus.PERIOD_NS)
    # the first code is registered at the first rising edge and shown from the falling edge after it
    assert times[0] == pytest.approx(stimulus.first_edge_ns() + 1.5 * stimulus.PERIOD_NS - 1.0)
