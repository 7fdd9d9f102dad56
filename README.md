# nunitsteer

nunitsteer is an 8-bit, 20 MS/s segmented current-steering DAC on SKY130 for the analog interface of industrial mixed-signal controllers. It runs from 1.8 V (1.62 V to 1.98 V, -40 C to 105 C). Its complementary PMOS outputs each drive 1 kohm of res_high_po with 2 pF, and the nominal full scale of 0.5 mA gives 0.5 V. The main figure is INL within 1 LSB at every corner with full scale trimmed.

The reference is regulated. Sixteen unit sources inside the array form the reference mirror, and a folded-cascode OTA drives the gate of the reference cascode (VREG) until the mirror's drain (XR) sits at the cascode node of the centre unary segment (XA). The reference then sees the same VGS and VDS as every unit at every corner and supply, and a sizing-rule measurement reads the operating point and names every unit, cascode or mirror device that leaves saturation. The control logic sequences the start: it holds the array off (HOLD) while the bias comes up, counts a bias wait and a ready wait, and only then lets the trim search strobe the comparator. Power-down (PD) stops every bias branch and the clock at the pin.

```
 IREF 10uA -> trim_array --ITRIM--> VBP (diode node) <-- reference cascode <-- XR <-- 16 reference units
               |  TRIM[4:0], TRIAL, PD, HOLD  |               ^ VREG                |
               +--IBO--> regulating_ota ------+---------------+   (+) XA   (-) XR --+
               +--IBC--> VBC diode (in unit_array), start path while HOLD is high
 D[7:0] -> thermometer_decoder -> 19 x latch_driver (gated CLK) -> switch pairs -> IOUTP / IOUTN -> 1k || 2pF
 CMP_CLK -> strongarm_comparator (IOUTP against VREF 0.5 V) -> CMP_OUT -> nunitsteer_ctrl (SAR, power sequencer)
```

## Results

