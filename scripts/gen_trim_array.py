#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from xschem_writer import Schematic, save  # noqa: E402

NOMINAL_CODE = 13                       # reset code, nominal full scale
NOMINAL_STEPS = 64
REFERENCE_CURRENT = 16 * 1.961         # uA through the 16 reference units at the nominal code
STEP = REFERENCE_CURRENT / NOMINAL_STEPS  # 0.490 uA, 1.56 % of full scale
SINK_W, SINK_L = 4, 4                   # one finger, two steps
FIXED_STEPS = NOMINAL_STEPS - NOMINAL_CODE - 0.5
BITS = 5
LOGIC_L = 0.35                          # control gates, long enough to keep their leakage low at ff_hot
SWITCH_W, SWITCH_L = 0.42, 0.15
PASS_W = 1.0                            # nfet_01v8_lvt cell pass device, L=SWITCH_L
LINE_PASS_W = 4.0                       # nfet_01v8_lvt from IREF to the sink gate line
HOLD_W, HOLD_L, HOLD_FINGERS = 72, 0.25, 8
START_COPIES = 8                        # VBC start path, copies of the VBC diode and its sink
VBC_DIODE_W, VBC_DIODE_L = 1.5, 4       # the VBC diode inside unit_array
ROW = 300
PITCH = 150


def half_steps(current):
    return round(2 * current / STEP) / 2


class Rows:
    """Places each group of devices on a row of its own."""

    def __init__(self):
        self.y = -ROW

    def next(self):
        self.y += ROW
        return self.y


def fingers(sch, name, x, y, count, drain, gate, reason=None):
    # One instance per finger: the kit model gives a finger of an nf > 1 device 6 % (tt) to 11 %
    # (ss_cold) more current than a lone finger, and the stacks can only be built of lone fingers.
    for index in range(count):
        sch.mos("nfet_01v8", f"{name}{index}", x + PITCH * index, y, SINK_W, SINK_L, drain, gate, "VSS", "VSS",
                reason=reason if index == 0 else None)
    return x + PITCH * count


def stack(sch, name, x, y, count, drain, gate, reason=None):
    # A half step or a single step is a stack of four or two fingers in series, because a narrower
    # finger carries less current than its width says (a 2 um finger 0.85 and a 1 um finger 0.68
    # of its share).
    nodes = [drain] + [f"{name}_{index}" for index in range(1, count)] + ["VSS"]
    for index in range(count):
        sch.mos("nfet_01v8", f"{name}{index}", x + PITCH * index, y, SINK_W, SINK_L, nodes[index], gate,
                nodes[index + 1], "VSS", reason=reason if index == 0 else None)
    return x + PITCH * count


