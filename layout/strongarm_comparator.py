#!/usr/bin/env python3
import json
import os

from drawing import Tcl, device, fresh_folder, run_magic

# DEVICE CELLS: (model, W, L, kind); PMOS gate contact on top, NMOS at the bottom
CELLS = {
    "p_small": ("sky130_fd_pr__pfet_01v8", 2, 0.15, "p"),
    "p_tail": ("sky130_fd_pr__pfet_01v8", 1, 0.5, "p"),
    "p_pair": ("sky130_fd_pr__pfet_01v8_lvt", 8, 2, "p"),
    "p_latch": ("sky130_fd_pr__pfet_01v8_lvt", 8, 1, "p"),
    "n_small": ("sky130_fd_pr__nfet_01v8", 1, 0.15, "n"),
    "n_latch": ("sky130_fd_pr__nfet_01v8", 2, 0.5, "n"),
}

# offsets of the kit cells from their origin: diffusion centre, gate contact centre
DIFF_SHIFT = {"p": 0.18, "n": 0.155}
GATE_SHIFT = {"p": 0.14, "n": 0.12}

JOG_NEAR, JOG_FAR = 0.6, 1.3     # jog heights beyond the diffusion edge, left and right strip
REACH = 0.66                     # jog length beyond the strip
DROP_GAP = 0.7                   # between the drops of neighbouring devices
TRACK_PITCH = 1.2
TRACK_TOP = -2.3
ROW_GAP = 2.3                    # last track to the NMOS diffusion edge

# MIM PLATES, W=30 L=16.5: metal 3 of the kit cell around its origin
PLATE_HALF_W, PLATE_HALF_H = 15.93, 8.45
PLATE_GAP = 1.4

# TRACKS, top to bottom. Each net of one side runs next to its mirror net, and every such pair
# has a supply on both sides, so the two nets see the same neighbours. The extra VSS tracks are
# shields, tied at the left edge.
NETS = ["tail", "CLK", "clkb", "OUT", "VDD", "q_mid", "qb_mid", "VSS", "q", "qb", "VSS",
        "dec_n", "dec_p", "VSS", "drain_p", "drain_n", "VSS", "INP", "INN", "VSS"]
PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "OUT"]

# ROWS: (name, cell, left strip, gate, right strip); None is a tap
A = ("drain_p", "INP", "tail")
B = ("drain_n", "INN", "tail")
DUMMY = ("VDD", "VDD", "VDD")      # pair-sized, off
PAIR = [("M1A", "p_pair", *A), ("M2A", "p_pair", *B), ("M2B", "p_pair", *B), ("M1B", "p_pair", *A)]

PMOS_LEFT = [("MCP", "p_small", "clkb", "CLK", "VDD"), ("MT", "p_tail", "VDD", "clkb", "tail"),
             ("MOP", "p_small", "VDD", "qb", "OUT"), None]
PMOS_SIDE = [("MQP1", "p_small", "VDD", "dec_n", "q_mid"), ("MQP2", "p_small", "q_mid", "qb", "q"),
             ("M3", "p_latch", "dec_n", "dec_p", "drain_p"), None,
             ("DL", "p_pair", *DUMMY)]
NMOS_LEFT = [("MCN", "n_small", "clkb", "CLK", "VSS"), None, ("MON", "n_small", "VSS", "qb", "OUT")]
NMOS_SIDE = [None, ("MQN1", "n_small", "VSS", "dec_n", "q"), ("MQN2", "n_small", "q", "qb", "VSS"), None,
             ("MR1", "n_small", "VSS", "clkb", "drain_p"), ("MR3", "n_small", "VSS", "clkb", "dec_n"),
             ("M5", "n_latch", "VSS", "dec_p", "dec_n")]

# the mirror image of each side device: the other side's nets, strips exchanged
MIRROR_NAME = {"M1A": "M2D", "M2A": "M1D", "M2B": "M1C", "M1B": "M2C", "DL": "DR", "M3": "M4",
               "MQP1": "MBP1", "MQP2": "MBP2", "MQN1": "MBN1", "MQN2": "MBN2",
               "MR1": "MR2", "MR3": "MR4", "M5": "M6"}
MIRROR_NET = {"drain_p": "drain_n", "dec_n": "dec_p", "q": "qb", "q_mid": "qb_mid", "INP": "INN"}
MIRROR_NET.update({value: key for key, value in MIRROR_NET.items()})


def mirrored(entry):
    if entry is None:
        return None
    name, cell, left, gate, right = entry
    swap = lambda net: MIRROR_NET.get(net, net)
    return (MIRROR_NAME[name], cell, swap(right), swap(gate), swap(left))


def half_span(entry):
    if entry is None:
        return 0.45
    _, width, length, _ = CELLS[entry[1]]
    return length / 2 + 0.26 + REACH


