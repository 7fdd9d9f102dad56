# nunitsteer

nunitsteer is an 8-bit, 20 MS/s segmented current-steering DAC on SKY130 for the analog interface of industrial mixed-signal controllers. It runs from 1.8 V (1.62 V to 1.98 V, -40 C to 105 C). Its complementary PMOS outputs each drive 1 kohm of res_high_po with 2 pF, and the nominal full scale of 0.5 mA gives 0.5 V. The main figure is INL within 1 LSB at every corner with full scale trimmed.

The reference is regulated. Sixteen unit sources inside the array form the reference mirror, and a folded-cascode OTA drives the gate of the reference cascode (VREG) until the mirror's drain (XR) sits at the cascode node of the centre unary segment (XA). The reference then sees the same VGS and VDS as every unit at every corner and supply, and a sizing-rule measurement reads the operating point and names every unit, cascode or mirror device that leaves saturation.

```
 IREF 10uA -> trim_array --ITRIM--> VBP (diode node) <-- reference cascode <-- XR <-- 16 reference units
               |  TRIM[4:0], SEARCH        |                  ^ VREG                |
               +--IBO--> regulating_ota ---+------------------+   (+) XA   (-) XR --+
               +--IBC--> VBC diode (in unit_array)
 D[7:0] -> thermometer_decoder -> 19 x latch_driver (gated CLK) -> switch pairs -> IOUTP / IOUTN -> 1k || 2pF
 CMP_CLK -> strongarm_comparator (IOUTP against VREF 0.5 V) -> CMP_OUT -> nunitsteer_ctrl (SAR)
```

## Results

Every figure below comes from one run of `bash .ci/run` in a clean clone of commit ae026c5 with an empty HOME, held to two cores (`taskset -c 0,1`), on 2026-12-26 from 00:10 to 01:18 UTC (report `build/signoff/nunitsteer/spec/table.md` and `build/signoff/unit_array/spec/table.md`). Both configurations ended SIGNOFF PASS. The DAC rows ran on the whole DAC with the unit array drawn and extracted and every other block on its schematic netlist with wire estimates. "Where" names the corner, and the mismatch sample where the row has samples (fixed seeds, 10 a corner for dc and the array, 5 for trim). doc/datasheet.md gives the same run by corner.

| Row | Limit | Worst | Where | Range over the runs |
|---|---|---|---|---|
| INL, endpoint fit, DC code sweep, trimmed | at most 1 LSB | 0.202 LSB | ss_cold sample 8 | 0.077 to 0.202 |
| DNL, endpoint fit, DC code sweep, trimmed | at most 0.5 LSB | 0.172 LSB | ss_cold sample 4 | 0.056 to 0.172 |
| INL within half an LSB (stretch) | at most 0.5 LSB | 0.202 LSB | ss_cold sample 8 | 0.077 to 0.202 |
| least VDS - Vdsat of unit and cascode devices at full scale | at least 50 mV | 131.2 mV | ss_cold sample 1 | 131.2 to 207.7 |
| reference-to-array drain difference at full scale | at most 10 mV | 3.82 mV | ff_hot sample 1 | 1.00 to 3.82 |
| full-scale error after trim, comparator offset included | at most 3 % | 0.83 % | tt sample 4 | 0.01 to 0.83 |
| full-scale error before trim (printed only) | none | -9.73 % | ff_hot sample 2 | -9.73 to +6.85 |
| full-scale step settled to 0.5 LSB, from the falling CLK edge | at most 40 ns | 19.27 ns | ss_cold | 13.65 to 19.27 |
| phase margin of the regulation loop | at least 55 deg | 63.4 deg | ff_hot | 63.4 to 66.9 |
| start-up, from the supply at 99 % (1 us ramp) to settled | at most 10 us | 4.50 us | ss_cold | 3.48 to 4.50 |
| worst segment's cascode node against XR at the end of the start-up run | at most 10 mV | 0.218 mV | ff_hot | 0.082 to 0.218 |
| clocked code sequence error, typical (function_typical) | at most 1 LSB | 0.050 LSB | tt | 0.050 |
| clocked code sequence error, every corner (function) | at most 1 LSB | 0.075 LSB | ff_hot | 0.047 to 0.075 |
| total power, 20 MS/s, random codes, logic included | at most 3 mW | 1.08 mW | tt | 1.08 |
| model against transistors at 16 codes | at most 0.25 LSB | 0.081 LSB | ff_hot | 0.048 to 0.081 |
| SFDR of a 1 MHz tone on the model (stretch) | at least 55 dBc | 67.4 dBc | tt | 67.4 |
| failed checks of the logic bench around the model | 0 | 0 count | Icarus, no corner | 0 |
| outputs unknown after reset in Icarus | 0 | 0 count | Icarus, no corner | 0 |
| setup slack of the routed logic, slow and fast Liberty, 5 % derate | at least 0 ns | 8.458 ns | flow, slow and fast Liberty | 8.458 |
| hold slack of the routed logic, slow and fast Liberty, 5 % derate | at least 0 ns | 0.105 ns | flow, slow and fast Liberty | 0.105 |
| violations left after detailed routing of the logic | 0 | 0 count | flow, slow and fast Liberty | 0 |
| unit_array alone, extracted: INL of the segment currents summed by code | at most 1 LSB | 0.187 LSB | ss_cold sample 7 | 0.058 to 0.187 |

