import pytest

from measure import spread


def test_known_spread():
    result = spread.spread([1.0, 2.0, 3.0, 4.0])
    assert result["mean"] == pytest.approx(2.5)
    assert result["sigma"] == pytest.approx(1.2909944)
    assert (result["min"], result["max"]) == (1.0, 4.0)


def test_order_does_not_move_the_extremes():
    assert spread.spread([4.0, 1.0, 3.0])["max"] == spread.spread([1.0, 3.0, 4.0])["max"] == 4.0


def test_short_or_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        spread.spread([1.0])
    with pytest.raises(ValueError):
        spread.spread([1.0, float("nan")])
    log = tmp_path / "post.log"
    log.write_text("drain_difference_mv = 1.25\nworst drain difference at xdut.xa\nsat_margin_mv = oops\n")
    assert spread.figures(log) == {"drain_difference_mv": 1.25}
    with pytest.raises(SystemExit):
        spread.main(["spread.py", str(tmp_path), "drain_difference_mv"])
