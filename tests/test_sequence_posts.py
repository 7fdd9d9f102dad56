import numpy
import pytest

from rawfiles import write_raw

from measure import powerdown_bench, run_post, startup_post, stimulus, trim_post

TIMES = numpy.linspace(0.0, 12e-6, 1201)


def poweron_run(folder, code=5, level=0.503, strobe_us=(8.0, 8.8, 9.4, 10.0, 10.6), ready_us=7.5, times=TIMES):
    high = lambda since: numpy.where(times >= since * 1e-6, 1.8, 0.0)
    traces = {"time": times.copy(), "v(vdd)": numpy.minimum(times / 1e-6, 1.0) * 1.8,
              "v(ioutp)": numpy.full_like(times, level), "v(ready)": high(ready_us),
              "v(trim_done)": high(11.0), "v(trim_saturated)": numpy.zeros_like(times),
              "v(bcmpclk)": sum(high(t) - high(t + 0.05) for t in strobe_us)}
    for bit in range(5):
        traces[f"v(bt{bit})"] = numpy.full_like(times, 1.8 * ((code >> bit) & 1))
    write_raw(folder / "wave.raw", traces)


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_poweron_reads_code_error_and_strobe_order(tmp_path, monkeypatch, capsys):
    poweron_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post(startup_post.search_figures, "startup_post")
    printed = figures(capsys.readouterr().out)
    assert printed["trim_code"] == 5
    assert printed["fs_error_pct"] == pytest.approx(0.6)
    assert printed["strobes"] == 5
    assert printed["early_strobes"] == 0
    assert printed["ready_us"] == pytest.approx(7.5 - 0.99, abs=0.02)
    assert printed["search_finished"] == 1


def test_poweron_counts_a_strobe_before_ready_and_a_low_level(tmp_path, monkeypatch, capsys):
    poweron_run(tmp_path, code=26, level=0.48, strobe_us=(1.2, 8.0, 8.8), ready_us=7.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post(startup_post.search_figures, "startup_post")
    printed = figures(capsys.readouterr().out)
    assert printed["early_strobes"] == 1
    assert printed["trim_code"] == 26
    assert printed["fs_error_pct"] == pytest.approx(4.0)


def test_poweron_without_ready_counts_every_strobe_early(tmp_path, monkeypatch, capsys):
    poweron_run(tmp_path, ready_us=20.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post(startup_post.search_figures, "startup_post")
    printed = figures(capsys.readouterr().out)
    assert printed["early_strobes"] == 5
    assert printed["ready_us"] == pytest.approx(12.0 - 0.99, abs=0.02)


def test_wake_overshoot_is_taken_against_the_level_before_power_down_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0]
    p = [0.0, 0.505, 0.5, 0.5]          # 1 % of 0.5 V above 0.5 V
    n = [0.0, 0.012, 0.0, 0.0]          # 2 % above 0.002 V
    assert powerdown_bench.overshoot_pct(times, [p, n], [0.5, 0.002], 0.5, 0.5) == pytest.approx(2.0)
    assert powerdown_bench.overshoot_pct(times, [n, p], [0.002, 0.5], 0.5, 0.5) == pytest.approx(2.0)
    assert powerdown_bench.overshoot_pct(times, [p], [0.6], 0.5, 0.5) == pytest.approx(0.0)


def test_the_wake_deck_inlines_its_includes_and_links_the_logic():
    deck = powerdown_bench.wake_deck("* header\n", ".")
    assert ".include benches/" not in deck
    assert 'sim_args=["ctrl.vvp"]' in deck
    assert "$ROOT" not in deck
    assert "tran 10n 11.10u" in deck


def test_the_strobe_schedule_is_the_logic_count():
    # the power-on search starts on the 112th edge after rst_n, the trim search on the trim_start edge
    assert stimulus.poweron_search_start_ns() == 6670.0
    assert stimulus.search_strobe_edges_ns(6670.0) == [7470.0, 8170.0, 8870.0, 9570.0, 10270.0, 10970.0, 11170.0]
    assert stimulus.trim_search_start_ns() == 2170.0
    assert stimulus.edge_after_ns(2170.0) == 2170.0
    assert stimulus.edge_after_ns(2170.1) == 2220.0


def test_the_strobe_steps_hold_every_window():
    text = stimulus.strobe_steps([100.0, 400.0])
    line = next(line for line in text.splitlines() if line.startswith("vstrobe_steps "))
    times = [float(value) * 1e9 for value in line.split("(")[1].rstrip(")").split()[0::2]]
    assert len(times) == 2 * (round(stimulus.STROBE_SPAN_NS / stimulus.STROBE_GAP_NS) + 1)
    assert times[0] == pytest.approx(100.0)
    assert max(b - a for a, b in zip(times, times[1:]) if b < 399.0) == pytest.approx(stimulus.STROBE_GAP_NS)
    assert times[-1] == pytest.approx(400.0 + stimulus.STROBE_SPAN_NS)


def test_a_strobe_outside_its_window_is_counted_in_either_order():
    edges = [1e-6, 2e-6]
    assert startup_post.unguarded_strobes([1.0005e-6, 2.0005e-6], edges) == 0
    assert startup_post.unguarded_strobes([1.0005e-6, 2.05e-6], edges) == 1
    assert startup_post.unguarded_strobes([2.05e-6, 1.0005e-6], edges) == 1
    assert startup_post.unguarded_strobes([0.9995e-6], edges) == 1


def test_poweron_strobes_on_the_schedule_are_held(tmp_path, monkeypatch, capsys):
    edges = stimulus.search_strobe_edges_ns(stimulus.poweron_search_start_ns())[:5]
    poweron_run(tmp_path, strobe_us=[edge / 1000 + 0.0005 for edge in edges], ready_us=6.7,
                times=numpy.linspace(0.0, 12e-6, 120001))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post(startup_post.search_figures, "startup_post")
    printed = figures(capsys.readouterr().out)
    assert printed["strobes"] == 5
    assert printed["unguarded_strobes"] == 0


def test_trim_counts_a_strobe_one_cycle_late(tmp_path, monkeypatch, capsys):
    times = numpy.linspace(0.0, 7.4e-6, 14801)
    edges = stimulus.search_strobe_edges_ns(stimulus.trim_search_start_ns())[:5]
    edges[2] += stimulus.PERIOD_NS
    strobe = numpy.zeros_like(times)
    for edge in edges:
        strobe[(times >= (edge + 0.5) * 1e-9) & (times < (edge + 25) * 1e-9)] = 1.8
    write_raw(tmp_path / "trim.raw", {"time": times, "v(vdd)": numpy.full_like(times, 1.8), "v(bcmpclk)": strobe})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post(trim_post.main, "trim_post")
    printed = figures(capsys.readouterr().out)
    assert printed["strobes"] == 5
    assert printed["unguarded_strobes"] == 1