def pmos_row():
    """The side devices, then the pair as ABBA BAAB, then the mirror images; the pair's centroids meet
    on the axis, where a well tap keeps every finger within the latch-up distance."""
    side = PMOS_SIDE + PAIR
    return PMOS_LEFT + side + [None] + [mirrored(entry) for entry in reversed(side)] + [None]


# PLACEMENT

def place_pmos():
    row, x = [], 0.0
    for index, entry in enumerate(pmos_row()):
        if index:
            x += half_span(row[-1][0]) + DROP_GAP + half_span(entry)
        row.append((entry, x))
    return row


def track_y(net):
    return TRACK_TOP - TRACK_PITCH * (len(NETS) - 1 - NETS[::-1].index(net))


AXIS = [None]    # the pair's axis, once the PMOS row is placed


def terminals(entry, x, edge):
    """(net, x, y) of every via1 that a device or tap drops from, and the device's centre height."""
    if entry is None:
        kind = "n" if edge == 0.0 else "p"
        y0 = edge if kind == "n" else edge - 1.2
        return [("VDD" if kind == "n" else "VSS", x + 0.005, y0 + 0.6)], None
    name, cell, left, gate, right = entry
    _, width, length, kind = CELLS[cell]
    sign = -1 if kind == "p" else 1
    span = half_span(entry)
    centre = edge - sign * (width / 2 + DIFF_SHIFT[kind])

    # The gate via sits 0.1 um beyond the gate contact. Centred on it, its metal 1 would come
    # 0.115 um from the NMOS strips, under the 0.14 um spacing.
    gate_y = centre - sign * (width / 2 + GATE_SHIFT[kind] + 0.1)
    near, far = (JOG_FAR, JOG_NEAR) if x > AXIS[0] else (JOG_NEAR, JOG_FAR)
    return [(left, x - span, edge + sign * near), (gate, x, gate_y),
            (right, x + span, edge + sign * far)], centre


def drop_extent(net, y):
    track = track_y(net)
    return min(y, track) - 0.4, max(y, track) + 0.4


def place_nmos(pmos, axis, nmos_edge):
    """NMOS side devices mirrored about the pair's axis, moved out until no drop runs beside a PMOS drop."""
    taken = [term for entry, x in pmos for term in terminals(entry, x, 0.0)[0]]

    def clear(entry, x, placed):
        for net, drop_x, y in terminals(entry, x, nmos_edge)[0]:
            low, high = drop_extent(net, y)
            for other_net, other_x, other_y in taken + placed:
                other_low, other_high = drop_extent(other_net, other_y)
                if abs(drop_x - other_x) < DROP_GAP - 1e-6 and low < other_high and other_low < high:
                    return False
        return True

    placed, right, left = [], [], []
    x = axis
    for index, original in enumerate(reversed(NMOS_SIDE)):
        entry = mirrored(original)
        if index == 0:
            x = axis + half_span(entry) + DROP_GAP / 2
        else:
            x += half_span(right[-1][0]) + DROP_GAP + half_span(entry)
        while not (clear(entry, x, placed) and clear(original, 2 * axis - x, placed)):
            x += 0.05
        right.append((entry, x))
        left.append((original, 2 * axis - x))
        placed += terminals(entry, x, nmos_edge)[0] + terminals(original, 2 * axis - x, nmos_edge)[0]
    x, previous = left[-1][1], left[-1][0]
    for entry in reversed(NMOS_LEFT):
        x -= half_span(previous) + DROP_GAP + half_span(entry)
        while not clear(entry, x, placed):
            x -= 0.05
        left.append((entry, x))
        placed += terminals(entry, x, nmos_edge)[0]
        previous = entry
    return sorted(left + right, key=lambda item: item[1])


# DRAWING

def draw_device(tcl, entry, x, edge, drops):
    """edge is the diffusion edge that faces the tracks; drops collects (net, x, y of the via)."""
    name, cell, left, gate, right = entry
    _, width, length, kind = CELLS[cell]
    sign = -1 if kind == "p" else 1
    vias, centre = terminals(entry, x, edge)
    tcl.place(f"${cell}", x, centre)

    # strips to their jogs
    inner, outer = length / 2 + 0.03, length / 2 + 0.26
    for (net, via_x, y), strip in zip((vias[0], vias[2]), ((x - outer, x - inner), (x + inner, x + outer))):
        tcl.paint("metal1", strip[0], edge - sign * 0.05, strip[1], y + sign * 0.16)
        tcl.paint("metal1", min(via_x, strip[0]), y - 0.16, max(via_x, strip[1]), y + 0.16)

    # VIAS
    for net, via_x, y in vias:
        tcl.via1(via_x, y)
        drops.append((net, via_x, y))


def draw_tap(tcl, x, edge, drops):
    [(net, via_x, y)], _ = terminals(None, x, edge)
    kind = "n" if net == "VDD" else "p"
    tcl.tap(x - 0.25, y - 0.6, kind)
    tcl.via1(via_x, y)
    drops.append((net, via_x, y))


