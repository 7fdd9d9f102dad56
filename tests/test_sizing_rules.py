import json
import os

import pytest

from measure import probe_list, sizing_rules
from measure.sizing_rules import Device

CASES = os.path.join(os.path.dirname(__file__), "cases")

# full-scale levels at tt: source margins 120 mV (x0) and 118 mV (xa), overdrive 240 mV
LEVELS = {"vdd": 1.8, "xdut.vbp": 0.51, "xdut.vbc": 0.78, "xdut.vreg": 0.86, "xdut.xr": 1.451,
          "xdut.xarray.x0": 1.450, "xdut.xa": 1.452, "xdut.cd0": 0.90, "xdut.cd7": 0.91,
          "xdut.xtrim.ng": 0.60, "xdut.xtrim.g0": 0.0, "vss": 0.0}


def voltages(**changes):
    levels = dict(LEVELS)
    levels.update(changes)
    return {f"v({net})": value for net, value in levels.items()}


def unit(name, drain, vth=-1.05, vdsat=-0.23, reversed_=False):
    first, second = ("vdd", drain) if reversed_ else (drain, "vdd")
    return Device(f"m.xdut.xarray.{name}.msky130_fd_pr__pfet_01v8", "pfet_01v8",
                  first, "xdut.vbp", second, "vdd", vth, vdsat)


def cascode(name, source, drain, vdsat=-0.14):
    return Device(f"m.xdut.xarray.{name}.msky130_fd_pr__pfet_01v8_lvt", "pfet_01v8_lvt",
                  drain, "xdut.vbc", source, "vdd", -0.45, vdsat)


def sink(name, gate, vth=0.5):
    return Device(f"m.xdut.xtrim.{name}.msky130_fd_pr__nfet_01v8", "nfet_01v8",
                  "xdut.vbp", gate, "vss", "vss", vth, 0.09)


def circuit():
    return [
        unit("xmu0", "xdut.xarray.x0"),
        unit("xmu1", "xdut.xa"),
        unit("xmr0", "xdut.xr"),
        cascode("xmc0", "xdut.xarray.x0", "xdut.cd0"),
        cascode("xmc7", "xdut.xa", "xdut.cd7"),
        Device("m.xdut.xarray.xmcr.msky130_fd_pr__pfet_01v8_lvt", "pfet_01v8_lvt",
               "xdut.vbp", "xdut.vreg", "xdut.xr", "xdut.xr", -0.45, -0.12),
        sink("xmf", "xdut.xtrim.ng"),
    ]


def test_known_margins_and_difference():
    report = sizing_rules.evaluate(circuit(), voltages())
    assert report["sat_margin_mv"] == pytest.approx(118.0)
    assert report["sat_margin_device"] == "xdut.xarray.xmu1"
    assert report["mirror_overdrive_mv"] == pytest.approx(240.0)
    assert report["drain_difference_mv"] == pytest.approx(1.0)
    assert report["violations"] == []
    assert report["counts"] == {"unit": 2, "reference": 1, "cascode": 3, "sink": 1}
    assert report["segment_nets"] == 2


def test_source_and_drain_listed_either_way_give_the_same_roles_and_margins():
    plain = sizing_rules.evaluate(circuit(), voltages())
    devices = circuit()
    devices[0] = unit("xmu0", "xdut.xarray.x0", reversed_=True)
    devices[2] = unit("xmr0", "xdut.xr", reversed_=True)
    swapped = sizing_rules.evaluate(devices, voltages())
    for figure in ("sat_margin_mv", "mirror_overdrive_mv", "drain_difference_mv", "counts", "drain_differences_mv"):
        assert swapped[figure] == plain[figure]


def test_reversed_listing_case_reads_as_the_plain_one():
    def report(case):
        entries = probe_list.read_listing(os.path.join(CASES, case))
        devices = [Device(e["name"], e["device"], e["drain"], e["gate"], e["source"], e["bulk"],
                          -0.45 if e["device"].endswith("lvt") else -1.05,
                          -0.14 if e["device"].endswith("lvt") else -0.23) for e in entries]
        result = sizing_rules.evaluate(devices, voltages())
        roles = {sizing_rules.role_of(device) for device in devices}
        return result, roles

    plain, plain_roles = report("listing_array.txt")
    swapped, swapped_roles = report("listing_array_reversed.txt")
    assert plain_roles == swapped_roles == {"unit", "reference", "cascode"}
    assert plain["counts"] == swapped["counts"] == {"unit": 1, "reference": 1, "cascode": 2}
    assert swapped["sat_margin_mv"] == pytest.approx(plain["sat_margin_mv"]) == pytest.approx(119.0)
    assert swapped["mirror_overdrive_mv"] == pytest.approx(plain["mirror_overdrive_mv"]) == pytest.approx(240.0)
    assert swapped["drain_difference_mv"] == pytest.approx(plain["drain_difference_mv"]) == pytest.approx(1.0)


