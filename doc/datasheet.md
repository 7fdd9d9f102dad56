# nunitsteer datasheet

nunitsteer is an 8-bit, 20 MS/s segmented current-steering DAC on SKY130 for the analog interface of industrial mixed-signal controllers. It runs from 1.8 V and drives complementary PMOS current outputs of 0.5 mA full scale into 1 kohm and 2 pF each, so a full-scale output is 0.5 V. Full scale is trimmed on chip by a 5-bit SAR search against a 0.5 V reference, and INL stays within 1 LSB at every corner with full scale trimmed.

## Design

The four MSBs are thermometer-decoded into 15 unary segments of 16 units and the four LSBs drive binary segments of 8, 4, 2 and 1 units, so full scale is 255 units of 1.961 uA. Each segment is a group of PMOS unit sources (pfet_01v8, W=5 L=6) with a common LVT cascode and a PMOS switch pair that steers the current to IOUTP or IOUTN.

The reference is regulated. Sixteen unit sources inside the array form the reference mirror. A folded-cascode OTA drives the gate of the reference cascode (VREG) until the mirror's drain (XR) sits at the cascode node of the centre unary segment (XA), so the reference sees the same VGS and VDS as every unit at every corner and supply and the mirror ratio carries no channel-length-modulation error. The trim array sinks the reference current ITRIM = 31.4 uA x (54 + code) / 64 from the gate line VBP.

```
 IREF 10uA -> trim_array --ITRIM--> VBP (diode node) <-- reference cascode <-- XR <-- 16 reference units
               |  TRIM[4:0], SEARCH        |                  ^ VREG                |
               +--IBO--> regulating_ota ---+------------------+   (+) XA   (-) XR --+
               +--IBC--> VBC diode (in unit_array)
 D[7:0] -> thermometer_decoder -> 19 x latch_driver (gated CLK) -> switch pairs -> IOUTP / IOUTN -> 1k || 2pF
 CMP_CLK -> strongarm_comparator (IOUTP against VREF 0.5 V) -> CMP_OUT -> nunitsteer_ctrl (SAR)
```

| Block | Contents |
|---|---|
| unit_array | 255 unit sources, 16 reference units, one spare, 19 segment cascodes and the reference cascode in a common-centroid matrix with a dummy ring, the VBC diode (drawn and extracted) |
| regulating_ota | NMOS-input folded cascode biased from IBO, 3.2 pF MIM compensation |
| trim_array | IREF diode, ITRIM of 53.5 fixed steps, a half step and five gate-switched binary cells, fixed IBO and IBC sinks |
| latch_driver | transmission-gate latch, cross-coupled NOR driver, switch pair sized by the segment's weight |
| thermometer_decoder | kit static CMOS cells, a delay gate on every input, matched buffers on the binary bits |
| strongarm_comparator | PMOS-input StrongARM latch with a NOR set-reset latch that holds the decision |
| nunitsteer_ctrl | input register, trim sequencer with the 5-bit SAR, comparator clock (SystemVerilog, routed with OpenROAD) |

## Pins

The analog macro, nunitsteer, and its control logic, nunitsteer_ctrl, are delivered together. The logic registers the code and runs the trim search, and it drives the macro's D, TRIM, SEARCH and CMP_CLK inputs.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V supply and ground |
| CLK | in | sample clock, 20 MHz; the latches are transparent while it is low |
| D0..D7 | in | registered code from the logic, D7 the MSB |
| TRIM0..TRIM4 | in | full-scale trim code from the logic |
| SEARCH | in | high during the trim search: the half-step cell is off and the latch clock is gated low |
| CMP_CLK | in | comparator clock; the decision is taken on its rising edge |
| CMP_OUT | out | held comparator decision, 1 when IOUTP is above VREF |
| IREF | in | 10 uA reference current into the trim array |
| VREF | in | 0.5 V full-scale reference for the comparator |
| IOUTP, IOUTN | out | complementary current outputs, each into 1 kohm and 2 pF to VSS |

| Logic port | Direction | Function |
|---|---|---|
| clk | in | sample clock, the same as CLK |
| rst_n | in | asynchronous reset, low active; loads trim code 10 |
| code[7:0] | in | input code, registered on the rising edge |
| trim_start | in | a rising edge starts the trim search; held high through reset, it starts one search at power-on |
| cmp_out | in | from CMP_OUT |
| d[7:0], trim[4:0], search, cmp_clk | out | to D0..D7, TRIM0..TRIM4, SEARCH and CMP_CLK |
| latch_enable | out | low while the search runs |
| trim_done | out | high once a search has stored its code |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.62 V to 1.98 V |
| Temperature | -40 C to 105 C |
| Sample rate | up to 20 MS/s |
| IREF | 10 uA |
| VREF | 0.5 V, through 1 kohm in the benches |
| Load on each output | 1 kohm (res_high_po) and 2 pF (MIM) to VSS |

The results are taken at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 105 C, low resistors and capacitors).

## Results

