import math
import random
import sys

PERIOD_NS = 50.0
CLOCK_DELAY_NS = 20.0     # rising CLK edges at CLOCK_DELAY_NS + k PERIOD_NS
RESET_NS = 2000.0         # the reference settles from the operating point to the reset trim code first
SETUP_NS = 10.0           # code changes this long before the rising CLK edge that registers it

# every major carry of the binary and the unary part, and both ends
FUNCTION_CODES = [0, 255, 1, 2, 3, 4, 7, 8, 15, 16, 17, 31, 32, 47, 48, 63, 64, 95, 96,
                  127, 128, 129, 159, 160, 191, 192, 223, 224, 239, 240, 254, 255]
RAMP_NS = 1000.0          # supply ramp of the start-up benches
RELEASE_NS = 1100.0       # rst_n released 0.1 us after the ramp
WAKE_NS = 600.0           # power_down falls here in the powerdown bench
POWER_SEED = 20
POWER_CODES = 64
TRIM_START_NS = 2160.0    # one period after code 255 reaches the outputs, so the search starts on the 2170 ns edge
SWEEP_START_NS = 20.0     # the dc sweep holds full scale until here, then steps through every code
SWEEP_FIRST_NS = 40.0     # code 0 follows the full-scale step: ten output time constants at ss_cold
SWEEP_STEP_NS = 16.0      # a one-LSB step settles to 0.01 LSB in about 14 ns at ss_cold
SWEEP_CARRY_NS = 24.0     # codes that turn on a unary segment and off the binary ones
SWEEP_EDGE_NS = 1.0       # bit source edge into the kit input buffers

# SEARCH STROBES: the clock edges on which the control logic raises cmp_clk, counted as the RTL does
SEARCH_WAIT_CYCLES = 112  # bias wait 48 and ready wait 64: the search starts on the edge that raises ready
FIRST_STROBE_CYCLES = 16  # the first trial settles 16 cycles
TRIAL_STROBE_CYCLES = 14  # 12 cycles of settling and the two cycles to the decision
TOP_CONFIRM_CYCLES = 18   # at code 31 the half step turns on, and its strobe settles 16 cycles
SEARCH_TRIALS = 5
# A StrongARM decision on 2 mV takes up to about 8 ns at sf, -40 C, 1.62 V, and with trtol at 7 its
# regeneration can turn the wrong way. A breakpoint every 0.25 ns for 15 ns after each strobe edge
# holds the time step there, so the decision does not depend on the step control.
STROBE_SPAN_NS = 15.0
STROBE_GAP_NS = 0.25
DECISION_EDGES = [270.0, 470.0, 670.0, 870.0]   # strobes of the decision case, at CLK edges
DECISION_DELAY_NS = 0.3   # the logic's clock-to-output time

# TRIM BENCH CLOCK: the logic's clock only, as a sine that sets no breakpoints of its own
TRIM_CLOCK_START_NS = 1970.0   # first rising edge; the clock is low before it
TRIM_STOP_NS = 7370.0
CLOCK_MARK_NS = 0.005          # the breakpoint just after each rising crossing, where the bridge fires

# DYNAMIC RECORDS: the code reaches the D pins this long after the rising CLK edge, as from the register
REGISTER_DELAY_NS = 5.0
TONE_SAMPLES = 256
TONE_BIN = 13             # 1.015625 MHz at 20 MS/s
GLITCH_CODES = [0, 255, 127, 128, 127, 15, 16, 111, 112]


def power_codes():
    generator = random.Random(POWER_SEED)
    return [generator.randrange(256) for _ in range(POWER_CODES)]


def clock_start_ns():
    """First rising CLK edge; the clock is held low before it, so the preamble costs little to simulate."""
    return RESET_NS - PERIOD_NS + CLOCK_DELAY_NS


def first_edge_ns():
    """Time of the first rising CLK edge that registers a code."""
    return RESET_NS + PERIOD_NS + CLOCK_DELAY_NS


def code_rows(codes):
    """(time in ns, levels of rst_n, trim_start, power_down, code7..code0) at every change."""
    rows = []

    def row(time_ns, reset_released, start, code):
        levels = [1 if reset_released else 0, 1 if start else 0, 0]
        rows.append((time_ns, levels + [(code >> bit) & 1 for bit in range(7, -1, -1)]))

    # rst_n falls after the start, so the register sees the edge of its asynchronous reset
    row(0.0, True, False, 0)
    row(RESET_NS / 20, False, False, 0)
    row(RESET_NS / 2, True, False, 0)
    for index, code in enumerate(codes):
        row(first_edge_ns() + index * PERIOD_NS - SETUP_NS, True, False, code)
    return rows


def stimulus_text(rows):
    """d_source lines for rst_n, trim_start, power_down and code[7:0], in that column order."""
    lines = ["* time rst_n trim_start power_down code7..code0"]
    for time_ns, levels in rows:
        lines.append(f"{time_ns * 1e-9:.4e} " + " ".join(f"{level}s" for level in levels))
    return "\n".join(lines) + "\n"


def code_stimulus(codes):
    return stimulus_text(code_rows(codes))


