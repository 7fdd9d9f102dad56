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


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def read_raw(path, names, time=True, same_length=True):
    """The named traces of an ngspice raw file, with time first when `time` is set.

    A missing, truncated or garbled file, a missing trace or a value that is not finite raises
    OSError or ValueError with one line that names the file. Complex (AC) values are kept complex.
    """
    from spicelib import RawRead

    if not os.path.isfile(path):
        raise OSError(f"no {path}")
    wanted = (["time"] if time else []) + [name for name in names if not (time and name == "time")]

    # spicelib raises its own exception types, or plain ones, on a damaged file
    try:
        raw = RawRead(path, verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        missing = [name for name in wanted if name.lower() not in available]
        traces = {} if missing else {name: list(raw.get_trace(available[name.lower()]).get_wave(0))
                                     for name in wanted}
    except Exception as error:
        raise ValueError(f"{path} is unreadable: {first_line(error)}") from None
    if missing:
        raise ValueError(f"{path} has no trace {missing[0]}")

    for name, values in traces.items():
        if not values:
            raise ValueError(f"{path}: {name} is empty")
        if not all(isinstance(value, complex) for value in values):
            values[:] = [float(value) for value in values]
        if not all(math.isfinite(abs(value)) for value in values):
            raise ValueError(f"{path}: {name} holds a value that is not finite")
    if time:
        times = traces["time"]
        if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError(f"{path}: time does not increase")
    if same_length:
        length = len(next(iter(traces.values())))
        for name, values in traces.items():
            if len(values) != length:
                raise ValueError(f"{path}: {name} has {len(values)} points for {length}")
    return traces


def read_traces(names, file_name="wave.raw"):
    """Time and the named traces of a transient raw file in SIGNOFF_DIR."""
    return read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), file_name), names)


def figure(name, value, digits=4):
    """Print one figure as `name = value`; a figure that is not finite is an error, never a pass."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.{digits}f}")
