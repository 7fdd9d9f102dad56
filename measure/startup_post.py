from measure import read_traces, run_post
from measure.settle_post import last_outside

SUPPLY_SHARE = 0.99
REGULATION_BAND = 0.010   # V between XR and XA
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


def segment_node(segment):
    return "v(xdut.xa)" if segment == CENTRE_SEGMENT else f"v(xdut.xarray.x{segment})"


def worst_difference_mv(reference, segments):
    """Largest difference between XR and any segment's cascode node at the end of the run."""
    return max(abs(segment[-1] - reference[-1]) for segment in segments) * 1000


def main():
    segment_names = [segment_node(k) for k in range(SEGMENTS)]
    traces = read_traces(["v(vdd)", "v(ioutp)", "v(xdut.xr)", "v(xdut.vreg)", *segment_names])
    times = traces["time"]
    supply = traces["v(vdd)"]
    output = traces["v(ioutp)"]
    reference = traces["v(xdut.xr)"]
    vreg = traces["v(xdut.vreg)"]
    segments = [traces[name] for name in segment_names]
    centre = [x - r for x, r in zip(segments[CENTRE_SEGMENT], reference)]

    # END OF THE RUN
    print(f"drain_difference_mv = {worst_difference_mv(reference, segments):.3f}")
    print(f"regulation_end_mv = {abs(centre[-1]) * 1000:.3f}")
    print(f"full_scale_end_v = {output[-1]:.4f}")
    print(f"vreg_end_v = {vreg[-1]:.4f}")

    # START
    start = supply_reached(times, supply)
    after = [v for t, v in zip(times, vreg) if t >= start]
    print(f"vreg_start_v = {after[0]:.4f}")
    print(f"vreg_peak_v = {max(after):.4f}")
    print(f"full_scale_peak_v = {max(v for t, v in zip(times, output) if t >= start):.4f}")
    print(f"settled_us = {settled_after(times, supply, centre, output) * 1e6:.3f}")


if __name__ == "__main__":
    run_post(main, "startup_post")
