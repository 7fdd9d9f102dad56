from measure import figure, read_traces, run_post, stimulus
from measure.settle_post import last_outside

SUPPLY_SHARE = 0.99
REGULATION_BAND = 0.010   # V between XR and XA
BIAS_BAND = 0.010         # V between VBC and its level
CENTRE_SEGMENT = 7        # its cascode node is XA
SEGMENTS = 19
OUTPUT_BAND_LSB = 0.5
CODES = 255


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


def settled_after(times, supply, difference, output):
    """Seconds from the supply reaching 99 % until the loop and the output stay settled.

    A loop or output still outside its band at the end of the run gives the time to the end of the run.
    """
    start = supply_reached(times, supply)
    stop = times[-1]
    loop = last_outside(times, difference, start, stop, 0.0, REGULATION_BAND)
    band = OUTPUT_BAND_LSB * abs(output[-1]) / CODES
    full_scale = last_outside(times, output, start, stop, output[-1], band)
    return max(loop, full_scale) - start


def bias_up(times, vbc, start, held_until):
    """Seconds from start until VBC stays within BIAS_BAND of its level at the end of the run,
    looked at while the array is held. VBC still outside then gives the whole held time."""
    return last_outside(times, vbc, start, held_until, vbc[-1], BIAS_BAND) - start


def overshoot_pct(times, outputs, start, full_scale):
    """Largest rise of either output above its level at the end of the run, after start, in % of
    the full scale."""
    peak = max(max(value for time, value in zip(times, output) if time >= start) - output[-1]
               for output in outputs)
    return 100 * max(peak, 0.0) / full_scale


def segment_node(segment):
    return "v(xdut.xa)" if segment == CENTRE_SEGMENT else f"v(xdut.xarray.x{segment})"


def worst_difference_mv(reference, segments):
    """Largest difference between XR and any segment's cascode node at the end of the run."""
    return max(abs(segment[-1] - reference[-1]) for segment in segments) * 1000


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

    # END OF THE RUN
    figure("drain_difference_mv", worst_difference_mv(reference, segments), 3)
    figure("regulation_end_mv", abs(centre[-1]) * 1000, 3)
    figure("full_scale_end_v", output[-1])
    figure("vreg_end_v", traces["v(xdut.vreg)"][-1])

    # SEQUENCE: the bias comes up while HOLD is high, counted from the reset release
    release = stimulus.RELEASE_NS * 1e-9
    hold_falls = first_fall(times, traces["v(hold)"], logic_high, release)
    ready_rises = first_crossing(times, traces["v(ready)"], logic_high, release)
    if hold_falls is None:
        print("hold never fell, so the bias-up time runs to the end of the run")
    if ready_rises is None:
        print("ready never rose, so its time runs to the end of the run")
    figure("bias_up_us", bias_up(times, traces["v(xdut.vbc)"], release, hold_falls or times[-1]) * 1e6, 3)
    figure("hold_release_us", ((hold_falls or times[-1]) - start) * 1e6, 3)
    figure("ready_us", ((ready_rises or times[-1]) - start) * 1e6, 3)
    figure("full_scale_peak_v", max(v for t, v in zip(times, output) if t >= start))
    figure("overshoot_pct", overshoot_pct(times, [output, traces["v(ioutn)"]], start, output[-1]), 3)
    figure("settled_us", settled_after(times, supply, centre, output) * 1e6, 3)


if __name__ == "__main__":
    run_post(main, "startup_post")
