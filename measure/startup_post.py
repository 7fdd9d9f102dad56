import os

from measure import run_post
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
    """Seconds from the supply reaching 99 % until the loop and the output stay settled."""
    start = supply_reached(times, supply)
    stop = times[-1]
    loop = last_outside(times, difference, start, stop, 0.0, REGULATION_BAND)
    band = OUTPUT_BAND_LSB * output[-1] / CODES
    full_scale = last_outside(times, output, start, stop, output[-1], band)
    if max(loop, full_scale) >= stop:
        raise ValueError("still moving at the end of the run")
    return max(loop, full_scale) - start


def segment_node(segment):
    return "v(xdut.xa)" if segment == CENTRE_SEGMENT else f"v(xdut.xarray.x{segment})"


def worst_difference_mv(reference, segments):
    """Largest difference between XR and any segment's cascode node at the end of the run."""
    return max(abs(segment[-1] - reference[-1]) for segment in segments) * 1000


def main():
    from spicelib import RawRead

    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = RawRead(os.path.join(folder, "wave.raw"), verbose=False)

    def trace(name):
        return [float(v) for v in raw.get_trace(name).get_wave(0)]

    times = trace("time")
    reference = trace("v(xdut.xr)")
    segments = [trace(segment_node(k)) for k in range(SEGMENTS)]
    centre = [x - r for x, r in zip(segments[CENTRE_SEGMENT], reference)]
    settled = settled_after(times, trace("v(vdd)"), centre, trace("v(ioutp)"))
    print(f"vreg_end_v = {trace('v(xdut.vreg)')[-1]:.4f}")
    print(f"full_scale_end_v = {trace('v(ioutp)')[-1]:.4f}")
    print(f"settled_us = {settled * 1e6:.3f}")
    print(f"regulation_end_mv = {abs(centre[-1]) * 1000:.3f}")
    print(f"drain_difference_mv = {worst_difference_mv(reference, segments):.3f}")


if __name__ == "__main__":
    run_post(main, "startup_post")
