import math

import numpy

from measure import figure, read_traces, run_post, stimulus
from measure.settle_post import falling_edges

LEVEL_BEFORE_EDGE = 1e-9    # a level is read this long before the next falling edge
RECORDED = [(127, 128), (128, 127), (15, 16), (111, 112)]


def level_before(times, values, time):
    return float(numpy.interp(time - LEVEL_BEFORE_EDGE, times, values))


def single_pole(times, values, edge, next_edge):
    """Time constant and delay of a single-pole step fitted to the 10 % and 90 % crossings of the
    step that starts at edge."""
    start, final = level_before(times, values, edge), level_before(times, values, next_edge)
    crossings = {}
    for share in (0.1, 0.9):
        for time, value in zip(times, values):
            if time > edge and (value - start) / (final - start) >= share:
                crossings[share] = time
                break
    if len(crossings) != 2:
        raise ValueError("the large step does not cross 10 % and 90 % of its span")
    tau = (crossings[0.9] - crossings[0.1]) / math.log(9)
    delay = crossings[0.1] - edge - tau * math.log(10 / 9)
    return tau, delay


def glitch_area(times, values, edge, next_edge, tau, delay):
    """Area in V*s of the output minus an ideal single-pole step between the same levels, over the
    period that starts at edge."""
    start, final = level_before(times, values, edge), level_before(times, values, next_edge)
    inside = (times >= edge) & (times <= next_edge)
    t = times[inside]
    since = numpy.maximum(t - edge - delay, 0.0)
    ideal = start + (final - start) * (1 - numpy.exp(-since / tau))
    difference = values[inside] - ideal
    return float(numpy.sum((difference[1:] + difference[:-1]) * numpy.diff(t)) / 2)


def main():
    traces = read_traces(["v(clk)", "v(ioutp)", "v(ioutn)"])
    times = numpy.asarray(traces["time"])
    clock = traces["v(clk)"]
    edges = falling_edges(traces["time"], clock, 0.5 * max(clock))
    codes = stimulus.GLITCH_CODES
    if len(edges) < len(codes) + 1:
        raise ValueError(f"{len(edges)} falling CLK edges for {len(codes)} codes")
    outputs = {"ioutp": numpy.asarray(traces["v(ioutp)"]), "ioutn": numpy.asarray(traces["v(ioutn)"])}
    outputs["differential"] = outputs["ioutp"] - outputs["ioutn"]

    # the 0 to 255 step is on the edge after code 0
    for name, values in outputs.items():
        tau, delay = single_pole(times, values, edges[1], edges[2])
        figure(f"tau_ns_{name}", tau * 1e9, 3)
        figure(f"delay_ns_{name}", delay * 1e9, 3)
        for before, after in RECORDED:
            index = next(i for i in range(1, len(codes)) if codes[i - 1] == before and codes[i] == after)
            area = glitch_area(times, values, edges[index], edges[index + 1], tau, delay)
            figure(f"glitch_pvs_{name}_{before}_{after}", area * 1e12, 3)


if __name__ == "__main__":
    run_post(main, "glitch_post")
