import math
import os
import sys


def run_post(main, name):
    """Run a bench post; a missing or unreadable result exits non-zero with its reason."""
    try:
        main()
    except (KeyError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def read_traces(names, file_name="wave.raw"):
    """Time and the named traces from a raw file in SIGNOFF_DIR, checked for a usable waveform."""
    from spicelib import RawRead

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), file_name)
    if not os.path.isfile(path):
        raise OSError(f"no {path}")

    # spicelib raises its own exception types on a damaged file or an unknown trace
    try:
        raw = RawRead(path, verbose=False)
        traces = {name: [float(v) for v in raw.get_trace(name).get_wave(0)] for name in ["time", *names]}
    except Exception as error:
        raise ValueError(f"{path} is unreadable: {error}") from error

    times = traces["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not increase")
    for name, values in traces.items():
        if len(values) != len(times):
            raise ValueError(f"{path}: {name} has {len(values)} points for {len(times)} times")
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path}: {name} is not finite")
    return traces