The power row adds the routed control logic's power from the flow (OpenROAD's report at the tt Liberty, 20 MHz clock, activity 0.5 on the code inputs, 0.043 mW) to the DAC's own 1.037 mW, because the logic runs in d_cosim in the power bench and draws no current there. With the logic as kit cells the same bench gives 0.024 mW for the logic (`make power_cells`, doc/records.md). The project's own rows held in the same run: no wrong held comparator decision at any corner (comparator_held_decision), and trim_done was high at the read time in all 15 trim runs (trim_search_finished). The planted faults ota_polarity, decoder_order and sar_polarity were caught by their rows, and layout_reference_gate by the LVS of unit_array.

signoff/unit_array.toml passed with no DRC error in either deck, an LVS match (293 devices once the parallel units are merged and the shorted dummies dropped), its row and its caught fault. What stays open is in `signoff/pending`: the run times of single dc, trim and power runs, and findings that no specification row covers (the latch driver's dummy load and CD headroom, the trim cell's gate charge, the start-up overshoot, the comparator latch at an operating point).

After a 1 us supply ramp the full-scale output overshoots its final level for about 1 us while VBP settles. In the start-up runs of the same CI run it peaked at 0.738 V against 0.497 V at tt, 0.873 V against 0.533 V at ss_cold and 0.526 V against 0.453 V at ff_hot. No row covers it, and it stands in `signoff/pending`.

## Blocks

| Block | Source | Contents |
|---|---|---|
| unit_array | xschem/unit_array.sch, generated by scripts/gen_unit_array.py; layout drawn by scripts/gen_unit_array_layout.py | 255 unit sources (pfet_01v8 W=5 L=6), 16 reference units, one spare, 19 segment cascodes and the reference cascode (pfet_01v8_lvt, 25 um2 a unit), the VBC diode |
| regulating_ota | xschem/regulating_ota.sch | NMOS-input folded cascode biased from IBO, 3.2 pF MIM compensation, bias lines pulled to their off rails by PD, VREG parked at VSS by HOLD |
| latch_driver | xschem/latch_driver.sch | transmission-gate latch, cross-coupled NOR driver whose gates cross low, switch pair sized by `weight` |
| trim_array | xschem/trim_array.sch, generated by scripts/gen_trim_array.py | IREF diode, ITRIM of 53.5 fixed steps, a half step and five gate-switched binary cells, fixed IBO and IBC sinks |
| strongarm_comparator | xschem/strongarm_comparator.sch | PMOS-input StrongARM latch with a NOR set-reset latch that holds the decision |
| thermometer_decoder | xschem/thermometer_decoder.sch, generated by scripts/gen_thermometer_decoder.py | kit static CMOS cells, a delay gate on every input, matched buffers on the binary bits |
| nunitsteer | spice/nunitsteer.spice (hand-written) | the blocks, the clock buffers, the kit clock-gate cell on the latch clock, and wire estimates for the routes between the blocks |
| nunitsteer_ctrl | rtl/nunitsteer_ctrl.sv, routed by the kit's OpenROAD flow from flow/config.mk | input register, power sequencer (PD, HOLD, bias and ready waits), trim sequencer with the 5-bit SAR, comparator clock |
| nunitsteer_model | model/nunitsteer_model.sv | real-number model of the outputs and the comparator, its parameters taken from block runs (doc/model.md) |

