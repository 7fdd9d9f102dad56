#!/usr/bin/env python3
import json
import os
import subprocess
import sys

from drawing import OUT, PDK_ROOT, Tcl, device, fresh_folder, run_magic

NMOS, NMOS_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PMOS, PMOS_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

GAP = 1.0                # between device outlines in a row
TYPE_GAP = 2.0           # where the threshold implant changes
TRACK_PITCH = 0.7
TRUNK_PITCH = 1.0
CHANNEL_MARGIN = 0.6     # from a device's pins to the first track
FIRST_PMOS_ROW = 5
TAP_SPAN = 26.0          # latch-up: every diffusion within 13 um of a tap
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBO", "PD", "HOLD")


# DEVICE UNITS: (name, model, w, l, left, gate, right), one finger each

def unit(name, model, width, length, left, gate, right):
    return {"name": name, "model": model, "w": width, "l": length, "nets": (left, gate, right)}


def tap(net):
    return {"tap": net}


def input_pair(first, second):
    """One row of the input quad, D A B B A D, each half mirrored."""
    nets = {"INP": ("FOLDP", "INP"), "INN": ("FOLDN", "INN")}
    a_drain, a_gate = nets[first]
    b_drain, b_gate = nets[second]
    dummy = unit("DUMMY_IN", NMOS, 10, 5, "VSS", "VSS", "VSS")
    return [tap("VSS"), dummy,
            unit(f"M_{first}", NMOS, 10, 5, a_drain, a_gate, "TAIL"),
            unit(f"M_{second}", NMOS, 10, 5, "TAIL", b_gate, b_drain),
            unit(f"M_{second}", NMOS, 10, 5, b_drain, b_gate, "TAIL"),
            unit(f"M_{first}", NMOS, 10, 5, "TAIL", a_gate, a_drain),
            dummy, tap("VSS")]


def spread_taps(row):
    """Adds a tap wherever two taps would stand more than TAP_SPAN apart, for the latch-up rule."""
    net = row[0]["tap"]
    spread, span = [], 0.0
    for element in row:
        if "tap" in element:
            span = 0.0
        else:
            width = element["l"] + 0.6 + GAP
            if span + width > TAP_SPAN:
                spread.append(tap(net))
                span = 0.0
            span += width
        spread.append(element)
    return spread


def top_sources(order):
    cells = {"P": ("VDD", "IBO", "FOLDP"), "N": ("FOLDN", "IBO", "VDD")}
    row = [tap("VDD")]
    for side in order:
        row.append(unit(f"M_TOP{side}", PMOS_LVT, 6, 20, *cells[side]))
    row.append(unit("M_BIAS", PMOS_LVT, 6, 20, "VDD", "IBO", "IBO"))
    row.append(tap("VDD"))
    return row