def test_unit_out_of_saturation_is_named():
    report = sizing_rules.evaluate(circuit(), voltages(**{"xdut.xa": 1.55}))
    assert report["sat_margin_mv"] == pytest.approx(20.0)
    assert report["sat_margin_device"] == "xdut.xarray.xmu1"
    assert [v.device for v in report["violations"] if v.rule == "saturation margin"] == ["xdut.xarray.xmu1"]


def test_pmos_signs_are_read_as_magnitudes():
    devices = circuit()
    devices[0] = unit("xmu0", "xdut.xarray.x0", vth=1.05, vdsat=0.23)
    report = sizing_rules.evaluate(devices, voltages())
    assert report["sat_margin_mv"] == pytest.approx(118.0)
    assert report["mirror_overdrive_mv"] == pytest.approx(240.0)


def test_low_overdrive_is_a_violation():
    devices = circuit()
    devices[2] = unit("xmr0", "xdut.xr", vth=-1.14)
    report = sizing_rules.evaluate(devices, voltages())
    assert report["mirror_overdrive_mv"] == pytest.approx(150.0)
    assert any(v.rule == "mirror overdrive" and v.device == "xdut.xarray.xmr0" for v in report["violations"])


def test_drain_difference_picks_the_worst_in_either_order():
    for first, second in ((1.440, 1.458), (1.458, 1.440)):
        report = sizing_rules.evaluate(circuit(), voltages(**{"xdut.xarray.x0": first, "xdut.xa": second}))
        assert report["drain_difference_mv"] == pytest.approx(11.0)
        assert report["drain_difference_net"] == ("xdut.xarray.x0" if first == 1.440 else "xdut.xa")
        assert len([v for v in report["violations"] if v.rule.startswith("drain")]) == 1


def test_off_sink_is_left_alone_and_saturated_sink_passes():
    devices = circuit() + [sink("xmt0", "xdut.xtrim.g0")]
    report = sizing_rules.evaluate(devices, voltages())
    assert report["counts"]["sink"] == 1


def test_missing_roles_and_nets_fail():
    devices = circuit()
    with pytest.raises(ValueError):
        sizing_rules.evaluate([d for d in devices if "xmr0" not in d.name], voltages())
    levels = voltages()
    del levels["v(xdut.xr)"]
    with pytest.raises(KeyError):
        sizing_rules.evaluate(devices, levels)


def full_array(units=255, references=16, segments=19):
    devices = [unit(f"xmu{index}", f"xdut.xarray.x{index % segments}", reversed_=index % 2 == 1)
               for index in range(units)]
    devices += [unit(f"xmr{index}", "xdut.xr") for index in range(references)]
    devices.append(cascode("xmc0", "xdut.xarray.x0", "xdut.cd0"))
    levels = {f"xdut.xarray.x{index}": 1.45 for index in range(segments)}
    return devices, voltages(**levels)


def test_full_counts_pass_and_short_counts_fail():
    devices, levels = full_array()
    sizing_rules.require_full_array(sizing_rules.evaluate(devices, levels))
    for short in ({"units": 254}, {"references": 15}, {"segments": 18}):
        devices, levels = full_array(**short)
        with pytest.raises(ValueError):
            sizing_rules.require_full_array(sizing_rules.evaluate(devices, levels))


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


def test_reversed_listing_probes_the_same_nets():
    plain = probe_list.probed_nets(probe_list.read_listing(os.path.join(CASES, "listing_array.txt")))
    swapped = probe_list.probed_nets(probe_list.read_listing(os.path.join(CASES, "listing_array_reversed.txt")))
    assert plain == swapped
    assert {"vdd", "xdut.xr", "xdut.xarray.x0", "xdut.vbp", "xdut.vreg", "xdut.cd0"} <= set(plain)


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
