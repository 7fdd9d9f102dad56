# nunitsteer datasheet

nunitsteer is an 8-bit, 20 MS/s segmented current-steering DAC on SKY130 for the analog interface of industrial mixed-signal controllers. It runs from 1.8 V and drives complementary PMOS current outputs of 0.5 mA full scale into 1 kohm and 2 pF each, so a full-scale output is 0.5 V. Full scale is trimmed on chip by a 5-bit SAR search against a 0.5 V reference, and INL stays within 1 LSB at every corner with full scale trimmed. The control logic sequences the start-up and power-down of the analog bias.

## Design

The four MSBs are thermometer-decoded into 15 unary segments of 16 units and the four LSBs drive binary segments of 8, 4, 2 and 1 units, so full scale is 255 units of 1.961 uA. Each segment is a group of PMOS unit sources (pfet_01v8, W=5 L=6) with a common LVT cascode and a PMOS switch pair that steers the current to IOUTP or IOUTN.

The reference is regulated. Sixteen unit sources inside the array form the reference mirror. A folded-cascode OTA drives the gate of the reference cascode (VREG) until the mirror's drain (XR) sits at the cascode node of the centre unary segment (XA), so the reference sees the same VGS and VDS as every unit at every corner and supply and the mirror ratio carries no channel-length-modulation error. The trim array sinks the reference current ITRIM = 31.4 uA x (51 + code) / 64 from the gate line VBP.

```
 IREF 10uA -> trim_array --ITRIM--> VBP (diode node) <-- reference cascode <-- XR <-- 16 reference units
               |  TRIM[4:0], TRIAL, PD, HOLD  |               ^ VREG                |
               +--IBO--> regulating_ota ------+---------------+   (+) XA   (-) XR --+
               +--IBC--> VBC diode (in unit_array), start path while HOLD is high
 D[7:0] -> thermometer_decoder -> 19 x latch_driver (gated CLK) -> switch pairs -> IOUTP / IOUTN -> 1k || 2pF
 CMP_CLK -> strongarm_comparator (IOUTP against VREF 0.5 V) -> CMP_OUT -> nunitsteer_ctrl (SAR, power sequencer)
```

| Block | Contents |
|---|---|
| unit_array | 255 unit sources, 16 reference units, one spare, 19 segment cascodes and the reference cascode in a common-centroid matrix with a dummy ring, the VBC diode (drawn and extracted) |
| regulating_ota | NMOS-input folded cascode biased from IBO, 3.2 pF MIM compensation; PD pulls its bias lines to their off rails, HOLD parks VREG at VSS |
| trim_array | IREF diode, ITRIM of 50.5 fixed steps, a half step (off while TRIAL is high) and five gate-switched binary cells, fixed IBO and IBC sinks; PD turns every sink off and pulls VBP to VDD; HOLD pulls VBP to VDD and joins a start path (eight copies of the VBC diode with their own 32 uA sink) to VBC |
| latch_driver | transmission-gate latch, cross-coupled NOR driver, switch pair sized by the segment's weight |
| thermometer_decoder | kit static CMOS cells, a kit delay buffer (clkdlybuf4s50_1) on every input, matched buffers on the binary bits |
| strongarm_comparator | PMOS-input StrongARM latch with a NOR set-reset latch that holds the decision |
| nunitsteer_ctrl | input register, power sequencer, trim sequencer with the 5-bit SAR, comparator clock (SystemVerilog, routed with OpenROAD) |

## Pins

The analog macro, nunitsteer, and its control logic, nunitsteer_ctrl, are delivered together. The logic registers the code, sequences the bias and runs the trim search, and it drives the macro's D, TRIM, SEARCH, TRIAL, PD, HOLD and CMP_CLK inputs.

