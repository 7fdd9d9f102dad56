import pytest

from measure import run_post, startup_post


def test_worst_segment_is_found_in_either_order():
    reference = [1.40, 1.450]
    near, far = [1.40, 1.452], [1.40, 1.4435]
    assert startup_post.worst_difference_mv(reference, [near, far]) == pytest.approx(6.5)
    assert startup_post.worst_difference_mv(reference, [far, near]) == pytest.approx(6.5)


def test_settling_counts_from_the_supply_at_99_percent():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    supply = [0.0, 0.9, 1.8, 1.8, 1.8, 1.8]
    difference = [0.0, 0.05, 0.03, 0.02, 0.0, 0.0]
    output = [0.0, 0.1, 0.4, 0.5, 0.5, 0.5]
    assert startup_post.settled_after(times, supply, difference, output) == pytest.approx(1.0)


def test_a_run_that_never_settles_fails():
    times = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        startup_post.settled_after(times, [0.0, 1.8, 1.8], [0.0, 0.0, 0.05], [0.0, 0.5, 0.5])
    with pytest.raises(ValueError):
        startup_post.supply_reached(times, [0.0, 0.0, 0.0])


def test_a_missing_result_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post(startup_post.main, "startup_post")
    assert stop.value.code == 1
