#!/usr/bin/env python3
import json
import os

from drawing import Tcl, device, fresh_folder, run_magic

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# PITCH AND SPACING (um)
SINK_PITCH = 5.7                 # W=4 L=4 cell, 4.83 wide, with 0.87 between cells
DEVICE_GAP = 1.0                 # between the cells of the switch and logic rows
TRACK_PITCH = 0.6
TRACK_CLEAR = 0.6                # from a device to the first track of its channel
RAIL_CLEAR = 0.8                 # from the last track to the tap rail
ROW_GAP = 1.5
TRUNK_PITCH = 0.9
TRUNK_X0 = -1.5

BITS = 5
START_COPIES = 32                # fingers of the VBC start path sink

CENTRE_TRUNKS = ["GH", "G4", "G3", "G2", "G1", "G0"]

PORTS = ["VDD", "VSS", "IREF"] + [f"TRIM{bit}" for bit in range(BITS)] + \
        ["TRIAL", "PD", "HOLD", "ITRIM", "IBO", "IBC"]


class Finger:
    def __init__(self, name, model, width, length, left, gate, right):
        self.name, self.model, self.width, self.length = name, model, width, length
        self.left, self.gate, self.right = left, gate, right

    @property
    def pmos(self):
        return "pfet" in self.model

    # contact geometry of Magic's nf=1 cell with its gate contact on top, relative to its centre
    def strip_x(self):
        return self.length / 2 + 0.145

    def diff_bottom(self):
        return (-0.18 if self.pmos else -0.155) - self.width / 2

    def gate_y(self):
        top = (-0.18 if self.pmos else -0.155) + self.width / 2
        return top + (0.32 if self.pmos else 0.275)

    def half_width(self):
        return self.length / 2 + 0.5


def sink(name, drain, gate, source="VSS"):
    return Finger(name, NFET, 4, 4, drain, gate, source)


# MATCHED MATRIX
# Three rows of 25 slots with a dummy at both ends of every row. The slots pair up by point
# reflection about the centre cell, which holds bit 1, and the pairs are handed out in order of
# distance from the centre. Each entry places the same group in both slots of a pair, so every
# group but those with an odd finger has its centroid on the centre. The odd fingers of the fixed
# part and of IBO share the pair next to the half step, so their centroids stay near the centre. A
# series stack puts its upper half in the first slot of each pair and its lower half in the second.
# The farthest pair holds two more dummies.
MATRIX_ROWS, MATRIX_COLUMNS = 3, 25
# T binary cell, HS half step, F fixed part, D IREF diode, S a series stack, BO and BC the bias sinks
GROUPS = ["T0S", "T2", "T4", "T3", "T4", "T4", "T3", "T4", "HS", "HS", "ODD",
          "F", "D", "F", "F", "DS", "F", "DS", "F", "D", "F", "FS", "F", "D", "FS", "F", "F",
          "D", "F", "BO", "F", "D", "BC", "F", "BO", "BC"]
ROW_SPACING = 21.0               # for the distance order only