def sequence_rows(release_ns, trim_start, power_down_ns=None, reset_ns=None):
    """Code 255 throughout, rst_n low from reset_ns (or the start) until release_ns, trim_start held
    at one level, and power_down high from the start until power_down_ns when that is given."""
    def levels(released, down):
        return [released, trim_start, down] + [1] * 8

    down = 1 if power_down_ns is not None else 0
    rows = [(0.0, levels(1 if reset_ns is not None else 0, down))]
    if reset_ns is not None:
        rows.append((reset_ns, levels(0, down)))
    rows.append((release_ns, levels(1, down)))
    if power_down_ns is not None:
        rows.append((power_down_ns, levels(1, 0)))
    return rows


def code_pwl(codes):
    """PWL sources rst_ns, trim_starts, power_downs and c7s..c0s with the levels of code_stimulus, for
    benches that run the logic as kit cells and need no digital source."""
    rows = code_rows(codes)
    names = ["rst_n", "trim_start", "power_down"] + [f"c{bit}" for bit in range(7, -1, -1)]
    lines = ["* code sources, written by measure/stimulus.py"]
    for column, name in enumerate(names):
        points = [(0.0, rows[0][1][column])]
        for time_ns, levels in rows[1:]:
            if levels[column] != points[-1][1]:
                points.append((time_ns, points[-1][1]))
                points.append((time_ns + SWEEP_EDGE_NS, levels[column]))
        pairs = " ".join(f"{time * 1e-9:.6e} {{vdd*{level}}}" for time, level in points)
        lines.append(f"v{name}s {name}s 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


def sample_times_ns(count):
    """End of the period in which each registered code is on the outputs (just before the next falling edge)."""
    return [first_edge_ns() + (index + 1.5) * PERIOD_NS - 1.0 for index in range(count)]


def sweep_windows_ns():
    """Start time of each code's window in the dc sweep, and the time the sweep ends."""
    starts = [SWEEP_START_NS]
    for code in range(1, 256):
        hold = SWEEP_FIRST_NS if code == 1 else (SWEEP_CARRY_NS if (code - 1) % 16 == 0 else SWEEP_STEP_NS)
        starts.append(starts[-1] + hold)
    end = starts[-1] + (SWEEP_CARRY_NS if 255 % 16 == 0 else SWEEP_STEP_NS)
    return starts, end


def sweep_stimulus():
    """PWL sources d7s..d0s of the dc sweep: full scale at the operating point, then 0 to 255.
    Plain sources rather than a digital source, because the event-driven bridge forced about
    three times the time points on every code step."""
    starts, _ = sweep_windows_ns()
    lines = ["* dc sweep bit sources, written by measure/stimulus.py"]
    for bit in range(7, -1, -1):
        points = [(0.0, 1)]
        for code, start in enumerate(starts):
            level = (code >> bit) & 1
            if level != points[-1][1]:
                points.append((start, points[-1][1]))
                points.append((start + SWEEP_EDGE_NS, level))
        pairs = " ".join(f"{time * 1e-9:.6e} {{vdd*{level}}}" for time, level in points)
        lines.append(f"vd{bit}s d{bit}s 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


def sweep_stop_ns():
    return sweep_windows_ns()[1]


def sweep_sample_times_ns():
    """End of each code's window in the dc sweep."""
    starts, end = sweep_windows_ns()
    return [stop - 0.5 for stop in starts[1:] + [end]]


def trim_rows():
    """The reset and code 255 of code_rows, and one trim_start pulse after the reference has settled."""
    rows = code_rows([255])
    levels = rows[-1][1]
    rows.append((TRIM_START_NS, [levels[0], 1] + levels[2:]))
    rows.append((TRIM_START_NS + 2 * PERIOD_NS, levels))
    return rows


def edge_after_ns(time_ns):
    """First rising CLK edge at or after time_ns."""
    count = max(0, -(-(time_ns - CLOCK_DELAY_NS) // PERIOD_NS))
    return CLOCK_DELAY_NS + count * PERIOD_NS


def search_strobe_edges_ns(start_ns):
    """CLK edges of every strobe that a search started on the edge at start_ns can make: the five
    trials, then the confirming strobe at code 0 or the later one at code 31."""
    trials = [start_ns + (FIRST_STROBE_CYCLES + TRIAL_STROBE_CYCLES * index) * PERIOD_NS
              for index in range(SEARCH_TRIALS)]
    bottom = trials[-1] + TRIAL_STROBE_CYCLES * PERIOD_NS
    top = trials[-1] + TOP_CONFIRM_CYCLES * PERIOD_NS
    return trials + [bottom, top]


def poweron_search_start_ns():
    """The search request set at reset is served on the edge that raises ready."""
    return edge_after_ns(RELEASE_NS) + (SEARCH_WAIT_CYCLES - 1) * PERIOD_NS


def trim_search_start_ns():
    """The trim bench's logic has both waits at 2 cycles, so the trim_start edge starts the search."""
    return edge_after_ns(TRIM_START_NS)


def strobe_steps(edges_ns):
    """A breakpoint source, not joined to the DAC, that holds the time step after each strobe edge."""
    count = int(round(STROBE_SPAN_NS / STROBE_GAP_NS))
    times = [edge + index * STROBE_GAP_NS for edge in edges_ns for index in range(count + 1)]
    pairs = " ".join(f"{time * 1e-9:.6e} 0" for time in times)
    return ("* breakpoints after the comparator strobes, written by measure/stimulus.py\n"
            f"vstrobe_steps strobe_steps 0 pwl({pairs})\n")


def decision_stimulus():
    """d_source lines of the decision case's strobe, one CLK period high after each edge."""
    lines = ["* time strobe", "0 0s"]
    for edge in DECISION_EDGES:
        lines.append(f"{(edge + DECISION_DELAY_NS) * 1e-9:.4e} 1s")
        lines.append(f"{(edge + DECISION_DELAY_NS + PERIOD_NS / 2) * 1e-9:.4e} 0s")
    return "\n".join(lines) + "\n"


def trim_clock():
    """The trim bench's logic clock: a 20 MHz sine through the logic's threshold at VDD/2, low before
    its first rising edge, with one breakpoint just after each rising crossing. A pulse source
    sets four breakpoints a cycle, each of which restarts the time step, and the logic acts on
    rising edges only."""
    start = (TRIM_CLOCK_START_NS - PERIOD_NS / 4) * 1e-9
    edges = []
    edge = TRIM_CLOCK_START_NS
    while edge < TRIM_STOP_NS:
        edges.append(edge + CLOCK_MARK_NS)
        edge += PERIOD_NS
    pairs = " ".join(f"{time * 1e-9:.6e} 0" for time in edges)
    return ("* trim bench clock, written by measure/stimulus.py\n"
            f"vclk clk 0 sin({{vdd/2}} {{vdd/2}} {1e3 / PERIOD_NS:g}meg {start:.6e} 0 -90)\n"
            f"vclock_marks clock_marks 0 pwl({pairs})\n")


def tone_codes():
    return [round(127.5 + 127.5 * math.sin(2 * math.pi * TONE_BIN * index / TONE_SAMPLES))
            for index in range(TONE_SAMPLES)]


def code_change_ns(index):
    """Code index reaches the D pins after the rising CLK edge at CLOCK_DELAY_NS + index periods;
    the falling edge half a period later opens the latches."""
    return CLOCK_DELAY_NS + index * PERIOD_NS + REGISTER_DELAY_NS


def direct_code_pwl(codes, initial):
    """PWL sources d7s..d0s straight to the D pins through the bench's kit buffers, starting from
    the operating point at code initial."""
    lines = ["* code bit sources, written by measure/stimulus.py"]
    for bit in range(7, -1, -1):
        points = [(0.0, (initial >> bit) & 1)]
        for index, code in enumerate(codes):
            level = (code >> bit) & 1
            if level != points[-1][1]:
                start = code_change_ns(index)
                points.append((start, points[-1][1]))
                points.append((start + SWEEP_EDGE_NS, level))
        pairs = " ".join(f"{time * 1e-9:.6e} {{vdd*{level}}}" for time, level in points)
        lines.append(f"vd{bit}s d{bit}s 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


STEPS = {
    "poweron_steps": lambda: strobe_steps(search_strobe_edges_ns(poweron_search_start_ns())),
    "trim_steps": lambda: strobe_steps(search_strobe_edges_ns(trim_search_start_ns())),
    "trim_clock": trim_clock,
    "decision_steps": lambda: strobe_steps(DECISION_EDGES),
    # the tone starts from its own last code, so the run is periodic from the first edge
    "tone": lambda: direct_code_pwl(tone_codes(), tone_codes()[-1]),
    "glitch": lambda: direct_code_pwl(GLITCH_CODES, GLITCH_CODES[0]),
}


SEQUENCES = {
    # rst_n is low from the start: an edge during the first nanoseconds of the run, while the
    # supply or the operating point still moves, can meet a rejected time step, which d_cosim
    # cannot take back
    "poweron": lambda: sequence_rows(RELEASE_NS, 1),
    "powerdown": lambda: sequence_rows(60.0, 0, power_down_ns=WAKE_NS),
}


def main(argv):
    modes = ("function", "power", "power_pwl", "trim", "sweep", "decision", *SEQUENCES, *STEPS)
    if len(argv) != 3 or argv[1] not in modes:
        raise SystemExit(f"usage: stimulus.py {'|'.join(modes)} FILE")
    if argv[1] in SEQUENCES:
        text = stimulus_text(SEQUENCES[argv[1]]())
    elif argv[1] in STEPS:
        text = STEPS[argv[1]]()
    elif argv[1] == "decision":
        text = decision_stimulus()
    elif argv[1] == "sweep":
        text = sweep_stimulus()
    elif argv[1] == "power_pwl":
        text = code_pwl(power_codes())
    elif argv[1] == "trim":
        text = stimulus_text(trim_rows())
    else:
        text = code_stimulus(FUNCTION_CODES if argv[1] == "function" else power_codes())
    with open(argv[2], "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
