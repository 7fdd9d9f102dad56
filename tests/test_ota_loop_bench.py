import pytest

from measure import ota_loop_bench


def test_restored_top_cell(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("** sch_path: x\n**.subckt block A B weight=16\n*.ipin A\nR1 A B 1k\n**.ends\n.end\n")
    text = ota_loop_bench.restored(netlist)
    assert ".subckt block A B weight=16\n" in text
    assert "\n.ends\n" in text
    assert "** sch_path: x" in text


def test_netlist_without_top_cell(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("R1 A B 1k\n.end\n")
    with pytest.raises(ValueError):
        ota_loop_bench.restored(netlist)


def test_printed_figures(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("xr_minus_xa_mv = -0.0283\nvreg_v = 0.8028\nloop gain never falls below 0 dB\n"
                   "phase_margin_deg = 62.9086\nnote = text\n")
    values = ota_loop_bench.printed(log)
    assert values == {"xr_minus_xa_mv": -0.0283, "vreg_v": 0.8028, "phase_margin_deg": 62.9086}


def test_missing_margin_prints_the_rest(tmp_path, capsys):
    log = tmp_path / "loop.log"
    log.write_text("xr_minus_xa_mv = 149.3\nvreg_v = 1.9344\ndc_gain_db = -107.55\nloop gain never falls below 0 dB\n")
    ota_loop_bench.report(ota_loop_bench.printed(log))
    out = capsys.readouterr().out
    assert "xr_minus_xa_mv = 149.3000" in out
    assert "vreg_v = 1.934400" in out
    assert "phase_margin_deg" not in out
