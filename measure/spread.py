import glob
import math
import os
import re
import sys

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(path):
    """Figures printed as 'name = number' in one run's log."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def spread(values):
    """Count, mean, sample standard deviation, least and largest of a list of figures."""
    if len(values) < 2:
        raise ValueError(f"a spread needs at least two samples, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a sample holds a value that is not a number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"count": len(values), "mean": mean, "sigma": sigma, "min": min(values), "max": max(values)}


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: spread.py RUN_FOLDER FIGURE [FIGURE ...]")
    # a deck's post or a command bench prints the figures
    logs = sorted(glob.glob(os.path.join(argv[1], "spec", "*", "*_sample_*", "post.log")) +
                  glob.glob(os.path.join(argv[1], "spec", "*", "*_sample_*", "command.log")))
    if not logs:
        raise SystemExit(f"no sample logs under {argv[1]}")
    runs = [figures(path) for path in logs]
    for name in argv[2:]:
        missing = [path for path, run in zip(logs, runs) if name not in run]
        if missing:
            raise SystemExit(f"{name} is missing from {len(missing)} of {len(logs)} runs, first {missing[0]}")
        result = spread([run[name] for run in runs])
        print(f"{name}: {result['count']} samples, mean {result['mean']:.4f}, sigma {result['sigma']:.4f}, "
              f"least {result['min']:.4f}, largest {result['max']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