| Pin | Direction | Function and limits |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, and ground |
| CLK | in | sample clock, 20 MHz; the latches are transparent while it is low; PD stops it at the pin |
| D0..D7 | in | registered code from the logic, D7 the MSB |
| TRIM0..TRIM4 | in | full-scale trim code from the logic |
| SEARCH | in | high during the trim search: the latch clock is gated low, so the latches stay transparent and code 255 stays on the outputs |
| TRIAL | in | high while a trial code is strobed: the half-step cell is off, so the search rounds to the nearest code; it goes to the trim array alone |
| PD | in | high: every bias branch off, VBP at VDD, CLK stopped at the pin, both outputs without current |
| HOLD | in | high: VBP held at VDD and VREG parked at VSS while the bias and the VBC start path run, so no segment conducts |
| CMP_CLK | in | comparator clock; the decision is taken on its rising edge |
| CMP_OUT | out | held comparator decision, 1 when IOUTP is above VREF |
| IREF | in | 10 uA sourced into the pin and sunk to VSS by an NMOS diode; the pin sits at the diode's VGS, about 0.62 V at tt, 0.68 V at ss_cold and 0.56 V at ff_hot (the trim finger at the same current density in the devices bench); the diode stays connected in power-down, so the source keeps its DC path |
| VREF | in | 0.5 V; the comparator input is a gate and draws no DC current, and the benches feed it through 1 kohm; the trimmed full scale follows VREF one for one, so a VREF error adds to the full-scale error of the table below, which assumes an exact 0.5 V |
| IOUTP, IOUTN | out | complementary current outputs, each into 1 kohm and 2 pF to VSS; the sizing rules are judged at the trimmed full scale of 0.5 V, where every unit and cascode keeps at least 133 mV of VDS - Vdsat; a higher output voltage is not characterised |

All logic levels are CMOS at VDD: the macro's inputs drive the kit's sky130_fd_sc_hd cells or gates of the same kind, and CMP_OUT is a full-swing kit output.

| Logic port | Direction | Function |
|---|---|---|
| clk | in | sample clock, the same as CLK; it must run during the bias and ready waits |
| rst_n | in | asynchronous reset, low active |
| code[7:0] | in | input code, registered on the rising edge; it must be stable from 10 ns before the edge until the edge (met in the flow with 8.75 ns of set-up and 0.150 ns of hold slack at the slow and fast Liberty with a 5 % derate) |
| trim_start | in | a rising edge, or a high level at reset release, asks for a search; sampled on clk, so a pulse must be high for one clock period after one period low |
| power_down | in | asynchronous request to power down, synchronised by two flip-flops |
| cmp_out | in | from CMP_OUT |
| d[7:0], trim[4:0], search, trial, pd, hold, cmp_clk | out | to D0..D7, TRIM0..TRIM4, SEARCH, TRIAL, PD, HOLD and CMP_CLK; trial is search and not (confirm and trim[0]), taken from a flip-flop of its own so that it switches without runts |
| latch_enable | out | ~search & ~pd, the enable of a latch clock gate for a digital top that gates the latch clock itself; the macro derives its own enable from SEARCH and HOLD and stops CLK with PD, so the macro has no pin for it and the benches leave it open |
| ready | out | high once the bias and ready waits have run after reset or after a wake |
| trim_done | out | high once a search has stored its code; it falls on the edge where a search starts and returns to its earlier value when power_down aborts a search |
| trim_saturated | out | high with trim_done when the stored code is an end of the range and the target lies beyond it: below code -0.5 at the bottom, and from code 31.0, half a step early, at the top (see Trim) |

### Reset state

In reset d = 0, trim = 13 (the nominal full scale), search, trial, pd, cmp_clk, ready, trim_done and trim_saturated are low, and hold is high. The macro therefore carries no segment current until the bias wait and the ready wait after the reset release have passed; from then on code 0 puts the whole current on IOUTN.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.62 V to 1.98 V |
| Temperature | -40 C to 105 C |
| Sample rate | up to 20 MS/s, and CLK running during the waits |
| IREF | 10 uA |
| VREF | 0.5 V, through 1 kohm in the benches |
| Load on each output | 1 kohm (res_high_po) and 2 pF (MIM) to VSS |

The results are taken at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 105 C, low resistors and capacitors).

## Results