The generated schematics are committed beside their scripts. `make generated` types them out again.

Each code is registered on the rising CLK edge, the decoder settles while CLK is high, and the latches open on the falling edge, so the output follows the code half a clock period after the edge that registered it. Settling is timed from that falling edge. The decoder's inputs pass through kit delay gates because the register and the latch clock share the rising edge, and the data must not reach the latches before they have closed.

### Power-down and hold of the regulation loop

The ports of regulating_ota after VDD and VSS, in their order:

| Port | Direction | Function |
|---|---|---|
| INP | in | XA, the cascode node of the centre unary segment |
| INN | in | XR, the drain of the reference mirror |
| OUT | out | VREG, the gate of the reference cascode |
| IBO | inout | the 5 uA bias sink of trim_array into the OTA's own diode |
| PD | in | high: IBO and VCP are pulled to VDD, NBIAS, VCN and MIRROR to VSS, so no branch conducts |
| HOLD | in | high: OUT is parked at VSS while the OTA's bias runs, so the reference cascode is fully on |

HOLD is high during power-down. It must stay high for at least 2 us after PD falls, because IBO, held at VDD in power-down, takes up to 1.94 us (ff_hot) to settle on its 5 uA. In the block bench (`signoff sim signoff/nunitsteer.toml regulating_ota`, run on 2026-12-26) the OTA draws 0.06 nA from VDD in power-down at tt and 3.9 nA at ff_hot. After HOLD falls, VREG comes within 10 mV of its level in 2.96 us at tt, 2.51 us at ss_cold and 3.41 us at ff_hot, and it overshoots that level by 68 to 85 mV on the way (doc/design_notes/regulating_ota-hold-release-overshoot.md).

## Layout

unit_array is the drawn core. `make layout` runs scripts/gen_unit_array_layout.py, which places the kit's own pfet_01v8 and pfet_01v8_lvt cells in Magic and joins them with regular straps, and writes build/layout/unit_array.gds. It is a 19 x 18 matrix of cells, each a source unit above its own cascode unit. Four 8 x 8 quadrants hold the segments mirrored about both centre lines, a centre row holds the 16 reference units in an n-well strip on XR, and a ring of dummy cells closes it. The map of the cells, the order of the unary segments and the extracted wiring of each net are in doc/unit_array_layout.md.

![unit_array layout](doc/unit_array_layout.png)

The matrix is 136.8 um x 358.3 um (0.049 mm2). signoff/unit_array.toml judges it alone: DRC in the kit's KLayout deck and Magic's rules, LVS against the schematic, and the INL of the segment currents summed by code on the extracted array (benches/array.sp). In signoff/nunitsteer.toml the extracted array replaces the schematic in every bench of the DAC. The routes from the array to the switch pairs and to the trim array are not drawn, and the top level carries estimates for them (20 fF on each CD line, 30 fF on VBP and on VBC).

## Device levels

The devices bench measures each device type at its size and current, with its body bias, at the three corners (`signoff sim signoff/nunitsteer.toml devices`, schematic netlists, run on 2026-12-25, the trim finger at 23:00 UTC). These levels, not hand estimates, set the sizes.

