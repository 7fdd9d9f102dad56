#!/usr/bin/env python3
import json
import os

from drawing import Tcl, device, fresh_folder, run_magic

# CELL PITCH (um)
CELL_W = 7.6
ROW_H = 16.88
REF_ROW_H = 19.48                # 1.25 below and 1.35 inside for the XR n-well gaps
REF_SHIFT_CASCODE = 1.25
REF_SHIFT_SOURCE = 2.6

# DEVICE CENTRES inside a cell
SOURCE_X, SOURCE_Y = 3.8, 13.865   # pfet_01v8 W=5 L=6, gate contact on top
CASCODE_X, CASCODE_Y = 5.9, 5.405  # pfet_01v8_lvt W=10 L=2.5, gate contact at the bottom

# NET HEIGHTS inside a cell (centres of met2 runs)
Y_VBP = 16.53
Y_IBC = 0.26
Y_VDD = 13.5
Y_XTAB = 8.5
Y_CDTAB = 2.5

TRACK0, TRACK_PITCH, TRACKS = 0.5, 0.7, 10
CHANNEL_PITCH = 0.8

UNARY = 15
ROWS_A = (0, 3, 5, 6)    # quadrant rows counted from the outer edge; same mean and mean square
ROWS_B = (1, 2, 4, 7)    # distance to the centre as ROWS_A
BINARY_ROWS = {1: 18, 4: 18, 2: 17}
SPARE = "spare"


# PLACEMENT

def turn_on_order():
    """Quadrant column of each unary segment S0..S14, chosen so that a quadratic gradient across
    the columns leaves the smallest running error, endpoint fit, in the decoder's turn-on order."""
    slots = [q for q in range(7) for _ in range(2)] + [7]
    errors = {q: (7.5 - q) ** 2 for q in range(8)}
    mean = sum(errors[q] for q in slots) / len(slots)
    order, running = [], 0.0
    while slots:
        best = min(slots, key=lambda q: (abs(running + errors[q] - mean), q))
        slots.remove(best)
        order.append(best)
        running += errors[best] - mean
    return order


def slot_table():
    """(quadrant column, 'A' or 'B') -> unary segment."""
    table = {}
    for segment, column in enumerate(turn_on_order()):
        slot = "A" if (column, "A") not in table else "B"
        table[(column, slot)] = segment
    return table


def matrix():
    """Segment of every active cell, keyed (matrix column 0..15, row 0..15 from the bottom)."""
    table = slot_table()
    cells = {}
    for column in range(16):
        right = column >= 8
        q = 15 - column if right else column
        for row in range(16):
            upper = row >= 8
            r = 15 - row if upper else row
            if q == 7 and r not in ROWS_A:
                if r == 7:
                    cells[(column, row)] = {(False, True): 16, (True, False): 16,
                                            (True, True): 15, (False, False): SPARE}[(right, upper)]
                else:
                    cells[(column, row)] = BINARY_ROWS[r]
            else:
                cells[(column, row)] = table[(q, "A" if r in ROWS_A else "B")]
    return cells


# GEOMETRY

def row_bottom(row):
    """Bottom of matrix row 0..18 (0 and 18 are dummy rows, 9 the reference row)."""
    if row <= 9:
        return row * ROW_H
    return 9 * ROW_H + REF_ROW_H + (row - 10) * ROW_H