The figures come from the CI run named in the README: `bash .ci/run` in a clean clone of commit ae026c5, on two cores, on 2026-12-26 from 00:10 to 01:18 UTC, where both configurations ended SIGNOFF PASS. Each entry is the worst at its corner, over the mismatch samples where the row has them (10 for dc, 5 for trim, fixed seeds). The transistor rows ran on the whole DAC with the unit array extracted from its layout and the other blocks on their schematics with wire estimates. The model rows ran on parameters taken at the corner from block runs on the extracted array. The logic rows ran in Icarus and the flow, and no analog corner applies to them.

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| INL, endpoint fit, DC code sweep, trimmed | at most 1 LSB | LSB | 0.174 | 0.202 | 0.162 | transistors, array extracted |
| DNL, endpoint fit, DC code sweep, trimmed | at most 0.5 LSB | LSB | 0.130 | 0.172 | 0.110 | transistors, array extracted |
| INL within half an LSB (stretch) | at most 0.5 LSB | LSB | 0.174 | 0.202 | 0.162 | transistors, array extracted |
| least VDS - Vdsat of unit and cascode devices at full scale | at least 50 mV | mV | 165.3 | 131.2 | 188.8 | transistors, array extracted |
| reference-to-array drain difference at full scale | at most 10 mV | mV | 3.75 | 3.71 | 3.82 | transistors, array extracted |
| full-scale error after trim, comparator offset included | at most 3 % | % | 0.83 | 0.46 | 0.42 | transistors, array extracted, logic in d_cosim |
| full-scale error before trim (printed only) | none | % | -0.95 to -0.33 | +6.14 to +6.85 | -9.73 to -9.19 | transistors, array extracted |
| full-scale step settled to 0.5 LSB, from the falling CLK edge | at most 40 ns | ns | 15.65 | 19.27 | 13.65 | transistors, array extracted |
| phase margin of the regulation loop | at least 55 deg | deg | 65.1 | 66.9 | 63.4 | transistors, array extracted |
| start-up, from the supply at 99 % (1 us ramp) to settled | at most 10 us | us | 3.96 | 4.50 | 3.48 | transistors, array extracted |
| worst segment's cascode node against XR at the end of the start-up run | at most 10 mV | mV | 0.102 | 0.082 | 0.218 | transistors, array extracted |
| clocked code sequence error at 20 MS/s, both outputs | at most 1 LSB | LSB | 0.050 | 0.047 | 0.075 | transistors, array extracted, logic in d_cosim |
| total power, 20 MS/s, random codes, logic included | at most 3 mW | mW | 1.080 |  |  | transistors, array extracted, and the flow for the logic |
| model against transistors at 16 codes | at most 0.25 LSB | LSB | 0.050 | 0.048 | 0.081 | model and transistors |
| SFDR of a 1 MHz tone on the model (stretch) | at least 55 dBc | dBc | 67.4 | 67.4 | 67.4 | model |
| failed checks of the logic bench around the model | 0 | count | 0 (no corner) |  |  | Icarus |
| outputs unknown after reset in Icarus | 0 | count | 0 (no corner) |  |  | Icarus |
| setup slack of the routed logic, slow and fast Liberty, 5 % derate | at least 0 ns | ns | 8.458 (slow and fast Liberty) |  |  | OpenROAD flow |
| hold slack of the routed logic, slow and fast Liberty, 5 % derate | at least 0 ns | ns | 0.105 (slow and fast Liberty) |  |  | OpenROAD flow |
| violations left after detailed routing of the logic | 0 | count | 0 (no corner) |  |  | OpenROAD flow |
| unit_array alone: INL of the segment currents summed by code | at most 1 LSB | LSB | 0.166 | 0.187 | 0.150 | transistors, array extracted |

![INL and DNL against code](plots/inl_dnl.png)

The SFDR row is that of the static model with its first-order output, sampled at the end of each period, so it holds the static nonlinearity and the 8-bit quantization and no dynamic error. Without mismatch the model gives 67.4 dBc, which is the quantization's own spurs.

![Model spectrum at 1.00098 MHz](plots/model_spectrum.png)

Records too long for CI use the model. Over 100 mismatch samples at tt (`make model_mismatch`, 2026-12-25 22:40 to 23:03 UTC, sources of commit 60d10b5) the model gave an INL of mean 0.116 LSB, sigma 0.035 LSB and at most 0.211 LSB, a DNL of at most 0.186 LSB, and an SFDR of at least 64.7 dBc at every one of eight tones from 0.06 MHz to 10 MHz (doc/records.md).

## Trim

A rising edge on trim_start (or trim_start held high through reset) starts the search. The logic forces code 255, raises SEARCH, which turns the half-step cell off and gates the latch clock low, and loads the trim register with 10000. Each of the five trials keeps the bits already decided, sets the next one and clears the bits below it, waits for VBP to settle, clocks the comparator once and reads its held decision two cycles later. A decision of 1 (IOUTP above VREF) clears the bit. The first trial settles for 16 clock cycles because it carries the largest code change and the gate charge of the 16-step cell, and the four others for 12, so the search takes 74 cycles (3.7 us at 20 MHz) in place of the 160 first planned, five trials of 32 cycles (doc/design_notes/trim-run-time.md). After bit 0 the code is stored, SEARCH falls, trim_done rises and the half-step cell turns back on, so the stored code is the one nearest to 0.5 V.