def build(tcl):
    pmos = place_pmos()
    pair_x = [x for entry, x in pmos if entry is not None and entry[1] == "p_pair" and entry[2] != "VDD"]
    axis = (min(pair_x) + max(pair_x)) / 2
    AXIS[0] = axis
    nmos_edge = track_y(NETS[-1]) - ROW_GAP
    nmos = place_nmos(pmos, axis, nmos_edge)

    tcl.add("load strongarm_comparator")
    drops = []
    for entry, x in pmos:
        if entry is None:
            draw_tap(tcl, x, 0.0, drops)
        else:
            draw_device(tcl, entry, x, 0.0, drops)
    for entry, x in nmos:
        if entry is None:
            draw_tap(tcl, x, nmos_edge, drops)
        else:
            draw_device(tcl, entry, x, nmos_edge, drops)

    # N-WELL over the whole PMOS row
    top = max(CELLS[entry[1]][1] for entry, _ in pmos if entry is not None) + 1.0
    tcl.paint("nwell", min(x for _, x in pmos) - 2.3, -0.35, max(x for _, x in pmos) + 2.3, top)

    # DROPS on met2 to each net's track, via2 onto it
    row_left = min(x for _, x in pmos + nmos) - 2.0
    row_right = max(x for _, x in pmos + nmos) + 2.0
    spans = {}
    for net, x, y in drops:
        track = track_y(net)
        tcl.paint("metal2", x - 0.1, min(y, track), x + 0.1, max(y, track))
        tcl.via2(x, track)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in PORTS:
        spans[net] = (row_left, spans[net][1])

    # MIM CAPACITORS on INN, right of the rows, bottom plates strapped to the VSS track
    cap_left = row_right + 3.0
    cap_centre_x = cap_left + PLATE_HALF_W
    middle = (track_y(NETS[0]) + track_y(NETS[-1])) / 2
    cap_ys = [middle + PLATE_HALF_H + PLATE_GAP / 2, middle - PLATE_HALF_H - PLATE_GAP / 2]
    for y in cap_ys:
        tcl.place("$cap_cell", cap_centre_x, y)
    bar_x = cap_left - 1.2
    tcl.paint("metal3", bar_x, cap_ys[1] - PLATE_HALF_H, cap_left, cap_ys[0] + PLATE_HALF_H)
    spans["VSS"] = (spans["VSS"][0], bar_x + 0.5)
    via_x = bar_x - 1.0
    spans["INN"] = (spans["INN"][0], via_x)
    tcl.via3(via_x, track_y("INN"), 0.22)
    tcl.paint("metal4", via_x - 0.22, track_y("INN") - 0.5, cap_centre_x, track_y("INN") + 0.5)
    tcl.paint("metal4", cap_centre_x - 3.0, cap_ys[1] - 4.0, cap_centre_x + 3.0, cap_ys[0] + 4.0)

    # TRACKS on met3, the shields across the whole channel
    for net, (low, high) in spans.items():
        y = track_y(net)
        tcl.paint("metal3", low - 0.2, y - 0.2, high + 0.2, y + 0.2)
    shields = [TRACK_TOP - TRACK_PITCH * index for index, net in enumerate(NETS) if net == "VSS"]
    for y in shields[:-1]:
        tcl.paint("metal3", row_left - 0.2, y - 0.2, row_right, y + 0.2)
    for y in shields:
        tcl.via2(row_left + 0.3, y)
    tcl.paint("metal2", row_left + 0.2, shields[-1], row_left + 0.4, shields[0])

    # PORTS on the left ends of their tracks, in the schematic's order
    for index, net in enumerate(PORTS, start=1):
        y = track_y(net)
        tcl.label(net, "metal3", row_left - 0.2, y - 0.2, row_left + 0.8, y + 0.2, index)

    return {"pmos": [(entry[0] if entry else "tap", round(x, 3)) for entry, x in pmos],
            "nmos": [(entry[0] if entry else "tap", round(x, 3)) for entry, x in nmos],
            "axis_um": round(axis, 3)}


def main():
    folder = fresh_folder("strongarm_comparator")
    tcl = Tcl()
    tcl.add("snap internal")
    tcl.add("drc off")
    for variable, (model, width, length, kind) in CELLS.items():
        top = 1 if kind == "p" else 0
        device(tcl, f"sa_scratch_{variable}", variable, model, width, length, top, 1 - top)
    tcl.add("load sa_scratch_cap")
    tcl.add("box values 0 0 0 0")
    tcl.add("set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]")
    tcl.add("dict set p w 30")
    tcl.add("dict set p l 16.5")
    tcl.add("magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap_cell {*}$p")
    tcl.add("set cap_cell [lindex [cellname list children sa_scratch_cap] 0]")
    facts = build(tcl)

    run_magic("strongarm_comparator", tcl)
    with open(os.path.join(folder, "strongarm_comparator.json"), "w") as handle:
        json.dump(facts, handle, indent=1)


if __name__ == "__main__":
    main()
