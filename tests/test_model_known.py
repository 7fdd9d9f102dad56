import math
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_known.params"
SOURCES = [ROOT / "model" / "nunitsteer_model.sv", ROOT / "model" / "model_codes_tb.sv"]

# LEVELS BY HAND
# model_known.params: unary segment k carries (30 + k) uA and 1 uS, bits 0 to 3 carry 2, 4, 8 and
# 16 uA with 0.25, 0.5, 1 and 2 uS, so all 19 segments give 585 uA and 18.75 uS. R_L is 1 kohm
# on IOUTP and 500 ohm on IOUTN, C_L 2 pF and 4 pF, so both time constants are 2 ns / (1 + R_L g).
# I_FS is 7.8125 uA x (51 + code), so 500 uA at the reference code 13, 421.875 uA at code 3 and
# 559.6875 uA at code 20 (5 uA above its line), and the half step is 5 uA.
P_35 = 0.103 / 1.00425    # 0x35: S0 to S2 and bits 0 and 2, 103 uA and 4.25 uS on IOUTP
N_35 = 0.241 / 1.00725    # 482 uA and 14.5 uS on IOUTN
P_E8 = 0.527 / 1.016      # 0xe8: S0 to S13 and bit 3, 527 uA and 16 uS
N_E8 = 0.029 / 1.001375   # S14 and bits 0 to 2, 58 uA and 2.75 uS
P_FF = 0.585 / 1.01875
N_00 = 0.2925 / 1.009375

TAU_P_35 = 2.0 / 1.00425  # ns
TAU_N_35 = 2.0 / 1.00725
TAU_P_FF = 2.0 / 1.01875
TAU_N_FF = 2.0

STATIC_CASES = {
    # trim code 13 is the reference code, so the currents are as listed
    "reference": (13, (), {0x00: (0.0, N_00), 0x35: (P_35, N_35), 0xE8: (P_E8, N_E8), 0xFF: (P_FF, 0.0)}),
    # code 20 scales by 559.6875 / 500
    "trim_20": (20, (), {0x35: (1.119375 * P_35, 1.119375 * N_35), 0xFF: (1.119375 * P_FF, 0.0)}),
    # TRIAL high takes the half step off: (559.6875 - 5) / 500 and (421.875 - 5) / 500
    "trim_20_trial": (20, ("+trial=1",), {0x35: (1.109375 * P_35, 1.109375 * N_35), 0xFF: (1.109375 * P_FF, 0.0)}),
    "trim_3_trial": (3, ("+trial=1",), {0xE8: (0.83375 * P_E8, 0.83375 * N_E8), 0x00: (0.0, 0.83375 * N_00)}),
    # SEARCH alone only gates the latch clock, so the half step stays on
    "trim_20_search": (20, ("+search=1",), {0x35: (1.119375 * P_35, 1.119375 * N_35), 0xFF: (1.119375 * P_FF, 0.0)}),
    "trim_20_search_trial": (20, ("+search=1", "+trial=1"),
                             {0x35: (1.109375 * P_35, 1.109375 * N_35), 0xFF: (1.109375 * P_FF, 0.0)}),
}

# PD or HOLD turns every segment off, so both outputs are at 0 V whatever the code
OFF_CASES = ["pd", "hold"]

# Static samples are taken after 20 time constants, so up to 2e-9 of the last step is left.
STATIC_TOLERANCE = 2e-9
CLOCKED_TOLERANCE = 1e-10


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_codes_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *map(str, SOURCES)], check=True)
    return path


def run_bench(image, folder, codes, trim, static=0, params=PARAMS, extra=()):
    codes_file = folder / "codes.txt"
    out_file = folder / "out.txt"
    codes_file.write_text("".join(f"{code}\n" for code in codes))
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+codes={codes_file}",
                           f"+trim={trim}", f"+static={static}", f"+out={out_file}",
                           *extra],
                          capture_output=True, text=True, timeout=60)
    return done, out_file


def read_samples(out_file):
    samples = []
    for line in out_file.read_text().splitlines():
        code, v_p, v_n = line.split()
        samples.append((int(code), float(v_p), float(v_n)))
    return samples


