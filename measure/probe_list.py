import json
import sys

PARAMETERS = ("vth", "vdsat")
LEVELS = ("vreg", "vbc", "vbp", "xr", "xa")


def read_listing(path):
    """MOSFETs of an `listing e` dump: name, kit device, drain, gate, source, bulk."""
    devices = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 7 or fields[1] != ":" or not fields[2].startswith("m."):
                continue
            name = fields[2]
            leaf = name.rsplit(".", 1)[-1]
            if not leaf.startswith("msky130_fd_pr__"):
                continue
            devices.append({
                "name": name,
                "device": leaf[len("msky130_fd_pr__"):],
                "drain": fields[3], "gate": fields[4], "source": fields[5], "bulk": fields[6],
            })
    if not devices:
        raise ValueError(f"{path}: no kit MOSFET in the listing")
    return devices


def probed_nets(devices):
    """Nets whose voltage the rules read: every terminal of a MOSFET that the rules may take a role
    from (gated by VBP, VBC or VREG, or with VREG, VBP, IBO or VBC on its channel), and the named levels."""
    nets = set()
    for device in devices:
        gate = device["gate"].rsplit(".", 1)[-1]
        channel = {device[terminal].rsplit(".", 1)[-1] for terminal in ("drain", "source")}
        if gate in ("vbp", "vbc", "vreg") or channel & {"vreg", "vbp", "ibo", "vbc"}:
            nets.update((device["drain"], device["gate"], device["source"]))
        for terminal in ("drain", "gate", "source"):
            base = device[terminal].rsplit(".", 1)[-1]
            if base in LEVELS or (base.startswith("cd") and base[2:].isdigit()):
                nets.add(device[terminal])
    return sorted(net for net in nets if "#" not in net and net != "0")


def write_commands(devices, nets, command_path, raw_path, plot):
    """Control lines that gather every device parameter, and the levels of `plot`, into one vector each
    in a plot of their own, and write it. Entry i of a parameter vector is device i, entry i of
    `levels` is net i."""
    size = max(len(devices), len(nets))
    lines = ["* device probes", ".control",
             # sourcing a file loads it as a circuit of its own, so return to the simulated one
             "setcirc 2",
             "setplot new"]
    for name in PARAMETERS + ("levels",):
        lines.append(f"let {name} = vector({size})")
    for index, device in enumerate(devices):
        for parameter in PARAMETERS:
            lines.append(f"let {parameter}[{index}] = @{device['name']}[{parameter}]")
    for index, net in enumerate(nets):
        lines.append(f"let levels[{index}] = {plot}.v({net})")
    lines += [f"write {raw_path} " + " ".join(PARAMETERS + ("levels",)), ".endc", ""]
    with open(command_path, "w") as handle:
        handle.write("\n".join(lines))


# The dc deck runs this through `shell` after the full-scale operating point, then sources the
# command file, because ngspice cannot save device parameters by wildcard.
def main(argv):
    if len(argv) != 6:
        raise SystemExit("usage: probe_list.py LISTING COMMANDS MAP RAW PLOT")
    listing, commands, device_map, raw, plot = argv[1:]
    devices = read_listing(listing)
    nets = probed_nets(devices)
    write_commands(devices, nets, commands, raw, plot)
    with open(device_map, "w") as handle:
        json.dump({"devices": devices, "nets": nets}, handle)


if __name__ == "__main__":
    main(sys.argv)
