from measure import figure, read_traces, run_post, stimulus
from measure.startup_post import first_crossing, supply_reached

TARGET_V = 0.5
BITS = 5


def rising_edges(times, values, threshold):
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def unguarded_strobes(strobes, edges, span=stimulus.STROBE_SPAN_NS * 1e-9, lead=2e-9):
    """Strobes that rise outside the first `lead` seconds of a window of held time steps, so their
    regeneration is not inside the window that follows the CLK edge."""
    return sum(1 for strobe in strobes
               if not any(edge <= strobe <= edge + min(lead, span) for edge in edges))


def code_at_end(traces, threshold):
    return sum(2 ** bit for bit in range(BITS) if traces[f"v(bt{bit})"][-1] > threshold)


def main():
    names = ["v(vdd)", "v(ioutp)", "v(ready)", "v(trim_done)", "v(trim_saturated)", "v(bcmpclk)"]
    traces = read_traces(names + [f"v(bt{bit})" for bit in range(BITS)])
    times = traces["time"]
    supply = traces["v(vdd)"]
    start = supply_reached(times, supply)
    high = supply[-1] / 2

    # the first strobe must come after ready; a run without ready counts every strobe as early
    ready = first_crossing(times, traces["v(ready)"], high)
    strobes = rising_edges(times, traces["v(bcmpclk)"], high)
    early = [edge for edge in strobes if ready is None or edge < ready]
    if ready is None:
        print("ready never rose, so its time runs to the end of the run")
    figure("ready_us", ((ready or times[-1]) - start) * 1e6, 3)
    figure("strobes", len(strobes), 0)
    figure("early_strobes", len(early), 0)
    edges = [edge * 1e-9 for edge in stimulus.search_strobe_edges_ns(stimulus.poweron_search_start_ns())]
    figure("unguarded_strobes", unguarded_strobes(strobes, edges), 0)

    # STORED CODE AND TRIMMED FULL SCALE at the end of the run
    figure("trim_code", code_at_end(traces, high), 0)
    figure("search_finished", int(traces["v(trim_done)"][-1] > high), 0)
    figure("trim_saturated", int(traces["v(trim_saturated)"][-1] > high), 0)
    figure("full_scale_v", traces["v(ioutp)"][-1])
    figure("fs_error_pct", 100 * abs(traces["v(ioutp)"][-1] / TARGET_V - 1), 3)


if __name__ == "__main__":
    run_post(main, "poweron_post")
