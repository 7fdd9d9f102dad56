import numpy

from measure import figure, read_traces, run_post, stimulus
from measure.settle_post import falling_edges

POINTS_PER_PERIOD = 16
SAMPLE_BEFORE_EDGE = 1e-9   # each code is read just before the next falling edge


def spectrum_db(values, tone_bin):
    """Power of every bin from 1 to Nyquist in dB relative to the tone's bin."""
    power = numpy.abs(numpy.fft.rfft(numpy.asarray(values) - numpy.mean(values))) ** 2
    return 10 * numpy.log10(power[1:] / power[tone_bin] + 1e-30), power


def sfdr_sinad(values, tone_bin, nyquist_bin):
    """SFDR and SINAD in dB of a coherent tone, from bin 1 to nyquist_bin."""
    _, power = spectrum_db(values, tone_bin)
    band = power[1:nyquist_bin + 1]
    others = numpy.delete(band, tone_bin - 1)
    sfdr = 10 * numpy.log10(power[tone_bin] / others.max())
    sinad = 10 * numpy.log10(power[tone_bin] / others.sum())
    return float(sfdr), float(sinad)


def resample(times, values, start, count, step):
    grid = start + step * numpy.arange(count)
    return numpy.interp(grid, times, values)


def own_error_spur_dbc(levels, codes, tone_bin):
    """Largest spur of the DAC's own error (the levels minus their least-squares line through the
    codes) against the tone's amplitude in the levels."""
    slope, offset = numpy.polyfit(codes, levels, 1)
    error = numpy.asarray(levels) - (slope * numpy.asarray(codes) + offset)
    tone = numpy.abs(numpy.fft.rfft(levels))[tone_bin]
    spurs = numpy.abs(numpy.fft.rfft(error))[1:]
    return float(20 * numpy.log10(spurs.max() / tone)), float(numpy.abs(error).max() / slope)


def main():
    traces = read_traces(["v(clk)", "v(ioutp)", "v(ioutn)"])
    times = numpy.asarray(traces["time"])
    clock = traces["v(clk)"]
    edges = falling_edges(traces["time"], clock, 0.5 * max(clock))
    codes = stimulus.tone_codes()
    count = stimulus.TONE_SAMPLES
    if len(edges) < count:
        raise ValueError(f"{len(edges)} falling CLK edges for {count} codes")
    period = stimulus.PERIOD_NS * 1e-9
    start = edges[0]
    outputs = {"ioutp": numpy.asarray(traces["v(ioutp)"]), "ioutn": numpy.asarray(traces["v(ioutn)"])}
    outputs["differential"] = outputs["ioutp"] - outputs["ioutn"]

    for name, values in outputs.items():
        # the waveform on a uniform grid, so the spectrum holds the steps and glitches up to Nyquist
        wave = resample(times, values, start, count * POINTS_PER_PERIOD, period / POINTS_PER_PERIOD)
        sfdr, sinad = sfdr_sinad(wave, stimulus.TONE_BIN, count // 2)
        figure(f"sfdr_db_{name}", sfdr, 2)
        figure(f"sinad_db_{name}", sinad, 2)

        levels = [float(numpy.interp(edge + period - SAMPLE_BEFORE_EDGE, times, values))
                  for edge in edges[:count]]
        # IOUTN carries the complement code
        steps = codes if name != "ioutn" else [255 - code for code in codes]
        spur, worst = own_error_spur_dbc(levels, steps, stimulus.TONE_BIN)
        figure(f"own_error_spur_dbc_{name}", spur, 2)
        figure(f"own_error_peak_lsb_{name}", worst, 3)


if __name__ == "__main__":
    run_post(main, "tone_post")