def rows():
    """Device rows from the bottom up. Every gate contact faces up, every source and drain down."""
    tail = unit("M_TAIL", NMOS, 2, 4, "TAIL", "NBIAS", "VSS")
    sink_dummy = unit("DUMMY_SINK", NMOS, 3, 9, "VSS", "VSS", "VSS")
    bias = unit("M_BIAS", PMOS_LVT, 6, 20, "VDD", "IBO", "IBO")
    layout_rows = [
        # INPUT QUAD
        input_pair("INP", "INN"),
        input_pair("INN", "INP"),

        # TAIL MIRROR
        [tap("VSS"), unit("M_CASPSINK", NMOS, 2, 4, "VCP", "NBIAS", "VSS"), tail, tail, tail,
         unit("M_NBIAS", NMOS, 2, 4, "NBIAS", "NBIAS", "VSS"), tail, tail, tail, tail, tap("VSS")],

        # FOLDING SINKS as a quad, and the VCN diode
        [tap("VSS"), sink_dummy, tap("VSS"),
         unit("M_SINKP", NMOS, 3, 9, "SINKP", "MIRROR", "VSS"),
         unit("M_SINKN", NMOS, 3, 9, "VSS", "MIRROR", "SINKN"), tap("VSS"),
         unit("M_SINKN", NMOS, 3, 9, "SINKN", "MIRROR", "VSS"),
         unit("M_SINKP", NMOS, 3, 9, "VSS", "MIRROR", "SINKP"), tap("VSS"),
         sink_dummy, tap("VSS"), unit("M_CASNBIAS", NMOS, 1, 12, "VCN", "VCN", "VSS"), tap("VSS")],

        # NMOS CASCODES interdigitated, then the power-down and hold switches
        [tap("VSS"),
         unit("M_CASMIRROR", NMOS_LVT, 1, 1, "SINKP", "VCN", "MIRROR"),
         unit("M_CASOUT", NMOS_LVT, 1, 1, "SINKN", "VCN", "OUT"),
         unit("M_CASMIRROR", NMOS_LVT, 1, 1, "MIRROR", "VCN", "SINKP"),
         unit("M_CASOUT", NMOS_LVT, 1, 1, "OUT", "VCN", "SINKN"),
         unit("M_PDINVN", NMOS, 0.42, 0.5, "PDB", "PD", "VSS"),
         unit("M_PDNBIAS", NMOS, 0.42, 0.5, "NBIAS", "PD", "VSS"),
         unit("M_PDVCN", NMOS, 0.42, 0.5, "VCN", "PD", "VSS"),
         unit("M_PDMIRROR", NMOS, 0.42, 0.5, "MIRROR", "PD", "VSS"),
         unit("M_HOLD", NMOS, 2, 0.5, "OUT", "HOLD", "VSS"), tap("VSS")],

        # PMOS CASCODES, VCP diode and the power-down pull-ups
        [tap("VDD"),
         unit("M_CASP", PMOS_LVT, 4, 1, "FOLDP", "VCP", "MIRROR"),
         unit("M_CASN", PMOS_LVT, 4, 1, "OUT", "VCP", "FOLDN"),
         unit("M_CASPBIAS", PMOS, 3, 1, "VDD", "VCP", "VCP"),
         unit("M_PDINVP", PMOS, 1, 0.5, "VDD", "PD", "PDB"),
         unit("M_PDIBO", PMOS, 0.42, 0.5, "VDD", "PDB", "IBO"),
         unit("M_PDVCP", PMOS, 0.42, 0.5, "VDD", "PDB", "VCP"), tap("VDD")],

        # TOP SOURCES in a checkerboard, one IBO diode finger on each row
        top_sources("PNPNP"),
        top_sources("NPNPN"),
        [tap("VDD"), bias, bias, bias,
         unit("M_TAILREF", PMOS_LVT, 5, 20, "VDD", "IBO", "NBIAS"),
         unit("M_CASNREF", PMOS_LVT, 5, 20, "VDD", "IBO", "VCN"), tap("VDD")],
    ]
    return [spread_taps(row) for row in layout_rows]


# KIT CELL GEOMETRY, read back from a first Magic pass

def kinds(layout_rows):
    found = []
    for row in layout_rows:
        for element in row:
            if "tap" in element:
                continue
            key = (element["model"], element["w"], element["l"])
            if key not in found:
                found.append(key)
    return found


def device_tcl(tcl, index, model, width, length):
    device(tcl, f"ota_scratch_{index}", f"device_{index}", model, width, length, 1, 0)


def mim_tcl(tcl):
    tcl.add("load ota_scratch_mim")
    tcl.add("box values 0 0 0 0")
    tcl.add(f"set p [sky130::{MIM}_defaults]")
    for key, value in (("w", 20), ("l", 20)):
        tcl.add(f"dict set p {key} {value}")
    tcl.add(f"magic::gencell sky130::{MIM} mim_cell {{*}}$p")
    tcl.add("set mim_cell [lindex [cellname list children ota_scratch_mim] 0]")


