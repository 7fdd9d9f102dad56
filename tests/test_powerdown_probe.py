import numpy
import pytest

from rawfiles import write_raw

from measure import hold_margin, powerdown_probe, run_post

TOP = """.subckt nunitsteer VDD VSS CLK
xtrim VDD VSS IREF TRIM0
+ VBP VDD trim_array
xseg3 VDD VSS LCLK S3 CD3 IOUTP IOUTN latch_driver weight=16
cwvbp VBP VSS 30f
xclkpin PD CLK VSS VSS VDD VDD CLKG sky130_fd_sc_hd__and2b_1     $ CLK and not PD
.ends nunitsteer
"""

DECODER = """.subckt thermometer_decoder VDD VSS D0 D1
XH0 D0 VSS VSS VDD VDD DD0 sky130_fd_sc_hd__dlygate4sd3_1
XH1 D1 VSS VSS VDD VDD DD1 sky130_fd_sc_hd__dlygate4sd3_1
XB7 DD1 VSS VSS VDD VDD D7B sky130_fd_sc_hd__buf_2
.ends
"""


def test_probed_top_feeds_each_group_through_its_own_source():
    text, groups = powerdown_probe.probed_top(TOP)
    assert "xtrim VDD_trim VSS IREF TRIM0\n+ VBP VDD_trim trim_array" in text
    assert "xseg3 VDD_latches VSS LCLK" in text
    assert "VDD_clock_pin VDD_clock_pin CLKG" in text
    assert "cwvbp VBP VSS 30f" in text
    assert "vprobe_trim VDD VDD_trim 0\n" in text
    assert text.rstrip().endswith(".ends nunitsteer")
    assert "latches" in groups and "trim" in groups


def test_probed_top_refuses_a_top_without_its_end():
    with pytest.raises(ValueError):
        powerdown_probe.probed_top(TOP.replace(".ends nunitsteer", ".ends"))


def test_supplied_devices_keeps_drain_or_source_on_a_block_supply():
    listing = ("  12 : m.xdut.xtrim.xm1.msky130_fd_pr__pfet_01v8 xdut.a xdut.b xdut.vdd_trim xdut.vdd_trim m l=1\n"
               "  13 : m.xdut.xtrim.xm2.msky130_fd_pr__nfet_01v8 xdut.a xdut.b vss vss m l=1\n"
               "  14 : m.xdut.xdecoder.xh0.x1.msky130_fd_pr__pfet_01v8_hvt xdut.vdd_decoder g s xdut.vdd_decoder m\n")
    names = [device[0] for device in powerdown_probe.supplied_devices(listing)]
    assert names == ["m.xdut.xtrim.xm1.msky130_fd_pr__pfet_01v8", "m.xdut.xdecoder.xh0.x1.msky130_fd_pr__pfet_01v8_hvt"]


def test_swapped_decoder_replaces_only_the_input_delay_cells():
    netlist = "* cells\n" + DECODER + ".subckt other A\nXH0 A VSS VSS VDD VDD B sky130_fd_sc_hd__dlygate4sd3_1\n.ends\n"
    swapped = hold_margin.swapped_decoder(netlist, "clkdlybuf4s50_1")
    assert swapped.count("sky130_fd_sc_hd__clkdlybuf4s50_1") == 2
    assert "XB7 DD1 VSS VSS VDD VDD D7B sky130_fd_sc_hd__buf_2" in swapped
    assert swapped.endswith("XH0 A VSS VSS VDD VDD B sky130_fd_sc_hd__dlygate4sd3_1\n.ends\n")


def test_hold_margin_reads_the_first_and_last_line_after_each_latch_clock_edge(tmp_path, monkeypatch, capsys):
    times = numpy.linspace(0.0, 22e-9, 2201)
    step = lambda at: numpy.clip((times - at) / 0.1e-9, 0.0, 1.0) * 1.8
    traces = {"time": times, "v(xdut.lclk)": step(6e-9) - step(10e-9) + step(16e-9)}
    for line in range(hold_margin.SEGMENTS):
        delay = (0.3 + 0.01 * line) * 1e-9
        traces[f"v(xdut.s{line})"] = step(6e-9 + delay) - step(16e-9 + delay)
    write_raw(tmp_path / "hold.raw", traces)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_post(lambda: hold_margin.report(str(tmp_path)), "hold_margin")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hold_up_ps"]) == pytest.approx(300.0, abs=1.0)
    assert float(printed["decoder_up_ps"]) == pytest.approx(480.0, abs=1.0)
    assert float(printed["hold_down_ps"]) == pytest.approx(300.0, abs=1.0)