The figures come from the CI run named in the README: `bash .ci/run` in a clean clone of commit 0281ca6 with an empty HOME, on two cores, on 2026-12-26 from 20:24 to 22:33 UTC, where all five configurations ended SIGNOFF PASS and all planted faults were caught. Each entry is the worst at its corner, over the mismatch samples where the row has them (10 for dc and for each block's own row, 5 for trim, fixed seeds). The transistor rows ran on the whole DAC with the four drawn blocks (unit_array, regulating_ota, strongarm_comparator, trim_array) extracted from their layouts and the latch drivers, the decoder and the clock cells on their schematics with wire estimates. The model rows ran on parameters taken at the corner from block runs on the same extracted blocks. The logic rows ran in Icarus and the flow, and no analog corner applies to them. The last four rows are each drawn block judged alone by its own configuration.

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| INL, endpoint fit, DC code sweep, trimmed | at most 1 LSB | LSB | 0.130 | 0.152 | 0.129 | transistors, four drawn blocks extracted |
| DNL, endpoint fit, DC code sweep, trimmed | at most 0.5 LSB | LSB | 0.124 | 0.162 | 0.110 | transistors, four drawn blocks extracted |
| INL within half an LSB (stretch) | at most 0.5 LSB | LSB | 0.130 | 0.152 | 0.129 | transistors, four drawn blocks extracted |
| least VDS - Vdsat of unit and cascode devices at full scale | at least 50 mV | mV | 162.2 | 129.2 | 187.1 | transistors, four drawn blocks extracted |
| reference-to-array drain difference at full scale | at most 10 mV | mV | 3.27 | 3.38 | 3.16 | transistors, four drawn blocks extracted |
| full-scale error after trim, searched at the same corner, comparator offset included | at most 3 % | % | 0.74 | 0.83 | 0.88 | transistors, four drawn blocks extracted, logic in d_cosim |
| full-scale error before trim (printed only) | none | % | -1.50 to -0.21 | +5.61 to +7.17 | -10.28 to -9.23 | transistors, four drawn blocks extracted |
| full-scale step settled to 0.5 LSB, from the falling CLK edge | at most 40 ns | ns | 16.25 | 19.88 | 14.45 | transistors, four drawn blocks extracted |
| phase margin of the regulation loop | at least 55 deg | deg | 62.9 | 65.3 | 60.7 | transistors, four drawn blocks extracted |
| start-up, from the supply at 99 % (1 us ramp) to settled at the reset code before ready | at most 10 us | us | 4.52 | 4.55 | 5.15 | transistors, four drawn blocks extracted, logic in d_cosim |
| worst segment's cascode node against XR at the end of the start-up run | at most 10 mV | mV | 0.192 | 0.249 | 0.091 | transistors, four drawn blocks extracted, logic in d_cosim |
| overshoot of either output after the supply ramp, before ready | at most 2 % | % | 0.63 | 0.72 | 1.11 | transistors, four drawn blocks extracted, logic in d_cosim |
| full-scale error after the power-on search | at most 3 % | % | 0.50 | 0.21 | 0.45 | transistors, four drawn blocks extracted, logic in d_cosim |
| comparator strobes before ready in the power-on run | 0 | count | 0 | 0 | 0 | transistors, four drawn blocks extracted, logic in d_cosim |
| VDD current in power-down, CLK running at 20 MHz, IREF on its own source | at most 1 uA at tt | uA | 0.0058 | 0.0001 (printed) | 1.7428 (printed) | transistors, four drawn blocks extracted, logic in d_cosim |
| wake from power_down falling to full scale within 0.5 LSB | at most 10 us | us | 4.43 | 4.53 | 5.27 | transistors, four drawn blocks extracted, logic in d_cosim |
| full-scale difference from before power-down, end of the wake run | at most 0.5 LSB | LSB | 0.0012 | 0.0008 | 0.0004 | transistors, four drawn blocks extracted, logic in d_cosim |
| overshoot of either output during the wake | at most 2 % | % | 0.37 | 0.10 | 1.18 | transistors, four drawn blocks extracted, logic in d_cosim |
| clocked code sequence error at 20 MS/s, both outputs | at most 1 LSB | LSB | 0.068 | 0.069 | 0.090 | transistors, four drawn blocks extracted, logic in d_cosim |
| total power, 20 MS/s, random codes, logic included | at most 3 mW | mW | 1.125 |  |  | transistors, four drawn blocks extracted, and the flow for the logic |
| model against transistors at 16 codes and at code 255 with trim codes 0 and 31 | at most 0.25 LSB | LSB | 0.049 | 0.059 | 0.081 | model, and transistors with the four drawn blocks extracted |
| SFDR of a 1 MHz tone on the model (stretch) | at least 55 dBc | dBc | 67.4 | 67.4 | 67.4 | model |
| wrong held comparator decisions at +-20 mV and +-2 mV | 0 | count | 0 | 0 | 0 | transistors, comparator extracted |
| wrong decisions at +-2 mV at the search benches' step settings | 0 | count | 0 | 0 | 0 | transistors, four drawn blocks extracted, strobe through the logic's bridge |
| failed checks of the logic bench around the model | 0 | count | 0 (no corner) |  |  | Icarus |
| outputs unknown after reset in Icarus | 0 | count | 0 (no corner) |  |  | Icarus |
| setup slack of the routed logic, slow and fast Liberty, 5 % derate | at least 0 ns | ns | 8.703 (slow and fast Liberty) |  |  | OpenROAD flow |
| hold slack of the routed logic, slow and fast Liberty, 5 % derate | at least 0 ns | ns | 0.145 (slow and fast Liberty) |  |  | OpenROAD flow |
| violations left after detailed routing of the logic | 0 | count | 0 (no corner) |  |  | OpenROAD flow |
| unit_array alone: INL of the segment currents summed by code | at most 1 LSB | LSB | 0.166 | 0.187 | 0.150 | transistors, array extracted |
| regulating_ota alone: phase margin of the loop with the OTA extracted | at least 55 deg | deg | 62.9 | 65.3 | 60.7 | OTA and array extracted, trim array and switch pairs on schematics |
| strongarm_comparator alone: offset magnitude, inputs through 1 kohm | at most 5 mV | mV | 2.68 | 2.56 | 3.03 | transistors, comparator extracted |
| trim_array alone: DNL of ITRIM over the 32 codes | at most 0.5 step | step | 0.443 | 0.494 | 0.385 | transistors, trim array extracted |

The power-down current at ff_hot (1.74 uA) is leakage, mostly of one minimum-length PMOS in each of the 19 segment latches, and the limit is stated at tt only. The model agreement row compares the model with the top both at the 16 codes with the reset trim code and at code 255 with trim codes 0 and 31, where the two agreed within 0.1 uV at tt. The model's output conductances were measured with segment 7, whose cascode node the regulation follows, on either output (+2.3 pS and +178.5 pS for a unary segment at tt); the larger set moves a level by 0.00066 LSB at full scale (doc/design_notes/model-negative-conductance.md).

![INL and DNL against code](plots/inl_dnl.png)

The SFDR row is that of the static model with its first-order output, sampled at the end of each period, so it holds the static nonlinearity and the 8-bit quantization and no dynamic error. Without mismatch the model gives 67.4 dBc, which is the quantization's own spurs.

![Model spectrum at 1.00098 MHz](plots/model_spectrum.png)

Dynamic figures on transistors are records of `make dynamic` (doc/records.md, tt, two mismatch samples, the four drawn blocks extracted), not rows. A 1.015625 MHz full-scale tone gave an SFDR of 59.3 to 61.5 dB and a SINAD of 50.2 to 50.6 dB on either output and the differential output, from the output waveform up to Nyquist, and the largest spur of the DAC's own error (each code's level against the line through the codes) was -71.8 to -72.1 dBc on IOUTP. The glitch impulse against an ideal single-pole step was 2.3 to 2.8 pV*s at 127 to 128 and -7.0 to -8.0 pV*s at 128 to 127 on IOUTP, 3.2 to 5.7 pV*s at 15 to 16 and 1.7 pV*s at 111 to 112, and -13.3 to -16.1 pV*s at 128 to 127 on the differential output.