def sink(sch, name, x, y, steps, drain, gate, reason=None):
    whole = int(steps // 2)
    rest = steps - 2 * whole
    x = fingers(sch, name, x, y, whole, drain, gate, reason)
    if rest:
        x = stack(sch, f"{name}S", x, y, {0.5: 4, 1.0: 2}[rest], drain, gate)
    return x


def gate_switch(sch, name, x, y, cell_gate, enable, enable_bar):
    # The pass device joins the cell gate to the sink gate line and the pull-down turns the cell off.
    # The pass device is LVT because a standard one, passing 0.67 V at ss_cold with its gate at
    # VDD, barely conducts and left the cell gates settling for microseconds.
    sch.mos("nfet_01v8_lvt", f"MP{name}", x, y, PASS_W, SWITCH_L, "NG", enable, cell_gate, "VSS")
    sch.mos("nfet_01v8", f"MO{name}", x + PITCH, y, SWITCH_W, SWITCH_L, cell_gate, enable_bar, "VSS", "VSS")


def inverter(sch, name, x, y, source, output):
    sch.mos("pfet_01v8", f"MIP{name}", x, y, 0.84, LOGIC_L, output, source, "VDD", "VDD")
    sch.mos("nfet_01v8", f"MIN{name}", x + PITCH, y, SWITCH_W, LOGIC_L, output, source, "VSS", "VSS")


def nor(sch, name, x, y, first, second, output):
    sch.mos("pfet_01v8", f"MNP{name}A", x, y, 1.68, LOGIC_L, f"{name}_S", first, "VDD", "VDD")
    sch.mos("pfet_01v8", f"MNP{name}B", x + PITCH, y, 1.68, LOGIC_L, output, second, f"{name}_S", "VDD")
    sch.mos("nfet_01v8", f"MNN{name}A", x + 2 * PITCH, y, SWITCH_W, LOGIC_L, output, first, "VSS", "VSS")
    sch.mos("nfet_01v8", f"MNN{name}B", x + 3 * PITCH, y, SWITCH_W, LOGIC_L, output, second, "VSS", "VSS")


def build():
    sch = Schematic("scripts/gen_trim_array.py")
    ports = [("VDD", "inout"), ("VSS", "inout"), ("IREF", "inout")]
    ports += [(f"TRIM{bit}", "in") for bit in range(BITS)]
    ports += [("TRIAL", "in"), ("PD", "in"), ("HOLD", "in"), ("ITRIM", "inout"), ("IBO", "inout"), ("IBC", "inout")]
    for name, direction in ports:
        sch.port(name, direction)

    sch.text(0, -340, "SINKS: identical nfet_01v8 W=4 L=4 fingers of two steps (0.490 uA a step); long L keeps the output conductance and mismatch low")
    sch.text(0, -310, "Cells switch their gates, not their drains, so ITRIM keeps saturation with 0.15 V on VBP")
    rows = Rows()

    # CONTROLS
    y = rows.next()
    inverter(sch, "PD", 0, y, "PD", "PD_B")
    inverter(sch, "HOLD", 2 * PITCH, y, "HOLD", "HOLD_B")
    nor(sch, "REL", 4 * PITCH, y, "HOLD", "PD", "RELEASE")

    # REFERENCE DIODE
    sink(sch, "MD", 0, rows.next(), half_steps(10.0), "IREF", "IREF", reason="20.5 steps, so 10 uA sets the step")

    # SINK GATE LINE
    # The sinks take their gates from NG, not from IREF, so power-down can pull them low while the
    # diode keeps carrying the user's reference. The pass device is wide to keep NG and IREF one
    # node for the gate charge of a cell that turns on.
    y = rows.next()
    sch.mos("nfet_01v8_lvt", "MLP", 0, y, LINE_PASS_W, SWITCH_L, "IREF", "PD_B", "NG", "VSS")
    sch.mos("nfet_01v8", "MLO", PITCH, y, SWITCH_W, SWITCH_L, "NG", "PD", "VSS", "VSS")

    # FIXED PART
    sink(sch, "MF", 0, rows.next(), FIXED_STEPS, "ITRIM", "NG", reason="50.5 steps, the part that no code removes")

    # HALF STEP, OFF IN A TRIAL
    y = rows.next()
    inverter(sch, "H", 0, y, "TRIAL", "TRIAL_B")
    gate_switch(sch, "H", 2 * PITCH, y, "GH", "TRIAL_B", "TRIAL")
    stack(sch, "MH", 4 * PITCH, y, 4, "ITRIM", "GH", reason="half step so the search rounds to the nearest code")

    # BINARY CELLS
    for bit in range(BITS):
        y = rows.next()
        inverter(sch, bit, 0, y, f"TRIM{bit}", f"TRIM{bit}_B")
        gate_switch(sch, bit, 2 * PITCH, y, f"G{bit}", f"TRIM{bit}", f"TRIM{bit}_B")
        sink(sch, f"MT{bit}", 4 * PITCH, y, 2 ** bit, "ITRIM", f"G{bit}", reason=f"{2 ** bit} steps")

    # FIXED BIASES
    sink(sch, "MBO", 0, rows.next(), half_steps(5.0), "IBO", "NG", reason="5 uA for the OTA")
    sink(sch, "MBC", 0, rows.next(), half_steps(4.0), "IBC", "NG", reason="4 uA for the VBC diode")

    # VBP HOLD
    # Holds ITRIM within 4 mV of VDD against 39 uA (code 31) at ss_cold, so no unit conducts while
    # the bias comes up. L=0.25 because at L=0.15 the switch, off, leaked 0.4 uA of ITRIM at ff_hot.
    sch.mos("pfet_01v8", "MHU", 0, rows.next(), HOLD_W, HOLD_L, "ITRIM", "RELEASE", "VDD", "VDD",
            fingers=HOLD_FINGERS, reason="ITRIM pulled to VDD while HOLD or PD is high")

    # VBC START PATH
    # While HOLD is high, eight copies of the VBC diode with eight copies of its sink join IBC. The
    # current density is that of the VBC diode alone, so VBC comes down nine times faster to its
    # final level, and the copies part from IBC when HOLD falls. The copies are lone fingers like
    # the VBC diode, because the kit model gives an nf > 1 pfet_01v8_lvt less current a finger.
    y = rows.next()
    for index in range(START_COPIES):
        sch.mos("pfet_01v8_lvt", f"MSD{index}", PITCH * index, y, VBC_DIODE_W, VBC_DIODE_L, "VBCS", "VBCS",
                "VDD", "VDD", reason="copy of the VBC diode" if index == 0 else None)
    y = rows.next()
    gate_switch(sch, "S", 0, y, "GS", "HOLD", "HOLD_B")
    sch.mos("nfet_01v8_lvt", "MTN", 2 * PITCH, y, 2, SWITCH_L, "IBC", "HOLD", "VBCS", "VSS",
            reason="NMOS half of the gate that joins the start path to VBC while HOLD is high")
    sch.mos("pfet_01v8", "MTP", 3 * PITCH, y, 2, 0.35, "IBC", "HOLD_B", "VBCS", "VDD",
            reason="standard pfet, so it leaks little from VBCS into VBC at ff_hot")
    sink(sch, "MS", 0, rows.next(), START_COPIES * half_steps(4.0), "VBCS", "GS", reason="copies of the IBC sink")
    return sch


def main():
    save(build(), "trim_array")


if __name__ == "__main__":
    main()
