import math
import os
import re
import subprocess
import sys

from measure import figure, linearity, read_raw, run_post

SEGMENTS = 19
TRIM_CODES = 32
UNTRIMMED = 13
TRIM_ENDS = [0, 31]
CENTRE_SEGMENT = 7           # the regulation follows this segment's cascode node (XA)          # full scale compared at both ends of the range too
LOW_LEVEL_SHIFT = -0.5       # the IOUTP load's return in the low-level run (V)
ADMITTANCE_HZ = 10e6

# 16k + ((5k + 3) mod 16): every thermometer threshold is crossed, and each binary bit is on in
# eight codes and off in eight
AGREEMENT_CODES = [16 * k + (5 * k + 3) % 16 for k in range(16)]
TOP_WINDOW_NS = 32.0         # a 21-LSB step settles to 0.01 LSB in about 24 ns at ss_cold
TOP_EDGE_NS = 0.2

TONE_SAMPLES = 4096
TONE_CYCLES = 205            # 1.00098 MHz at 20 MS/s
RECORD_CYCLES = [13, 51, 205, 411, 821, 1229, 1637, 2047]   # 0.06 to 10 MHz, each prime to 4096

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


def tone_codes(cycles=TONE_CYCLES):
    return [min(255, max(0, round(127.5 + 127.5 * math.sin(2 * math.pi * cycles * n / TONE_SAMPLES))))
            for n in range(TONE_SAMPLES)]


# NETLISTS

def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)}


