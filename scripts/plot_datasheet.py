#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of one signoff run of signoff/nunitsteer.toml."""
import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from measure import linearity, model_bench, read_raw  # noqa: E402
from measure.dc_post import sweep_levels  # noqa: E402

SIZE = (6.0, 3.2)
DPI = 90


def traces(path, names):
    return {name: numpy.array(values) for name, values in read_raw(path, names).items()}


def worst_run(spec, row):
    """The run folder name of a row's largest value in values.csv."""
    with open(os.path.join(spec, "values.csv")) as handle:
        rows = [entry for entry in csv.DictReader(handle) if entry["row"] == row]
    if not rows:
        raise SystemExit(f"values.csv has no row {row}")
    where = max(rows, key=lambda entry: float(entry["value"]))["where"]
    return where.replace(" sample ", "_sample_"), where


def save(figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# INL AND DNL
def plot_linearity(spec, out, label):
    folder, where = worst_run(spec, "inl")
    levels = sweep_levels(os.path.join(spec, "dc", folder, "sweep.raw"), "v(ioutp)")
    inl, dnl, _ = linearity.endpoint_errors(levels)
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    axes[0].plot(range(256), inl, lw=1)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].plot(range(255), dnl, lw=1)
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"IOUTP, worst INL of the dc runs ({where}), {label}", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out, "inl_dnl.png")


# SETTLING
def plot_settle(spec, out, label):
    wave = traces(os.path.join(spec, "settle", "ss_cold", "wave.raw"), ["v(ioutp)", "v(ioutn)", "v(clk)"])
    time_ns = wave["time"] * 1e9
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time_ns, wave["v(ioutp)"], lw=1, label="IOUTP")
    axis.plot(time_ns, wave["v(ioutn)"], lw=1, label="IOUTN")
    axis.plot(time_ns, 0.1 * wave["v(clk)"] / max(wave["v(clk)"]) - 0.15, lw=0.8, color="grey", label="CLK")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"0 to 255 and back at 20 MS/s, ss_cold, {label}", fontsize=9)
    axis.legend(fontsize=8, loc="right")
    axis.grid(alpha=0.3)
    save(figure, out, "settle.png")


# TRIM SEARCH
def plot_trim(spec, out, label):
    names = ["v(ioutp)", "v(trim_done)", "v(bt4)", "v(bt3)", "v(bt2)", "v(bt1)", "v(bt0)"]
    wave = traces(os.path.join(spec, "trim", "tt_sample_1", "trim.raw"), names)
    # the clock is held low until 1970 ns, so the plot starts at 2 us
    time_us = wave["time"] * 1e6
    high = 0.5 * max(wave["v(trim_done)"].max(), wave["v(bt4)"].max())
    code = sum((wave[f"v(bt{bit})"] > high) * 2 ** bit for bit in range(5))
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    axes[0].plot(time_us, wave["v(ioutp)"], lw=1)
    axes[0].axhline(0.5, color="grey", lw=0.8, ls="--")
    axes[0].set_ylabel("IOUTP (V)")
    axes[0].set_ylim(0.4, 0.6)
    axes[1].step(time_us, code, lw=1, where="post")
    axes[1].set_xlim(2.0, time_us[-1])
    axes[1].set_ylabel("TRIM code")
    axes[1].set_xlabel("time (us)")
    axes[0].set_title(f"SAR search at code 255, tt sample 1, {label}", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out, "trim_search.png")


# POWER-ON SEQUENCE

def plot_poweron(spec, out, label):
    names = ["v(vdd)", "v(ioutp)", "v(hold)", "v(ready)", "v(trim_done)", "v(xdut.vbc)", "v(xdut.vbp)", "v(xdut.vreg)"]
    wave = traces(os.path.join(spec, "startup", "ss_cold", "wave.raw"), names)
    time_us = wave["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(SIZE[0], 5.4), sharex=True,
                                gridspec_kw={"height_ratios": [3, 3, 2]})
    for name, text in (("v(vdd)", "VDD"), ("v(xdut.vbc)", "VBC"), ("v(xdut.vbp)", "VBP"), ("v(xdut.vreg)", "VREG")):
        axes[0].plot(time_us, wave[name], lw=1, label=text)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="right", ncol=2)
    axes[1].plot(time_us, wave["v(ioutp)"], lw=1, label="IOUTP")
    axes[1].set_ylabel("IOUTP (V)")
    axes[1].legend(fontsize=7, loc="right")

    # logic outputs as 0/1 levels, stacked on their own axis
    high = max(wave["v(vdd)"])
    signals = (("v(hold)", "HOLD"), ("v(ready)", "ready"), ("v(trim_done)", "trim_done"))
    for row, (name, text) in enumerate(signals):
        base = 1.5 * (len(signals) - 1 - row)
        axes[2].plot(time_us, base + wave[name] / high, lw=1)
    axes[2].set_yticks([1.5 * (len(signals) - 1 - row) + 0.5 for row in range(len(signals))])
    axes[2].set_yticklabels([text for _, text in signals], fontsize=7)
    axes[2].set_ylim(-0.3, 1.5 * len(signals) - 0.2)
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"power-on with trim_start high, ss_cold, {label}", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out, "poweron.png")


# MODEL SPECTRUM
def plot_spectrum(spec, out, label):
    path = os.path.join(spec, "model", "tt", "tone.levels")
    levels = model_bench.read_levels(path, model_bench.tone_codes())
    samples = numpy.array([p for p, _ in levels])
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean())) ** 2
    relative = 10 * numpy.log10(spectrum / spectrum[model_bench.TONE_CYCLES] + 1e-30)
    frequency_mhz = numpy.arange(len(spectrum)) * 20.0 / model_bench.TONE_SAMPLES
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency_mhz[1:], relative[1:], lw=0.8)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    sfdr = model_bench.sfdr_dbc(samples, model_bench.TONE_CYCLES)
    axis.set_title(f"model, IOUTP, 1.00098 MHz at 20 MS/s, tt: SFDR {sfdr:.1f} dBc, {label}", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out, "model_spectrum.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the folder of one whole signoff run of signoff/nunitsteer.toml")
    parser.add_argument("out")
    parser.add_argument("--label", required=True, help="the run named on each plot")
    arguments = parser.parse_args()
    spec = os.path.join(arguments.run, "spec")
    if not os.path.isfile(os.path.join(spec, "values.csv")):
        raise SystemExit(f"plots: {arguments.run} is not the folder of a whole signoff run (it has no "
                         "spec/values.csv); signoff sim leaves no such folder, so run signoff run first")
    os.makedirs(arguments.out, exist_ok=True)
    try:
        plot_linearity(spec, arguments.out, arguments.label)
        plot_settle(spec, arguments.out, arguments.label)
        plot_trim(spec, arguments.out, arguments.label)
        plot_poweron(spec, arguments.out, arguments.label)
        plot_spectrum(spec, arguments.out, arguments.label)
    except (KeyError, ValueError, OSError) as error:
        raise SystemExit(f"plots: a run folder of {arguments.run} lacks what a plot needs: {error}")


if __name__ == "__main__":
    main()
