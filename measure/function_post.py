import os

from measure import figure, read_raw, run_post, stimulus


def sample(times, values, at):
    """Linear interpolation of a waveform at one time."""
    if not times or at < times[0] or at > times[-1]:
        raise ValueError(f"no waveform at {at:.3e} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def errors_lsb(codes, levels):
    """Error of each sampled level in LSB against the line through the first code 0 and the first code 255."""
    if 0 not in codes or 255 not in codes:
        raise ValueError("the sequence needs codes 0 and 255")
    if len(codes) != len(levels):
        raise ValueError("one level is needed for each code")
    zero, full = levels[codes.index(0)], levels[codes.index(255)]
    lsb = (full - zero) / 255
    if lsb == 0:
        raise ValueError("codes 0 and 255 give the same level")
    return [(level - zero) / lsb - code for code, level in zip(codes, levels)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    traces = read_raw(os.path.join(folder, "wave.raw"), ["v(ioutp)", "v(ioutn)"])
    times = traces["time"]
    codes = stimulus.FUNCTION_CODES
    at = [t * 1e-9 for t in stimulus.sample_times_ns(len(codes))]
    worst = 0.0
    for output in ("ioutp", "ioutn"):
        values = traces[f"v({output})"]
        errors = errors_lsb(codes, [sample(times, values, t) for t in at])
        index = max(range(len(errors)), key=lambda i: abs(errors[i]))
        figure(f"{output}_error_lsb", abs(errors[index]))
        print(f"{output} worst at code {codes[index]}, sample {index}")
        worst = max(worst, abs(errors[index]))
    figure("error_lsb", worst)


if __name__ == "__main__":
    run_post(main, "function_post")
