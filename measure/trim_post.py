from measure import figure, read_traces, run_post, stimulus
from measure.startup_post import rising_edges, unguarded_strobes


def main():
    traces = read_traces(["v(vdd)", "v(bcmpclk)"], "trim.raw")
    high = traces["v(vdd)"][-1] / 2
    strobes = rising_edges(traces["time"], traces["v(bcmpclk)"], high)
    edges = [edge * 1e-9 for edge in stimulus.search_strobe_edges_ns(stimulus.trim_search_start_ns())]
    figure("strobes", len(strobes), 0)
    figure("unguarded_strobes", unguarded_strobes(strobes, edges), 0)


if __name__ == "__main__":
    run_post(main, "trim_post")
