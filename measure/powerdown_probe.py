import os
import re

from measure import figure, run_post
from measure.hold_margin import delay_cell_option, write_cells
from measure.model_bench import run_ngspice

# supply groups of the top's instances; the segment latches share one
GROUPS = {"xtrim": "trim", "xota": "ota", "xarray": "array", "xdecoder": "decoder", "xcomparator": "comparator",
          "xcmpclk": "comparator_clock", "xclkpin": "clock_pin", "xlatchen": "latch_enable", "xclkin": "clock_buffer",
          "xclkgate": "clock_gate", "xclktree": "clock_tree"}
LISTED = 12
WINDOW_NS = (400.0, 600.0)     # the comparator's nodes still creep for a microsecond after its strobe


def group_of(instance):
    return "latches" if instance.startswith("xseg") else GROUPS.get(instance)


def probed_top(text):
    """The top with each group's VDD fed through its own zero-volt source."""
    lines, instance = [], None
    for line in text.splitlines():
        if re.match(r"^x\w+", line):
            instance = line.split()[0]
        elif not line.startswith("+"):
            instance = None
        group = group_of(instance) if instance else None
        if group:
            line = re.sub(r"\bVDD\b", f"VDD_{group}", line)
        lines.append(line)
    groups = sorted(set(GROUPS.values()) | {"latches"})
    sources = "".join(f"vprobe_{group} VDD VDD_{group} 0\n" for group in groups)
    probed = "\n".join(lines) + "\n"
    if "\n.ends nunitsteer" not in probed:
        raise ValueError("spice/nunitsteer.spice has no .ends nunitsteer")
    return probed.replace("\n.ends nunitsteer", "\n" + sources + ".ends nunitsteer"), groups


def bench():
    """The DAC in power-down as the powerdown bench holds it (PD and HOLD high, the code frozen at
    255, the reset trim code, IREF on its own source), with CLK low, so every current is DC."""
    code = "".join(f"xd{bit} vdd d{bit} vdd vss drive\n" for bit in range(8))
    trim = "".join(f"xt{bit} {level} trim{bit} vdd vss drive\n" for bit, level in enumerate(["vdd", "vss", "vdd", "vdd", "vss"]))
    return ("vdd vdd 0 {vdd}\nvss vss 0 0\nvdac vdd vdd_dac 0\n"
            "virefsupply irefsupply 0 {vdd}\niref irefsupply iref 10u\nxvref vref vss reference_source\n"
            + code + trim +
            "xsearch vss search vdd vss drive\nxtrial vss trial vdd vss drive\nxpd vdd pd vdd vss drive\nxhold vdd hold vdd vss drive\n"
            # one strobe, so that the comparator's set-reset latch holds a decision
            "vcmpclk strobe 0 pulse(0 {vdd} 20n 100p 100p 5n 1u)\nxcmpclk strobe cmp_clk vdd vss drive\n"
            "xcmpout cmp_out cmp_load vdd vss drive\n"
            "xclk vss clk vdd vss drive\n"
            "xdut vdd_dac vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out\n"
            "+ iref vref ioutp ioutn nunitsteer\n"
            "xloadp ioutp vss output_load\nxloadn ioutn vss output_load\n"
            # nodes held only by leakage take the operating point past the default 100 iterations at -40 C
            ".option itl1=1000\n")


def supplied_devices(listing):
    """MOSFETs of the expanded netlist with drain or source on a probed supply, with their nets."""
    devices = []
    for line in listing.splitlines():
        match = re.match(r"\s*\d+ : (m\.\S+) (\S+) (\S+) (\S+) (\S+) ", line)
        if match and any(net.startswith("xdut.vdd_") for net in (match.group(2), match.group(4))):
            devices.append(match.groups())
    if not devices:
        raise ValueError("listing.txt has no device on a probed supply")
    return devices


def printed(path, pattern):
    with open(path) as handle:
        return {name: float(value) for name, value in re.findall(pattern, handle.read(), flags=re.M)}


def main():
    root = os.getcwd()
    directory = os.environ["SIGNOFF_DIR"]
    write_cells(root, directory, delay_cell_option())
    with open(os.path.join(root, "spice", "nunitsteer.spice")) as handle:
        top, groups = probed_top(handle.read())
    with open(os.path.join(directory, "probed_top.spice"), "w") as handle:
        handle.write(top)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header = (f"* nunitsteer power-down supply by block at {corner}\n.include {os.environ['SIGNOFF_HEADER']}\n"
              ".include bench_cells.spice\n.include kit_cells.spice\n"
              f".include probed_top.spice\n.include {root}/benches/fixtures.sp\n") + bench()

    # BLOCK CURRENTS AND THE EXPANDED NETLIST
    # An operating point alone can leave the comparator's set-reset latch at its midpoint, where it
    # conducts, so the currents are averaged over a transient with one comparator strobe.
    sources = ["vdac"] + [f"v.xdut.vprobe_{group}" for group in groups]
    saves = " ".join(f"i({source})" for source in sources)
    averages = "".join(f"meas tran {source.split('.')[-1]} avg i({source}) from={WINDOW_NS[0]}n to={WINDOW_NS[1]}n\n"
                       for source in sources)
    with open(os.path.join(directory, "blocks.sp"), "w") as handle:
        handle.write(header + f".control\nsave {saves}\ntran 1n {WINDOW_NS[1]}n\n{averages}"
                     "listing e > listing.txt\n.endc\n.end\n")
    run_ngspice(directory, "blocks.sp", "blocks.log")
    currents = printed(os.path.join(directory, "blocks.log"), r"^(\w+)\s*=\s*(\S+)")

    # DEVICE CURRENTS: every device with a channel terminal on a block's VDD, averaged like the blocks
    # A kit cell's device drawn with its drain on VPWR can read a channel current that no block
    # draws, so the table locates a path and the block currents are the figures.
    with open(os.path.join(directory, "listing.txt")) as handle:
        devices = supplied_devices(handle.read())
    saves = " ".join(f"@{name}[id]" for name, *_ in devices)
    averages = "".join(f"meas tran device{index} avg @{name}[id] from={WINDOW_NS[0]}n to={WINDOW_NS[1]}n\n"
                       for index, (name, *_) in enumerate(devices))
    with open(os.path.join(directory, "devices.sp"), "w") as handle:
        handle.write(header + f".control\nsave {saves}\ntran 1n {WINDOW_NS[1]}n\n{averages}.endc\n.end\n")
    run_ngspice(directory, "devices.sp", "devices.log")
    averaged = printed(os.path.join(directory, "devices.log"), r"^device(\d+)\s*=\s*(\S+)")
    drain = {devices[int(index)][0]: value for index, value in averaged.items()}

    figure("vdd_current_na", currents["vdac"] * 1e9, 3)
    for group in groups:
        figure(f"{group}_na", currents[f"vprobe_{group}"] * 1e9, 3)
    rows = sorted(((abs(drain[name]), name, nets) for name, *nets in devices if name in drain), reverse=True)
    with open(os.path.join(directory, "devices_table.txt"), "w") as handle:
        for current, name, (d, g, s, b) in rows:
            handle.write(f"{current * 1e9:12.4f} nA  {name}  d {d}  g {g}  s {s}  b {b}\n")
    for current, name, _ in rows[:LISTED]:
        print(f"{current * 1e9:10.3f} nA  {name}")


if __name__ == "__main__":
    run_post(main, "powerdown_probe")