Every figure below comes from one run of `bash .ci/run` in a clean clone of commit 0281ca6 with an empty HOME, held to two cores (`taskset -c 0,1`), on 2026-12-26 from 20:24 to 22:33 UTC (exit 0; signoff/nunitsteer.toml, regulating_ota.toml, strongarm_comparator.toml, trim_array.toml and unit_array.toml all SIGNOFF PASS; all four planted faults of the DAC and the layout fault of the array caught; reports `build/signoff/NAME/spec/table.md`, figures read from each run's folder). The DAC rows ran on the whole DAC with the four drawn blocks extracted from their layouts (unit_array, regulating_ota, strongarm_comparator, trim_array) and the latch drivers, the decoder and the clock cells on their schematic netlists with wire estimates. The model rows ran on parameters from block runs on the same extracted blocks, and the logic rows in Icarus and the OpenROAD flow. Each block's own row ran on that block extracted. "Where" names the corner, and the mismatch sample where the row has samples (fixed seeds, 10 a corner for dc, the array, the comparator and the trim array, 5 for trim). The commits after 0281ca6 change documents, the datasheet plots, the pending list and the record script only.

| Row | Limit | Worst | Where |
|---|---|---|---|
| INL, endpoint fit, DC code sweep, trimmed | at most 1 LSB | 0.152 LSB | ss_cold sample 6 |
| DNL, endpoint fit, DC code sweep, trimmed | at most 0.5 LSB | 0.162 LSB | ss_cold sample 8 |
| least VDS - Vdsat of unit and cascode devices at full scale | at least 50 mV | 129.2 mV | ss_cold sample 3 |
| reference-to-array drain difference at full scale | at most 10 mV | 3.38 mV | ss_cold sample 2 |
| full-scale error after trim, searched at the same corner, comparator offset included | at most 3 % | 0.88 % | ff_hot sample 2 |
| comparator decisions at +-2 mV with the search benches' step settings | none wrong | 0 wrong | every corner |
| full-scale step settled to 0.5 LSB, from the falling CLK edge | at most 40 ns | 19.88 ns | ss_cold |
| phase margin of the regulation loop | at least 55 deg | 60.7 deg | ff_hot |
| start-up, from the supply at 99 % (1 us ramp) to settled, with the logic's sequence | at most 10 us | 5.15 us | ff_hot |
| clocked code sequence error, every corner | at most 1 LSB | 0.090 LSB | ff_hot |
| total power, 20 MS/s, random codes, logic included | at most 3 mW | 1.125 mW | tt |
| model against transistors at 16 codes and both trim ends | at most 0.25 LSB | 0.081 LSB | ff_hot |
| full-scale error after the power-on search (trim_start held high through reset) | at most 3 % | 0.50 % | tt |
| overshoot of either output after the supply ramp | at most 2 % of full scale | 1.11 % | ff_hot |
| VDD current in power-down, CLK running, IREF on its own source | at most 1 uA at tt | 0.0058 uA | tt (1.74 uA at ff_hot, printed) |
| wake from power-down to full scale within 0.5 LSB | at most 10 us | 5.27 us | ff_hot |
| unit_array alone, extracted: INL of the segment currents summed by code | at most 1 LSB | 0.187 LSB | ss_cold sample 7 |
| regulating_ota alone: phase margin, OTA and array extracted | at least 55 deg | 60.7 deg | ff_hot |
| strongarm_comparator alone, extracted: offset magnitude | at most 5 mV | 3.03 mV | ff_hot sample 1 |
| trim_array alone, extracted: DNL of ITRIM over the 32 codes | at most 0.5 step | 0.494 step | ss_cold sample 9 |

doc/datasheet.md has every row by corner, the trim results of every sample, the timing, the power-on sequence, power-down and the layout.

## Views

| View | Source | Make target | Build path | Used by |
|---|---|---|---|---|
| schematic netlists | xschem/*.sch; unit_array, trim_array and thermometer_decoder typed out by scripts/gen_*.py (`make generated`) | `make netlists` | build/xschem/BLOCK.spice | every DAC bench for the blocks that are not drawn (the [library] of signoff/nunitsteer.toml) |
| extracted layouts | layout/BLOCK.py for unit_array, regulating_ota, strongarm_comparator and trim_array, with the painting helpers they share in layout/drawing.py | `make layout` | build/layout/BLOCK.gds, extracted by signoff into build/signoff/NAME/cells/BLOCK | each drawn block in every DAC bench (its [[cell]] layout key) and in its own configuration, signoff/BLOCK.toml |
| top level | spice/nunitsteer.spice (hand-written) | none | included by the decks | every DAC bench |
| model | model/nunitsteer_model.sv | compiled by the benches that use it | build/signoff/NAME/spec/model/CORNER, build/logic | model bench, logic bench |
| RTL | rtl/nunitsteer_ctrl.sv | `make rtl` | build/rtl/nunitsteer_ctrl.vvp, and nunitsteer_ctrl_short_waits.vvp with both waits at 2 cycles | d_cosim in the startup, powerdown, function and power benches; the short-wait image in the trim bench; the logic bench |
| routed logic | flow/config.mk, flow/constraint.sdc | `make flow` | build/flow/results/sky130hd/nunitsteer_ctrl/base, build/flow/nunitsteer_ctrl_cells.spice | flow bench; the logic's typical power in the power bench; `make power_cells` |

## Blocks

| Block | Source | Contents |
|---|---|---|
| unit_array | xschem/unit_array.sch, generated by scripts/gen_unit_array.py; layout drawn by layout/unit_array.py | 255 unit sources (pfet_01v8 W=5 L=6), 16 reference units, one spare, 19 segment cascodes and the reference cascode (pfet_01v8_lvt, 25 um2 a unit), the VBC diode |
| regulating_ota | xschem/regulating_ota.sch; layout drawn by layout/regulating_ota.py | NMOS-input folded cascode biased from IBO, 3.2 pF MIM compensation, bias lines pulled to their off rails by PD, VREG parked at VSS by HOLD |
| latch_driver | xschem/latch_driver.sch | transmission-gate latch, cross-coupled NOR driver whose gates cross low, switch pair sized by `weight` |
| trim_array | xschem/trim_array.sch, generated by scripts/gen_trim_array.py; layout drawn by layout/trim_array.py | IREF diode, ITRIM of 50.5 fixed steps, a half step (off while TRIAL is high) and five gate-switched binary cells, fixed IBO and IBC sinks, all in W=4 L=4 fingers; PD turns every sink off and pulls VBP to VDD; HOLD pulls VBP to VDD and joins eight copies of the VBC diode with their own sink to VBC |
| strongarm_comparator | xschem/strongarm_comparator.sch; layout drawn by layout/strongarm_comparator.py | PMOS-input StrongARM latch with a NOR set-reset latch that holds the decision |
| thermometer_decoder | xschem/thermometer_decoder.sch, generated by scripts/gen_thermometer_decoder.py | kit static CMOS cells, a kit delay buffer on every input, matched buffers on the binary bits |
| nunitsteer | spice/nunitsteer.spice (hand-written) | the blocks, PD's gate on the CLK pin, the clock buffers, the kit clock-gate cell on the latch clock (closed while SEARCH or HOLD is high), and wire estimates for the routes between the blocks |
| nunitsteer_ctrl | rtl/nunitsteer_ctrl.sv, routed by the kit's OpenROAD flow from flow/config.mk | input register, power sequencer (PD, HOLD, bias and ready waits, search request), trim sequencer with the 5-bit SAR, comparator clock |
| nunitsteer_model | model/nunitsteer_model.sv | real-number model of the outputs and the comparator, its parameters taken from block runs (doc/model.md) |

The generated schematics are committed beside their scripts.

## Layout

Four blocks are drawn, each by its own script under layout/, and each is extracted into every DAC bench and judged alone by its own configuration. The areas are signoff's figures (BLOCK.area_um2).

| Block | Size | Area | Configuration and its row |
|---|---|---|---|
| unit_array | 136.8 um x 358.3 um | 49,025 um2 | signoff/unit_array.toml: INL of the summed segment currents |
| regulating_ota | 160.9 um x 103.9 um | 16,722 um2 | signoff/regulating_ota.toml: phase margin of the loop with the OTA extracted |
| strongarm_comparator | 118.3 um x 40.3 um | 4,768 um2 | signoff/strongarm_comparator.toml: offset with 10 samples |
| trim_array | about 182 um x 125 um | 22,795 um2 | signoff/trim_array.toml: trim DNL with 10 samples |

| unit_array | regulating_ota |
|---|---|
| ![unit_array](doc/unit_array_layout.png) | ![regulating_ota](doc/regulating_ota_layout.png) |

| strongarm_comparator | trim_array |
|---|---|
| ![strongarm_comparator](doc/strongarm_comparator_layout.png) | ![trim_array](doc/trim_array_layout.png) |

The placement maps, the matching and the extracted wiring of each block are in doc/BLOCK_layout.md. The latch drivers, the decoder and the clock cells are not drawn yet and run on their schematics with wire estimates.

## Running it

Only what lands in this repository is needed, with these tools on the machine: ngspice 45 with its d_cosim code model, xschem, Magic, netgen, KLayout, Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command, which the project needs for every check. `make` checks that `$PDK_ROOT` holds the kit, installs the Python packages listed in requirements.txt into the Python on the path, draws the layout, netlists the schematics and runs the flow on the control logic.

The main job, the whole DAC on transistors at the typical corner through a clocked code sequence from the control logic:

    make && signoff sim signoff/nunitsteer.toml function --corner tt

The tests (the measurements, posts and the model in pytest, the control logic's self-checking bench around the model and its reset test in Icarus):

    make test

CI (`.ci/run`) builds everything, runs `make test`, then `signoff run` on every configuration in signoff/ (signoff/nunitsteer.toml for the DAC, and one configuration for each drawn block alone) and prints `signoff/pending`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

Runs too long for CI are make targets, and their figures are recorded in doc/records.md: `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, `make mismatch_200` the drain difference over 200 mismatch samples, `make model_mismatch` the model's INL, DNL and spectrum over 100 mismatch samples, `make power_cells` the power bench with the routed logic in kit cells, `make trim_top_end` the trim bench at tt with IREF lowered, so that the search ends at code 31, `make powerdown_records` the power-down current by block and the decoder's hold margin at every corner and crossing, and `make dynamic` a 1.015625 MHz tone (SFDR, SINAD and the largest spur of the DAC's own error) and the glitch impulse at four major carries, at tt with two mismatch samples. `make plots RUN=build/signoff/nunitsteer LABEL='...'` draws the datasheet's plots from the folder of one whole `signoff run` and names the run on each plot. A `signoff sim` run leaves no such folder, and the target says so.

## Benches

| Bench | Runs | Figures |
|---|---|---|
| devices | each device type at its size and current, with body bias | VSG, threshold and Vdsat (no row) |
| dc | top with CLK low: a binary search of TRIM on operating points to 0.5 V full scale, the sizing rules at full scale, then every code held 16 ns (24 ns where a unary segment turns on) in one transient | inl_lsb dnl_lsb sat_margin_mv drain_difference_mv |
| trim | top with PD and HOLD low and CLK low at the DAC, the control logic in d_cosim with both waits at 2 cycles, reset code, then the SAR search; xtrtol 7 with the time step held for 15 ns after every strobe | fs_error_untrimmed_pct fs_error_pct trim_code search_finished trim_saturated unguarded_strobes |
| startup | top with the control logic, supply ramp from 0 V over 1 us, rst_n released 0.1 us after it with trim_start held high, code 255; the start-up judged at the reset code until ready (in its bands for the last 0.25 us before ready, or read to the end of the run, 10.4 us after the supply), then the power-on search; xtrtol 7 with the time step held for 15 ns after every strobe | settled_us drain_difference_mv bias_up_us overshoot_pct dwell_drift_lsb fs_error_pct trim_code ready_us early_strobes unguarded_strobes |
| decision | top at code 255 with SEARCH and TRIAL high and CLK running, VREF 2 mV below, above, below and above IOUTP's operating point, four strobes through the logic's bridge, at the step settings of the trim and startup benches | wrong_decisions input_error_mv |
| powerdown (command) | the top at code 255 and the reset trim code on an operating point (the level before power-down); then the top with the control logic from the power-down operating point (PD and HOLD forced high for the first 200 ns, VBC where its diode leaves it), IREF on its own source, CLK running, power_down falling at 0.6 us | pd_current_ua wake_us wake_error_lsb overshoot_pct bias_up_us |
| function | top with the control logic, 32 codes with every major carry, sampled at the end of each period | error_lsb |
| power | top with the control logic in d_cosim, 64 seeded random codes, plus the routed logic's typical power from the flow | power_mw analog_power_mw logic_power_mw |
| settle | top, 0 to 255 and back at 20 MS/s | settling_ns |
| loop | trim_array, unit_array and regulating_ota with the 19 switch pairs at full scale into the output loads, loop broken at VREG by Tian's method | phase_margin_deg |
| model (command) | block runs on the extracted array with trim_array, regulating_ota and the 19 switch pairs into the loads: each segment's current at two output levels, with segment 7 on either output, and the load capacitance; full scale at every trim code and the half step with TRIAL high; the model in Icarus at 16 codes and a 1.00098 MHz tone; the top at the same 16 codes and at code 255 with trim codes 0 and 31 | error_lsb sfdr_dbc codes_error_lsb trim0_error_lsb trim31_error_lsb conductance_effect_lsb |
| regulating_ota | the OTA around a full-size transistor model of the reference, the centre segment and the gate loads of VBP and VBC: operating point, loop gain, rail recovery, HOLD release, power-down and wake | phase_margin_deg release_vreg_us pd_supply_na (no row) |
| trim_array | trim_array with ITRIM held at VBP's level: the 32 codes, power-down current, and HOLD with the unit array as VBC's load | itrim_ua dnl_steps pd_current_ua bias_up_us vbc_step_mv (no row) |
| trim_sweep (signoff/trim_array.toml) | trim_array alone, extracted, IREF from the bench, ITRIM into a source held at VBP's level, the 32 codes on operating points | dnl_steps |
| comparator (also in signoff/strongarm_comparator.toml) | strongarm_comparator, inputs through 1 kohm at a 0.5 V common mode with 2 pF on INP, output into a kit buffer: the trip point by ten bisection steps of one strobe each over +-20 mV, then held decisions at +-20 mV and +-2 mV read after reset | offset_mv offset_magnitude_mv wrong_decisions |
| logic (command, no corners) | nunitsteer_ctrl around the model in Icarus: 1056 searches over targets from below code 0 to above code 31 and comparator offsets from -40 mV to 40 mV against a round-to-nearest search, trim_saturated 0.1 step either side of code -0.5 and of code 31.0, the trial control against its rule and its edges, the power-on trim, the bias and ready waits counted by the bench, trim_start edges in the waits, power-down in the waits and at every trial, reset during a search, and the reset test | failures unknown_outputs |
| flow (command, no corners) | the kit's OpenROAD flow on nunitsteer_ctrl for sky130hd, slow and fast Liberty, 5 % derate, seed 20, and OpenROAD's power report at the tt Liberty | setup_slack_ns hold_slack_ns route_violations logic_power_mw |
| loop (command, signoff/regulating_ota.toml) | the loop bench with the OTA and the unit array extracted, the trim array and the switch pairs on their schematics | phase_margin_deg |
| array (signoff/unit_array.toml) | unit_array alone: 31.37 uA out of VBP, 4 uA on IBC, VREG set by operating points until XR is at XA, every CD held at its full-scale level through a zero-volt source | inl_lsb dnl_lsb |

Rows of the project's own, in signoff/nunitsteer.toml: comparator_held_decision, trim_search_finished, poweron_fs_error (at most 3 %), poweron_early_strobes (none) and poweron_strobes_held (none) on the startup bench's search, startup_overshoot (at most 2 % of full scale), pd_current (at most 1 uA at tt, printed at the other corners), wake_time (at most 10 us), wake_error (at most 0.5 LSB) and wake_overshoot (at most 2 %).

Planted faults are patches under tests/faults that `signoff run` applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| ota_polarity | the gates of the OTA's input pair exchanged in its schematic and in its layout script, built with `make netlists layout` | ota_phase_margin (the loop bench, 15 s a corner, in place of the minutes of a start-up run) |
| layout_reference_gate | one reference unit's gate strapped to VDD in the layout script | lvs of unit_array |
| decoder_order | thermometer line S3 decoded from the threshold of S4 | model_agreement |
| sar_polarity | the SAR keeps bits 4 to 1 on the wrong comparator decision | logic_bench |
| poweron_wait | a search starts as soon as it is asked for, without the ready wait | logic_bench |

The latch driver's block bench (benches/latch_driver.sp) is run by hand with a configuration that lists the block. The power-down probe (measure/powerdown_probe.py, each block's VDD current in power-down and the devices that carry it), the hold margin bench (measure/hold_margin.py, the latch clock against the decoder's outputs) and benches/hvt_pfet_off.sp run from `make powerdown_records` or a configuration written by scripts/study_config.py.

## Run times

The budget is 150 CPU-minutes for the whole of `.ci/run`, and a two-core run must end within 100 minutes. The CI run named under Results was held to two cores (`taskset -c 0,1`), so signoff ran two simulations at a time. The machine's other six cores were idle until 22:15 UTC, when the crossings and dynamic records (doc/records.md) started on them, so the last 18 minutes of the run (the end of the spec check at 22:19, the faults and the four block configurations) shared the memory with up to eight other simulations. bash's `time` gave:

| Step | Wall time | CPU time |
|---|---|---|
| build (`make all`, layouts and flow included) | 2.1 min | 2.1 CPU-minutes |
| tests (`make test`) | 0.1 min | 0.1 CPU-minutes |
| `signoff run signoff/nunitsteer.toml`, faults included | 122.2 min | 226.5 CPU-minutes |
| `signoff run signoff/regulating_ota.toml` | 0.9 min | 1.6 CPU-minutes |
| `signoff run signoff/strongarm_comparator.toml` | 1.5 min | 2.9 CPU-minutes |
| `signoff run signoff/trim_array.toml` | 0.5 min | 0.9 CPU-minutes |
| `signoff run signoff/unit_array.toml` | 1.1 min | 1.9 CPU-minutes |
| whole `.ci/run` | 128.4 min | 236.0 CPU-minutes |

Times per run in that CI run, with two runs sharing the two cores (from the time stamps of each run's folder, so a post that ran later lengthens its run):

| Bench | Runs | Mean | Longest | Sum (min) |
|---|---|---|---|---|
| comparator | 3 | 0.10 min | 0.10 min | 0.3 |
| dc | 30 | 3.44 min | 4.23 min | 103.1 |
| decision | 3 | 1.61 min | 1.67 min | 4.8 |
| function | 3 | 2.59 min | 2.86 min | 7.8 |
| loop | 3 | 0.22 min | 0.22 min | 0.6 |
| power | 1 | 5.14 min | 5.14 min | 5.1 |
| settle | 3 | 1.28 min | 1.28 min | 3.8 |
| startup | 3 | 8.69 min | 9.21 min | 26.1 |
| trim | 15 | 1.62 min | 1.75 min | 24.4 |
| model (command) | 3 | 3.15 min | 3.25 min | 9.5 |
| powerdown (command) | 3 | 10.14 min | 10.82 min | 30.4 |

The run took 128.4 minutes and 236.0 CPU-minutes, over the 150 CPU-minute budget, the 100-minute bound on two cores and CI's 120 minutes, and the item stands in `signoff/pending` (cpu_budget). Against the run of 78ac3f6 (one drawn block), the three cuts of this commit (one supply-ramp run for the start-up and power-on figures, no first operating point and no direct Newton attempt in the dc search, the trim bench's logic clock as a sine with one breakpoint a cycle) took out the three startup runs (20.8 CPU-minutes) and a third of the trim bench, while the benches that run the DAC's clock or many operating points grew by 40 % to 100 % between the two runs (powerdown 19.6 to 30.4, model 4.7 to 9.5, function 5.5 to 7.8, decision 2.8 to 4.8 CPU-minutes, dc 92.6 to 103.1). Between them the OTA, comparator and trim array became extracted and the CD route estimates rose from 20 fF to 55 fF; which of the two costs the time was not traced. The startup, powerdown, function, power, trim and decision decks set `xtrtol=7` in place of the 1 that XSPICE forces on any deck with A devices. The trim and startup benches hold the time step for 15 ns after every comparator strobe, so their decisions do not turn on that setting.
