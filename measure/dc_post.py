import os

from measure import figure, linearity, read_raw, run_post, sizing_rules, stimulus
from measure.function_post import sample


def sweep_levels(raw_path, trace):
    """Output level at the end of each code's window of the sweep."""
    traces = read_raw(raw_path, [trace])
    times, values = traces["time"], traces[trace]
    return [sample(times, values, t * 1e-9) for t in stimulus.sweep_sample_times_ns()]


def sizing_report(folder):
    """Sizing rules and levels at the full-scale operating point that the deck probed."""
    devices, voltages = sizing_rules.load(os.path.join(folder, "devices.json"),
                                          os.path.join(folder, "probe.raw"))
    report = sizing_rules.evaluate(devices, voltages)
    for role, count in sorted(report["counts"].items()):
        print(f"checked {count} {role} devices")
    print(f"unit drains on {report['segment_nets']} segment nets")
    sizing_rules.require_full_array(report)
    for violation in report["violations"]:
        print(f"violation: {violation}")
    figure("sizing_violations", len(report["violations"]), 0)
    figure("sat_margin_mv", report["sat_margin_mv"], 2)
    print(f"worst saturation margin at {report['sat_margin_device']}")
    figure("mirror_overdrive_mv", report["mirror_overdrive_mv"], 2)
    figure("drain_difference_mv", report["drain_difference_mv"], 3)
    print(f"worst drain difference at {report['drain_difference_net']}")

    # LEVELS
    for net in ("vreg", "vbc", "vbp", "xr", "xa"):
        figure(f"{net}_v", sizing_rules.level(voltages, "xdut." + net))
    for segment in range(19):
        figure(f"cd{segment}_v", sizing_rules.level(voltages, f"xdut.cd{segment}"))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # LINEARITY
    results = {}
    for output in ("ioutp", "ioutn"):
        results[output] = linearity.summary(sweep_levels(os.path.join(folder, "sweep.raw"), f"v({output})"))
        figure(f"{output}_inl_lsb", results[output]["inl_lsb"])
        figure(f"{output}_dnl_lsb", results[output]["dnl_lsb"])
    figure("inl_lsb", max(r["inl_lsb"] for r in results.values()))
    figure("dnl_lsb", max(r["dnl_lsb"] for r in results.values()))


    # SIZING RULES AT FULL SCALE
    sizing_report(folder)


if __name__ == "__main__":
    run_post(main, "dc_post")
