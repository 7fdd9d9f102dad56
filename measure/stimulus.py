import random
import sys

PERIOD_NS = 50.0
CLOCK_DELAY_NS = 20.0     # rising CLK edges at CLOCK_DELAY_NS + k PERIOD_NS
RESET_NS = 2000.0         # the reference settles from the operating point to the reset trim code first
SETUP_NS = 10.0           # code changes this long before the rising CLK edge that registers it

# every major carry of the binary and the unary part, and both ends
FUNCTION_CODES = [0, 255, 1, 2, 3, 4, 7, 8, 15, 16, 17, 31, 32, 47, 48, 63, 64, 95, 96,
                  127, 128, 129, 159, 160, 191, 192, 223, 224, 239, 240, 254, 255]
POWER_SEED = 20
POWER_CODES = 64
TRIM_START_NS = 2160.0    # one period after code 255 reaches the outputs, so the search starts on the 2170 ns edge
SWEEP_START_NS = 100.0    # the dc sweep holds full scale until here, then steps through every code
SWEEP_STEP_NS = 20.0      # nine output time constants, so a major carry leaves under 0.02 LSB
SWEEP_FIRST_NS = 100.0    # code 0 follows the full-scale step, so it is held longer


def power_codes():
    generator = random.Random(POWER_SEED)
    return [generator.randrange(256) for _ in range(POWER_CODES)]


def clock_start_ns():
    """First rising CLK edge; the clock is held low before it, so the preamble costs little to simulate."""
    return RESET_NS - PERIOD_NS + CLOCK_DELAY_NS


def first_edge_ns():
    """Time of the first rising CLK edge that registers a code."""
    return RESET_NS + PERIOD_NS + CLOCK_DELAY_NS


def code_stimulus(codes, trim_start_ns=None):
    """d_source lines for rst_n, trim_start and code[7:0], in that column order."""
    lines = ["* time rst_n trim_start code7..code0"]

    def row(time_ns, reset_released, start, code):
        bits = " ".join(f"{(code >> bit) & 1}s" for bit in range(7, -1, -1))
        lines.append(f"{time_ns * 1e-9:.4e} {1 if reset_released else 0}s {1 if start else 0}s {bits}")

    # rst_n falls after the start, so the register sees the edge of its asynchronous reset
    row(0.0, True, False, 0)
    row(RESET_NS / 20, False, False, 0)
    row(RESET_NS / 2, True, False, 0)
    for index, code in enumerate(codes):
        row(first_edge_ns() + index * PERIOD_NS - SETUP_NS, True, False, code)
    if trim_start_ns is not None:
        row(trim_start_ns, True, True, codes[-1])
        row(trim_start_ns + 2 * PERIOD_NS, True, False, codes[-1])
    return "\n".join(lines) + "\n"


def sample_times_ns(count):
    """End of the period in which each registered code is on the outputs (just before the next falling edge)."""
    return [first_edge_ns() + (index + 1.5) * PERIOD_NS - 1.0 for index in range(count)]


def sweep_stimulus():
    """d_source lines for code7..code0 of the dc sweep: full scale at the operating point, then 0 to 255."""
    lines = ["* time code7..code0"]

    def row(time_ns, code):
        lines.append(f"{time_ns * 1e-9:.4e} " + " ".join(f"{(code >> bit) & 1}s" for bit in range(7, -1, -1)))

    row(0.0, 255)
    row(SWEEP_START_NS, 0)
    for code in range(1, 256):
        row(SWEEP_START_NS + SWEEP_FIRST_NS + (code - 1) * SWEEP_STEP_NS, code)
    return "\n".join(lines) + "\n"


def sweep_sample_times_ns():
    """End of each code's window in the dc sweep."""
    return [SWEEP_START_NS + SWEEP_FIRST_NS + code * SWEEP_STEP_NS - 0.5 for code in range(256)]


def main(argv):
    if len(argv) != 3 or argv[1] not in ("function", "power", "trim", "sweep"):
        raise SystemExit("usage: stimulus.py function|power|trim|sweep FILE")
    if argv[1] == "sweep":
        text = sweep_stimulus()
    elif argv[1] == "trim":
        text = code_stimulus([255], trim_start_ns=TRIM_START_NS)
    else:
        text = code_stimulus(FUNCTION_CODES if argv[1] == "function" else power_codes())
    with open(argv[2], "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