ITRIM is 31.4 uA x (54 + code) / 64. One step is 1.56 % of full scale, codes 0 to 31 span 0.84 to 1.33 of nominal, and reset loads code 10.

![SAR search at code 255](plots/trim_search.png)

The untrimmed error is the signed error at the reset code 10, read just before the search. The trimmed error is its magnitude at the code the search stored, comparator offset included. The search ran on the control logic in d_cosim against the transistor DAC at every corner and mismatch sample of the trim row.

| Corner | Sample | Untrimmed error (%) | Code found | Trimmed error (%) |
|---|---|---|---|---|
| tt | 1 | -0.33 | 10 | 0.47 |
| tt | 2 | -0.95 | 11 | 0.37 |
| tt | 3 | -0.57 | 11 | 0.77 |
| tt | 4 | -0.49 | 11 | 0.83 |
| tt | 5 | -0.89 | 11 | 0.42 |
| ss_cold | 1 | +6.85 | 6 | 0.01 |
| ss_cold | 2 | +6.14 | 6 | 0.46 |
| ss_cold | 3 | +6.55 | 6 | 0.12 |
| ss_cold | 4 | +6.70 | 6 | 0.05 |
| ss_cold | 5 | +6.23 | 6 | 0.37 |
| ff_hot | 1 | -9.19 | 17 | 0.33 |
| ff_hot | 2 | -9.73 | 17 | 0.04 |
| ff_hot | 3 | -9.38 | 17 | 0.42 |
| ff_hot | 4 | -9.37 | 17 | 0.29 |
| ff_hot | 5 | -9.69 | 17 | 0.11 |

## Timing

| Event | Time |
|---|---|
| code registered | rising CLK edge |
| decoder settles | while CLK is high |
| latches open, outputs start to move | falling CLK edge, half a clock (25 ns) after the registering edge |
| output settled to 0.5 LSB after a full-scale step, from the falling edge | 19.27 ns worst (ss_cold) |

The latency from the registering edge to the output is therefore half a clock period plus the settling time. The decoder's inputs pass through kit delay gates, because the register and the latch clock share the rising edge and the new code must not reach the latches before they have closed.

![Full-scale step and return at 20 MS/s, ss_cold](plots/settle.png)

## Start-up

With code 255 applied and CLK static, the supply ramps from 0 V to VDD in 1 us. The reference settles as the OTA pulls XR to XA, and the output is settled 4.50 us after the supply reaches 99 % at worst (ss_cold; 3.96 us at tt and 3.48 us at ff_hot). At the end of the run every segment's cascode node is within 0.218 mV of XR. For about 1 us after the ramp the full-scale output overshoots its final level while VBP settles, peaking at 0.738 V against 0.497 V at tt, 0.873 V against 0.533 V at ss_cold and 0.526 V against 0.453 V at ff_hot. No row covers this, and it is listed in signoff/pending.

## Power

The power bench runs the DAC at 20 MS/s with 64 seeded random codes at tt and averages the supply current over 3.2 us. The DAC drew 1.037 mW, the 10 uA reference current and the kit buffers on the logic inputs included. The control logic runs in d_cosim there and draws no current, so the power row adds the routed logic's figure from the flow (OpenROAD's report at the tt Liberty, 20 MHz clock, activity 0.5 on the code inputs), 0.043 mW, for 1.080 mW in all. The split by block below takes the array and the bias currents from their design values at the reset code, and the rest by difference.

| Block | Power (mW) | Basis |
|---|---|---|
| unit array, full scale to one output | 0.888 | 0.493 mA at tt (model bench full scale 0.497 V into 1007 ohm) at 1.8 V |
| reference mirror (ITRIM) | 0.057 | 31.4 uA at code 10 |
| IREF | 0.018 | 10 uA |
| IBO and IBC | 0.016 | 5 uA and 4 uA |
| OTA branches, decoder, latches, clock, comparator, input buffers | 0.058 | the power bench's 1.037 mW less the rows above |
| control logic | 0.043 | flow, tt Liberty; 0.024 mW with the logic as kit cells in the same bench (`make power_cells`) |
| total | 1.080 | power row |

## Layout

The drawn core is the unit array, 136.8 um x 358.3 um (0.049 mm2), a 19 x 18 matrix of cells, each holding a source unit above its own cascode unit. Four 8 x 8 quadrants hold the segments mirrored about both centre lines, so every segment's centroid is the matrix centre, a centre row holds the 16 reference units in an n-well strip on XR, and a ring of dummy cells closes the matrix. DRC is clean in the kit's KLayout deck and in Magic's rules, and LVS matches the schematic (signoff/unit_array.toml, in the CI run named above). The map of the cells and the extracted wiring of each net are in doc/unit_array_layout.md. The other blocks are simulated from their schematics with wire estimates, and the routed control logic is not placed beside the core.

![unit_array layout](unit_array_layout.png)
