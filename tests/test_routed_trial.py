import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import netlist_to_spice  # noqa: E402

ROUTED = ROOT / "build" / "flow" / "results" / "sky130hd" / "nunitsteer_ctrl" / "base" / "6_final.v"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BUFFER = re.compile(r"sky130_fd_sc_hd__(buf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\dm?)_\d+$")
FLOP = re.compile(r"sky130_fd_sc_hd__df\w*_\d+$")


def driver_chain(port):
    """Cells from the port back to the first cell that is not a buffer, as (master, name)."""
    nodes = netlist_to_spice.Nodes()
    text = netlist_to_spice.strip_comments(ROUTED.read_text())
    _, _, aliases, instances = netlist_to_spice.parse(text, nodes)
    assert not aliases, "the routed netlist has assigns, which this walk does not follow"
    library = netlist_to_spice.kit_pins(KIT)
    drivers = {}
    for master, name, pins in instances:
        for pin in netlist_to_spice.output_pins(library[master]):
            if pins.get(pin, "") != "":
                drivers[nodes(pins[pin])] = (master, name, pins)

    chain = []
    net = nodes(port)
    while True:
        assert net in drivers, f"net {net} has no driving cell"
        master, name, pins = drivers[net]
        chain.append((master, name))
        if not BUFFER.match(master):
            return chain, pins
        net = nodes(pins["A"])


def test_trial_comes_from_a_flop():
    # TRIAL gates the half-step cell, so a runt on it would move the level a trial is judged on.
    # Only buffers may stand between its flip-flop and the pin.
    chain, pins = driver_chain("trial")
    master, name = chain[-1]
    assert FLOP.match(master), f"trial is driven by {master} {name}, not by a flip-flop: {chain}"
    assert "Q" in pins, f"trial leaves {master} {name} by a pin other than Q"