def kit_cells_missing(netlist_text, used_text, kit_text):
    """Kit standard cells that the top uses and the blocks' netlist does not define, copied from the kit."""
    defined = defined_subcircuits(netlist_text)
    used = {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", used_text)}
    cells = []
    for name in sorted(used - defined):
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", kit_text, flags=re.M | re.S | re.I)
        if not match:
            raise ValueError(f"the kit has no cell {name}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def prepare_folder(root, directory, bench_files):
    """Write the kit cells that the bench files use and the netlist lacks, and ngspice's settings,
    into a command bench's run folder."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist_text = handle.read()
    used = ""
    for name in bench_files:
        with open(os.path.join(root, name)) as handle:
            used += handle.read()
    with open(os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)) as handle:
        kit_text = handle.read()
    with open(os.path.join(directory, "kit_cells.spice"), "w") as handle:
        handle.write(kit_cells_missing(netlist_text, used, kit_text))
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICE_INIT) + "\n")


def run_ngspice(directory, deck_name, log_name):
    result = subprocess.run(["ngspice", "-b", deck_name, "-o", log_name], cwd=directory,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    with open(os.path.join(directory, log_name)) as handle:
        log = handle.read()
    if result.returncode != 0 or re.search(r"^\s*Error", log, flags=re.M):
        raise ValueError(f"ngspice {deck_name} failed (exit {result.returncode}), see {log_name}")
    if "Transient op" in log:
        raise ValueError(f"ngspice {deck_name}: an operating point fell back to a transient one")


def read_block_raw(directory, name, traces):
    return read_raw(os.path.join(directory, name), traces, time=False, same_length=False)


# MODEL PARAMETERS FROM THE BLOCK RUN

def segment_traces():
    return [f"i(vcd{k})" for k in range(SEGMENTS)]


def segment_current(values, k, point=0):
    current = values[f"i(vcd{k})"][point].real
    if not current > 0:
        raise ValueError(f"segment {k} carries {current} A, not a current out of the array")
    return current


def cd_levels(directory):
    """Each CD line's level with every segment on IOUTP at the untrimmed code."""
    high = read_block_raw(directory, "level_high.raw", [f"v(cd{k})" for k in range(SEGMENTS)])
    return [high[f"v(cd{k})"][0].real for k in range(SEGMENTS)]


def model_parameters(directory):
    currents = segment_traces()
    high = read_block_raw(directory, "level_high.raw", ["v(ioutp)", *currents])
    low = read_block_raw(directory, "level_low.raw", ["v(ioutp)", *currents])
    level_n = read_block_raw(directory, "level_n.raw", ["v(ioutn)", *currents])
    admittance_p = read_block_raw(directory, "admittance_p.raw", ["v(ioutp)"])
    admittance_n = read_block_raw(directory, "admittance_n.raw", ["v(ioutn)"])
    trim = read_block_raw(directory, "trim_codes.raw", currents)
    trial = read_block_raw(directory, "trial.raw", currents)

    if len(trim["i(vcd0)"]) != TRIM_CODES:
        raise ValueError(f"trim_codes.raw has {len(trim['i(vcd0)'])} points for {TRIM_CODES} codes")

    full_scale = [sum(segment_current(trim, k, code) for k in range(SEGMENTS)) for code in range(TRIM_CODES)]
    high_currents = [segment_current(high, k) for k in range(SEGMENTS)]
    low_currents = [segment_current(low, k) for k in range(SEGMENTS)]
    level_high = high["v(ioutp)"][0].real
    level_low = low["v(ioutp)"][0].real

    # I_k(V) = I_k - g_k V through the two output levels
    conductance = [(lower - upper) / (level_high - level_low) for upper, lower in zip(high_currents, low_currents)]
    short_circuit = [upper + g * level_high for upper, g in zip(high_currents, conductance)]

    def capacitance(values, trace):
        impedance = complex(values[trace][0])
        return (1 / impedance).imag / (2 * math.pi * ADMITTANCE_HZ)

    # the same with the regulation's own segment 7 on IOUTN
    centre_high = read_block_raw(directory, "centre_n_high.raw", ["v(ioutp)", *currents])
    centre_low = read_block_raw(directory, "centre_n_low.raw", ["v(ioutp)", *currents])
    centre_span = centre_high["v(ioutp)"][0].real - centre_low["v(ioutp)"][0].real
    centre_conductance = [(segment_current(centre_low, k) - segment_current(centre_high, k)) / centre_span
                          if k != CENTRE_SEGMENT else math.nan for k in range(SEGMENTS)]

    n_current = sum(segment_current(level_n, k) for k in range(SEGMENTS))
    return {
        "r_load_p": level_high / sum(high_currents),
        "r_load_n": level_n["v(ioutn)"][0].real / n_current,
        "c_load_p": capacitance(admittance_p, "v(ioutp)"),
        "c_load_n": capacitance(admittance_n, "v(ioutn)"),
        "ref_code": UNTRIMMED,
        "seg": list(zip(short_circuit, conductance)),
        "fs": full_scale,
        "half_step": full_scale[UNTRIMMED] - sum(segment_current(trial, k) for k in range(SEGMENTS)),
        "full_scale_v": level_high,
        "centre_n_conductance": centre_conductance,
    }


def write_parameters(parameters, path):
    lines = [f"{name} {parameters[name]:.9e}" for name in ("r_load_p", "r_load_n", "c_load_p", "c_load_n")]
    lines.append(f"ref_code {parameters['ref_code']}")
    lines += [f"seg {k} {current:.9e} {g:.9e}" for k, (current, g) in enumerate(parameters["seg"])]
    lines += [f"fs {code} {current:.9e}" for code, current in enumerate(parameters["fs"])]
    lines.append(f"half_step {parameters['half_step']:.9e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# MODEL IN ICARUS

def compile_model(root, directory):
    image = os.path.join(directory, "model_codes_tb.vvp")
    sources = [os.path.join(root, "model", name) for name in ("nunitsteer_model.sv", "model_codes_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", image, *sources], check=True)
    return image


def run_model(image, directory, params, codes, name, static, trim=UNTRIMMED):
    codes_path = os.path.join(directory, f"{name}.codes")
    out_path = os.path.join(directory, f"{name}.levels")
    with open(codes_path, "w") as handle:
        handle.write("".join(f"{code}\n" for code in codes))
    arguments = ["vvp", "-n", image, f"+params={params}", f"+codes={codes_path}", f"+trim={trim}",
                 f"+out={out_path}"]
    if static:
        arguments.append("+static=1")
    result = subprocess.run(arguments, cwd=directory, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ValueError(f"model run {name} failed: {result.stdout}{result.stderr}")
    return read_levels(out_path, codes)


def read_levels(path, codes):
    levels = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}: unparsed line {line!r}")
            levels.append((int(fields[0]), float(fields[1]), float(fields[2])))
    if [code for code, _, _ in levels] != list(codes):
        raise ValueError(f"{path}: the codes read back differ from the codes applied")
    if not all(math.isfinite(p) and math.isfinite(n) for _, p, n in levels):
        raise ValueError(f"{path}: a level is not finite")
    return [(p, n) for _, p, n in levels]


# TRANSISTOR TOP AT THE SAME CODES

def code_sources(codes):
    lines = []
    for bit in range(8):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for index, code in enumerate(codes[1:], start=1):
            level = (code >> bit) & 1
            if level != points[-1][1]:
                start = index * TOP_WINDOW_NS
                points.append((start, points[-1][1]))
                points.append((start + TOP_EDGE_NS, level))
        pairs = " ".join(f"{time * 1e-9:.6e} {{vdd*{level}}}" for time, level in points)
        # the dc value is code 255, which the operating points at the ends of the trim range read
        lines.append(f"vd{bit}s d{bit}s 0 dc {{vdd}} pwl({pairs})")
    return "\n".join(lines) + "\n"


def trim_sources(code):
    """Trim bits at the supply level from 0/1 sources that the control lines can alter."""
    return "".join(f"vtrimbit{bit} trimbit{bit} 0 {(code >> bit) & 1}\nbt{bit}s t{bit}s 0 v = {{vdd}} * v(trimbit{bit})\n"
                   for bit in range(5))


def top_levels(directory, header, codes):
    """Both outputs of the top at each code with the reset trim code, and at code 255 with each
    end of the trim range, read from operating points after the code run."""
    stop_ns = len(codes) * TOP_WINDOW_NS
    ends = ""
    for code in TRIM_ENDS:
        ends += "".join(f"alter vtrimbit{bit} = {(code >> bit) & 1}\n" for bit in range(5))
        ends += f"op\nprint v(ioutp) v(ioutn) > trim_{code}.txt\n"
    with open(os.path.join(directory, "top.sp"), "w") as handle:
        handle.write(header + code_sources(codes) + trim_sources(UNTRIMMED) + ".include model_top_circuit.sp\n"
                     f".control\ntran 1n {stop_ns:.1f}n\nwrite top.raw v(ioutp) v(ioutn)\n{ends}.endc\n.end\n")
    run_ngspice(directory, "top.sp", "top.log")

    traces = read_raw(os.path.join(directory, "top.raw"), ["v(ioutp)", "v(ioutn)"])
    times = traces["time"]
    if times[-1] < stop_ns * 1e-9 * 0.999:
        raise ValueError("top.raw ends before the last code's window")

    def at(trace, time):
        for index in range(1, len(times)):
            if times[index] >= time:
                share = (time - times[index - 1]) / (times[index] - times[index - 1])
                return trace[index - 1] + share * (trace[index] - trace[index - 1])
        raise ValueError(f"top.raw has no point at {time} s")

    reads = [((index + 1) * TOP_WINDOW_NS - 0.5) * 1e-9 for index in range(len(codes))]
    levels = [(at(traces["v(ioutp)"], time), at(traces["v(ioutn)"], time)) for time in reads]
    return levels, {code: printed_levels(os.path.join(directory, f"trim_{code}.txt")) for code in TRIM_ENDS}


def printed_levels(path):
    """v(ioutp) and v(ioutn) from an ngspice print of an operating point."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(v\(iout[pn]\))\s*=\s*(\S+)", line, flags=re.I)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    if set(values) != {"v(ioutp)", "v(ioutn)"} or not all(math.isfinite(v) for v in values.values()):
        raise ValueError(f"{path} has no finite v(ioutp) and v(ioutn)")
    return values["v(ioutp)"], values["v(ioutn)"]


# FIGURES

def conductance_report(parameters):
    """Output conductances with every segment on IOUTP and with segment 7 on IOUTN, and the largest
    change that either set makes to a level, R_L x sum |g_k| of the full scale, in LSB."""
    ways = {"all_p": [g for _, g in parameters["seg"]], "centre_n": parameters["centre_n_conductance"]}
    largest = 0.0
    for way, conductances in ways.items():
        unary = [g for k, g in enumerate(conductances[:15]) if k != CENTRE_SEGMENT]
        binary = conductances[15:]
        figure(f"g_unary_{way}_ps", sum(unary) / len(unary) * 1e12, 2)
        figure(f"g_binary_min_{way}_ps", min(binary) * 1e12, 2)
        figure(f"g_binary_max_{way}_ps", max(binary) * 1e12, 2)
        total = sum(abs(g) for k, g in enumerate(conductances) if k != CENTRE_SEGMENT or way == "all_p")
        largest = max(largest, parameters["r_load_p"] * total * 255)
    figure("conductance_effect_lsb", largest, 6)


def agreement_lsb(codes, model, top, model_ends=(), top_ends=()):
    """Largest model-to-top difference on either output, in LSB of the top's own endpoint line,
    over the codes and any pairs of full-scale levels at the ends of the trim range."""
    worst = 0.0
    for side in (0, 1):
        lsb = abs(top[-1][side] - top[0][side]) / (codes[-1] - codes[0])
        for model_level, top_level in zip(list(model) + list(model_ends), list(top) + list(top_ends)):
            worst = max(worst, abs(model_level[side] - top_level[side]) / lsb)
    return worst


def sfdr_dbc(samples, cycles):
    import numpy

    spectrum = numpy.abs(numpy.fft.rfft(numpy.asarray(samples) - numpy.mean(samples))) ** 2
    fundamental = spectrum[cycles]
    spurs = numpy.delete(spectrum[1:], cycles - 1)
    return 10 * math.log10(fundamental / numpy.max(spurs))


def records(image, directory, params_path):
    """INL and DNL of every code and the SFDR over frequency, on the model of this sample."""
    levels = run_model(image, directory, params_path, list(range(256)), "codes", static=True)
    results = [linearity.summary([level[side] for level in levels]) for side in (0, 1)]
    inl = max(result["inl_lsb"] for result in results)
    dnl = max(result["dnl_lsb"] for result in results)
    figure("inl_lsb", inl)
    figure("dnl_lsb", dnl)
    for cycles in RECORD_CYCLES:
        tone = run_model(image, directory, params_path, tone_codes(cycles), f"tone_{cycles}", static=False)
        worst = min(sfdr_dbc([p for p, _ in tone], cycles), sfdr_dbc([n for _, n in tone], cycles))
        figure(f"sfdr_dbc_{cycles}", worst, 2)


def main():
    root = os.getcwd()
    directory = os.environ["SIGNOFF_DIR"]
    header_path = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    prepare_folder(root, directory, ("spice/nunitsteer.spice", "benches/fixtures.sp", "benches/model_blocks.sp",
                                     "benches/model_trim.sp", "benches/model_top.sp"))
    with open(os.path.join(directory, "model_top_circuit.sp"), "w") as handle:
        handle.write(f".include {root}/spice/nunitsteer.spice\n.include {root}/benches/model_top.sp\n")

    corner = os.environ.get("SIGNOFF_CORNER", "")
    header = (f"* nunitsteer model bench at {corner}\n.include {header_path}\n.include {netlist_path}\n"
              f".include kit_cells.spice\n.include {root}/benches/fixtures.sp\n")

    # BLOCK RUN
    with open(os.path.join(directory, "blocks.sp"), "w") as handle:
        handle.write(header + f".include {root}/benches/model_blocks.sp\n.end\n")
    run_ngspice(directory, "blocks.sp", "blocks.log")
    levels = "".join(f".param cd{k} = {level:.9f}\n" for k, level in enumerate(cd_levels(directory)))
    with open(os.path.join(directory, "trim.sp"), "w") as handle:
        handle.write(header + levels + f".include {root}/benches/model_trim.sp\n.end\n")
    run_ngspice(directory, "trim.sp", "trim.log")
    parameters = model_parameters(directory)
    params_path = os.path.join(directory, "model.params")
    write_parameters(parameters, params_path)

    # MODEL AND TOP AT 16 CODES, MODEL ON THE TONE
    image = compile_model(root, directory)
    if sys.argv[1:] == ["--records"]:
        records(image, directory, params_path)
        return
    model = run_model(image, directory, params_path, AGREEMENT_CODES, "agreement", static=True)
    top, top_ends = top_levels(directory, header, AGREEMENT_CODES)
    model_ends = {code: run_model(image, directory, params_path, [255], f"trim_{code}", static=True, trim=code)[0]
                  for code in TRIM_ENDS}
    tone = run_model(image, directory, params_path, tone_codes(), "tone", static=False)

    with open(os.path.join(directory, "agreement.csv"), "w") as handle:
        handle.write("code,model_p,model_n,top_p,top_n\n")
        for code, (model_p, model_n), (top_p, top_n) in zip(AGREEMENT_CODES, model, top):
            handle.write(f"{code},{model_p:.9e},{model_n:.9e},{top_p:.9e},{top_n:.9e}\n")

    figure("full_scale_v", parameters["full_scale_v"], 6)
    conductance_report(parameters)
    figure("half_step_ua", parameters["half_step"] * 1e6)
    figure("codes_error_lsb", agreement_lsb(AGREEMENT_CODES, model, top))
    for code in TRIM_ENDS:
        figure(f"trim{code}_error_lsb", agreement_lsb(AGREEMENT_CODES, model, top, [model_ends[code]], [top_ends[code]]))
    figure("error_lsb", agreement_lsb(AGREEMENT_CODES, model, top, [model_ends[c] for c in TRIM_ENDS],
                                      [top_ends[c] for c in TRIM_ENDS]))
    figure("sfdr_dbc", min(sfdr_dbc([p for p, _ in tone], TONE_CYCLES), sfdr_dbc([n for _, n in tone], TONE_CYCLES)), 2)


if __name__ == "__main__":
    run_post(main, "model")
