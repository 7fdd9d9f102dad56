import os
import shutil
import subprocess
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")


def um(value):
    return int(round(value * 200))


class Tcl:
    def __init__(self):
        self.lines = []

    def add(self, line):
        self.lines.append(line)

    def paint(self, layer, x1, y1, x2, y2):
        self.add(f"box values {um(min(x1, x2))} {um(min(y1, y2))} {um(max(x1, x2))} {um(max(y1, y2))}")
        self.add(f"paint {layer}")

    def erase(self, layer, x1, y1, x2, y2):
        self.add(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}")
        self.add(f"erase {layer}")

    def place(self, cell, x, y):
        self.add(f"box values {um(x)} {um(y)} {um(x)} {um(y)}")
        self.add(f"getcell {cell} child 0 0 parent {um(x)} {um(y)}")

    def label(self, name, layer, x1, y1, x2, y2, index):
        self.paint(layer, x1, y1, x2, y2)
        self.add(f"label {name} c {layer}")
        self.add(f"port make {index}")

    # via1 with 0.03 of met1 and met2 around it
    def via1(self, x, y):
        self.paint("metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.paint("metal2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.paint("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via2(self, x, y):
        self.paint("metal2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.paint("metal3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.paint("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)

    # pads of 0.5 x 0.5 meet the minimum area of met3 and met4 where the via stands alone
    def via3(self, x, y, half=0.25):
        self.paint("metal3", x - half, y - half, x + half, y + half)
        self.paint("metal4", x - half, y - half, x + half, y + half)
        self.paint("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    # tap 0.5 x 1.2 with two contacts (n in a well, p in the substrate); met1 0.135..0.375 across, 0.24..0.96 up
    def tap(self, x0, y0, kind="n"):
        self.paint(f"{kind}subdiff", x0, y0, x0 + 0.5, y0 + 1.2)
        self.paint("locali", x0 + 0.085, y0 + 0.22, x0 + 0.415, y0 + 0.98)
        for dy in (0.3, 0.73):
            self.paint(f"{kind}subdiffcont", x0 + 0.165, y0 + dy, x0 + 0.335, y0 + dy + 0.17)
            self.paint("viali", x0 + 0.165, y0 + dy, x0 + 0.335, y0 + dy + 0.17)
        self.paint("metal1", x0 + 0.135, y0 + 0.24, x0 + 0.375, y0 + 0.96)


def device(tcl, scratch, variable, model, width, length, top_contact, bottom_contact):
    tcl.add(f"load {scratch}")
    tcl.add("box values 0 0 0 0")
    tcl.add(f"set p [sky130::{model}_defaults]")
    for key, value in (("w", width), ("l", length), ("nf", 1), ("guard", 0),
                       ("topc", top_contact), ("botc", bottom_contact)):
        tcl.add(f"dict set p {key} {value}")
    tcl.add(f"magic::gencell sky130::{model} {variable} {{*}}$p")
    tcl.add(f"set {variable} [lindex [cellname list children {scratch}] 0]")



# Magic loads a cell from disk before painting into it, so old views would merge with the new,
# and every block therefore draws in an emptied folder of its own.
def fresh_folder(block):
    folder = os.path.join(OUT, block)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return folder


def run_magic(block, tcl):
    for line in (f"load {block}", "select top cell", f"save {block}", "writeall force",
                 f"gds write {block}.gds", "quit -noprompt"):
        tcl.add(line)
    folder = os.path.join(OUT, block)
    script = os.path.join(folder, f"{block}.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(tcl.lines) + "\n")
    rcfile = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, f"{block}.tcl"],
                         cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "magic.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    gds = os.path.join(folder, f"{block}.gds")
    if run.returncode != 0 or not os.path.exists(gds):
        sys.exit(f"magic failed, see {folder}/magic.log")
    shutil.copyfile(gds, os.path.join(OUT, f"{block}.gds"))
