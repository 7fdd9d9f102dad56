"""Write the routed gate-level netlist of nunitsteer_ctrl as a SPICE subcircuit of kit cells.

usage: netlist_to_spice.py NETLIST.v KIT_CELLS.spice OUT.spice
"""
import re
import sys

SUBCKT = "nunitsteer_ctrl_cells"
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT = {"1'b1": "VDD", "1'h1": "VDD", "1'b0": "VSS", "1'h0": "VSS"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = rf"{IDENTIFIER}\s*(?:\[\d+\])?"


def fail(message):
    raise SystemExit(f"netlist_to_spice: {message}")


def kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE library."""
    pins = {}
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def output_pins(pins):
    """The kit lists a cell's inputs, then its supplies, then its outputs."""
    supplies = [index for index, pin in enumerate(pins) if pin in SUPPLY]
    return set(pins[supplies[-1] + 1:]) if supplies else set()


class Nodes:
    """SPICE node names for Verilog bits: code[3] becomes code3, other symbols become _."""

    def __init__(self):
        self.names = {}
        self.taken = {"vdd": "VDD", "vss": "VSS", "0": "0"}

    def __call__(self, bit):
        bit = bit.strip()
        if bit in CONSTANT:
            return CONSTANT[bit]
        if bit in self.names:
            return self.names[bit]
        if not re.fullmatch(BIT, bit):
            fail(f"can't read the net '{bit}'")
        plain = re.sub(r"\s+", "", bit.lstrip("\\"))
        indexed = re.fullmatch(r"(.*)\[(\d+)\]", plain)
        name = indexed.group(1) + indexed.group(2) if indexed else plain
        name = re.sub(r"[^A-Za-z0-9_]", "_", name)
        # SPICE names are case-blind
        if self.taken.get(name.lower(), bit) != bit:
            fail(f"'{bit}' and '{self.taken[name.lower()]}' both become node {name}")
        self.taken[name.lower()] = bit
        self.names[bit] = name
        return name


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse(text, nodes):
    """Ports as (node, direction) in the header's order, buses MSB first; assigns; cell instances."""
    match = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        fail("no module in the netlist")
    module, header, body = match.groups()
    declared = {}
    instances = []
    aliases = []
    for statement in [part.strip() for part in body.split(";") if part.strip()]:
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            port = re.fullmatch(rf"(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?({IDENTIFIER})", statement)
            if not port:
                fail(f"can't read the declaration '{statement}'")
            direction, high, low, name = port.groups()
            declared[name.lstrip("\\")] = (direction, None if high is None else (int(high), int(low)))
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            assign = re.fullmatch(rf"assign\s+({BIT})\s*=\s*({BIT}|1'[bh][01])", statement)
            if not assign:
                fail(f"can't read '{statement}'")
            aliases.append((nodes(assign.group(1)), nodes(assign.group(2))))
        else:
            cell = re.fullmatch(rf"(\S+)\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
            if not cell:
                fail(f"can't read '{statement[:80]}'")
            master, name, connections = cell.groups()
            pins = dict((pin, net.strip()) for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections))
            instances.append((master, re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\").strip()), pins))

    ports = []
    for name in [word.strip().lstrip("\\") for word in header.split(",")]:
        if name not in declared:
            fail(f"port {name} has no direction")
        direction, bounds = declared[name]
        if bounds is None:
            ports.append((nodes(name), direction))
        else:
            high, low = bounds
            step = -1 if high >= low else 1
            ports.extend((nodes(f"{name}[{bit}]"), direction) for bit in range(high, low + step, step))
    return module, ports, aliases, instances


def resolve(aliases, fixed):
    """Join the nets that assigns alias, onto a port or a supply where the group has one."""
    parent = {}

    def find(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    for left, right in aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in fixed and right in fixed:
            fail(f"an assign joins {left} and {right}, which the subcircuit can't carry")
        keep, drop = (left, right) if left in fixed else (right, left)
        parent[drop] = keep
    return find


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__.strip())
    netlist_path, kit_path, out_path = argv[1:]
    nodes = Nodes()
    with open(netlist_path) as handle:
        module, ports, aliases, instances = parse(strip_comments(handle.read()), nodes)
    library = kit_pins(kit_path)
    find = resolve(aliases, {"VDD", "VSS"} | {name for name, _ in ports})

    lines = []
    left_out = {}
    names = set()
    for master, name, connections in instances:
        if master not in library:
            fail(f"{name}: cell {master} is not in {kit_path}")
        pins = library[master]
        # fill, tap and decap cells have no logic pin, and decaps only load the ideal supply
        if all(pin in SUPPLY for pin in pins):
            left_out[master] = left_out.get(master, 0) + 1
            continue
        unknown = set(connections) - set(pins)
        if unknown:
            fail(f"{name}: {master} has no pin {', '.join(sorted(unknown))}")
        if name.lower() in names:
            fail(f"two instances become x{name}")
        names.add(name.lower())
        outputs = output_pins(pins)
        row = []
        for pin in pins:
            if pin in SUPPLY:
                row.append(SUPPLY[pin])
            elif connections.get(pin, "") != "":
                row.append(find(nodes(connections[pin])))
            elif pin in outputs:
                row.append(f"open_{name}_{pin}")
            else:
                fail(f"{name}: input {pin} of {master} is not connected")
        lines.append(f"x{name} {' '.join(row)} {master}")

    skipped = ", ".join(f"{count} {master}" for master, count in sorted(left_out.items())) or "none"
    header = [
        f"* {SUBCKT}: {module} in kit cells, generated by scripts/netlist_to_spice.py from {netlist_path}",
        f"* {len(lines)} cells; left out for want of a logic pin: {skipped}",
        f".subckt {SUBCKT} VDD VSS {' '.join(name for name, _ in ports)}",
    ]
    with open(out_path, "w") as handle:
        handle.write("\n".join(header + lines + [f".ends {SUBCKT}", ""]))


if __name__ == "__main__":
    main(sys.argv)