Records too long for CI are in doc/records.md, each with its run: the crossings of the specification's ranges, the drain difference over 200 mismatch samples, the model over 100 mismatch samples, the power with the logic in kit cells, the trim search at the top end of its range, the power-down current by corner and block, and the dynamic figures above.

## Trim

A search is asked for by a rising edge on trim_start, or by trim_start high at reset release, and it starts when ready is high. The logic forces code 255, raises SEARCH, which gates the latch clock low, and TRIAL, which turns the half-step cell off, and loads the trim register with 10000. Each of the five trials keeps the bits already decided, sets the next one and clears the bits below it, waits for VBP to settle, clocks the comparator once and reads its held decision two cycles later. A decision of 1 (IOUTP above VREF) clears the bit. The first trial settles for 16 clock cycles and the four others for 12, so the search takes 74 cycles (3.7 us at 20 MHz). After bit 0 the code is stored, SEARCH and TRIAL fall, trim_done rises and the half-step cell turns back on, so the stored code is the one nearest to 0.5 V. The stored code trims the full scale at the temperature and supply of its search. The full scale then follows the load resistor's temperature coefficient and the supply, so the search is repeated, with a trim_start edge, after either has moved.

ITRIM is 31.4 uA x (51 + code) / 64. One step is 1.56 % of the nominal current, codes 0 to 31 span 0.80 to 1.28 of nominal, and reset loads code 13. The crossings of the specification's ranges need 0.83 to 1.25 of nominal, codes 2 to 29 before mismatch.

