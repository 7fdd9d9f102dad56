import math

import numpy
import pytest

from rawfiles import write_raw

from measure import run_post, settle_post

FULL_SCALE = 0.5
STEP_UP = 95.05e-9        # falling CLK edges of the settle bench, at half swing
STEP_DOWN = 195.05e-9
SAMPLE = 0.01e-9


def clock(times):
    """Rising edges at 20 ns + k 50 ns, falling edges at 45 ns + k 50 ns, 0.1 ns transitions."""
    phase = numpy.mod(times - 20e-9, 50e-9)
    level = numpy.clip(phase / 0.1e-9, 0.0, 1.0) - numpy.clip((phase - 25e-9) / 0.1e-9, 0.0, 1.0)
    return numpy.where(times < 20e-9, 0.0, 1.8 * level)


def first_order(times, tau):
    """0 to full scale at the first step and back at the second, each with time constant tau."""
    rise = FULL_SCALE * (1.0 - numpy.exp(-numpy.clip(times - STEP_UP, 0.0, None) / tau))
    top = FULL_SCALE * (1.0 - math.exp(-(STEP_DOWN - STEP_UP) / tau))
    fall = top * numpy.exp(-numpy.clip(times - STEP_DOWN, 0.0, None) / tau)
    return numpy.where(times < STEP_DOWN, rise, fall)


def settle_run(folder, tau_p, tau_n):
    times = numpy.arange(0.0, 245e-9 + SAMPLE / 2, SAMPLE)
    write_raw(folder / "wave.raw", {
        "time": times,
        "v(clk)": clock(times),
        "v(ioutp)": first_order(times, tau_p),
        "v(ioutn)": FULL_SCALE - first_order(times, tau_n),
    })


def settling_ns(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    run_post(settle_post.main, "settle_post")
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("settling_ns = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def expected_ns(tau):
    # the band is 0.5 LSB of the span, so a first-order step leaves it after tau ln(510)
    return tau * math.log(settle_post.CODES / settle_post.BAND_LSB) * 1e9


def test_first_order_step_settles_at_its_known_time(tmp_path, monkeypatch, capsys):
    tau = 3e-9
    settle_run(tmp_path, tau, tau)
    assert settling_ns(tmp_path, monkeypatch, capsys) == pytest.approx(expected_ns(tau), rel=0.01)


def test_the_slower_output_is_the_worst_in_either_order(tmp_path, monkeypatch, capsys):
    settle_run(tmp_path, 2e-9, 4e-9)
    assert settling_ns(tmp_path, monkeypatch, capsys) == pytest.approx(expected_ns(4e-9), rel=0.01)
    settle_run(tmp_path, 4e-9, 2e-9)
    assert settling_ns(tmp_path, monkeypatch, capsys) == pytest.approx(expected_ns(4e-9), rel=0.01)


def held_steps(up_hold, down_hold):
    """Steps at 20 ns and 120 ns that pause half way for the given times (1 ns samples)."""
    times = [k * 1e-9 for k in range(200)]
    values = []
    for k in range(200):
        if k <= 20:
            values.append(0.0)
        elif k <= 120:
            values.append(0.5 if k < 20 + up_hold else 1.0)
        else:
            values.append(0.5 if k < 120 + down_hold else 0.0)
    return times, values


def test_the_slower_step_is_the_worst_in_either_order():
    for up_hold, down_hold in ((30, 5), (5, 30)):
        times, values = held_steps(up_hold, down_hold)
        settle, steps = settle_post.output_settling(times, values, [20e-9, 120e-9])
        assert len(steps) == 2
        assert settle == pytest.approx(29e-9)


def test_only_falling_clock_edges_are_taken():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    clock = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    assert settle_post.falling_edges(times, clock, 0.9) == [pytest.approx(3.5)]


def test_a_step_from_a_rising_edge_is_not_timed(tmp_path, monkeypatch, capsys):
    # timed from the rising edge 25 ns earlier, this step would read near 43 ns
    settle_run(tmp_path, 3e-9, 3e-9)
    assert settling_ns(tmp_path, monkeypatch, capsys) < 25.0


def test_an_output_that_does_not_step_counts_as_the_whole_window(tmp_path, monkeypatch, capsys):
    times = numpy.arange(0.0, 245e-9 + SAMPLE / 2, SAMPLE)
    write_raw(tmp_path / "wave.raw", {
        "time": times,
        "v(clk)": clock(times),
        "v(ioutp)": first_order(times, 3e-9),
        "v(ioutn)": numpy.full_like(times, FULL_SCALE),
    })
    assert settling_ns(tmp_path, monkeypatch, capsys) == pytest.approx(settle_post.WINDOW * 1e9)


def test_a_step_that_has_not_settled_fails_the_limit(tmp_path, monkeypatch, capsys):
    settle_run(tmp_path, 3e-9, 20e-9)
    assert settling_ns(tmp_path, monkeypatch, capsys) > 40.0


def test_a_missing_or_garbled_trace_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post(settle_post.main, "settle_post")
    assert stop.value.code == 1

    (tmp_path / "wave.raw").write_text("Title: cut short\nNo. Variables: 4\n")
    with pytest.raises(SystemExit) as stop:
        run_post(settle_post.main, "settle_post")
    assert stop.value.code == 1

    times = numpy.arange(0.0, 245e-9, 1e-9)
    write_raw(tmp_path / "wave.raw", {"time": times, "v(clk)": clock(times), "v(ioutp)": first_order(times, 3e-9)})
    with pytest.raises(SystemExit) as stop:
        run_post(settle_post.main, "settle_post")
    assert stop.value.code == 1

    steps = first_order(times, 3e-9)
    steps[100] = numpy.nan
    write_raw(tmp_path / "wave.raw", {"time": times, "v(clk)": clock(times), "v(ioutp)": steps, "v(ioutn)": steps})
    with pytest.raises(SystemExit) as stop:
        run_post(settle_post.main, "settle_post")
    assert stop.value.code == 1
