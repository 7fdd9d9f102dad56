import os
import sys

from measure.settle_post import last_outside

SUPPLY_SHARE = 0.99
REGULATION_BAND = 0.010   # V between XR and XA
OUTPUT_BAND_LSB = 0.5
CODES = 255


def supply_reached(times, supply, share=SUPPLY_SHARE):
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


def main():
    from spicelib import RawRead

    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = RawRead(os.path.join(folder, "wave.raw"), verbose=False)

    def trace(name):
        return [float(v) for v in raw.get_trace(name).get_wave(0)]

    times = trace("time")
    difference = [r - a for r, a in zip(trace("v(xdut.xr)"), trace("v(xdut.xa)"))]
    settled = settled_after(times, trace("v(vdd)"), difference, trace("v(ioutp)"))
    print(f"vreg_end_v = {trace('v(xdut.vreg)')[-1]:.4f}")
    print(f"full_scale_end_v = {trace('v(ioutp)')[-1]:.4f}")
    print(f"settled_us = {settled * 1e6:.3f}")
    print(f"drain_difference_mv = {abs(difference[-1]) * 1000:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