When the search ends at code 0 or 31 it adds one more strobe at that code and raises trim_saturated with trim_done if the output still lies beyond VREF. With a step s, code c gives s x (51 + c) in normal use and s x (50.5 + c) while TRIAL is high.

- At code 0 TRIAL stays high, the strobe sees s x 50.5 (code -0.5) after 12 cycles, and the flag marks a target more than half a step below the range. Such a search takes 88 cycles.
- At code 31 TRIAL falls before the strobe, so the strobe sees s x 82, the highest level the array has. The half-step cell that turns on draws its gate charge from the sink gate line and pulls the output down by about three steps for a moment, so this strobe settles 16 cycles, and the search takes 92 cycles.

The top end therefore flags from code 31.0, half a step before a target leaves the range. A target between codes 30.5 and 31.0 stores 31 with trim_saturated low. One between 31.0 and 31.5 also stores 31, the nearest code, within half a step, but with trim_saturated high. On transistors the output has not quite recovered from the half step's turn-on at the strobe (0.85 mV, about 0.1 step, low at tt), so there the flag starts about 0.1 step below code 31.0. Two trim runs at tt with IREF lowered, so that the search ends at code 31, are in doc/records.md: a target 0.25 step below code 31 stored 31 unflagged, and one a step above code 31 stored 31 flagged.

The untrimmed error is the signed error at the reset code 13, read just before the search. The trim and startup benches run at xtrtol 7 with breakpoints every 0.25 ns for 15 ns after each strobe, and the decision bench shows that setting deciding 2 mV right at every corner (doc/design_notes/search-decision-step-control.md). The trimmed error is its magnitude at the code the search stored, comparator offset included. The search ran on the control logic in d_cosim against the transistor DAC at every corner and mismatch sample of the trim row.

| Corner | Sample | Untrimmed error (%) | Code found | Trimmed error (%) |
|---|---|---|---|---|
| tt | 1 | -0.72 | 13 | 0.74 |
| tt | 2 | -1.50 | 14 | 0.11 |
| tt | 3 | -0.39 | 13 | 0.40 |
| tt | 4 | -0.21 | 13 | 0.22 |
| tt | 5 | -0.43 | 13 | 0.45 |
| ss_cold | 1 | +6.54 | 9 | 0.05 |
| ss_cold | 2 | +5.61 | 10 | 0.83 |
| ss_cold | 3 | +6.89 | 9 | 0.50 |
| ss_cold | 4 | +7.17 | 9 | 0.58 |
| ss_cold | 5 | +6.89 | 9 | 0.29 |
| ff_hot | 1 | -9.63 | 20 | 0.17 |
| ff_hot | 2 | -10.28 | 21 | 0.88 |
| ff_hot | 3 | -9.33 | 20 | 0.47 |
| ff_hot | 4 | -9.23 | 19 | 0.74 |
| ff_hot | 5 | -9.40 | 20 | 0.45 |

