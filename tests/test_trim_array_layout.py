import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import gen_trim_array  # noqa: E402
import trim_array  # noqa: E402
import xschem_writer  # noqa: E402

BINARY = ["MT0S", "MT1", "MT2", "MT3", "MT4"]


@pytest.fixture(scope="module")
def schematic_devices():
    devices = {}
    original = xschem_writer.Schematic.mos

    def record(self, kind, name, x, y, width, length, drain, gate, source, body, fingers=1, reason=None):
        devices[name] = (kind, width, length, frozenset((drain, source)), gate, fingers)
        return original(self, kind, name, x, y, width, length, drain, gate, source, body, fingers, reason)

    xschem_writer.Schematic.mos = record
    try:
        gen_trim_array.build()
    finally:
        xschem_writer.Schematic.mos = original
    return devices


def drawn_rows():
    rows = trim_array.matched_rows() + trim_array.start_rows()
    return rows + [trim_array.switch_row(), trim_array.pmos_row()]


def group(name):
    for prefix in ("MT0S", "MDS", "MFS", "MBO", "MBC", "MT1", "MT2", "MT3", "MT4", "MD", "MF", "MH"):
        if name.startswith(prefix):
            return prefix
    return None


def test_drawn_devices_are_the_schematic(schematic_devices):
    drawn = {}
    for row in drawn_rows():
        for finger in row:
            if finger.name.startswith("DUMMY"):
                continue
            kind = finger.model.replace("sky130_fd_pr__", "")
            drawn[finger.name] = (kind, finger.width, finger.length, frozenset((finger.left, finger.right)),
                                  finger.gate, 1)

    # the hold switch is one device of eight fingers in the schematic and eight lone devices drawn
    kind, width, length, channel, gate, fingers = schematic_devices.pop("MHU")
    for index in range(fingers):
        assert drawn.pop(f"MHU{index}") == (kind, width / fingers, length, channel, gate, 1)
    assert drawn == schematic_devices


def test_matrix_groups_centred():
    rows = trim_array.matched_rows()
    centre_row, centre_column = len(rows) // 2, len(rows[0]) // 2
    places = {}
    for r, row in enumerate(rows):
        assert row[0].name.startswith("DUMMY") and row[-1].name.startswith("DUMMY")
        assert all((finger.width, finger.length) == (4, 4) for finger in row)
        for c, finger in enumerate(row):
            places.setdefault(group(finger.name), []).append((r - centre_row, c - centre_column))
    assert places["MT1"] == [(0, 0)]
    for name, cells in places.items():
        if name is None:
            continue
        row_mean = sum(r for r, _ in cells) / len(cells)
        column_mean = sum(c for _, c in cells) / len(cells)
        if name in BINARY + ["MH", "MD", "MDS", "MFS", "MBC"]:
            assert (row_mean, column_mean) == (0, 0), name
        else:
            assert abs(row_mean) <= 0.2 and abs(column_mean) <= 1, name
