from measure import figure, read_traces, run_post

STEP_SHARE = 0.5          # a window whose output moves by half the span holds a full-scale step
BAND_LSB = 0.5
CODES = 255
STEPS = 2                 # 0 to 255 and back on each output
WINDOW = 48e-9            # to just before the next falling edge at 20 MS/s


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


def output_settling(times, values, edges, window=WINDOW):
    """Worst settling of one output's full-scale steps and the steps found.

    An output without exactly its two steps has not followed the code, and counts as the whole window.
    """
    span = max(values) - min(values)
    steps = settling_times(times, values, edges, span, window) if span > 0 else []
    if len(steps) != STEPS:
        return window, steps
    return max(settle for _, settle in steps), steps


def main():
    traces = read_traces(["v(clk)", "v(ioutp)", "v(ioutn)"])
    times = traces["time"]
    clock = traces["v(clk)"]
    edges = falling_edges(times, clock, 0.5 * max(clock))
    if not edges:
        raise ValueError("v(clk) has no falling edge")

    worst = 0.0
    for output in ("ioutp", "ioutn"):
        settle, steps = output_settling(times, traces[f"v({output})"], edges)
        for edge, step in steps:
            print(f"{output} step at {edge * 1e9:.1f} ns settles in {step * 1e9:.2f} ns")
        if len(steps) != STEPS:
            print(f"{output}: {len(steps)} full-scale steps for {STEPS}, counted as the whole window")
        worst = max(worst, settle)
    figure("settling_ns", worst * 1e9, 3)


if __name__ == "__main__":
    run_post(main, "settle_post")
