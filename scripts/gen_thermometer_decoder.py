#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from xschem_writer import Schematic, save  # noqa: E402

SUPPLIES = "VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__"

# PARTIAL TERMS OF D6..D4
PARTIALS = [
    ("or2_1", "O10", "DD5", "DD4"),
    ("and2_1", "A10", "DD5", "DD4"),
    ("or2_1", "O21", "DD6", "DD5"),
    ("and2_1", "A21", "DD6", "DD5"),
    ("or2_1", "O210", "DD6", "O10"),
    ("or2_1", "OA", "DD6", "A10"),
    ("and2_1", "AO", "DD6", "O10"),
    ("and2_1", "A210", "A21", "DD4"),
]

# line k is high when D7..D4 exceeds k; the lower half ORs D7 in, the upper half ANDs it
LOWER = ["O210", "O21", "OA", "DD6", "AO", "A21", "A210"]


def build():
    sch = Schematic("scripts/gen_thermometer_decoder.py")
    sch.port("VDD")
    sch.port("VSS")
    for bit in range(8):
        sch.port(f"D{bit}", "in")
    for line in range(19):
        sch.port(f"S{line}", "out")

    sch.text(0, -340, "Kit cells at unit drive: each line loads one latch input, and half a clock period is 25 ns")

    def cell(kind, name, x, y, output, *inputs):
        pins = {"X": output}
        pins.update(dict(zip("AB", inputs)))
        sch.device(f"sky130_stdcells/{kind}.sym", x, y, f"name={name} {SUPPLIES}", pins)

    # The code register and the latch clock share the rising CLK edge, so every input waits in a
    # delay cell until the latches have closed. The cell is clkdlybuf4s50_1 and not dlygate4sd3_1,
    # whose W=0.42 L=0.5 HVT PMOS loses its threshold at full VDS in the kit's ss models (0.51 uA
    # with its gate at VDD at 105 C and 1.62 V, and a shorter delay at ss_cold than at tt).
    for bit in range(8):
        cell("clkdlybuf4s50_1", f"XH{bit}", -300, 150 * bit, f"DD{bit}", f"D{bit}")
    sch.text(-300, -60, "clkdlybuf4s50_1: hold time against the latch clock; no W=0.42 L=0.5 HVT PMOS, which leaks at ss")

    cell("buf_2", "XB7", 0, 0, "D7B", "DD7")
    sch.text(0, -60, "buf_2: D7 fans out to 15 gates")

    for index, (kind, output, first, second) in enumerate(PARTIALS):
        cell(kind, f"XP{index}", 300, 150 * index, output, first, second)

    for line, term in enumerate(LOWER):
        cell("or2_1", f"XT{line}", 600, 150 * line, f"S{line}", "D7B", term)
    cell("buf_1", "XT7", 600, 150 * 7, "S7", "D7B")
    for offset, term in enumerate(LOWER):
        cell("and2_1", f"XT{8 + offset}", 600, 150 * (8 + offset), f"S{8 + offset}", "D7B", term)

    # MATCHED DELAY FOR THE BINARY BITS
    for bit in range(4):
        y = 150 * (16 + bit)
        cell("buf_1", f"XM{bit}A", 0, y, f"DM{bit}A", f"DD{bit}")
        cell("buf_1", f"XM{bit}B", 300, y, f"DM{bit}B", f"DM{bit}A")
        cell("buf_1", f"XM{bit}C", 600, y, f"S{15 + bit}", f"DM{bit}B")
    return sch


def main():
    save(build(), "thermometer_decoder")


if __name__ == "__main__":
    main()
