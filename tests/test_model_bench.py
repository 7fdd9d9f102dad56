import math
import pathlib

import pytest

from measure import model_bench

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Written by the model bench (measure/model_bench.py) at tt on the extracted array, no mismatch,
# when ITRIM was 31.4 uA x (54 + code) / 64. The trim table has since been moved to the recentred
# range, 31.4 uA x (51 + code) / 64: code c holds the run's code c - 3, codes 0 to 2 continue
# below it by the run's mean step, and ref_code 13 is the run's code 10.
TT_PARAMS = ROOT / "tests" / "cases" / "model_tt.params"


# AGREEMENT FIGURE

def test_agreement_in_top_lsb():
    codes = [0, 100, 200]
    top = [(0.0, 0.4), (0.2, 0.2), (0.4, 0.0)]             # 2 mV a code on either output
    model = [(0.0, 0.4), (0.2005, 0.2), (0.4, 0.0009)]
    assert model_bench.agreement_lsb(codes, model, top) == pytest.approx(0.45)


def test_agreement_codes_switch_every_bit():
    codes = model_bench.AGREEMENT_CODES
    assert codes[0] == 3 and codes[-1] == 254 and len(codes) == 16
    assert sorted({code >> 4 for code in codes}) == list(range(16))
    for bit in range(4):
        assert sum((code >> bit) & 1 for code in codes) == 8


# R12: BITS 1 AND 2 EXCHANGED

def exchanged(text, first, second):
    lines = text.splitlines()
    records = {int(line.split()[1]): index for index, line in enumerate(lines) if line.startswith("seg ")}
    a, b = lines[records[first]].split(), lines[records[second]].split()
    lines[records[first]] = f"seg {first} {b[2]} {b[3]}"
    lines[records[second]] = f"seg {second} {a[2]} {a[3]}"
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_bench.compile_model(str(ROOT), str(tmp_path_factory.mktemp("model")))


def levels(image, directory, params_text, codes):
    params = directory / "case.params"
    params.write_text(params_text)
    return model_bench.run_model(image, str(directory), str(params), codes, "case", static=True)


def test_bits_1_and_2_exchanged_miss_the_model(image, tmp_path):
    text = TT_PARAMS.read_text()
    codes = model_bench.AGREEMENT_CODES
    reference = levels(image, tmp_path, text, codes)
    swapped = levels(image, tmp_path, exchanged(text, 16, 17), codes)
    assert model_bench.agreement_lsb(codes, swapped, reference) > 0.25


def test_old_codes_miss_the_exchange(image, tmp_path):
    # codes 16k + 8 never switch bits 0 to 2, which is why the agreement codes replaced them
    text = TT_PARAMS.read_text()
    codes = [16 * k + 8 for k in range(16)]
    reference = levels(image, tmp_path, text, codes)
    swapped = levels(image, tmp_path, exchanged(text, 16, 17), codes)
    assert model_bench.agreement_lsb(codes, swapped, reference) < 0.01


# SFDR

def test_sfdr_of_a_known_spur():
    samples = [math.sin(2 * math.pi * 205 * n / 4096) + 1e-3 * math.sin(2 * math.pi * 615 * n / 4096)
               for n in range(4096)]
    assert model_bench.sfdr_dbc(samples, 205) == pytest.approx(60.0, abs=0.01)


def test_tone_codes_span_the_range():
    codes = model_bench.tone_codes()
    assert len(codes) == 4096 and min(codes) == 0 and max(codes) == 255


# KIT CELLS FOR THE TOP

KIT = """.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_kit_cells_missing_copies_only_what_is_undefined():
    netlist = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
    used = "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2\nx2 a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\n"
    cells = model_bench.kit_cells_missing(netlist, used, KIT)
    assert "sky130_fd_sc_hd__inv_2" in cells and "buf_2" not in cells


def test_kit_cells_missing_fails_on_an_unknown_cell():
    with pytest.raises(ValueError):
        model_bench.kit_cells_missing("", "x1 a y sky130_fd_sc_hd__nand9_1\n", KIT)
