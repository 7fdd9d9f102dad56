import json
import os

import pytest

from measure import probe_list, sizing_rules
from measure.sizing_rules import Device

CASES = os.path.join(os.path.dirname(__file__), "cases")


def unit(name, drain, vds=0.35, vdsat=0.23, vgs=1.29, vth=1.05):
    return Device(f"m.xdut.xarray.{name}.msky130_fd_pr__pfet_01v8", "pfet_01v8",
                  drain, "xdut.vbp", "vdd", "vdd", vds, vgs, vth, vdsat)


def cascode(name, source, drain, vds=0.5, vdsat=0.14):
    return Device(f"m.xdut.xarray.{name}.msky130_fd_pr__pfet_01v8_lvt", "pfet_01v8_lvt",
                  drain, "xdut.vbc", source, "vdd", vds, 0.6, 0.45, vdsat)


def circuit(**changes):
    devices = [
        unit("xmu0", "xdut.xarray.x0"),
        unit("xmu1", "xdut.xa"),
        unit("xmr0", "xdut.xr"),
        cascode("xmc0", "xdut.xarray.x0", "xdut.cd0"),
        cascode("xmc7", "xdut.xa", "xdut.cd7"),
        Device("m.xdut.xarray.xmcr.msky130_fd_pr__pfet_01v8_lvt", "pfet_01v8_lvt",
               "xdut.vbp", "xdut.vreg", "xdut.xr", "xdut.xr", 0.9, 0.7, 0.45, 0.12),
        Device("m.xdut.xtrim.xmf.msky130_fd_pr__nfet_01v8", "nfet_01v8",
               "xdut.vbp", "xdut.xtrim.ng", "vss", "vss", 0.5, 0.6, 0.5, 0.09),
    ]
    voltages = {"v(xdut.xarray.x0)": 1.450, "v(xdut.xa)": 1.452, "v(xdut.xr)": 1.451}
    voltages.update(changes)
    return devices, voltages


def test_known_margins_and_difference():
    devices, voltages = circuit()
    report = sizing_rules.evaluate(devices, voltages)
    assert report["sat_margin_mv"] == pytest.approx(120.0)
    assert report["mirror_overdrive_mv"] == pytest.approx(240.0)
    assert report["drain_difference_mv"] == pytest.approx(1.0)
    assert report["violations"] == []
    assert report["counts"] == {"unit": 2, "reference": 1, "cascode": 3, "sink": 1}


def test_unit_out_of_saturation_is_named():
    devices, voltages = circuit()
    devices[1] = unit("xmu1", "xdut.xa", vds=0.25, vdsat=0.23)
    report = sizing_rules.evaluate(devices, voltages)
    assert report["sat_margin_mv"] == pytest.approx(20.0)
    assert report["sat_margin_device"] == "xdut.xarray.xmu1"
    assert [v.device for v in report["violations"]] == ["xdut.xarray.xmu1"]


def test_pmos_signs_are_read_as_magnitudes():
    devices, voltages = circuit()
    devices[0] = unit("xmu0", "xdut.xarray.x0", vds=-0.35, vdsat=-0.23, vgs=-1.29, vth=-1.05)
    report = sizing_rules.evaluate(devices, voltages)
    assert report["sat_margin_mv"] == pytest.approx(120.0)
    assert report["mirror_overdrive_mv"] == pytest.approx(240.0)


def test_low_overdrive_is_a_violation():
    devices, voltages = circuit()
    devices[2] = unit("xmr0", "xdut.xr", vgs=1.20, vth=1.05)
    report = sizing_rules.evaluate(devices, voltages)
    assert report["mirror_overdrive_mv"] == pytest.approx(150.0)
    assert any(v.rule == "mirror overdrive" and v.device == "xdut.xarray.xmr0" for v in report["violations"])


def test_drain_difference_picks_the_worst_in_either_order():
    for first, second in ((1.440, 1.458), (1.458, 1.440)):
        devices, voltages = circuit(**{"v(xdut.xarray.x0)": first, "v(xdut.xa)": second})
        report = sizing_rules.evaluate(devices, voltages)
        assert report["drain_difference_mv"] == pytest.approx(11.0)
        assert report["drain_difference_net"] == ("xdut.xarray.x0" if first == 1.440 else "xdut.xa")
        assert len([v for v in report["violations"] if v.rule.startswith("drain")]) == 1


def test_off_sink_is_left_alone_and_saturated_sink_passes():
    devices, voltages = circuit()
    devices.append(Device("m.xdut.xtrim.xmt0.msky130_fd_pr__nfet_01v8", "nfet_01v8",
                          "xdut.vbp", "xdut.xtrim.g0", "vss", "vss", 0.5, 0.0, 0.5, 0.0))
    report = sizing_rules.evaluate(devices, voltages)
    assert report["counts"]["sink"] == 1


def test_missing_roles_and_nets_fail():
    devices, voltages = circuit()
    with pytest.raises(ValueError):
        sizing_rules.evaluate([d for d in devices if "xmr0" not in d.name], voltages)
    del voltages["v(xdut.xr)"]
    with pytest.raises(KeyError):
        sizing_rules.evaluate(devices, voltages)


def test_listing_is_read_by_terminal_nets(tmp_path):
    devices = probe_list.read_listing(os.path.join(CASES, "listing_two_units.txt"))
    assert [d["name"] for d in devices] == ["m.xa.msky130_fd_pr__pfet_01v8", "m.xb.msky130_fd_pr__pfet_01v8"]
    assert devices[1]["drain"] == "x2" and devices[1]["gate"] == "vbp" and devices[1]["source"] == "vdd"
    assert devices[0]["device"] == "pfet_01v8"
    commands = tmp_path / "probe.cir"
    nets = probe_list.probed_nets(devices)
    assert nets == ["vbp", "vdd", "x1", "x2"]
    probe_list.write_commands(devices, nets, commands, "probe.raw", "op2")
    text = commands.read_text()
    assert "let vdsat[1] = @m.xb.msky130_fd_pr__pfet_01v8[vdsat]" in text
    assert "let levels[3] = op2.v(x2)" in text
    assert text.rstrip().endswith(".endc")


def test_listing_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.lst"
    empty.write_text("  7481 : vdd vdd 0 1.8\n")
    with pytest.raises(ValueError):
        probe_list.read_listing(empty)


def test_garbled_probe_file_fails(tmp_path):
    device_map = tmp_path / "devices.json"
    device_map.write_text(json.dumps({"devices": [{"name": "m.xa.msky130_fd_pr__pfet_01v8", "device": "pfet_01v8",
                                                   "drain": "x1", "gate": "vbp", "source": "vdd", "bulk": "vdd"}],
                                      "nets": ["x1"]}))
    raw = tmp_path / "probe.raw"
    raw.write_bytes(b"Title: garbled\nNo. Variables: 3\nthis is not a raw file\n")
    with pytest.raises(Exception):
        sizing_rules.load(device_map, raw)
    with pytest.raises(OSError):
        sizing_rules.load(device_map, tmp_path / "missing.raw")
