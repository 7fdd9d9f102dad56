import math

import pytest

from measure import array_post, linearity, run_post

UNARY = [16.0] * 15
BINARY = [1.0, 2.0, 4.0, 8.0]


def test_exact_segments_give_a_straight_line():
    levels = array_post.code_levels(UNARY + BINARY)
    assert levels[:18] == [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17]
    assert levels[255] == 255
    assert linearity.summary(levels)["inl_lsb"] == pytest.approx(0.0)


def test_a_heavy_first_segment_shows_at_code_16():
    # S0 carries 17 units: the end points span 256 units, so code 16 sits (255 - 16) / 256 high
    result = linearity.summary(array_post.code_levels([17.0] + UNARY[1:] + BINARY))
    assert result["inl_code"] == 16
    assert result["inl_lsb"] == pytest.approx(239 / 256)
    assert result["dnl_lsb"] == pytest.approx(2 * 255 / 256 - 1)


def test_a_light_first_segment_has_the_other_sign():
    result = linearity.summary(array_post.code_levels([15.0] + UNARY[1:] + BINARY))
    inl, _, _ = linearity.endpoint_errors(array_post.code_levels([15.0] + UNARY[1:] + BINARY))
    assert inl[16] == pytest.approx(-239 / 254)
    assert result["inl_lsb"] == pytest.approx(239 / 254)


def test_the_binary_bits_follow_s15_to_s18():
    levels = array_post.code_levels(UNARY + [1.0, 2.0, 4.0, 9.0])
    assert levels[8] == 9.0
    assert levels[7] == 7.0


def test_a_wrong_count_or_a_nan_fails():
    with pytest.raises(ValueError):
        array_post.code_levels(UNARY + BINARY[:3])
    with pytest.raises(ValueError):
        array_post.code_levels(UNARY + BINARY[:3] + [math.nan])


def test_a_missing_result_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post(array_post.main, "array_post")
    assert stop.value.code == 1


def test_a_garbled_result_exits_non_zero(tmp_path, monkeypatch):
    (tmp_path / "segments.raw").write_text("Title: not a raw file\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post(array_post.main, "array_post")
    assert stop.value.code == 1
