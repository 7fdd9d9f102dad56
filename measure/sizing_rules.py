import json
import math
from dataclasses import dataclass

SATURATION_MIN_MV = 50.0
# 0.2 V of overdrive keeps the unit current spread within 1 % (2 sigma_VT / Vov, 30 um2 unit)
OVERDRIVE_MIN_MV = 200.0
DRAIN_DIFFERENCE_MAX_MV = 10.0
BIAS_SATURATION_MIN_MV = 0.0

# full counts of the array at full scale
UNITS = 255
REFERENCE_UNITS = 16
SEGMENTS = 19


@dataclass
class Device:
    """A kit MOSFET as listed: its channel nets in the listed order, which need not be drain first."""
    name: str
    device: str
    drain: str
    gate: str
    source: str
    bulk: str
    vth: float
    vdsat: float

    @property
    def label(self):
        name = self.name[2:] if self.name.startswith("m.") else self.name
        return name.rsplit(".msky130_fd_pr__", 1)[0]

    @property
    def is_pmos(self):
        return self.device.startswith("pfet")


@dataclass
class Biased:
    """A device with its role, its source taken as the channel net nearer its own rail, and its
    gate-source and drain-source voltages from the node voltages."""
    device: Device
    role: str
    drain: str
    source: str
    vgs: float
    vds: float

    @property
    def label(self):
        return self.device.label

    @property
    def saturation_mv(self):
        return 1000.0 * (abs(self.vds) - abs(self.device.vdsat))

    @property
    def overdrive_mv(self):
        return 1000.0 * (abs(self.vgs) - abs(self.device.vth))


def base(net):
    return net.rsplit(".", 1)[-1].lower()


def level(voltages, net):
    key = f"v({net})"
    if key not in voltages:
        raise KeyError(f"no voltage for net {net} in the operating point")
    return voltages[key]


def orient(device, voltages):
    """Drain and source of a device from its unordered channel nets: a PMOS source is the
    terminal at the higher voltage, an NMOS source the one at the lower."""
    first, second = device.drain, device.source
    higher = level(voltages, first) >= level(voltages, second)
    if higher == device.is_pmos:
        return second, first
    return first, second


# Roles come from terminal nets rather than instance names or terminal order, so an extracted
# and renumbered array, whose source and drain may be listed either way, reads as the schematic.
def role_of(device):
    """Role of a device in the rules, or None for devices the rules leave alone."""
    gate = base(device.gate)
    channel = {base(device.drain), base(device.source)}
    if device.device == "pfet_01v8" and gate == "vbp" and "vdd" in channel and channel != {"vdd"}:
        return "reference" if "xr" in channel else "unit"
    if device.device == "pfet_01v8_lvt" and gate in ("vbc", "vreg") and "vdd" not in channel:
        return "cascode"
    if "vreg" in channel:
        return "ota_output"
    if device.device.startswith("nfet") and channel & {"vbp", "ibo", "vbc"}:
        return "sink"
    return None


def bias(device, role, voltages):
    drain, source = orient(device, voltages)
    source_level = level(voltages, source)
    return Biased(device, role, drain, source,
                  level(voltages, device.gate) - source_level,
                  level(voltages, drain) - source_level)


@dataclass
class Violation:
    device: str
    role: str
    rule: str
    value_mv: float
    limit_mv: float

    def __str__(self):
        return (f"{self.device} ({self.role}): {self.rule} {self.value_mv:.1f} mV against "
                f"{self.limit_mv:.0f} mV")


