import argparse
import os
import re

from measure import figure, read_raw, run_post
from measure.model_bench import KIT_CELLS, SPICE_INIT, kit_cells_missing, run_ngspice

SEGMENTS = 19
PERIOD_NS = 10.0
EDGE_NS = 5.0              # first rising CLK edge; the code rises after it and falls after the next
CLOCK_TO_CODE_NS = 0.3     # the register's clock-to-output time, as in the sequence benches
CODE_EDGE_NS = 0.2


def swapped_decoder(netlist, cell):
    """The blocks' netlist with the decoder's input delay cells replaced by the kit cell `cell`."""
    def swap(match):
        return re.sub(r"sky130_fd_sc_hd__\w+$", f"sky130_fd_sc_hd__{cell}", match.group(0))
    body = re.search(r"^\.subckt thermometer_decoder .*?^\.ends", netlist, flags=re.M | re.S | re.I)
    if not body:
        raise ValueError("the netlist has no thermometer_decoder")
    decoder = re.sub(r"^XH\d .*$", swap, body.group(0), flags=re.M)
    return netlist[:body.start()] + decoder + netlist[body.end():]


def deck(header):
    up = EDGE_NS + CLOCK_TO_CODE_NS
    down = up + PERIOD_NS
    code = f"pwl(0 0 {up}n 0 {up + CODE_EDGE_NS}n {{vdd}} {down}n {{vdd}} {down + CODE_EDGE_NS}n 0)"
    saves = " ".join(["v(xdut.lclk)"] + [f"v(xdut.s{k})" for k in range(SEGMENTS)])
    bits = "".join(f"xd{bit} code d{bit} vdd vss drive\n" for bit in range(8))
    return (header +
            "vdd vdd 0 {vdd}\nvss vss 0 0\nvirefsupply irefsupply 0 {vdd}\niref irefsupply iref 10u\n"
            "xvref vref vss reference_source\n"
            f"vclk clks 0 pulse(0 {{vdd}} {EDGE_NS}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)\n"
            "xclk clks clk vdd vss drive\n"
            f"vcode code 0 {code}\n" + bits +
            "xcontrols trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out cmp_load vdd vss untrimmed_controls\n"
            "xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out\n"
            "+ iref vref ioutp ioutn nunitsteer\n"
            "xloadp ioutp vss output_load\nxloadn ioutn vss output_load\n"
            f".control\nsave {saves}\ntran 5p {EDGE_NS + 1.7 * PERIOD_NS}n\nwrite hold.raw {saves}\n.endc\n.end\n")


def crossings(times, values, level, rising, start):
    """Times after `start` at which the trace crosses `level` in the given direction, interpolated."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 < start:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def delay_cell_option():
    parser = argparse.ArgumentParser()
    parser.add_argument("--delay-cell", help="kit cell in place of the decoder's input delay cells")
    return parser.parse_args().delay_cell


def write_cells(root, directory, delay_cell=None):
    """bench_cells.spice (the blocks' netlist, its decoder delay cells swapped if asked), the kit cells
    that it and the top use, and ngspice's settings, in a command bench's run folder."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    if delay_cell:
        netlist = swapped_decoder(netlist, delay_cell)
    with open(os.path.join(directory, "bench_cells.spice"), "w") as handle:
        handle.write(netlist)
    used = netlist
    for name in ("spice/nunitsteer.spice", "benches/fixtures.sp"):
        with open(os.path.join(root, name)) as handle:
            used += handle.read()
    with open(os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)) as handle:
        kit = handle.read()
    with open(os.path.join(directory, "kit_cells.spice"), "w") as handle:
        handle.write(kit_cells_missing(netlist, used, kit))
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICE_INIT) + "\n")


def main():
    root = os.getcwd()
    directory = os.environ["SIGNOFF_DIR"]
    write_cells(root, directory, delay_cell_option())

    corner = os.environ.get("SIGNOFF_CORNER", "")
    header = (f"* nunitsteer hold margin of the code against the latch clock at {corner}\n"
              f".include {os.environ['SIGNOFF_HEADER']}\n.include bench_cells.spice\n.include kit_cells.spice\n"
              f".include {root}/spice/nunitsteer.spice\n.include {root}/benches/fixtures.sp\n")
    with open(os.path.join(directory, "hold.sp"), "w") as handle:
        handle.write(deck(header))
    run_ngspice(directory, "hold.sp", "hold.log")
    report(directory)


def report(directory):
    names = ["v(xdut.lclk)"] + [f"v(xdut.s{k})" for k in range(SEGMENTS)]
    traces = read_raw(os.path.join(directory, "hold.raw"), names)
    times = traces["time"]
    clock = traces["v(xdut.lclk)"]
    middle = 0.5 * max(clock)
    edges = crossings(times, clock, middle, True, EDGE_NS * 1e-9)
    if len(edges) < 2:
        raise ValueError("hold.raw has fewer than two rising latch clock edges")

    # HOLD MARGIN: from the latch clock's rising edge to the first thermometer or binary line that moves
    for label, edge, rising in (("up", edges[0], True), ("down", edges[1], False)):
        moves = [crossing for k in range(SEGMENTS)
                 for crossing in crossings(times, traces[f"v(xdut.s{k})"], middle, rising, edge - 1e-9)[:1]]
        if len(moves) != SEGMENTS:
            raise ValueError(f"only {len(moves)} of {SEGMENTS} lines moved after the code went {label}")
        figure(f"hold_{label}_ps", (min(moves) - edge) * 1e12, 1)
        figure(f"decoder_{label}_ps", (max(moves) - edge) * 1e12, 1)


if __name__ == "__main__":
    run_post(main, "hold_margin")