@pytest.mark.parametrize("case", sorted(STATIC_CASES))
def test_static_levels(image, tmp_path, case):
    trim, controls, levels = STATIC_CASES[case]
    done, out_file = run_bench(image, tmp_path, list(levels), trim, static=1, extra=controls)
    assert done.returncode == 0, done.stdout + done.stderr
    samples = read_samples(out_file)
    assert [code for code, _, _ in samples] == list(levels)
    for code, v_p, v_n in samples:
        assert v_p == pytest.approx(levels[code][0], abs=STATIC_TOLERANCE), f"v_p at code {code:#04x}"
        assert v_n == pytest.approx(levels[code][1], abs=STATIC_TOLERANCE), f"v_n at code {code:#04x}"


@pytest.mark.parametrize("control", OFF_CASES)
def test_segments_off(image, tmp_path, control):
    done, out_file = run_bench(image, tmp_path, [0x00, 0x35, 0xFF], trim=20, static=1, extra=[f"+{control}=1"])
    assert done.returncode == 0, done.stdout + done.stderr
    samples = read_samples(out_file)
    assert [code for code, _, _ in samples] == [0x00, 0x35, 0xFF]
    for code, v_p, v_n in samples:
        assert v_p == pytest.approx(0.0, abs=STATIC_TOLERANCE), f"v_p at code {code:#04x}"
        assert v_n == pytest.approx(0.0, abs=STATIC_TOLERANCE), f"v_n at code {code:#04x}"


def test_clocked_response(image, tmp_path):
    # A code registered on a rising edge reaches the outputs on the falling edge and is read on
    # the next rising edge, 25 ns later. The second 0x35 has had 75 ns and is settled.
    done, out_file = run_bench(image, tmp_path, [0x00, 0x35, 0x35, 0xFF], trim=13)
    assert done.returncode == 0, done.stdout + done.stderr
    expected = [
        (0x00, 0.0, N_00),
        (0x35, P_35 * (1 - math.exp(-25 / TAU_P_35)), N_35 + (N_00 - N_35) * math.exp(-25 / TAU_N_35)),
        (0x35, P_35, N_35),
        (0xFF, P_FF + (P_35 - P_FF) * math.exp(-25 / TAU_P_FF), N_35 * math.exp(-25 / TAU_N_FF)),
    ]
    samples = read_samples(out_file)
    assert [code for code, _, _ in samples] == [code for code, _, _ in expected]
    for index, ((code, v_p, v_n), (_, want_p, want_n)) in enumerate(zip(samples, expected)):
        assert v_p == pytest.approx(want_p, abs=CLOCKED_TOLERANCE), f"v_p of sample {index}, code {code:#04x}"
        assert v_n == pytest.approx(want_n, abs=CLOCKED_TOLERANCE), f"v_n of sample {index}, code {code:#04x}"


# A parameter file with one record spoilt must stop the run with an error.
SPOILT = {
    "missing_segment": lambda text: text.replace("seg 7 37e-6 1e-6\n", ""),
    "missing_full_scale": lambda text: text.replace("fs 31 640.625e-6\n", ""),
    "missing_half_step": lambda text: text.replace("half_step 5e-6\n", ""),
    "bad_number": lambda text: text.replace("seg 3 33e-6 1e-6", "seg 3 33e-6 one"),
    "extra_field": lambda text: text.replace("r_load_n 500", "r_load_n 500 ohm"),
    "unknown_record": lambda text: text + "r_load 1000\n",
    "repeated_code": lambda text: text + "fs 4 440e-6\n",
    "segment_out_of_range": lambda text: text + "seg 19 1e-6 0\n",
}


@pytest.mark.parametrize("spoilt", sorted(SPOILT))
def test_spoilt_params_stop_the_run(image, tmp_path, spoilt):
    text = PARAMS.read_text()
    changed = SPOILT[spoilt](text)
    assert changed != text
    params = tmp_path / "spoilt.params"
    params.write_text(changed)
    done, out_file = run_bench(image, tmp_path, [0x35], trim=13, params=params)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
