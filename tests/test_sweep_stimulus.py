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