def build_unit_cells(tcl):
    """Cells ua_seg, ua_ref, ua_dummy and ua_dummy_ref from two kit device cells."""
    for kind, shift_c, shift_s in (("seg", 0, 0), ("ref", REF_SHIFT_CASCODE, REF_SHIFT_SOURCE),
                                   ("dummy", 0, 0), ("dummy_ref", REF_SHIFT_CASCODE, REF_SHIFT_SOURCE)):
        tcl.add(f"load ua_{kind}")
        tcl.place("$source_cell", SOURCE_X, SOURCE_Y + shift_s)
        tcl.place("$cascode_cell", CASCODE_X, CASCODE_Y + shift_c)
        cascode_top = CASCODE_Y + 5.18 + shift_c
        source_bottom = SOURCE_Y - 2.68 + shift_s
        jog_low, jog_high = cascode_top + 0.15, cascode_top + 0.45

        # X NODE: source drain to cascode source
        tcl.paint("metal1", 4.39, jog_low, 7.06, jog_high)
        tcl.paint("metal1", 6.83, jog_low, 7.06, source_bottom + 0.1)
        tcl.paint("metal1", 4.39, cascode_top - 0.1, 4.62, jog_high)

        # VDD to the met2 rail
        tcl.via1(0.655, Y_VDD + shift_s)

        dummy = kind.startswith("dummy")
        reference_row = kind.endswith("ref")
        if reference_row:
            tap_x, tap_y = 2.0, 5.0 + shift_c
        else:
            tap_x, tap_y = 0.4, 5.0
        tcl.tap(tap_x, tap_y)
        if kind == "ref":
            # the reference cascode's own n-well is tied to XR
            tcl.paint("metal1", tap_x + 0.135, tap_y + 0.45, 4.62, tap_y + 0.75)
        elif reference_row:
            tcl.paint("metal1", 0.54, tap_y + 0.45, tap_x + 0.375, tap_y + 0.75)
            tcl.paint("metal1", 0.54, tap_y + 0.45, 0.77, source_bottom + 0.1)
        else:
            tcl.paint("metal1", 0.54, tap_y + 0.24, 0.77, source_bottom + 0.1)

        if dummy:
            # every terminal on VDD, so the gate lines pass over without a contact
            tcl.paint("metal1", 0.54, SOURCE_Y + shift_s + 2.2, 0.9, SOURCE_Y + shift_s + 2.755)
            tcl.paint("metal1", 0.54, jog_low, 4.39, jog_high)
            tcl.paint("metal1", 0.54, jog_low, 0.77, source_bottom + 0.1)
            bottom = CASCODE_Y - 5.255 + shift_c
            tcl.paint("metal1", 4.39, bottom, 7.41, bottom + 0.535)
        else:
            # pads for the X and CD taps
            tcl.via1(4.2, Y_XTAB + shift_c)
            tcl.paint("metal1", 4.2, Y_XTAB + shift_c - 0.16, 4.62, Y_XTAB + shift_c + 0.16)
            tcl.via1(7.31, Y_CDTAB + shift_c)
        tcl.add("save")


def gate_vias(tcl, x, y, shift_c=0.0, shift_s=0.0):
    tcl.via1(x + SOURCE_X, y + Y_VBP + shift_s)
    tcl.via1(x + CASCODE_X, y + Y_IBC + shift_c)


