import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import strongarm_comparator as layout


@pytest.fixture(scope="module")
def rows():
    pmos = layout.place_pmos()
    pair = [x for entry, x in pmos if entry is not None and entry[1] == "p_pair" and entry[2] != "VDD"]
    axis = (min(pair) + max(pair)) / 2
    layout.AXIS[0] = axis
    nmos = layout.place_nmos(pmos, axis, layout.track_y("VSS") - layout.ROW_GAP)
    return pmos, nmos, axis


def devices(row):
    return {entry[0]: (entry, x) for entry, x in row if entry is not None}


def test_pair_fingers_share_the_axis_as_centroid(rows):
    pmos, _, axis = rows
    fingers = devices(pmos)
    for side in ("M1", "M2"):
        xs = [x for name, (_, x) in fingers.items() if name.startswith(side)]
        assert len(xs) == 4
        assert sum(xs) / 4 == pytest.approx(axis)


def test_pair_row_has_a_dummy_at_each_end(rows):
    pmos, _, _ = rows
    pair_cells = [entry[0] for entry, _ in pmos if entry is not None and entry[1] == "p_pair"]
    assert pair_cells[0] == "DL" and pair_cells[-1] == "DR"
    assert len(pair_cells) == 10


@pytest.mark.parametrize("row_index", [0, 1])
def test_side_devices_are_mirror_images(rows, row_index):
    row, axis = rows[row_index], rows[2]
    placed = devices(row)
    for name, mirror in layout.MIRROR_NAME.items():
        if name not in placed:
            continue
        entry, x = placed[name]
        image, image_x = placed[mirror]
        assert image_x == pytest.approx(2 * axis - x)
        assert image == layout.mirrored(entry)


def test_each_net_pair_runs_between_shields():
    nets = layout.NETS
    for net, mirror in layout.MIRROR_NET.items():
        index = nets.index(net)
        if nets[index + 1] != mirror:
            continue
        assert nets[index - 1] in ("VDD", "VSS")
        assert nets[index + 2] in ("VDD", "VSS")


def test_every_mirror_net_has_its_pair_track_next_to_it():
    nets = layout.NETS
    for net, mirror in layout.MIRROR_NET.items():
        assert abs(nets.index(net) - nets.index(mirror)) == 1
