from measure import figure, read_traces, run_post, stimulus
from measure.settle_post import last_outside

SUPPLY_SHARE = 0.99
REGULATION_BAND = 0.010   # V between XR and XA
BIAS_BAND = 0.010         # V between VBC and its level
CENTRE_SEGMENT = 7        # its cascode node is XA
SEGMENTS = 19
OUTPUT_BAND_LSB = 0.5
CODES = 255
TARGET_V = 0.5
BITS = 5
# The power-on search starts on the edge that raises ready, so the start-up is judged before it.
# A loop and output must already lie in their bands for this long before ready; one that enters
# them later, or never, reads as the time to the end of the run.
DWELL = 0.25e-6


def supply_reached(times, supply, share=SUPPLY_SHARE):
    if not supply or supply[-1] <= 0:
        raise ValueError("the supply ends at no level")
    target = share * supply[-1]
    for time, value in zip(times, supply):
        if value >= target:
            return time
    raise ValueError("the supply never reaches its final level")


def first_crossing(times, values, threshold, start=0.0):
    """First time at or after start at which a logic level rises through threshold, or None."""
    for index in range(1, len(times)):
        if times[index] >= start and values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def first_fall(times, values, threshold, start=0.0):
    return first_crossing(times, [-value for value in values], -threshold, start)


def settled_after(times, supply, difference, output, stop=None):
    """Seconds from the supply reaching 99 % until the loop and the output stay settled, judged
    against the output's level at stop (the end of the run when not given).

    A loop or output that is not inside its band for DWELL before stop gives the time to the end
    of the run.
    """
    start = supply_reached(times, supply)
    stop = times[-1] if stop is None else stop
    final = level_at(times, output, stop)
    loop = last_outside(times, difference, start, stop, 0.0, REGULATION_BAND)
    band = OUTPUT_BAND_LSB * abs(final) / CODES
    full_scale = last_outside(times, output, start, stop, final, band)
    settled = max(loop, full_scale)
    if settled > stop - DWELL and stop < times[-1]:
        return times[-1] - start
    return settled - start


def level_at(times, values, time):
    """Value at the last point at or before time."""
    for index in range(len(times) - 1, -1, -1):
        if times[index] <= time:
            return values[index]
    raise ValueError("no point before the requested time")


def bias_up(times, vbc, start, held_until):
    """Seconds from start until VBC stays within BIAS_BAND of its level at the end of the run,
    looked at while the array is held. VBC still outside then gives the whole held time."""
    return last_outside(times, vbc, start, held_until, vbc[-1], BIAS_BAND) - start


def overshoot_pct(times, outputs, start, full_scale, stop=None):
    """Largest rise of either output between start and stop above its level at stop (the end of
    the run when not given), in % of the full scale."""
    stop = times[-1] if stop is None else stop
    peak = max(max(value for time, value in zip(times, output) if start <= time <= stop)
               - level_at(times, output, stop) for output in outputs)
    return 100 * max(peak, 0.0) / full_scale


def segment_node(segment):
    return "v(xdut.xa)" if segment == CENTRE_SEGMENT else f"v(xdut.xarray.x{segment})"


def worst_difference_mv(reference, segments):
    """Largest difference between XR and any segment's cascode node at the end of the run."""
    return max(abs(segment[-1] - reference[-1]) for segment in segments) * 1000


# POWER-ON SEARCH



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


def search_figures():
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


def main():
    segment_names = [segment_node(k) for k in range(SEGMENTS)]
    traces = read_traces(["v(vdd)", "v(ioutp)", "v(ioutn)", "v(hold)", "v(ready)", "v(xdut.xr)",
                          "v(xdut.vreg)", "v(xdut.vbc)", *segment_names])
    times = traces["time"]
    supply = traces["v(vdd)"]
    output = traces["v(ioutp)"]
    reference = traces["v(xdut.xr)"]
    segments = [traces[name] for name in segment_names]
    centre = [x - r for x, r in zip(segments[CENTRE_SEGMENT], reference)]
    start = supply_reached(times, supply)
    logic_high = supply[-1] / 2

    # END OF THE RUN: code 255 at the stored trim code
    figure("drain_difference_mv", worst_difference_mv(reference, segments), 3)
    figure("regulation_end_mv", abs(centre[-1]) * 1000, 3)
    figure("vreg_end_v", traces["v(xdut.vreg)"][-1])

    # SEQUENCE: the bias comes up while HOLD is high, counted from the reset release
    release = stimulus.RELEASE_NS * 1e-9
    hold_falls = first_fall(times, traces["v(hold)"], logic_high, release)
    ready_rises = first_crossing(times, traces["v(ready)"], logic_high, release)
    if hold_falls is None:
        print("hold never fell, so the bias-up time runs to the end of the run")
    if ready_rises is None:
        print("ready never rose, so the start-up is judged to the end of the run")
    stop = ready_rises or times[-1]
    full_scale = level_at(times, output, stop)
    figure("bias_up_us", bias_up(times, traces["v(xdut.vbc)"], release, hold_falls or times[-1]) * 1e6, 3)
    figure("hold_release_us", ((hold_falls or times[-1]) - start) * 1e6, 3)

    # START-UP at the reset code, up to ready
    figure("reset_full_scale_v", full_scale)
    figure("overshoot_pct", overshoot_pct(times, [output, traces["v(ioutn)"]], start, full_scale, stop), 3)
    figure("settled_us", settled_after(times, supply, centre, output, stop) * 1e6, 3)
    dwell = [value for time, value in zip(times, output) if stop - DWELL <= time <= stop]
    figure("dwell_drift_lsb", (max(dwell) - min(dwell)) * CODES / full_scale, 3)
    figure("ready_drain_difference_mv",
           max(abs(level_at(times, segment, stop) - level_at(times, reference, stop)) for segment in segments) * 1000, 3)

    # POWER-ON SEARCH after ready
    search_figures()


if __name__ == "__main__":
    run_post(main, "startup_post")
