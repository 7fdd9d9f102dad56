#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from xschem_writer import Schematic, save  # noqa: E402

UNARY = 15
BINARY_WEIGHTS = [1, 2, 4, 8]           # S15..S18 are bits 0..3
CENTRE_SEGMENT = 7                      # its cascode node is XA
UNIT_W, UNIT_L = 5, 6                   # pfet_01v8
CASCODE_W, CASCODE_L = 10, 2.5          # pfet_01v8_lvt, per unit
REFERENCE_UNITS = 16                    # twice the unit gm of 8, so VBP settles within a trim trial


def weights():
    return [16] * UNARY + BINARY_WEIGHTS


def source_node(segment):
    return "XA" if segment == CENTRE_SEGMENT else f"X{segment}"


def build():
    sch = Schematic("scripts/gen_unit_array.py")
    for port, direction in (("VDD", "inout"), ("VBP", "inout"), ("VREG", "in"), ("IBC", "inout"),
                            ("XR", "out"), ("XA", "out")):
        sch.port(port, direction)
    for segment in range(len(weights())):
        sch.port(f"CD{segment}", "out")

    sch.text(0, -340, "UNIT SOURCES: pfet_01v8 W=5 L=6, 30 um2 for 1 % current spread, VSG-Vth near 0.24 V at 1.961 uA")
    sch.text(0, -310, "CASCODES: pfet_01v8_lvt W=10 L=2.5 per unit, 25 um2 a unit for the X-node spread, Vdsat near 0.14 V")

    # UNIT SOURCES
    unit = 0
    for segment, weight in enumerate(weights()):
        for _ in range(weight):
            x, y = 200 * (unit % 32), 200 * (unit // 32)
            sch.mos("pfet_01v8", f"MU{unit}", x, y, UNIT_W, UNIT_L, source_node(segment), "VBP", "VDD", "VDD")
            unit += 1

    # REFERENCE AND SPARE
    row = 200 * (unit // 32 + 1)
    for index in range(REFERENCE_UNITS):
        sch.mos("pfet_01v8", f"MR{index}", 200 * index, row, UNIT_W, UNIT_L, "XR", "VBP", "VDD", "VDD",
                reason="reference unit, same as the array" if index == 0 else None)
    sch.mos("pfet_01v8", "MSPARE", 200 * REFERENCE_UNITS, row, UNIT_W, UNIT_L, "VDD", "VDD", "VDD", "VDD",
            reason="spare unit, off, keeps the matrix full")

    # SEGMENT CASCODES
    row += 300
    for segment, weight in enumerate(weights()):
        sch.mos("pfet_01v8_lvt", f"MC{segment}", 250 * segment, row, CASCODE_W * weight, CASCODE_L,
                f"CD{segment}", "IBC", source_node(segment), "VDD", fingers=weight)

    # REFERENCE CASCODE
    row += 300
    sch.mos("pfet_01v8_lvt", "MCR", 0, row, CASCODE_W * REFERENCE_UNITS, CASCODE_L, "VBP", "VREG", "XR", "XR",
            fingers=REFERENCE_UNITS,
            reason="one unit cascode for each reference unit; own n-well on XR drops body effect, so VREG keeps 0.1 V above the OTA floor at ss_cold")

    # VBC DIODE
    sch.mos("pfet_01v8_lvt", "MBC", 400, row, 1.5, 4, "IBC", "IBC", "VDD", "VDD",
            reason="weak LVT diode at 4 uA puts X about Vdsat + 0.13 V below VDD and tracks the cascode threshold")
    return sch


def main():
    save(build(), "unit_array")


if __name__ == "__main__":
    main()
