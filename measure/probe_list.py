"""Turn ngspice's expanded listing into probe commands for every MOSFET, and a map of their terminal nets.

Run from an ngspice control block with `shell`, then `source` the command file it writes.
"""

import json
import sys

PARAMETERS = ("vds", "vgs", "vth", "vdsat")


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
                "device": leaf[1:],
                "drain": fields[3], "gate": fields[4], "source": fields[5], "bulk": fields[6],
            })
    if not devices:
        raise ValueError(f"{path}: no kit MOSFET in the listing")
    return devices


def write_commands(devices, command_path, raw_path):
    lines = ["* device probes", ".control",
             # sourcing a file loads it as a circuit of its own, so return to the simulated one
             "setcirc 2"]
    for index, device in enumerate(devices):
        for parameter in PARAMETERS:
            lines.append(f"let d{index}_{parameter} = @{device['name']}[{parameter}]")
    lines += [f"write {raw_path}", ".endc", ""]
    with open(command_path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: probe_list.py LISTING COMMANDS MAP RAW")
    listing, commands, device_map, raw = argv[1:]
    devices = read_listing(listing)
    write_commands(devices, commands, raw)
    with open(device_map, "w") as handle:
        json.dump(devices, handle)


if __name__ == "__main__":
    main(sys.argv)