def build_top(tcl, cells):
    """Returns facts for the map document."""
    width = 18 * CELL_W
    top = row_bottom(18) + ROW_H
    tcl.add("load unit_array")

    # CELLS
    for row in range(19):
        y = row_bottom(row)
        for column in range(18):
            x = column * CELL_W
            m = column - 1
            edge = row in (0, 18) or column in (0, 17)
            if row == 9:
                tcl.place("ua_dummy_ref" if edge else "ua_ref", x, y)
                if not edge:
                    gate_vias(tcl, x, y, REF_SHIFT_CASCODE, REF_SHIFT_SOURCE)
                continue
            matrix_row = row - 1 if row < 9 else row - 2
            if edge or cells[(m, matrix_row)] == SPARE:
                tcl.place("ua_dummy", x, y)
            else:
                tcl.place("ua_seg", x, y)
                gate_vias(tcl, x, y)

    # N-WELLS: one on VDD, and a strip on XR under the reference cascodes
    tcl.paint("nwell", 0, 0, width, top + 4.5)
    ref_y = row_bottom(9)
    strip = (CELL_W + 1.35, ref_y + 1.3, 16 * CELL_W + 7.67, ref_y + 12.175)
    tcl.erase("nwell", strip[0] - 1.27, strip[1] - 1.27, strip[2] + 1.27, strip[3] + 1.27)
    tcl.paint("nwell", *strip)

    # EDGE STRAPS on met3 over the dummy columns
    straps = {}
    for side, x0 in (("left", 0.0), ("right", 17 * CELL_W)):
        for net, offset in (("VDD", 1.5), ("VBP", 3.5), ("IBC", 5.5)):
            centre = x0 + (offset if side == "left" else CELL_W - offset)
            straps[(side, net)] = centre
            tcl.paint("metal3", centre - 0.5, 0, centre + 0.5, top + 3.5)

    # ROW RAILS on met2
    for row in range(19):
        y = row_bottom(row)
        shift_c = REF_SHIFT_CASCODE if row == 9 else 0.0
        shift_s = REF_SHIFT_SOURCE if row == 9 else 0.0
        tcl.paint("metal2", 0, y + Y_VDD + shift_s - 0.16, width, y + Y_VDD + shift_s + 0.16)
        for side in ("left", "right"):
            tcl.via2(straps[(side, "VDD")], y + Y_VDD + shift_s)
        if row in (0, 18):
            continue
        tcl.paint("metal2", 0, y + Y_VBP + shift_s - 0.18, width, y + Y_VBP + shift_s + 0.18)
        tcl.paint("metal2", 0, y + Y_IBC + shift_c - 0.17, width, y + Y_IBC + shift_c + 0.17)
        for side in ("left", "right"):
            tcl.via2(straps[(side, "VBP")], y + Y_VBP + shift_s)
            if row != 9:
                tcl.via2(straps[(side, "IBC")], y + Y_IBC + shift_c)

    # REFERENCE ROW: XR and the cascode drains (VBP) run along the row
    tcl.paint("metal2", 0, ref_y + Y_XTAB + REF_SHIFT_CASCODE - 0.16, width, ref_y + Y_XTAB + REF_SHIFT_CASCODE + 0.16)
    tcl.paint("metal2", 0, ref_y + Y_CDTAB + REF_SHIFT_CASCODE - 0.16, width, ref_y + Y_CDTAB + REF_SHIFT_CASCODE + 0.16)
    for side in ("left", "right"):
        tcl.via2(straps[(side, "VBP")], ref_y + Y_CDTAB + REF_SHIFT_CASCODE)

    # COLUMN TRUNKS on met3, taps on met2
    trunks = {}          # net -> list of (x, top y)
    for m in range(16):
        x0 = (m + 1) * CELL_W
        nets = []
        for row in range(16):
            segment = cells[(m, row)]
            if segment == SPARE:
                continue
            for net in ((f"CD{segment}",) if segment == 15 else (f"X{segment}", f"CD{segment}")):
                if net not in nets:
                    nets.append(net)
        nets.sort(key=lambda n: (int(n.lstrip("XCD")), n[0] == "C"))
        assert len(nets) <= TRACKS, nets
        # trunks spread over the column's track slots, because their side coupling sets the CD load
        slots = [round(index * (TRACKS - 1) / max(len(nets) - 1, 1)) for index in range(len(nets))]
        xs = {net: x0 + TRACK0 + TRACK_PITCH * slot for net, slot in zip(nets, slots)}
        highest = {}
        for row in range(16):
            segment = cells[(m, row)]
            if segment == SPARE:
                continue
            y = row_bottom(row + 1 if row < 8 else row + 2)
            for net, tab_y, via_x in ((f"X{segment}", Y_XTAB, 4.2), (f"CD{segment}", Y_CDTAB, 7.31)):
                if net not in xs:
                    continue
                track = xs[net]
                tcl.paint("metal2", min(track - 0.185, x0 + via_x), y + tab_y - 0.16,
                          max(track + 0.185, x0 + via_x), y + tab_y + 0.16)
                tcl.via2(track, y + tab_y)
                highest[net] = max(highest.get(net, 0.0), y + tab_y + 0.165)
        for net, x in xs.items():
            trunks.setdefault(net, []).append((x, highest[net]))

    # BOTTOM CHANNEL: met2 lines join each net's columns; CD leaves at the bottom edge
    joined = sorted((n for n in trunks if len(trunks[n]) > 1),
                    key=lambda n: (n[0] == "C", int(n.lstrip("XCD"))))
    line_y = {net: -1.2 - CHANNEL_PITCH * index for index, net in enumerate(joined)}
    bottom = -1.2 - CHANNEL_PITCH * len(joined) - 0.5
    for net, places in trunks.items():
        exits = net.startswith("CD")
        exit_x = min(x for x, _ in places)
        for x, high in places:
            low = bottom if exits and x == exit_x else line_y[net] - 0.2
            tcl.paint("metal3", x - 0.15, low, x + 0.15, high)
            if net in line_y:
                tcl.via2(x, line_y[net])
        if net in line_y:
            xs = [x for x, _ in places]
            tcl.paint("metal2", min(xs) - 0.2, line_y[net] - 0.2, max(xs) + 0.2, line_y[net] + 0.2)

    # VBC DIODE above the top dummy row, left edge
    diode_x, diode_y = 3.8, top + 2.5
    tcl.place("$diode_cell", diode_x, diode_y)
    tcl.paint("metal1", diode_x + 1.9, diode_y + 0.45, diode_x + 2.26, diode_y + 1.005)
    tcl.via1(diode_x + 2.1, diode_y)
    tcl.paint("metal2", straps[("left", "IBC")], diode_y - 0.16, diode_x + 2.1, diode_y + 0.16)
    tcl.via2(straps[("left", "IBC")], diode_y)
    tcl.via1(diode_x - 2.1, diode_y)
    tcl.paint("metal2", straps[("left", "VDD")], diode_y - 0.16, diode_x - 2.1, diode_y + 0.16)
    tcl.via2(straps[("left", "VDD")], diode_y)

    # PORTS, in the schematic's order
    x_left = straps[("left", "VDD")]
    tcl.label("VDD", "metal3", x_left - 0.5, 1.0, x_left + 0.5, 2.0, 1)
    x_left = straps[("left", "VBP")]
    tcl.label("VBP", "metal3", x_left - 0.5, 1.0, x_left + 0.5, 2.0, 2)
    tcl.label("VREG", "metal2", 0.1, ref_y + Y_IBC + REF_SHIFT_CASCODE - 0.17, 0.9,
              ref_y + Y_IBC + REF_SHIFT_CASCODE + 0.17, 3)
    x_left = straps[("left", "IBC")]
    tcl.label("IBC", "metal3", x_left - 0.5, 1.0, x_left + 0.5, 2.0, 4)
    tcl.label("XR", "metal2", 0.1, ref_y + Y_XTAB + REF_SHIFT_CASCODE - 0.16, 0.9,
              ref_y + Y_XTAB + REF_SHIFT_CASCODE + 0.16, 5)
    xa = min(x for x, _ in trunks["X7"])
    tcl.label("XA", "metal2", xa - 0.2, line_y["X7"] - 0.2, xa + 0.2, line_y["X7"] + 0.2, 6)
    for segment in range(19):
        x = min(x for x, _ in trunks[f"CD{segment}"])
        tcl.label(f"CD{segment}", "metal3", x - 0.15, bottom, x + 0.15, bottom + 0.5, 7 + segment)

    return {"width_um": width, "height_um": top + 4.5 - bottom, "bottom_um": bottom, "top_um": top + 4.5,
            "order": turn_on_order()}


def main():
    folder = fresh_folder("unit_array")
    cells = matrix()
    tcl = Tcl()
    tcl.add("snap internal")
    tcl.add("drc off")
    device(tcl, "ua_scratch_source", "source_cell", "sky130_fd_pr__pfet_01v8", 5, 6, 1, 0)
    device(tcl, "ua_scratch_cascode", "cascode_cell", "sky130_fd_pr__pfet_01v8_lvt", 10, 2.5, 0, 1)
    device(tcl, "ua_scratch_diode", "diode_cell", "sky130_fd_pr__pfet_01v8_lvt", 1.5, 4, 1, 0)
    build_unit_cells(tcl)
    facts = build_top(tcl, cells)

    run_magic("unit_array", tcl)

    grid = [["D"] * 18 for _ in range(19)]
    for (m, row), segment in cells.items():
        line = 18 - (row + 1 if row < 8 else row + 2)
        grid[line][m + 1] = "sp" if segment == SPARE else str(segment)
    for m in range(16):
        grid[9][m + 1] = "R"
    facts["grid"] = grid
    with open(os.path.join(folder, "unit_array.json"), "w") as handle:
        json.dump(facts, handle, indent=1)


if __name__ == "__main__":
    main()