The table is from the two-core CI run of commit 0281ca6 named in the README, with the four drawn blocks extracted. The mismatch samples draw in the extracted netlists' device order, so they are not the samples of earlier runs. The worst trimmed error is 0.88 % (ff_hot sample 2), within the 3 % row. At tt sample 2 the search stored 14 for an untrimmed level 1.50 % below 0.5 V, 0.11 % from the load, and at ss_cold sample 2 it stored 10.

At the crossings of the specification's ranges (`make crossings`, doc/records.md) the stored codes ran from 2 (fast-slow, 105 C, 1.98 V, high resistors, untrimmed +20.2 % to +21.3 %) to 29 (slow, -40 C, 1.62 V, low resistors, untrimmed -20.0 % to -19.0 %) over five mismatch samples each, two codes inside either end.

![SAR search at code 255](plots/trim_search.png)

## Power-on sequence

The user ties trim_start high, holds rst_n low while the supply ramps and releases it once the supply is up, and keeps CLK running. The logic then runs this sequence, counted in CLK cycles from the reset release (bias enable):

| Cycle | Event |
|---|---|
| reset | HOLD high: the IREF diode, IBO, IBC and the OTA run, the start path pulls VBC to its level, VBP is held at VDD and VREG at VSS, so no segment conducts |
| 48 | HOLD falls (BIAS_WAIT_CYCLES): VBP comes down on ITRIM and the regulation loop takes VREG to its level |
| 112 | ready rises (READY_WAIT_CYCLES = 64 more), and a pending search starts |
| 128 | first comparator strobe |
| 186 | trim_done rises (200 when the search ends at code 0, 204 at code 31) |

