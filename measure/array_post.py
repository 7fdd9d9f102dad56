import math
import os

from measure import figure, linearity, read_raw, run_post

SEGMENTS = 19
UNARY = 15
BINARY_BITS = 4          # S15..S18 are bits 0..3
CODES = 256


def code_levels(currents):
    """Current summed by code: the decoder turns on S0..S14 in order, one per 16 codes,
    and the low four bits switch S15..S18."""
    if len(currents) != SEGMENTS:
        raise ValueError(f"expected {SEGMENTS} segment currents, got {len(currents)}")
    if any(not math.isfinite(value) for value in currents):
        raise ValueError("a segment current is not a number")
    levels = []
    for code in range(CODES):
        level = sum(currents[:code >> BINARY_BITS])
        level += sum(currents[UNARY + bit] for bit in range(BINARY_BITS) if code >> bit & 1)
        levels.append(level)
    return levels


def segment_currents(raw_path):
    names = [f"i(vcd{segment})" for segment in range(SEGMENTS)]
    traces = read_raw(raw_path, names, time=False)
    return [traces[name][0] for name in names]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    currents = segment_currents(os.path.join(folder, "segments.raw"))
    levels = code_levels(currents)
    result = linearity.summary(levels)
    lsb = result["lsb_v"]
    figure("inl_lsb", result["inl_lsb"])
    print(f"worst inl at code {result['inl_code']}")
    figure("dnl_lsb", result["dnl_lsb"])
    print(f"worst dnl at code {result['dnl_code']}")
    figure("lsb_ua", lsb * 1e6)
    for segment, current in enumerate(currents):
        figure(f"s{segment}_lsb", current / lsb)


if __name__ == "__main__":
    run_post(main, "array_post")