| Device | Size | Condition | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| unit source, pfet_01v8 | W=5 L=6 | 1.961 uA, VSD 0.35 V | VSG / Vth / Vdsat (V) | 1.292 / 1.047 / 0.233 | 1.376 / 1.155 / 0.204 | 1.189 / 0.922 / 0.261 |
| segment cascode, pfet_01v8_lvt | W=10 L=2.5 a unit | 1.961 uA, n-well 0.35 V above source | VSG / Vth / Vdsat (V) | 0.675 / 0.558 / 0.139 | 0.866 / 0.776 / 0.109 | 0.467 / 0.321 / 0.171 |
| reference cascode, pfet_01v8_lvt | W=10 L=2.5 a unit | 1.961 uA, n-well on its source | VSG / Vth / Vdsat (V) | 0.594 / 0.463 / 0.141 | 0.787 / 0.684 / 0.111 | 0.385 / 0.220 / 0.174 |
| trim sink finger, nfet_01v8 | W=4 L=4 | two steps of 0.490 uA, VDS 0.25 V | VGS / Vth / Vdsat (V) | 0.621 / 0.538 / 0.094 | 0.679 / 0.624 / 0.075 | 0.561 / 0.441 / 0.116 |

## Trim

ITRIM is 31.4 uA x (51 + code) / 64, so one step is 1.56 % of full scale and codes 0 to 31 span 0.80 to 1.28 of nominal. Reset loads code 13, the nominal full scale. A search starts from 10000. Each of the five trials keeps the decided bits, sets the next one and clears the bits below it, waits for VBP to settle, clocks the comparator once and reads its held decision two cycles later. The first trial settles for 16 clock cycles and the four others for 12, because the first carries the largest code change, so the search takes 74 cycles (3.7 us). The half-step cell is off during the search, so the search rounds to the nearest code. The latch clock is gated low through the kit clock-gate cell while SEARCH is high, so the code stays at 255 with the latches transparent. trim_done falls when a search starts and rises when it ends.

When bit 0 leaves code 0 or 31, the search adds one more strobe at that code (12 cycles of settling, the decision read two cycles later, SEARCH still high, 88 cycles in all) and raises trim_saturated with trim_done if the output still lies beyond VREF (above it at code 0, below it at code 31). Otherwise trim_saturated is low when trim_done rises, and every new search clears it. At code 0 the strobe sees the level of code -0.5, so the flag marks a target more than half a step below the range. At code 31 the half-step cell is still off, so the strobe repeats the bit-0 trial at the level of code 30.5, and every search that stores 31 is flagged, a target 0.4 of a step above code 31 as much as one 0.6 above it.

## Power sequencing

The control logic holds the segments off until the bias is up, and it starts a search only once the reference has settled. It drives two controls of the macro, PD and HOLD, and while either is high every segment is off.

| Signal | Direction | Function |
|---|---|---|
| power_down | in | asynchronous request to power down, synchronised by two flip-flops |
| trim_start | in | a rising edge, or a high level at reset release, asks for a search |
| pd | out | power_down after the synchroniser |
| hold | out | high in reset, in power-down and for the bias wait after them |
| ready | out | high once the bias and ready waits have run |
| trim_saturated | out | the stored code is at an end of the range and the target lies beyond it |
| latch_enable | out | ~search & ~pd, the enable of the latch clock gate, which the macro also derives from SEARCH and PD |

Bias is enabled by reset release or by the edge on which pd falls. hold falls on the 48th rising edge after it (BIAS_WAIT_CYCLES) and ready rises on the 112th (READY_WAIT_CYCLES = 64 more). A pending search starts on the edge that raises ready, so its first strobe falls on edge 128. The input register keeps d at 0 in reset and frozen while pd is high.

A search request is one flag. It is set at reset release when trim_start is high and by every rising edge of trim_start, sampled on CLK, so a pulse must be high for one clock period and low for one period before it. The flag survives power-down and a running search (any number of edges during a search ask for one more search), and a search clears it when it starts. Tying trim_start high therefore gives one search at power-on, which starts when ready rises.

