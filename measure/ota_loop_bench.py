import os
import re

from measure import figure, run_post
from measure.model_bench import prepare_folder, run_ngspice
from measure.powerdown_bench import inlined

# Blocks of the loop that are not drawn yet. They reach the deck as their schematics, beside the
# extracted OTA and array that signoff supplies, so that the row is judged on the drawn blocks alone.
SCHEMATIC_BLOCKS = ("trim_array", "latch_driver")
FIGURES = ("xr_minus_xa_mv", "vreg_v", "dc_gain_db", "ugf_hz", "phase_at_ugf_deg", "phase_margin_deg")


def restored(path):
    """An xschem netlist with the .subckt and .ends lines of its top cell put back."""
    with open(path) as handle:
        text = handle.read()
    if not re.search(r"^\*\*\.subckt ", text, flags=re.M):
        raise ValueError(f"{path} holds no top cell")
    return re.sub(r"^\*\*(\.subckt |\.ends)", r"\1", text, flags=re.M)


def printed(log_path):
    """The figures that the deck echoed, as name -> value."""
    with open(log_path) as handle:
        text = handle.read()
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, flags=re.M):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def main():
    root = os.getcwd()
    directory = os.environ["SIGNOFF_DIR"]
    schematics = [f"build/xschem/{block}.spice" for block in SCHEMATIC_BLOCKS]
    prepare_folder(root, directory, schematics + ["benches/loop.sp", "benches/fixtures.sp"])
    with open(os.path.join(directory, "schematic_blocks.spice"), "w") as handle:
        for name in schematics:
            handle.write(restored(os.path.join(root, name)))

    corner = os.environ.get("SIGNOFF_CORNER", "")
    deck = (f"* nunitsteer loop bench at {corner}, regulating_ota and unit_array extracted\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            ".include kit_cells.spice\n.include schematic_blocks.spice\n" + inlined(root, "benches/loop.sp"))
    with open(os.path.join(directory, "loop.sp"), "w") as handle:
        handle.write(deck)
    run_ngspice(directory, "loop.sp", "loop.log")

    report(printed(os.path.join(directory, "loop.log")))


def report(values):
    # a loop that never falls below 0 dB prints no margin, and the row then fails on it
    for name in FIGURES:
        if name in values:
            figure(name, values[name], digits=6 if name.endswith("_v") else 4)


if __name__ == "__main__":
    run_post(main, "ota_loop_bench")
