import json
import math

import numpy
import pytest

from rawfiles import write_raw

from measure import array_post, dc_post, full_scale_post, function_post, read_raw, run_post, settle_post
from measure import sizing_rules, startup_post, trim_post

TIMES = numpy.linspace(0.0, 8e-6, 801)     # past the end of the dc sweep


def wave(*names, level=0.5):
    return {"time": TIMES.copy(), **{name: numpy.full_like(TIMES, level) for name in names}}


SEARCH_TRACES = ["v(trim_done)", "v(trim_saturated)", "v(bcmpclk)", *[f"v(bt{bit})" for bit in range(5)]]


def startup_traces():
    names = ["v(vdd)", "v(ioutp)", "v(ioutn)", "v(hold)", "v(ready)", "v(xdut.xr)", "v(xdut.vreg)", "v(xdut.vbc)"]
    names += [startup_post.segment_node(k) for k in range(startup_post.SEGMENTS)]
    names += SEARCH_TRACES
    return wave(*names)


def probe_traces():
    # the device probes carry no time, so the axis here is only a carrier
    return {"time": numpy.arange(3.0) * 1e-9, "vth": numpy.array([-1.0, -0.5, -1.0]),
            "vdsat": numpy.array([-0.2, -0.1, -0.2]), "levels": numpy.array([1.8, 0.5, 1.4])}


def probe_map(folder):
    device = {"name": "m.xdut.xarray.xu0.msky130_fd_pr__pfet_01v8", "device": "pfet_01v8",
              "drain": "xdut.xr", "gate": "xdut.vbp", "source": "vdd", "bulk": "vdd"}
    (folder / "devices.json").write_text(json.dumps({"devices": [device], "nets": ["vdd", "xdut.vbp", "xdut.xr"]}))


# post, the raw file it reads, its traces, any other input it needs
POSTS = {
    "function_post": (function_post.main, "wave.raw", lambda: wave("v(ioutp)", "v(ioutn)"), None),
    "settle_post": (settle_post.main, "wave.raw", lambda: wave("v(clk)", "v(ioutp)", "v(ioutn)"), None),
    "startup_post": (startup_post.main, "wave.raw", startup_traces, None),
    "dc_post": (dc_post.main, "sweep.raw", lambda: wave("v(ioutp)", "v(ioutn)"), probe_map),
    "full_scale_post": (full_scale_post.main, "probe.raw", probe_traces, probe_map),
    "search_figures": (startup_post.search_figures, "wave.raw",
                       lambda: wave("v(vdd)", "v(ioutp)", "v(ready)", *SEARCH_TRACES), None),
    "trim_post": (trim_post.main, "trim.raw", lambda: wave("v(vdd)", "v(bcmpclk)"), None),
    "array_post": (array_post.main, "segments.raw",
                   lambda: {"time": numpy.arange(2.0), **{f"i(vcd{k})": numpy.full(2, 1e-6) for k in range(19)}},
                   None),
}


def prepare(folder, monkeypatch, post):
    main, file_name, traces, extra = POSTS[post]
    if extra:
        extra(folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return main, folder / file_name, traces()


def stops_with_one_line(main, post, path, capsys):
    with pytest.raises(SystemExit) as stop:
        run_post(main, post)
    assert stop.value.code == 1
    message = capsys.readouterr().err.strip()
    assert len(message.splitlines()) == 1
    return message


@pytest.mark.parametrize("post", sorted(POSTS))
def test_a_value_that_is_not_finite_fails(tmp_path, monkeypatch, capsys, post):
    main, path, traces = prepare(tmp_path, monkeypatch, post)
    for name in traces:
        if name != "time":
            traces[name][len(traces[name]) // 2] = math.nan
    write_raw(path, traces)
    message = stops_with_one_line(main, post, path, capsys)
    assert "not finite" in message


@pytest.mark.parametrize("post", sorted(POSTS))
def test_a_raw_file_cut_in_its_data_fails_naming_the_file(tmp_path, monkeypatch, capsys, post):
    main, path, traces = prepare(tmp_path, monkeypatch, post)
    write_raw(path, traces)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 37])
    message = stops_with_one_line(main, post, path, capsys)
    assert str(path) in message


@pytest.mark.parametrize("post", sorted(POSTS))
def test_junk_fails_naming_the_file(tmp_path, monkeypatch, capsys, post):
    main, path, _ = prepare(tmp_path, monkeypatch, post)
    path.write_bytes(b"\x00\x17 not a raw file \xff" * 40)
    message = stops_with_one_line(main, post, path, capsys)
    assert str(path) in message


def test_the_reader_keeps_the_values_and_finds_traces_in_any_case(tmp_path):
    traces = wave("v(ioutp)")
    traces["v(ioutp)"] = numpy.linspace(0.0, 0.5, len(TIMES))
    write_raw(tmp_path / "wave.raw", traces)
    values = read_raw(str(tmp_path / "wave.raw"), ["V(IOUTP)"])
    assert values["V(IOUTP)"][-1] == pytest.approx(0.5)
    assert values["time"][-1] == pytest.approx(8e-6)
    with pytest.raises(ValueError, match="no trace v\\(ioutn\\)"):
        read_raw(str(tmp_path / "wave.raw"), ["v(ioutn)"])


def test_the_sizing_rules_read_the_same_way(tmp_path):
    probe_map(tmp_path)
    traces = probe_traces()
    traces["vdsat"][1] = math.inf
    write_raw(tmp_path / "probe.raw", traces)
    with pytest.raises(ValueError, match="not finite"):
        sizing_rules.load(str(tmp_path / "devices.json"), str(tmp_path / "probe.raw"))
