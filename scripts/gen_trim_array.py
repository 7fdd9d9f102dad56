#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from xschem_writer import Schematic, save  # noqa: E402

REFERENCE_CURRENT = 16 * 1.961         # uA through the 16 reference units at code 14
STEP = REFERENCE_CURRENT / 70           # 0.448 uA, 1.43 % of full scale
STEP_W, SINK_L = 2.0, 4
IREF_STEPS = 10.0 / STEP                # 22.3 steps make the 10 uA diode
FIXED_STEPS = 55.5
BITS = 5
IBO_STEPS = 5.0 / STEP
IBC_STEPS = 4.0 / STEP
SWITCH_W, SWITCH_L = 0.42, 0.15
PASS_W = 1.0                            # nfet_01v8_lvt pass device, L=SWITCH_L


def fingers(steps):
    return max(1, round(steps * STEP_W / 4))  # fingers near 4 um wide


def sink(sch, name, x, y, steps, drain, gate, reason=None):
    width = round(steps * STEP_W, 3)
    sch.mos("nfet_01v8", name, x, y, width, SINK_L, drain, gate, "VSS", "VSS", fingers=fingers(steps), reason=reason)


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

    sch.text(0, -340, "SINKS: nfet_01v8 L=4, one step W=2 (0.448 uA); long L keeps the output conductance and mismatch low")
    sch.text(0, -310, "Cells switch their gates, not their drains, so ITRIM keeps saturation with 0.15 V on VBP")

    # REFERENCE DIODE
    sch.mos("nfet_01v8", "MD", 0, 0, round(IREF_STEPS * STEP_W, 3), SINK_L, "IREF", "IREF", "VSS", "VSS",
            fingers=fingers(IREF_STEPS), reason="22.3 steps, so 10 uA sets the step")

    # FIXED PART
    sink(sch, "MF", 600, 0, FIXED_STEPS, "ITRIM", "IREF", reason="55.5 steps, the part that no code removes")

    # HALF STEP, OFF DURING THE SEARCH
    inverter(sch, 5, 0, 300, "SEARCH", "SEARCH_B")
    gate_switch(sch, 5, 300, 300, "GH", "SEARCH_B", "SEARCH")
    sch.mos("nfet_01v8", "MH", 600, 300, 0.5 * STEP_W, SINK_L * 1.0, "ITRIM", "GH", "VSS", "VSS",
            reason="half step so the search rounds to the nearest code")

    # BINARY CELLS
    for bit in range(BITS):
        y = 600 + 300 * bit
        inverter(sch, bit, 0, y, f"TRIM{bit}", f"TRIM{bit}_B")
        gate_switch(sch, bit, 300, y, f"G{bit}", f"TRIM{bit}", f"TRIM{bit}_B")
        sink(sch, f"MT{bit}", 600, y, 2 ** bit, "ITRIM", f"G{bit}", reason=f"{2 ** bit} steps")

    # FIXED BIASES
    sink(sch, "MBO", 900, 0, IBO_STEPS, "IBO", "IREF", reason="5 uA for the OTA")
    sink(sch, "MBC", 900, 300, IBC_STEPS, "IBC", "IREF", reason="4 uA for the VBC diode")
    return sch


def main():
    save(build(), "trim_array")


if __name__ == "__main__":
    main()
