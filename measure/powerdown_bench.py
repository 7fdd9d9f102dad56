import os
import re
import shutil

from measure import figure, read_raw, run_post, stimulus
from measure.model_bench import prepare_folder, printed_levels, run_ngspice
from measure.settle_post import last_outside
from measure.startup_post import BIAS_BAND, first_crossing, first_fall

CODES = 255
BAND_LSB = 0.5
WAKE_SPAN_US = 10.5       # the run goes on past the 10 us wake limit, so a wake that never ends shows
PD_WINDOW_NS = (350.0, 550.0)   # four clock periods of the power-down state after the logic holds PD


def reference_deck(header):
    """The DAC at code 255 and the reset trim code with the bias running: its level before power-down."""
    return (header + "vdd vdd 0 {vdd}\nvss vss 0 0\nvirefsupply irefsupply 0 {vdd}\niref irefsupply iref 10u\n"
            "xvref vref vss reference_source\n"
            "xcode clk d0 d1 d2 d3 d4 d5 d6 d7 vdd vss full_scale_code\n"
            "xcontrols trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out cmp_load vdd vss untrimmed_controls\n"
            "xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out\n"
            "+ iref vref ioutp ioutn nunitsteer\n"
            "xloadp ioutp vss output_load\nxloadn ioutn vss output_load\n"
            ".control\nop\nprint v(ioutp) v(ioutn) > before.txt\n.endc\n.end\n")


def inlined(root, name):
    """A bench file with its own benches/ includes written in place, as signoff does for decks, and
    the logic's image under the name it is copied to in the run folder."""
    with open(os.path.join(root, name)) as handle:
        text = handle.read()
    text = re.sub(r"^\.include (benches/\S+)$", lambda match: inlined(root, match.group(1)), text, flags=re.M)
    return text.replace("$ROOT/build/rtl/nunitsteer_ctrl.vvp", "ctrl.vvp")


def wake_deck(header, root):
    stop_us = stimulus.WAKE_NS / 1000 + WAKE_SPAN_US
    saves = "v(ioutp) v(ioutn) i(vdac) v(hold) v(pd) v(ready) v(xdut.vbc) v(xdut.vbp)"
    return (header + inlined(root, "benches/powerdown.sp") +
            f".control\nsave {saves}\nset xtrtol=7\ntran 10n {stop_us:.2f}u\nwrite wake.raw {saves}\n.endc\n.end\n")


def overshoot_pct(times, outputs, levels, start, full_scale):
    """Largest rise of either output above its level before power-down, after start, in % of full scale."""
    peak = max(max(value for time, value in zip(times, output) if time >= start) - level
               for output, level in zip(outputs, levels))
    return 100 * max(peak, 0.0) / full_scale


def main():
    root = os.getcwd()
    directory = os.environ["SIGNOFF_DIR"]
    # the logic's image is copied under a lower-case name, because ngspice lowers sim_args
    shutil.copyfile(os.path.join(root, "build", "rtl", "nunitsteer_ctrl.vvp"), os.path.join(directory, "ctrl.vvp"))
    shutil.copyfile(os.path.join(root, "build", "powerdown.stim"), os.path.join(directory, "powerdown.stim"))
    prepare_folder(root, directory, ("spice/nunitsteer.spice", "benches/fixtures.sp", "benches/control_logic.sp",
                                     "benches/sequenced_top.sp", "benches/powerdown.sp"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header = (f"* nunitsteer powerdown bench at {corner}\n.include {os.environ['SIGNOFF_HEADER']}\n"
              f".include {os.environ['SIGNOFF_NETLIST']}\n.include kit_cells.spice\n"
              f".include {root}/spice/nunitsteer.spice\n.include {root}/benches/fixtures.sp\n")

    # LEVEL BEFORE POWER-DOWN
    with open(os.path.join(directory, "before.sp"), "w") as handle:
        handle.write(reference_deck(header))
    run_ngspice(directory, "before.sp", "before.log")
    before_p, before_n = printed_levels(os.path.join(directory, "before.txt"))

    # WAKE FROM THE POWER-DOWN STEADY STATE
    with open(os.path.join(directory, "wake.sp"), "w") as handle:
        handle.write(wake_deck(header, root))
    run_ngspice(directory, "wake.sp", "wake.log")
    report(directory, before_p, before_n)


def report(directory, before_p, before_n):
    traces = read_raw(os.path.join(directory, "wake.raw"),
                      ["v(ioutp)", "v(ioutn)", "i(vdac)", "v(hold)", "v(ready)", "v(xdut.vbc)"])
    times, output = traces["time"], traces["v(ioutp)"]
    high = 0.5 * max(traces["v(hold)"])
    wake = stimulus.WAKE_NS * 1e-9

    # POWER-DOWN CURRENT: vdac runs from the supply to the DAC's VDD, so its branch current is the draw
    window = [(t, i) for t, i in zip(times, traces["i(vdac)"]) if PD_WINDOW_NS[0] * 1e-9 <= t <= PD_WINDOW_NS[1] * 1e-9]
    if len(window) < 2:
        raise ValueError("wake.raw has no points in the power-down window")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
    figure("pd_current_ua", charge / (window[-1][0] - window[0][0]) * 1e6, 4)

    # WAKE
    lsb = before_p / CODES
    figure("before_v", before_p, 5)
    figure("wake_us", (last_outside(times, output, wake, times[-1], before_p, BAND_LSB * lsb) - wake) * 1e6, 3)
    figure("wake_error_lsb", abs(output[-1] - before_p) / lsb, 4)
    hold_falls = first_fall(times, traces["v(hold)"], high, wake)
    ready_rises = first_crossing(times, traces["v(ready)"], high, wake)
    vbc = traces["v(xdut.vbc)"]
    figure("vbc_before_wake_v", next(v for t, v in zip(times, vbc) if t >= wake), 4)
    figure("bias_up_us", (last_outside(times, vbc, wake, hold_falls or times[-1], vbc[-1], BIAS_BAND) - wake) * 1e6, 3)
    figure("ready_us", ((ready_rises or times[-1]) - wake) * 1e6, 3)
    figure("overshoot_pct", overshoot_pct(times, [output, traces["v(ioutn)"]], [before_p, before_n], wake, before_p), 3)


if __name__ == "__main__":
    run_post(main, "powerdown")
