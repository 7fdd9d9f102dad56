import numpy
import pytest

from rawfiles import write_raw

from measure import run_post, startup_post


def startup_run(folder, offset):
    """A 16 us start-up run whose segment cascode nodes end offset volts above XR."""
    times = numpy.linspace(0.0, 16e-6, 1601)
    supply = numpy.minimum(times / 1e-6, 1.0) * 1.8
    reference = numpy.full_like(times, 1.1)
    traces = {
        "time": times,
        "v(vdd)": supply,
        "v(ioutp)": numpy.minimum(times / 2e-6, 1.0) * 0.5,
        "v(xdut.xr)": reference,
        "v(xdut.vreg)": numpy.full_like(times, 0.3),
        "v(ioutn)": numpy.zeros_like(times),
        "v(hold)": numpy.where(times < 5e-6, 1.8, 0.0),
        "v(ready)": numpy.where(times < 7e-6, 0.0, 1.8),
        "v(xdut.vbc)": numpy.where(times < 2.1e-6, 1.0, 0.45),
    }
    for segment in range(startup_post.SEGMENTS):
        traces[startup_post.segment_node(segment)] = reference + offset
    # the search after ready: code 5 stored, trim_done high, no strobe
    for name in ("v(trim_done)", "v(bt0)", "v(bt2)"):
        traces[name] = numpy.where(times < 9e-6, 0.0, 1.8)
    for name in ("v(trim_saturated)", "v(bcmpclk)", "v(bt1)", "v(bt3)", "v(bt4)"):
        traces[name] = numpy.zeros_like(times)
    write_raw(folder / "wave.raw", traces)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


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


def test_a_loop_that_never_settles_reads_to_the_end_of_the_run():
    times = [0.0, 1.0, 2.0, 3.0]
    supply = [0.0, 1.8, 1.8, 1.8]
    assert startup_post.settled_after(times, supply, [0.0, 0.0, 0.0, 0.05], [0.0, 0.5, 0.5, 0.5]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        startup_post.supply_reached(times, [0.0, 0.0, 0.0, 0.0])


def test_a_held_offset_prints_its_figures_and_exits_zero(tmp_path, monkeypatch, capsys):
    startup_run(tmp_path, 0.3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post(startup_post.main, "startup_post")
    printed = figures(capsys.readouterr().out)
    assert printed["drain_difference_mv"] == pytest.approx(300.0)
    assert printed["regulation_end_mv"] == pytest.approx(300.0)
    assert printed["settled_us"] == pytest.approx(16.0 - 0.99, abs=0.011)


def test_a_regulated_run_settles_with_the_output(tmp_path, monkeypatch, capsys):
    startup_run(tmp_path, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post(startup_post.main, "startup_post")
    printed = figures(capsys.readouterr().out)
    assert printed["drain_difference_mv"] == pytest.approx(0.0)
    # the output ramp reaches 0.5 V at 2 us and its last point outside 0.5 LSB is 10 ns earlier
    assert printed["settled_us"] == pytest.approx(2.0 - 0.01 - 0.99, abs=0.011)


def test_a_missing_result_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post(startup_post.main, "startup_post")
    assert stop.value.code == 1


def test_a_garbled_or_incomplete_result_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "wave.raw").write_text("Title: cut short\n")
    with pytest.raises(SystemExit) as stop:
        run_post(startup_post.main, "startup_post")
    assert stop.value.code == 1

    write_raw(tmp_path / "wave.raw", {"time": [0.0, 1e-6], "v(vdd)": [0.0, 1.8]})
    with pytest.raises(SystemExit) as stop:
        run_post(startup_post.main, "startup_post")
    assert stop.value.code == 1


def test_bias_up_counts_while_held_and_reads_the_held_time_when_late():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    vbc = [1.6, 1.2, 0.6, 0.505, 0.5, 0.5]
    assert startup_post.bias_up(times, vbc, 1.0, 4.5) == pytest.approx(1.0)
    late = [1.6, 1.2, 0.9, 0.8, 0.7, 0.5]
    assert startup_post.bias_up(times, late, 1.0, 4.0) == pytest.approx(3.0)


def test_overshoot_takes_the_larger_output_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0]
    high = [0.0, 0.51, 0.5, 0.5]        # 2 % of 0.5 V
    low = [0.0, 0.003, 0.0, 0.0]        # 0.6 %
    assert startup_post.overshoot_pct(times, [high, low], 0.5, 0.5) == pytest.approx(2.0)
    assert startup_post.overshoot_pct(times, [low, high], 0.5, 0.5) == pytest.approx(2.0)
    assert startup_post.overshoot_pct(times, [[0.0, 0.2, 0.4, 0.5]], 0.5, 0.5) == pytest.approx(0.0)


def test_a_sequenced_run_prints_its_bias_and_overshoot(tmp_path, monkeypatch, capsys):
    startup_run(tmp_path, 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post(startup_post.main, "startup_post")
    printed = figures(capsys.readouterr().out)
    # VBC reaches its level at 2.1 us, 1.0 us after the reset release at 1.1 us; HOLD falls at 5 us
    assert printed["bias_up_us"] == pytest.approx(1.0, abs=0.011)
    assert printed["hold_release_us"] == pytest.approx(5.0 - 0.99, abs=0.02)
    assert printed["ready_us"] == pytest.approx(7.0 - 0.99, abs=0.02)
    assert printed["overshoot_pct"] == pytest.approx(0.0)


def test_an_output_that_settles_just_before_ready_reads_to_the_end_of_the_run():
    times = [0.0, 1e-6, 2e-6, 4.9e-6, 5e-6, 6e-6, 8e-6]
    supply = [0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]
    difference = [0.0] * 7
    late = [0.0, 0.1, 0.3, 0.4, 0.5, 0.5, 0.2]
    # ready at 5 us: the output enters its band 0.1 us before, inside the 0.25 us dwell
    assert startup_post.settled_after(times, supply, difference, late, 5e-6) == pytest.approx(7e-6)
    early = [0.0, 0.1, 0.3, 0.5, 0.5, 0.5, 0.2]
    assert startup_post.settled_after(times, supply, difference, early, 5e-6) == pytest.approx(1e-6)