def slot_pairs():
    centre = (MATRIX_ROWS // 2, MATRIX_COLUMNS // 2)
    firsts = [(r, c) for r in range(MATRIX_ROWS) for c in range(MATRIX_COLUMNS) if (r, c) < centre]

    def distance(slot):
        return ((slot[1] - centre[1]) * SINK_PITCH) ** 2 + ((slot[0] - centre[0]) * ROW_SPACING) ** 2

    firsts.sort(key=lambda slot: (distance(slot), slot))
    return [(slot, (MATRIX_ROWS - 1 - slot[0], MATRIX_COLUMNS - 1 - slot[1])) for slot in firsts], centre


def matched_rows():
    """Fingers of each matrix row from left to right, bottom row first, with its end dummies."""
    counters = {}
    stacks = {"T0S": ("MT0S", "G0", 2), "HS": ("MH", "GH", 4), "DS": ("MDS", "IREF", 4), "FS": ("MFS", "NG", 4)}
    singles = {"T2": ("MT2", "ITRIM", "G2"), "T3": ("MT3", "ITRIM", "G3"), "T4": ("MT4", "ITRIM", "G4"),
               "F": ("MF", "ITRIM", "NG"), "D": ("MD", "IREF", "IREF"), "BO": ("MBO", "IBO", "NG"),
               "BC": ("MBC", "IBC", "NG")}
    tops = {"MT0S": "ITRIM", "MH": "ITRIM", "MDS": "IREF", "MFS": "ITRIM"}

    def single(group):
        prefix, drain, gate = singles[group]
        index = counters.get(prefix, 0)
        counters[prefix] = index + 1
        return sink(f"{prefix}{index}", drain, gate)

    def stack_finger(group, half):
        prefix, gate, count = stacks[group]
        seen = counters.get((prefix, half), 0)
        counters[(prefix, half)] = seen + 1
        index = seen if half == 0 else count // 2 + seen
        nodes = [tops[prefix]] + [f"{prefix}_{k}" for k in range(1, count)] + ["VSS"]
        return sink(f"{prefix}{index}", nodes[index], gate, nodes[index + 1])

    dummies = iter(range(1000))

    def dummy():
        return sink(f"DUMMY{next(dummies)}", "VSS", "VSS")

    pairs, centre = slot_pairs()
    assert len(pairs) == len(GROUPS) + 1
    grid = {centre: sink("MT10", "ITRIM", "G1")}
    for (first, second), group in zip(pairs, GROUPS):
        if group in stacks:
            grid[first], grid[second] = stack_finger(group, 0), stack_finger(group, 1)
        elif group == "ODD":
            grid[first], grid[second] = single("F"), single("BO")
        else:
            grid[first], grid[second] = single(group), single(group)
    first, second = pairs[-1]
    grid[first], grid[second] = dummy(), dummy()

    rows = []
    for r in range(MATRIX_ROWS):
        rows.append([dummy()] + [grid[(r, c)] for c in range(MATRIX_COLUMNS)] + [dummy()])
    return rows


def start_rows():
    half = START_COPIES // 2
    return [[sink(f"MS{k}", "VBCS", "GS") for k in range(row * half, (row + 1) * half)] for row in range(2)]


def switch_row():
    """NMOS of the controls, the gate line and the cell gate switches."""
    def n(name, width, length, left, gate, right, model=NFET):
        return Finger(name, model, width, length, left, gate, right)

    row = [n("MINPD", 0.42, 0.35, "PD_B", "PD", "VSS"),
           n("MINHOLD", 0.42, 0.35, "HOLD_B", "HOLD", "VSS"),
           n("MNNRELA", 0.42, 0.35, "RELEASE", "HOLD", "VSS"),
           n("MNNRELB", 0.42, 0.35, "RELEASE", "PD", "VSS"),
           n("MLP", 4, 0.15, "IREF", "PD_B", "NG", NFET_LVT),
           n("MLO", 0.42, 0.15, "NG", "PD", "VSS"),
           n("MINH", 0.42, 0.35, "TRIAL_B", "TRIAL", "VSS"),
           n("MPH", 1, 0.15, "NG", "TRIAL_B", "GH", NFET_LVT),
           n("MOH", 0.42, 0.15, "GH", "TRIAL", "VSS")]
    for bit in range(BITS):
        row += [n(f"MIN{bit}", 0.42, 0.35, f"TRIM{bit}_B", f"TRIM{bit}", "VSS"),
                n(f"MP{bit}", 1, 0.15, "NG", f"TRIM{bit}", f"G{bit}", NFET_LVT),
                n(f"MO{bit}", 0.42, 0.15, f"G{bit}", f"TRIM{bit}_B", "VSS")]
    row += [n("MPS", 1, 0.15, "NG", "HOLD", "GS", NFET_LVT),
            n("MOS", 0.42, 0.15, "GS", "HOLD_B", "VSS"),
            n("MTN", 2, 0.15, "IBC", "HOLD", "VBCS", NFET_LVT)]
    return row


def pmos_row():
    def p(name, width, length, left, gate, right, model=PFET):
        return Finger(name, model, width, length, left, gate, right)

    row = [p("MIPPD", 0.84, 0.35, "PD_B", "PD", "VDD"),
           p("MIPHOLD", 0.84, 0.35, "HOLD_B", "HOLD", "VDD"),
           p("MNPRELA", 1.68, 0.35, "VDD", "HOLD", "REL_S"),
           p("MNPRELB", 1.68, 0.35, "REL_S", "PD", "RELEASE"),
           p("MIPH", 0.84, 0.35, "TRIAL_B", "TRIAL", "VDD")]
    row += [p(f"MIP{bit}", 0.84, 0.35, f"TRIM{bit}_B", f"TRIM{bit}", "VDD") for bit in range(BITS)]
    row += [p("MTP", 2, 0.35, "IBC", "HOLD_B", "VBCS")]
    # the hold switch's eight fingers are drawn as lone devices of W=9
    row += [p(f"MHU{k}", 9, 0.25, "ITRIM", "RELEASE", "VDD") for k in range(8)]
    row += [p(f"MSD{k}", 1.5, 4, "VBCS", "VBCS", "VDD", PFET_LVT) for k in range(8)]
    return row


# DRAWING

def place_row(fingers, pitch=None):
    """Centre x of every finger, from x = 0."""
    xs, x = [], 0.0
    for index, finger in enumerate(fingers):
        if pitch:
            xs.append(pitch * index + finger.half_width())
        else:
            x += finger.half_width()
            xs.append(x)
            x += finger.half_width() + DEVICE_GAP
    return xs


def draw_row(tcl, cells, fingers, xs, y_base, rail_net, taps):
    left = xs[0] - fingers[0].half_width()
    """Draws one row upwards from y_base: tap rail, source/drain channel, fingers, gate channel.
    Returns the top of the row; taps collects (net, x, y) for the trunks."""
    rail_y = y_base + 0.25
    channel_nets = []
    for finger in fingers:
        for net in (finger.left, finger.right):
            if net != rail_net and net not in channel_nets:
                channel_nets.append(net)
    gate_nets = []
    for finger in fingers:
        if finger.gate != rail_net and finger.gate not in gate_nets:
            gate_nets.append(finger.gate)

    # IREF takes the outer track of both channels and NG the next one in the gate channel, so
    # neither runs beside a cell gate line or a control line over the whole row
    def outer_last(net):
        return {"IREF": 2, "NG": 1}.get(net, 0)

    gate_nets.sort(key=outer_last)
    channel_nets.sort(key=lambda net: net == "IREF")

    lowest_track = rail_y + RAIL_CLEAR
    track_y = {net: lowest_track + TRACK_PITCH * (len(channel_nets) - 1 - k) for k, net in enumerate(channel_nets)}
    device_floor = lowest_track + TRACK_PITCH * (len(channel_nets) - 1) + TRACK_CLEAR
    centre_y = device_floor - min(f.diff_bottom() for f in fingers)
    gate_top = centre_y + max(f.gate_y() for f in fingers)
    top_tap_y = gate_top + 0.4 + 0.25
    gate_y = {net: top_tap_y + 0.25 + TRACK_CLEAR + TRACK_PITCH * k for k, net in enumerate(gate_nets)}

    spans = {}
    for finger, x in zip(fingers, xs):
        tcl.place(cells[(finger.model, finger.width, finger.length)], x, centre_y)
        bottom = centre_y + finger.diff_bottom()
        for side, net in ((-1, finger.left), (1, finger.right)):
            strip = x + side * finger.strip_x()
            if net == rail_net:
                tcl.paint("metal1", strip - 0.115, rail_y, strip + 0.115, bottom + 0.1)
                continue
            tcl.paint("metal1", strip - 0.115, track_y[net] - 0.16, strip + 0.115, bottom + 0.1)
            tcl.via1(strip, track_y[net])
            spans.setdefault(("sd", net), []).append(strip)
        pad = centre_y + finger.gate_y()
        if finger.gate == rail_net:
            # dummy: gate contact joined to its left strip, which is on the rail
            strip = x - finger.strip_x()
            tcl.paint("metal1", strip - 0.115, bottom + 0.1, x - finger.length / 2 + 0.1, pad + 0.115)
            continue
        tcl.paint("metal1", x - 0.115, pad - 0.1, x + 0.115, gate_y[finger.gate] + 0.16)
        tcl.via1(x, gate_y[finger.gate])
        spans.setdefault(("gate", finger.gate), []).append(x)

    # TRACKS on metal 2
    for (kind, net), places in spans.items():
        y = track_y[net] if kind == "sd" else gate_y[net]
        tcl.paint("metal2", min(places) - 0.16, y - 0.16, max(places) + 0.16, y + 0.16)
        taps.append((net, min(places), max(places), y))

    # TAP RAIL under the row
    right = xs[-1] + fingers[-1].half_width()
    if rail_net == "VSS":
        tap, contact = "psubdiff", "psubdiffcont"
    else:
        tap, contact = "nsubdiff", "nsubdiffcont"
    tcl.paint(tap, left, rail_y - 0.25, right, rail_y + 0.25)
    tcl.paint(contact, left + 0.2, rail_y - 0.085, right - 0.2, rail_y + 0.085)
    tcl.paint("locali", left + 0.1, rail_y - 0.165, right - 0.1, rail_y + 0.165)
    tcl.paint("viali", left + 0.2, rail_y - 0.085, right - 0.2, rail_y + 0.085)
    tcl.paint("metal1", left, rail_y - 0.2, right, rail_y + 0.2)
    taps.append((rail_net, left, left, rail_y))

    # TAP STRIP above the row
    # The latch-up rules want a tap within 15 um of every diffusion, and the channel under the
    # row is deeper than that. This strip carries no metal 1, so the gate lines cross it, and it
    # joins the rail at the row's left end.
    tcl.paint(tap, left, top_tap_y - 0.25, right, top_tap_y + 0.25)
    tcl.paint(contact, left + 0.2, top_tap_y - 0.085, right - 0.2, top_tap_y + 0.085)
    tcl.paint("locali", left - 0.8, top_tap_y - 0.165, right - 0.1, top_tap_y + 0.165)
    tcl.paint("viali", left - 0.685, top_tap_y - 0.085, left - 0.515, top_tap_y + 0.085)
    tcl.paint("metal1", left - 0.8, rail_y - 0.2, left - 0.4, top_tap_y + 0.2)

    top = gate_y[gate_nets[-1]] + 0.16 if gate_nets else pad + 0.2
    if rail_net == "VDD":
        tcl.paint("nwell", left - 1.2, y_base - 0.4, right + 0.4, top_tap_y + 0.6)
    return top, {"rail_y": rail_y, "device_y": centre_y, "right": right}


def draw_trunks(tcl, taps, centre_x):
    """Metal 3 trunks join each net's tracks and rails, left of the rows, or over the matrix centre
    for the cell gate lines; ports are labelled on the left trunks."""
    rows_of = {}
    for net, low_x, high_x, y in taps:
        rows_of.setdefault(net, []).append((low_x, high_x, y))
    # IREF and NG are the high-impedance nets, so they take the inner trunks with VSS beside them,
    # away from the control trunks that swing rail to rail
    quiet = ["IREF", "NG", "VSS", "ITRIM", "IBO", "IBC", "VDD"]
    nets = quiet + [net for net in PORTS if net not in quiet]
    nets += sorted(n for n in rows_of if n not in nets and len(rows_of[n]) > 1)
    left_nets = [net for net in nets if net not in CENTRE_TRUNKS]
    trunk_x = {net: TRUNK_X0 - TRUNK_PITCH * k for k, net in enumerate(left_nets)}
    for k, net in enumerate(CENTRE_TRUNKS):
        trunk_x[net] = centre_x + TRUNK_PITCH * (k - (len(CENTRE_TRUNKS) - 1) / 2)
    low = min(y for _, _, _, y in taps) - 1.5
    for net in nets:
        x = trunk_x[net]
        ys = [y for _, _, y in rows_of[net]]
        for low_x, high_x, y in rows_of[net]:
            if net in ("VSS", "VDD"):
                tcl.paint("metal1", x - 0.2, y - 0.2, low_x + 0.2, y + 0.2)
                tcl.via1(x, y)
            else:
                tcl.paint("metal2", min(x, low_x) - 0.16, y - 0.16, max(x, high_x) + 0.16, y + 0.16)
            tcl.via2(x, y)
        bottom = low if net in PORTS else min(ys) - 0.2
        tcl.paint("metal3", x - 0.2, bottom, x + 0.2, max(ys) + 0.2)
    for index, net in enumerate(PORTS):
        x = trunk_x[net]
        tcl.label(net, "metal3", x - 0.2, low, x + 0.2, low + 0.6, index + 1)
    return min(trunk_x.values()) - 0.2, low


def main():
    folder = fresh_folder("trim_array")
    rows = [(f"matched{r}", fingers, SINK_PITCH, "VSS") for r, fingers in enumerate(matched_rows())]
    rows += [(f"start{r}", fingers, SINK_PITCH, "VSS") for r, fingers in enumerate(start_rows())]
    rows += [("switches", switch_row(), None, "VSS"), ("logic", pmos_row(), None, "VDD")]

    tcl = Tcl()
    tcl.add("snap internal")
    tcl.add("drc off")
    cells = {}
    for _, fingers, _, _ in rows:
        for finger in fingers:
            key = (finger.model, finger.width, finger.length)
            if key not in cells:
                variable = f"cell{len(cells)}"
                device(tcl, f"ta_scratch{len(cells)}", variable, finger.model, finger.width, finger.length, 1, 0)
                cells[key] = f"${variable}"

    tcl.add("load trim_array")
    taps, facts, y = [], {"rows": {}}, 0.0
    centre_x = place_row(rows[0][1], SINK_PITCH)[MATRIX_COLUMNS // 2 + 1]
    for name, fingers, pitch, rail_net in rows:
        xs = place_row(fingers, pitch)
        if name == "switches":
            # centred under the matrix centre, where the cell gate trunks come up
            shift = centre_x - (xs[-1] + fingers[-1].half_width()) / 2
            xs = [x + shift for x in xs]
        top, row_facts = draw_row(tcl, cells, fingers, xs, y, rail_net, taps)
        row_facts["order"] = [finger.name for finger in fingers]
        row_facts["bottom"] = y
        facts["rows"][name] = row_facts
        y = top + ROW_GAP + (1.0 if rail_net == "VSS" and name == "switches" else 0.0)
    left, low = draw_trunks(tcl, taps, centre_x)
    right = max(row["right"] for row in facts["rows"].values())
    facts.update({"left_um": left, "right_um": right, "bottom_um": low, "top_um": y - ROW_GAP})

    run_magic("trim_array", tcl)

    with open(os.path.join(folder, "trim_array.json"), "w") as handle:
        json.dump(facts, handle, indent=1)


if __name__ == "__main__":
    main()