At 20 MHz the bias wait is 2.4 us and ready follows 5.6 us after the release. The waits are set from the startup and powerdown runs: VBC was within 10 mV of its level at most 0.58 us (startup, ss_cold) and 1.01 us (powerdown, tt) after bias enable (the OTA's bias, IBO, needs up to 1.94 us from VDD in its block bench), and both outputs were settled to 0.5 LSB at most 2.80 us (startup, ff_hot) after HOLD fell. A slower CLK stretches the waits in proportion.

In the CI run the sequence ran at every corner from a 1 us supply ramp with rst_n released 0.1 us after it and trim_start held high (startup bench, whose start-up figures are taken at the reset code before ready and whose search follows ready) and from the power-down state (powerdown bench):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBC within 10 mV of its level, from the reset release | 0.37 us | 0.59 us | 0.21 us |
| HOLD falls, from the supply at 99 % | 2.48 us | 2.48 us | 2.48 us |
| outputs settled at the reset code, from the supply at 99 %, judged against the level at ready | 4.52 us | 4.55 us | 5.15 us |
| ready, from the supply at 99 % | 5.68 us | 5.68 us | 5.68 us |
| largest output overshoot before ready, in % of full scale | 0.63 | 0.72 | 1.11 |
| code stored by the power-on search, and its full-scale error | 13, 0.50 % | 9, 0.22 % | 20, 0.45 % |
| comparator strobes before ready | 0 | 0 | 0 |

![Power-on: supply ramp, HOLD, ready and the search at ss_cold](plots/poweron.png)

## Power-down and wake-up

power_down high, after the two-flop synchroniser, raises PD and HOLD and drops ready. PD turns off every sink of the trim array (ITRIM, IBO, IBC and the start path), pulls VBP to VDD and the OTA's bias lines to their off rails, and stops CLK at the pin, so neither output carries current and nothing behind the pin switches. The IREF diode stays on IREF, so the user's reference keeps its path to VSS. The logic freezes its input register and keeps the stored trim code, trim_done and trim_saturated. A search that is running is aborted, the code it started from is restored, and the search is asked for again, so it runs after the wake.

When power_down falls the same bias wait and ready wait run (HOLD falls on cycle 48, ready rises on cycle 112), and a pending search starts at ready. In power-down VBC drifts towards VDD on its diode, and the start path brings it back while HOLD is high.

| Figure (powerdown bench, CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VBC in power-down, where its diode leaves it | 1.733 V | 1.307 V | 1.975 V |
| VBC within 10 mV of its level, from power_down falling | 1.01 us | 0.95 us | 1.00 us |
| ready, from power_down falling | 5.67 us | 5.67 us | 5.67 us |
| full scale within 0.5 LSB of its level before power-down, from power_down falling | 4.30 us | 4.53 us | 5.21 us |
| full-scale difference at the end of the run | 0.0002 LSB | 0.0001 LSB | 0.0003 LSB |
| largest output overshoot, in % of full scale | 0.15 | 0.10 | 1.08 |

The VDD current in power-down, with CLK running at 20 MHz and IREF on its own source, is limited to 1 uA at tt, and the other corners print it. The figures below are the powerdown bench with the decoder's present delay cells (commit c6ea1ef, 2026-12-26, doc/records.md). The CI run named in the README, with all four drawn blocks extracted, read 0.0058 uA at tt, 0.0001 uA at ss_cold and 1.743 uA at ff_hot.

| Corner | VDD current in power-down |
|---|---|
| tt | 0.0062 uA |
| ss_cold | below 0.0001 uA |
| ff_hot | 1.743 uA |
| ss, 105 C, 1.62 V, high resistors and capacitors | 0.018 uA |

Leakage orders these as expected, highest at ff_hot, where the 19 segment latches draw 1.52 uA. The DAC's other blocks stay below 0.5 uA together at every corner and crossing of the specification's ranges that the power-down probe ran (doc/records.md). The control logic is not included.

## Timing

| Event | Time |
|---|---|
| code registered | rising CLK edge; the code must be stable from 10 ns before it |
| decoder settles | while CLK is high |
| latches open, outputs start to move | falling CLK edge, half a clock (25 ns) after the registering edge |
| output settled to 0.5 LSB after a full-scale step, from the falling edge | 19.48 ns worst (ss_cold) |
| search | 74 cycles from ready or from the trim_start edge (88 when it ends at code 0, 92 at code 31) |
| bias wait and ready wait | 48 and 64 cycles after reset release or power_down falling |

The latency from the registering edge to the output is therefore half a clock period plus the settling time. The decoder's inputs pass through kit delay buffers, because the register and the latch clock share the rising edge and the new code must not reach the latches before they have closed. With a clock-to-output time of 0.3 ns for the register, the first decoder output moves at least 300 ps after the latch clock's rising edge at every corner and crossing run, and the last within 1.01 ns of it (doc/design_notes/thermometer_decoder-delay-cells.md). The margin shrinks as the register's clock-to-output time does. The kit flip-flop of the control logic is faster than 0.3 ns at the fast corners, so there the margin is less than 300 ps, and the skew between the logic's clock and CLK must stay well within it.

![Full-scale step and return at 20 MS/s, ss_cold](plots/settle.png)

## Power

The power bench runs the DAC at 20 MS/s with 64 seeded random codes at tt and averages the supply current over 3.2 us. In the CI run the DAC drew 1.039 mW, the 10 uA reference current and the kit buffers on the logic inputs included. The control logic runs in d_cosim there and draws no current, so the power row adds the routed logic's figure from the flow (OpenROAD's report at the tt Liberty, 20 MHz clock, activity 0.5 on the code inputs), 0.084 mW, for 1.123 mW in all. With the logic as kit cells, on the logic with the trial flip-flop, the same bench gave 0.054 mW for the logic and 1.037 mW for the DAC (`make power_cells`, doc/records.md). The split by block below takes the array and the bias currents from their design values at the reset code, and the rest by difference.

| Block | Power (mW) | Basis |
|---|---|---|
| unit array, full scale to one output | 0.895 | 0.497 mA at tt (dc bench full scale 0.497 V into about 1 kohm) at 1.8 V |
| reference mirror (ITRIM) | 0.057 | 31.4 uA at code 13 |
| IREF | 0.018 | 10 uA |
| IBO and IBC | 0.016 | 5 uA and 4 uA |
| OTA branches, decoder, latches, clock, comparator, input buffers | 0.053 | the power bench's 1.039 mW less the rows above |
| control logic | 0.084 | flow, tt Liberty; 0.054 mW with the logic as kit cells |
| total | 1.123 | power row |

In power-down the DAC draws 0.006 uA at tt with CLK running (see Power-down and wake-up).

## Device levels

The devices bench measures each device type at its size and current, with its body bias, at the three corners (`signoff sim signoff/nunitsteer.toml devices`, schematic netlists, run on 2026-12-25, the trim finger at 23:00 UTC). These levels, not hand estimates, set the sizes.

| Device | Size | Condition | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| unit source, pfet_01v8 | W=5 L=6 | 1.961 uA, VSD 0.35 V | VSG / Vth / Vdsat (V) | 1.292 / 1.047 / 0.233 | 1.376 / 1.155 / 0.204 | 1.189 / 0.922 / 0.261 |
| segment cascode, pfet_01v8_lvt | W=10 L=2.5 a unit | 1.961 uA, n-well 0.35 V above source | VSG / Vth / Vdsat (V) | 0.675 / 0.558 / 0.139 | 0.866 / 0.776 / 0.109 | 0.467 / 0.321 / 0.171 |
| reference cascode, pfet_01v8_lvt | W=10 L=2.5 a unit | 1.961 uA, n-well on its source | VSG / Vth / Vdsat (V) | 0.594 / 0.463 / 0.141 | 0.787 / 0.684 / 0.111 | 0.385 / 0.220 / 0.174 |
| trim sink finger, nfet_01v8 | W=4 L=4 | two steps of 0.490 uA, VDS 0.25 V | VGS / Vth / Vdsat (V) | 0.621 / 0.538 / 0.094 | 0.679 / 0.624 / 0.075 | 0.561 / 0.441 / 0.116 |

## Layout

Four blocks are drawn, each by its own Magic script (layout/BLOCK.py) from the kit's device cells, and each is judged alone by a configuration of its own: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match, and one row on the extracted block. Every DAC bench runs the four extracted netlists. The latch drivers, the decoder, the latch clock cells and the comparator's clock buffer are still simulated from their schematics with wire estimates, and the routed control logic is not placed beside the blocks.

| Block | Size | Area | Matching | Own row | Document |
|---|---|---|---|---|---|
| unit_array | 136.8 um x 358.3 um | 49,025 um2 | four mirrored quadrants, reference units in the centre row on their own XR n-well, dummy ring | INL of the summed segment currents at most 1 LSB (array bench) | doc/unit_array_layout.md |
| regulating_ota | 160.9 um x 103.9 um | 16,722 um2 | input pair and folding sinks as common-centroid quads with end dummies, NMOS cascodes interdigitated, MIM compensation beside the output with its bottom plate on VSS | phase margin at least 55 deg (loop bench, OTA extracted) | doc/regulating_ota_layout.md |
| strongarm_comparator | 118.3 um x 40.3 um | 4,768 um2 | input pair ABBA BAAB with end dummies, latch pairs, reset switches and NOR gates mirrored about the pair's axis, each side's track beside its mirror with supply shields | offset at most 5 mV, 10 samples (comparator bench) | doc/strongarm_comparator_layout.md |
| trim_array | about 182 um x 125 um | 22,795 um2 | every W=4 L=4 sink finger in one point-symmetric 3 x 25 matrix with dummies at both ends of each row, gate switches in rows above it | trim DNL at most 0.5 step, 10 samples (trim_sweep bench) | doc/trim_array_layout.md |

The areas are signoff's figures (BLOCK.area_um2) from `signoff run signoff/BLOCK.toml` on 2026-12-26. The four blocks hold 93,310 um2 before any channel between them.

![unit_array layout](unit_array_layout.png)

![regulating_ota layout](regulating_ota_layout.png)

![strongarm_comparator layout](strongarm_comparator_layout.png)

![trim_array layout](trim_array_layout.png)