def evaluate(devices, voltages):
    """Figures and violations of one full-scale operating point."""
    roles = {}
    for device in devices:
        role = role_of(device)
        if role:
            biased = bias(device, role, voltages)
            # an off sink carries no current and has no saturation to keep
            if role == "sink" and biased.overdrive_mv <= 0:
                continue
            roles.setdefault(role, []).append(biased)
    for needed in ("unit", "reference", "cascode"):
        if not roles.get(needed):
            raise ValueError(f"no {needed} device found by its nets")

    violations = []
    for role in ("unit", "reference", "cascode"):
        for device in roles[role]:
            if device.saturation_mv < SATURATION_MIN_MV:
                violations.append(Violation(device.label, role, "saturation margin",
                                            device.saturation_mv, SATURATION_MIN_MV))
    for role in ("unit", "reference"):
        for device in roles[role]:
            if device.overdrive_mv < OVERDRIVE_MIN_MV:
                violations.append(Violation(device.label, role, "mirror overdrive",
                                            device.overdrive_mv, OVERDRIVE_MIN_MV))
    for role in ("ota_output", "sink"):
        for device in roles.get(role, []):
            if device.saturation_mv < BIAS_SATURATION_MIN_MV:
                violations.append(Violation(device.label, role, "saturation margin",
                                            device.saturation_mv, BIAS_SATURATION_MIN_MV))

    reference_nets = {device.drain for device in roles["reference"]}
    if len(reference_nets) != 1:
        raise ValueError(f"the reference units drain into {len(reference_nets)} nets, not one")
    reference_level = level(voltages, reference_nets.pop())
    differences = {}
    for device in roles["unit"]:
        differences[device.drain] = 1000.0 * (level(voltages, device.drain) - reference_level)
    worst_net = max(differences, key=lambda net: abs(differences[net]))
    for net, difference in differences.items():
        if abs(difference) > DRAIN_DIFFERENCE_MAX_MV:
            violations.append(Violation(net, "unit drain", "drain difference to XR",
                                        difference, DRAIN_DIFFERENCE_MAX_MV))

    checked = roles["unit"] + roles["reference"] + roles["cascode"]
    overdrive = roles["unit"] + roles["reference"]
    return {
        "sat_margin_mv": min(device.saturation_mv for device in checked),
        "sat_margin_device": min(checked, key=lambda device: device.saturation_mv).label,
        "mirror_overdrive_mv": min(device.overdrive_mv for device in overdrive),
        "drain_difference_mv": abs(differences[worst_net]),
        "drain_difference_net": worst_net,
        "drain_differences_mv": differences,
        "violations": violations,
        "counts": {role: len(members) for role, members in roles.items()},
        "segment_nets": len(differences),
    }


def require_full_array(report, units=UNITS, references=REFERENCE_UNITS, segments=SEGMENTS):
    """Fail unless every unit, reference unit and segment drain net was found by its nets."""
    found = (report["counts"].get("unit", 0), report["counts"].get("reference", 0), report["segment_nets"])
    if found != (units, references, segments):
        raise ValueError(f"found {found[0]} units, {found[1]} reference units and {found[2]} segment "
                         f"drain nets, not {units}, {references} and {segments}")


def load(device_map_path, raw_path):
    """Devices with their threshold and saturation voltage, and the probed node voltages, from
    probe_list's files."""
    from measure import read_raw

    with open(device_map_path) as handle:
        probe_map = json.load(handle)
    entries, nets = probe_map["devices"], probe_map["nets"]
    traces = read_raw(raw_path, ["vth", "vdsat", "levels"], time=False)

    def column(trace, count):
        values = traces[trace]
        if len(values) < count:
            raise ValueError(f"{raw_path}: {trace} holds {len(values)} values, not {count}")
        if not all(math.isfinite(v) for v in values[:count]):
            raise ValueError(f"{raw_path}: {trace} holds a value that is not a number")
        return values

    columns = {p: column(p, len(entries)) for p in ("vth", "vdsat")}
    levels = column("levels", len(nets))
    devices = []
    for index, entry in enumerate(entries):
        devices.append(Device(entry["name"], entry["device"], entry["drain"], entry["gate"],
                              entry["source"], entry["bulk"], columns["vth"][index], columns["vdsat"][index]))
    voltages = {f"v({net})": levels[index] for index, net in enumerate(nets)}
    return devices, voltages