def read_mag(path):
    layers, layer = {}, None
    with open(path) as handle:
        for line in handle:
            if line.startswith("<< "):
                layer = line.split()[1]
            elif line.startswith("rect ") and layer:
                layers.setdefault(layer, []).append([int(v) * 0.005 for v in line.split()[1:5]])
    return layers


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def probe(device_kinds):
    folder = os.path.join(OUT, "regulating_ota_probe")
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        os.remove(os.path.join(folder, name))
    tcl = Tcl()
    tcl.add("snap internal")
    tcl.add("drc off")
    tcl.add("set names [open names.txt w]")
    for index, (model, width, length) in enumerate(device_kinds):
        device_tcl(tcl, index, model, width, length)
        tcl.add(f'puts $names "{index} $device_{index}"')
    mim_tcl(tcl)
    tcl.add('puts $names "mim $mim_cell"')
    tcl.add("close $names")
    tcl.add("writeall force")
    tcl.add("quit -noprompt")
    with open(os.path.join(folder, "probe.tcl"), "w") as handle:
        handle.write("\n".join(tcl.lines) + "\n")
    rcfile = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "probe.tcl"],
                         cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    names_file = os.path.join(folder, "names.txt")
    if run.returncode != 0 or not os.path.exists(names_file):
        sys.exit(f"magic probe failed:\n{run.stdout}\n{run.stderr}")

    shapes = {}
    with open(names_file) as handle:
        for line in handle:
            key, cell = line.split()
            layers = read_mag(os.path.join(folder, cell + ".mag"))
            outline = bounds([b for boxes in layers.values() for b in boxes])
            if key == "mim":
                shapes["mim"] = {"outline": outline, "metal3": bounds(layers["metal3"]),
                                 "metal4": bounds(layers["metal4"])}
                continue
            channel = next(layers[name] for name in ("nmos", "pmos", "nmoslvt", "pmoslvt") if name in layers)
            contacts = layers.get("ndiffc") or layers.get("pdiffc")
            xs = sorted({round((b[0] + b[2]) / 2, 3) for b in contacts})
            gate = bounds(layers["polycont"])
            shapes[int(key)] = {"outline": outline, "channel": bounds(channel),
                                "left_x": xs[0], "right_x": xs[-1], "contact_bottom": min(b[1] for b in contacts),
                                "gate": ((gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2)}
    return shapes


# PLACEMENT AND STRAPS

def threshold_type(element):
    return None if "tap" in element else element["model"]


def place_row(tcl, row, baseline, device_kinds, shapes):
    """Places one row with its diffusions' bottom on baseline; returns pins down, pins up, top, right."""
    x, previous = 0.0, None
    down, up = [], []
    top = baseline + 1.2
    for element in row:
        kind = threshold_type(element)
        if previous and kind and kind != previous:
            x += TYPE_GAP - GAP
        if kind:
            previous = kind
        if "tap" in element:
            tcl.tap(x, baseline, "n" if element["tap"] == "VDD" else "p")
            down.append((x + 0.255, baseline + 0.5, element["tap"]))
            x += 0.5 + GAP
            continue
        index = device_kinds.index((element["model"], element["w"], element["l"]))
        shape = shapes[index]
        ox = x - shape["outline"][0]
        oy = baseline - shape["channel"][1]
        tcl.place(f"$device_{index}", ox, oy)
        left, gate, right = element["nets"]
        bottom = oy + shape["contact_bottom"] + 0.1
        down.append((ox + shape["left_x"], bottom, left))
        down.append((ox + shape["right_x"], bottom, right))
        up.append((ox + shape["gate"][0], oy + shape["gate"][1], gate))
        top = max(top, oy + shape["outline"][3])
        x += shape["outline"][2] - shape["outline"][0] + GAP
    return down, up, top, x - GAP


def channel_nets(pins):
    nets = []
    for _, _, net in sorted(pins):
        if net not in nets:
            nets.append(net)
    return nets


def build(tcl, layout_rows, device_kinds, shapes):
    """Rows from the bottom up with a strap channel under each row and one over the top row.
    Returns facts for the layout document."""
    tcl.add("load regulating_ota")

    # channel heights from a trial placement
    trial = [place_row(Tcl(), row, 0.0, device_kinds, shapes) for row in layout_rows]
    heights = []
    for index in range(len(layout_rows) + 1):
        count = len(channel_nets(trial[index - 1][1])) if index > 0 else 0
        count += len(channel_nets(trial[index][0])) if index < len(layout_rows) else 0
        heights.append(2 * CHANNEL_MARGIN + TRACK_PITCH * (count - 1))

    # ROWS
    placed, channel_bottoms, y = [], [], 0.0
    for index, row in enumerate(layout_rows):
        channel_bottoms.append(y)
        baseline = y + heights[index]
        placed.append(place_row(tcl, row, baseline, device_kinds, shapes) + (baseline,))
        y = placed[-1][2]
    channel_bottoms.append(y)
    top = y + heights[-1]
    right = max(p[3] for p in placed)

    # TRACKS: gates of the row below, then sources and drains of the row above
    tracks = []          # (net, y, pins)
    for index in range(len(layout_rows) + 1):
        y = channel_bottoms[index] + CHANNEL_MARGIN
        groups = []
        if index > 0:
            groups.append(placed[index - 1][1])
        if index < len(layout_rows):
            groups.append(placed[index][0])
        for pins in groups:
            for net in channel_nets(pins):
                tracks.append((net, y, [(px, py) for px, py, n in pins if n == net]))
                y += TRACK_PITCH

    # TRUNKS on met3 left of the rows, for nets on more than one track and for ports
    counts = {}
    for net, _, _ in tracks:
        counts[net] = counts.get(net, 0) + 1
    trunk_nets = [net for net in PORTS] + sorted(n for n in counts if counts[n] > 1 and n not in PORTS)
    trunk_x = {net: -2.0 - TRUNK_PITCH * index for index, net in enumerate(trunk_nets)}

    for net, y, pins in tracks:
        xs = [px for px, _ in pins]
        west = trunk_x[net] if net in trunk_x else min(xs)
        tcl.paint("metal2", west - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        for px, py in pins:
            if py > y:
                tcl.paint("metal1", px - 0.115, y, px + 0.115, py)
            else:
                tcl.paint("metal1", px - 0.115, py, px + 0.115, y)
            tcl.via1(px, y)
        if net in trunk_x:
            tcl.via2(trunk_x[net], y)

    # MIM right of the NMOS rows: four cells on one met3 bottom plate (VSS), top plates joined on met4 (OUT)
    well_low = placed[FIRST_PMOS_ROW][4] - 1.0
    mim = shapes["mim"]
    plate, top_plate = mim["metal3"], mim["metal4"]
    pitch_x = plate[2] - plate[0] + 2.0
    pitch_y = plate[3] - plate[1] + 2.4
    nmos_right = max(p[3] for p in placed[:FIRST_PMOS_ROW])
    mim_x = nmos_right + 4.0 - plate[0]
    mim_y = well_low - 2.0 - pitch_y - plate[3]
    for column in range(2):
        for row in range(2):
            tcl.place("$mim_cell", mim_x + column * pitch_x, mim_y + row * pitch_y)
    tcl.paint("metal3", mim_x + plate[0], mim_y + plate[1], mim_x + pitch_x + plate[2], mim_y + pitch_y + plate[3])
    strap_y = -1.5
    tcl.paint("metal3", trunk_x["VSS"] - 0.2, strap_y - 0.5, mim_x + plate[0] + 3.0, strap_y + 0.5)
    tcl.paint("metal3", mim_x + plate[0], strap_y - 0.5, mim_x + plate[0] + 3.0, mim_y + plate[1] + 1.0)
    gap_y = mim_y + plate[3] + 1.2
    tcl.paint("metal4", mim_x - 2.0, gap_y - 0.5, mim_x + pitch_x + 2.0, gap_y + 0.5)
    for column in range(2):
        x = mim_x + column * pitch_x
        tcl.paint("metal4", x - 2.0, mim_y + top_plate[3] - 0.5, x + 2.0, mim_y + pitch_y + top_plate[1] + 0.5)

    # the top plates join OUT at the east end of the output stage's channel, past M_HOLD
    out_y, out_pins = max(((y, pins) for net, y, pins in tracks if net == "OUT" and y < well_low),
                          key=lambda track: max(px for px, _ in track[1]))
    stack_x = max(px for px, _ in out_pins) + 1.5
    tcl.paint("metal2", stack_x - 1.5, out_y - 0.15, stack_x + 0.2, out_y + 0.15)
    tcl.via2(stack_x, out_y)
    tcl.via3(stack_x, out_y)
    tcl.paint("metal4", stack_x - 0.2, out_y - 0.5, mim_x + 2.0, out_y + 0.5)
    tcl.paint("metal4", mim_x - 2.0, min(out_y, mim_y + pitch_y) - 0.5, mim_x + 2.0, max(out_y, mim_y + pitch_y) + 0.5)

    # trunks
    for net, x in trunk_x.items():
        ys = [y for n, y, _ in tracks if n == net]
        low = strap_y if net == "VSS" else min(ys)
        high = max(ys)
        tcl.paint("metal3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)

    # N-WELL over the PMOS rows and their channels
    tcl.paint("nwell", -0.6, well_low, max(p[3] for p in placed[FIRST_PMOS_ROW:]) + 0.6, channel_bottoms[-1] + 0.6)

    # PORTS on the trunks
    for order, net in enumerate(PORTS, start=1):
        ys = [y for n, y, _ in tracks if n == net]
        y = max(ys)
        tcl.label(net, "metal3", trunk_x[net] - 0.2, y - 0.6, trunk_x[net] + 0.2, y, order)

    return {"trunks": trunk_nets, "left_um": min(trunk_x.values()) - 0.2, "right_um": right,
            "top_um": top, "bottom_um": strap_y - 0.5,
            "tracks": len(tracks), "rows_um": [[round(p[4], 3), round(p[2], 3)] for p in placed],
            "mim_um": [round(v, 3) for v in (mim_x + plate[0], mim_y + plate[1],
                                             mim_x + pitch_x + plate[2], mim_y + pitch_y + plate[3])]}


def main():
    layout_rows = rows()
    device_kinds = kinds(layout_rows)
    shapes = probe(device_kinds)
    folder = fresh_folder("regulating_ota")
    tcl = Tcl()
    tcl.add("snap internal")
    tcl.add("drc off")
    for index, (model, width, length) in enumerate(device_kinds):
        device_tcl(tcl, index, model, width, length)
    mim_tcl(tcl)
    facts = build(tcl, layout_rows, device_kinds, shapes)
    run_magic("regulating_ota", tcl)
    with open(os.path.join(folder, "regulating_ota.json"), "w") as handle:
        json.dump(facts, handle, indent=1)


if __name__ == "__main__":
    main()