The logic acts on pd from the edge after pd rises. On that edge hold rises, ready falls and cmp_clk stays low. A running search is aborted, and trim, trim_done and trim_saturated return to their values from before that search (code 13 after reset). The request is set again, so the search runs after the wake, following the same bias and ready waits. A search whose last decision falls on the edge where pd rises finishes and is not repeated.

## Running it

Only what lands in this repository is needed, with these tools on the machine: ngspice 45 with its d_cosim code model, xschem, Magic, netgen, KLayout, Icarus Verilog, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command, which the project needs for every check. `make` installs the Python packages listed in requirements.txt into the Python on the path, draws the layout, netlists the schematics and runs the flow on the control logic.

The main job, the whole DAC on transistors at the typical corner through a clocked code sequence from the control logic:

    make && signoff sim signoff/nunitsteer.toml function --corner tt

The tests (the measurements, posts and the model in pytest, the control logic's self-checking bench around the model and its reset test in Icarus):

    make test

CI (`.ci/run`) builds everything, runs `make test`, then `signoff run` on every configuration in signoff/ (signoff/nunitsteer.toml for the DAC, signoff/unit_array.toml for the drawn array) and prints `signoff/pending`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

Runs too long for CI are make targets, and their figures are recorded in doc/records.md: `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, `make mismatch_200` the drain difference over 200 mismatch samples, `make model_mismatch` the model's INL, DNL and spectrum over 100 mismatch samples, and `make power_cells` the power bench with the routed logic in kit cells. `make plots RUN=...` draws the datasheet's plots from the run folders of a `signoff run`.

## Benches

| Bench | Runs | Figures |
|---|---|---|
| devices | each device type at its size and current, with body bias | VSG, threshold and Vdsat (no row) |
| dc | top with CLK low: a binary search of TRIM on operating points to 0.5 V full scale, the sizing rules at full scale, then every code held 16 ns (24 ns where a unary segment turns on) in one transient | inl_lsb dnl_lsb sat_margin_mv drain_difference_mv |
| trim | top with the control logic in d_cosim, reset code, then the SAR search | fs_error_untrimmed_pct fs_error_pct trim_code search_finished |
| model (command) | block runs on the extracted array with trim_array, regulating_ota and the 19 switch pairs into the loads: each segment's current at two output levels and the load capacitance; then full scale at every trim code and the half step with SEARCH high, with each CD line held at the level the switch pairs gave it; the model in Icarus at 16 codes and a 1.00098 MHz tone; the top at the same 16 codes with CLK low | error_lsb sfdr_dbc full_scale_v half_step_ua |
| logic (command, no corners) | nunitsteer_ctrl around the model in Icarus: 1049 searches over targets from below code 0 to above code 31 and comparator offsets from -40 mV to 40 mV against a round-to-nearest search, trim_saturated at both ends, the power-on trim, the bias and ready waits, trim_start edges in the waits, power-down in the waits and at every trial, and the reset test | failures unknown_outputs |
| flow (command, no corners) | the kit's OpenROAD flow on nunitsteer_ctrl for sky130hd, slow and fast Liberty, 5 % derate, seed 20, and OpenROAD's power report at the tt Liberty | setup_slack_ns hold_slack_ns route_violations logic_power_mw |
| settle | top, 0 to 255 and back at 20 MS/s | settling_ns |
| loop | trim_array, unit_array and regulating_ota with the 19 switch pairs at full scale into the output loads, loop broken at VREG by Tian's method | phase_margin_deg |
| regulating_ota | the OTA around a full-size transistor model of the reference, the centre segment and the gate loads of VBP and VBC: operating point, loop gain, start-up and rail recovery, HOLD release, power-down and wake, parking against the whole output current | phase_margin_deg release_vreg_us release_segment_overshoot_pct pd_supply_na wake_ibo_us parked_out_mv (no row) |
| startup | top, supply ramp from 0 V over 1 us, code 255, 15 us after the ramp | settled_us drain_difference_mv |
| function | top with the control logic, 32 codes with every major carry, sampled at the end of each period | error_lsb |
| power | top with the control logic in d_cosim, 64 seeded random codes, plus the routed logic's typical power from the flow | power_mw analog_power_mw logic_power_mw |
| comparator | strongarm_comparator at +-2 mV and +-20 mV, read after reset | out_p20mv out_m20mv out_p2mv out_m2mv (no row) |
| array (signoff/unit_array.toml) | unit_array alone: 31.37 uA out of VBP, 4 uA on IBC, VREG set by operating points until XR is at XA, every CD held at its full-scale level through a zero-volt source | inl_lsb dnl_lsb |
| full_scale (make mismatch_200) | top at code 255 and the untrimmed code, the sizing rules | sat_margin_mv drain_difference_mv |

Two rows are the project's own, in signoff/nunitsteer.toml: comparator_held_decision (no wrong held decision at +-20 mV and +-2 mV) and trim_search_finished (trim_done is high when the trimmed full scale is read, in every trim run).

Planted faults are patches under tests/faults that `signoff run` applies to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| ota_polarity | the OTA inputs exchanged in the top level | startup_regulation |
| layout_reference_gate | one reference unit's gate strapped to VDD in the layout script | lvs of unit_array |
| decoder_order | thermometer line S3 decoded from the threshold of S4 | model_agreement |
| sar_polarity | the SAR keeps bits 4 to 1 on the wrong comparator decision | logic_bench |
| poweron_wait | a search starts as soon as it is asked for, without the ready wait | logic_bench |

The latch driver's block bench (benches/latch_driver.sp) is run by hand with a configuration that lists the block.

## Run times

The budget is 150 CPU-minutes for the whole of `.ci/run`, so that it finishes within 120 minutes on a two-core machine, with a dc run within 1.5 minutes, a trim run within 2 and every other run within 3 on one thread. The CI run named under Results was held to two cores (`taskset -c 0,1`), so signoff ran two simulations at a time. `/usr/bin/time` and bash's `time` gave:

| Step | Wall time | CPU time |
|---|---|---|
| build (`make all`, layout and flow included) | 1.4 min | 1.4 CPU-minutes |
| tests (`make test`) | 9 s | 9 s |
| `signoff run signoff/nunitsteer.toml`, faults included | 65.3 min | 128.7 CPU-minutes |
| `signoff run signoff/unit_array.toml` | 0.8 min | 1.4 CPU-minutes |
| whole `.ci/run` | 67.7 min | 131.7 CPU-minutes |

Times per run in that CI run, with two runs sharing the two cores (from the time stamps of each run's folder):

| Bench | Runs | Mean | Longest |
|---|---|---|---|
| dc | 30 | 2.17 min | 3.85 min |
| trim | 15 | 2.84 min | 3.44 min |
| power | 1 | 3.47 min | 3.47 min |
| function | 3 | 2.00 min | 2.18 min |
| model | 3 | 0.90 min | 1.13 min |
| settle | 3 | 0.79 min | 0.87 min |
| startup | 3 | 0.32 min | 0.39 min |
| comparator | 3 | 0.30 min | 0.33 min |
| logic | 1 | 0.12 min | 0.12 min |
| loop | 3 | 0.06 min | 0.08 min |

The flow bench reads the flow that `make all` ran (1.4 CPU-minutes with one thread). The faults reran their rows in 2.8 minutes. The whole run is within its budget, while single dc, trim and power runs stay over theirs on two shared cores. Run alone on one thread, a dc run at tt took 85 s and a trim run at tt 120 s (2026-12-25, `signoff sim ... --samples 0`), and the power run 2.6 minutes. The attempts are in doc/design_notes/dc-bench-cpu.md, doc/design_notes/trim-run-time.md and doc/design_notes/power-bench-run-time.md, and the item stands in `signoff/pending`.
