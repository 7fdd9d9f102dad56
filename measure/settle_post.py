import os

from measure import run_post

STEP_SHARE = 0.5          # a window whose output moves by half the span holds a full-scale step
BAND_LSB = 0.5
CODES = 255



def falling_edges(times, clock, threshold):
    edges = []
    for index in range(1, len(times)):
        if clock[index - 1] >= threshold > clock[index]:
            share = (clock[index - 1] - threshold) / (clock[index - 1] - clock[index])
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def last_outside(times, values, start, stop, final, band):
    """Last time in [start, stop] at which the waveform lies outside final +- band, or start if none."""
    last = start
    for time, value in zip(times, values):
        if start <= time <= stop and abs(value - final) > band:
            last = time
    return last


def settling_times(times, values, edges, span, window):
    """Settling time of each full-scale step that starts at one of the edges."""
    results = []
    for edge in edges:
        inside = [(t, v) for t, v in zip(times, values) if edge <= t <= edge + window]
        if len(inside) < 2:
            continue
        start_level, final = inside[0][1], inside[-1][1]
        if abs(final - start_level) < STEP_SHARE * span:
            continue
        band = BAND_LSB * span / CODES
        results.append((edge, last_outside(times, values, edge, edge + window, final, band) - edge))
    return results


def main():
    from spicelib import RawRead

    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = RawRead(os.path.join(folder, "wave.raw"), verbose=False)
    times = [float(t) for t in raw.get_trace("time").get_wave(0)]
    clock = [float(v) for v in raw.get_trace("v(clk)").get_wave(0)]
    edges = falling_edges(times, clock, 0.5 * max(clock))
    worst = None
    for output in ("ioutp", "ioutn"):
        values = [float(v) for v in raw.get_trace(f"v({output})").get_wave(0)]
        span = max(values) - min(values)
        steps = settling_times(times, values, edges, span, window=48e-9)
        if len(steps) != 2:
            raise ValueError(f"{output}: expected two full-scale steps, found {len(steps)}")
        for edge, settle in steps:
            print(f"{output} step at {edge * 1e9:.1f} ns settles in {settle * 1e9:.2f} ns")
            worst = settle if worst is None else max(worst, settle)
    print(f"settling_ns = {worst * 1e9:.3f}")


if __name__ == "__main__":
    run_post(main, "settle_post")
