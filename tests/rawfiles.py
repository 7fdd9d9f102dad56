import numpy


def write_raw(path, traces):
    """A binary ngspice raw file of a transient, with time first."""
    from spicelib import RawWrite, Trace

    raw = RawWrite(fastacces=False)
    raw.add_trace(Trace("time", numpy.array(traces.pop("time")), whattype="time"))
    for name, values in traces.items():
        raw.add_trace(Trace(name, numpy.array(values)))
    raw.save(str(path))
