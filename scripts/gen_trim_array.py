#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from xschem_writer import Schematic, save  # noqa: E402

NOMINAL_CODE = 10                       # reset code, nominal full scale
NOMINAL_STEPS = 64
REFERENCE_CURRENT = 16 * 1.961         # uA through the 16 reference units at the nominal code
STEP = REFERENCE_CURRENT / NOMINAL_STEPS  # 0.490 uA, 1.56 % of full scale
STEP_W, SINK_L = 2.0, 4
FINGER_W = 2 * STEP_W                   # every sink is built of 4 um fingers
IREF_STEPS = 10.0 / STEP                # 20.4 steps make the 10 uA diode
FIXED_STEPS = NOMINAL_STEPS - NOMINAL_CODE - 0.5
BITS = 5
IBO_STEPS = 5.0 / STEP
IBC_STEPS = 4.0 / STEP
SWITCH_W, SWITCH_L = 0.42, 0.15
PASS_W = 1.0                            # nfet_01v8_lvt pass device, L=SWITCH_L


def fingers(steps):
    return max(1, round(steps * STEP_W / FINGER_W))


def sink(sch, name, x, y, steps, drain, gate, reason=None):
    width = round(steps * STEP_W, 3)
    sch.mos("nfet_01v8", name, x, y, width, SINK_L, drain, gate, "VSS", "VSS", fingers=fingers(steps), reason=reason)


def stack(sch, name, x, y, count, drain, gate, reason):
    # Sinks below two steps are stacks of whole fingers, because a narrower finger carries
    # less current than its width says (a 2 um finger 0.85 and a 1 um finger 0.68 of its share).
    nodes = [drain] + [f"{name}_{index}" for index in range(1, count)] + ["VSS"]
    for index in range(count):
        sch.mos("nfet_01v8", f"{name}{index}", x + 150 * index, y, FINGER_W, SINK_L, nodes[index], gate,
                nodes[index + 1], "VSS", reason=reason if index == 0 else None)


def gate_switch(sch, index, x, y, cell_gate, enable, enable_bar):
    # The pass device joins the cell gate to the mirror line and the pull-down turns the cell off.
    # The pass device is LVT because a standard one, passing 0.67 V at ss_cold with its gate at
    # VDD, barely conducts and left the cell gates settling for microseconds.
    sch.mos("nfet_01v8_lvt", f"MP{index}", x, y, PASS_W, SWITCH_L, "IREF", enable, cell_gate, "VSS")
    sch.mos("nfet_01v8", f"MO{index}", x + 150, y, SWITCH_W, SWITCH_L, cell_gate, enable_bar, "VSS", "VSS")


def inverter(sch, index, x, y, source, output):
    sch.mos("pfet_01v8", f"MIP{index}", x, y, 0.84, SWITCH_L, output, source, "VDD", "VDD")
    sch.mos("nfet_01v8", f"MIN{index}", x + 150, y, SWITCH_W, SWITCH_L, output, source, "VSS", "VSS")


def build():
    sch = Schematic("scripts/gen_trim_array.py")
    ports = [("VDD", "inout"), ("VSS", "inout"), ("IREF", "inout")]
    ports += [(f"TRIM{bit}", "in") for bit in range(BITS)]
    ports += [("SEARCH", "in"), ("ITRIM", "inout"), ("IBO", "inout"), ("IBC", "inout")]
    for name, direction in ports:
        sch.port(name, direction)

    sch.text(0, -340, "SINKS: nfet_01v8 L=4 in 4 um fingers, one step W=2 (0.490 uA); long L keeps the output conductance and mismatch low")
    sch.text(0, -310, "Cells switch their gates, not their drains, so ITRIM keeps saturation with 0.15 V on VBP")

    # REFERENCE DIODE
    sch.mos("nfet_01v8", "MD", 0, 0, round(IREF_STEPS * STEP_W, 3), SINK_L, "IREF", "IREF", "VSS", "VSS",
            fingers=fingers(IREF_STEPS), reason="20.4 steps, so 10 uA sets the step")

    # FIXED PART
    sink(sch, "MF", 600, 0, FIXED_STEPS, "ITRIM", "IREF", reason="53.5 steps, the part that no code removes")

    # HALF STEP, OFF DURING THE SEARCH
    inverter(sch, 5, 0, 300, "SEARCH", "SEARCH_B")
    gate_switch(sch, 5, 300, 300, "GH", "SEARCH_B", "SEARCH")
    stack(sch, "MH", 1200, 300, 4, "ITRIM", "GH", reason="half step so the search rounds to the nearest code")

    # BINARY CELLS
    for bit in range(BITS):
        y = 600 + 300 * bit
        inverter(sch, bit, 0, y, f"TRIM{bit}", f"TRIM{bit}_B")
        gate_switch(sch, bit, 300, y, f"G{bit}", f"TRIM{bit}", f"TRIM{bit}_B")
        if bit == 0:
            stack(sch, "MT0", 1200, y, 2, "ITRIM", "G0", reason="1 step")
        else:
            sink(sch, f"MT{bit}", 600, y, 2 ** bit, "ITRIM", f"G{bit}", reason=f"{2 ** bit} steps")

    # FIXED BIASES
    sink(sch, "MBO", 900, 0, IBO_STEPS, "IBO", "IREF", reason="5 uA for the OTA")
    sink(sch, "MBC", 900, 300, IBC_STEPS, "IBC", "IREF", reason="4 uA for the VBC diode")
    return sch


def main():
    save(build(), "trim_array")


if __name__ == "__main__":
    main()
