# Real-number model

model/nunitsteer_model.sv holds a real-number model of the DAC outputs (nunitsteer_model) and of the full-scale comparator (nunitsteer_comparator). It runs in Icarus (`iverilog -g2012`), which carries the real ports as they are.

## Model

Each segment k has a short-circuit current I_k and an output conductance g_k. The segments that are on feed IOUTP and the others feed IOUTN, so each output settles to

    V = R_L x sum(I_k) / (1 + R_L x sum(g_k))

with the time constant C_L x R_L / (1 + R_L x sum(g_k)), both sums taken over the segments on that output. S0 to S14 are on when code[7:4] is above k, and S15 to S18 follow code[0] to code[3].

The currents follow the trim code as I_k x I_FS(trim) / I_FS(ref_code), where I_FS is the simulated full-scale table, so each code carries its own step error. While TRIAL is high the half-step cell is off and the currents are scaled by (I_FS(trim) - half_step) / I_FS(trim). While PD or HOLD is high every segment is off, with neither current nor conductance, so both outputs relax to 0 V with the time constant C_L x R_L.

The segment latches are transparent while CLK is low, so a code registered on the rising edge reaches the outputs on the falling edge. The latch clock goes through the clock gate, which holds it low while SEARCH or PD is high, so SEARCH acts on the latches alone. TRIM and TRIAL act on the reference at once. The settling of the reference itself is not modelled, and neither is the dip of about three steps that the half-step cell's gate charge gives when TRIAL falls.

After every change the outputs relax from where they stood towards the new levels. The exponential is evaluated in closed form at each update, every STEP ns (0.1 ns by default) until both outputs are within 1 pV of their levels. A bench that calls `model.update_outputs()` just before it reads v_p and v_n gets exact values at any time. Unknown inputs give NaN outputs.

The comparator compares v_in with vref + offset on the rising edge of cmp_clk and holds the decision after 3 ns until the next edge. The offset is a real input, so a bench can sweep it without recompiling. A NaN input gives an unknown decision, and the decision is unknown until the first clock.

## Parameter file

The model reads its parameters from the file named by `+params=FILE`, one record a line in any order. Every record is required, and a missing, repeated, unknown or malformed record stops the simulation with `$fatal`.

| Record | Values |
|---|---|
| `r_load_p`, `r_load_n` | load resistance (ohm) |
| `c_load_p`, `c_load_n` | load capacitance (F) |
| `ref_code` | trim code at which the segment currents were taken |
| `seg k I g` | segment k = 0 to 18: current (A) at 0 V and output conductance (S), which the block runs can give a small negative value through the regulation |
| `fs c I` | trim code c = 0 to 31: full-scale current (A) with TRIAL low |
| `half_step` | full-scale current of the half-step cell (A), output-referred |

## Codes bench

model/model_codes_tb.sv drives the model with a list of codes and writes one line `code v_p v_n` per code (`%.9e`).

    iverilog -g2012 -Wall -o build/model_codes_tb.vvp model/nunitsteer_model.sv model/model_codes_tb.sv
    vvp -n build/model_codes_tb.vvp +params=FILE +codes=CODES +trim=N +out=OUT [+trial=1] [+search=1] [+static=1]

| Plusarg | Meaning |
|---|---|
| `+params=FILE` | parameter file (required) |
| `+codes=FILE` | one code 0 to 255 a line (required) |
| `+trim=N` | trim code 0 to 31 (required) |
| `+out=FILE` | samples (required) |
| `+trial=1` | TRIAL high, half-step cell off (default 0) |
| `+search=1` | SEARCH high, latch clock gated low (default 0) |
| `+pd=1`, `+hold=1` | PD or HOLD high, every segment off (default 0) |
| `+static=1` | CLK held low, each code sampled 20 x R_L x C_L after it is applied (default 0) |

In the clocked mode CLK runs at 20 MS/s and each code is registered on a rising edge. It reaches the outputs on the falling edge, and the outputs are read on the next rising edge, 25 ns later. The first code starts from code 0 settled. 4096 codes take under 2 s.

## Model bench

