import os
import re

import pytest

from measure import stimulus


def bit_points(text, bit):
    line = next(l for l in text.splitlines() if l.startswith(f"vd{bit}s "))
    pairs = re.findall(r"([0-9.e+-]+) \{vdd\*(\d)\}", line)
    return [(float(time) * 1e9, int(level)) for time, level in pairs]


def level_at(points, time_ns):
    level = points[0][1]
    for time, value in points:
        if time <= time_ns:
            level = value
    return level


def test_every_code_is_held_at_its_sample_time():
    text = stimulus.sweep_stimulus()
    samples = stimulus.sweep_sample_times_ns()
    assert len(samples) == 256
    bits = [bit_points(text, bit) for bit in range(8)]
    for code, time in enumerate(samples):
        assert sum(level_at(bits[bit], time) << bit for bit in range(8)) == code


def test_edges_end_well_before_the_level_is_read():
    text = stimulus.sweep_stimulus()
    starts, _ = stimulus.sweep_windows_ns()
    points = bit_points(text, 0)
    ramps = [(points[i][0], points[i + 1][0]) for i in range(len(points) - 1) if points[i][1] != points[i + 1][1]]
    assert len(ramps) == 256
    for begin, finish in ramps:
        assert finish - begin == pytest.approx(stimulus.SWEEP_EDGE_NS)
    for start, sample in zip(starts, stimulus.sweep_sample_times_ns()):
        assert sample - (start + stimulus.SWEEP_EDGE_NS) >= 14.0


def test_sweep_ends_within_the_bench_transient():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "dc.sp")) as handle:
        stop = re.search(r"^tran 5n (\S+)u$", handle.read(), flags=re.M)
    assert stop is not None
    assert stimulus.sweep_stop_ns() <= float(stop.group(1)) * 1e3


def test_known_windows_and_bit_7_source():
    starts, end = stimulus.sweep_windows_ns()
    assert starts[:3] == [20.0, 60.0, 76.0]
    assert starts[16:18] == [300.0, 324.0]
    assert starts[128] == 2148.0
    assert end == 4260.0
    assert stimulus.sweep_sample_times_ns()[0] == 59.5
    line = next(l for l in stimulus.sweep_stimulus().splitlines() if l.startswith("vd7s "))
    assert line == ("vd7s d7s 0 pwl(0.000000e+00 {vdd*1} 2.000000e-08 {vdd*1} 2.100000e-08 {vdd*0} "
                    "2.148000e-06 {vdd*0} 2.149000e-06 {vdd*1})")


def test_an_unknown_mode_or_a_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="usage"):
        stimulus.main(["stimulus.py", "sweeep", str(tmp_path / "sweep.sp")])
    with pytest.raises(SystemExit, match="usage"):
        stimulus.main(["stimulus.py", "sweep"])
    with pytest.raises(OSError):
        stimulus.main(["stimulus.py", "sweep", str(tmp_path / "missing" / "sweep.sp")])


def test_the_search_plots_are_dropped_before_the_probe():
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", "dc.sp")) as handle:
        deck = handle.read()
    search_end = deck.index('echo "trim_code')
    dropped = deck.index("\ndestroy all\n", search_end)
    full_scale = deck.index("\nop\n", search_end)
    assert search_end < dropped < full_scale < deck.index("\nlisting e", search_end)