The command bench model (measure/model_bench.py) takes the parameters at its corner from block runs on the extracted unit array with trim_array, regulating_ota and the 19 switch pairs into the loads (benches/model_blocks.sp). With every segment on IOUTP it reads each segment's current in its CD line at the normal output level and with the load's return moved to -0.5 V, which gives I_k and g_k, and the load capacitance of each output from its admittance at 10 MHz. The full scale at every trim code and the half step with TRIAL high come from a DC sweep of the trim code (benches/model_trim.sp) with each CD line held at the level that the switch pairs gave it. The switch pairs are left out of that sweep because a DC sweep through the segment latches fell back to gmin stepping at every point (1.4 s a point against 0.5 s), and holding the lines changes a segment's current by its output conductance (about 2 pS for a unary segment at tt) times the tens of millivolts that CD would move over the trim range, about a part in 10^9.

The bench then runs the model at the 16 codes 16k + ((5k + 3) mod 16) with CLK held low, and the transistor top at the same codes, each held 32 ns with CLK low, and prints error_lsb, the largest difference on either output in LSB of the top's own endpoint line. It also runs the model on a 1.00098 MHz tone (205 cycles in 4096 samples at 20 MS/s) and prints sfdr_dbc, the worse of the two outputs. With `--records` it prints the INL and DNL over all 256 codes and the SFDR at eight tones in place of the top run, for `make model_mismatch`.

## Tests

- tests/test_model_bench.py checks the agreement figure in the top's LSB, that the 16 codes switch every bit, and R12 of the design review: on the parameters the model bench wrote at tt, exchanging the currents of bits 1 and 2 gives an error_lsb of 2.0 at the 16 codes and 0.0 at the codes 16k + 8.
- tests/test_model_known.py runs the codes bench on tests/cases/model_known.params, whose round values give levels that are worked out by hand in the test. Its full scale follows the trim range, 7.8125 uA x (51 + code) with ref_code 13, except code 20, which lies 5 uA above that line. The cases cover nonzero g_k, trim codes away from ref_code, TRIAL high, SEARCH high without TRIAL (half step kept), PD and HOLD, and the exponential after a clocked code change. Spoilt parameter files must stop the run.
- tests/logic/run.sh runs the control logic with the model (nunitsteer_ctrl_tb.sv, on tests/logic/nunitsteer_logic.params) and the reset test (nunitsteer_ctrl_reset_tb.sv). It prints `failures = N` and `unknown_outputs = N`, and exits non-zero only when a bench did not run to its figure. `make test` fails on any nonzero figure.

The logic bench's parameters (tests/logic/nunitsteer_logic.params) give 0.5 mA x (51 + code) / 64 of full scale, 0.5 V at ref_code 13. The bench sets vref so that vref + offset lands on chosen fractional trim codes, from 2 steps below code 0 to 3.5 steps above code 31 and at 0.4, 0.5 and 0.6 of a step above every code, each at offsets of -5, -2, -1, 0, 1, 2 and 5 mV. It then holds vref at 0.5 V and sweeps the offset from -40 mV to 40 mV. Every result is compared with the code whose trimmed full scale (TRIAL low) is nearest to vref + offset. A threshold halfway between two codes is decided by rounding in the comparator, so both codes are accepted there. trim_saturated is compared with the level that the confirming strobe sees, computed from the parameters: the level of code 0 with TRIAL high (code -0.5), and the level of code 31 with TRIAL low. Targets 0.4 and 0.6 of a step below code 0 and 0.1 of a step either side of code 31.0 (30.9 stores 31 unflagged, 31.1 flagged) check both boundaries.

Besides the sweeps, a monitor follows the sequencer on every edge from the bench's own constants (the bias wait of 48 edges, the ready wait of 64 and the first trial's 16, so no strobe before edge 128 after bias enable) and checks pd against power_down two edges earlier, d frozen while pd is high, hold, ready, the request flag, each trial, each abort, and trial against search and not (confirm and trim[0]). The confirming strobe is expected 12 cycles after the last decision at code 0 and 16 at code 31. trial must change only on a rising edge or on reset, and never twice in one time step. The sequences cover the power-up with trim_start low and tied high, trim_start edges in the bias and ready waits and on the edge that raises ready, edges during a search, the targets around both flag boundaries, power-down in the bias wait, in the ready wait and at the strobe, the edge after it and the decision of every trial (both confirming strobes included), and reset during a search, at a strobe and in power-down. A run of tests/logic/run.sh checks 1056 searches, 220 of them at a tie, and 19 aborts, and both benches together took 3.3 s (`time bash tests/logic/run.sh`, 2026-12-26).

The zero-delay simulation cannot show a runt that gates would make, so tests/test_routed_trial.py follows the trial pin of the routed netlist back through its buffers and fails unless a flip-flop drives it.
